import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model as bench  # noqa: E402  benches/model.py

CASES = Path(__file__).parent / "cases"


def test_kick_keeps_the_charge(tmp_path):
    # a 2 uA triangle of 1 ns at 42 ns into the far section: 1 fC inside the period from 40 ns;
    # wrdata writes a time and a value for each of the four vectors
    times = [i * 10e-12 for i in range(5001)]
    current = [max(0.0, 2e-6 * (1 - abs(t - 42.5e-9) / 0.5e-9)) for t in times]
    raw = tmp_path / "kick.txt"
    raw.write_text("".join(f"{t:.6e} 0 {t:.6e} 0 {t:.6e} 0 {t:.6e} {i:.6e}\n" for t, i in zip(times, current)))
    bench.write_kick(raw, tmp_path / "kick_period.txt")
    rows = [[float(value) for value in line.split()]
            for line in (tmp_path / "kick_period.txt").read_text().splitlines() if not line.startswith("#")]
    assert len(rows) == 40
    assert all(len(row) == 4 and row[:3] == [0.0, 0.0, 0.0] for row in rows)
    far = [row[3] for row in rows]
    assert sum(far) * 0.25e-9 == pytest.approx(1e-15, rel=1e-3)
    # each step holds the mean current of its 0.25 ns: 1.5 uA on either side of the peak
    assert max(far) == pytest.approx(1.5e-6, rel=0.02)


def test_kick_short_of_the_period_fails(tmp_path):
    raw = tmp_path / "kick.txt"
    raw.write_text("0 0 0 0 0 0 0 0\n45e-9 1e-6 45e-9 0 45e-9 0 45e-9 0\n")
    with pytest.raises(bench.BenchError):
        bench.write_kick(raw, tmp_path / "kick_period.txt")


def test_inline_follows_nested_includes():
    text = bench.inline(ROOT / "benches" / "kickback.sp")
    assert ".include" not in text.lower()
    assert ".subckt bias_driver_open" in text
    assert ".subckt line_load" in text
    assert "xload line sense vddl 0 line_load" in text


def test_with_load_sets_the_bench_load():
    deck = ".param cload=100p\nc1 a 0 {cload}\n.param cloadx=1p\n"
    assert bench.with_load(deck, "10p", "deck") == ".param cload=10p\nc1 a 0 {cload}\n.param cloadx=1p\n"


def test_with_load_without_a_load_fails():
    with pytest.raises(bench.BenchError):
        bench.with_load("c1 a 0 {cload}\n* .param cload=10p\n", "10p", "deck")


def test_before_cuts_at_the_marker():
    deck = "tran 1n 6u\nprint a\n* twice the charge\ntran 1n 21u\n"
    assert bench.before(deck, "* twice the charge", "deck") == "tran 1n 6u\nprint a"


def test_before_without_the_marker_fails():
    with pytest.raises(bench.BenchError):
        bench.before("tran 1n 6u\n* twice the  charge\n", "* twice the charge", "deck")


def test_farads():
    assert bench.farads("10p") == pytest.approx(10e-12)
    assert bench.farads("100P") == pytest.approx(100e-12)
    assert bench.farads("3e-12") == pytest.approx(3e-12)


def run_model(tmp_path, testbench, **changes):
    """Runs a testbench on the committed parameters, with changes to some of them."""
    text = (ROOT / "model" / "params_tt.svh").read_text()
    if changes:
        params = {name: float(value) for name, value in re.findall(r"\.(\w+)\(([^)]*)\)", text)}
        loads = {name: float(value) for name, value in re.findall(r"`define (LOAD_\w+) (\S+)", text)}
        bench.write_params(tmp_path / "bias_driver_params.svh", dict(params, **changes), loads, "a test")
    else:
        (tmp_path / "bias_driver_params.svh").write_text(text)
    (tmp_path / "kick_period.txt").write_text((ROOT / "model" / "kick_period_tt.txt").read_text())
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-I", str(ROOT / "model"), "-o",
                    str(tmp_path / "tb.vvp"), str(ROOT / "model" / "bias_driver.sv"), str(testbench)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], cwd=tmp_path, check=True,
                            capture_output=True, text=True)
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}


def test_committed_model_recovers_from_kickback(tmp_path):
    found = run_model(tmp_path, ROOT / "model" / "tb_kickback.sv")
    # the spec's 0.5 pC into the far section first: between Q over the whole line (10.5 pF)
    # and Q over its last quarter
    assert 500 / 10.52 < found["disturbance_mv"] < 4 * 500 / 10.52
    # back within 1 mV of about 90 mV through Riso into the line: between 2 and 5 Riso·CL
    text = (ROOT / "model" / "params_tt.svh").read_text()
    riso = float(re.search(r"\.RISO\((\S+?)\)", text).group(1))
    cload = float(re.search(r"`define LOAD_CLOAD (\S+)", text).group(1))
    assert 2 * riso * cload * 1e6 < found["recovery_us"] < 5 * riso * cload * 1e6


def test_model_holds_the_line_at_zero_in_power_down(tmp_path):
    found = run_model(tmp_path, CASES / "tb_model_power_down.sv")
    assert found["line_max_mv"] == pytest.approx(0.0, abs=1e-9)
    assert found["en_high"] == 0
    assert found["fast_high"] == 1


def test_model_steps_the_line_when_the_switches_open(tmp_path):
    # the charge of 2 mV on the 10 pF case's line, at the one-shot's end only
    gates = float(re.search(r"`define LOAD_GATES (\S+)", (ROOT / "model" / "params_tt.svh").read_text()).group(1))
    found = run_model(tmp_path, ROOT / "model" / "tb_pd_pulse.sv", Q_OPEN_OUT=0.0, Q_OPEN_FB=0.0,
                      Q_OPEN_LINE=-(10e-12 + gates) * 2e-3)
    assert found["release_step_mv"] == pytest.approx(-2.0, abs=0.1)
    oneshot = float(re.search(r"\.T_ONESHOT\((\S+?)\)", (ROOT / "model" / "params_tt.svh").read_text()).group(1))
    assert oneshot * 1e6 < found["pd_return_us"] < oneshot * 1e6 + 0.5
