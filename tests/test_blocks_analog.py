import math

import numpy
import pytest

from khuta.blocks import analog
from khuta.blocks.analog import MeasureError

BOLTZMANN = 1.380649e-23


def threshold_log(thresholds):
    lines = ["Circuit: khuta model bench", "threshold 0 junk"]
    lines += [f"threshold {code} {value:.9g} 5.85938E-06" for code, value in enumerate(thresholds)]
    return "\n".join(lines) + "\n"


def ramp():
    return [2.0e-3 + 0.3e-3 * (code - 32) for code in range(64)]


# THRESHOLD AND TRIM

def test_trim_is_relative_to_mid_code():
    parameters = analog.trim_parameters(analog.read_thresholds(threshold_log(ramp())))
    assert parameters["offset_v"] == pytest.approx(2.0e-3)
    assert parameters["trim_v_32"] == 0
    assert parameters["trim_v_00"] == pytest.approx(-9.6e-3)
    assert parameters["trim_v_63"] == pytest.approx(9.3e-3)
    assert len(parameters) == 65


def test_missing_code_is_an_error():
    log = threshold_log(ramp()).replace("threshold 17 ", "threshold 1x ")
    with pytest.raises(MeasureError, match="17"):
        analog.read_thresholds(log)


def test_jump_between_codes_is_an_error():
    thresholds = ramp()
    thresholds[40] += 0.02
    with pytest.raises(MeasureError, match="code 39 to 40"):
        analog.trim_parameters(thresholds)


def test_search_shift_is_taken_at_mid_code():
    thresholds = ramp()
    log = threshold_log(thresholds) + "search_threshold 32 1.85e-3 5.85938E-06\n"
    shift = analog.search_shift(log, thresholds)["cal_shift_v"]
    assert shift == pytest.approx(-0.15e-3)


@pytest.mark.parametrize("line, message", [
    ("", "0 search thresholds"),
    ("search_threshold 31 1.85e-3 5.85938E-06\n", "0 search thresholds"),
    ("search_threshold 32 3.4985e-3 5.85938E-06\n", "edge of its window"),
], ids=["missing", "wrong_code", "window_edge"])
def test_search_shift_errors(line, message):
    thresholds = ramp()
    with pytest.raises(MeasureError, match=message):
        analog.search_shift(threshold_log(thresholds) + line, thresholds)


# NOISE

def test_power_law_integral_is_exact():
    frequency = numpy.logspace(3, 9, 121)
    white = numpy.full_like(frequency, 1e-8)
    assert analog.integrated_power(frequency, white) == pytest.approx(1e-16 * (1e9 - 1e3), rel=1e-9)
    flicker = 1e-6 / numpy.sqrt(frequency)
    assert analog.integrated_power(frequency, flicker) == pytest.approx(1e-12 * math.log(1e6), rel=1e-9)


def test_sampled_noise_of_an_rc_is_kt_over_c():
    resistance, capacitance, temperature = 300.0, 3.5e-12, 300.0
    frequency = numpy.logspace(0, 12, 241)
    pole = 1 / (2 * math.pi * resistance * capacitance)
    density = numpy.sqrt(4 * BOLTZMANN * temperature * resistance / (1 + (frequency / pole) ** 2))
    expected = math.sqrt(BOLTZMANN * temperature / capacitance)
    assert analog.sampled_noise(frequency, density) == pytest.approx(expected, rel=2e-3)


def test_comparator_noise_over_a_single_pole():
    frequency = numpy.logspace(3, 11, 161)
    gain, pole, floor = 130.0, 40e6, 5e-9
    response = gain / numpy.sqrt(1 + (frequency / pole) ** 2)
    input_density = numpy.full_like(frequency, floor)
    noise = analog.comparator_noise(frequency, response * input_density, input_density)
    assert noise == pytest.approx(floor * math.sqrt(math.pi / 2 * pole), rel=1e-3)


def test_comparator_sweep_must_pass_the_pole():
    frequency = numpy.logspace(3, 7, 81)
    input_density = numpy.full_like(frequency, 5e-9)
    response = 130 / numpy.sqrt(1 + (frequency / 40e6) ** 2)
    with pytest.raises(MeasureError, match="rolls off"):
        analog.comparator_noise(frequency, response * input_density, input_density)


def white_sweep(density=5e-9, first=1e3, last=1e11):
    frequency = numpy.logspace(math.log10(first), math.log10(last), int(20 * math.log10(last / first)) + 1)
    return frequency, numpy.full_like(frequency, density)


def test_white_noise_over_a_window_has_bandwidth_one_over_2t():
    frequency, density = white_sweep()
    for window in [0.5e-9, 0.74e-9, 1.3e-9]:
        expected = 5e-9 * math.sqrt(1 / (2 * window))
        assert analog.windowed_noise(frequency, density, window) == pytest.approx(expected, rel=2e-4)


def test_doubling_the_window_halves_the_noise_power():
    frequency, density = white_sweep()
    short = analog.windowed_noise(frequency, density, 0.5e-9)
    long = analog.windowed_noise(frequency, density, 1.0e-9)
    assert short / long == pytest.approx(math.sqrt(2), rel=1e-3)


def test_flicker_below_the_window_counts_in_full():
    frequency = numpy.logspace(3, 11, 161)
    corner = 1e6
    density = 5e-9 * numpy.sqrt(1 + corner / frequency)
    window = 0.5e-9
    white = 5e-9 ** 2 / (2 * window)
    flicker = 5e-9 ** 2 * corner * math.log(1 / (window * 1e3))
    noise = analog.windowed_noise(frequency, density, window)
    assert noise ** 2 == pytest.approx(white + flicker, rel=0.02)


def test_window_sweep_must_reach_past_the_window():
    frequency, density = white_sweep(last=1e9)
    with pytest.raises(MeasureError, match="above it"):
        analog.windowed_noise(frequency, density, 0.5e-9)


def test_window_sweep_must_start_where_the_window_is_flat():
    frequency, density = white_sweep(first=1e8)
    with pytest.raises(MeasureError, match="flat part"):
        analog.windowed_noise(frequency, density, 0.5e-9)


@pytest.mark.parametrize("change, message", [
    (lambda f, d: (f, numpy.where(numpy.arange(d.size) == 40, numpy.nan, d)), "not positive"),
    (lambda f, d: (f, numpy.where(numpy.arange(d.size) == 40, -d, d)), "not positive"),
    (lambda f, d: (f[::-1], d), "rising"),
    (lambda f, d: (f, d[:-3]), "frequencies"),
    (lambda f, d: (f[:1], d[:1]), "frequencies"),
    (lambda f, d: (f, d * f / 1e3), "rises as"),
], ids=["nan", "negative", "falling", "lengths", "one_point", "rising_tail"])
def test_garbled_spectrum_is_an_error(change, message):
    frequency, density = change(*white_sweep())
    with pytest.raises(MeasureError, match=message):
        analog.windowed_noise(frequency, density, 0.5e-9)


@pytest.mark.parametrize("window", [0.0, -0.5e-9, 5e-9, float("nan")])
def test_window_out_of_range_is_an_error(window):
    frequency, density = white_sweep()
    with pytest.raises(MeasureError, match="window"):
        analog.windowed_noise(frequency, density, window)


def window_log(ready=0.845e-9, common=1.233e-9):
    return (f"ckc_rise            =  4.629540e-10\ncm_fall             =  {common:.6e}\n"
            f"ready_fall          =  {ready:.6e}\nbp_rise             =  1.351721e-09\n"
            f"switching = 8.544622000e-01\n")


def test_window_runs_from_the_ready_level_to_the_switching_point():
    assert analog.read_window(window_log()) == pytest.approx(0.388e-9)
    assert analog.read_window(window_log(ready=0.5e-9, common=1.5e-9)) == pytest.approx(1.0e-9)


def test_window_needs_both_edges():
    with pytest.raises(MeasureError, match="cm_fall"):
        analog.read_window(window_log().replace("cm_fall", "cm_rise"))
    with pytest.raises(MeasureError, match="not a number"):
        analog.read_window(window_log().replace("8.450000e-10", "8.45e-1x"))


def test_window_before_the_clock_is_an_error():
    with pytest.raises(MeasureError, match="switching point"):
        analog.read_window(window_log(ready=1.233e-9, common=0.845e-9))


def test_missing_noise_table_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        analog.read_columns(tmp_path / "noise.dat", 2)


def test_noise_table_needs_its_columns(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text(" 1.0e3  2.0e-5\n 1.1e3  1.9e-5\n")
    with pytest.raises(MeasureError, match="columns"):
        analog.read_columns(path, 2)


# SAMPLING DISTORTION

def sampled(hd2, hd3, gain=0.98, delay=-0.3e-9, offset=1e-6):
    phases = analog.sample_phases()
    frequency = analog.SINE_CYCLES / analog.SINE_SAMPLES / analog.PERIOD_S
    vin = numpy.sin(phases + 2 * math.pi * frequency * delay)
    return gain * (vin + hd2 * vin ** 2 + hd3 * vin ** 3) + offset, phases


def test_distortion_is_recovered_with_a_delay():
    held, phases = sampled(3e-4, -2e-4)
    result = analog.distortion(held, phases)
    assert result["hd2"] == pytest.approx(3e-4, rel=1e-6)
    assert result["hd3"] == pytest.approx(-2e-4, rel=1e-6)


def test_linear_samples_give_no_distortion():
    held, phases = sampled(0, 0)
    result = analog.distortion(held, phases)
    assert abs(result["hd2"]) < 1e-12
    assert abs(result["hd3"]) < 1e-12


def test_samples_off_the_cubic_are_an_error():
    held, phases = sampled(0, 0)
    held[5] += 0.02
    with pytest.raises(MeasureError, match="cubic"):
        analog.distortion(held, phases)


def test_sample_count_is_checked():
    log = "\n".join(f"sample_held = {0.1 * index:.6e}" for index in range(analog.WARMUP + 31))
    with pytest.raises(MeasureError, match="held samples"):
        analog.read_samples(log)
    log += "\nsample_held = 1.0e-01\n"
    assert len(analog.read_samples(log)) == analog.SINE_SAMPLES


# DECKS

def test_templates_take_both_paths(tmp_path):
    for template in ["analog_threshold.sp", "analog_window.sp", "analog_noise.sp", "analog_ktc.sp",
                     "analog_sampling.sp"]:
        text = analog.deck_text(template, tmp_path / "header.spice", tmp_path / "netlist.spice")
        assert f".include {tmp_path / 'header.spice'}" in text
        assert f".include {tmp_path / 'netlist.spice'}" in text
        assert "set num_threads=1" in text
        assert "klu" not in text.lower()
