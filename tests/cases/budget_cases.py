import sys
from pathlib import Path

import numpy

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))

from khuta.budget import BITS, Plan, Probe, Row

VDD = 1.8
VREF = 1.0
VCM = 0.9
EDGE_S = 20e-12
PULSE_EDGE_S = 1e-12
CLOCK_FALL_S = 10e-9
CLOCK_RISE_S = 85e-9
NEXT_FALL_S = 110e-9
FIRST_EDGE_S = 11.5e-9
END_S = 112e-9

# Stage times of the known answer (ns). Even cycles wait on the foot, odd cycles on the driver.
CAPTURE = 0.2
DAC_STEP = (0.3, 0.9)
RECHARGE = 0.25
BUFFER_FALL = 0.15
RESET = 0.3
PULSE_END = 0.1
DETECTOR = 0.1
DISCHARGE = 0.2
BUFFER = 0.3

# Currents of the known answer
UP_A = 100e-6  # supply of the inverter net, a pulse at every CKC rising edge
UP_FLAT_S = 200e-12
DOWN_A = 40e-6  # its ground, inside the supply pulse
DOWN_FLAT_S = 50e-12
WIRING_F = 5e-15  # extracted capacitance of the inverter net
DIP_V = 0.05  # coupled dip on the held net, below the hysteresis


def residue(cycle):
    """Comparator input at the cycle's CKC edge (V)."""
    return 1e-3 * (cycle + 1)


def decision_ns(cycle):
    return 1.0 + 0.05 * cycle


def cycle_times():
    """Edge times (s) of the ten bit cycles of the one conversion."""
    times, start = [], FIRST_EDGE_S
    for cycle in range(BITS):
        q = start + decision_ns(cycle) * 1e-9
        captured = q + CAPTURE * 1e-9
        detect = captured + DAC_STEP[cycle % 2] * 1e-9
        recharge = q + RECHARGE * 1e-9
        clock_fall = recharge + BUFFER_FALL * 1e-9
        ready = clock_fall + RESET * 1e-9
        foot = ready + PULSE_END * 1e-9
        opening = max(detect, foot) + DETECTOR * 1e-9
        discharge = opening + DISCHARGE * 1e-9
        end = discharge + BUFFER * 1e-9
        times.append(dict(start=start, q=q, captured=captured, detect=detect, recharge=recharge,
                          clock_fall=clock_fall, ready=ready, foot=foot, opening=opening, discharge=discharge, end=end))
        start = end
    return times


def expected_stages():
    """Mean and longest-cycle stage times (ns) over bits 9 to 2."""
    rows = []
    for cycle, t in enumerate(cycle_times()[:BITS - 2]):
        join = max(t["detect"], t["foot"])
        rows.append({"decision": t["q"] - t["start"], "capture": t["captured"] - t["q"],
                     "dac_step": t["detect"] - t["captured"], "dac_slack": join - t["detect"],
                     "recharge_pulse": t["recharge"] - t["q"], "buffer_fall": t["clock_fall"] - t["recharge"],
                     "reset_ready": t["ready"] - t["clock_fall"],
                     "pulse_end": t["foot"] - t["ready"], "reset_slack": join - t["foot"],
                     "detector": t["opening"] - join, "discharge": t["discharge"] - t["opening"],
                     "buffer": t["end"] - t["discharge"], "period": t["end"] - t["start"]})
    mean = {name: numpy.mean([row[name] for row in rows]) * 1e9 for name in rows[0]}
    longest = max(rows, key=lambda row: row["period"])
    return mean, {name: value * 1e9 for name, value in longest.items()}


class Trace:
    """Piecewise-linear waveform from its corners."""

    def __init__(self, level=0.0):
        self.points = [(0.0, level)]

    def ramp(self, middle, level, width=EDGE_S):
        last = self.points[-1][1]
        self.points += [(middle - width / 2, last), (middle + width / 2, level)]

    def at(self, time):
        t, v = zip(*self.points)
        return numpy.interp(time, t, v)


def traces():
    times = cycle_times()
    clock = Trace(VDD)
    clock.ramp(CLOCK_FALL_S, 0.0)
    clock.ramp(CLOCK_RISE_S, VDD)
    clock.ramp(NEXT_FALL_S, 0.0)
    ckc, qp, qn, ready, pulseb = Trace(), Trace(), Trace(), Trace(VDD), Trace(VDD)
    ckn = Trace(VDD)
    inp, inn = Trace(VCM), Trace(VCM)
    bits = {f"{side}{bit}": Trace() for bit in range(BITS) for side in ("bp", "bn")}
    plates = {f"{side}{bit}": Trace() for bit in range(1, BITS - 1) for side in ("lp", "ln")}

    for cycle, t in enumerate(times):
        bit = BITS - 1 - cycle
        side = cycle % 2

        # CKN falls linearly from VDD to 0 across its two thresholds, then the pulse raises it
        opening = t["start"] - (DISCHARGE + BUFFER) * 1e-9
        duration = DISCHARGE * 1e-9 / 0.4
        ckn.points += [(opening - 0.1 * duration, VDD), (opening + 0.9 * duration, 0.0)]
        ckn.ramp(t["recharge"], VDD)

        inp.ramp(t["start"] - 0.2e-9, VCM + residue(cycle))
        ckc.ramp(t["start"], VDD)
        ckc.ramp(t["clock_fall"], 0.0)
        ready.ramp(t["start"] + 0.3e-9, 0.0)
        ready.ramp(t["ready"], VDD)
        pulseb.ramp(t["q"] + 0.1e-9, 0.0)
        pulseb.ramp(t["foot"], VDD)
        output = (qp, qn)[side]
        output.ramp(t["q"], VDD)
        output.ramp(t["clock_fall"] + 0.2e-9, 0.0)
        bits[f"{('bp', 'bn')[side]}{bit}"].ramp(t["captured"], VDD)
        if bit >= 2:
            plates[f"{('lp', 'ln')[side]}{bit - 1}"].ramp(t["detect"], VREF)
    for trace in list(bits.values()) + list(plates.values()):
        trace.ramp(CLOCK_RISE_S + 1e-9, 0.0)
    named = {"clk": clock, "ckc": ckc, "qp": qp, "qn": qn, "ckn": ckn, "pulseb": pulseb, "ready": ready,
             "inp": inp, "inn": inn}
    named.update(bits)
    named.update(plates)
    return named


def pulses(starts, flat, amplitude):
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + PULSE_EDGE_S, amplitude), (start + PULSE_EDGE_S + flat, amplitude),
                   (start + 2 * PULSE_EDGE_S + flat, 0.0)]
    trace = Trace()
    trace.points = points
    return trace


def currents():
    starts = [t["start"] for t in cycle_times()]
    up = pulses([s + 10e-12 for s in starts], UP_FLAT_S, UP_A)
    down = pulses([s + 60e-12 for s in starts], DOWN_FLAT_S, DOWN_A)
    return {"up": up, "down": down}


def inverter_output():
    """The inverter net: up with the supply pulse, a small dip while held, down at CKC falling."""
    trace = Trace()
    for t in cycle_times():
        rise = t["start"] + 10e-12 + UP_FLAT_S / 2
        trace.ramp(rise, VDD, width=UP_FLAT_S)
        trace.ramp(rise + 0.3e-9, VDD - DIP_V)
        trace.ramp(rise + 0.4e-9, VDD)
        trace.ramp(t["clock_fall"], 0.0)
    return trace


def expected_charges():
    """Charge a bit cycle (C): supply, crowbar and wiring of the inverter net."""
    return {"supply": UP_A * (UP_FLAT_S + PULSE_EDGE_S), "crowbar": DOWN_A * (DOWN_FLAT_S + PULSE_EDGE_S),
            "wiring": WIRING_F * VDD}


def plan():
    nodes = {name: f"v({name})" for name in traces()}
    supply = Probe("block", "supply", "out", "top.out", "i(v.top.vbq_out)")
    probes = [supply, Probe("block", "ground", "out", "top.out", "i(v.top.vbs_out)")]
    rows = [Row("OUT", [supply], ["top.out"], ["top.out"]),
            Row("crowbar", [], [], ["top.out"], summed_crowbar=True)]
    return Plan(probes, {"top.out"}, nodes, VDD, VREF, rows, {"top.out": WIRING_F})


def waveform_text():
    named, flows = traces(), currents()
    named["top.out"] = inverter_output()
    corners = {0.0, END_S}
    for trace in list(named.values()) + list(flows.values()):
        corners.update(t for t, _ in trace.points)
    time = numpy.array(sorted(t for t in corners if 0 <= t <= END_S))
    columns = [("time", time)] + [(f"v({name})", trace.at(time)) for name, trace in named.items()]
    columns += [("i(v.top.vbq_out)", flows["up"].at(time)), ("i(v.top.vbs_out)", flows["down"].at(time))]
    lines = [" ".join(name for name, _ in columns)]
    for row in range(time.size):
        lines.append(" ".join(f"{values[row]:.15e}" for _, values in columns))
    return "\n".join(lines) + "\n"


def cases():
    return {"budget/budget.dat": waveform_text()}


if __name__ == "__main__":
    for name, text in cases().items():
        (HERE / name).parent.mkdir(exist_ok=True)
        (HERE / name).write_text(text)
