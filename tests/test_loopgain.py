import math

import numpy as np
import pytest

from measure import loopgain, post

BASE = 20e3
MULTIPLES = (3, 5, 7, 11, 13)
UPPER_MULTIPLES = (3, 5, 7, 11, 13, 17, 23, 31, 41, 59)   # as ea_loop, up to 1.18 MHz here
UPPER_AMPLITUDES = (4e-3, 3e-3, 3e-3, 2e-3, 2e-3, 2e-3, 2e-3, 2e-3, 2e-3, 2e-3)
SLOW_TAU = 1e-6
TONES_OFF = 5 * SLOW_TAU + 1 / BASE


def integrator_with_pole(crossover, margin):
    """T(f) = fu / (j f (1 + j f / fp)) with its 0 dB crossing at crossover and the given phase margin."""
    pole = crossover / math.tan(math.radians(90 - margin))
    unity = crossover * math.hypot(1, crossover / pole)
    return lambda f: unity / (1j * f * (1 + 1j * f / pole))


def time_grid(stop, seed=1):
    # uneven steps of 0.2 to 1.8 ns, as a variable-step simulator leaves them
    steps = np.random.default_rng(seed).uniform(0.2e-9, 1.8e-9, int(stop / 1e-9) + 2000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def sawtooth(time, swing):
    return swing * (0.5 - (time / post.PERIOD) % 1.0)


def three_poles(unity, first, second):
    """T(f) = unity / (j f (1 + j f / first) (1 + j f / second)), whose phase passes -180 deg at sqrt(first second)."""
    return lambda f: unity / (1j * f * (1 + 1j * f / first) * (1 + 1j * f / second))


def loop_vectors(gain, amplitudes=(4e-3, 3e-3, 3e-3, 2e-3, 2e-3), sign=1, drift=0.0, ripple=0.0, multiples=MULTIPLES):
    """Steady-state FB on both sides of the injection for a linear loop, and VOUT."""
    time = time_grid(TONES_OFF)
    frequencies = BASE * np.array(multiples)
    divider = 1.2 + drift * (time - TONES_OFF) * BASE + sawtooth(time, ripple)
    amplifier = divider.copy()
    for frequency, amplitude in zip(frequencies, amplitudes):
        # v(amp) = v(div) + v(inj) and v(div) = -T v(amp)
        injection = sign * amplitude / 1j
        loop = gain(frequency)
        phasor = np.exp(2j * np.pi * frequency * time)
        amplifier += np.real(injection / (1 + loop) * phasor)
        divider += np.real(-loop * injection / (1 + loop) * phasor)
    vout = 9.0 + 7.5 * (divider - 1.2) + sawtooth(time, 4e-3)
    vectors = {"time": time, "v(vdiv)": divider, "v(vamp)": amplifier, "v(vout)": vout}
    constants = {f"tone{index + 1}_hz": frequency for index, frequency in enumerate(frequencies)}
    constants.update(slow_tau=SLOW_TAU, settle_from=0.0, settle_count=5.0, tones_off=TONES_OFF)
    for name, value in constants.items():
        vectors[name] = np.full_like(time, value)
    return vectors


def figures(capsys):
    lines = capsys.readouterr().out.splitlines()
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


def measure(capsys, vectors):
    loopgain.loop_gain(vectors)
    return figures(capsys)


@pytest.mark.parametrize("crossover, margin", [(120e3, 65.0), (120e3, 45.0)])
def test_known_phase_margin_and_crossover(capsys, crossover, margin):
    values = measure(capsys, loop_vectors(integrator_with_pole(crossover, margin)))
    assert values["pm_deg"] == pytest.approx(margin, abs=1.5)
    assert values["crossover_khz"] == pytest.approx(crossover / 1e3, rel=0.03)


def test_injection_polarity_does_not_matter(capsys):
    gain = integrator_with_pole(120e3, 60.0)
    forward = measure(capsys, loop_vectors(gain, sign=1))
    reverse = measure(capsys, loop_vectors(gain, sign=-1))
    assert reverse["pm_deg"] == pytest.approx(forward["pm_deg"], abs=1e-6)
    assert reverse["crossover_khz"] == pytest.approx(forward["crossover_khz"], rel=1e-9)


@pytest.mark.parametrize("crossover, margin", [(78e3, 70.0), (180e3, 55.0), (240e3, 50.0)])
def test_crossing_between_other_tones(capsys, crossover, margin):
    values = measure(capsys, loop_vectors(integrator_with_pole(crossover, margin)))
    assert values["pm_deg"] == pytest.approx(margin, abs=2.0)
    assert values["crossover_khz"] == pytest.approx(crossover / 1e3, rel=0.04)


@pytest.mark.parametrize("amplitudes", [(5e-3, 2e-3, 4e-3, 2e-3, 3e-3), (3e-3, 2e-3, 4e-3, 2e-3, 5e-3)])
def test_unequal_tone_amplitudes(capsys, amplitudes):
    values = measure(capsys, loop_vectors(integrator_with_pole(150e3, 60.0), amplitudes=amplitudes))
    assert values["pm_deg"] == pytest.approx(60.0, abs=1.5)
    assert values["crossover_khz"] == pytest.approx(150.0, rel=0.03)


def test_drift_and_ripple_are_removed(capsys):
    # 10 mV of drift at FB over the window and 20 mV of clock ripple
    values = measure(capsys, loop_vectors(integrator_with_pole(120e3, 65.0), drift=10e-3, ripple=20e-3))
    assert values["pm_deg"] == pytest.approx(65.0, abs=1.5)
    assert values["crossover_khz"] == pytest.approx(120.0, rel=0.03)
    assert values["drift_mv"] == pytest.approx(75.0, rel=0.02)


def test_known_gain_margin(capsys):
    # phase -180 deg at 800 kHz, where |T| = 161/(800 sqrt(5) sqrt(1.25)), a margin of 21.9 dB
    gain = three_poles(161e3, 400e3, 1.6e6)
    expected = -20 * math.log10(abs(gain(800e3)))
    values = measure(capsys, loop_vectors(gain, amplitudes=UPPER_AMPLITUDES, multiples=UPPER_MULTIPLES))
    assert expected == pytest.approx(21.9, abs=0.1)
    assert values["gain_margin_db"] == pytest.approx(expected, abs=1.0)
    assert values["phase_crossing_khz"] == pytest.approx(800.0, rel=0.05)


def test_gain_margin_at_the_highest_tone(capsys):
    # one pole: the phase never reaches -180 deg, so the margin is read at 1.18 MHz
    gain = integrator_with_pole(120e3, 60.0)
    vectors = loop_vectors(gain, amplitudes=UPPER_AMPLITUDES, multiples=UPPER_MULTIPLES)
    loopgain.loop_gain(vectors, "_boost")
    output = capsys.readouterr().out
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}
    assert "lower bound" in output
    assert "phase_crossing_boost_khz" not in values
    assert values["gain_margin_boost_db"] == pytest.approx(-20 * math.log10(abs(gain(59 * BASE))), abs=0.3)
    assert values["pm_boost_deg"] == pytest.approx(60.0, abs=1.5)


def test_gain_margin_of_an_unstable_loop_is_negative(capsys):
    # sixteen times the gain of the stable case puts the -180 deg point 2.2 dB above 0 dB
    gain = three_poles(16 * 161e3, 400e3, 1.6e6)
    margin, frequency = loopgain.gain_margin(BASE * np.array(UPPER_MULTIPLES), gain(BASE * np.array(UPPER_MULTIPLES)))
    assert margin == pytest.approx(-20 * math.log10(abs(gain(800e3))), abs=1.0)
    assert margin == pytest.approx(-2.2, abs=1.0)
    assert frequency == pytest.approx(800e3, rel=0.05)


def test_swapped_fb_sides_fail():
    vectors = loop_vectors(integrator_with_pole(120e3, 65.0))
    vectors["v(vdiv)"], vectors["v(vamp)"] = vectors["v(vamp)"], vectors["v(vdiv)"]
    with pytest.raises(loopgain.LoopGainError, match="no falling"):
        loopgain.loop_gain(vectors)


@pytest.mark.parametrize("crossover", [20e3, 1e6])
def test_crossing_outside_the_tones_fails(crossover):
    with pytest.raises(loopgain.LoopGainError, match="no falling"):
        loopgain.loop_gain(loop_vectors(integrator_with_pole(crossover, 60.0)))


def test_missing_vector_fails():
    vectors = loop_vectors(integrator_with_pole(120e3, 65.0))
    del vectors["v(vamp)"]
    with pytest.raises(post.PostError, match="vamp"):
        loopgain.loop_gain(vectors)


def test_window_too_short_fails():
    vectors = loop_vectors(integrator_with_pole(120e3, 65.0))
    vectors["slow_tau"][:] = 2 * SLOW_TAU
    with pytest.raises(loopgain.LoopGainError, match="too short"):
        loopgain.loop_gain(vectors)


def test_window_counts_the_settling_from_the_start():
    # a start from EN moves the settling, and with it the window's earliest start, to the origin
    vectors = loop_vectors(integrator_with_pole(120e3, 65.0))
    vectors["settle_from"][:] = 1e-6
    with pytest.raises(loopgain.LoopGainError, match="too short"):
        loopgain.loop_gain(vectors)


def test_missing_settle_count_fails():
    vectors = loop_vectors(integrator_with_pole(120e3, 65.0))
    del vectors["settle_count"]
    with pytest.raises(post.PostError, match="settle_count"):
        loopgain.loop_gain(vectors)


def test_run_ending_before_the_tones_stop_fails():
    vectors = loop_vectors(integrator_with_pole(120e3, 65.0))
    vectors["tones_off"][:] = TONES_OFF + 1e-6
    with pytest.raises(loopgain.LoopGainError, match="before the tones stop"):
        loopgain.loop_gain(vectors)


def test_octave_tones_fail():
    vectors = loop_vectors(integrator_with_pole(120e3, 65.0))
    vectors["tone2_hz"][:] = 2 * vectors["tone1_hz"][0]
    with pytest.raises(loopgain.LoopGainError, match="harmonic"):
        loopgain.loop_gain(vectors)


def test_absent_tone_fails():
    vectors = loop_vectors(integrator_with_pole(120e3, 65.0))
    vectors["tone5_hz"][:] = 17 * BASE
    with pytest.raises(loopgain.LoopGainError, match="no injected tone"):
        loopgain.loop_gain(vectors)


def write_raw(path, vectors):
    names = list(vectors)
    table = np.array([vectors[name] for name in names]).T
    header = ["Title: case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + table.astype("<f8").tobytes())


def write_start(folder, state="settled state 0 of tests/cases/settled_start.spice, origin 8.2e-05 s"):
    (folder / "run.log").write_text(f"{state}\n")
    (folder / "cells.spice").write_text(".subckt pump_core a b\nr1 a b 1k\n.ends\n")


def write_runs(folder, gain, boosted):
    write_start(folder)
    write_raw(folder / "ea_loop.raw", loop_vectors(gain, amplitudes=UPPER_AMPLITUDES, multiples=UPPER_MULTIPLES))
    write_raw(folder / "ea_loop_boost.raw", loop_vectors(boosted, amplitudes=UPPER_AMPLITUDES, multiples=UPPER_MULTIPLES))


def test_main_reads_both_runs(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path, three_poles(161e3, 400e3, 1.6e6), integrator_with_pole(240e3, 50.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loopgain.main([]) == 0
    values = figures(capsys)
    assert values["gain_margin_db"] == pytest.approx(21.9, abs=1.0)
    assert values["pm_boost_deg"] == pytest.approx(50.0, abs=2.0)
    assert values["crossover_boost_khz"] == pytest.approx(240.0, rel=0.04)
    assert "pm_deg" in values and "gain_margin_boost_db" in values


def test_main_prints_the_first_run_when_the_boosted_one_fails(tmp_path, monkeypatch, capsys):
    write_start(tmp_path)
    write_raw(tmp_path / "ea_loop.raw", loop_vectors(integrator_with_pole(120e3, 65.0)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loopgain.main([]) == 1
    captured = capsys.readouterr()
    assert "pm_deg = " in captured.out
    assert "ea_loop_boost.raw" in captured.err


def test_main_fails_on_a_garbled_raw_file(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path, integrator_with_pole(120e3, 65.0), integrator_with_pole(240e3, 50.0))
    (tmp_path / "ea_loop.raw").write_bytes(b"Title: case\nNo. Variables: 3\nVariables:\n\t0\ttime\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loopgain.main([]) == 1
    captured = capsys.readouterr()
    assert "ea_loop:" in captured.err
    assert "pm_boost_deg = " in captured.out


def test_main_fails_without_a_raw_file(tmp_path, monkeypatch, capsys):
    write_start(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loopgain.main([]) == 1
    assert "ea_loop.raw" in capsys.readouterr().err


def test_main_stops_on_a_stale_state(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path, three_poles(161e3, 400e3, 1.6e6), integrator_with_pole(240e3, 50.0))
    states_file = tmp_path / "settled.spice"
    states_file.write_text("* state 1: tt, 3.3 V, 27 C; netlists 0123456789abcdef; tt\n")
    write_start(tmp_path, f"settled state 1 of {states_file}, origin 0 s")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loopgain.main([]) == 1
    captured = capsys.readouterr()
    assert "0123456789abcdef" in captured.err and "make settled" in captured.err
    assert "pm_deg" not in captured.out


def test_main_fails_without_the_start_line(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path, three_poles(161e3, 400e3, 1.6e6), integrator_with_pole(240e3, 50.0))
    (tmp_path / "run.log").write_text("no start here\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loopgain.main([]) == 1
    assert "names no settled state" in capsys.readouterr().err
