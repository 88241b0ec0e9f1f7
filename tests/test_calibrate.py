import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from khuta.calibrate import measure_search
from khuta.wrdata import read_wrdata
from waveforms import drop_column, replace_field, swap_rows

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "calibrate"

# The convert generator already owns the module name make_cases, so this one is loaded by path.
_spec = importlib.util.spec_from_file_location("calibrate_cases", CASES / "make_cases.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)

NAMES = ["cycles", "done_count", "cal_periods", "trim_code"]


def run(folder, *arguments, environment=None):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment or {})
    command = [sys.executable, "-m", "khuta.calibrate"]
    if folder is not None:
        command += ["--dir", str(folder)]
    return subprocess.run(command + list(arguments), cwd=ROOT, env=env, capture_output=True, text=True)


def figures_of(result):
    return {key: float(value) for key, value in (line.split(" = ") for line in result.stdout.splitlines())}


def run_folder(folder, cal=None):
    cases.write(folder, {"cal.dat": cal or cases.search()})
    return folder


def waveform_of(tmp_path, text):
    path = tmp_path / "case.dat"
    path.write_text(text)
    return read_wrdata(path)


# COMMITTED RUN

def test_typical_run():
    result = run(CASES / "typical")
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == NAMES
    for line in lines:
        assert re.fullmatch(r"[0-9]+", line.split(" = ")[1]), line
    figures = figures_of(result)
    assert figures["cycles"] == 49
    assert figures["done_count"] == 42
    assert figures["cal_periods"] == 43
    assert figures["trim_code"] == cases.SEARCH_CODE


def test_cases_are_current():
    for name, text in cases.cases().items():
        assert (CASES / name).read_text() == text, f"{name} differs, rerun make_cases.py"


# START-UP SEARCH

@pytest.mark.parametrize("end", [8, 48, 79])
def test_cycles_after_caldone(tmp_path, end):
    # CALDONE follows CLK rising edge end, so that edge and the next one both count.
    search = measure_search(waveform_of(tmp_path, cases.search(end=end)), 1.8)
    assert search.finished
    assert search.cycles == end + 1


@pytest.mark.parametrize("phase_s, cycles", [(10e-9, 31), (60e-9, 31), (99.9e-9, 31), (100.3e-9, 32)])
def test_cycles_count_rising_edges(tmp_path, phase_s, cycles):
    # A count of falling edges would give 30 for CALDONE inside the high phase.
    caldone = [(cases.clock_rise(30) + phase_s, cases.VDD)]
    text = cases.search(end=None, caldone_extra=caldone)
    assert measure_search(waveform_of(tmp_path, text), 1.8).cycles == cycles


def test_first_caldone_counts(tmp_path):
    early = [(cases.clock_rise(20) + 1e-9, cases.VDD), (cases.clock_rise(21) + 1e-9, 0.0)]
    text = cases.search(end=48, caldone_extra=early)
    assert measure_search(waveform_of(tmp_path, text), 1.8).cycles == 21


def test_caldone_during_reset_is_ignored(tmp_path):
    during_reset = [(20e-9, cases.VDD), (40e-9, 0.0)]
    text = cases.search(end=48, caldone_extra=during_reset)
    assert measure_search(waveform_of(tmp_path, text), 1.8).cycles == 49


def test_late_release_counts_from_release(tmp_path):
    text = cases.search(end=48, release=cases.clock_rise(10) + 30e-9)
    assert measure_search(waveform_of(tmp_path, text), 1.8).cycles == 39


def test_caldone_never_rises(tmp_path):
    result = run(run_folder(tmp_path, cal=cases.search(end=None)))
    assert result.returncode == 0, result.stderr
    assert "CALDONE never rises" in result.stderr
    figures = figures_of(result)
    assert figures["cycles"] == 85
    assert figures["cycles"] > 80
    assert figures["cal_periods"] == 80


@pytest.mark.parametrize("skipped", [(), (5,), (12, 30, 31, 47)])
def test_done_count_against_periods(tmp_path, skipped):
    search = measure_search(waveform_of(tmp_path, cases.search(skipped=skipped)), 1.8)
    assert search.cal_periods == 43
    assert search.done_count == 43 - len(skipped)


@pytest.mark.parametrize("code", [0, 1, 32, 37, 41, 63])
def test_trim_code_msb_first(tmp_path, code):
    assert measure_search(waveform_of(tmp_path, cases.search(code=code)), 1.8).trim_code == code


def test_search_never_starts(tmp_path):
    text = cases.search(start=48, end=48)
    result = run(run_folder(tmp_path, cal=text))
    assert result.returncode == 0
    assert "CAL is never high" in result.stderr
    assert figures_of(result)["done_count"] == 0


# DAMAGED FILES

def cut_mid_row(text):
    lines = text.splitlines()
    keep = len(lines) // 2
    return "\n".join(lines[:keep] + [" " + "  ".join(lines[keep].split()[:3])]) + "\n"


def cut_mid_number(text):
    lines = text.splitlines()
    return "\n".join(lines[:len(lines) // 2] + [lines[len(lines) // 2].rstrip()[:-2]])


DAMAGES = [
    ("empty", lambda text: "", "the file is empty"),
    ("header only", lambda text: text.splitlines(keepends=True)[0], "0 time points"),
    ("cut mid row", cut_mid_row, "the file looks cut off"),
    ("cut mid number", cut_mid_number, "no newline"),
    ("garbled", lambda text: replace_field(text, 100, 2, "1.8e+0x"), "is not a number"),
    ("not finite", lambda text: replace_field(text, 100, 2, "nan"), "not finite"),
    ("time backwards", lambda text: swap_rows(text, 100), "time goes backwards at line 101"),
]


@pytest.mark.parametrize("damage, message", [(damage, message) for _, damage, message in DAMAGES],
                         ids=[name for name, _, _ in DAMAGES])
def test_damaged_file_fails(tmp_path, damage, message):
    path = run_folder(tmp_path) / "cal.dat"
    path.write_text(damage(path.read_text()))
    result = run(tmp_path)
    assert result.returncode != 0
    assert f"{path}: " in result.stderr and message in result.stderr
    assert result.stdout == ""


def test_missing_file_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert f"{tmp_path / 'cal.dat'}: no such file" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("column, name", [(4, "v(caldone)"), (2, "v(rst_n)"), (12, "v(trim0)")])
def test_missing_column_fails(tmp_path, column, name):
    path = run_folder(tmp_path) / "cal.dat"
    path.write_text(drop_column(path.read_text(), column))
    result = run(tmp_path)
    assert result.returncode != 0
    assert f"column {name!r} is missing" in result.stderr
    assert result.stdout == ""


def test_reset_never_released(tmp_path):
    result = run(run_folder(tmp_path, cal=cases.search(release=9e-6)))
    assert result.returncode != 0
    assert "RST_N never rises" in result.stderr
    assert result.stdout == ""


def test_clock_stops_at_release(tmp_path):
    lines = cases.search().splitlines()
    held = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        if float(fields[0]) > 40e-9:
            fields[1] = "0"
        held.append(" " + "  ".join(fields) + " ")
    result = run(run_folder(tmp_path, cal="\n".join(held) + "\n"))
    assert result.returncode != 0
    assert "CLK never rises after reset release" in result.stderr
    assert result.stdout == ""


# ENVIRONMENT

def test_run_folder_from_environment():
    result = run(None, environment={"SIGNOFF_DIR": str(CASES / "typical")})
    assert result.returncode == 0, result.stderr
    assert "cycles = 49" in result.stdout


def test_current_folder_by_default():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["PYTHONPATH"] = str(ROOT)
    result = subprocess.run([sys.executable, "-m", "khuta.calibrate"], cwd=CASES / "typical", env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "cycles = 49" in result.stdout


def test_supply_from_environment():
    # At 4 V the logic threshold sits above every level, so RST_N never rises.
    environment = {"SIGNOFF_DIR": str(CASES / "typical"), "SIGNOFF_VDD": "4.0"}
    result = run(None, environment=environment)
    assert result.returncode != 0
    assert "RST_N never rises" in result.stderr
    result = run(None, "--vdd", "1.8", environment=environment)
    assert result.returncode == 0, result.stderr


def test_unreadable_supply():
    result = run(CASES / "typical", environment={"SIGNOFF_VDD": "high"})
    assert result.returncode != 0
    assert result.stdout == ""
