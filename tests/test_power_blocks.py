from pathlib import Path

from khuta.power_blocks import rewrite

CASE = Path(__file__).resolve().parent / "cases" / "power_blocks" / "run.sp"


def lines_of(text):
    return {line.split()[0]: line for line in text.splitlines() if line.strip() and not line.startswith("+")}


def test_each_group_gets_its_own_supply():
    text, probes = rewrite(CASE.read_text())
    lines = lines_of(text)
    assert "VDD_BOOTSTRAP" in lines["XSWP"]
    assert "VDD_COMPARATOR" in lines["XCMP"]
    assert "VDD_TRIM" in lines["XTRM"]
    assert "VDD_CALSWITCH" in lines["XIC1"] and "VDD_CALSWITCH" in lines["XCAL"]
    assert "VDD_TRACKING" in lines["XTDP"] and "VREF_TRACKING_DRIVERS" in lines["XTDP"]
    assert "VREF_DAC_DRIVERS" in lines["XDPH8"] and "VREF_DAC_DRIVERS" in lines["XDP0"]
    assert "VDD_TIMING" in lines["XTM"]
    assert lines["X9"].split()[1] == "VDD_BITCELLS"
    assert "VDD_CLOCK_NODE" in lines["XCB"] and "VDD_CLOCK_NODE" in lines["XCG"]
    assert "VDD_OUTPUTS" in lines["XO9"] and "VDD_OUTPUTS" in lines["XB9"]
    assert {(group, rail) for group, rail, _ in probes} == {
        ("bootstrap", "vdd"), ("comparator", "vdd"), ("trim", "vdd"), ("calswitch", "vdd"),
        ("tracking", "vdd"), ("timing", "vdd"), ("bitcells", "vdd"), ("clock_node", "vdd"),
        ("outputs", "vdd"), ("dac_drivers", "vref"), ("tracking_drivers", "vref")}


def test_ungrouped_lines_keep_their_supply():
    text, _ = rewrite(CASE.read_text())
    assert "XDEC VREF VSS VSS VSS" in text
    assert "+ VDD VSS khuta_sequencer" in text
    assert "CWP QP VSS 10f" in text


def test_sources_sit_inside_their_subcircuit():
    text, probes = rewrite(CASE.read_text())
    lines = text.splitlines()
    ends = [i for i, line in enumerate(lines) if line.startswith(".ends")]
    assert lines.index("VPD_timing VDD VDD_TIMING 0") < ends[0]
    assert ends[0] < lines.index("VPD_bootstrap VDD VDD_BOOTSTRAP 0") < ends[1]
    assert ends[0] < lines.index("VPR_dac_drivers VREF VREF_DAC_DRIVERS 0") < ends[1]
    save = next(line for line in lines if line.startswith("save "))
    for _, _, source in probes:
        assert f"i({source})" in save
        assert f"avg i({source}) from=$&tfrom to=$&tto" in text
    assert "v.xadc.xseq.vpd_timing" in save and "v.xadc.vpr_dac_drivers" in save
