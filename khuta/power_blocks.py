"""Power by block of the whole converter, from a convert run of the sign-off.

Takes the deck that the sign-off wrote for a convert run (run.sp beside its cells.spice),
gives each block group of the top level and the sequencer its own VDD or VREF net through
a 0 V source, and averages each source's current over the same 32 conversion periods as
the convert bench's power figure. The zero-volt sources add only branch equations to the
circuit, but they change the solver's path: the run can take several times as long as
the convert run (Verification outside CI, Power by block). The supply totals are printed
beside the sums of the groups as a check. The start-up search runs in d_cosim and draws
no supply current, so it is not in the figures.

    python3 -m khuta.power_blocks build/signoff/khuta/spec/convert/tt build/power/tt
"""

import argparse
import re
import sys
from pathlib import Path

from khuta.blocks.converter import DECK, LOG, MeasureError, run_ngspice, write_spice_init

# Groups by instance name, in the subcircuit that holds the instance.
ADC_VDD = [
    ("bootstrap", r"XSW[PN]"),
    ("comparator", r"XCMP"),
    ("trim", r"XTRM|XIT\d[AB]"),
    ("calswitch", r"XCAL|XIC[12]"),
    ("tracking", r"XTG[PN]|XTD[PN]"),
]
ADC_VREF = [
    ("dac_drivers", r"XD[PN]H\d|XD[PN]L\d|XD[PN]0"),
    ("tracking_drivers", r"XTD[PN]"),
]
SEQUENCER_VDD = [
    ("timing", r"XTM"),
    ("bitcells", r"X\d"),
    ("clock_node", r"XCB|XCG"),
    ("outputs", r"X[OB]\d"),
]


def split_supply(lines, name, groups, supply, source_prefix):
    """Rewrites one subcircuit: each grouped instance gets SUPPLY_group, fed by a 0 V source."""
    start = next(i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\b", line, re.I))
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    used = []
    for index in range(start + 1, end):
        line = lines[index]
        instance = line.split()[0] if line.strip() else ""
        for group, pattern in groups:
            if re.fullmatch(pattern, instance):
                lines[index] = re.sub(rf"\b{supply}\b", f"{supply}_{group.upper()}", line)
                if group not in used:
                    used.append(group)
                break
    sources = [f"{source_prefix}{group} {supply} {supply}_{group.upper()} 0" for group in used]
    lines[end:end] = sources
    return used


def rewrite(deck):
    lines = deck.splitlines()
    adc_vdd = split_supply(lines, "khuta_adc", ADC_VDD, "VDD", "VPD_")
    adc_vref = split_supply(lines, "khuta_adc", ADC_VREF, "VREF", "VPR_")
    sequencer = split_supply(lines, "khuta_sequencer", SEQUENCER_VDD, "VDD", "VPD_")
    probes = ([(g, "vdd", f"v.xadc.vpd_{g}") for g in adc_vdd]
              + [(g, "vdd", f"v.xadc.xseq.vpd_{g}") for g in sequencer]
              + [(g, "vref", f"v.xadc.vpr_{g}") for g in adc_vref])
    save = next(i for i, line in enumerate(lines) if line.startswith("save "))
    lines[save] += " " + " ".join(f"i({source})" for _, _, source in probes)
    measure = next(i for i, line in enumerate(lines) if line.startswith("meas tran ivref avg"))
    added = []
    for group, rail, source in probes:
        volts = "vddv" if rail == "vdd" else "vrefv"
        added += [f"meas tran i_{rail}_{group} avg i({source}) from=$&tfrom to=$&tto",
                  f"let {rail}_{group}_uw = i_{rail}_{group}*{volts}*1e6",
                  f"print {rail}_{group}_uw"]
    lines[measure + 1:measure + 1] = added
    return "\n".join(lines) + "\n", probes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m khuta.power_blocks", description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="a convert run folder of the sign-off (run.sp, cells.spice)")
    parser.add_argument("out", type=Path, help="folder for the rewritten deck and its log")
    arguments = parser.parse_args(argv)
    deck = (arguments.run / "run.sp").read_text()
    deck = deck.replace(".include cells.spice", f".include {(arguments.run / 'cells.spice').resolve()}")
    text, probes = rewrite(deck)
    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / DECK).write_text(text)
    write_spice_init(arguments.out)
    try:
        run_ngspice(arguments.out)
    except MeasureError as error:
        print(f"power_blocks: {error}", file=sys.stderr)
        return 1
    output = (arguments.out / LOG).read_text(errors="replace")
    figures = dict(re.findall(r"^(\w+_uw)\s*=\s*(\S+)", output, re.M))
    wanted = ["power_uw", "vdd_power_uw", "vref_power_uw"] + [f"{rail}_{group}_uw" for group, rail, _ in probes]
    missing = [name for name in wanted if name not in figures]
    if missing:
        print(f"power_blocks: the run printed no {' '.join(missing)}; see {arguments.out / LOG}", file=sys.stderr)
        return 1
    for name in wanted:
        print(f"{name} = {float(figures[name]):.2f}")
    vdd_sum = sum(float(figures[f"vdd_{g}_uw"]) for g, rail, _ in probes if rail == "vdd")
    vref_sum = sum(float(figures[f"vref_{g}_uw"]) for g, rail, _ in probes if rail == "vref")
    print(f"vdd_groups_sum_uw = {vdd_sum:.2f}")
    print(f"vref_groups_sum_uw = {vref_sum:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
