"""Tests of the channel seed record."""

import pytest

from snica import seed_record
from snica.seed_record import RecordError

POST = """reading channel.dat
gain_db = 61.9876
settle_us = 58.71
offset_before_uv = -208.4
offset_after_uv = 1.73
code = 54
done_us = 550
power_uw = 336.2
"""


def run_folder(root, name, log="ngspice done\n", post=POST):
    folder = root / "spec" / "channel" / name
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (folder / "run.log").write_text(log)
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


def test_finished_run(tmp_path):
    folder = run_folder(tmp_path, "slow_sample_210003")
    result = seed_record.run_result(folder)
    print(f"finished run read as {result['state']}")
    assert result["corner"] == "slow"
    assert result["sample"] == "210003"
    assert result["state"] == "finished"
    assert result["figures"]["gain_db"] == pytest.approx(61.9876)
    assert result["figures"]["offset_before_uv"] == pytest.approx(-208.4)
    assert result["figures"]["code"] == 54


def test_plain_run(tmp_path):
    result = seed_record.run_result(run_folder(tmp_path, "fast"))
    assert (result["corner"], result["sample"]) == ("fast", "none")


def test_stopped_run(tmp_path):
    log = 'doAnalyses: TRAN:  Timestep too small; time = 6.3525e-04, timestep = 1.25e-19: trouble with node "vref"\n'
    folder = run_folder(tmp_path, "slow_sample_2", log=log, post=None)
    result = seed_record.run_result(folder)
    print(f"stopped run read as {result['state']}")
    assert result["state"].startswith("stopped at 635.25 us")
    assert "vref" in result["state"]
    assert result["figures"] == {}


def test_stopped_run_without_cause(tmp_path):
    log = "doAnalyses: TRAN:  Timestep too small; time = 1.068e-05, timestep = 1.25e-19: cause unrecorded.\n"
    result = seed_record.run_result(run_folder(tmp_path, "typ", log=log, post=None))
    assert result["state"] == "stopped at 10.68 us (cause unrecorded)"


def test_missing_figure_fails(tmp_path):
    folder = run_folder(tmp_path, "typ", post=POST.replace("code = 54\n", ""))
    with pytest.raises(RecordError):
        seed_record.run_result(folder)


def test_garbled_figure_fails(tmp_path):
    folder = run_folder(tmp_path, "typ", post=POST.replace("61.9876", "6l.98"))
    with pytest.raises(RecordError):
        seed_record.run_result(folder)


def test_missing_log_fails(tmp_path):
    folder = run_folder(tmp_path, "typ")
    (folder / "run.log").unlink()
    with pytest.raises(RecordError):
        seed_record.run_result(folder)


def test_record_counts_stops(tmp_path):
    run_folder(tmp_path, "typ")
    run_folder(tmp_path, "slow_sample_210001", log="Timestep too small; time = 1e-05, timestep = 1e-19: cause unrecorded\n", post=None)
    out = tmp_path / "runs.md"
    status = seed_record.main([str(tmp_path), str(out)])
    text = out.read_text()
    print(text)
    assert status == 1
    assert "| typ | none | finished | 61.99 |" in text
    assert "stopped at 10.00 us" in text


def test_record_order(tmp_path):
    for name in ("fast", "slow_sample_210002", "typ_sample_210001", "slow", "typ"):
        run_folder(tmp_path, name)
    order = [(item["corner"], item["sample"]) for item in seed_record.collect(tmp_path)]
    assert order == [("typ", "none"), ("typ", "210001"), ("slow", "none"), ("slow", "210002"), ("fast", "none")]


def test_empty_folder_fails(tmp_path):
    with pytest.raises(RecordError):
        seed_record.collect(tmp_path)
