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
from khuta import convert
from khuta.convert import (CKC, CLOCK, START, Conversion, count_clocks, count_levels_ok, decode_conversions,
                           level_inputs, linearity, measure, timing_margin_ns)
from khuta.wrdata import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
INPUTS = level_inputs()
IDEAL = make_cases.quantised(INPUTS)
NAMES = ["levels_ok", "inl_max_lsb", "gain_error_pct", "offset_lsb", "reach_v", "timing_margin_ns",
         "conversions_done"] + [f"code_{index:02d}" for index in range(32)]


def run(*arguments, environment=None):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment or {})
    return subprocess.run([sys.executable, "-m", "khuta.convert", *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figures_of(name, start_cycle=make_cases.START_CYCLE):
    result = run("--dir", str(CASES), "--file", name, "--start-cycle", str(start_cycle))
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        key, value = line.split(" = ")
        figures[key] = float(value)
    return figures


def line_codes(slope, intercept):
    return slope * INPUTS + intercept


def textbook_inl(codes):
    slope = numpy.sum((INPUTS - INPUTS.mean()) * (codes - codes.mean())) / numpy.sum((INPUTS - INPUTS.mean()) ** 2)
    intercept = codes.mean() - slope * INPUTS.mean()
    return numpy.max(numpy.abs(codes - slope * INPUTS - intercept))


def conversions_with(margins_ns):
    conversions = []
    for index, margin in enumerate(margins_ns):
        fall = index * 100e-9
        rise = fall + 75e-9
        done = None if margin is None else rise - margin * 1e-9
        conversions.append(Conversion(index, fall, rise, done, None if done is None else IDEAL[index]))
    return conversions


# BEST-FIT LINE

def test_exact_line_has_no_error():
    figures = linearity(INPUTS, line_codes(512, 511.5))
    assert figures["inl_max_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["gain_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["offset_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["reach_v"] == pytest.approx(511.5 / 512)


def test_ideal_quantiser():
    figures = linearity(INPUTS, IDEAL)
    assert figures["inl_max_lsb"] <= 0.5
    assert abs(figures["gain_error_pct"]) < 0.05
    assert abs(figures["offset_lsb"]) < 0.05
    assert figures["reach_v"] == pytest.approx(0.999, abs=0.002)


def test_known_gain_and_offset():
    figures = linearity(INPUTS, line_codes(1.02 * 512, 511.5 + 3))
    assert figures["gain_error_pct"] == pytest.approx(2.0)
    assert figures["offset_lsb"] == pytest.approx(3.0)
    assert figures["reach_v"] == pytest.approx(508.5 / (1.02 * 512))


def test_parabola_bow():
    # With u evenly spaced over [-1, 1] at 32 points, the mean of u squared is 33/93.
    bow = 3 * (1 - (INPUTS / 0.95) ** 2)
    figures = linearity(INPUTS, line_codes(512, 511.5) + bow)
    assert figures["inl_max_lsb"] == pytest.approx(3 * (1 - 33 / 93))
    assert figures["gain_error_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("errors", [{2: 3.0, 29: -1.5}, {2: -1.5, 29: 3.0}, {2: -3.0, 29: 1.5}, {2: 1.5, 29: -3.0}])
def test_inl_picks_the_worst_level(errors):
    codes = line_codes(512, 511.5)
    for index, error in errors.items():
        codes[index] += error
    expected = textbook_inl(codes)
    assert expected > 2.0
    assert linearity(INPUTS, codes)["inl_max_lsb"] == pytest.approx(expected)


def test_falling_line_has_negative_reach():
    figures = linearity(INPUTS, line_codes(-512, 511.5))
    assert figures["reach_v"] < 0
    assert figures["gain_error_pct"] == pytest.approx(-200)


# LEVELS AND TIMING

def test_levels_ok_counts():
    codes = list(IDEAL)
    assert count_levels_ok(codes) == 32
    codes[10] = codes[9]
    assert count_levels_ok(codes) == 31
    codes = list(IDEAL)
    codes[0] = 1023
    assert count_levels_ok(codes) == 31
    codes = list(IDEAL)
    codes[0] = None
    assert count_levels_ok(codes) == 30
    codes = list(IDEAL)
    codes[31] = None
    assert count_levels_ok(codes) == 31


@pytest.mark.parametrize("margins", [[20.0, 12.0, 30.0], [30.0, 12.0, 20.0], [12.0, 20.0, 30.0], [30.0, 20.0, 12.0]])
def test_timing_margin_picks_the_smallest(margins):
    assert timing_margin_ns(conversions_with(margins)) == pytest.approx(12.0)


@pytest.mark.parametrize("margins", [[None, 20.0, 30.0], [30.0, 20.0, None]])
def test_timing_margin_without_done(margins):
    assert timing_margin_ns(conversions_with(margins)) == -1.0


def test_uncalibrated_run_converts_nothing():
    figures = measure(conversions_with([35.0] * 32), calibrated=False)
    assert figures["levels_ok"] == 0
    assert figures["conversions_done"] == 0
    assert figures["timing_margin_ns"] == pytest.approx(35.0)
    assert "inl_max_lsb" not in figures
    assert not [name for name in figures if name.startswith("code_")]


def test_too_few_levels_for_a_line():
    figures = measure(conversions_with([35.0, 35.0] + [None] * 30), calibrated=True)
    assert figures["conversions_done"] == 2
    assert "inl_max_lsb" not in figures and "reach_v" not in figures


# WAVEFORMS

def test_ideal_at_default_start_cycle():
    result = run("--dir", str(CASES), "--file", "ideal_10mhz.dat")
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == NAMES
    for line in lines:
        assert re.fullmatch(r"[a-z0-9_]+ = -?[0-9]+(\.[0-9]{4})?", line)
    figures = dict((key, float(value)) for key, value in (line.split(" = ") for line in lines))
    assert [int(figures[f"code_{index:02d}"]) for index in range(32)] == IDEAL
    assert figures["levels_ok"] == 32
    assert figures["conversions_done"] == 32
    assert figures["inl_max_lsb"] <= 0.5
    assert abs(figures["gain_error_pct"]) < 0.05
    assert figures["timing_margin_ns"] == pytest.approx(35.0, abs=1e-3)


def test_ideal_at_20mhz():
    figures = figures_of("ideal_20mhz.dat")
    assert figures["levels_ok"] == 32
    assert figures["inl_max_lsb"] <= 0.5
    assert figures["timing_margin_ns"] == pytest.approx(17.5, abs=1e-3)


def test_bow_waveform():
    figures = figures_of("bow_3lsb.dat")
    assert figures["levels_ok"] == 32
    assert figures["inl_max_lsb"] == pytest.approx(3 * (1 - 33 / 93), abs=0.5)


@pytest.mark.parametrize("name", ["margin_worst_first.dat", "margin_worst_last.dat"])
def test_margin_waveforms(name):
    assert figures_of(name)["timing_margin_ns"] == pytest.approx(14.0, abs=1e-3)


def test_double_gain_is_caught():
    figures = figures_of("gain_double.dat")
    assert figures["gain_error_pct"] > 10
    assert figures["levels_ok"] < 32
    assert figures["inl_max_lsb"] > 2


def test_swapped_sign_is_caught():
    figures = figures_of("sign_swapped.dat")
    assert figures["levels_ok"] == 1
    assert figures["gain_error_pct"] < -100
    assert figures["reach_v"] < 0


def test_swapped_bit_order_is_caught():
    figures = figures_of("bit_order_swapped.dat")
    assert figures["levels_ok"] < 32
    assert figures["inl_max_lsb"] > 2


def test_data_registered_on_rising_edge_is_caught():
    # Each conversion then shows the code of the one before it.
    figures = figures_of("register_on_rise.dat")
    assert figures["inl_max_lsb"] > 2
    assert figures["offset_lsb"] < -25


def test_inverted_clock_is_caught():
    figures = figures_of("clock_inverted.dat")
    assert figures["conversions_done"] == 0
    assert figures["levels_ok"] == 0
    assert figures["timing_margin_ns"] == -1


def test_missing_done():
    result = run("--dir", str(CASES), "--file", "missing_done.dat", "--start-cycle", "4")
    assert result.returncode == 0
    assert "no DONE in conversions 9" in result.stderr
    assert "code_09" not in result.stdout
    figures = figures_of("missing_done.dat")
    assert figures["conversions_done"] == 31
    assert figures["levels_ok"] == 30
    assert figures["timing_margin_ns"] == -1


def test_late_caldone():
    result = run("--dir", str(CASES), "--file", "caldone_late.dat", "--start-cycle", "4")
    assert result.returncode == 0
    assert "CALDONE is low" in result.stderr
    assert "inl_max_lsb" not in result.stdout
    figures = figures_of("caldone_late.dat")
    assert figures["levels_ok"] == 0
    assert figures["conversions_done"] == 0


def test_ngspice_layout():
    waveform = read_wrdata(CASES / "ngspice_format.dat")
    assert waveform.names[:4] == ["time", "v(clk)", "v(caldone)", "v(done)"]
    conversions, calibrated = decode_conversions(waveform, start_cycle=1, vdd=1.8, count=3)
    assert calibrated
    assert [conversion.code for conversion in conversions] == [1, 2, 3]
    assert timing_margin_ns(conversions) == pytest.approx(35.0, abs=1e-3)


# ENVIRONMENT

def test_run_folder_from_environment():
    result = run("--file", "ideal_20mhz.dat", "--start-cycle", "4", environment={"SIGNOFF_DIR": str(CASES)})
    assert result.returncode == 0, result.stderr
    assert "levels_ok = 32" in result.stdout


def test_supply_from_environment():
    environment = {"SIGNOFF_DIR": str(CASES), "SIGNOFF_VDD": "4.0"}
    result = run("--file", "ideal_20mhz.dat", "--start-cycle", "4", environment=environment)
    assert result.returncode != 0
    assert "conversion windows" in result.stderr
    result = run("--file", "ideal_20mhz.dat", "--start-cycle", "4", "--vdd", "1.8", environment=environment)
    assert result.returncode == 0, result.stderr


def test_unreadable_supply():
    result = run("--dir", str(CASES), "--file", "ideal_20mhz.dat", environment={"SIGNOFF_VDD": "high"})
    assert result.returncode != 0
    assert result.stdout == ""


# CLOCK COUNTS
# The clock file starts with three conversions ahead of the start cycle and ends with
# one after the last level. Their counts are wrong on purpose and must not be seen.

CLOCK_NAMES = ["time", CLOCK, START, CKC]
COUNT_NAMES = ["count_errors", "starts_min", "starts_max", "clocks_min", "clocks_max"]


def clock_table(changes=None, levels=32):
    counts = [(10, 1)] * levels
    for index, count in (changes or {}).items():
        counts[index] = count
    outside = [settle_cases.Conversion(clocks=0, starts=0)] * (make_cases.START_CYCLE - 1)
    inside = [settle_cases.Conversion(clocks=clocks, starts=starts) for clocks, starts in counts]
    return settle_cases.columns(outside + inside + [settle_cases.Conversion(clocks=12, starts=3)])


def write_clocks(folder, table, names=CLOCK_NAMES):
    (folder / "clocks.dat").write_text(settle_cases.wrdata_text(table, names))
    return folder / "clocks.dat"


def counts_of(folder, changes):
    figures = count_clocks(read_wrdata(write_clocks(folder, clock_table(changes))), make_cases.START_CYCLE, 1.8)
    return [figures[name] for name in COUNT_NAMES]


def test_clock_counts_of_ideal_conversions(tmp_path):
    assert counts_of(tmp_path, {}) == [0, 1, 1, 10, 10]


@pytest.mark.parametrize("clocks, starts, errors", [(9, 1, 1), (11, 1, 1), (10, 2, 1), (10, 0, 1), (11, 0, 2)])
def test_clock_count_errors(tmp_path, clocks, starts, errors):
    expected = [errors, min(starts, 1), max(starts, 1), min(clocks, 10), max(clocks, 10)]
    assert counts_of(tmp_path, {5: (clocks, starts)}) == expected


@pytest.mark.parametrize("order", [1, -1])
def test_worst_clock_count_in_either_order(tmp_path, order):
    first, last = [(11, 2), (9, 1)][::order]
    assert counts_of(tmp_path, {0: first, 31: last}) == [2, 1, 2, 9, 11]


def test_clocks_option(tmp_path):
    shutil.copy(CASES / "ideal_20mhz.dat", tmp_path / "convert.dat")
    write_clocks(tmp_path, clock_table({7: (9, 1)}))
    result = run("--dir", str(tmp_path), "--start-cycle", "4", "--clocks", "clocks.dat")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines[:len(NAMES)]] == NAMES
    assert lines[len(NAMES):] == ["count_errors = 1", "starts_min = 1", "starts_max = 1", "clocks_min = 9",
                                  "clocks_max = 10"]


def cut_clocks(folder):
    lines = settle_cases.wrdata_text(clock_table(), CLOCK_NAMES).splitlines()
    kept = lines[:len(lines) // 2] + ["  ".join(lines[len(lines) // 2].split()[:2])]
    (folder / "clocks.dat").write_text("\n".join(kept) + "\n")


def flat_clock(folder):
    table = clock_table()
    table[CLOCK] = numpy.zeros_like(table["time"])
    write_clocks(folder, table)


@pytest.mark.parametrize("damage, message", [
    (lambda folder: None, "no such file"),
    (lambda folder: write_clocks(folder, clock_table(), CLOCK_NAMES[:-1]), "column 'v(xadc.ckc)' is missing"),
    (lambda folder: write_clocks(folder, clock_table(), CLOCK_NAMES[:2] + CLOCK_NAMES[3:]),
     "column 'v(xadc.xseq.start)' is missing"),
    (cut_clocks, "the last line has 2 fields against 4 in the header"),
    (lambda folder: write_clocks(folder, clock_table(levels=20)), "holds 21 conversion windows"),
    (flat_clock, "holds 0 conversion windows"),
])
def test_clocks_option_refuses(tmp_path, capsys, damage, message):
    shutil.copy(CASES / "ideal_20mhz.dat", tmp_path / "convert.dat")
    damage(tmp_path)
    arguments = ["--dir", str(tmp_path), "--start-cycle", "4", "--clocks", "clocks.dat", "--vdd", "1.8"]
    assert convert.main(arguments) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith(f"convert: error: {tmp_path / 'clocks.dat'}: ")
    assert message in output.err


# GENERATED CASES

def test_cases_are_current():
    for name, text in make_cases.cases().items():
        assert (CASES / name).read_text() == text, f"{name} differs, rerun make_cases.py"
