import math

import pytest

from khuta.blocks import dac
from khuta.blocks.dac import MeasureError

STEPS = [0.4845 / 2 ** (8 - k) for k in range(9)]
TRACKING = 0.0605  # share of the sampled input taken back by the tracking units


def synthetic(steps=STEPS, tracking=TRACKING, input_v=0.5):
    tops = [0.0] * dac.SLOTS
    tops[0] = input_v * (1 - tracking)
    tops[1] = tops[0] - steps[8]
    tops[2] = -input_v * (1 - tracking)
    tops[3] = tops[2] + steps[8]

    tops[5] = -steps[8]
    for k in reversed(range(8)):
        tops[13 - k] = tops[12 - k] + steps[k]

    tops[15] = steps[8]
    for k in reversed(range(8)):
        tops[23 - k] = tops[22 - k] - steps[k]
    return tops


def log(tops):
    lines = ["coarse              =  1.000000e-01"]
    lines += [f"top_{slot} = {value:.12e}" for slot, value in enumerate(tops)]
    return "\n".join(lines) + "\n"


# READINGS
def test_readings_round_trip():
    tops = synthetic()
    assert dac.readings(log(tops)) == pytest.approx(tops, abs=1e-15)


def test_missing_slot():
    text = log(synthetic()).replace("top_17 =", "top_x =")
    with pytest.raises(MeasureError, match=r"slots \[17\]"):
        dac.readings(text)


def test_not_finite():
    tops = synthetic()
    tops[3] = math.nan
    text = log(tops)
    with pytest.raises(MeasureError, match="not finite"):
        dac.readings(text)


# REDUCTION
def test_gain():
    assert dac.gain(synthetic()) == pytest.approx(1 - TRACKING)


def test_gain_cancels_offset():
    tops = [value + 3e-3 for value in synthetic()]
    assert dac.gain(tops) == pytest.approx(1 - TRACKING)


def test_gain_takes_the_input_only_as_the_residue_after_c8():
    tops = synthetic()
    tops[0] *= 1.01
    tops[2] *= 1.01
    assert dac.gain(tops) == pytest.approx(1 - TRACKING)


def test_gain_follows_the_residues():
    tops = synthetic()
    tops[1] -= 1e-3
    tops[3] += 1e-3
    assert dac.gain(tops) == pytest.approx(1 - TRACKING - 2e-3)


def test_steps():
    assert dac.steps(synthetic()) == pytest.approx(STEPS, rel=1e-12)


def test_steps_average_the_paths():
    tops = synthetic()
    tops[5:14] = [value + (1e-4 if slot >= 6 else 0) for slot, value in enumerate(tops[5:14], start=5)]
    values = dac.steps(tops)
    assert values[7] == pytest.approx(STEPS[7] + 0.5e-4)
    assert values[6] == pytest.approx(STEPS[6])


def test_wrong_direction():
    tops = synthetic()
    tops[13], tops[23] = tops[12] - 1e-3, tops[22] + 1e-3
    with pytest.raises(MeasureError, match="C0 moved the top plates the wrong way"):
        dac.steps(tops)


def test_spread():
    assert dac.spread([1.0, 2.0, 3.0]) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        dac.spread([1.0])


def test_step_error():
    assert dac.step_error_lsb(STEPS) == pytest.approx(0, abs=1e-12)
    short = list(STEPS)
    short[7] -= STEPS[8] / 256
    assert dac.step_error_lsb(short) == pytest.approx(1.0)


def test_parameters():
    samples = [synthetic([step * (1 + 1e-4 * seed) for step in STEPS]) for seed in (-1, 0, 1)]
    values = dac.parameters(synthetic(), samples)
    names = ["gain"] + [f"step_v_{k}" for k in range(8, -1, -1)] + [f"step_sigma_v_{k}" for k in range(8, -1, -1)]
    assert list(values) == names
    assert values["step_v_8"] == pytest.approx(STEPS[8])
    assert values["step_sigma_v_8"] == pytest.approx(STEPS[8] * 1e-4)
    assert all(math.isfinite(value) for value in values.values())


# HEADER
HEADER = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n"


def test_mismatch_header():
    text = dac.mismatch_header(HEADER, 4)
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".param MC_PR_SWITCH=0\n" in text
    assert ".option seed=4\n" in text
    assert "seed=1" not in text


def test_mismatch_header_without_seed():
    text = dac.mismatch_header(HEADER.replace(".option seed=1 \n", ""), 2)
    assert text.rstrip().endswith(".option seed=2")


def test_mismatch_header_without_switch():
    with pytest.raises(MeasureError, match="MC_MM_SWITCH"):
        dac.mismatch_header(HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"), 1)


# COMMAND
def test_missing_inputs(tmp_path, capsys):
    code = dac.main(["--header", str(tmp_path / "none.spice"), "--netlist", str(tmp_path / "none.spice"),
                     "--dir", str(tmp_path)])
    assert code != 0
    assert "does not exist" in capsys.readouterr().err


def test_deck_includes_header_and_netlist_after_its_title(tmp_path):
    dac.write_deck(tmp_path / "run.sp", tmp_path / "h.spice", tmp_path / "n.spice")
    lines = (tmp_path / "run.sp").read_text().splitlines()
    assert lines[0].startswith("KHUTA DAC testbench")
    assert lines[1] == f'.include "{tmp_path / "h.spice"}"'
    assert lines[2] == f'.include "{tmp_path / "n.spice"}"'
    assert "print top_$&slot" in [line.strip() for line in lines]
