import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

from khuta import spectrum  # noqa: E402
from khuta.convert import fit_line, level_inputs  # noqa: E402
from khuta.trim_drift import thresholds  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
CYCLES = 2039
SIZE = (5.0, 3.0)


def figures_of(folder):
    text = ""
    for name in ["run.log", "post.log"]:
        path = folder / name
        if path.is_file():
            text += path.read_text(errors="replace")
    return {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)", text, re.M)}


def level_codes(folder):
    figures = figures_of(folder)
    codes = [figures.get(f"code_{index:02d}") for index in range(32)]
    if None in codes:
        raise SystemExit(f"{folder} holds no 32 codes")
    return numpy.array(codes)


def trim_offsets(folder):
    """The trim bench's vos vector, mV against trim code."""
    offsets = thresholds((folder / "run.log").read_text(errors="replace"))
    if offsets is None:
        raise SystemExit(f"{folder} holds no vos vector of 64 codes")
    return numpy.array(offsets)


# INTEGRAL CODE ERROR
def plot_inl(run, output):
    inputs = level_inputs()
    plt.figure(figsize=SIZE)
    for corner in CORNERS:
        codes = level_codes(run / "spec" / "convert" / corner)
        slope, intercept = fit_line(inputs, codes)
        plt.plot(inputs, codes - (slope * inputs + intercept), marker="o", markersize=3, label=corner)
    plt.xlabel("differential input (V)")
    plt.ylabel("code error after best fit (LSB)")
    plt.grid(alpha=0.3)
    plt.legend(fontsize=8, ncol=3, loc="upper center")
    plt.tight_layout()
    plt.savefig(output, dpi=100)
    plt.close()


# MODEL SPECTRUM
def plot_spectrum(run, output):
    codes = spectrum.read_codes(run / "spec" / "model" / "tt" / "sine_codes.txt")
    result = spectrum.spectrum(codes, CYCLES)
    power = result.power / result.power[result.signal_bin]
    frequency = numpy.arange(power.size) * spectrum.SAMPLE_RATE_HZ / len(codes) / 1e6
    plt.figure(figsize=SIZE)
    plt.plot(frequency[1:], 10 * numpy.log10(numpy.maximum(power[1:], 1e-15)), linewidth=0.6)
    plt.xlabel("frequency (MHz)")
    plt.ylabel("power (dBc)")
    plt.ylim(-140, 5)
    plt.title(f"model, tt, SNDR {spectrum.sndr_db(result):.1f} dB", fontsize=9)
    plt.grid(alpha=0.3)
    plt.tight_layout()
    plt.savefig(output, dpi=100)
    plt.close()


# OFFSET AGAINST TRIM CODE
def plot_trim(run, output):
    plt.figure(figsize=SIZE)
    for corner in CORNERS:
        plt.plot(range(64), trim_offsets(run / "spec" / "trim" / corner), label=corner)
    plt.xlabel("trim code")
    plt.ylabel("comparator threshold (mV)")
    plt.grid(alpha=0.3)
    plt.legend(fontsize=8, ncol=3, loc="upper center")
    plt.tight_layout()
    plt.savefig(output, dpi=100)
    plt.close()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run's folder.")
    parser.add_argument("run", type=Path, help="the converter's sign-off folder, build/signoff/khuta")
    parser.add_argument("--model-run", type=Path, default=None,
                        help="a sign-off folder whose spec/model holds a model bench run (default: run)")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    arguments = parser.parse_args(argv)
    plot_inl(arguments.run, arguments.out / "inl.png")
    plot_spectrum(arguments.model_run or arguments.run, arguments.out / "spectrum.png")
    plot_trim(arguments.run, arguments.out / "trim.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
