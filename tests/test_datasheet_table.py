import importlib.util
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = Path("tests/cases/datasheet")
CONFIG = str(CASE / "demo.toml")
VALUES = CASE / "run" / "values.csv"
SCRIPT = ROOT / "doc" / "datasheet_table.py"

loaded = importlib.util.spec_from_file_location("datasheet_table", SCRIPT)
datasheet_table = importlib.util.module_from_spec(loaded)
loaded.loader.exec_module(datasheet_table)


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def table(*values, configs=(CONFIG,)):
    return {entry["name"]: entry for entry in datasheet_table.rows(list(configs), list(values))}


def copy_run(tmp_path, name="run"):
    run = tmp_path / name
    shutil.copytree(ROOT / CASE / "run", run)
    return run


# known answers

def test_worst_over_loads_at_typical():
    gain = table(VALUES)["gain"]
    assert gain["measured"] == ("55.5", "58", "70.25")
    assert gain["limit"] == ("56", "any", "any")
    assert gain["conditions"] == "10, 100 pF"
    assert gain["bench"] == "ac.gain_db"


def test_worst_is_nearest_a_limit_not_the_largest():
    # 1.0 is 1 mV from the 0 mV limit, 8.5 is 1.5 mV from 10
    assert table(VALUES)["ripple"]["measured"] == ("0.5", "1", "9.75")


def test_three_sigma_row_keeps_its_corners():
    error = table(VALUES)["error"]
    assert error["measured"] == ("-4", "0.5", "3.5")
    assert error["conditions"] == "tt, ss_cold only; 47 pF; mean and 3 sigma of 4 mismatch samples"


def test_samples_counted_from_the_run():
    settle = table(VALUES)["settle_each"]
    assert settle["measured"] == ("1", "—", "1.5")
    assert settle["conditions"] == ("ss_cold only; clocked delay line, 33 pF; "
                                    "each of 3 mismatch samples")


def test_status_is_signoffs():
    found = table(VALUES)
    assert found["gain"]["status"] == "missed"
    assert found["ripple"]["status"] == "met"
    assert found["noise_stretch"]["status"] == "stretch missed"


def test_source_from_the_runs_cells_then_the_configuration():
    found = table(VALUES)
    assert found["gain"]["source"] == "schematic first, second"
    assert found["ripple"]["source"] == "extracted second; schematic first"


def test_rows_without_values_are_printed():
    found = table(VALUES)
    assert found["model_row"]["status"] == "not built"
    assert found["idle"]["status"] == "not run"
    assert found["idle"]["measured"] == ("—", "—", "—")


def test_every_project_row_is_printed():
    configs = datasheet_table.CONFIGS
    names = []
    for config in configs:
        names += [spec["name"] for spec in datasheet_table.load(config)["spec"]]
    found = table(VALUES, configs=configs)
    assert set(found) == set(names)
    for config in configs:
        loaded = datasheet_table.load(config)
        benches = {bench["name"] for bench in loaded["bench"]}
        for spec in loaded["spec"]:
            built = spec["figure"].split(".")[0] in benches
            assert found[spec["name"]]["status"] == ("not run" if built else "not built")
    assert found["rf_over_riso"]["conditions"] == "fbnet alone"


# unequal values in both orders

def test_worst_in_both_orders(tmp_path):
    run = copy_run(tmp_path)
    lines = (run / "values.csv").read_text().splitlines()
    (run / "values.csv").write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    found = table(run / "values.csv")
    assert found["gain"]["measured"] == ("55.5", "58", "70.25")
    assert found["ripple"]["measured"] == ("0.5", "1", "9.75")
    assert found["error"]["measured"] == ("-4", "0.5", "3.5")


def test_first_file_wins(tmp_path):
    run = copy_run(tmp_path)
    values = run / "values.csv"
    values.write_text(values.read_text().replace("ff_hot cload=10p,70.25", "ff_hot cload=10p,80.5"))
    assert table(values, VALUES)["gain"]["measured"][2] == "80.5"
    assert table(VALUES, values)["gain"]["measured"][2] == "70.25"


# missing and garbled inputs

@pytest.mark.parametrize("old, new", [
    ("row,where,value,unit,netlist", "row,where,value,unit"),
    ("gain,tt cload=10p,62.0,dB,schematic", "gain,tt cload=10p,sixty,dB,schematic"),
    ("gain,tt cload=10p,62.0,dB,schematic", "gain,tt cload=10p,62.0,dB"),
    ("ripple,tt vdd=1.7,8.5,mV,schematic", "ripple,tt vdd=1.7,8.5,V,schematic"),
])
def test_garbled_values_fail(tmp_path, old, new):
    run = copy_run(tmp_path)
    values = run / "values.csv"
    values.write_text(values.read_text().replace(old, new))
    with pytest.raises(SystemExit):
        table(values)


def test_empty_values_fail(tmp_path):
    run = copy_run(tmp_path)
    (run / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(SystemExit):
        table(run / "values.csv")


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(SystemExit):
        table(tmp_path / "values.csv")
    run = copy_run(tmp_path)
    (run / "table.md").unlink()
    with pytest.raises(SystemExit):
        table(run / "values.csv")


def test_status_missing_for_a_row_fails(tmp_path):
    run = copy_run(tmp_path)
    status = run / "table.md"
    status.write_text("".join(line for line in status.read_text().splitlines(True)
                              if not line.startswith("| Ripple |")))
    with pytest.raises(SystemExit):
        table(run / "values.csv")


# command line

def test_command_writes_the_table(tmp_path):
    out = tmp_path / "table.rst"
    command = [sys.executable, str(SCRIPT), "--config", CONFIG, str(VALUES), "--out", str(out)]
    subprocess.run(command, cwd=ROOT, check=True)
    text = out.read_text()
    assert text.startswith(".. Generated by `python3 doc/datasheet_table.py --config")
    assert str(VALUES) in text.splitlines()[0]
    specs = tomllib.loads((ROOT / CASE / "demo.limits.toml").read_text())["spec"]
    assert text.count("\n   * - ") == 1 + len(specs)


def test_command_fails_on_a_missing_file(tmp_path):
    command = [sys.executable, str(SCRIPT), "--config", CONFIG, str(tmp_path / "none.csv"),
               "--out", str(tmp_path / "table.rst")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no " in result.stderr
    assert not (tmp_path / "table.rst").exists()
