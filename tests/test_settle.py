import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

import make_cases
import settle_cases
from khuta import settle
from khuta.settle import CLOCK, measure, plate
from khuta.wrdata import read_wrdata
from settle_cases import Conversion

ROOT = Path(__file__).resolve().parents[1]
NAMES = ["dac_residue_lsb", "dac_residue_edge", "vref_error_lsb", "vref_error_edge", "msb_excess_lsb",
         "tracking_error_lsb",
         "vref_dip_conversion_mv", "vref_dip_track_mv", "conversions", "count_errors", "clocks_min",
         "clocks_max", "starts_min", "starts_max"]


ARRAY = settle_cases.ARRAY
UNITS = {group.suffix: group.units for group in ARRAY.groups}


def lsb(units, volts):
    return abs(units * volts) / ARRAY.units / (2 / 1024)


def write(folder, table, names=None):
    shutil.copy(ROOT / "spice" / "khuta_cdac.spice", folder / "cells.spice")
    (folder / "settle.dat").write_text(settle_cases.wrdata_text(table, names))
    return folder / "settle.dat"


def figures_of(folder, conversions):
    path = write(folder, settle_cases.columns(conversions))
    figures, _ = measure(read_wrdata(path), vdd=1.8, vref_nominal=1.0, array=ARRAY)
    return figures


def test_settled_conversions_read_zero(tmp_path):
    figures = figures_of(tmp_path, [Conversion("111111111"), Conversion("010110001"), Conversion("100000000")])
    for name in ["dac_residue_lsb", "vref_error_lsb", "msb_excess_lsb", "vref_dip_conversion_mv",
                 "vref_dip_track_mv", "count_errors"]:
        assert figures[name] == pytest.approx(0, abs=1e-9), name
    assert figures["conversions"] == 3
    assert (figures["clocks_min"], figures["clocks_max"]) == (10, 10)
    assert (figures["starts_min"], figures["starts_max"]) == (1, 1)


# DAC RESIDUE
# The default decisions are all 1, so C(8-e) leaves VREF on the p side and reaches it
# on the n side just after edge e.

@pytest.mark.parametrize("side, suffix, edge, volts, units", [
    ("p", "8h", 1, 0.010, UNITS["8h"]),  # just moved to ground
    ("n", "8l", 1, -0.004, UNITS["8l"]),  # just moved to VREF
    ("p", "7h", 3, 0.010, 64),
    ("p", "3l", 2, 0.008, 4),  # not moved yet
    ("n", "8t", 5, 0.015, UNITS["8t"]),
    ("n", "0", 9, 0.020, 1),
])
def test_residue_of_one_group(tmp_path, side, suffix, edge, volts, units):
    figures = figures_of(tmp_path, [Conversion(offsets={(side, suffix, edge): volts})])
    assert figures["dac_residue_lsb"] == pytest.approx(lsb(units, volts))
    assert figures["dac_residue_edge"] == edge
    assert figures["vref_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["msb_excess_lsb"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("offsets, expected", [
    ({("p", "7h", 3): 0.010, ("n", "7h", 3): 0.010}, 0.0),  # common to both sides
    ({("p", "7h", 3): 0.010, ("n", "7h", 3): -0.010}, lsb(128, 0.010)),
    ({("p", "7h", 3): 0.010, ("p", "6h", 3): -0.020}, 0.0),  # charge shared on one side
    ({("p", "7h", 3): 0.010, ("p", "6h", 3): 0.020}, lsb(128, 0.010)),
])
def test_residue_is_differential_charge(tmp_path, offsets, expected):
    figures = figures_of(tmp_path, [Conversion(offsets=offsets)])
    assert figures["dac_residue_lsb"] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_residue_in_either_order(tmp_path, order):
    conversions = [Conversion(offsets={("p", "7h", 3): 0.010}), Conversion(offsets={("p", "8h", 1): 0.010})]
    figures = figures_of(tmp_path, conversions[::order])
    assert figures["dac_residue_lsb"] == pytest.approx(lsb(UNITS["8h"], 0.010))
    assert figures["dac_residue_edge"] == 1


# MSB EDGE

@pytest.mark.parametrize("top_difference, expected", [
    (0.0, lsb(UNITS["8t"], 0.020)),
    (0.005, lsb(UNITS["8t"], 0.020) - 0.1 * 0.005 / (2 / 1024)),
    (-0.005, lsb(UNITS["8t"], 0.020) - 0.1 * 0.005 / (2 / 1024)),
    (0.020, 0.0),  # the allowance covers the whole residue
])
def test_msb_edge_allowance(tmp_path, top_difference, expected):
    conversion = Conversion(offsets={("p", "8t", 0): 0.020}, top_difference=top_difference)
    figures = figures_of(tmp_path, [conversion])
    assert figures["msb_excess_lsb"] == pytest.approx(expected, abs=1e-9)
    assert figures["dac_residue_lsb"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_msb_excess_in_either_order(tmp_path, order):
    conversions = [Conversion(offsets={("p", "8t", 0): 0.020}, top_difference=0.005),
                   Conversion(offsets={("n", "8t", 0): 0.005})]
    figures = figures_of(tmp_path, conversions[::order])
    assert figures["msb_excess_lsb"] == pytest.approx(lsb(UNITS["8t"], 0.020) - 0.1 * 0.005 / (2 / 1024))


# VREF ERROR
# After edge e the VREF units of the two sides differ by the code of the moved capacitors.

@pytest.mark.parametrize("bits, edge, units", [
    ("111111111", 0, 0),
    ("111111111", 1, 256),
    ("111111111", 2, 384),
    ("101111111", 2, 128),
    ("011111111", 2, 128),
    ("100000000", 9, 1),
])
def test_vref_dip_at_an_edge(tmp_path, bits, edge, units):
    figures = figures_of(tmp_path, [Conversion(bits, dips={edge: 0.002})])
    assert figures["vref_error_lsb"] == pytest.approx(lsb(units, 0.002), abs=1e-9)
    assert figures["vref_error_edge"] == edge
    assert figures["vref_dip_conversion_mv"] == pytest.approx(2.0)
    assert figures["dac_residue_lsb"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_vref_error_in_either_order(tmp_path, order):
    conversions = [Conversion(dips={1: 0.001}), Conversion(dips={1: 0.003})]
    figures = figures_of(tmp_path, conversions[::order])
    assert figures["vref_error_lsb"] == pytest.approx(lsb(256, 0.003))
    assert figures["vref_dip_conversion_mv"] == pytest.approx(3.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_track_dip_in_either_order(tmp_path, order):
    later = [Conversion(track_dip=0.004), Conversion(track_dip=0.009)][::order]
    figures = figures_of(tmp_path, [Conversion()] + later)
    assert figures["vref_dip_track_mv"] == pytest.approx(9.0)
    assert figures["vref_dip_conversion_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["vref_error_lsb"] == pytest.approx(0, abs=1e-9)


def test_track_dip_after_the_first_conversion(tmp_path):
    figures = figures_of(tmp_path, [Conversion(track_dip=0.006), Conversion(), Conversion()])
    assert figures["vref_dip_track_mv"] == pytest.approx(6.0)


# TRACKING AT THE SAMPLING INSTANT

@pytest.mark.parametrize("behind, expected", [((0.1, 0.0), lsb(UNITS["8t"], 0.1)), ((0.0, -0.1), lsb(UNITS["8t"], 0.1)),
                                              ((0.05, 0.05), 0.0), ((0.05, -0.05), lsb(UNITS["8t"], 0.1))])
def test_tracking_error(tmp_path, behind, expected):
    figures = figures_of(tmp_path, [Conversion(), Conversion(tracking=behind)])
    assert figures["tracking_error_lsb"] == pytest.approx(expected)
    assert figures["dac_residue_lsb"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_tracking_error_in_either_order(tmp_path, order):
    conversions = [Conversion(tracking=(0.02, 0.0)), Conversion(tracking=(0.0, 0.06))][::order]
    assert figures_of(tmp_path, conversions)["tracking_error_lsb"] == pytest.approx(lsb(UNITS["8t"], 0.06))


# CLOCK COUNTS

@pytest.mark.parametrize("clocks, starts, errors", [(9, 1, 1), (11, 1, 1), (10, 2, 1), (10, 0, 1), (9, 2, 2)])
def test_clock_counts(tmp_path, clocks, starts, errors):
    figures = figures_of(tmp_path, [Conversion(), Conversion(clocks=clocks, starts=starts), Conversion()])
    assert figures["count_errors"] == errors
    assert (figures["clocks_min"], figures["clocks_max"]) == (min(clocks, 10), max(clocks, 10))
    assert (figures["starts_min"], figures["starts_max"]) == (min(starts, 1), max(starts, 1))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_count_in_either_order(tmp_path, order):
    conversions = [Conversion(clocks=11, starts=2), Conversion(), Conversion(clocks=9)]
    figures = figures_of(tmp_path, conversions[::order])
    assert figures["count_errors"] == 2
    assert (figures["clocks_min"], figures["clocks_max"]) == (9, 11)
    assert (figures["starts_min"], figures["starts_max"]) == (1, 2)


# COMMAND LINE

def run(folder, *arguments):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, "-m", "khuta.settle", "--dir", str(folder), *arguments], cwd=ROOT,
                          env=env, capture_output=True, text=True)


def test_command_line(tmp_path):
    write(tmp_path, settle_cases.columns([Conversion(), Conversion(offsets={("p", "7h", 3): 0.010})]))
    result = run(tmp_path, "--edges")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len([line for line in lines if line.startswith("conversion ")]) == 20
    assert "conversion 1 edge 3 at 152.960 ns: residue 0.640 LSB, vref 0.000 LSB" in lines
    figures = [line for line in lines if " = " in line]
    assert [line.split(" = ")[0] for line in figures] == NAMES
    for line in figures:
        assert re.fullmatch(r"[a-z_]+ = -?[0-9]+(\.[0-9]{4})?", line)
    assert "dac_residue_lsb = 0.6400" in figures


def test_command_line_refuses_a_missing_file(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"settle: error: {tmp_path / 'settle.dat'}: no such file" in result.stderr


def cut_off(folder):
    text = settle_cases.wrdata_text(settle_cases.columns([Conversion()] * 2))
    (folder / "settle.dat").write_text(make_cases.cut_mid_row(text))


def without(name):
    def damage(folder):
        table = settle_cases.columns([Conversion()] * 2)
        write(folder, table, [key for key in table if key != name])
    return damage


def clock(shape):
    def damage(folder):
        table = settle_cases.columns([Conversion()] * 2)
        table[CLOCK] = shape(table["time"])
        write(folder, table)
    return damage


@pytest.mark.parametrize("damage, message", [
    (lambda folder: None, "no such file"),
    (cut_off, "the file looks cut off"),
    (without(plate("n", "0")), "column 'v(xadc.bn0)' is missing"),
    (without(settle.CKC), "column 'v(xadc.ckc)' is missing"),
    (without(settle.VREF), "column 'v(vref)' is missing"),
    (clock(lambda time: numpy.zeros_like(time)), "CLK never falls"),
    (clock(lambda time: numpy.where(time < settle_cases.falls(1)[0], 1.8, 0.0)), "no conversion window closes"),
])
def test_refused_inputs(tmp_path, capsys, damage, message):
    damage(tmp_path)
    assert settle.main(["--dir", str(tmp_path), "--vdd", "1.8", "--vref", "1.0"]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith(f"settle: error: {tmp_path / 'settle.dat'}: ")
    assert message in output.err


def test_refused_without_comparator_clocks(tmp_path, capsys):
    write(tmp_path, settle_cases.columns([Conversion(clocks=0)] * 2))
    assert settle.main(["--dir", str(tmp_path), "--vdd", "1.8", "--vref", "1.0"]) == 1
    assert "no comparator clock edge inside any conversion" in capsys.readouterr().err


def test_refused_comparator_clock_off_the_ground(tmp_path, capsys):
    table = settle_cases.columns([Conversion()] * 2)
    table[settle.CKC] = 0.25 + table[settle.CKC] * (1.8 - 0.25) / 1.8
    write(tmp_path, table)
    assert settle.main(["--dir", str(tmp_path), "--vdd", "1.8", "--vref", "1.0"]) == 1
    assert capsys.readouterr().err.startswith("settle: error:")


# UNIT COUNTS FROM THE NETLIST

def test_array_is_binary():
    capacitors = {}
    for group in ARRAY.groups:
        capacitors[group.cap] = capacitors.get(group.cap, 0) + group.units
    assert capacitors == {cap: 2**cap for cap in range(1, 9)} | {0: 1}
    assert ARRAY.units == 512  # with the dummy
    assert ARRAY.tracking_units == UNITS["8t"] > 0


CDAC_TEXT = """* small array
.subckt khuta_cdac TOP B1H B1T B1L B0 VSS
XH TOP B1H VSS u1
XT TOP B1T VSS u1
XL TOP B1L VSS u2
XC0 TOP B0 VSS u1
XD TOP VSS VSS u1
CTW TOP VSS 1f
.ends
.subckt u1 TOP BOT VSS
XC TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends
.subckt u2 TOP BOT VSS
XA TOP BOT VSS u1
XB TOP BOT VSS u1
.ends
"""


def test_array_read_from_a_netlist(tmp_path):
    (tmp_path / "cells.spice").write_text(CDAC_TEXT)
    array = settle.read_array(tmp_path / "cells.spice")
    assert [(group.suffix, group.units, group.high, group.cap) for group in array.groups] == [
        ("1h", 1, True, 1), ("1t", 1, True, 1), ("1l", 2, False, 1), ("0", 1, True, 0)]
    assert (array.units, array.tracking_units) == (6, 1)


@pytest.mark.parametrize("text, message", [
    (CDAC_TEXT.replace("khuta_cdac", "other_dac"), "holds no subcircuit khuta_cdac"),
    (CDAC_TEXT.replace("XL TOP B1L VSS u2", "XL TOP B1L VSS u3"), "neither a unit capacitor nor a subcircuit"),
    (CDAC_TEXT.replace("XT TOP B1T VSS u1", "XT TOP TRK VSS u1"), "is not named B<index><half>"),
])
def test_array_refused(tmp_path, text, message):
    (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(settle.MeasureError, match=message):
        settle.read_array(tmp_path / "cells.spice")


def test_command_line_refuses_a_missing_netlist(tmp_path):
    write(tmp_path, settle_cases.columns([Conversion()] * 2))
    (tmp_path / "cells.spice").unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert "cells.spice is missing" in result.stderr
