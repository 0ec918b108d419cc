import math
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from post import rawfile, zoutmargin

CASES = Path(__file__).parent / "cases"
FREQ = np.logspace(2, 9, 701)


def loops():
    return tomllib.loads((CASES / "zout_loops.toml").read_text())["loop"]


def impedance(loop, freq=FREQ):
    """Z at the output: the open-loop r || c divided by 1 + T."""
    s = 2j * np.pi * np.asarray(freq)
    tau = loop["r_ohm"] * loop["c_farad"]
    loop_gain = 1 / (s * loop["t_s"] * (1 + s * tau))
    return loop["r_ohm"] / (1 + s * tau) / (1 + loop_gain)


def exact_margin(loop):
    """90 degrees less the pole's phase where |T| = 1."""
    tau, t = loop["r_ohm"] * loop["c_farad"], loop["t_s"]
    w2 = (-t ** 2 + math.sqrt(t ** 4 + 4 * tau ** 2 * t ** 2)) / (2 * tau ** 2 * t ** 2)
    return 90 - math.degrees(math.atan(math.sqrt(w2) * tau))


@pytest.mark.parametrize("loop", loops(), ids=lambda loop: loop["name"])
def test_known_margins(loop):
    found = zoutmargin.margins(FREQ, impedance(loop))
    assert found["pm_deg"] == pytest.approx(exact_margin(loop), abs=0.5)
    assert found["f_hz"] == pytest.approx(1 / (2 * math.pi * math.sqrt(loop["t_s"] * loop["r_ohm"] * loop["c_farad"])), rel=0.1)


def test_article_figures():
    # Q of 2.8 reads 20 degrees and Q of 2.418 reads 23 degrees, as in the article's two examples
    assert zoutmargin.margin_from_q(2.8) == pytest.approx(20.2, abs=0.1)
    assert zoutmargin.margin_from_q(2.418) == pytest.approx(23.3, abs=0.1)


def test_a_factor_of_two_is_seen():
    loop = dict(next(loop for loop in loops() if loop["name"] == "forty-five degrees"))
    want = exact_margin(loop)
    loop["t_s"] /= 2
    assert abs(zoutmargin.margins(FREQ, impedance(loop))["pm_deg"] - want) > 8


def test_worst_of_two_resonances_in_either_order():
    named = {loop["name"]: loop for loop in loops()}
    low_margin, high_margin = named["twenty degrees"], named["sixty degrees"]
    for first, second in ((low_margin, high_margin), (high_margin, low_margin)):
        # the second loop a thousand times slower, in series with the first
        slow = dict(second, t_s=second["t_s"] * 1e3, c_farad=second["c_farad"] * 1e3)
        found = zoutmargin.margins(FREQ, impedance(first) + impedance(slow))
        assert len(found["readings"]) >= 2
        assert found["pm_deg"] == pytest.approx(exact_margin(low_margin), abs=1.0)


def test_ngspice_loop():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    loop = next(loop for loop in loops() if loop["name"] == "forty-five degrees")
    return_code, folder = run_deck()
    assert return_code == 0
    run = rawfile.read(folder / "zout.raw")
    found = zoutmargin.margins(run["frequency"].real, run["v(out)"])
    assert found["pm_deg"] == pytest.approx(exact_margin(loop), abs=0.5)


def run_deck():
    import tempfile
    folder = Path(tempfile.mkdtemp())
    shutil.copy(CASES / "zout_loop.sp", folder)
    done = subprocess.run(["ngspice", "-b", "zout_loop.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    return done.returncode, folder


def test_no_resonance_fails():
    # a plain RC has no extremum of |Z|
    s = 2j * np.pi * FREQ
    with pytest.raises(zoutmargin.ZoutError):
        zoutmargin.margins(FREQ, 1e3 / (1 + s * 1e-6))


def test_missing_and_garbled_input_fails(tmp_path):
    with pytest.raises(zoutmargin.ZoutError):
        zoutmargin.margins(FREQ[:3], impedance(loops()[0], FREQ[:3]))
    with pytest.raises(zoutmargin.ZoutError):
        zoutmargin.margins(FREQ[::-1], impedance(loops()[0], FREQ[::-1]))
    with pytest.raises(SystemExit) as stop:
        zoutmargin.main(["zoutmargin", str(tmp_path)])
    assert stop.value.code != 0
    # a record without the far end's voltage
    (tmp_path / "zout.raw").write_text((CASES / "noise_small.raw").read_text())
    with pytest.raises(SystemExit) as stop:
        zoutmargin.main(["zoutmargin", str(tmp_path)])
    assert stop.value.code != 0
