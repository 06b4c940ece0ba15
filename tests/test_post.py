import math

import numpy as np
import pytest

from measure import post, waveform

PERIOD = post.PERIOD
STEP = 12e-6


def first_order(tau=1e-6):
    return lambda t: 1 - np.exp(-t / tau)


def second_order(damping, natural):
    decay = damping * natural
    ringing = natural * math.sqrt(1 - damping ** 2)
    return lambda t: 1 - np.exp(-decay * t) * (np.cos(ringing * t) + decay / ringing * np.sin(ringing * t))


def regulate_vectors(level=9.0, supply_ua=100.0, pass_ua=60.0, stop=28e-6, points=200, response=first_order(),
                     vref_after=1.21):
    time = np.linspace(0, stop, int(stop / PERIOD) * points + 1)
    phase = (time / PERIOD) % 1.0
    vout = level + 0.03 * (0.5 - phase)
    vout += level * (vref_after / 1.2 - 1) * response(np.maximum(time - STEP, 0.0)) * (time >= STEP)
    return {
        "time": time,
        "v(vout)": vout,
        "v(vsupply)": np.full_like(time, 3.3),
        "i(idd)": np.full_like(time, supply_ua * 1e-6),
        "iload": vout / 900e3,
        "i(ipass)": np.full_like(time, pass_ua * 1e-6),
        "i(irev)": np.zeros_like(time),
        "vdd_level": np.full_like(time, 3.3),
        "hold": np.zeros_like(time),
        "preset": np.zeros_like(time),
        "step_time": np.full_like(time, STEP),
        "vref_before": np.full_like(time, 1.2),
        "vref_after": np.full_like(time, vref_after),
    }


def figures(capsys):
    lines = capsys.readouterr().out.splitlines()
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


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
    # 9 V at 10 uA against 3.3 V at 100 uA
    assert values["efficiency_pct"] == pytest.approx(100 * 90 / 330, rel=1e-3)
    assert abs(values["drift_mv"]) < 0.1
    assert values["restarts"] == 0


def test_regulate_drift_and_restart(capsys):
    vectors = regulate_vectors()
    time = vectors["time"]
    # 1 mV/us upwards in the last 10 us: 8 mV between the first and last 2 us
    vectors["v(vout)"] = vectors["v(vout)"] + 1e3 * np.clip(time - 2e-6, 0, None)
    vectors["preset"] = np.where((time > 1e-6) & (time < 1.5e-6), 3.3, 0.0)
    post.regulate(vectors)
    values = figures(capsys)
    assert values["drift_mv"] == pytest.approx(8.0, rel=0.01)
    assert values["restarts"] == 1


def test_regulate_without_hold_vector_fails():
    vectors = regulate_vectors()
    del vectors["hold"]
    with pytest.raises(post.PostError):
        post.regulate(vectors)


def test_regulate_refuses_negative_supply_power():
    vectors = regulate_vectors(supply_ua=-100.0)
    with pytest.raises(post.PostError):
        post.regulate(vectors)


def startup_vectors(tau, stop=50e-6, enable=2e-6):
    time = np.linspace(0, stop, int(stop / PERIOD) * 20 + 1)
    rise = np.clip(time - enable, 0, None)
    vout = np.where(time < enable, 0.0, 9.0 * (1 - np.exp(-rise / tau)))
    return {"time": time, "v(vout)": vout, "v(en)": np.where(time < enable, 0.0, 3.3),
            "vdd_level": np.full_like(time, 3.3)}


def test_startup_drift_shows_an_unsettled_end(capsys):
    post.startup(startup_vectors(3e-6))
    settled = figures(capsys)
    assert abs(settled["drift_mv"]) < 0.05
    assert settled["settle_us"] == pytest.approx(3 * np.log(100), rel=0.02)
    # a 12 us time constant is still rising by a few mV in the last 10 us
    post.startup(startup_vectors(12e-6, stop=80e-6))
    slow = figures(capsys)
    def mean(low, high):
        return 9.0 - 9.0 * 12 / (high - low) * (np.exp(-(low - 2) / 12) - np.exp(-(high - 2) / 12))
    expected = 1e3 * (mean(75, 80) - mean(70, 75))
    assert slow["drift_mv"] == pytest.approx(expected, rel=0.05)
    assert slow["drift_mv"] > 0


def restart_vectors(response, first=1e-6, fall=3e-6, rise=8e-6, stop=40e-6, low=8.8):
    """EN rises at first, falls at fall and returns at rise; VOUT sags linearly to low meanwhile."""
    time = np.linspace(0, stop, int(stop / PERIOD) * 20 + 1)
    sag = 9.0 - (9.0 - low) * np.clip((time - fall) / (rise - fall), 0, 1)
    recovery = low + (9.0 - low) * response(np.clip(time - rise, 0, None))
    vout = np.where(time < rise, sag, recovery)
    enabled = (time >= first) & ((time < fall) | (time >= rise))
    return {"time": time, "v(vout)": vout, "v(en)": np.where(enabled, 3.3, 0.0),
            "vdd_level": np.full_like(time, 3.3)}


def test_restart_is_timed_from_the_return_of_en(capsys):
    post.restart(restart_vectors(first_order(2e-6)))
    found = figures(capsys)
    assert found["vout_enable_v"] == pytest.approx(8.8, abs=1e-3)
    assert found["settle_us"] == pytest.approx(2 * np.log(0.2 / 0.09), rel=0.03)
    assert found["overshoot_pct"] < 1e-3
    assert abs(found["drift_mv"]) < 0.05


def test_restart_overshoot_of_a_known_response(capsys):
    damping = 0.5
    post.restart(restart_vectors(second_order(damping, 2 * math.pi * 200e3)))
    peak = 0.2 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
    assert figures(capsys)["overshoot_pct"] == pytest.approx(100 * peak / 9.0, rel=0.03)


def test_restart_without_en_falling_fails():
    vectors = restart_vectors(first_order(), fall=50e-6, rise=60e-6)
    with pytest.raises(waveform.MeasureError):
        post.restart(vectors)


def test_restart_without_en_vector_fails():
    vectors = restart_vectors(first_order())
    del vectors["v(en)"]
    with pytest.raises(post.PostError):
        post.restart(vectors)


def loadstep_vectors(light_slope=0.0):
    time = np.linspace(0, 46e-6, 46 * 200 + 1)
    vout = np.full_like(time, 9.0) + light_slope * time
    dip = (time > 6e-6) & (time < 26e-6)
    vout = np.where(dip, 9.0 - 0.2 * np.exp(-(time - 6e-6) / 2e-6) * np.cos((time - 6e-6) / 2e-6), vout)
    vout = np.where(time >= 26e-6, 9.0 + 0.2 * np.exp(-(time - 26e-6) / 2e-6) * np.cos((time - 26e-6) / 2e-6), vout)
    zero = np.zeros_like(time)
    return {"time": time, "v(vout)": vout, "step_up": zero + 6e-6, "step_down": zero + 26e-6,
            "vdd_level": zero + 3.3, "hold": zero, "preset": zero}


def test_loadstep_light_drift_before_the_step(capsys):
    post.loadstep(loadstep_vectors())
    flat = figures(capsys)
    assert abs(flat["light_drift_mv"]) < 0.01
    assert flat["restarts"] == 0
    # 1 mV/us falling at light load: 4 mV between the first and last 2 us of the 6 us before the step
    post.loadstep(loadstep_vectors(light_slope=-1e3))
    falling = figures(capsys)
    assert falling["light_drift_mv"] == pytest.approx(-4.0, rel=0.01)
    # and rising, so a swapped sign fails
    post.loadstep(loadstep_vectors(light_slope=2e3))
    rising = figures(capsys)
    assert rising["light_drift_mv"] == pytest.approx(8.0, rel=0.01)


def test_regulate_measures_before_the_vref_step(capsys):
    post.regulate(regulate_vectors(vref_after=1.5))
    values = figures(capsys)
    assert values["vout_v"] == pytest.approx(9.0, abs=1e-3)
    assert values["drift_mv"] == pytest.approx(0.0, abs=0.1)


def test_regulate_drift_has_its_sign(capsys):
    vectors = regulate_vectors()
    vectors["v(vout)"] = vectors["v(vout)"] - 1e3 * vectors["time"] * (vectors["time"] < STEP)
    post.regulate(vectors)
    # 1 mV/us over the 8 us between the centres of the first and last 2 us of the window
    assert figures(capsys)["drift_mv"] == pytest.approx(-8.0, rel=0.02)


def expected_settle(response, band):
    time = np.linspace(0, 16e-6, 160001)
    return time[np.nonzero(np.abs(response(time) - 1) > band)[0][-1]]


@pytest.mark.parametrize("vref_after", [1.21, 1.19])
def test_vref_step_overshoot_and_settling(capsys, vref_after):
    response = second_order(0.5, 2 * math.pi * 150e3)
    post.vref_step(regulate_vectors(response=response, vref_after=vref_after))
    values = figures(capsys)
    assert values["step_mv"] == pytest.approx(9000 * (vref_after / 1.2 - 1), rel=1e-3)
    assert values["step_overshoot_pct"] == pytest.approx(100 * math.exp(-math.pi * 0.5 / math.sqrt(0.75)), abs=0.5)
    assert values["step_settle_us"] == pytest.approx(1e6 * expected_settle(response, post.STEP_BAND), abs=0.15)
    assert values["step_error_mv"] == pytest.approx(0.0, abs=0.2)


def test_vref_step_without_overshoot(capsys):
    post.vref_step(regulate_vectors(response=first_order(2e-6)))
    values = figures(capsys)
    assert values["step_overshoot_pct"] == pytest.approx(0.0, abs=0.1)
    assert values["step_settle_us"] == pytest.approx(2 * math.log(1 / post.STEP_BAND), abs=0.1)


def test_vref_step_on_a_drifting_output(capsys):
    # the output is still falling by 10 mV with a 5 us time constant at the step
    vectors = regulate_vectors()
    time = vectors["time"]
    vectors["v(vout)"] = vectors["v(vout)"] + 0.01 * np.exp(-(time - STEP) / 5e-6) * (time < STEP) \
        + 0.01 * (np.exp(-(time - STEP) / 5e-6) - 1) * (time >= STEP)
    post.vref_step(vectors)
    values = figures(capsys)
    # means of the decay over the 2 us before the step and the last 1 us of the run
    before = 9.0 + 0.01 * 2.5 * (math.exp(0.4) - 1)
    final = 9.075 + 0.01 * (5 * (math.exp(-3.0) - math.exp(-3.2)) - 1)
    assert values["step_mv"] == pytest.approx(1e3 * (final - before), rel=0.01)
    assert values["step_error_mv"] == pytest.approx(1e3 * (final - before * 1.21 / 1.2), rel=0.01)
    # the drift carries the output past its end level after the rise
    after = np.linspace(0, 16e-6, 16001)
    peak = np.max(9.075 - 0.075 * np.exp(-after / 1e-6) + 0.01 * (np.exp(-after / 5e-6) - 1))
    assert values["step_overshoot_pct"] == pytest.approx(100 * (peak - final) / (final - before), abs=0.3)


def test_vref_step_not_followed_fails_its_own_figure(capsys):
    post.vref_step(regulate_vectors(response=lambda t: 0.1 * (1 - np.exp(-t / 1e-6))))
    values = figures(capsys)
    assert values["step_settled"] == 0
    assert values["step_mv"] == pytest.approx(0.1 * 9000 * (1.21 / 1.2 - 1), rel=0.02)
    assert "step_settle_us" not in values


def test_vref_step_still_ringing_at_the_end_fails_its_own_figure(capsys):
    # damping 0.01 at 150 kHz: the output still swings by nearly the whole step at the end of the run
    post.vref_step(regulate_vectors(response=second_order(0.01, 2 * math.pi * 150e3)))
    values = figures(capsys)
    assert values["step_settled"] == 0
    assert "step_overshoot_pct" not in values


def test_regulate_prints_the_output_when_the_step_fails(capsys):
    vectors = regulate_vectors(level=8.4, response=lambda t: 0 * t)
    post.regulate(vectors)
    values = figures(capsys)
    assert values["vout_v"] == pytest.approx(8.4, abs=1e-3)
    assert values["ripple_mv"] == pytest.approx(30.0, rel=0.02)
    assert values["step_settled"] == 0


def test_vref_step_settled_when_followed(capsys):
    post.vref_step(regulate_vectors())
    assert figures(capsys)["step_settled"] == 1


def test_vref_step_needs_its_markers():
    vectors = regulate_vectors()
    del vectors["vref_after"]
    with pytest.raises(post.PostError, match="vref_after"):
        post.vref_step(vectors)


def electrode_recovery_vectors(dip=0.33, tau=1e-6, damping=1.0):
    """The output steps down by dip at 4 us and recovers to 9 V, then SEL falls at 12 us."""
    time = np.linspace(0, 13e-6, 13 * 200 + 1)
    after = np.maximum(time - 4e-6, 0)
    if damping < 1:
        shape = np.exp(-after / tau) * np.cos(after / tau * math.sqrt(1 - damping ** 2) / damping)
    else:
        shape = np.exp(-after / tau)
    vout = 9.0 - dip * shape * (time > 4e-6)
    return time, vout


def test_electrode_recovery_of_a_known_dip(capsys):
    time, vout = electrode_recovery_vectors()
    post.electrode_recovery(time, vout, 4e-6, 12e-6)
    values = figures(capsys)
    # the first period's mean of the decay
    assert values["dip_mv"] == pytest.approx(330 * (1 - math.exp(-0.1)) / 0.1, rel=0.03)
    assert values["rebound_pct"] == pytest.approx(0.0, abs=0.05)
    assert values["end_offset_mv"] == pytest.approx(0.0, abs=0.2)
    # 330 mV falling with 1 us to 9 mV: ln(330/9) us, within a period
    assert values["recovery_us"] == pytest.approx(math.log(330 / 9), abs=0.1)


def test_electrode_recovery_rebound_has_its_sign(capsys):
    time, vout = electrode_recovery_vectors(damping=0.5)
    post.electrode_recovery(time, vout, 4e-6, 12e-6)
    values = figures(capsys)
    after = np.linspace(0, 8e-6, 80001)
    swing = -np.exp(-after / 1e-6) * np.cos(after / 1e-6 * math.sqrt(0.75) / 0.5)
    lowest = 330 * (1 - math.exp(-0.1)) / 0.1
    assert values["rebound_pct"] == pytest.approx(100 * 330 * np.max(swing) / lowest, abs=1.0)
    assert values["rebound_pct"] > 1


def test_electrode_slow_tail_shows_as_end_offset(capsys):
    # 330 mV with 4 us still leaves 44 mV at 12 us, and the last microsecond's mean below 9 V
    time, vout = electrode_recovery_vectors(tau=4e-6)
    post.electrode_recovery(time, vout, 4e-6, 12e-6)
    values = figures(capsys)
    end = 4 * (math.exp(-1.75) - math.exp(-2.0))
    assert values["end_offset_mv"] == pytest.approx(-330 * end, rel=0.02)
    assert values["end_offset_mv"] < 0


def test_electrode_recovery_needs_a_dip():
    time, vout = electrode_recovery_vectors(dip=-0.1)
    with pytest.raises(post.PostError, match="dip"):
        post.electrode_recovery(time, vout, 4e-6, 12e-6)
