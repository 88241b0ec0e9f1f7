import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from khuta import model, spectrum
from khuta.convert import level_inputs

ROOT = Path(__file__).resolve().parents[1]
BINARY = ROOT / "build" / "model" / "khuta_model_bench"
PARAMS = ROOT / "tests" / "cases" / "model_params_tt.txt"
INPUTS = level_inputs()


@pytest.fixture(scope="session")
def bench():
    result = subprocess.run(["make", "model"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert BINARY.is_file()
    return BINARY


def read_params(path=PARAMS):
    values = {}
    for line in path.read_text().splitlines():
        text = line.split("#")[0].strip()
        if text:
            name, value = text.split("=")
            values[name.strip()] = float(value)
    return values


def write_params(folder, changes=None, drop=(), extra=()):
    lines = []
    for line in PARAMS.read_text().splitlines():
        name = line.split("=")[0].strip()
        if name in drop:
            continue
        if changes and name in changes:
            line = f"{name} = {changes[name]}"
        lines.append(line)
    path = folder / "params.txt"
    path.write_text("\n".join(lines + list(extra)) + "\n")
    return path


def run_bench(folder, params, *arguments):
    out = folder / "codes.txt"
    result = subprocess.run([str(BINARY), f"+params={params}", f"+out={out}", *arguments, "+verilator+quiet"],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        return result, None, None
    values = {}
    for line in result.stdout.splitlines():
        key, _, text = line.partition(" = ")
        values[key] = float(text)
    return result, values, [int(line) for line in out.read_text().split()]


def run_levels(folder, params, *arguments):
    levels = folder / "levels.txt"
    levels.write_text("".join(f"{level:.9f}\n" for level in INPUTS))
    return run_bench(folder, params, "+mode=levels", f"+levels={levels}", *arguments)


def run_sine(folder, params, samples=1024, cycles=509, seed=1):
    return run_bench(folder, params, "+mode=sine", f"+samples={samples}", f"+cycles={cycles}", f"+seed={seed}")


def ideal_codes(params, threshold_v=0.0):
    lsb = params["step_v_8"] / 256
    codes = numpy.floor((params["gain"] * INPUTS - threshold_v) / lsb + 512)
    return numpy.clip(codes, 0, 1023)


# SPECTRUM

def test_ideal_quantised_sine():
    samples, cycles = 4096, 2039
    phase = 2 * numpy.pi * cycles * numpy.arange(samples) / samples
    codes = numpy.clip(numpy.floor(512 + 511.999 * numpy.sin(phase)), 0, 1023)
    figures = spectrum.figures(codes, power_uw=412, cycles=cycles)
    assert figures["sndr_db"] == pytest.approx(61.9, abs=0.2)
    assert figures["enob_bits"] == pytest.approx(10.0, abs=0.05)
    assert figures["sfdr_db"] > 70
    assert figures["fom_fj"] == pytest.approx(412e-6 / (2 ** figures["enob_bits"] * 10e6) * 1e15)


def test_signal_bin_found_without_cycles():
    phase = 2 * numpy.pi * 101 * numpy.arange(1024) / 1024
    codes = numpy.floor(512 + 400 * numpy.sin(phase))
    assert spectrum.spectrum(codes).signal_bin == 101


def test_spectrum_rejects_flat_record():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.spectrum([512] * 64)


# LEVELS

def test_levels_trimmed_follow_ideal_quantiser(bench, tmp_path):
    result, values, codes = run_levels(tmp_path, PARAMS, "+calen=1")
    assert result.returncode == 0, result.stdout + result.stderr
    assert values["incomplete"] == 0
    error = numpy.abs(numpy.array(codes) - ideal_codes(read_params()))
    assert error.max() <= 1, codes


def test_levels_at_mid_trim_carry_the_offset(bench, tmp_path):
    params = read_params()
    result, values, codes = run_levels(tmp_path, PARAMS)
    assert result.returncode == 0, result.stdout + result.stderr
    assert values["trim"] == 32
    assert values["caldone_cycles"] == 3
    threshold = params["offset_v"] + params["trim_v_32"]
    error = numpy.abs(numpy.array(codes) - ideal_codes(params, threshold))
    assert error.max() <= 1, codes


def test_search_shift_centres_the_trimmed_threshold(bench, tmp_path):
    params = read_params()
    trims = numpy.array([params[f"trim_v_{code:02d}"] for code in range(64)])
    widest = numpy.diff(trims).max()
    thresholds = {}
    for shift in (0.0, -numpy.diff(trims)[31] / 2):
        result, values, _ = run_levels(tmp_path, write_params(tmp_path, {"cal_shift_v": shift}), "+calen=1")
        assert result.returncode == 0, result.stdout + result.stderr
        thresholds[shift] = params["offset_v"] + params[f"trim_v_{int(values['trim']):02d}"]
    one_sided, centred = thresholds.values()
    assert -widest <= one_sided < 0
    assert abs(centred) <= 0.6 * widest


def test_late_bits_read_zero(bench, tmp_path):
    periods = {f"bit_period_ns_{bit}": 9.0 for bit in range(10)}
    result, values, codes = run_levels(tmp_path, write_params(tmp_path, periods))
    assert result.returncode == 0, result.stdout + result.stderr
    assert values["incomplete"] == 32
    assert all(code % 2 == 0 for code in codes)


# PARAMETER FILE

@pytest.mark.parametrize("changes, drop, extra, message", [
    (None, ["hd3"], [], "does not set hd3"),
    (None, [], ["hd4 = 0"], "unknown parameter hd4"),
    (None, [], ["hd3 -2e-4"], "is not 'name = value'"),
    ({"ktc_v": "66uV"}, [], [], "not a number"),
    (None, [], ["gain = 1.0"], "second time"),
    ({"deadline_ns": 80}, [], [], "deadline_ns"),
], ids=["missing", "unknown", "unparsed", "not_a_number", "repeated", "deadline"])
def test_parameter_errors(bench, tmp_path, changes, drop, extra, message):
    result, _, _ = run_levels(tmp_path, write_params(tmp_path, changes, drop, extra))
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_comments_are_ignored(bench, tmp_path):
    params = write_params(tmp_path, {"hd3": "-2e-4  # trailing note"}, extra=["   # indented note", ""])
    result, _, _ = run_levels(tmp_path, params)
    assert result.returncode == 0, result.stdout + result.stderr


# SINE

def test_sine_is_trimmed_and_clean(bench, tmp_path):
    result, values, codes = run_sine(tmp_path, PARAMS)
    assert result.returncode == 0, result.stdout + result.stderr
    assert values["caldone_cycles"] == 66
    assert values["incomplete"] == 0
    params = read_params()
    threshold = params["offset_v"] + params[f"trim_v_{int(values['trim']):02d}"]
    assert abs(threshold) < 0.5e-3
    assert spectrum.figures(codes, values["power_uw"], cycles=509)["sndr_db"] > 57


def test_large_hd3_lowers_sndr(bench, tmp_path):
    _, values, codes = run_sine(tmp_path, PARAMS)
    nominal = spectrum.figures(codes, values["power_uw"], cycles=509)
    _, values, codes = run_sine(tmp_path, write_params(tmp_path, {"hd3": -0.02}))
    distorted = spectrum.figures(codes, values["power_uw"], cycles=509)
    assert distorted["sndr_db"] < nominal["sndr_db"] - 10
    assert distorted["sfdr_db"] < nominal["sfdr_db"] - 10


def test_sine_rejects_even_cycles(bench, tmp_path):
    result, _, _ = run_sine(tmp_path, PARAMS, cycles=508)
    assert result.returncode != 0
    assert "must be odd" in result.stdout + result.stderr


# FIGURES

CASES = ROOT / "tests" / "cases" / "model_levels"


def test_differing_levels_counts_every_level_off():
    transistor = list(range(100, 132))
    model_codes = list(transistor)
    assert model.differing_levels(model_codes, transistor) == 0
    model_codes[3] += 3
    model_codes[30] -= 1
    assert model.differing_levels(model_codes, transistor) == 2
    assert model.agreement_lsb(model_codes, transistor) == 3


def test_differing_levels_of_a_run_with_low_gain():
    model_codes = numpy.array(spectrum.read_codes(CASES / "model_tt.txt"))
    transistor = numpy.array(model.read_transistor_codes(CASES / "transistor_tt.txt"))
    assert model.differing_levels(model_codes, transistor) == 14
    assert model.agreement_lsb(model_codes, transistor) == 1
    below, above = INPUTS < 0, INPUTS > 0
    assert numpy.all(model_codes[below] >= transistor[below])
    assert numpy.all(model_codes[above] <= transistor[above])


def test_differing_levels_needs_equal_lengths():
    with pytest.raises(model.RunError, match="31 model codes against 32"):
        model.differing_levels([512] * 31, [512] * 32)


def run_model(*arguments):
    return subprocess.run([sys.executable, "-m", "khuta.model", *arguments], cwd=ROOT, capture_output=True, text=True)


def test_model_figures(bench, tmp_path):
    levels_folder = tmp_path / "levels"
    levels_folder.mkdir()
    _, _, codes = run_levels(levels_folder, PARAMS)
    transistor = tmp_path / "transistor.txt"
    transistor.write_text("".join(f"{code + (3 if index == 7 else 0)}\n" for index, code in enumerate(codes)))

    result = run_model("--params", str(PARAMS), "--transistor", str(transistor), "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["agreement_lsb", "differing_levels", "model_inl_max_lsb", "sndr_db", "sfdr_db",
                             "enob_bits", "fom_fj", "trim_code", "caldone_cycles", "incomplete_conversions"]
    assert figures["agreement_lsb"] == "3"
    assert figures["differing_levels"] == "1"
    assert float(figures["model_inl_max_lsb"]) < 1
    assert 54 < float(figures["sndr_db"]) < 62
    assert float(figures["fom_fj"]) > 0


def test_model_fails_on_a_failed_run(bench, tmp_path):
    result = run_model("--params", str(write_params(tmp_path, drop=["vref"])), "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "does not set vref" in result.stderr


def test_model_fails_on_short_transistor_file(bench, tmp_path):
    transistor = tmp_path / "transistor.txt"
    transistor.write_text("512\n" * 31)
    result = run_model("--params", str(PARAMS), "--transistor", str(transistor), "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "31 codes" in result.stderr
