from khuta import trim_drift


def write_run(folder, name, thresholds):
    run = folder / name
    run.mkdir()
    rows = "".join(f"{code}\t{value:.10e}\t\n" for code, value in enumerate(thresholds))
    (run / "run.log").write_text("Index   vos\n" + rows + "trim_span_mv = 1\n")


def table(offset, step=0.5):
    return [offset + step * (code - 32) for code in range(64)]


def test_drift_is_read_at_the_code_held_from_the_reference(tmp_path, capsys):
    # Offset -1.1 mV at 27 C: the code nearest zero is 34 (residual -0.1 mV). At 85 C the
    # offset is -0.8 mV, so the held code reads +0.2 mV, a drift of +0.3 mV.
    write_run(tmp_path, "tt_temp_27.0", table(-1.1))
    write_run(tmp_path, "tt_temp_85.0", table(-0.8))
    assert trim_drift.main([str(tmp_path), "--reference", "27"]) == 0
    out = capsys.readouterr().out
    assert "nominal       34    -0.100    +0.200" in out
    assert "drift_+85C_mv: from +0.300 to +0.300" in out


def test_an_incomplete_table_fails(tmp_path, capsys):
    write_run(tmp_path, "tt_temp_27.0", table(0.0))
    write_run(tmp_path, "tt_temp_85.0", table(0.0)[:40])
    assert trim_drift.main([str(tmp_path)]) == 1


def test_a_sample_missing_a_temperature_fails(tmp_path):
    write_run(tmp_path, "tt_temp_27.0", table(0.0))
    write_run(tmp_path, "tt_temp_85.0", table(0.0))
    write_run(tmp_path, "tt_temp_27.0_sample_1", table(0.3))
    assert trim_drift.main([str(tmp_path)]) == 1
