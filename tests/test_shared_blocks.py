# ------------------------------------------------------------------------------
# test_shared_blocks.py    Block runs handed from the loop to the model bench
# ------------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from windoubler import blocks, model, spicerun, tune

CASES = pathlib.Path(__file__).resolve().parent / "cases"


@pytest.fixture
def found():
    params = model.Params.load(CASES / "model_params_tt.json")
    return blocks.Blocks(
        params=params, lock=tune.Lock(band=15, vpreset=0.45, vlock=0.47, f_preset=5.0e9,
                                      kvco=140e6),
        fit=tune.Fit(frequency=5.0e9, ctune=1.2e-12, delay=180e-12),
        bands_measured=[0, 15, 31], bank_residual=np.float64(1.5e6),
        drift_frequencies={-40.0: 5.01e9, 125.0: 4.99e9},
        runs={"phase": {"static_s": np.float64(-2.0e-11), "charges": np.array([1.0, 2.0])}})


def bench_folders(root, loop_text="r1 a b 1k", model_text="r1 a b 1k"):
    loop, own = root / "spec" / "loop" / "tt", root / "spec" / "model" / "tt"
    for folder, text in ((loop, loop_text), (own, model_text)):
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(f"* The cells of bench {folder.parent.name}\n{text}\n")
        (folder / "header.spice").write_text("* tt\n.temp 27\n")
    return loop, own


def test_round_trip(tmp_path, found):
    blocks.save(found, tmp_path / blocks.SHARED)
    again = blocks.load(tmp_path / blocks.SHARED)
    assert again.params == found.params
    assert again.lock == found.lock and again.fit == found.fit
    assert again.drift_frequencies == found.drift_frequencies
    assert again.runs["phase"]["static_s"] == pytest.approx(-2.0e-11)


def test_same_circuits_take_the_loop_runs(tmp_path, found):
    loop, own = bench_folders(tmp_path)
    assert blocks.loop_folder(own) == loop
    blocks.save(found, loop / blocks.SHARED)
    assert blocks.from_loop(loop).lock == found.lock


def test_other_circuits_make_own_runs(tmp_path):
    _, own = bench_folders(tmp_path, model_text="r1 a b 2k")
    assert blocks.loop_folder(own) is None


def test_failed_loop_runs_fail(tmp_path, monkeypatch):
    loop, _ = bench_folders(tmp_path)
    (loop / blocks.SHARED_FAILED).write_text("failed\n")
    with pytest.raises(spicerun.RunError, match="failed"):
        blocks.from_loop(loop)


def test_missing_loop_runs_fail_after_the_polls(tmp_path, monkeypatch):
    loop, _ = bench_folders(tmp_path)
    monkeypatch.setattr(blocks, "SHARED_POLLS", 3)
    monkeypatch.setattr(blocks, "SHARED_POLL_S", 0.0)
    with pytest.raises(spicerun.RunError, match="3 polls"):
        blocks.from_loop(loop)
