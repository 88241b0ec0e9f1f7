import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy

LSB_V = 2.0 / 1024
SHIFTS = numpy.linspace(-1, 1, 41) * LSB_V  # 0.05 LSB steps


def model_codes(binary, params, levels, folder):
    inputs = folder / "levels.txt"
    codes = folder / "codes.txt"
    inputs.write_text("".join(f"{level:.9f}\n" for level in levels))
    subprocess.run([str(binary), f"+params={params}", "+seed=1", "+mode=levels", f"+levels={inputs}",
                    f"+out={codes}", "+verilator+quiet"], check=True, capture_output=True)
    return numpy.loadtxt(codes).astype(int)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 doc/agreement_edges.py",
        description="For each DC level where the model's code differs from the transistors', the "
                    "smallest input shift that gives the model the transistors' code.")
    parser.add_argument("run", type=Path, help="a model bench run folder (params.txt, levels.txt, ...)")
    parser.add_argument("--binary", type=Path, default=Path("build/model/khuta_model_bench"))
    arguments = parser.parse_args(argv)

    run = arguments.run
    levels = numpy.loadtxt(run / "levels.txt")
    transistors = numpy.loadtxt(run / "converter" / "transistor_codes.txt").astype(int)
    model = numpy.loadtxt(run / "levels_codes.txt").astype(int)
    with tempfile.TemporaryDirectory() as folder:
        table = numpy.array([model_codes(arguments.binary, run / "params.txt", levels + shift, Path(folder))
                             for shift in SHIFTS])

    differing = numpy.nonzero(model != transistors)[0]
    for index in differing:
        reached = numpy.abs(SHIFTS[table[:, index] == transistors[index]])
        distance = f"{reached.min() / LSB_V:.2f} LSB" if reached.size else "beyond 1 LSB"
        print(f"level {index:2d} at {levels[index]:+.4f} V: model {model[index]}, transistors "
              f"{transistors[index]}, transistor code {distance} of input away")
    print(f"{differing.size} of {levels.size} levels differ")
    return 0


if __name__ == "__main__":
    sys.exit(main())
