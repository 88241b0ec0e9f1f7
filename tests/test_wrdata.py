import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from khuta.wrdata import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

BROKEN = [
    ("absent.dat", "no such file"),
    ("empty.dat", "empty"),
    ("header_only.dat", "0 time points"),
    ("cut_mid_row.dat", "the last line has 5 fields"),
    ("cut_mid_number.dat", "no newline"),
    ("garbled_field.dat", "'1.8e+0x' is not a number"),
    ("nan_field.dat", "not finite"),
    ("short_row.dat", "line 100 has 13 fields"),
    ("time_backwards.dat", "time goes backwards at line 101"),
]


@pytest.mark.parametrize("name, message", BROKEN)
def test_reader_refuses(name, message):
    with pytest.raises(WaveformError, match=re.escape(message)):
        read_wrdata(CASES / name)


@pytest.mark.parametrize("name, message", BROKEN + [
    ("missing_caldone.dat", "column 'v(caldone)' is missing"),
    ("cut_at_row.dat", "holds 15 conversion windows"),
])
def test_command_fails(name, message):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "khuta.convert", "--dir", str(CASES), "--file", name,
                             "--start-cycle", "4"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_start_cycle_past_the_run():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "khuta.convert", "--dir", str(CASES), "--file", "ideal_10mhz.dat",
                             "--start-cycle", "70"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "conversion windows" in result.stderr


def test_header_of_numbers(tmp_path):
    path = tmp_path / "convert.dat"
    path.write_text(" 0.0  1.8 \n 1e-9  0.0 \n 2e-9  0.0 \n")
    with pytest.raises(WaveformError, match="line 1 must be a header"):
        read_wrdata(path)
