import numpy as np
import pytest

from measure import waveform

PERIOD = 100e-9


def sawtooth(start=0.0, stop=2e-6, level=9.0, swing=0.06, points=400):
    time = np.linspace(start, stop, int((stop - start) / PERIOD) * points + 1)
    phase = (time / PERIOD) % 1.0
    return time, level + swing * (0.5 - phase)


def test_period_average_of_sawtooth_is_its_centre():
    time, value = sawtooth()
    centres, averages = waveform.period_average(time, value, PERIOD)
    assert len(averages) == 20
    assert np.allclose(averages, 9.0, atol=2e-4)
    assert centres[0] == pytest.approx(PERIOD / 2)


def test_period_average_of_unequal_halves():
    # 1 V for 30% of each period, 0 V otherwise: the average is 0.3, not 0.5 or 0.6
    time = np.sort(np.concatenate([np.arange(10) * PERIOD + offset
                                   for offset in (0, 0.3 * PERIOD - 1e-12, 0.3 * PERIOD, PERIOD - 1e-12)]))
    value = np.where((time % PERIOD) < 0.3 * PERIOD - 1e-13, 1.0, 0.0)
    _, averages = waveform.period_average(time, value, PERIOD, 0, 9 * PERIOD)
    assert np.allclose(averages, 0.3, atol=1e-3)


def test_ripple_is_peak_to_peak_in_volts():
    time, value = sawtooth(swing=0.06)
    assert waveform.ripple(time, value, PERIOD, 0.5e-6, 1.5e-6) == pytest.approx(0.06, rel=0.06)
    time, value = sawtooth(swing=0.12)
    assert waveform.ripple(time, value, PERIOD, 0.5e-6, 1.5e-6) == pytest.approx(0.12, rel=0.06)


def test_crossing_direction_and_time():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 2.0, 0.0, 2.0])
    assert waveform.crossing(time, value, 1.0, rising=True) == pytest.approx(0.5)
    assert waveform.crossing(time, value, 1.0, rising=False) == pytest.approx(1.5)
    assert waveform.crossing(time, value, 1.0, rising=True, after=1.0) == pytest.approx(2.5)
    with pytest.raises(waveform.MeasureError):
        waveform.crossing(time, value, 5.0)


def exponential(tau, final=9.0, start=2.0, stop=60e-6):
    time = np.linspace(0, stop, 6001)
    return time, final - (final - start) * np.exp(-time / tau)


def test_settle_time_of_exponential():
    # entry into 1% of 9 V from 2 V: tau * ln(7 / 0.09)
    time, value = exponential(5e-6)
    settle = waveform.settle_time(time, value, 0.0, 9.0, 0.01)
    assert settle == pytest.approx(5e-6 * np.log(7 / 0.09), rel=0.01)
    time, value = exponential(10e-6)
    assert waveform.settle_time(time, value, 0.0, 9.0, 0.01) == pytest.approx(10e-6 * np.log(7 / 0.09), rel=0.01)


def test_settle_time_counts_from_start_and_last_entry():
    time = np.linspace(0, 10, 1001)
    value = np.where(time < 4, 0.0, 1.0)
    value = np.where((time > 6) & (time < 7), 1.2, value)   # leaves the band again
    settle = waveform.settle_time(time, value, 1.0, 1.0, 0.01)
    assert settle == pytest.approx(6.0, abs=0.02)


def test_settle_time_fails_when_not_settled():
    time, value = exponential(50e-6)
    with pytest.raises(waveform.MeasureError):
        waveform.settle_time(time, value, 0.0, 9.0, 0.01)


def test_overshoot_sign_and_scale():
    assert waveform.overshoot_pct([8.0, 9.18, 9.0], 9.0) == pytest.approx(2.0)
    assert waveform.overshoot_pct([8.0, 8.9, 9.0], 9.0) == 0.0


def test_step_rebound_on_load_increase():
    # dips 100 mV below, rebounds 20 mV above: 20%
    samples = [9.0, 8.9, 8.95, 9.02, 9.0]
    assert waveform.step_rebound_pct(samples, 9.0, -1) == pytest.approx(20.0)
    # the same shape with a 40 mV rebound reads twice as much
    assert waveform.step_rebound_pct([9.0, 8.9, 9.04, 9.0], 9.0, -1) == pytest.approx(40.0)


def test_step_rebound_respects_sense():
    samples = [9.0, 9.1, 8.98, 9.0]
    assert waveform.step_rebound_pct(samples, 9.0, 1) == pytest.approx(20.0)
    with pytest.raises(waveform.MeasureError):
        waveform.step_rebound_pct([9.0, 9.1, 9.0], 9.0, -1)


def test_garbled_input_fails():
    with pytest.raises(waveform.MeasureError):
        waveform.period_average([0, 1, 2], [0, 1], PERIOD)
    with pytest.raises(waveform.MeasureError):
        waveform.period_average([0, 2, 1], [0, 1, 2], 0.5)
    with pytest.raises(waveform.MeasureError):
        waveform.period_average([0, 1, 2], [0, float("nan"), 2], 0.5)
    with pytest.raises(waveform.MeasureError):
        waveform.period_average([0, 1e-9], [0, 1], PERIOD)


def test_drift_of_a_ramp_and_its_sign():
    # 10 mV/us over a 10 us window: the last 2 us sit 80 mV above the first 2 us
    time = np.linspace(0, 10e-6, 20001)
    rising = 9.0 + 1e4 * time
    assert waveform.drift(time, rising, PERIOD, 0, 10e-6, 2e-6) == pytest.approx(0.08, rel=1e-3)
    falling = 9.0 - 1e4 * time
    assert waveform.drift(time, falling, PERIOD, 0, 10e-6, 2e-6) == pytest.approx(-0.08, rel=1e-3)


def test_drift_ignores_ripple_over_whole_periods():
    time, value = sawtooth(stop=10e-6)
    assert abs(waveform.drift(time, value, PERIOD, 0, 10e-6, 2e-6)) < 1e-4


def test_drift_refuses_spans_that_overlap():
    time, value = sawtooth(stop=10e-6)
    with pytest.raises(waveform.MeasureError):
        waveform.drift(time, value, PERIOD, 0, 10e-6, 6e-6)


def test_asserted_finds_a_short_pulse_only_inside_the_window():
    time = np.linspace(0, 10e-6, 10001)
    pulse = np.where((time > 3e-6) & (time < 3.2e-6), 3.3, 0.0)
    assert waveform.asserted(time, pulse, 1.65, 0, 10e-6)
    assert not waveform.asserted(time, pulse, 1.65, 4e-6, 10e-6)
    assert not waveform.asserted(time, pulse, 3.5, 0, 10e-6)
    with pytest.raises(waveform.MeasureError):
        waveform.asserted(time, pulse, 1.65, 5e-6, 11e-6)
