import argparse
import collections
import re
import sys
from pathlib import Path

from khuta.netlist import NetlistError, instance_parts, read_netlist

DIFFUSION_UM = 0.58  # source and drain strips beside the gate
MIM_SPACING_UM = 1.2


def parameters(text):
    return dict(re.findall(r"(\w+)=(\S+)", text))


def evaluate(expression, values):
    expression = expression.strip("{}")
    for name, value in values.items():
        expression = re.sub(rf"\b{name}\b", repr(value), expression)
    return float(eval(expression, {"__builtins__": {}}))


class Areas:
    def __init__(self, path):
        self.subckts, _ = read_netlist(path)
        text = Path(path).read_text(errors="replace").lower()
        self.defaults = {match.group(1): parameters(match.group(2))
                         for match in re.finditer(r"^\.subckt (\S+)([^\n]*)", text, re.M)}

    def of(self, name, overrides=None):
        """Device and MIM area of subcircuit NAME in um2."""
        values = {key: evaluate(text, {}) for key, text in self.defaults.get(name, {}).items()}
        values.update(overrides or {})
        total = collections.Counter()
        for line in self.subckts[name].lines:
            if not line.startswith("x"):
                continue
            _, _, model = instance_parts(line)
            given = {key: evaluate(text, values) for key, text in parameters(line).items()}
            total += self.device(model, given) if model.startswith("sky130_fd_pr__") else self.of(model, given)
        return total

    @staticmethod
    def device(model, given):
        if "fet" in model:
            return collections.Counter(mos=given["w"] * (given["l"] + DIFFUSION_UM))
        if "cap_mim" in model:
            return collections.Counter(mim=(given["w"] + MIM_SPACING_UM) * (given["l"] + MIM_SPACING_UM))
        raise NetlistError(f"no area rule for {model}")

    def blocks(self, top):
        """Area of each subcircuit or device that TOP instantiates, summed by model."""
        result = collections.defaultdict(collections.Counter)
        for line in self.subckts[top].lines:
            if not line.startswith("x"):
                continue
            instance, _, model = instance_parts(line)
            given = {key: evaluate(text, {}) for key, text in parameters(line).items()}
            if model.startswith("sky130_fd_pr__"):
                result[instance] += self.device(model, given)
            else:
                result[model] += self.of(model, given)
        return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m khuta.area",
                                     description="Device and MIM area of each block of a netlist.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--top", default="khuta_adc")
    parser.add_argument("--cells", nargs="*", default=["khuta_comparator", "khuta_trim", "khuta_clockgen"])
    arguments = parser.parse_args(argv)
    try:
        areas = Areas(arguments.netlist)
        rows = list(areas.blocks(arguments.top).items())
        rows += [(f"{cell} (alone)", areas.of(cell)) for cell in arguments.cells]
    except (NetlistError, KeyError) as error:
        print(f"area: error: {error}", file=sys.stderr)
        return 1
    print(f"{'block':28s} {'devices':>10s} {'mim':>10s}")
    for name, total in rows:
        print(f"{name:28s} {total['mos']:10.0f} {total['mim']:10.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
