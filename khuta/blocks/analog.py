import argparse
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
TEMPLATES = ROOT / "benches" / "model"
NAME = "analog"

TRIM_CODES = 64
MID_CODE = 32
TRIM_STEP_LIMIT_V = 2e-3  # a larger jump between adjacent codes means a bisection went astray

PERIOD_S = 100e-9
EDGE_S = 100e-9 / 4 + 100e-12  # clock falling edge, mid-swing, after the start of its period
SINE_CYCLES = 15
SINE_SAMPLES = 32
WARMUP = 2
AMPLITUDE_V = 1.0  # differential
FIT_RESIDUAL_LIMIT_V = 1e-3

FLAT_GAIN_TOLERANCE = 0.01  # lowest two points of the first-stage gain
ROLLOFF = 100  # the gain at the top of the sweep must be at least this far below its flat value

DECISION_S = 3.4e-9  # CKC high time in the window deck
FLAT_WINDOW = 0.01  # lowest swept frequency times the window, where the weighting is 0.9997
LOG_POINTS = 200  # a decade, for the spectrum below the window's first null
NULL_POINTS = 100  # between nulls of the window's weighting
TAIL_LIMIT = 0.01  # share of the windowed noise that may lie above the sweep


class MeasureError(Exception):
    pass


# DECKS

def deck_text(template, header, netlist):
    text = (TEMPLATES / template).read_text()
    for placeholder, path in (("@HEADER@", header), ("@NETLIST@", netlist)):
        if placeholder not in text:
            raise MeasureError(f"{template} has no {placeholder} to fill")
        text = text.replace(placeholder, str(Path(path).resolve()))
    return text


def thread_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(folder, template, header, netlist):
    """Writes the deck into folder, runs it and returns its log and thread time."""
    name = Path(template).stem
    deck = folder / template
    deck.write_text(deck_text(template, header, netlist))
    log = folder / f"{name}.log"
    start = thread_seconds()
    try:
        with log.open("w") as output:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise MeasureError(f"cannot run ngspice on {deck}: {error.strerror}")
    seconds = thread_seconds() - start
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"ngspice ended with status {result.returncode} on {deck}, see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation(s) aborted" in lowered or "timestep too small" in lowered:
            raise MeasureError(f"{deck} failed: {line.strip()} (see {log})")
    return text, seconds


# THRESHOLD AND TRIM

THRESHOLD_LINE = re.compile(r"^threshold\s+(\d+)\s+(\S+)\s+(\S+)\s*$")


def read_thresholds(log):
    thresholds = {}
    for line in log.splitlines():
        match = THRESHOLD_LINE.match(line.strip())
        if match:
            thresholds[int(match.group(1))] = float(match.group(2))
    missing = [code for code in range(TRIM_CODES) if code not in thresholds]
    if missing:
        raise MeasureError(f"no threshold for trim codes {missing}")
    return [thresholds[code] for code in range(TRIM_CODES)]


def trim_parameters(thresholds):
    """Mid-code threshold and the shift of every code from it."""
    if len(thresholds) != TRIM_CODES:
        raise MeasureError(f"{len(thresholds)} thresholds, {TRIM_CODES} are needed")
    values = numpy.asarray(thresholds, dtype=float)
    if not numpy.all(numpy.isfinite(values)):
        raise MeasureError("a threshold is not a number")
    jumps = numpy.abs(numpy.diff(values))
    if jumps.max() > TRIM_STEP_LIMIT_V:
        code = int(jumps.argmax())
        raise MeasureError(f"the threshold jumps by {jumps.max() * 1e3:.3f} mV from code {code} to {code + 1}")
    parameters = {"offset_v": float(values[MID_CODE])}
    for code in range(TRIM_CODES):
        parameters[f"trim_v_{code:02d}"] = float(values[code] - values[MID_CODE])
    return parameters


SEARCH_LINE = re.compile(r"^search_threshold\s+(\d+)\s+(\S+)\s+(\S+)\s*$")
SEARCH_WINDOW_V = 1.5e-3  # the bench bisects this far either side of the mid-code threshold


def search_shift(log, thresholds):
    """Threshold shift while CAL is high, at mid code."""
    found = [SEARCH_LINE.match(line.strip()) for line in log.splitlines()]
    found = [match for match in found if match and int(match.group(1)) == MID_CODE]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} search thresholds at mid code, one is needed")
    value, resolution = float(found[0].group(2)), float(found[0].group(3))
    shift = value - thresholds[MID_CODE]
    if not math.isfinite(shift) or abs(shift) > SEARCH_WINDOW_V - 1.5 * resolution:
        raise MeasureError(f"the search shift of {shift * 1e3:.3f} mV lies on the edge of its window")
    return {"cal_shift_v": shift}


# NOISE

def read_columns(path, count):
    """Reads a wrdata file, whose columns come in (scale, value) pairs."""
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if table.shape[0] < 2 or table.shape[1] != 2 * count:
        raise MeasureError(f"{path} holds {table.shape[0]} rows of {table.shape[1]} columns, "
                           f"{2 * count} columns are needed")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]


def integrated_power(frequency, density):
    """Integral of density squared over frequency, each segment taken as a power law."""
    frequency = numpy.asarray(frequency, dtype=float)
    power = numpy.asarray(density, dtype=float) ** 2
    if frequency.size < 2 or numpy.any(numpy.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("the noise sweep is not a rising list of positive frequencies")
    if not numpy.all(numpy.isfinite(power)) or numpy.any(power <= 0):
        raise MeasureError("the noise spectrum has a point that is not positive")
    total = 0.0
    for low, high, first, second in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        ratio = high / low
        slope = math.log(second / first) / math.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += first * low * math.log(ratio)
        else:
            total += first * low * (ratio ** (slope + 1) - 1) / (slope + 1)
    return total


def comparator_noise(frequency, output_density, input_density):
    """Output noise of the first stage over its own band, referred to the input by its flat gain."""
    output_density = numpy.asarray(output_density, dtype=float)
    input_density = numpy.asarray(input_density, dtype=float)
    if numpy.any(input_density <= 0):
        raise MeasureError("the input-referred noise has a point that is not positive")
    gain = output_density / input_density
    if abs(gain[1] / gain[0] - 1) > FLAT_GAIN_TOLERANCE:
        raise MeasureError(f"the first-stage gain is not flat at the bottom of the sweep "
                           f"({gain[0]:.4g} then {gain[1]:.4g})")
    if gain[-1] > gain[0] / ROLLOFF:
        raise MeasureError(f"the sweep ends before the first stage rolls off (gain {gain[-1]:.4g} "
                           f"against {gain[0]:.4g})")
    return math.sqrt(integrated_power(frequency, output_density)) / gain[0]


def windowed_noise(frequency, input_density, window):
    """Input-referred noise averaged over an integration window of the given length.

    The spectrum is weighted by sinc(f T)^2 and taken as a power law between swept
    points. Above the sweep the weighting is replaced by its mean, 1/(2 (pi f T)^2).
    The spectrum comes from .noise at one operating point, because ngspice has no
    periodic noise analysis, so the result is an estimate.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(input_density, dtype=float)
    if not (math.isfinite(window) and 0 < window < DECISION_S):
        raise MeasureError(f"an integration window of {window:.4g} s is outside (0, {DECISION_S:.4g}) s")
    if frequency.shape != density.shape or frequency.size < 2:
        raise MeasureError(f"a noise sweep of {frequency.size} frequencies and {density.size} points")
    if not numpy.all(numpy.isfinite(frequency)) or frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise MeasureError("the noise sweep is not a rising list of positive frequencies")
    if not numpy.all(numpy.isfinite(density)) or numpy.any(density <= 0):
        raise MeasureError("the input-referred noise has a point that is not positive")
    power = density ** 2
    if frequency[0] * window > FLAT_WINDOW:
        raise MeasureError(f"the sweep starts at {frequency[0]:.4g} Hz, above the flat part of a "
                           f"{window * 1e9:.3f} ns window")

    # Fine grid
    low, high = math.log10(frequency[0]), math.log10(frequency[-1])
    logarithmic = numpy.logspace(low, high, int(math.ceil((high - low) * LOG_POINTS)) + 1)
    linear = numpy.arange(frequency[0], frequency[-1], 1 / (NULL_POINTS * window))
    grid = numpy.unique(numpy.concatenate([logarithmic, linear, frequency]))
    grid = grid[(grid >= frequency[0]) & (grid <= frequency[-1])]
    spectrum = numpy.exp(numpy.interp(numpy.log(grid), numpy.log(frequency), numpy.log(power)))
    weighted = spectrum * numpy.sinc(grid * window) ** 2
    total = float(numpy.sum((weighted[1:] + weighted[:-1]) * numpy.diff(grid)) / 2)

    # Tail above the sweep
    slope = math.log(power[-1] / power[-2]) / math.log(frequency[-1] / frequency[-2])
    if slope >= 1:
        raise MeasureError(f"the input-referred noise rises as f^{slope:.2f} at the top of the sweep")
    tail = power[-1] / (2 * (math.pi * window) ** 2 * frequency[-1] * (1 - slope))
    if tail > TAIL_LIMIT * (total + tail):
        raise MeasureError(f"the sweep ends at {frequency[-1]:.4g} Hz with {tail / (total + tail):.1%} "
                           f"of the windowed noise above it")
    return math.sqrt(total + tail)


def sampled_noise(frequency, output_density):
    """Rms of the held top-plate difference, from its spectrum in track."""
    output_density = numpy.asarray(output_density, dtype=float)
    if output_density[-1] > output_density[0] / ROLLOFF:
        raise MeasureError("the sweep ends before the sampling network rolls off")
    return math.sqrt(integrated_power(frequency, output_density))


# INTEGRATION WINDOW

WINDOW_NAMES = ["ready_fall", "cm_fall"]
WINDOW_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def read_window(log):
    """Time for the first-stage common mode to fall from 0.85 VDD to the inverters'
    switching point.

    Every bit after the first is clocked once the ready detector sees both first-stage
    outputs above about 0.85 VDD, so its window is this short one. It is the shortest
    window, hence the highest noise, and the late bits resolve the smallest residues."""
    values = {}
    for line in log.splitlines():
        match = WINDOW_LINE.match(line.strip())
        if match and match.group(1) in WINDOW_NAMES:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{match.group(1)} reads {match.group(2)}, which is not a number")
    missing = [name for name in WINDOW_NAMES if name not in values or not math.isfinite(values[name])]
    if missing:
        raise MeasureError(f"the window deck gave no {', '.join(missing)}")
    window = values["cm_fall"] - values["ready_fall"]
    if not 0 < window < DECISION_S:
        raise MeasureError(f"the first stage reaches the switching point {window * 1e9:.3f} ns after CKC rises")
    return window


# SAMPLING DISTORTION

SAMPLE_LINE = re.compile(r"^sample_held\s*=\s*(\S+)\s*$")


def read_samples(log):
    samples = [float(match.group(1)) for match in map(SAMPLE_LINE.match, log.splitlines()) if match]
    if len(samples) != WARMUP + SINE_SAMPLES:
        raise MeasureError(f"{len(samples)} held samples, {WARMUP + SINE_SAMPLES} are expected")
    return samples[WARMUP:]


def sample_phases(first=WARMUP, count=SINE_SAMPLES, cycles=SINE_CYCLES, samples=SINE_SAMPLES):
    """Phase of the input sine at each clock falling edge."""
    frequency = cycles / samples / PERIOD_S
    times = (first + numpy.arange(count)) * PERIOD_S + EDGE_S
    return 2 * math.pi * frequency * times


def distortion(held, phases, amplitude=AMPLITUDE_V):
    """hd2 and hd3 of held = a0 + a1 vin + a2 vin^2 + a3 vin^3.

    The input at each sample is taken with the phase of the held fundamental, so the
    delay from the clock edge to the instant the switches open drops out.
    """
    held = numpy.asarray(held, dtype=float)
    phases = numpy.asarray(phases, dtype=float)
    if held.shape != phases.shape or held.size < 8:
        raise MeasureError(f"{held.size} held samples against {phases.size} phases")
    if not numpy.all(numpy.isfinite(held)):
        raise MeasureError("a held sample is not a number")

    # Fundamental phase
    basis = numpy.column_stack([numpy.ones_like(phases), numpy.sin(phases), numpy.cos(phases)])
    _, sine, cosine = numpy.linalg.lstsq(basis, held, rcond=None)[0]
    if math.hypot(sine, cosine) < 0.5 * amplitude:
        raise MeasureError(f"the held fundamental is {math.hypot(sine, cosine):.4g} V, "
                           f"against {amplitude:.4g} V at the input")
    shift = math.atan2(cosine, sine)
    vin = amplitude * numpy.sin(phases + shift)

    # Polynomial fit
    powers = numpy.column_stack([vin ** order for order in range(4)])
    coefficients = numpy.linalg.lstsq(powers, held, rcond=None)[0]
    residual = float(numpy.sqrt(numpy.mean((powers @ coefficients - held) ** 2)))
    if residual > FIT_RESIDUAL_LIMIT_V:
        raise MeasureError(f"the cubic leaves {residual * 1e3:.3f} mV rms of the held samples")
    _, a1, a2, a3 = coefficients
    return {"hd2": float(a2 / a1), "hd3": float(a3 / a1)}


# MEASUREMENT

NAMES = (["offset_v"] + [f"trim_v_{code:02d}" for code in range(TRIM_CODES)] + ["cal_shift_v"]
         + ["noise_v", "noise_pole_v", "noise_window_s", "ktc_v", "hd2", "hd3"])


def measure_with_times(folder, header, netlist):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise MeasureError(f"{path} does not exist")
    parameters, seconds = {}, {}

    log, seconds["analog_threshold"] = run_deck(folder, "analog_threshold.sp", header, netlist)
    thresholds = read_thresholds(log)
    parameters.update(trim_parameters(thresholds))
    parameters.update(search_shift(log, thresholds))

    log, seconds["analog_window"] = run_deck(folder, "analog_window.sp", header, netlist)
    window = read_window(log)
    parameters["noise_window_s"] = window

    _, seconds["analog_noise"] = run_deck(folder, "analog_noise.sp", header, netlist)
    frequency, (output_density, input_density) = read_columns(folder / "noise.dat", 2)
    parameters["noise_v"] = windowed_noise(frequency, input_density, window)
    parameters["noise_pole_v"] = comparator_noise(frequency, output_density, input_density)

    _, seconds["analog_ktc"] = run_deck(folder, "analog_ktc.sp", header, netlist)
    frequency, (output_density,) = read_columns(folder / "ktc.dat", 1)
    parameters["ktc_v"] = sampled_noise(frequency, output_density)

    log, seconds["analog_sampling"] = run_deck(folder, "analog_sampling.sp", header, netlist)
    parameters.update(distortion(read_samples(log), sample_phases()))

    for name in NAMES:
        if name not in parameters or not math.isfinite(parameters[name]):
            raise MeasureError(f"no value for {name}")
    return {name: parameters[name] for name in NAMES}, seconds


def measure(folder: Path, header: Path, netlist: Path) -> dict[str, float]:
    return measure_with_times(folder, header, netlist)[0]


# COMMAND LINE

def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog=f"python3 -m khuta.blocks.{NAME}",
        description="Measures the comparator threshold, trim, noise estimate and the sampling noise and "
                    "distortion for the real-number model at one corner.")
    parser.add_argument("--header", type=Path, required=True, help="models, corner and supplies")
    parser.add_argument("--netlist", type=Path, required=True, help="subcircuits of the converter")
    parser.add_argument("--dir", type=Path, required=True, help="run folder")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        parameters, seconds = measure_with_times(arguments.dir, arguments.header, arguments.netlist)
    except MeasureError as error:
        print(f"{NAME}: error: {error}", file=sys.stderr)
        return 1
    for name, value in parameters.items():
        print(f"{name} = {value:.6e}")
    for deck, time in seconds.items():
        print(f"{NAME}: {deck} took {time:.1f} s of thread time", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
