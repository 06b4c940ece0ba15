import subprocess

import pytest

from measure import settle, states

CELLS = """* The cells of bench regulate
* pump_core, extracted by Magic
.subckt pump_core VDD VSS VOUT
X0 VOUT VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
.ends pump_core
"""


def state_file(tmp_path, digest):
    path = tmp_path / "tests" / "cases" / "settled_start.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* STATES\n* state 1: tt, 3.3 V, 27 C, res typical, cap typical, VREF 1.2 V, 10 uA; netlists {digest}; tt\n")
    return path


def run_folder(tmp_path, cells=CELLS, number=1, origin=0.0):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    (folder / "run.log").write_text(f"Circuit: regulate\nsettled state {number} of tests/cases/settled_start.spice, origin {origin} s\n")
    return folder


def test_digest_ignores_the_bench_name_comments_case_and_spacing():
    other = CELLS.replace("bench regulate", "bench electrode").replace("X0 VOUT", "x0   vout")
    other = other.replace("l=0.5\n.ends", "l=0.5 ; a note\n.ends")
    assert states.digest_of(other) == states.digest_of(CELLS)
    assert len(states.digest_of(CELLS)) == states.DIGEST_LENGTH


def test_digest_follows_a_changed_device():
    assert states.digest_of(CELLS.replace("w=1 l=0.5", "w=2 l=0.5")) != states.digest_of(CELLS)
    assert states.digest_of(CELLS.replace("X0 VOUT VDD", "X0 VDD VOUT")) != states.digest_of(CELLS)


def test_state_of_the_same_netlists_passes(tmp_path):
    state_file(tmp_path, states.digest_of(CELLS))
    assert states.check_run(run_folder(tmp_path), tmp_path) == [0.0]


def test_stale_state_stops_the_bench_and_names_both_digests(tmp_path, monkeypatch, capsys):
    made = states.digest_of(CELLS.replace("w=1", "w=2"))
    state_file(tmp_path, made)
    folder = run_folder(tmp_path)
    with pytest.raises(states.StateError) as error:
        states.check_run(folder, tmp_path)
    message = str(error.value)
    assert "tests/cases/settled_start.spice" in message
    assert made in message and states.digest_of(CELLS) in message

    # the same through the trim post, which is the module itself
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert states.main([]) == 1
    assert made in capsys.readouterr().err


def test_planted_fault_starts_from_the_unpatched_state_with_a_note(tmp_path, monkeypatch, capsys):
    state_file(tmp_path, "0123456789abcdef")
    monkeypatch.chdir(tmp_path)
    assert states.main(["--planted", "cz_preset_phase"]) == 0
    assert states.check_run(run_folder(tmp_path), ".") == [0.0]
    assert "planted fault cz_preset_phase" in capsys.readouterr().out


def test_start_from_en_needs_no_state(tmp_path):
    assert states.check_run(run_folder(tmp_path, number=0, origin=8.2e-5), tmp_path) == [pytest.approx(8.2e-5)]


@pytest.mark.parametrize("log", ["Circuit: regulate\n", "settled state 1 of tests/cases/settled_start.spice, origin x s\n"])
def test_missing_or_garbled_start_fails(tmp_path, log):
    state_file(tmp_path, states.digest_of(CELLS))
    folder = run_folder(tmp_path)
    (folder / "run.log").write_text(log)
    with pytest.raises(states.StateError):
        states.check_run(folder, tmp_path)


def test_unknown_state_or_empty_netlist_fails(tmp_path):
    state_file(tmp_path, states.digest_of(CELLS))
    with pytest.raises(states.StateError):
        states.check_run(run_folder(tmp_path, number=2), tmp_path)
    with pytest.raises(states.StateError):
        states.check_run(run_folder(tmp_path, cells="* nothing\n"), tmp_path)


KIT = {"tt": (0, 0, 2000, 2e-15), "ss": (0.02, -0.04, 1700, 1.78e-15)}


def rendered_state(digest):
    nodes = {"vout": 9.01, "xdut.xamp.v1": 0.95, "xdut.xdiv.tap16": 1.2}
    keys = dict(nfet=0.0, pfet=0.0, sheet=2000.0, area=2.0, supply=3.3, temperature=27.0, reference=1.2, load=10.0)
    found = [{"nodes": nodes, "drift": 0.0, "keys": keys, "average": 0.95, "digest": digest, "corner": "tt"}]
    return settle.render("settled_start.spice", "settled", "States for the test.", found)


def test_ngspice_run_against_a_state_of_other_netlists_stops(tmp_path):
    made = states.digest_of(CELLS.replace("w=1", "w=2"))
    path = state_file(tmp_path, made)
    path.write_text(rendered_state(made).replace("xdut.xamp.v1", "b").replace("xdut.xdiv.tap16", "c"))
    nfet, pfet, sheet, area = KIT["tt"]
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "cells.spice").write_text(CELLS)
    (folder / "run.sp").write_text(
        "regulate\n.temp 27\n.param vdd=3.3 vref=1.2\n"
        f".param sw_vth0_sky130_fd_pr__nfet_g5v0d10v5={nfet} sw_vth0_sky130_fd_pr__pfet_g5v0d10v5={pfet}\n"
        f".param sw_sky130_fd_pr__res_xhigh_po_rs={sheet} sw_cap_mim_ca={area}\n"
        ".param settled_load_ua=10\n.include ../tests/cases/settled_start.spice\n"
        "r1 vout 0 1k\nc1 vout 0 1p\nr2 b 0 1k\nc2 b 0 1p\nr3 c 0 1k\nc3 c 0 1p\n"
        ".control\nalterparam settled_temp=$temp\nreset\n"
        'echo "settled state $&settled_state of tests/cases/settled_start.spice, origin $&settled_origin s"\n'
        "tran 1p 2p\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    assert "settled state 1 of tests/cases/settled_start.spice" in done.stdout, done.stdout + done.stderr
    with pytest.raises(states.StateError, match=made):
        states.check_run(folder, tmp_path)
