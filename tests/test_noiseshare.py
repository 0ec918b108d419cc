from pathlib import Path

import pytest

from post import noiseshare, rawfile

CASES = Path(__file__).parent / "cases"
INSTANCES = {"x1": "master", "x2": "ota", "x3": "fbnet", "x4": "pdctl"}


def test_shares_at_100k():
    found = noiseshare.shares(rawfile.read(CASES / "noise_small.raw"), INSTANCES, ".xdut.x1.", 1e5)
    assert found == pytest.approx({"ota": 3e-8, "fbnet": 4e-8, "bench": 1e-8}, rel=1e-6)


def test_other_frequency_is_refused():
    with pytest.raises(noiseshare.ShareError):
        noiseshare.shares(rawfile.read(CASES / "noise_small.raw"), INSTANCES, ".xdut.x1.", 2e5)


def test_a_device_left_out_fails():
    noise = rawfile.read(CASES / "noise_small.raw")
    del noise["onoise_r.xref.r1"]
    noise["onoise_r.xdut.x1.x3.xr2.rbody"] = noise["onoise_r.xdut.x1.x3.xr2.rbody"] * 0.5
    with pytest.raises(noiseshare.ShareError):
        noiseshare.shares(noise, INSTANCES, ".xdut.x1.", 1e5)


def test_blocks_of_the_top_level():
    assert noiseshare.blocks(noiseshare.TOP.read_text()) == INSTANCES


def test_missing_and_garbled_fail(tmp_path):
    with pytest.raises(SystemExit) as stop:
        noiseshare.main(["noiseshare", str(tmp_path)])
    assert stop.value.code != 0
    (tmp_path / "noise.raw").write_text((CASES / "noise_small.raw").read_text().replace("Values:", "Valuez:"))
    with pytest.raises(SystemExit) as stop:
        noiseshare.main(["noiseshare", str(tmp_path)])
    assert stop.value.code != 0
