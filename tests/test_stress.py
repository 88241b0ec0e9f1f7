import subprocess

import numpy
import pytest

from khuta import stress
from khuta.stress import StressError, devices_below, read_netlist, read_raw

# A switch block whose inverter is a subcircuit, one MIM capacitor and one NMOS.
CELLS = """* cells
.subckt inv A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1
+ l=0.15
.ends
.subckt boost ON G VDD VSS
XI ON ONB VDD VSS inv
XC G ONB sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XM G ONB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ pulls G down
.ends
"""

DECK = """test deck
.include cells.spice
XB on g vdd 0 boost
.end
"""


def write_raw(path, vectors, points):
    names = list(vectors)
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    table = numpy.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


def setup(folder, g_peak=3.0, onb_dip=0.0):
    (folder / "cells.spice").write_text(CELLS)
    (folder / "run.sp").write_text(DECK)
    time = numpy.linspace(0, 1e-9, 5)
    vectors = {
        "time": time,
        "v(vdd)": numpy.full(5, 1.8),
        "v(on)": numpy.array([0, 1.8, 1.8, 0, 0]),
        "v(xb.onb)": numpy.array([1.8, onb_dip, 0, 1.8, 1.8]),
        "v(g)": numpy.array([0, 1.8, g_peak, 0, 0]),
    }
    write_raw(folder / "stress.raw", vectors, 5)
    return vectors


def run(folder, monkeypatch, capsys, *groups):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = stress.main([arg for group in groups for arg in ("--group", group)])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return status, figures, out, err


def test_devices_are_found_through_the_hierarchy(tmp_path):
    setup(tmp_path)
    subckts, top = read_netlist(tmp_path / "run.sp")
    devices = {device.path: device for device in devices_below(subckts, top, "xb")}
    assert sorted(devices) == ["xc", "xi.xmn", "xi.xmp", "xm"]
    assert devices["xi.xmn"].nets == {"d": "xb.onb", "g": "on", "s": "0", "b": "0"}
    assert devices["xc"].nets == {"c0": "g", "c1": "xb.onb"}


def test_inner_instance_is_reached_by_its_path(tmp_path):
    setup(tmp_path)
    subckts, top = read_netlist(tmp_path / "run.sp")
    assert sorted(device.path for device in devices_below(subckts, top, "xb.xi")) == ["xmn", "xmp"]
    [device] = devices_below(subckts, top, "xb.xm")
    assert device.path == "xm"


def test_largest_difference_and_its_device(tmp_path, monkeypatch, capsys):
    setup(tmp_path, g_peak=3.0)
    status, figures, out, _ = run(tmp_path, monkeypatch, capsys, "sw=xb")
    assert status == 0
    # XM: gate ONB at 0 while its drain G is at 3.0 V.
    assert figures["sw_xm_max_v"] == pytest.approx(3.0)
    assert figures["sw_xc_max_v"] == pytest.approx(3.0)
    assert figures["sw_xi_xmp_max_v"] == pytest.approx(1.8)
    assert figures["stress_max_v"] == pytest.approx(3.0)
    assert "largest difference: xb.x" in out


def test_overshoot_past_a_rail_counts(tmp_path, monkeypatch, capsys):
    setup(tmp_path, g_peak=1.8, onb_dip=-0.05)
    _, figures, _, _ = run(tmp_path, monkeypatch, capsys, "sw=xb")
    assert figures["sw_xi_xmp_max_v"] == pytest.approx(1.85)
    assert figures["stress_max_v"] == pytest.approx(1.85)


def test_missing_net_fails(tmp_path, monkeypatch, capsys):
    vectors = setup(tmp_path)
    del vectors["v(xb.onb)"]
    write_raw(tmp_path / "stress.raw", vectors, 5)
    status, figures, _, err = run(tmp_path, monkeypatch, capsys, "sw=xb")
    assert status == 1
    assert "stress_max_v" not in figures
    assert "xb.onb" in err


def test_unknown_instance_fails(tmp_path, monkeypatch, capsys):
    setup(tmp_path)
    status, _, _, err = run(tmp_path, monkeypatch, capsys, "sw=xq")
    assert status == 1
    assert "no instance xq" in err


def test_unknown_kit_device_fails(tmp_path, monkeypatch, capsys):
    setup(tmp_path)
    text = CELLS.replace("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_var_lvt")
    (tmp_path / "cells.spice").write_text(text)
    status, _, _, err = run(tmp_path, monkeypatch, capsys, "sw=xb")
    assert status == 1
    assert "no terminal order" in err


def test_cut_raw_file_fails(tmp_path):
    setup(tmp_path)
    path = tmp_path / "stress.raw"
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(StressError, match="cut off"):
        read_raw(path)


def test_ngspice_raw_file_is_read(tmp_path):
    (tmp_path / "rc.sp").write_text("""rc
V1 a 0 pulse(0 1 0 1n 1n 5n 10n)
X1 a b half
.subckt half p q
R1 p m 1k
R2 m q 1k
C1 q 0 1p
.ends
.tran 0.1n 20n
.control
run
write rc.raw v(a) v(x1.m)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True)
    vectors = read_raw(tmp_path / "rc.raw")
    assert set(vectors) == {"time", "v(a)", "v(x1.m)"}
    assert vectors["v(a)"].max() == pytest.approx(1.0)
