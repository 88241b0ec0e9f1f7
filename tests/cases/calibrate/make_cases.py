import sys
from pathlib import Path

import numpy

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))
sys.path.insert(0, str(HERE.parent))

import waveforms
from khuta.calibrate import CAL, CALDONE, CLOCK, DONE, RESET, TRIM

DECISION = "v(d9)"

PERIOD_S = 100e-9
HIGH_S = 25e-9
CLOCK_OFFSET_S = 0.1e-9  # mid-swing of the first CLK rising edge
EDGE_S = 0.2e-9
RELEASE_S = 50.1e-9
DONE_DELAY_S = 3e-9  # DONE rises this long after CLK falls
DATA_LEAD_S = 0.3e-9  # D9 settles this long before DONE rises
CLEAR_DELAY_S = 1e-9  # DONE and D9 clear this long after CLK rises
LOGIC_DELAY_S = 0.6e-9  # CAL, CALDONE and TRIM follow CLK rising by this much
VDD = 1.8
RUN_S = 8.5e-6  # transient end of the bench when CALDONE never rises

SEARCH_START = 5
SEARCH_END = 48
SEARCH_CODE = 37
SEARCH_SKIPPED = (20,)  # search periods without a DONE


def clock_rise(cycle):
    return CLOCK_OFFSET_S + cycle * PERIOD_S


def clock_fall(cycle):
    return clock_rise(cycle) + HIGH_S


# WAVEFORMS

class Trace(waveforms.Trace):
    edge = EDGE_S


def table(names, traces, stop):
    time = numpy.unique([at for trace in traces for at, _ in trace.points if at < stop] + [stop])
    columns = [trace.sample(time) for trace in traces]
    lines = ["".join(f" {name:<15}" for name in ["time"] + names)]
    for row, at in enumerate(time):
        fields = [f"{at:.6e}"] + [f"{column[row]:.6g}" for column in columns]
        lines.append(" " + "  ".join(fields) + " ")
    return "\n".join(lines) + "\n"


def clock_trace(stop):
    clock = Trace()
    cycle = 0
    while clock_rise(cycle) < stop:
        clock.step(clock_rise(cycle), VDD)
        clock.step(clock_fall(cycle), 0.0)
        cycle += 1
    return clock


def search(start=SEARCH_START, end=SEARCH_END, code=SEARCH_CODE, skipped=SEARCH_SKIPPED, caldone_extra=(),
           release=RELEASE_S):
    """Text of cal.dat, where CAL rises after CLK rising edge start and CALDONE after end (None for never)."""
    last = end if end is not None else int(RUN_S / PERIOD_S) + 1

    # The bench stops once CALDONE passes 1.3 V, here at the top of its edge.
    stop = RUN_S if end is None else clock_rise(end) + LOGIC_DELAY_S + EDGE_S / 2
    clock = clock_trace(stop)
    reset = Trace()
    reset.step(release, VDD)
    cal = Trace()
    caldone = Trace()
    done = Trace()
    decision = Trace()
    trims = [Trace() for _ in TRIM]

    # Search from MSB to LSB, each bit with an equal share of the periods
    cal.step(clock_rise(start) + LOGIC_DELAY_S, VDD)
    trims[0].step(clock_rise(start) + LOGIC_DELAY_S, VDD)
    share = (last - start) / len(TRIM)
    for cycle in range(start, last):
        if cycle in skipped:
            continue
        finish = clock_fall(cycle) + DONE_DELAY_S
        decision.step(finish - DATA_LEAD_S, VDD * (cycle % 3 == 0))
        done.step(finish, VDD)
        done.step(clock_rise(cycle + 1) + CLEAR_DELAY_S, 0.0)
        decision.step(clock_rise(cycle + 1) + CLEAR_DELAY_S, 0.0)
    for bit, trace in enumerate(trims):
        settle = clock_rise(start + int(round((bit + 1) * share))) + LOGIC_DELAY_S
        trace.step(settle, VDD * ((code >> (len(TRIM) - 1 - bit)) & 1))
        if bit + 1 < len(trims):
            trims[bit + 1].step(settle, VDD)
    events = list(caldone_extra)
    if end is not None:
        cal.step(clock_rise(end) + LOGIC_DELAY_S, 0.0)
        events.append((clock_rise(end) + LOGIC_DELAY_S, VDD))
    for at, level in sorted(events):
        caldone.step(at, level)

    names = [CLOCK, RESET, CAL, CALDONE, DONE, DECISION] + TRIM
    return table(names, [clock, reset, cal, caldone, done, decision] + trims, stop)


# CASE LIST

def cases():
    return {
        "typical/cal.dat": search(),
    }


def write(folder, files):
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in files.items():
        (folder / name).write_text(text)


def main():
    for name, text in cases().items():
        path = HERE / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


if __name__ == "__main__":
    main()
