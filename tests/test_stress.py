import os

import numpy as np
import pytest

from measure import netlist, rawfile, stress

CASE = os.path.join(os.path.dirname(__file__), "cases", "stress_cell.spice")
NODES = ["a", "b", "c", "xdut.e", "xdut.inner"]


def write_raw(path, columns):
    names = ["time"] + list(columns)
    points = len(columns[names[1]])
    lines = ["Title: case", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        values = [point * 1e-6] + [columns[name][point] for name in names[1:]]
        lines.append(f" {point}\t" + "\n\t".join(f"{value:.9e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def test_flatten_names_and_ports():
    devices = {name: (model, nodes) for name, model, nodes in netlist.flatten(CASE)}
    assert devices["xdut.xn"] == ("sky130_fd_pr__nfet_g5v0d10v5", ["a", "b", "c", "0"])
    assert devices["xdut.xp"][1] == ["c", "b", "a", "xdut.e"]
    assert devices["xdut.xc"][1] == ["a", "xdut.inner"]
    assert len(devices) == 5


def scan_with(tmp_path, columns):
    raw = tmp_path / "case.raw"
    write_raw(raw, columns)
    return stress.scan(netlist.flatten(CASE), rawfile.read_raw(raw))


def test_known_answer(tmp_path):
    columns = {"a": [0.0, 9.0, 2.0], "b": [0.0, 4.0, 1.0], "c": [0.0, 1.0, 0.0],
               "xdut.e": [0.0, 9.5, 3.0], "xdut.inner": [0.0, 4.5, 2.0]}
    worst = scan_with(tmp_path, columns)
    # gate b=4 against drain a=9: 5 V; drain a=9 to source c=1: 8 V
    assert worst["gate_oxide_v"][0] == pytest.approx(5.5)   # pfet body e=9.5 against gate b=4
    assert worst["drain_source_v"][0] == pytest.approx(8.0)
    assert worst["junction_v"][0] == pytest.approx(9.5)      # pfet well to substrate
    assert worst["mim_v"][0] == pytest.approx(4.5)
    assert worst["mim_v"][2] == pytest.approx(1e-6)


def test_worst_is_found_in_either_order(tmp_path):
    first = {"a": [0.0, 3.0, 1.0], "b": [0.0, 0.0, 0.0], "c": [0.0, 0.0, 0.0],
             "xdut.e": [3.0, 3.0, 3.0], "xdut.inner": [0.0, 0.0, 6.0]}
    worst = scan_with(tmp_path, first)
    assert worst["mim_v"][0] == pytest.approx(5.0)
    assert worst["mim_v"][2] == pytest.approx(2e-6)
    second = dict(first, **{"xdut.inner": [6.0, 0.0, 0.0], "a": [1.0, 3.0, 0.0]})
    worst = scan_with(tmp_path, second)
    assert worst["mim_v"][0] == pytest.approx(5.0)
    assert worst["mim_v"][2] == pytest.approx(0.0)


def test_missing_node_fails(tmp_path):
    columns = {"a": [0.0, 1.0], "b": [0.0, 1.0], "c": [0.0, 1.0], "xdut.e": [0.0, 1.0]}
    with pytest.raises(stress.StressError):
        scan_with(tmp_path, columns)


def test_garbled_raw_fails(tmp_path):
    raw = tmp_path / "bad.raw"
    raw.write_text("Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read_raw(raw)
    raw.write_text("")
    with pytest.raises(rawfile.RawError):
        rawfile.read_raw(raw)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(OSError):
        rawfile.read_raw(tmp_path / "absent.raw")


def test_unknown_kit_device_fails(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("t\nx1 a b sky130_fd_pr__nfet_01v8_nokit w=1 l=1\n.end\n")
    raw = tmp_path / "case.raw"
    write_raw(raw, {"a": [0.0, 1.0], "b": [0.0, 1.0]})
    with pytest.raises(stress.StressError):
        stress.scan(netlist.flatten(deck), rawfile.read_raw(raw))


def test_undefined_subcircuit_fails(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("t\nx1 a b nothing\n.end\n")
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(deck)
