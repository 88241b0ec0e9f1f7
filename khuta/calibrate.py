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
TRIM = [f"v(trim{bit})" for bit in range(5, -1, -1)]  # MSB first

CAL_FILE = "cal.dat"


class MeasureError(Exception):
    pass


@dataclass
class Search:
    cycles: int
    done_count: int
    cal_periods: int
    trim_code: int
    finished: bool  # CALDONE rose after reset release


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
    if not numpy.any(clock_rises > release):
        raise MeasureError("CLK never rises after reset release")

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


# COMMAND LINE

def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m khuta.calibrate",
        description="Start-up trim cycles, activity and code from the calibrate testbench's cal.dat.")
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
             "so cycles is the CLK count to the end of the file plus one")
    if not search.cal_periods:
        note(f"{path}: CAL is never high at a CLK falling edge")
    print(f"cycles = {search.cycles}")
    print(f"done_count = {search.done_count}")
    print(f"cal_periods = {search.cal_periods}")
    print(f"trim_code = {search.trim_code}")


def main(argv=None):
    arguments = parse_arguments(argv)
    vdd = supply(arguments.vdd)
    if vdd is None or not vdd > 0:
        note(f"error: no usable VDD (--vdd {arguments.vdd}, SIGNOFF_VDD={os.environ.get('SIGNOFF_VDD')!r})")
        return 1
    folder = arguments.dir or Path(os.environ.get("SIGNOFF_DIR") or ".")

    path = folder / CAL_FILE
    try:
        report_search(path, vdd)
    except (WaveformError, MeasureError) as error:
        note(f"error: {path}: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
