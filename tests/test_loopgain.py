import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from post import loopgain, rawfile

CASES = Path(__file__).parent / "cases"


def case(name):
    return tomllib.loads((CASES / name).read_text())


def network_gain(spec, freq, peak_q=None):
    """G(jw) of a case: DC gain, real poles and an optional resonant peak (zeros at peak_q[0], poles at peak_q[1])."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    gain = spec["a0"] * np.ones_like(s)
    for pole in spec["poles_hz"]:
        gain = gain / (1 + s / (2 * np.pi * pole))
    if peak_q:
        wn = 2 * np.pi * spec["peak_hz"]
        gain = gain * (s ** 2 + wn / peak_q[0] * s + wn ** 2) / (s ** 2 + wn / peak_q[1] * s + wn ** 2)
    return gain


def runs(spec, freq, peak_q=None, sign=1):
    """The two injection sweeps of a loop e = -G v(inn) behind za, with inn loaded by cb."""
    s = 2j * np.pi * freq
    g = sign * network_gain(spec, freq, peak_q)
    za, zb = spec["za_ohm"], 1 / (s * spec["cb_farad"])
    tv = g + za / zb
    inn = 1 / (1 + tv)
    voltage = {"frequency": freq + 0j, "v(inn)": inn, "v(fb)": inn - 1, "i(vm)": inn / zb, "i(vi)": -inn / zb}
    node = 1 / (1 / zb + (g + 1) / za)
    current = {"frequency": freq + 0j, "v(inn)": node, "v(fb)": node, "i(vm)": -(g + 1) * node / za, "i(vi)": -node / zb}
    return voltage, current


def expected_margin(spec, peak_q=None):
    """Worst phase margin of T = G/(1 + s za cb), found on a fine grid with the phase summed term by term."""
    freq = np.logspace(0, 10, 400001)
    s = 2j * np.pi * freq
    loop = network_gain(spec, freq, peak_q) / (1 + s * spec["za_ohm"] * spec["cb_farad"])
    phase = -sum(np.degrees(np.arctan(freq / pole)) for pole in spec["poles_hz"])
    phase -= np.degrees(np.arctan(freq * 2 * np.pi * spec["za_ohm"] * spec["cb_farad"]))
    if peak_q:
        wn, w = 2 * np.pi * spec["peak_hz"], 2 * np.pi * freq
        for q, sign in ((peak_q[0], 1), (peak_q[1], -1)):
            phase += sign * np.degrees(np.arctan2(w * wn / q, wn ** 2 - w ** 2))
    above = np.abs(loop) > 1
    edges = np.nonzero(above[:-1] != above[1:])[0]
    return min(180 + phase[index] for index in edges), len(edges)


FREQ = np.logspace(0, 9, 361)


def test_two_pole_margin():
    spec = case("two_pole.toml")
    found = loopgain.margins(*loopgain.from_runs(*runs(spec, FREQ)))
    want, count = expected_margin(spec)
    assert count == 1
    assert found["pm_deg"] == pytest.approx(want, abs=0.5)
    assert found["ugf_hz"] == pytest.approx(spec["a0"] * spec["poles_hz"][0], rel=0.1)
    assert found["gm_db"] > 0


def test_a_factor_of_two_is_seen():
    spec = case("two_pole.toml")
    want, _ = expected_margin(spec)
    freq, gain = loopgain.from_runs(*runs(spec, FREQ))
    assert abs(loopgain.margins(freq, 2 * gain)["pm_deg"] - want) > 3


def test_swapped_runs_fail():
    voltage, current = runs(case("two_pole.toml"), FREQ)
    with pytest.raises(loopgain.LoopError):
        loopgain.from_runs(current, voltage)


def test_flipped_sign_fails():
    with pytest.raises(loopgain.LoopError):
        loopgain.margins(*loopgain.from_runs(*runs(case("two_pole.toml"), FREQ, sign=-1)))


@pytest.mark.parametrize("name", ["peak_loop.toml", "dip_loop.toml"])
def test_several_crossings_in_both_orders(name):
    spec = case(name)
    peak_q = spec["peak_q"]
    want, count = expected_margin(spec, peak_q)
    freq, gain = loopgain.from_runs(*runs(spec, FREQ, peak_q))
    ascending = loopgain.margins(freq, gain)
    descending = loopgain.margins(freq[::-1], gain[::-1])
    assert count == 3
    assert len(ascending["crossings"]) == count
    assert ascending["pm_deg"] == pytest.approx(want, abs=1.0)
    assert descending["pm_deg"] == pytest.approx(ascending["pm_deg"], abs=1e-9)
    assert ascending["pm_deg"] == min(margin for _, margin in ascending["crossings"])


def test_ideal_ngspice_loop(tmp_path):
    shutil.copy(CASES / "ideal_loop.sp", tmp_path)
    done = subprocess.run(["ngspice", "-b", "ideal_loop.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    freq, gain = loopgain.from_runs(rawfile.read(tmp_path / "loop_v.raw"), rawfile.read(tmp_path / "loop_i.raw"))
    found = loopgain.margins(freq, gain)
    want, _ = expected_margin(case("two_pole.toml"))
    assert found["pm_deg"] == pytest.approx(want, abs=0.5)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "absent.raw")
    good = (CASES / "noise_small.raw").read_text()
    for garbled in (good.replace("No. Points: 3", "No. Points: 4"), good[: len(good) // 2], good.replace("1.0e-08", "x.0e-08", 1)):
        (tmp_path / "bad.raw").write_text(garbled)
        with pytest.raises(rawfile.RawError):
            rawfile.read(tmp_path / "bad.raw")
    with pytest.raises(SystemExit) as stop:
        loopgain.main(["loopgain", str(tmp_path)])
    assert stop.value.code != 0
