import numpy as np
import pytest

from measure import post, states

from test_post import figures, regulate_vectors

ORIGIN = 82e-6


def start_log(folder, number, origin, cells="X0 a b c d nfet w=1\n"):
    folder.mkdir(exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    (folder / "run.log").write_text(f"settled state {number} of settled_start.spice, origin {origin} s\n")


def from_en(vectors, origin=ORIGIN):
    """The same waveforms after a start from EN: a discharged output, held low, until origin."""
    time = vectors["time"]
    step = time[1] - time[0]
    before = np.arange(0, origin, step)
    started = {}
    for name, values in vectors.items():
        fill = np.zeros_like(before) if name not in ("step_time", "vref_before", "vref_after", "vdd_level") else \
            np.full_like(before, values[0])
        if name in ("hold", "preset"):
            fill = np.full_like(before, 3.3)
        started[name] = np.concatenate((fill, values))
    started["time"] = np.concatenate((before, time + origin))
    return started


def test_state_start_keeps_the_waveforms(tmp_path, monkeypatch):
    start_log(tmp_path / "run", 2, 0)
    (tmp_path / "settled_start.spice").write_text(
        f"* state 2: tt; netlists {states.digest_of('X0 a b c d nfet w=1')}; tt\n")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    vectors = regulate_vectors()
    assert post.from_start(vectors) is vectors


def test_start_from_en_gives_the_figures_of_a_settled_start(tmp_path, monkeypatch, capsys):
    start_log(tmp_path / "run", 0, ORIGIN)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    post.regulate(regulate_vectors())
    settled = figures(capsys)
    shifted = post.from_start(from_en(regulate_vectors()))
    assert shifted["time"][0] == pytest.approx(0, abs=1e-15)
    post.regulate(shifted)
    started = figures(capsys)
    # the start's hold and preset, and its discharged output, lie before the origin
    assert started["restarts"] == 0
    for name in ("vout_v", "ripple_mv", "supply_ua", "drift_mv", "step_mv"):
        assert started[name] == pytest.approx(settled[name], rel=1e-3, abs=1e-3)


def test_stale_state_stops_the_post(tmp_path, monkeypatch):
    start_log(tmp_path / "run", 2, 0)
    (tmp_path / "settled_start.spice").write_text("* state 2: tt; netlists 0123456789abcdef; tt\n")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    with pytest.raises(states.StateError, match="0123456789abcdef"):
        post.from_start(regulate_vectors())


def test_run_that_ends_before_its_origin_fails(tmp_path, monkeypatch):
    start_log(tmp_path / "run", 0, 1.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    with pytest.raises(post.PostError):
        post.from_start(regulate_vectors())
