import subprocess

import pytest

from measure import settle

NODES = ("vout", "xdut.xamp.v1", "xdut.xdiv.tap16")


def run_log(supply, temperature, level, drift=0.05):
    lines = [f"vout_late = {level:.5f}", f"drift_mv = {drift}"]
    lines += [f"settled {supply} {temperature} {node} {level + index:.5f}" for index, node in enumerate(NODES)]
    return "\n".join(lines) + "\n"


def runs(order=(3.0, 3.3, 3.6)):
    logs = {3.0: run_log(3.0, -40, 1.0), 3.3: run_log(3.3, 27, 2.0), 3.6: run_log(3.6, 125, 3.0)}
    return {supply: settle.parse(logs[supply]) for supply in order}


def test_parse_reads_state_and_drift():
    state, drift, supply, temperature = settle.parse(run_log(3.0, -40, 1.0, drift=0.25))
    assert (supply, temperature) == (3.0, -40.0)
    assert state == {"vout": pytest.approx(1.0), "xdut.xamp.v1": pytest.approx(2.0), "xdut.xdiv.tap16": pytest.approx(3.0)}
    assert drift == 0.25


@pytest.mark.parametrize("drift", [2.5, -2.5])
def test_unsettled_state_is_refused(drift):
    with pytest.raises(settle.SettleError):
        settle.parse(run_log(3.6, 125, 3.0, drift=drift))


def test_garbled_or_empty_log_fails():
    with pytest.raises(settle.SettleError):
        settle.parse("settled 3.3 27 vout\nError: no such vector\n")
    with pytest.raises(settle.SettleError):
        settle.parse(run_log(3.3, 27, 2.0).replace("drift_mv", "drift"))


def test_render_orders_states_by_supply_whatever_the_order_found():
    forward = settle.render(runs((3.0, 3.3, 3.6)))
    backward = settle.render(runs((3.6, 3.3, 3.0)))
    assert forward == backward
    states, start = forward
    assert ".param settled_vout={settled_pick(1, 2, 3)}" in states
    assert ".param settled_xamp_v1={settled_pick(2, 3, 4)}" in states
    assert ".param settled_temp={settled_pick(-40, 27, 125)}" in states
    assert ".nodeset v(xdut.xdiv.tap16)={settled_ladder_vout*settled_xdiv_tap16/settled_vout}" in states
    assert ".ic" not in states
    assert ".ic v(vout)={settled_vout} v(xdut.xamp.v1)={settled_xamp_v1}" in start
    assert "xdiv" not in start


def test_render_needs_every_supply():
    found = runs()
    del found[3.6]
    with pytest.raises(settle.SettleError):
        settle.render(found)


@pytest.mark.parametrize("supply, expected", [(3.0, 1.0), (3.3, 2.0), (3.6, 3.0), (3.4, 2.0)])
def test_ngspice_picks_the_state_of_the_supply(tmp_path, supply, expected):
    for target, text in zip(("settled.spice", "settled_start.spice"), settle.render(runs())):
        (tmp_path / target).write_text(text.replace("xdut.xamp.v1", "b").replace("xdut.xdiv.tap16", "c"))
    (tmp_path / "deck.sp").write_text(
        f"pick\n.param vdd={supply}\n.include settled_start.spice\n"
        "r1 vout 0 1k\nc1 vout 0 1p\nr2 b 0 1k\nc2 b 0 1p\nr3 c 0 1k\nc3 c 0 1p\n"
        ".control\ntran 1p 2p\nprint v(vout)[0] v(b)[0]\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    values = dict(line.split(" = ") for line in done.stdout.splitlines() if line.startswith("v("))
    assert "v(vout)[0]" in values, done.stdout + done.stderr
    assert float(values["v(vout)[0]"]) == pytest.approx(expected, abs=1e-6)
    assert float(values["v(b)[0]"]) == pytest.approx(expected + 1, abs=1e-6)
