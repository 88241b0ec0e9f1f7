import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from khuta.convert import crossings, supply
from khuta.wrdata import WaveformError, read_wrdata

CLOCK = "v(clk)"
RESET = "v(rst_n)"
CAL = "v(cal)"
CALDONE = "v(caldone)"
DONE = "v(done)"
DECISION = "v(d9)"
TRIM = [f"v(trim{bit})" for bit in range(5, -1, -1)]  # MSB first
INPUT = "v(vtopd)"

CAL_FILE = "cal.dat"
RAMP_FILES = {"residual": "residual.dat", "untrimmed": "untrimmed.dat"}
SAMPLE_LEAD_S = 1e-9  # D9 is read this long before CLK rises
MIN_DECIDED = 40


class MeasureError(Exception):
    pass


@dataclass
class Search:
    cycles: int
    done_count: int
    cal_periods: int
    trim_code: int
    finished: bool  # CALDONE rose after reset release


@dataclass
class Offset:
    input_v: float
    in_range: bool
    decided: int
    errors: int  # decisions on the wrong side of the threshold
    swapped: bool  # the decisions fit a falling threshold better


def high_at(time, values, instants, threshold):
    return numpy.interp(instants, time, values) > threshold


# START-UP SEARCH

def measure_search(waveform, vdd):
    threshold = vdd / 2
    time = waveform.time
    clock = waveform.column(CLOCK)
    reset = waveform.column(RESET)
    cal = waveform.column(CAL)
    caldone = waveform.column(CALDONE)
    done = waveform.column(DONE)
    trims = [waveform.column(name) for name in TRIM]

    clock_rises, clock_falls = crossings(time, clock, threshold)
    releases, _ = crossings(time, reset, threshold)
    if not releases.size:
        raise MeasureError("RST_N never rises, so there is no reset release to count from")
    release = releases[0]

    # Cycles to CALDONE
    # The first CLK rising edge at or after CALDONE completes the last cycle, hence the added one.
    finishes, _ = crossings(time, caldone, threshold)
    finishes = finishes[finishes > release]
    finished = bool(finishes.size)
    end = finishes[0] if finished else numpy.inf
    cycles = int(numpy.count_nonzero((clock_rises > release) & (clock_rises < end))) + 1

    # Activity while CAL is high
    done_rises, _ = crossings(time, done, threshold)
    done_count = int(numpy.count_nonzero(high_at(time, cal, done_rises, threshold)))
    cal_periods = int(numpy.count_nonzero(high_at(time, cal, clock_falls, threshold)))

    code = 0
    for trim in trims:
        code = 2 * code + int(trim[-1] > threshold)
    return Search(cycles, done_count, cal_periods, code, finished)


# OFFSET RAMP

def decisions(waveform, vdd):
    """Input at DONE rising and D9 before the next CLK rise, one pair per period with a DONE."""
    threshold = vdd / 2
    time = waveform.time
    clock = waveform.column(CLOCK)
    done = waveform.column(DONE)
    decision = waveform.column(DECISION)
    ramp = waveform.column(INPUT)

    clock_rises, clock_falls = crossings(time, clock, threshold)
    done_rises, _ = crossings(time, done, threshold)
    inputs, values = [], []
    for fall in clock_falls:
        later = clock_rises[clock_rises > fall]
        if not later.size:
            break
        inside = done_rises[(done_rises > fall) & (done_rises < later[0])]
        if not inside.size:
            continue

        # A DONE glitch early in the period must not hide the settled decision, so the last rise counts.
        inputs.append(float(numpy.interp(inside[-1], time, ramp)))
        values.append(int(numpy.interp(later[0] - SAMPLE_LEAD_S, time, decision) > threshold))
    return numpy.array(inputs), numpy.array(values, dtype=int)


def best_split(values):
    """Every split k with the fewest points off a step from 0 (below k) to 1 (from k on)."""
    ones_below = numpy.concatenate([[0], numpy.cumsum(values)])
    zeros_above = numpy.concatenate([numpy.cumsum((1 - values)[::-1])[::-1], [0]])
    errors = ones_below + zeros_above
    return numpy.flatnonzero(errors == errors.min()), int(errors.min())


def find_offset(inputs, values):
    inputs = numpy.asarray(inputs, float)
    values = numpy.asarray(values, int)
    order = numpy.lexsort((values, inputs))
    inputs, values = inputs[order], values[order]
    splits, errors = best_split(values)
    _, swapped_errors = best_split(1 - values)
    count = inputs.size

    # Equally good splits are averaged, so noise near the threshold does not pull toward one end.
    if splits[0] > 0 and splits[-1] < count and swapped_errors > errors:
        first = (inputs[splits[0] - 1] + inputs[splits[0]]) / 2
        last = (inputs[splits[-1] - 1] + inputs[splits[-1]]) / 2
        return Offset((first + last) / 2, True, count, errors, False)

    # Outside the ramp, the end nearer the best split is reported.
    at_bottom = splits[0] == 0
    at_top = splits[-1] == count
    if at_bottom and at_top:
        edge = inputs[0] if abs(inputs[0]) > abs(inputs[-1]) else inputs[-1]
    elif at_bottom:
        edge = inputs[0]
    elif at_top:
        edge = inputs[-1]
    else:
        edge = inputs[0] if splits[0] < count - splits[-1] else inputs[-1]
    return Offset(float(edge), False, count, errors, swapped_errors <= errors)


def measure_ramp(waveform, vdd):
    inputs, values = decisions(waveform, vdd)
    if inputs.size < MIN_DECIDED:
        raise MeasureError(f"{inputs.size} periods hold a decision, at least {MIN_DECIDED} are needed")
    return find_offset(inputs, values)


# COMMAND LINE

def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m khuta.calibrate",
        description="Start-up trim cycles and comparator offset from the calibrate testbench.")
    parser.add_argument("--dir", type=Path, default=None,
                        help="run folder (default $SIGNOFF_DIR, then the current directory)")
    parser.add_argument("--vdd", type=float, default=None,
                        help="logic supply in V (default $SIGNOFF_VDD, then 1.8)")
    return parser.parse_args(argv)


def note(message):
    print(f"calibrate: {message}", file=sys.stderr)


def report_search(path, vdd):
    search = measure_search(read_wrdata(path), vdd)
    if not search.finished:
        note(f"{path}: CALDONE never rises after reset release, "
             f"so cycles is the CLK count to the end of the file plus one")
    if not search.cal_periods:
        note(f"{path}: CAL is never high at a CLK falling edge")
    print(f"cycles = {search.cycles}")
    print(f"done_count = {search.done_count}")
    print(f"cal_periods = {search.cal_periods}")
    print(f"trim_code = {search.trim_code}")


def report_ramp(name, path, vdd):
    offset = measure_ramp(read_wrdata(path), vdd)
    if offset.swapped:
        note(f"{path}: D9 falls as the input rises, the comparator or D9 polarity looks swapped")
    if not offset.in_range:
        note(f"{path}: the threshold lies beyond the ramp, {name}_mv is the ramp end at "
             f"{offset.input_v * 1e3:+.3f} mV")
    elif offset.errors:
        note(f"{path}: {offset.errors} of {offset.decided} decisions lie on the wrong side of the threshold")
    print(f"{name}_mv = {offset.input_v * 1e3:.3f}")
    print(f"{name}_in_range = {int(offset.in_range)}")
    print(f"{name}_periods = {offset.decided}")


def main(argv=None):
    arguments = parse_arguments(argv)
    vdd = supply(arguments.vdd)
    if vdd is None or not vdd > 0:
        note(f"error: no usable VDD (--vdd {arguments.vdd}, SIGNOFF_VDD={os.environ.get('SIGNOFF_VDD')!r})")
        return 1
    folder = arguments.dir or Path(os.environ.get("SIGNOFF_DIR") or ".")

    # Each file is measured on its own, so one bad file still leaves the others' figures.
    failed = False
    steps = [(CAL_FILE, lambda path: report_search(path, vdd))]
    for name, file in RAMP_FILES.items():
        steps.append((file, lambda path, name=name: report_ramp(name, path, vdd)))
    for file, step in steps:
        path = folder / file
        try:
            step(path)
        except (WaveformError, MeasureError) as error:
            note(f"error: {path}: {error}")
            failed = True
        sys.stdout.flush()
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
