import sys
import types

import pytest

from khuta import model_bench
from khuta.model_bench import BenchError, merge, run_blocks


def fake(name, values=None, error=None):
    module = types.ModuleType(f"khuta.blocks.{name}")

    def measure(folder, header, netlist):
        assert folder.name == name and folder.is_dir()
        if error:
            raise RuntimeError(error)
        return dict(values)

    module.measure = measure
    return module


@pytest.fixture
def blocks(monkeypatch):
    def install(**modules):
        for name, module in modules.items():
            monkeypatch.setitem(sys.modules, f"khuta.blocks.{name}", module)
    return install


def test_blocks_merge_into_one_parameter_set(tmp_path, blocks):
    blocks(one=fake("one", {"gain": 0.98}), two=fake("two", {"offset_v": 2e-3}))
    results = run_blocks(tmp_path, tmp_path / "h", tmp_path / "n", ["one", "two"], [["one"], ["two"]])
    params = merge(results, 1.8, 1.0)
    assert params == {"vdd": 1.8, "vref": 1.0, "gain": 0.98, "offset_v": 2e-3}


def test_a_failed_block_stops_the_bench(tmp_path, blocks):
    blocks(one=fake("one", {"gain": 0.98}), two=fake("two", error="ngspice ended with status 1"))
    with pytest.raises(BenchError, match="block run two: ngspice ended with status 1"):
        run_blocks(tmp_path, tmp_path / "h", tmp_path / "n", ["one", "two"], [["one"], ["two"]])


def test_a_parameter_from_two_blocks_is_refused():
    with pytest.raises(BenchError, match="gain comes from two"):
        merge({"one": {"gain": 0.9}, "two": {"gain": 0.98}}, 1.8, 1.0)


def test_the_bench_needs_the_sign_off(tmp_path, monkeypatch, capsys):
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VREF"]:
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert model_bench.main([]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_parameter_file_round_trip(tmp_path):
    model_bench.write_params(tmp_path / "params.txt", {"vdd": 1.8, "trim_v_00": -1.0e-2})
    assert (tmp_path / "params.txt").read_text() == "vdd = 1.8\ntrim_v_00 = -0.01\n"
