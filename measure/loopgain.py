import math
import os
import re
import sys

import numpy as np

from measure import post, rawfile, states, waveform

BENCH = "ea_loop"
RUNS = (("ea_loop", ""), ("ea_loop_boost", "_boost"))   # waveform file and figure suffix
INJECTION_FLOOR = 0.2e-3    # V at a tone, below which the tone is taken as absent


class LoopGainError(ValueError):
    pass


def tone_frequencies(vectors):
    names = sorted(name for name in vectors if re.fullmatch(r"tone\d+_hz", name))
    if len(names) < 2:
        raise LoopGainError("fewer than two tone_N_hz vectors in the waveform file")
    frequencies = np.array(sorted(post.marker(vectors, name) for name in names))
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise LoopGainError(f"tone frequencies must be positive and distinct: {frequencies}")
    return frequencies


def base_frequency(frequencies):
    """Largest frequency of which every tone is a whole multiple, checked against overlap."""
    millihertz = [round(frequency * 1e3) for frequency in frequencies]
    if any(abs(frequency * 1e3 - whole) > 1e-3 * whole for frequency, whole in zip(frequencies, millihertz)):
        raise LoopGainError("tone frequencies are not whole millihertz")
    base = math.gcd(*millihertz)
    multiples = [whole // base for whole in millihertz]
    for index, multiple in enumerate(multiples):
        lower = multiples[:index]
        if any(multiple % other == 0 for other in lower):
            raise LoopGainError(f"tone {frequencies[index]:g} Hz is a harmonic of a lower tone")
        if any(multiple == first + second for first in lower for second in lower if first <= second):
            raise LoopGainError(f"tone {frequencies[index]:g} Hz is the sum of two lower tones")
    return base * 1e-3


def window_samples(time, values, start, stop):
    """The simulator's own points inside the window, with both ends interpolated, and trapezoid weights."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = [np.interp(grid, time, value) for value in values]
    steps = np.diff(grid)
    weights = np.zeros_like(grid)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    return grid, samples, weights


def tone_components(grid, value, weights, frequencies):
    """Complex amplitude of each tone after the straight-line trend is removed; also the trend's slope.

    The line is fitted together with the tones. A line fitted alone takes up part of every tone over
    a window of one base period, and moves the phase at the crossing by several degrees.
    """
    middle = (grid[0] + grid[-1]) / 2
    span = grid[-1] - grid[0]
    columns = [np.ones_like(grid), (grid - middle) / span]
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * grid
        columns += [np.cos(phase), np.sin(phase)]
    basis = np.array(columns).T
    root = np.sqrt(weights)
    solution, *_ = np.linalg.lstsq(basis * root[:, None], value * root, rcond=None)
    slope = solution[1] / span
    residual = value - solution[0] - solution[1] * (grid - middle) / span
    components = np.array([2 / span * np.sum(weights * residual * np.exp(-2j * np.pi * frequency * grid))
                           for frequency in frequencies])
    return components, slope


def falling_crossing(frequencies, gain):
    """Crossover frequency and phase in degrees, interpolated on log f between the tones around it."""
    magnitude = np.log(np.abs(gain))
    phase = np.unwrap(np.angle(gain))
    logf = np.log(frequencies)
    crossings = [index for index in range(len(gain) - 1) if magnitude[index] >= 0 > magnitude[index + 1]]
    if not crossings:
        listed = ", ".join(f"{f / 1e3:.4g} kHz {20 * m / np.log(10):+.1f} dB" for f, m in zip(frequencies, magnitude))
        raise LoopGainError(f"no falling 0 dB crossing of T between the tones ({listed})")
    index = crossings[0]
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    crossover = math.exp(logf[index] + share * (logf[index + 1] - logf[index]))
    angle = phase[index] + share * (phase[index + 1] - phase[index])
    return crossover, math.degrees(angle), len(crossings)


def gain_margin(frequencies, gain):
    """Margin in dB where the phase first falls through -180 deg, interpolated on log f, and that frequency.

    When the phase stays above -180 deg up to the highest tone, the margin is read at the highest
    tone and the frequency is None, so the figure is a lower bound.
    """
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * math.ceil(phase[0] / 360)
    logf = np.log(frequencies)
    for index in range(len(gain) - 1):
        if phase[index] > -180 >= phase[index + 1]:
            share = (phase[index] + 180) / (phase[index] - phase[index + 1])
            frequency = math.exp(logf[index] + share * (logf[index + 1] - logf[index]))
            return -(magnitude[index] + share * (magnitude[index + 1] - magnitude[index])), frequency
    return -magnitude[-1], None


def loop_gain(vectors, suffix=""):
    time, divider, amplifier, vout = post.need(vectors, "time", "vdiv", "vamp", "vout")
    if np.any(np.diff(time) < 0):
        raise LoopGainError("time is not monotonic")
    frequencies = tone_frequencies(vectors)
    base = base_frequency(frequencies)
    slow = post.marker(vectors, "slow_tau")
    settle_from = post.marker(vectors, "settle_from")
    settle_count = post.marker(vectors, "settle_count")
    tones_off = post.marker(vectors, "tones_off")
    if slow <= 0:
        raise LoopGainError("slow_tau must be positive")
    if settle_count <= 0:
        raise LoopGainError("settle_count must be positive")

    # whole base periods ending where the tones stop
    if tones_off > time[-1] + 1e-12:
        raise LoopGainError(f"the run ends at {time[-1] * 1e6:.3f} us, before the tones stop at {tones_off * 1e6:.3f} us")
    earliest = settle_from + settle_count * slow
    stop = tones_off
    periods = math.floor((stop - earliest) * base * (1 + 1e-9))
    if periods < 1:
        raise LoopGainError(f"window too short: one base period of {1e6 / base:.3f} us does not fit between "
                            f"{earliest * 1e6:.3f} us ({settle_count:g} slowest time constants after the start at "
                            f"{settle_from * 1e6:.3f} us) and {stop * 1e6:.3f} us")
    start = stop - periods / base

    grid, (div_window, amp_window, vout_window), weights = window_samples(time, (divider, amplifier, vout), start, stop)
    div_tones, _ = tone_components(grid, div_window, weights, frequencies)
    amp_tones, _ = tone_components(grid, amp_window, weights, frequencies)
    _, vout_slope = tone_components(grid, vout_window, weights, frequencies)
    injected = np.abs(amp_tones - div_tones)
    absent = frequencies[injected < INJECTION_FLOOR]
    if absent.size:
        raise LoopGainError(f"no injected tone at {', '.join(f'{f / 1e3:.4g}' for f in absent)} kHz")

    # the amplifier's gate sees v(div) + v(inj) and the loop returns v(div) = -T v(amp)
    gain = -div_tones / amp_tones
    crossover, angle, count = falling_crossing(frequencies, gain)
    margin = (180 + angle + 180) % 360 - 180

    margin_db, phase_crossing = gain_margin(frequencies, gain)

    print(f"window {start * 1e6:.3f} to {stop * 1e6:.3f} us, {periods} base period(s) of {1e6 / base:.3f} us")
    for frequency, value, injection in zip(frequencies, gain, injected):
        print(f"tone {frequency / 1e3:8.3f} kHz  |T| {20 * np.log10(abs(value)):+7.2f} dB  "
              f"phase {np.degrees(np.angle(value)):+8.2f} deg  injected {injection * 1e3:.3f} mV")
    if count > 1:
        print(f"note: {count} falling crossings, the lowest is taken")
    if phase_crossing is None:
        print(f"note: the phase stays above -180 deg up to {frequencies[-1] / 1e3:.4g} kHz, "
              f"so gain_margin{suffix}_db is read at that tone and is a lower bound")
    post.figure(f"pm{suffix}_deg", margin)
    post.figure(f"crossover{suffix}_khz", crossover / 1e3)
    post.figure(f"drift{suffix}_mv", 1e3 * vout_slope * (stop - start))
    post.figure(f"gain_margin{suffix}_db", margin_db)
    if phase_crossing is not None:
        post.figure(f"phase_crossing{suffix}_khz", phase_crossing / 1e3)


def main(arguments):
    if arguments:
        print("usage: python3 -m measure.loopgain", file=sys.stderr)
        return 2

    # both runs start from the settled state that the deck echoed, which must come from these netlists
    try:
        states.check_run(os.environ.get("SIGNOFF_DIR", "."))
    except states.StateError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # each run is read and printed before the other is judged
    status = 0
    for name, suffix in RUNS:
        try:
            loop_gain(post.load(name), suffix)
        except (OSError, rawfile.RawError, post.PostError, waveform.MeasureError, LoopGainError) as error:
            print(f"{name}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
