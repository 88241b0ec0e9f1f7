from dataclasses import dataclass, field
from pathlib import Path

import numpy

from khuta.settle import CKC, CLOCK, INN, INP, START, TOPN, TOPP, VREF, plate, read_array
from make_cases import EDGE_S, Trace

PERIOD_S = 100e-9
TRACK_S = 25e-9
FIRST_RISE_S = 5e-9
START_DELAY_S = 1e-9
CKC_DELAY_S = 5e-9  # first comparator clock after CLK falls
SLOT_S = 6e-9  # one comparator clock per slot
CKC_HIGH_S = 3e-9
MOVE_DELAY_S = 4e-9  # capacitor 8-e moves this long after edge e
HOLD_BEFORE_S = 1e-9
HOLD_AFTER_S = 0.5e-9
RESET_DELAY_S = 1e-9
TRACK_DIP_S = (2e-9, 4e-9)
TOP_COMMON_V = 0.5
# The project's DAC netlist gives the groups, as the run's netlist does in the sign-off.
ARRAY = read_array(Path(__file__).resolve().parents[2] / "spice" / "khuta_cdac.spice")
INITIAL = {group.suffix: group.high for group in ARRAY.groups}


@dataclass
class Conversion:
    bits: str = "111111111"  # decisions that move C8 down to C0
    clocks: int = 10
    starts: int = 1
    offsets: dict = field(default_factory=dict)  # (side, suffix, edge): volts off the target rail
    dips: dict = field(default_factory=dict)  # edge: VREF dip in volts
    track_dip: float = 0.0  # VREF dip in the track phase that follows
    top_difference: float = 0.0
    tracking: tuple = (0.0, 0.0)  # tracking-unit plates off their own input when CLK falls, p and n


def edge_time(fall, edge):
    return fall + CKC_DELAY_S + edge * SLOT_S


def instant(fall, edge):
    """Where CKC passes 10% of VDD on its ramp."""
    return edge_time(fall, edge) - EDGE_S / 2 + 0.1 * EDGE_S


def falls(count):
    return [FIRST_RISE_S + TRACK_S + number * PERIOD_S for number in range(count)]


def final_high(side, bit):
    # A decision of 1 takes every group of the capacitor to ground on the p side
    # and to VREF on the n side, and a decision of 0 does the opposite.
    return (side == "n") == (bit == "1")


def columns(conversions, vdd=1.8, vref=1.0):
    count = len(conversions)
    clock, ckc, start = Trace(), Trace(), Trace()
    reference = Trace(vref)
    top = {"p": Trace(TOP_COMMON_V), "n": Trace(TOP_COMMON_V)}
    state = {(side, group.suffix): Trace(float(group.high)) for side in "pn" for group in ARRAY.groups}
    offset = {key: Trace() for key in state}
    behind = {"p": Trace(), "n": Trace()}

    # Clock and track phases
    for fall in falls(count):
        clock.step(fall - TRACK_S, vdd)
        clock.step(fall, 0.0)
    clock.step(FIRST_RISE_S + count * PERIOD_S, vdd)

    # Conversions
    for conversion, fall in zip(conversions, falls(count)):
        rise = fall + PERIOD_S - TRACK_S
        for pulse in range(conversion.starts):
            start.step(fall + START_DELAY_S * (2 * pulse + 1), vdd)
            start.step(fall + START_DELAY_S * (2 * pulse + 2), 0.0)
        for edge in range(conversion.clocks):
            ckc.step(edge_time(fall, edge), vdd)
            ckc.step(edge_time(fall, edge) + CKC_HIGH_S, 0.0)
        for side, sign in [("p", 0.5), ("n", -0.5)]:
            top[side].step(fall + START_DELAY_S / 2, TOP_COMMON_V + sign * conversion.top_difference)
            top[side].step(rise + RESET_DELAY_S, TOP_COMMON_V)

        for edge, bit in enumerate(conversion.bits):
            for group in ARRAY.groups:
                if group.cap == 8 - edge:
                    for side in "pn":
                        moved = edge_time(fall, edge) + MOVE_DELAY_S
                        state[(side, group.suffix)].step(moved, float(final_high(side, bit)))
        for (side, suffix, edge), volts in conversion.offsets.items():
            offset[(side, suffix)].step(instant(fall, edge) - HOLD_BEFORE_S, volts)
            offset[(side, suffix)].step(instant(fall, edge) + HOLD_AFTER_S, 0.0)
        for side, volts in zip("pn", conversion.tracking):
            behind[side].step(fall - HOLD_BEFORE_S, volts)
            behind[side].step(fall + HOLD_AFTER_S, 0.0)
        for edge, depth in conversion.dips.items():
            reference.step(instant(fall, edge) - HOLD_BEFORE_S, vref - depth)
            reference.step(instant(fall, edge) + HOLD_AFTER_S, vref)
        reference.step(rise + TRACK_DIP_S[0], vref - conversion.track_dip)
        reference.step(rise + TRACK_DIP_S[1], vref)

        for (side, suffix), trace in state.items():
            trace.step(rise + RESET_DELAY_S, float(INITIAL[suffix]))

    # Table
    traces = [clock, reference, top["p"], top["n"], ckc, start] + list(state.values()) + list(offset.values())
    traces += list(behind.values())
    stop = FIRST_RISE_S + count * PERIOD_S + TRACK_S + 5e-9
    time = numpy.unique([at for trace in traces for at, _ in trace.points] + [stop])
    vref_column = reference.sample(time)
    table = {"time": time, CLOCK: clock.sample(time), VREF: vref_column, TOPP: top["p"].sample(time),
             TOPN: top["n"].sample(time), CKC: ckc.sample(time), START: start.sample(time)}
    for side, suffix in state:
        rail = state[(side, suffix)].sample(time) * vref_column
        table[plate(side, suffix)] = rail + offset[(side, suffix)].sample(time)
    table[INP] = table[plate("p", "8t")] - behind["p"].sample(time)
    table[INN] = table[plate("n", "8t")] - behind["n"].sample(time)
    return table


def wrdata_text(table, names=None):
    names = names or list(table)
    lines = ["".join(f" {name:<20}" for name in names)]
    for row in range(len(table["time"])):
        lines.append(" " + "  ".join(f"{table[name][row]:.12e}" for name in names) + " ")
    return "\n".join(lines) + "\n"
