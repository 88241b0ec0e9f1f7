import re
from pathlib import Path

import numpy
import pytest

import budget_cases
from khuta.budget import (MeasureError, Probe, bit_periods, build, charge_report, charges, cycles, main, reduce, rise,
                          row_figures, stage_report, wiring_charges)
from khuta.wrdata import read_wrdata

CASES = Path(__file__).resolve().parent / "cases" / "budget"


def built(cells=None):
    return build((CASES / "run.sp").read_text(), cells or (CASES / "cells.spice").read_text())


def line_of(text, name):
    return next(line for line in text.splitlines() if line.split() and line.split()[0] == name)


def known_answer():
    waveform = read_wrdata(CASES / "budget.dat")
    plan = budget_cases.plan()
    return waveform, plan, cycles(waveform, plan)


# KNOWN ANSWER

def test_case_is_current():
    for name, text in budget_cases.cases().items():
        assert (CASES.parent / name).read_text() == text, f"{name} differs, rerun budget_cases.py"


def test_stages_of_the_known_answer():
    _, _, found = known_answer()
    mean, longest = budget_cases.expected_stages()
    assert [c.bit for c in found] == list(range(9, 1, -1))
    assert [c.critical for c in found] == ["reset", "dac"] * 4
    for name, value in mean.items():
        measured = sum(c.period if name == "period" else c.stages[name] for c in found) / len(found) * 1e9
        assert measured == pytest.approx(value, abs=1e-6), name
    slowest = max(found, key=lambda c: c.period)
    assert slowest.bit == 2
    assert slowest.residue == pytest.approx(budget_cases.residue(7))
    for name, value in longest.items():
        measured = slowest.period if name == "period" else slowest.stages[name]
        assert measured * 1e9 == pytest.approx(value, abs=1e-6), name


def test_both_paths_add_up_to_the_period():
    waveform, plan, found = known_answer()
    lines = stage_report(found, bit_periods(waveform, plan))
    remainders = [line.split()[1:] for line in lines if line.split()[0].endswith("_remainder")]
    assert len(remainders) == 3
    assert all(abs(float(value)) < 1e-3 for row in remainders for value in row)


def test_period_against_the_settle_run():
    waveform, plan, found = known_answer()
    reference = bit_periods(waveform, plan) - 0.05e-9
    lines = stage_report(found, reference)
    assert line_of("\n".join(lines), "settle_remainder").split()[1:] == ["0.050", "0.050"]
    with pytest.raises(MeasureError, match="7 bit cycles against 8"):
        stage_report(found, reference[1:])


def test_charges_of_the_known_answer():
    waveform, plan, found = known_answer()
    windows = [(c.start, c.end) for c in found]
    measured, crowbar = charges(waveform, plan, windows)
    wiring = wiring_charges(waveform, plan, windows)
    expected = budget_cases.expected_charges()
    assert measured[("block", "supply", "out")] == pytest.approx(expected["supply"], rel=1e-6)
    assert measured[("block", "ground", "out")] == pytest.approx(expected["crowbar"], rel=1e-6)
    assert crowbar["top.out"] == pytest.approx(expected["crowbar"], rel=1e-6)
    assert wiring["top.out"] == pytest.approx(expected["wiring"], rel=1e-6)


def test_rows_hold_the_load_and_the_crowbar_apart():
    waveform, plan, found = known_answer()
    windows = [(c.start, c.end) for c in found]
    measured, crowbar = charges(waveform, plan, windows)
    figures = row_figures(plan, measured, crowbar, wiring_charges(waveform, plan, windows))
    expected = budget_cases.expected_charges()
    (_, load, wired), (_, bar, none) = figures
    assert load == pytest.approx(expected["supply"] - expected["crowbar"], rel=1e-6)
    assert bar == pytest.approx(expected["crowbar"], rel=1e-6)
    assert wired == pytest.approx(expected["wiring"], rel=1e-6)
    assert none is None


def test_rise_skips_small_moves_and_counts_cut_edges():
    time = numpy.arange(8.0)
    level = numpy.array([0.9, 1.8, 1.75, 1.8, 0.0, 0.0, 0.5, 0.9])
    assert rise(time, level, 0, 7, 0.09) == pytest.approx(0.9 + 0.9)
    assert rise(time, level, 0, 7, 0.01) == pytest.approx(0.9 + 0.05 + 0.9)


# DECK

def test_every_supply_terminal_gets_a_source_for_the_net_it_drives():
    _, cells, plan = built()
    assert line_of(cells, "X0").split()[1:5] == ["ap", "ckc", "bvdd_ap", "bvdd_ap"]
    assert line_of(cells, "X1").split()[1:5] == ["bvdd_ap", "ap", "bvdd_ap", "bvdd_ap"]
    assert line_of(cells, "X6").split()[1] == "bvdd_lp"  # through the series PMOS to LP
    assert line_of(cells, "X5").split()[1] == "bvss_qp"
    assert "Vbq_ap VDD bvdd_ap 0" in cells and "Vbs_qp bvss_qp VSS 0" in cells
    comparator = re.search(r"\.subckt khuta_comparator.*?\.ends", cells, re.S).group(0)
    body = [line for line in comparator.splitlines()[1:-1] if not line.startswith("V")]
    assert not any(re.search(r"\b(vdd|VDD)\b", line) for line in body)
    nets = {(p.block, p.rail, p.group): p for p in plan.probes}
    assert nets[("khuta_comparator", "supply", "ap")].vector == "i(v.xadc.xcmp.vbq_ap)"
    assert nets[("khuta_comparator", "supply", "ap")].net == "xadc.ap"
    assert nets[("khuta_clockgen", "supply", "ckn")].vector == "i(v.xadc.xseq.xcg.vbq_ckn)"
    assert nets[("khuta_clockgen", "ground", "ckn")].net == "xadc.xseq.xcg.ckn"  # through the path and foot
    assert nets[("khuta_sequencer", "supply", "ckcb")].vector == "i(v.xadc.xseq.vbq_ckcb)"


def test_wiring_is_summed_by_net_and_its_vdd_plates_keep_a_source():
    _, cells, plan = built()
    assert line_of(cells, "Cw0").split()[1:3] == ["ap", "bvdd_wiring"]
    assert line_of(cells, "Cw2").split()[1:3] == ["ap", "lp"]
    assert "Vbq_wiring VDD bvdd_wiring 0" in cells
    assert plan.wiring["xadc.ap"] == pytest.approx(1e-15 + 5e-16 + 1e-16)  # comparator and trim bank
    assert plan.wiring["xadc.xseq.xcg.ckn"] == pytest.approx(4e-15)
    assert plan.wiring["xadc.ckc"] == pytest.approx(5e-16)


def test_rows_follow_the_netlist():
    _, _, plan = built()
    labels = [row.label for row in plan.rows]
    assert labels[:6] == ["CKN with its detector drains", "buffer chain CKNB",
                          "CKC into the comparator and the CKCB inverter", "CKCB into the bit cells",
                          "buffer crowbar", "pulse latch, READY detect and the rest of the clock node"]
    assert labels[6:] == ["AP and AN with the trim bank", "LP", "QP and QN with their loads",
                          "rest of the comparator"]
    crowbar = next(row for row in plan.rows if row.summed_crowbar)
    assert crowbar.crowbar == ["xadc.xseq.xcg.cknb", "xadc.ckc", "xadc.xseq.ckcb"]
    supply = [id(p) for p in plan.probes if p.rail == "supply"]
    placed = [id(p) for row in plan.rows for p in row.probes]
    assert sorted(placed) == sorted(supply)


def test_renamed_latch_node_keeps_its_row():
    cells = re.sub(r"\blp\b", "latch_p", (CASES / "cells.spice").read_text())
    _, _, plan = built(cells)
    assert "LATCH_P" in [row.label for row in plan.rows]
    assert "xadc.xcmp.latch_p" in plan.wiring


def test_deck_saves_the_probes_and_the_timing_nodes():
    text, _, plan = built()
    save = next(line for line in text.splitlines() if line.startswith("save "))
    assert "v(xadc.xseq.xcg.ckn)" in save and "v(xadc.bp8l)" in save and "v(xadc.xseq.bn9)" in save
    assert all(probe.vector in save for probe in plan.probes)
    assert all(f"v({net})" in save for net in plan.wiring)
    assert ".include budget_cells.spice" in text
    assert line_of(text, "XCB").split()[3:5] == ["bvdd_ckcb", "bvss_ckcb"]
    assert plan.vdd == 1.8 and plan.vref == 1.0
    assert {"xadc.ckc", "xadc.xseq.xcg.cknb", "xadc.xseq.ckcb", "xadc.qp"} <= plan.inverters
    assert "xadc.xseq.xcg.ckn" not in plan.inverters


# FAILURES

def test_unread_line_in_a_block_fails():
    cells = (CASES / "cells.spice").read_text().replace("Cw1 QP VSS 2e-15", "R1 QP VSS 1k")
    with pytest.raises(MeasureError, match="cannot read"):
        built(cells)


def test_missing_clock_node_net_fails():
    cells = (CASES / "cells.spice").read_text().replace("pulseb", "pulse_bar")
    with pytest.raises(MeasureError, match="pulseb"):
        built(cells)


def test_clock_without_its_buffer_fails():
    cells = (CASES / "cells.spice").read_text().replace("X4 CKC cknb VSS VSS", "X4 CKC ckn VSS VSS")
    with pytest.raises(MeasureError, match="CKC is not driven by an inverter"):
        built(cells)


def test_comparator_without_output_driver_fails():
    cells = (CASES / "cells.spice").read_text().replace("X4 QP lp VDD VDD", "X4 QP lp QN VDD")
    with pytest.raises(MeasureError, match="no device drives QP or QN"):
        built(cells)


def test_missing_waveforms_fail(tmp_path):
    _, _, plan = built()
    with pytest.raises(MeasureError, match="no such file"):
        reduce(tmp_path, plan, CASES / "budget.dat")


def test_missing_settle_waveforms_fail(tmp_path):
    (tmp_path / "budget.dat").write_text((CASES / "budget.dat").read_text())
    with pytest.raises(MeasureError, match="settle.dat: no such file"):
        reduce(tmp_path, budget_cases.plan(), tmp_path / "settle.dat")


def test_garbled_waveforms_fail(tmp_path):
    text = (CASES / "budget.dat").read_text().splitlines()
    text[40] = text[40].replace("e-", "x-", 1)
    (tmp_path / "budget.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        reduce(tmp_path, budget_cases.plan(), CASES / "budget.dat")


def test_a_lost_clock_edge_fails():
    waveform = read_wrdata(CASES / "budget.dat")
    column = waveform.names.index("v(ckc)")
    waveform.table[waveform.time > 30e-9, column] = 0.0
    with pytest.raises(MeasureError, match="CKC rising edges"):
        cycles(waveform, budget_cases.plan())


def test_a_missing_wiring_level_fails():
    waveform, plan, found = known_answer()
    plan.wiring["top.other"] = 1e-15
    with pytest.raises(MeasureError, match=r"v\(top.other\)"):
        wiring_charges(waveform, plan, [(c.start, c.end) for c in found])


def test_a_row_without_a_crowbar_figure_fails():
    waveform, plan, found = known_answer()
    windows = [(c.start, c.end) for c in found]
    measured, crowbar = charges(waveform, plan, windows)
    plan.rows[1].crowbar.append("top.absent")
    with pytest.raises(MeasureError, match="no crowbar figure for top.absent"):
        row_figures(plan, measured, crowbar, wiring_charges(waveform, plan, windows))


def test_totals_need_both_parts_and_rows_without_wiring_print_a_dash():
    waveform, plan, found = known_answer()
    windows = [(c.start, c.end) for c in found]
    measured, crowbar = charges(waveform, plan, windows)
    figures = row_figures(plan, measured, crowbar, wiring_charges(waveform, plan, windows))
    plan.probes[0].block = "khuta_clockgen"
    measured[("khuta_clockgen", "supply", "out")] = measured[("block", "supply", "out")]
    with pytest.raises(MeasureError, match="no supply probe in khuta_comparator or khuta_trim"):
        charge_report(plan, figures, measured, measured, 100e-9)

    plan.probes.append(Probe("khuta_comparator", "supply", "other", "other", "i(v.top.vbq_other)"))
    measured[("khuta_comparator", "supply", "other")] = 0.0
    lines = "\n".join(charge_report(plan, figures, measured, measured, 100e-9))
    assert line_of(lines, "crowbar").split()[2] == "-"
    assert line_of(lines, "OUT").split()[2] == f"{budget_cases.expected_charges()['wiring'] * 1e15:.2f}"


def test_command_fails_on_a_missing_run(tmp_path, capsys):
    assert main([str(tmp_path / "absent"), str(tmp_path / "out"), "--reduce-only"]) == 1
    assert "budget: error" in capsys.readouterr().err
