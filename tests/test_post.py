import numpy as np
import pytest

from measure import post

PERIOD = post.PERIOD


def regulate_vectors(level=9.0, supply_ua=100.0, pass_ua=60.0, stop=12e-6, points=200):
    time = np.linspace(0, stop, int(stop / PERIOD) * points + 1)
    phase = (time / PERIOD) % 1.0
    vout = level + 0.03 * (0.5 - phase)
    return {
        "time": time,
        "v(vout)": vout,
        "v(vsupply)": np.full_like(time, 3.3),
        "i(idd)": np.full_like(time, supply_ua * 1e-6),
        "iload": vout / 900e3,
        "i(ipass)": np.full_like(time, pass_ua * 1e-6),
        "i(irev)": np.zeros_like(time),
    }


def figures(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def test_lookup_takes_ngspice_prefixed_names():
    vectors = {"v(vout)": 1, "i(idd)": 2, "en": 3}
    assert post.need(vectors, "vout", "idd", "en") == [1, 2, 3]


def test_missing_vector_fails():
    with pytest.raises(post.PostError):
        post.need({"time": np.zeros(3)}, "time", "vout")


def test_regulate_figures_of_a_known_waveform(capsys):
    post.regulate(regulate_vectors())
    values = figures(capsys)
    assert values["vout_v"] == pytest.approx(9.0, abs=1e-3)
    assert values["ripple_mv"] == pytest.approx(30.0, rel=0.02)
    assert values["supply_ua"] == pytest.approx(100.0, rel=1e-3)
    assert values["vreg_current_ua"] == pytest.approx(60.0, rel=1e-3)
    assert values["vdd_side_current_ua"] == pytest.approx(40.0, rel=1e-3)
    # 9 V at 10 uA against 3.3 V at 100 uA
    assert values["efficiency_pct"] == pytest.approx(100 * 90 / 330, rel=1e-3)


def test_regulate_refuses_negative_supply_power():
    vectors = regulate_vectors(supply_ua=-100.0)
    with pytest.raises(post.PostError):
        post.regulate(vectors)
