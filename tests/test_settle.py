import subprocess

import pytest

from measure import settle, states

NODES = ("vout", "xdut.xamp.v1", "xdut.xdiv.tap16")

# kit corner parameters as the kit's corner files set them: vth0 shifts, res_xhigh_po sheet, MIM area
KIT = {"tt": (0, 0, 2000, 2.0), "ss": (0.02, -0.04, 1700, 1.78), "ff": (-0.02, 0.04, 2300, 2.23)}


def run_log(process, supply, temperature, level, drift=0.05, load=10):
    nfet, pfet, sheet, area = KIT[process]
    lines = [f"key {nfet} {pfet} {sheet} {area} {supply} {temperature} 1.2 {load}"]
    lines += [f"vout_late = {level:.5f}", f"drift_mv = {drift}"]
    lines += [f"settled {supply} {temperature} {node} {level + index:.5f}" for index, node in enumerate(NODES)]
    lines.append(f"average {supply} {temperature} xdut.xamp.v1 {level + 0.5:.5f}")
    return "\n".join(lines) + "\n"


def state(corner, process, supply, temperature, level, load=10, digest="0123456789abcdef"):
    found = settle.parse(run_log(process, supply, temperature, level, load=load))
    found.update(corner=corner, digest=digest)
    return found


def locked(load=10):
    return [state("slow_cold", "ss", 3.0, -40, 1.0, load), state("tt", "tt", 3.3, 27, 2.0, load),
            state("fast_hot", "ff", 3.6, 125, 3.0, load)]


def test_parse_reads_state_keys_and_drift():
    found = settle.parse(run_log("ss", 3.0, -40, 1.0, drift=0.25))
    assert found["average"] == pytest.approx(1.5)
    assert found["keys"] == {"nfet": 0.02, "pfet": -0.04, "sheet": 1700, "area": 1.78, "supply": 3.0,
                             "temperature": -40, "reference": 1.2, "load": 10}
    assert found["nodes"] == {"vout": pytest.approx(1.0), "xdut.xamp.v1": pytest.approx(2.0),
                              "xdut.xdiv.tap16": pytest.approx(3.0)}
    assert found["drift"] == 0.25
    assert settle.words(found["keys"]) == "ss, 3 V, -40 C, res low, cap low, VREF 1.2 V, 10 uA"


@pytest.mark.parametrize("drift", [2.5, -2.5])
def test_unsettled_state_is_refused(drift):
    with pytest.raises(settle.SettleError):
        settle.parse(run_log("ff", 3.6, 125, 3.0, drift=drift))


def test_garbled_or_empty_log_fails():
    with pytest.raises(settle.SettleError):
        settle.parse("settled 3.3 27 vout\nError: no such vector\n")
    for old, new in (("drift_mv", "drift"), ("average", "avg"), ("key ", "keys "), ("key 0 ", "key x ")):
        with pytest.raises(settle.SettleError):
            settle.parse(run_log("tt", 3.3, 27, 2.0).replace(old, new))


def test_render_keys_every_state_and_records_its_netlists():
    text = settle.render("settled_start.spice", "settled", "About.", locked())
    assert "* state 2: tt, 3.3 V, 27 C, res typical, cap typical, VREF 1.2 V, 10 uA; netlists 0123456789abcdef" in text
    assert ("settled_key(0.02, -0.04, 1700, 1.78, 3, -40, 1.2, 10) ? 1 : settled_key(0, 0, 2000, 2, 3.3, 27, 1.2, 10) ? 2"
            in text)
    assert ".param settled_vout={settled_state == 1 ? 1 : settled_state == 2 ? 2 : settled_state == 3 ? 3 : 0}" in text
    assert ".ic v(vout)={settled_vout} v(xdut.xamp.v1)={settled_xamp_v1}" in text
    assert ".nodeset v(xdut.xdiv.tap16)={settled_xdiv_tap16}" in text
    assert [(int(number), digest) for number, _, digest in states.STATE.findall(text)] == [
        (1, "0123456789abcdef"), (2, "0123456789abcdef"), (3, "0123456789abcdef")]


def test_render_refuses_two_states_of_one_corner_or_unlike_nodes():
    found = locked()
    with pytest.raises(settle.SettleError):
        settle.render("x", "settled", "About.", found + [state("tt_again", "tt", 3.3, 27, 5.0)])
    found[1]["nodes"].pop("xdut.xamp.v1")
    with pytest.raises(settle.SettleError):
        settle.render("x", "settled", "About.", found)


def corner_deck(process, supply, temperature, load, include, body="", control=""):
    nfet, pfet, sheet, area = KIT[process]
    return (f"pick\n.temp {temperature}\n.param vdd={supply} vref=1.2\n"
            f".param sw_vth0_sky130_fd_pr__nfet_g5v0d10v5={nfet} sw_vth0_sky130_fd_pr__pfet_g5v0d10v5={pfet}\n"
            f".param sw_sky130_fd_pr__res_xhigh_po_rs={sheet} sw_cap_mim_ca={area * 1e-15}\n"
            f"{body}.include {include}\n"
            "r1 vout 0 1k\nc1 vout 0 1p\nr2 b 0 1k\nc2 b 0 1p\nr3 c 0 1k\nc3 c 0 1p\n"
            f".control\n{control}tran 1p 2p\nprint v(vout)[0] v(b)[0]\n.endc\n.end\n")


def ngspice(folder, text):
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    values = dict(line.split(" = ") for line in done.stdout.splitlines() if line.startswith("v("))
    assert "v(vout)[0]" in values, done.stdout + done.stderr
    return done.stdout, float(values["v(vout)[0]"]), float(values["v(b)[0]"])


def flat(text):
    return text.replace("xdut.xamp.v1", "b").replace("xdut.xdiv.tap16", "c")


PICK = ("alterparam settled_temp=$temp\nreset\n"
        'echo "settled state $&settled_state of settled_start.spice, origin $&settled_origin s"\n')


@pytest.mark.parametrize("process, supply, temperature, load, number, expected", [
    ("ss", 3.0, -40, 10, 1, 1.0), ("tt", 3.3, 27, 10, 2, 2.0), ("ff", 3.6, 125, 10, 3, 3.0),
    ("ss", 3.6, -40, 10, 0, 0.0), ("ff", 3.0, 125, 10, 0, 0.0), ("tt", 3.3, -40, 10, 0, 0.0),
    ("ss", 3.0, 125, 10, 0, 0.0), ("tt", 3.3, 27, 1, 0, 0.0), ("tt", 3.0, 27, 10, 0, 0.0)])
def test_ngspice_picks_the_state_of_every_key_and_none_elsewhere(tmp_path, process, supply, temperature, load,
                                                                 number, expected):
    (tmp_path / "settled_start.spice").write_text(flat(settle.render("x", "settled", "About.", locked())))
    deck = corner_deck(process, supply, temperature, load, "settled_start.spice",
                       body=f".param settled_load_ua={load}\n", control=PICK)
    log, vout, v1 = ngspice(tmp_path, deck)
    started = states.starts(log)
    assert started and started[-1][0] == number
    assert vout == pytest.approx(expected, abs=1e-6)
    if number:
        assert v1 == pytest.approx(expected + 1, abs=1e-6)
        assert started[-1][2] == 0
    else:
        # no state: the start is discharged and the bench's sequence waits for EN and the settling
        assert started[-1][2] == pytest.approx(1e-6 * (settle.ENABLE_US + settle.FROM_EN_US))


def trim_states():
    found = [state("tt", "tt", 3.3, 27, 2.0), state("slow_cold_27", "ss", 3.3, 27, 1.0),
             state("fast_hot_27", "ff", 3.3, 27, 3.0), state("slow_cold", "ss", 3.0, -40, 11.0),
             state("tt_cold", "tt", 3.3, -40, 12.0), state("fast_hot_cold", "ff", 3.6, -40, 13.0),
             state("slow_cold_hot", "ss", 3.0, 125, 21.0), state("tt_hot", "tt", 3.3, 125, 22.0),
             state("fast_hot", "ff", 3.6, 125, 23.0)]
    return settle.render("settled_trim.spice", "trim", "About.", found)


@pytest.mark.parametrize("process, supply, temperature, shift, miller, expected", [
    ("ss", 3.3, 27, 0.0, 0.0, 1.0), ("ff", 3.3, 27, 0.0, 0.0, 3.0), ("ss", 3.0, -40, 0.0, 0.0, 11.0),
    ("ff", 3.6, 125, 0.0, 0.0, 23.0), ("tt", 3.3, 125, 0.5, 0.0, 22.0), ("tt", 3.3, -40, -0.25, 0.0, 12.0),
    ("tt", 3.3, 125, 0.0, 0.03, 22.0), ("ss", 3.3, 27, 0.1, -0.02, 1.0), ("ss", 3.6, 125, 0.1, -0.02, None)])
def test_ngspice_picks_and_moves_the_trim_state(tmp_path, process, supply, temperature, shift, miller, expected):
    (tmp_path / "trim.spice").write_text(flat(trim_states()))
    control = (f"alterparam trim_supply={supply}\nalterparam trim_temp={temperature}\n"
               f"alterparam trim_shift={shift}\nalterparam trim_miller_shift={miller}\nreset\n"
               'echo "settled state $&trim_state of settled_trim.spice, origin $&trim_origin s"\n'
               'set average = "$&trim_v1_average"\necho "average = $average"\n')
    log, vout, v1 = ngspice(tmp_path, corner_deck(process, 3.3, 27, 10, "trim.spice", ".param trim_load_ua=10\n", control))
    if expected is None:
        # no held state: a discharged start, not a moved one
        assert states.starts(log)[-1][0] == 0
        assert (vout, v1) == (0.0, 0.0)
        return
    # VOUT moves by the whole output shift, the amplifier's V1 by the Miller shift alone
    assert vout == pytest.approx(expected + shift, abs=1e-6)
    assert v1 == pytest.approx(expected + 1 + miller, abs=1e-6)
    # the period average of V1 comes from the same state, unmoved
    averages = [line.split(" = ")[1] for line in log.splitlines() if line.startswith("average = ")]
    assert averages and float(averages[-1]) == pytest.approx(expected + 0.5, abs=1e-6)


def test_collect_records_the_netlists_and_refuses_two_of_them(tmp_path):
    corners = {"tt": ("tt", 3.3, 27, 2.0, 10), "slow_cold": ("ss", 3.0, -40, 1.0, 10), "fast_hot": ("ff", 3.6, 125, 3.0, 10),
               "tt_light": ("tt", 3.3, 27, 2.0, 1), "slow_cold_light": ("ss", 3.0, -40, 1.0, 1),
               "fast_hot_light": ("ff", 3.6, 125, 3.0, 1), "slow_cold_27": ("ss", 3.3, 27, 1.0, 10),
               "fast_hot_27": ("ff", 3.3, 27, 3.0, 10), "tt_cold": ("tt", 3.3, -40, 12.0, 10),
               "fast_hot_cold": ("ff", 3.6, -40, 13.0, 10), "slow_cold_hot": ("ss", 3.0, 125, 21.0, 10),
               "tt_hot": ("tt", 3.3, 125, 22.0, 10), "tt_low_supply": ("tt", 3.0, 27, 31.0, 10),
               "tt_high_supply": ("tt", 3.6, 27, 32.0, 10)}
    assert sorted(corners) == settle.CORNERS
    cells = "* The cells of bench settle\n.subckt pump_core a b\nr1 a b 1k\n.ends pump_core\n"
    for corner, (process, supply, temperature, level, load) in corners.items():
        folder = tmp_path / "spec" / "settle" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(run_log(process, supply, temperature, level, load=load))
        (folder / "cells.spice").write_text(cells)
    texts = settle.collect(tmp_path)
    assert sorted(texts) == sorted(settle.FILES)
    digest = states.digest_of(cells)
    for text in texts.values():
        assert f"netlists {digest}" in text
    (tmp_path / "spec" / "settle" / "tt_hot" / "cells.spice").write_text(cells.replace("1k", "2k"))
    with pytest.raises(settle.SettleError):
        settle.collect(tmp_path)
