import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from khuta.wrdata import WaveformError, read_wrdata

LEVELS = 32
LEVEL_LOW_V = -0.95
LEVEL_HIGH_V = 0.95
BITS = 10
FULL_SCALE_V = 2.0
IDEAL_SLOPE = 2**BITS / FULL_SCALE_V  # codes per volt
MID_CODE = (2**BITS - 1) / 2
TOP_CODE = 2**BITS - 1
SAMPLE_LEAD_S = 0.5e-9  # D is read this long before CLK rises
MIN_FIT_LEVELS = 3

CLOCK = "v(clk)"
CALDONE = "v(caldone)"
DONE = "v(done)"
DATA = [f"v(d{bit})" for bit in range(BITS - 1, -1, -1)]  # MSB first
START = "v(xadc.xseq.start)"
CKC = "v(xadc.ckc)"


@dataclass
class Conversion:
    index: int
    fall_s: float  # CLK falling edge, start of the conversion
    rise_s: float  # next CLK rising edge, end of the conversion
    done_s: float | None  # DONE rising edge inside the low phase
    code: int | None


def level_inputs():
    return numpy.linspace(LEVEL_LOW_V, LEVEL_HIGH_V, LEVELS)


# WAVEFORM DECODING

def crossings(time, values, threshold):
    high = values > threshold
    steps = numpy.flatnonzero(high[1:] != high[:-1])
    before, after = values[steps], values[steps + 1]
    fraction = (threshold - before) / (after - before)
    at = time[steps] + fraction * (time[steps + 1] - time[steps])
    rising = high[steps + 1]
    return at[rising], at[~rising]


def conversion_windows(time, clock, threshold, start_cycle, count=LEVELS):
    clock_rises, clock_falls = crossings(time, clock, threshold)
    windows = []
    for edge in range(start_cycle, start_cycle + count):
        if edge > clock_falls.size:
            break
        fall = clock_falls[edge - 1]
        later = clock_rises[clock_rises > fall]
        if not later.size:
            break
        windows.append((fall, later[0]))
    if len(windows) < count:
        raise WaveformError(
            f"the waveform holds {len(windows)} conversion windows from CLK falling edge {start_cycle} on, "
            f"{count} are needed (CLK has {clock_falls.size} falling edges)")
    return windows


def decode_conversions(waveform, start_cycle, vdd, count=LEVELS):
    threshold = vdd / 2
    time = waveform.time
    columns = [waveform.column(name) for name in [CLOCK, CALDONE, DONE] + DATA]
    clock, caldone, done, data = columns[0], columns[1], columns[2], columns[3:]
    windows = conversion_windows(time, clock, threshold, start_cycle, count)
    done_rises, _ = crossings(time, done, threshold)

    calibrated = numpy.interp(windows[0][0], time, caldone) > threshold

    # Codes and DONE
    # A DONE glitch early in the window must not hide a late settling, so the last rising edge counts.
    conversions = []
    for index, (fall, rise) in enumerate(windows):
        inside = done_rises[(done_rises > fall) & (done_rises < rise)]
        if not inside.size:
            conversions.append(Conversion(index, fall, rise, None, None))
            continue
        sample = rise - SAMPLE_LEAD_S
        code = 0
        for bit in data:
            code = 2 * code + int(numpy.interp(sample, time, bit) > threshold)
        conversions.append(Conversion(index, fall, rise, float(inside[-1]), code))
    return conversions, bool(calibrated)


# CLOCK COUNTS
# One START and one comparator clock for each of the ten bits, in every conversion.

def count_clocks(waveform, start_cycle, vdd, count=LEVELS):
    threshold = vdd / 2
    time = waveform.time
    windows = conversion_windows(time, waveform.column(CLOCK), threshold, start_cycle, count)
    starts, _ = crossings(time, waveform.column(START), threshold)
    clocks, _ = crossings(time, waveform.column(CKC), threshold)
    start_counts = [int(numpy.count_nonzero((starts > fall) & (starts < rise))) for fall, rise in windows]
    clock_counts = [int(numpy.count_nonzero((clocks > fall) & (clocks < rise))) for fall, rise in windows]
    errors = [abs(clocks - BITS) + abs(starts - 1) for starts, clocks in zip(start_counts, clock_counts)]
    return {
        "count_errors": max(errors),
        "starts_min": min(start_counts),
        "starts_max": max(start_counts),
        "clocks_min": min(clock_counts),
        "clocks_max": max(clock_counts),
    }


# FIGURES

def count_levels_ok(codes):
    # A level is only compared with a previous level that converted.
    passed = 0
    for index, code in enumerate(codes):
        if code is None:
            continue
        if index == 0 or (codes[index - 1] is not None and code > codes[index - 1]):
            passed += 1
    return passed


def fit_line(inputs, codes):
    slope, intercept = numpy.polyfit(numpy.asarray(inputs, float), numpy.asarray(codes, float), 1)
    return float(slope), float(intercept)


def linearity(inputs, codes):
    inputs = numpy.asarray(inputs, float)
    codes = numpy.asarray(codes, float)
    slope, intercept = fit_line(inputs, codes)
    figures = {
        "inl_max_lsb": float(numpy.max(numpy.abs(codes - (slope * inputs + intercept)))),
        "gain_error_pct": (slope / IDEAL_SLOPE - 1) * 100,
        "offset_lsb": intercept - MID_CODE,
    }

    # The signs are kept on purpose, so a line that falls with the input gives a negative reach.
    if slope != 0:
        positive = (TOP_CODE - intercept) / slope
        negative = intercept / slope
        figures["reach_v"] = min(positive, negative)
    return figures


def timing_margin_ns(conversions):
    if any(conversion.done_s is None for conversion in conversions):
        return -1.0
    return min(conversion.rise_s - conversion.done_s for conversion in conversions) * 1e9


def measure(conversions, calibrated, inputs=None):
    inputs = level_inputs() if inputs is None else numpy.asarray(inputs, float)
    codes = [conversion.code if calibrated else None for conversion in conversions]
    converted = [index for index, code in enumerate(codes) if code is not None]

    figures = {"levels_ok": count_levels_ok(codes)}
    if len(converted) >= MIN_FIT_LEVELS:
        fit = linearity(inputs[converted], [codes[index] for index in converted])
        for name in ["inl_max_lsb", "gain_error_pct", "offset_lsb", "reach_v"]:
            if name in fit:
                figures[name] = fit[name]
    figures["timing_margin_ns"] = timing_margin_ns(conversions)
    figures["conversions_done"] = len(converted)
    for index, code in enumerate(codes):
        if code is not None:
            figures[f"code_{index:02d}"] = code
    return figures


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.4f}"
        lines.append(f"{name} = {text}")
    return "\n".join(lines) + "\n"


# COMMAND LINE

def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m khuta.convert",
        description="Code error of the convert testbench over its 32 DC levels.")
    parser.add_argument("--dir", type=Path, default=None,
                        help="run folder (default $SIGNOFF_DIR, then the current directory)")
    parser.add_argument("--file", default="convert.dat", help="wrdata file in the run folder")
    parser.add_argument("--clocks", default=None,
                        help="wrdata file of START and CKC in the run folder, whose edges are counted")
    parser.add_argument("--start-cycle", type=int, default=64,
                        help="CLK falling edge of the first conversion, counted from 1 at t = 0")
    parser.add_argument("--vdd", type=float, default=None,
                        help="logic supply in V (default $SIGNOFF_VDD, then 1.8)")
    return parser.parse_args(argv)


def corner_value(argument, variable, default):
    """The argument if given, else the sign-off's environment variable, else the default.
    None when the variable is not a number."""
    if argument is not None:
        return argument
    text = os.environ.get(variable, "").strip()
    if not text:
        return default
    try:
        return float(text)
    except ValueError:
        return None


def supply(argument):
    return corner_value(argument, "SIGNOFF_VDD", 1.8)


def fail(message):
    print(f"convert: error: {message}", file=sys.stderr)
    return 1


def main(argv=None):
    arguments = parse_arguments(argv)
    vdd = supply(arguments.vdd)
    if vdd is None or not vdd > 0:
        return fail(f"no usable VDD (--vdd {arguments.vdd}, SIGNOFF_VDD={os.environ.get('SIGNOFF_VDD')!r})")
    if arguments.start_cycle < 1:
        return fail(f"start cycle {arguments.start_cycle} must be at least 1")

    folder = arguments.dir or Path(os.environ.get("SIGNOFF_DIR") or ".")
    path = folder / arguments.file
    try:
        waveform = read_wrdata(path)
        conversions, calibrated = decode_conversions(waveform, arguments.start_cycle, vdd)
    except WaveformError as error:
        return fail(f"{path}: {error}")
    figures = measure(conversions, calibrated)
    if arguments.clocks:
        clock_path = folder / arguments.clocks
        try:
            figures.update(count_clocks(read_wrdata(clock_path), arguments.start_cycle, vdd))
        except WaveformError as error:
            return fail(f"{clock_path}: {error}")

    # NOTES
    if not calibrated:
        print(f"convert: CALDONE is low at CLK falling edge {arguments.start_cycle}, "
              "so no level counts as converted", file=sys.stderr)
    missing = [conversion.index for conversion in conversions if conversion.done_s is None]
    if missing:
        print(f"convert: no DONE in conversions {' '.join(map(str, missing))}", file=sys.stderr)
    if "inl_max_lsb" not in figures:
        print(f"convert: fewer than {MIN_FIT_LEVELS} levels converted, no line is fitted", file=sys.stderr)
    elif "reach_v" not in figures:
        print("convert: the fitted line is flat, so reach_v is not printed", file=sys.stderr)

    sys.stdout.write(format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
