import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy

from khuta import spectrum
from khuta.convert import LEVELS, format_figures, level_inputs, linearity

ROOT = Path(__file__).resolve().parents[1]
BINARY = ROOT / "build" / "model" / "khuta_model_bench"
SAMPLES = 4096
CYCLES = 2039  # prime, so the tone lands near Nyquist at 4.98 MHz
SEED = 1


class RunError(Exception):
    pass


# MODEL RUNS

def run_bench(binary, folder, name, arguments):
    """Runs the bench once and returns its 'name = value' lines and its codes."""
    out = folder / f"{name}_codes.txt"
    command = [str(binary), *arguments, f"+out={out}", "+verilator+quiet"]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"cannot run {binary}: {error.strerror}")
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        lines = (result.stdout + result.stderr).strip().splitlines()
        detail = next((line for line in lines if "Fatal" in line or "Error" in line), lines[-1] if lines else "")
        raise RunError(f"the {name} run ended with status {result.returncode}: {detail}")

    values = {}
    for line in result.stdout.splitlines():
        key, equals, text = line.partition(" = ")
        if equals:
            values[key.strip()] = float(text)
    try:
        codes = spectrum.read_codes(out)
    except spectrum.SpectrumError as error:
        raise RunError(str(error))
    for key in ["trim", "incomplete", "power_uw", "caldone_cycles"]:
        if key not in values:
            raise RunError(f"the {name} run printed no {key}")
    return values, codes


def read_transistor_codes(path):
    try:
        codes = spectrum.read_codes(path)
    except spectrum.SpectrumError as error:
        raise RunError(str(error))
    if len(codes) != LEVELS:
        raise RunError(f"{path} holds {len(codes)} codes, {LEVELS} are needed")
    return codes


# FIGURES

def agreement_lsb(model_codes, transistor_codes):
    return int(numpy.max(numpy.abs(numpy.subtract(model_codes, transistor_codes))))


def differing_levels(model_codes, transistor_codes):
    if len(model_codes) != len(transistor_codes):
        raise RunError(f"{len(model_codes)} model codes against {len(transistor_codes)} transistor codes")
    return int(numpy.count_nonzero(numpy.subtract(model_codes, transistor_codes)))


def model_figures(levels_run, sine_run, cycles, transistor_codes=None):
    levels_values, levels_codes = levels_run
    sine_values, sine_codes = sine_run
    figures = {}
    if transistor_codes is not None:
        figures["agreement_lsb"] = agreement_lsb(levels_codes, transistor_codes)
        figures["differing_levels"] = differing_levels(levels_codes, transistor_codes)
    figures["model_inl_max_lsb"] = linearity(level_inputs(), levels_codes)["inl_max_lsb"]

    sine = spectrum.figures(sine_codes, sine_values["power_uw"], spectrum.SAMPLE_RATE_HZ, cycles)
    for name in ["sndr_db", "sfdr_db", "enob_bits", "fom_fj"]:
        figures[name] = sine[name]
    figures["trim_code"] = int(sine_values["trim"])
    figures["caldone_cycles"] = int(sine_values["caldone_cycles"])
    figures["incomplete_conversions"] = int(levels_values["incomplete"] + sine_values["incomplete"])
    return figures


# COMMAND LINE

def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m khuta.model",
        description="Runs the real-number model on the 32 DC levels and on a coherent sine.")
    parser.add_argument("--params", type=Path, required=True, help="model parameter file")
    parser.add_argument("--transistor", type=Path, default=None,
                        help="codes of the transistor converter at the 32 DC levels, one a line")
    parser.add_argument("--dir", type=Path, default=None,
                        help="run folder (default $SIGNOFF_DIR, then the current directory)")
    parser.add_argument("--binary", type=Path, default=BINARY, help="model bench built by make model")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="sine record length")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="sine cycles in the record, odd")
    parser.add_argument("--seed", type=int, default=SEED, help="mismatch and noise seed of the sine run")
    parser.add_argument("--levels-calen", action="store_true",
                        help="trim the comparator before the DC levels instead of holding mid code")
    return parser.parse_args(argv)


def fail(message):
    print(f"model: error: {message}", file=sys.stderr)
    return 1


def main(argv=None):
    arguments = parse_arguments(argv)
    folder = (arguments.dir or Path(os.environ.get("SIGNOFF_DIR") or ".")).resolve()
    if not folder.is_dir():
        return fail(f"run folder {folder} does not exist")
    if not arguments.binary.is_file():
        return fail(f"no model bench at {arguments.binary}, run make model first")
    params = arguments.params.resolve()

    levels_file = folder / "levels.txt"
    levels_file.write_text("".join(f"{level:.9f}\n" for level in level_inputs()))
    common = [f"+params={params}", f"+seed={arguments.seed}"]
    levels_arguments = common + ["+mode=levels", f"+levels={levels_file}"]
    if arguments.levels_calen:
        levels_arguments.append("+calen=1")
    sine_arguments = common + ["+mode=sine", f"+samples={arguments.samples}", f"+cycles={arguments.cycles}"]

    try:
        transistor = None if arguments.transistor is None else read_transistor_codes(arguments.transistor)
        levels_run = run_bench(arguments.binary, folder, "levels", levels_arguments)
        sine_run = run_bench(arguments.binary, folder, "sine", sine_arguments)
        if len(levels_run[1]) != LEVELS:
            raise RunError(f"the levels run wrote {len(levels_run[1])} codes, {LEVELS} are expected")
        if len(sine_run[1]) != arguments.samples:
            raise RunError(f"the sine run wrote {len(sine_run[1])} codes, {arguments.samples} are expected")
        figures = model_figures(levels_run, sine_run, arguments.cycles, transistor)
    except (RunError, spectrum.SpectrumError) as error:
        return fail(str(error))

    # NOTES
    if transistor is None:
        print("model: no transistor codes given, so agreement_lsb and differing_levels are not printed",
              file=sys.stderr)
    if figures["incomplete_conversions"]:
        print(f"model: {figures['incomplete_conversions']} conversions missed the deadline", file=sys.stderr)

    sys.stdout.write(format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
