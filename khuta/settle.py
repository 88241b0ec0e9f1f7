import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from khuta.convert import corner_value, crossings, supply
from khuta.netlist import NetlistError, instance_parts, read_netlist
from khuta.wrdata import WaveformError, read_wrdata

BITS = 10
FULL_SCALE_V = 2.0
LSB_V = FULL_SCALE_V / 2**BITS  # differential, referred to the top plates without attenuation
DONE_LEAD_S = 0.5e-9  # the settled state is read this long before CLK rises
EDGE_FRACTION = 0.1  # of VDD, where CKC starts to rise and the comparator tail is still off
MSB_SHARE = 0.1  # of the residue, allowed at the MSB edge for the returning tracking units

CLOCK = "v(clk)"
CKC = "v(xadc.ckc)"
START = "v(xadc.xseq.start)"
VREF = "v(vref)"
TOPP = "v(xadc.topp)"
TOPN = "v(xadc.topn)"
INP = "v(inp)"
INN = "v(inn)"
CDAC = "khuta_cdac"
MIM = "sky130_fd_pr__cap_mim_m3_1"


class MeasureError(Exception):
    pass


@dataclass
class Group:
    suffix: str  # of the bottom-plate net, "8h" for B8H
    units: int
    high: bool  # the state it holds after the sampling instant: True is VREF
    cap: int  # the capacitor index it belongs to


@dataclass
class Array:
    groups: list
    units: int  # a side, the dummy included; top-plate parasitics are left out, which overstates both errors

    @property
    def tracking_units(self):
        return sum(group.units for group in self.groups if group.suffix.endswith("t"))

    def group(self, suffix):
        return next(group for group in self.groups if group.suffix == suffix)


# The units of each bottom-plate group are counted in the DAC's own netlist. H halves
# and the input-tracking units (T) hold VREF after the sampling instant, L halves
# ground, and C0 VREF.

def read_array(path):
    try:
        subckts, _ = read_netlist(path)
    except NetlistError as error:
        raise MeasureError(str(error))
    if CDAC not in subckts:
        raise MeasureError(f"{path} holds no subcircuit {CDAC}")

    def count(model):
        if model == MIM:
            return 1
        if model not in subckts:
            raise MeasureError(f"{model} under {CDAC} is neither a unit capacitor nor a subcircuit")
        return sum(count(instance_parts(line)[2]) for line in subckts[model].lines if line.startswith("x"))

    units, total = {}, 0
    for line in subckts[CDAC].lines:
        if not line.startswith("x"):
            continue
        _, ports, model = instance_parts(line)
        number = count(model)
        total += number
        bottom = ports[1]
        if bottom == "vss":
            continue  # the dummy
        suffix = bottom[1:]
        if not bottom.startswith("b") or not suffix[:1].isdigit():
            raise MeasureError(f"{CDAC}: bottom plate {bottom} is not named B<index><half>")
        units[suffix] = units.get(suffix, 0) + number
    groups = [Group(suffix, number, suffix[1:] in ("h", "t", ""), int(suffix[0])) for suffix, number in units.items()]
    if not groups:
        raise MeasureError(f"{CDAC} has no bottom-plate group")
    return Array(groups, total)


@dataclass
class Edge:
    conversion: int
    index: int  # 0 is the MSB decision
    time_s: float
    residue_lsb: float
    vref_lsb: float


def plate(side, suffix):
    return f"v(xadc.b{side}{suffix})"


# ONE CONVERSION
# Before the edge that decides bit 9-e, the capacitors C8 down to C(9-e) have moved.
# Each group's target is then the rail it ends the conversion on, and its initial
# rail otherwise. The residue error is the charge the groups still owe their rails at
# the edge, and the VREF error is the VREF deviation from its settled value times the
# units on VREF, both over the units of a side.

def targets_at(array, edge_index, final_high):
    moved = set(range(8, 8 - edge_index, -1))
    return {(side, group.suffix): (final_high[(side, group.suffix)] if group.cap in moved else group.high)
            for side in "pn" for group in array.groups}


def edge_errors(array, waveform, instant, targets, vref_settled):
    time = waveform.time
    vref = float(numpy.interp(instant, time, waveform.column(VREF)))
    owed = {"p": 0.0, "n": 0.0}
    on_vref = {"p": 0, "n": 0}
    for side in "pn":
        for group in array.groups:
            high = targets[(side, group.suffix)]
            rail = vref if high else 0.0
            value = float(numpy.interp(instant, time, waveform.column(plate(side, group.suffix))))
            owed[side] += group.units * (value - rail)
            on_vref[side] += group.units if high else 0
    residue = (owed["p"] - owed["n"]) / array.units
    vref_error = (vref - vref_settled) * (on_vref["p"] - on_vref["n"]) / array.units
    return abs(residue) / LSB_V, abs(vref_error) / LSB_V


def measure(waveform, vdd, vref_nominal, array):
    time = waveform.time
    threshold = vdd / 2
    clock_rises, clock_falls = crossings(time, waveform.column(CLOCK), threshold)
    ckc_rises, _ = crossings(time, waveform.column(CKC), threshold)
    ckc_starts, _ = crossings(time, waveform.column(CKC), EDGE_FRACTION * vdd)
    start_rises, _ = crossings(time, waveform.column(START), threshold)
    if not clock_falls.size:
        raise MeasureError("CLK never falls, so no conversion was run")

    # TRACKING AT THE SAMPLING INSTANT
    # The tracking units hold no input charge only if their plates sit on their own
    # input when CLK falls, so their difference from it is charge the residue keeps.
    tracking = []
    for fall in clock_falls:
        owed = {}
        for side, source in (("p", INP), ("n", INN)):
            plate_v = float(numpy.interp(fall, time, waveform.column(plate(side, "8t"))))
            owed[side] = plate_v - float(numpy.interp(fall, time, waveform.column(source)))
        tracking.append(abs(owed["p"] - owed["n"]) * array.tracking_units / array.units / LSB_V)

    edges, clock_counts, start_counts, dips, track_dips = [], [], [], [], []
    for number, fall in enumerate(clock_falls):
        later = clock_rises[clock_rises > fall]
        if not later.size:
            break
        rise = later[0]
        clocks = ckc_rises[(ckc_rises > fall) & (ckc_rises < rise)]
        starts = start_rises[(start_rises > fall) & (start_rises < rise)]
        clock_counts.append(int(clocks.size))
        start_counts.append(int(starts.size))

        end = rise - DONE_LEAD_S
        vref_settled = float(numpy.interp(end, time, waveform.column(VREF)))
        vref = waveform.column(VREF)
        inside = (time > fall) & (time < rise)
        dips.append(vref_settled - float(numpy.min(vref[inside])) if inside.any() else 0.0)
        following = clock_falls[clock_falls > rise]
        track = (time > rise) & (time < (following[0] if following.size else time[-1]))
        if track.any():
            track_dips.append(vref_settled - float(numpy.min(vref[track])))
        final_high = {}
        for side in "pn":
            for suffix in (group.suffix for group in array.groups):
                value = float(numpy.interp(end, time, waveform.column(plate(side, suffix))))
                final_high[(side, suffix)] = value > vref_nominal / 2
        instants = []
        for clock in clocks[:BITS]:
            started = ckc_starts[ckc_starts <= clock]
            if not started.size:
                raise MeasureError(f"CKC never falls below {EDGE_FRACTION:g} of VDD before its edge "
                                   f"at {clock * 1e9:.3f} ns")
            instants.append(started[-1])
        for index, instant in enumerate(instants):
            residue, vref_error = edge_errors(array, waveform, instant, targets_at(array, index, final_high),
                                              vref_settled)
            edges.append(Edge(number, index, float(instant), residue, vref_error))
    if not clock_counts:
        raise MeasureError("no conversion window closes inside the waveform")
    if not edges:
        raise MeasureError("no comparator clock edge inside any conversion")

    # The MSB is decided on the sample itself, while the tracking units return to VREF.
    # Their return only shrinks the residue toward its attenuated value with its sign
    # kept, so that edge is allowed a tenth of the residue on top of the step limit.
    steps = [edge for edge in edges if edge.index > 0]
    if not steps:
        raise MeasureError("no comparator clock edge after a DAC step")
    msb_excess = []
    for edge in edges:
        if edge.index == 0:
            difference = abs(float(numpy.interp(edge.time_s, time, waveform.column(TOPP))
                                   - numpy.interp(edge.time_s, time, waveform.column(TOPN))))
            msb_excess.append(edge.residue_lsb - MSB_SHARE * difference / LSB_V)
    if not msb_excess:
        raise MeasureError("no MSB decision in any conversion")

    worst_residue = max(steps, key=lambda edge: edge.residue_lsb)
    worst_vref = max(edges, key=lambda edge: edge.vref_lsb)
    figures = {
        "dac_residue_lsb": worst_residue.residue_lsb,
        "dac_residue_edge": worst_residue.index,
        "vref_error_lsb": worst_vref.vref_lsb,
        "vref_error_edge": worst_vref.index,
        "msb_excess_lsb": max(0.0, max(msb_excess)),
        "tracking_error_lsb": max(tracking),
        "vref_dip_conversion_mv": max(dips) * 1e3,
        "vref_dip_track_mv": max(track_dips) * 1e3 if track_dips else 0.0,
        "conversions": len(clock_counts),
        "count_errors": max(abs(clocks - BITS) + abs(starts - 1)
                            for clocks, starts in zip(clock_counts, start_counts)),
        "clocks_min": min(clock_counts),
        "clocks_max": max(clock_counts),
        "starts_min": min(start_counts),
        "starts_max": max(start_counts),
    }
    return figures, edges


# COMMAND LINE

def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m khuta.settle",
        description="DAC residue and VREF error at each comparator clock edge of the settle testbench.")
    parser.add_argument("--dir", type=Path, default=None,
                        help="run folder (default $SIGNOFF_DIR, then the current directory)")
    parser.add_argument("--file", default="settle.dat", help="wrdata file in the run folder")
    parser.add_argument("--netlist", default="cells.spice",
                        help="netlist in the run folder that holds the DAC, for its unit counts")
    parser.add_argument("--vdd", type=float, default=None,
                        help="logic supply in V (default $SIGNOFF_VDD, then 1.8)")
    parser.add_argument("--vref", type=float, default=None,
                        help="reference in V (default $SIGNOFF_VREF, then 1.0)")
    parser.add_argument("--edges", action="store_true", help="also print every edge")
    return parser.parse_args(argv)


def reference(argument):
    return corner_value(argument, "SIGNOFF_VREF", 1.0)


def fail(message):
    print(f"settle: error: {message}", file=sys.stderr)
    return 1


def main(argv=None):
    arguments = parse_arguments(argv)
    vdd = supply(arguments.vdd)
    vref = reference(arguments.vref)
    if vdd is None or not vdd > 0:
        return fail(f"no usable VDD (SIGNOFF_VDD={os.environ.get('SIGNOFF_VDD')!r})")
    if vref is None or not vref > 0:
        return fail(f"no usable VREF (SIGNOFF_VREF={os.environ.get('SIGNOFF_VREF')!r})")

    folder = arguments.dir or Path(os.environ.get("SIGNOFF_DIR") or ".")
    path = folder / arguments.file
    try:
        waveform = read_wrdata(path)
    except WaveformError as error:
        return fail(f"{path}: {error}")
    try:
        array = read_array(folder / arguments.netlist)
    except MeasureError as error:
        return fail(str(error))
    try:
        figures, edges = measure(waveform, vdd, vref, array)
    except (WaveformError, MeasureError) as error:
        return fail(f"{path}: {error}")

    if arguments.edges:
        for edge in edges:
            print(f"conversion {edge.conversion} edge {edge.index} at {edge.time_s * 1e9:.3f} ns: "
                  f"residue {edge.residue_lsb:.3f} LSB, vref {edge.vref_lsb:.3f} LSB")
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.4f}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
