import numpy
import pytest

import make_cases
import settle_cases
from khuta.blocks import converter
from khuta.blocks.converter import MeasureError, read_log, timing, transistor_codes, vref_errors
from khuta.convert import CKC, CLOCK, DONE, level_inputs
from khuta.wrdata import Waveform, read_wrdata
from settle_cases import Conversion
from waveforms import Trace

VDD = 1.8
LSB_V = 2 / 1024
ARRAY = settle_cases.ARRAY


def waveform_of(table):
    names = list(table)
    return Waveform(names, numpy.column_stack([table[name] for name in names]))


# LOG

LOG = """Circuit: khuta converter model bench
ivdd                =  -2.1e-04 from=  4.0e-07 to=  3.6e-06
power_uw = 4.1204000000e+02
vddv = 1.8000000000e+00
vrefv = 1.0000000000e+00
tper = 1.0000000000e-07
startcycle = 5.0000000000e+00
"""


def test_log_values():
    values = read_log(LOG)
    assert values["power_uw"] == pytest.approx(412.04)
    assert values["startcycle"] == 5
    assert "ivdd" not in values


@pytest.mark.parametrize("text, message", [
    (LOG.replace("power_uw = 4.1204000000e+02\n", ""), "printed no power_uw"),
    (LOG + "Error: measure  t5  find(AT) : out of interval\n", "out of interval"),
    (LOG + " meas tran t5 find v(trim5) at=3.6e-06 failed!\n", "failed!"),
    (LOG + "doAnalyses: TRAN:  Timestep too small; time = 1e-07\n", "Timestep too small"),
])
def test_log_failures(text, message):
    with pytest.raises(MeasureError, match=message):
        read_log(text)


# CODES

def codes_waveform(tmp_path, codes, **options):
    path = tmp_path / "convert.dat"
    path.write_text(make_cases.waveform(codes, start_cycle=5, **options))
    return read_wrdata(path)


def test_codes_in_level_order(tmp_path):
    codes = make_cases.quantised(level_inputs())
    found, figures = transistor_codes(codes_waveform(tmp_path, codes), 5, VDD)
    assert found == codes
    assert figures["levels_ok"] == 32
    assert figures["inl_max_lsb"] < 1


def test_missing_done(tmp_path):
    codes = make_cases.quantised(level_inputs())
    codes[7] = None
    with pytest.raises(MeasureError, match="no DONE in conversions 7"):
        transistor_codes(codes_waveform(tmp_path, codes), 5, VDD)


def test_caldone_late(tmp_path):
    codes = make_cases.quantised(level_inputs())
    with pytest.raises(MeasureError, match="CALDONE"):
        transistor_codes(codes_waveform(tmp_path, codes, caldone_at=1e-6), 5, VDD)


# TIMING

PERIOD_S = 100e-9
HIGH_S = 25e-9
START_S = 1.5e-9
BIT_S = 2e-9
DONE_S = 1e-9


def clocks_table(conversions, stretch=None, missing=None):
    """CLK, CKC and DONE, with the first conversion at CLK falling edge 2."""
    clock, ckc, done = Trace(), Trace(), Trace()
    for cycle in range(conversions + 2):
        clock.step(cycle * PERIOD_S, VDD)
        clock.step(cycle * PERIOD_S + HIGH_S, 0.0)
    for index in range(conversions):
        fall = (index + 1) * PERIOD_S + HIGH_S
        at = fall + START_S
        for bit in range(9, -1, -1):
            if (index, bit) != missing:
                ckc.step(at, VDD)
                ckc.step(at + BIT_S / 2, 0.0)
            at += BIT_S + (stretch[1] if stretch and stretch[0] == (index, bit) else 0.0)
        done.step(at - BIT_S + DONE_S, VDD)
        done.step((index + 2) * PERIOD_S + 1e-9, 0.0)
    time = numpy.unique([at for trace in (clock, ckc, done) for at, _ in trace.points]
                        + [(conversions + 2) * PERIOD_S])
    return waveform_of({"time": time, CLOCK: clock.sample(time), CKC: ckc.sample(time), DONE: done.sample(time)})


def test_timing():
    parameters = timing(clocks_table(3), 2, VDD, count=3)
    assert parameters["start_ns"] == pytest.approx(START_S * 1e9)
    for bit in range(9, 0, -1):
        assert parameters[f"bit_period_ns_{bit}"] == pytest.approx(BIT_S * 1e9)
    assert parameters["bit_period_ns_0"] == pytest.approx(DONE_S * 1e9)
    assert parameters["deadline_ns"] == 75.0


@pytest.mark.parametrize("index", [0, 2])
def test_worst_bit_period(index):
    parameters = timing(clocks_table(3, stretch=((index, 5), 0.7e-9)), 2, VDD, count=3)
    assert parameters["bit_period_ns_5"] == pytest.approx(2.7)
    assert parameters["bit_period_ns_6"] == pytest.approx(2.0)
    assert parameters["bit_period_ns_4"] == pytest.approx(2.0)


def test_bit_0_ends_at_done():
    parameters = timing(clocks_table(2, stretch=((1, 0), 0.4e-9)), 2, VDD, count=2)
    assert parameters["bit_period_ns_0"] == pytest.approx(1.4)


def test_missing_comparator_edge():
    with pytest.raises(MeasureError, match="conversion 1 holds 9 comparator clock edges"):
        timing(clocks_table(3, missing=(1, 4)), 2, VDD, count=3)


def test_too_few_conversions():
    with pytest.raises(MeasureError, match="conversion windows"):
        timing(clocks_table(2), 2, VDD, count=3)


# VREF ERROR
# A dip at edge e is the error of C(9-e), scaled by the VREF units that differ between the sides.

def plates(conversions):
    return waveform_of(settle_cases.columns(conversions))


@pytest.mark.parametrize("bits, edge, units", [
    ("111111111", 1, 256),
    ("111111111", 2, 384),
    ("101111111", 2, 128),
    ("100000000", 9, 1),
])
def test_vref_error_of_each_capacitor(bits, edge, units):
    parameters = vref_errors(plates([Conversion(bits, dips={edge: 0.002})]), 1, VDD, 1.0, ARRAY, count=1)
    k = 9 - edge
    assert parameters[f"vref_error_v_{k}"] == pytest.approx(units * 0.002 / ARRAY.units, rel=1e-6)
    for other in range(9):
        if other != k:
            assert parameters[f"vref_error_v_{other}"] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_vref_error_in_either_order(order):
    conversions = [Conversion(dips={1: 0.001}), Conversion(dips={1: 0.003})][::order]
    parameters = vref_errors(plates(conversions), 1, VDD, 1.0, ARRAY, count=2)
    assert parameters["vref_error_v_8"] == pytest.approx(256 * 0.003 / ARRAY.units, rel=1e-6)


def test_conversions_before_the_levels_do_not_count():
    conversions = [Conversion(dips={1: 0.010}), Conversion(dips={1: 0.001}), Conversion()]
    parameters = vref_errors(plates(conversions), 2, VDD, 1.0, ARRAY, count=2)
    assert parameters["vref_error_v_8"] == pytest.approx(256 * 0.001 / ARRAY.units, rel=1e-6)


def test_vref_error_needs_ten_clocks():
    with pytest.raises(MeasureError):
        vref_errors(plates([Conversion(clocks=9), Conversion()]), 1, VDD, 1.0, ARRAY, count=2)


# DECK

def test_deck_includes(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    converter.write_deck(tmp_path, header, netlist)
    text = (tmp_path / converter.DECK).read_text()
    assert text.splitlines()[0].startswith("KHUTA")
    assert f".include {header}\n.include {netlist}\n" in text
    assert f'simulation="{converter.ROOT}/build/rtl/khuta_cal_cosim.so"' in text
    assert "$" not in text.replace("$&", "")
    assert "set ngbehavior=hsa" in (tmp_path / ".spiceinit").read_text()


def test_deck_limits_the_step(tmp_path):
    converter.write_deck(tmp_path, tmp_path / "header.spice", tmp_path / "netlist.spice")
    text = (tmp_path / converter.DECK).read_text()
    assert [line for line in text.splitlines() if line.startswith(".tran")] == [".tran 1n {tstop} 0 50p"]


# WHOLE REDUCTION
# The three files come from different synthetic runs, each with its levels from CLK
# falling edge 2.

def finished_run(folder, codes):
    (folder / converter.LOG).write_text(LOG.replace("startcycle = 5.0", "startcycle = 2.0"))
    (folder / converter.CODES_DATA).write_text(make_cases.waveform(codes, start_cycle=2))
    clocks = clocks_table(32)
    (folder / converter.CLOCKS_DATA).write_text(settle_cases.wrdata_text(
        {name: clocks.column(name) for name in clocks.names}))
    (folder / converter.PLATES_DATA).write_text(settle_cases.wrdata_text(
        settle_cases.columns([Conversion(dips={9: 0.002})] + [Conversion()] * 32)))
    netlist = folder / "netlist.spice"
    netlist.write_text((converter.ROOT / "spice" / "khuta_cdac.spice").read_text())
    return netlist


def test_reduce(tmp_path):
    codes = make_cases.quantised(level_inputs())
    netlist = finished_run(tmp_path, codes)
    parameters, figures = converter.reduce(tmp_path, netlist)
    assert (tmp_path / converter.CODES_FILE).read_text().split() == [str(code) for code in codes]
    assert parameters["power_uw"] == pytest.approx(412.04)
    assert parameters["bit_period_ns_0"] == pytest.approx(DONE_S * 1e9)
    assert parameters["vref_error_v_0"] == pytest.approx(0, abs=1e-12)
    assert len(parameters) == 1 + 1 + 10 + 1 + 9
    assert figures["levels_ok"] == 32


def test_command_line(tmp_path, capsys):
    netlist = finished_run(tmp_path, make_cases.quantised(level_inputs()))
    assert converter.main(["--header", "header.spice", "--netlist", str(netlist), "--dir", str(tmp_path),
                           "--reduce-only"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "deadline_ns = 75" in lines
    assert len(lines) == 22


def test_command_line_failure(tmp_path, capsys):
    assert converter.main(["--header", "h", "--netlist", "n", "--dir", str(tmp_path), "--reduce-only"]) == 1
    assert "holds no converter.log" in capsys.readouterr().err
