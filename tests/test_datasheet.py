"""Tests of the datasheet generator."""

import json

import pytest

from snica import datasheet
from snica.datasheet import DatasheetError

VALUES = """row,where,value,unit,netlist
gain,typ,62.0317,dB,schematic
gain,slow,55.3915,dB,schematic
gain,fast,58.7446,dB,schematic
psrr,typ fripple=10000.0,63.804,dB,schematic
psrr,fast fripple=10000.0,60.1113,dB,schematic
flow_hold_slack,typ,0.123741,ns,configured
"""
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Channel gain | at least 54, at most 63 | 62.032 | dB | typ | 55.392 | 62.032 | met on the schematic |
| Input offset after trim | at least -30, at most 30 |  | uV |  |  |  | not measured |
| Input noise, stretch | at most 25 | 38.894 | nV/rtHz | slow | 38.324 | 38.894 | missed on the schematic (stretch) |
"""
LIMITS = """kind = "models"

[[spec]]
name = "gain"
figure = "channel.gain_db"
min = 54
max = 63
unit = "dB"
about = "Channel gain"
"""
CONFIG = """include = "{limits}"

[[spec]]
name = "flow_hold_slack"
figure = "flow.hold_slack_ns"
min = 0
unit = "ns"
about = "Worst hold slack"
"""


def test_values_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    values = datasheet.read_values(path)
    print(f"read {sum(len(items) for items in values.values())} figures")
    assert values["gain"][1] == ("slow", pytest.approx(55.3915), "dB", "schematic")
    assert datasheet.typical(values["gain"]) == [pytest.approx(62.0317)]
    assert datasheet.typical(values["psrr"]) == [pytest.approx(63.804)]


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.replace("55.3915", "55,39"))
    with pytest.raises(DatasheetError):
        datasheet.read_values(path)
    path.write_text(VALUES.replace("62.0317", "6z.03"))
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.read_values(tmp_path / "values.csv")


def test_worst_in_both_orders():
    low = [("slow", 55.4), ("fast", 58.7), ("typ", 62.0)]
    assert datasheet.worst(low, 54, 63) == ("typ", 62.0)
    assert datasheet.worst(low[::-1], 54, 63) == ("typ", 62.0)
    assert datasheet.worst(low, 54, None) == ("slow", 55.4)
    assert datasheet.worst(low[::-1], 54, None) == ("slow", 55.4)
    assert datasheet.worst(low, None, 60) == ("typ", 62.0)
    assert datasheet.worst(low[::-1], None, 60) == ("typ", 62.0)
    beyond = [("typ", 267.7), ("slow", 334.5)]
    assert datasheet.worst(beyond, 270, 330) == ("slow", 334.5)
    assert datasheet.worst(beyond[::-1], 270, 330) == ("slow", 334.5)


def test_status_read(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    status = datasheet.read_status(path)
    assert status == {
        "Channel gain": "met",
        "Input offset after trim": "not measured",
        "Input noise, stretch": "missed (stretch)",
    }


def test_garbled_status_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE.replace("met on the schematic |\n", "fine |\n", 1))
    with pytest.raises(DatasheetError, match="unknown status"):
        datasheet.read_status(path)
    path.write_text("| Row |\n")
    with pytest.raises(DatasheetError, match="not a sign-off table"):
        datasheet.read_status(path)


def test_limits_and_numbers():
    assert datasheet.limit_text({"min": 54, "max": 63, "unit": "dB"}) == "54 to 63 dB"
    assert datasheet.limit_text({"max": 0}) == "at most 0"
    assert datasheet.limit_text({}) == "reported"
    assert datasheet.number(62.0317) == "62.03"
    assert datasheet.number(0.123741) == "0.1237"
    assert datasheet.figure_range([55.39, 62.03, 58.74]) == "55.39 to 62.03"


def sign_off_run(tmp_path):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(VALUES)
    (run / "spec" / "table.md").write_text(TABLE)
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "inputs": {}}))
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    config = tmp_path / "config.toml"
    config.write_text(CONFIG.format(limits=limits))
    return run, config


def test_results_table(tmp_path):
    run, config = sign_off_run(tmp_path)
    table = datasheet.results_table(datasheet.Run(run, config, tmp_path), {"config:spec:gain"})
    print(table)
    assert "| Channel gain | 54 to 63 dB | 62.03 | 62.03 | typ | schematic | met, pending |" in table
    assert "| Worst hold slack | at least 0 ns | 0.1237 | 0.1237 | typ | routed logic | not in the table |" in table


def test_no_run_fails(tmp_path):
    run, config = sign_off_run(tmp_path)
    (run / "report.json").unlink()
    with pytest.raises(DatasheetError, match="no sign-off run found"):
        datasheet.Run(run, config, tmp_path)


def test_main_without_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert datasheet.main([str(tmp_path / "missing")]) == 1
    assert "no sign-off run found" in capsys.readouterr().err
