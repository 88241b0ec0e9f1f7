import argparse
import importlib
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from khuta import model

# Block runs, each in its own folder. The converter run is the long one, so it runs
# beside the other two.
BLOCKS = ["dac", "analog", "converter"]
PARALLEL = [["converter"], ["dac", "analog"]]
TRANSISTOR_CODES = "transistor_codes.txt"

# Block figures printed beside the model's, scaled to readable units.
PRINTED = {
    "gain": ("sampling_gain", 1.0),
    "offset_v": ("comparator_offset_mv", 1e3),
    "noise_v": ("comparator_noise_uv", 1e6),
    "noise_pole_v": ("comparator_noise_pole_uv", 1e6),
    "noise_window_s": ("comparator_window_ns", 1e9),
    "ktc_v": ("ktc_noise_uv", 1e6),
    "hd3": ("switch_hd3_per_v2", 1.0),
    "power_uw": ("power_uw", 1.0),
}


class BenchError(Exception):
    pass


def corner_environment():
    values = {}
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VREF"]:
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set, so this must run under the sign-off")
        values[name] = os.environ[name]
    return values


def run_blocks(folder, header, netlist, blocks=BLOCKS, groups=PARALLEL):
    """Each block's parameters, from its own folder; any failure stops the bench."""
    modules = {name: importlib.import_module(f"khuta.blocks.{name}") for name in blocks}

    def run_group(group):
        values = {}
        for name in group:
            place = folder / name
            place.mkdir(exist_ok=True)
            try:
                values[name] = modules[name].measure(place, header, netlist)
            except Exception as error:
                raise BenchError(f"block run {name}: {error}")
        return values

    results = {}
    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        for values in pool.map(run_group, groups):
            results.update(values)
    return results


def merge(results, vdd, vref):
    params = {"vdd": vdd, "vref": vref}
    for name, values in results.items():
        for key, value in values.items():
            if key in params:
                raise BenchError(f"parameter {key} comes from two block runs")
            params[key] = value
    return params


def write_params(path, params):
    path.write_text("".join(f"{key} = {value:.9g}\n" for key, value in params.items()))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m khuta.model_bench",
        description="Block runs at the sign-off corner, then the model on the 32 DC levels and on a sine.")
    parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".").resolve()
    try:
        environment = corner_environment()
        results = run_blocks(folder, Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"]))
        params = merge(results, float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_VREF"]))
    except BenchError as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        return 1
    write_params(folder / "params.txt", params)

    for key, (name, scale) in PRINTED.items():
        if key in params:
            print(f"{name} = {params[key] * scale:.6g}")
    sys.stdout.flush()
    return model.main(["--params", str(folder / "params.txt"),
                       "--transistor", str(folder / "converter" / TRANSISTOR_CODES),
                       "--dir", str(folder)])


if __name__ == "__main__":
    sys.exit(main())
