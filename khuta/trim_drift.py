"""Trim drift with temperature, from trim bench runs at several temperatures.

The trim bench prints the comparator threshold at each of the 64 trim codes. For each
mismatch sample the trim is taken at the reference temperature as the code whose
threshold lies nearest zero, which is where the start-up search ends within a step; the
code is then held, and its threshold at each other temperature is the residual offset
after the drift. Runs come from

    signoff sim signoff/khuta.toml trim --corner tt --at temp=-40,27,85 --samples 10

whose folders are named CORNER_temp_T[_sample_N].

    python3 -m khuta.trim_drift build/signoff/khuta.sim.trim/spec/trim --reference 27
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

CODES = 64
FOLDER = re.compile(r"^(?P<corner>\w+?)_temp_(?P<temp>-?[\d.]+)(?:_sample_(?P<sample>\d+))?$")
ROW = re.compile(r"^(\d+)\t(\S+)", re.M)
HEADER = "Index   vos"


def thresholds(text):
    """The 64 thresholds (mV) of the trim bench's printed vos vector, or None when incomplete."""
    if HEADER not in text:
        return None
    values = {}
    for index, value in ROW.findall(text[text.index(HEADER):]):
        values.setdefault(int(index), float(value))
    if sorted(values) != list(range(CODES)):
        return None
    return [values[code] for code in range(CODES)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m khuta.trim_drift", description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="the trim bench's run folders, e.g. build/signoff/khuta.sim.trim/spec/trim")
    parser.add_argument("--reference", type=float, default=27.0, help="temperature at which the trim is taken (C)")
    arguments = parser.parse_args(argv)

    runs = defaultdict(dict)  # sample name -> temperature -> thresholds
    broken = []
    for run in sorted(arguments.folder.iterdir()):
        match = FOLDER.match(run.name)
        if not match:
            continue
        log = run / "run.log"
        values = thresholds(log.read_text(errors="replace")) if log.is_file() else None
        if values is None:
            broken.append(run.name)
            continue
        sample = f"sample {match['sample']}" if match["sample"] else "nominal"
        runs[sample][float(match["temp"])] = values
    if broken or not runs:
        print(f"trim_drift: no complete threshold table in {broken or arguments.folder}", file=sys.stderr)
        return 1
    temperatures = sorted({t for table in runs.values() for t in table})
    if any(set(table) != set(temperatures) for table in runs.values()) or arguments.reference not in temperatures:
        print("trim_drift: every sample needs a run at every temperature, the reference among them", file=sys.stderr)
        return 1

    others = [t for t in temperatures if t != arguments.reference]
    print("sample      code  " + "  ".join(f"res {t:+.0f}C" for t in temperatures) + "  (mV at the held code)")
    drift = defaultdict(list)
    for sample in sorted(runs, key=lambda s: (s != "nominal", int(s.split()[-1]) if s != "nominal" else 0)):
        reference = runs[sample][arguments.reference]
        code = min(range(CODES), key=lambda c: abs(reference[c]))
        residuals = {t: runs[sample][t][code] for t in temperatures}
        for t in others:
            drift[t].append(residuals[t] - residuals[arguments.reference])
        print(f"{sample:<11} {code:4d}  " + "  ".join(f"{residuals[t]:+8.3f}" for t in temperatures))
    for t in others:
        values = drift[t]
        rate = [v / (t - arguments.reference) * 1000 for v in values]
        print(f"drift_{t:+.0f}C_mv: from {min(values):+.3f} to {max(values):+.3f}, "
              f"{min(rate):+.2f} to {max(rate):+.2f} uV/K")
    for t in temperatures:
        steps = [max(b - a for a, b in zip(table[t], table[t][1:])) for table in runs.values()]
        print(f"largest_trim_step_{t:+.0f}C_mv = {max(steps):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
