import subprocess

import pytest

from measure import settle

NODES = ("vout", "xdut.xamp.v1", "xdut.xdiv.tap16")


def run_log(supply, temperature, level, drift=0.05):
    lines = [f"vout_late = {level:.5f}", f"drift_mv = {drift}"]
    lines += [f"settled {supply} {temperature} {node} {level + index:.5f}" for index, node in enumerate(NODES)]
    lines.append(f"average {supply} {temperature} xdut.xamp.v1 {level + 0.5:.5f}")
    return "\n".join(lines) + "\n"


def runs(order=(3.0, 3.3, 3.6)):
    logs = {3.0: run_log(3.0, -40, 1.0), 3.3: run_log(3.3, 27, 2.0), 3.6: run_log(3.6, 125, 3.0)}
    return {supply: settle.parse(logs[supply]) for supply in order}


def test_parse_reads_state_and_drift():
    state, drift, supply, temperature, average = settle.parse(run_log(3.0, -40, 1.0, drift=0.25))
    assert average == {"xdut.xamp.v1_average": pytest.approx(1.5)}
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
    with pytest.raises(settle.SettleError):
        settle.parse(run_log(3.3, 27, 2.0).replace("average", "avg"))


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


def family_runs(temperatures, supplies=(3.0, 3.3, 3.6), offset=0.0):
    return {supply: settle.parse(run_log(supply, temperature, 1.0 + index + offset))
            for index, (supply, temperature) in enumerate(zip(supplies, temperatures))}


def test_light_states_carry_their_own_ic_and_nodeset():
    text = settle.render_light(runs())
    assert ".param light_vout={light_pick(1, 2, 3)}" in text
    assert ".ic v(vout)={light_vout} v(xdut.xamp.v1)={light_xamp_v1}" in text
    assert ".nodeset v(xdut.xdiv.tap16)={light_xdiv_tap16}" in text


def test_trim_states_need_their_own_temperature_and_supply():
    warm = {supply: settle.parse(run_log(3.3, 27, 1.0 + index)) for index, supply in enumerate((3.0, 3.3, 3.6))}
    cold = family_runs((-40, -40, -40), offset=10)
    hot = family_runs((125, 125, 125), offset=20)
    settle.render_trim(warm, cold, hot)
    with pytest.raises(settle.SettleError):
        settle.render_trim(warm, hot, cold)
    wrong_supply = {supply: settle.parse(run_log(supply, 27, 1.0)) for supply in (3.0, 3.3, 3.6)}
    with pytest.raises(settle.SettleError):
        settle.render_trim(wrong_supply, cold, hot)


@pytest.mark.parametrize("supply, temperature, shift, miller, expected", [
    (3.0, 27, 0.0, 0.0, 1.0), (3.6, 27, 0.0, 0.0, 3.0), (3.0, -40, 0.0, 0.0, 11.0), (3.6, 125, 0.0, 0.0, 23.0),
    (3.3, 125, 0.5, 0.0, 22.0), (3.3, -40, -0.25, 0.0, 12.0), (3.3, 125, 0.0, 0.03, 22.0), (3.0, 27, 0.1, -0.02, 1.0)])
def test_ngspice_picks_and_moves_the_trim_state(tmp_path, supply, temperature, shift, miller, expected):
    warm = {corner: settle.parse(run_log(3.3, 27, 1.0 + index)) for index, corner in enumerate((3.0, 3.3, 3.6))}
    text = settle.render_trim(warm, family_runs((-40, -40, -40), offset=10), family_runs((125, 125, 125), offset=20))
    (tmp_path / "trim.spice").write_text(text.replace("xdut.xamp.v1", "b").replace("xdut.xdiv.tap16", "c"))
    (tmp_path / "deck.sp").write_text(
        f"pick\n.param vdd=3.3\n.include trim.spice\n"
        "r1 vout 0 1k\nc1 vout 0 1p\nr2 b 0 1k\nc2 b 0 1p\nr3 c 0 1k\nc3 c 0 1p\n"
        f".control\nalterparam trim_supply={supply}\nalterparam trim_temp={temperature}\n"
        f"alterparam trim_shift={shift}\nalterparam trim_miller_shift={miller}\n"
        "reset\ntran 1p 2p\nprint v(vout)[0] v(b)[0]\nset average = \"$&trim_v1_average\"\necho \"average = $average\"\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    values = dict(line.split(" = ") for line in done.stdout.splitlines() if line.startswith("v("))
    assert "v(vout)[0]" in values, done.stdout + done.stderr
    # VOUT moves by the whole output shift, the amplifier's V1 by the Miller shift alone
    assert float(values["v(vout)[0]"]) == pytest.approx(expected + shift, abs=1e-6)
    assert float(values["v(b)[0]"]) == pytest.approx(expected + 1 + miller, abs=1e-6)
    # the period average of V1 comes from the same state, unmoved
    averages = [line.split(" = ")[1] for line in done.stdout.splitlines() if line.startswith("average = ")]
    assert averages and float(averages[-1]) == pytest.approx(expected + 0.5, abs=1e-6)
