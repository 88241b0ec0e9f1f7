import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

NAME = "dac"
ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "dac.sp"

CAPACITORS = 9  # C8 to C0
SLOTS = 24
INPUT_V = 0.5  # vin of the deck, differential
# 5 seeds give only a rough estimate of the spread.
SEEDS = (1, 2, 3, 4, 5)

READING = re.compile(r"^top_(\d+)\s*=\s*(\S+)\s*$", re.MULTILINE)
MISMATCH = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", re.MULTILINE | re.IGNORECASE)
SEED = re.compile(r"^\.options?\s+seed\s*=.*$", re.MULTILINE | re.IGNORECASE)


class MeasureError(Exception):
    pass


# DECK
def write_deck(path, header, netlist):
    """The sign-off's DAC deck with the corner's header and netlist included after its title."""
    title, _, body = DECK.read_text().partition("\n")
    includes = f'.include "{Path(header).resolve()}"\n.include "{Path(netlist).resolve()}"\n'
    path.write_text(f"{title}\n{includes}{body}")


def mismatch_header(text, seed):
    if not MISMATCH.search(text):
        raise MeasureError("the header does not set .param MC_MM_SWITCH=0, so mismatch cannot be switched on")
    text = MISMATCH.sub(".param MC_MM_SWITCH=1", text)
    if SEED.search(text):
        return SEED.sub(f".option seed={seed}", text)
    return text + f"\n.option seed={seed}\n"


def run(folder, stem, header, netlist):
    deck = folder / f"{stem}.sp"
    log = folder / f"{stem}.log"
    write_deck(deck, header, netlist)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {deck} with exit code {result.returncode}, see {log}")
    try:
        return readings(text)
    except MeasureError as error:
        raise MeasureError(f"{deck}: {error}, see {log}") from None


# REDUCTION
def readings(text):
    found = {}
    for match in READING.finditer(text):
        found[int(match.group(1))] = float(match.group(2))
    missing = [slot for slot in range(SLOTS) if slot not in found]
    if missing:
        raise MeasureError(f"top-plate readings missing for slots {missing}")
    values = [found[slot] for slot in range(SLOTS)]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a top-plate reading is not finite")
    return values


def gain(tops, input_v=INPUT_V):
    # Slots 1 and 3 hold what is left of +vin and -vin after the tracking units return
    # to VREF and C8 moves against the sample, so the gain comes at the scale of the C8
    # step and the two residues cancel the top-plate level.
    return (2 * steps(tops)[8] + tops[1] - tops[3]) / (2 * input_v)


def steps(tops):
    # Path A moves C8 on a 1 (slots 4 to 5) and C(k) on a 0 (slots 12-k to 13-k), path B
    # is its mirror from slot 14. A 1 lowers TOPP - TOPN.
    result = []
    for k in range(CAPACITORS):
        sign = 1 if k == 8 else -1
        first = sign * (tops[12 - k] - tops[13 - k])
        second = sign * (tops[23 - k] - tops[22 - k])
        if first <= 0 or second <= 0:
            raise MeasureError(f"C{k} moved the top plates the wrong way ({first:.4g} V and {second:.4g} V)")
        result.append((first + second) / 2)
    return result


def spread(samples):
    if len(samples) < 2:
        raise MeasureError("the spread needs at least two mismatch samples")
    mean = sum(samples) / len(samples)
    return math.sqrt(sum((sample - mean) ** 2 for sample in samples) / (len(samples) - 1))


def step_error_lsb(values):
    lsb = values[8] / 256  # code width at the top plates
    return max(abs(values[k] - values[8] / 2 ** (8 - k)) / lsb for k in range(8))


def parameters(nominal, samples):
    result = {"gain": gain(nominal)}
    values = steps(nominal)
    per_seed = [steps(tops) for tops in samples]
    for k in reversed(range(CAPACITORS)):
        result[f"step_v_{k}"] = values[k]
    for k in reversed(range(CAPACITORS)):
        result[f"step_sigma_v_{k}"] = spread([seed_steps[k] for seed_steps in per_seed])
    return result


# MEASUREMENT
def measure(folder: Path, header: Path, netlist: Path) -> dict[str, float]:
    folder = Path(folder)
    header = Path(header)
    netlist = Path(netlist)
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path} does not exist")
    folder.mkdir(parents=True, exist_ok=True)

    nominal = run(folder, "dac", header, netlist)

    samples = []
    text = header.read_text()
    for seed in SEEDS:
        seeded = folder / f"dac_header_seed{seed}.spice"
        seeded.write_text(mismatch_header(text, seed))
        samples.append(run(folder, f"dac_seed{seed}", seeded, netlist))

    return parameters(nominal, samples)


def main(argv=None):
    parser = argparse.ArgumentParser(description="DAC steps, their mismatch spread and the input gain at one corner")
    parser.add_argument("--header", required=True, type=Path)
    parser.add_argument("--netlist", required=True, type=Path)
    parser.add_argument("--dir", required=True, type=Path)
    args = parser.parse_args(argv)
    try:
        values = measure(args.dir, args.header, args.netlist)
    except (MeasureError, OSError) as error:
        print(f"{NAME}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
