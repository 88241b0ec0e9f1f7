import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

SAMPLE_RATE_HZ = 10e6
MIN_SAMPLES = 8


class SpectrumError(Exception):
    pass


@dataclass
class Spectrum:
    power: numpy.ndarray  # one-sided, per bin, DC at 0
    signal_bin: int


def read_codes(path):
    try:
        lines = Path(path).read_text().split()
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error.strerror}")
    try:
        return [int(line) for line in lines]
    except ValueError as error:
        raise SpectrumError(f"{path} holds a line that is not a code ({error})")


# COHERENT FFT
# The record holds a whole number of cycles, so no window is applied and the
# tone sits in one bin.

def spectrum(codes, cycles=None):
    codes = numpy.asarray(codes, float)
    samples = codes.size
    if samples < MIN_SAMPLES:
        raise SpectrumError(f"{samples} codes are too few for a spectrum")
    power = numpy.abs(numpy.fft.rfft(codes - codes.mean())) ** 2
    power[1:] *= 2
    if samples % 2 == 0:
        power[-1] /= 2
    power[0] = 0.0

    if cycles is None:
        signal_bin = int(numpy.argmax(power[1:])) + 1
    else:
        if not 0 < cycles < power.size:
            raise SpectrumError(f"{cycles} cycles do not fit {samples} samples")
        signal_bin = cycles
    if power[signal_bin] == 0:
        raise SpectrumError("the record holds no signal")
    return Spectrum(power, signal_bin)


def sndr_db(result):
    signal = result.power[result.signal_bin]
    rest = result.power.sum() - signal
    return math.inf if rest == 0 else float(10 * numpy.log10(signal / rest))


def sfdr_db(result):
    others = numpy.delete(result.power[1:], result.signal_bin - 1)
    spur = others.max() if others.size else 0.0
    return math.inf if spur == 0 else float(10 * numpy.log10(result.power[result.signal_bin] / spur))


def enob_bits(sndr):
    return (sndr - 1.76) / 6.02


def walden_fj(power_w, rate_hz, enob):
    return power_w / (2**enob * rate_hz) * 1e15


def figures(codes, power_uw, rate_hz=SAMPLE_RATE_HZ, cycles=None):
    result = spectrum(codes, cycles)
    sndr = sndr_db(result)
    enob = enob_bits(sndr)
    return {
        "sndr_db": sndr,
        "sfdr_db": sfdr_db(result),
        "enob_bits": enob,
        "fom_fj": walden_fj(power_uw * 1e-6, rate_hz, enob),
        "signal_bin": result.signal_bin,
    }


# COMMAND LINE

def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m khuta.spectrum",
        description="SNDR, SFDR, ENOB and Walden figure of merit of a coherent code record.")
    parser.add_argument("codes", type=Path, help="file of codes, one a line")
    parser.add_argument("--power-uw", type=float, required=True, help="converter power in uW")
    parser.add_argument("--rate", type=float, default=SAMPLE_RATE_HZ, help="sample rate in Hz")
    parser.add_argument("--cycles", type=int, default=None,
                        help="signal cycles in the record (default the largest bin)")
    return parser.parse_args(argv)


def fail(message):
    print(f"spectrum: error: {message}", file=sys.stderr)
    return 1


def main(argv=None):
    arguments = parse_arguments(argv)
    if not arguments.rate > 0:
        return fail(f"sample rate {arguments.rate} must be positive")
    try:
        result = figures(read_codes(arguments.codes), arguments.power_uw, arguments.rate, arguments.cycles)
    except SpectrumError as error:
        return fail(str(error))
    for name, value in result.items():
        text = str(value) if isinstance(value, int) else f"{value:.4f}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
