import argparse
import sys
import tempfile
from pathlib import Path

import numpy

from khuta import model, spectrum

LSB_V = 2.0 / 1024
SHIFTS = numpy.linspace(-1, 1, 41) * LSB_V  # 0.05 LSB steps


def model_codes(binary, params, levels, folder):
    """The model's codes at the given levels, run as the model bench runs its levels."""
    inputs = folder / "levels.txt"
    inputs.write_text("".join(f"{level:.9f}\n" for level in levels))
    arguments = [f"+params={params}", f"+seed={model.SEED}", "+mode=levels", f"+levels={inputs}"]
    _, codes = model.run_bench(binary, folder, "levels", arguments)
    return numpy.asarray(codes, dtype=int)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 doc/agreement_edges.py",
        description="For each DC level where the model's code differs from the transistors', the "
                    "smallest input shift that gives the model the transistors' code.")
    parser.add_argument("run", type=Path, help="a model bench run folder (params.txt, levels.txt, ...)")
    parser.add_argument("--binary", type=Path, default=model.BINARY)
    arguments = parser.parse_args(argv)

    run = arguments.run
    try:
        levels = numpy.loadtxt(run / "levels.txt")
        transistors = numpy.asarray(model.read_transistor_codes(run / "converter" / "transistor_codes.txt"))
        bench = numpy.asarray(spectrum.read_codes(run / "levels_codes.txt"), dtype=int)
        with tempfile.TemporaryDirectory() as folder:
            table = numpy.array([model_codes(arguments.binary, run / "params.txt", levels + shift, Path(folder))
                                 for shift in SHIFTS])
    except (OSError, ValueError, model.RunError, spectrum.SpectrumError) as error:
        print(f"agreement_edges: {error}", file=sys.stderr)
        return 1
    if not numpy.array_equal(table[SHIFTS.size // 2], bench):
        print("agreement_edges: the model rerun at zero shift differs from the bench's levels_codes.txt",
              file=sys.stderr)
        return 1

    differing = numpy.nonzero(bench != transistors)[0]
    for index in differing:
        reached = numpy.abs(SHIFTS[table[:, index] == transistors[index]])
        distance = f"{reached.min() / LSB_V:.2f} LSB" if reached.size else "beyond 1 LSB"
        print(f"level {index:2d} at {levels[index]:+.4f} V: model {bench[index]}, transistors "
              f"{transistors[index]}, transistor code {distance} of input away")
    print(f"{differing.size} of {levels.size} levels differ")
    return 0


if __name__ == "__main__":
    sys.exit(main())
