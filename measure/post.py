import os
import sys

import numpy as np

from measure import netlist, rawfile, states, stress, waveform

PERIOD = 100e-9
STEP_BAND = 0.05    # settling band of the VREF step, share of the step


class PostError(ValueError):
    pass


def load(bench):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, f"{bench}.raw")
    return rawfile.read_raw(path)


def from_start(vectors):
    """The waveforms from the bench's origin on, once the settled state it started from is shown to
    come from this run's netlists.

    A run with no state of its own settles from EN until its origin, so everything before it is cut
    off and time starts there again, as it does from a state. A stale state raises states.StateError.
    """
    origins = states.check_run(os.environ.get("SIGNOFF_DIR", "."))
    origin = origins[-1]
    if origin <= 0:
        return vectors
    time = vectors["time"]
    if time[-1] <= origin:
        raise PostError(f"the run ends before its origin at {1e6 * origin:g} us")
    first = int(np.searchsorted(time, origin))
    shifted = {name: values[first:] for name, values in vectors.items()}
    shifted["time"] = time[first:] - origin
    return shifted


def lookup(vectors, name):
    """A vector by its name; ngspice writes a let vector of voltage or current type as v(name) or i(name)."""
    for key in (name, f"v({name})", f"i({name})"):
        if key in vectors:
            return vectors[key]
    return None


def need(vectors, *names):
    found = [lookup(vectors, name) for name in names]
    missing = [name for name, values in zip(names, found) if values is None]
    if missing:
        raise PostError(f"vectors missing from the waveform file: {', '.join(missing)}")
    return found


def marker(vectors, name):
    """A time written by the deck as a constant vector."""
    (values,) = need(vectors, name)
    return float(values[0])


def figure(name, value, unit=""):
    print(f"{name} = {value:.6g}")


def restarts(vectors, start, stop):
    """1 when the hold or the preset was asserted between start and stop, else 0."""
    time, hold, preset = need(vectors, "time", "hold", "preset")
    level = marker(vectors, "vdd_level") / 2
    return int(waveform.asserted(time, hold, level, start, stop) or waveform.asserted(time, preset, level, start, stop))


def regulate(vectors):
    time, vout, idd, vsupply = need(vectors, "time", "vout", "idd", "vsupply")
    iload = need(vectors, "iload")[0]
    stop = marker(vectors, "step_time")
    start = stop - 100 * PERIOD
    figure("vout_v", waveform.window_mean(time, vout, PERIOD, start, stop))
    figure("ripple_mv", 1e3 * waveform.ripple(time, vout, PERIOD, stop - 20 * PERIOD, stop))
    supply = waveform.window_mean(time, idd, PERIOD, start, stop)
    figure("supply_ua", 1e6 * supply)
    load_power = waveform.window_mean(time, vout * iload, PERIOD, start, stop)
    supply_power = waveform.window_mean(time, vsupply * idd, PERIOD, start, stop)
    if supply_power <= 0:
        raise PostError("supply power is not positive")
    figure("efficiency_pct", 100 * load_power / supply_power)
    figure("drift_mv", 1e3 * waveform.drift(time, vout, PERIOD, start, stop, 20 * PERIOD))
    figure("restarts", restarts(vectors, time[0], stop))
    vref_step(vectors)


def vref_step(vectors):
    """Overshoot and settling of the period-averaged output after a small step on VREF.

    The output's own end level is the final value, because a corner that starts far from its
    operating point is still drifting at the step. The end's distance from the reference's ratio
    is printed as the error. A step that the output does not follow, or that is not inside its band
    at the end of the run, prints step_settled = 0 and no overshoot or settling time, so the figures
    before it are still judged.
    """
    time, vout = need(vectors, "time", "vout")
    step = marker(vectors, "step_time")
    ratio = marker(vectors, "vref_after") / marker(vectors, "vref_before")
    if step < 20 * PERIOD or time[-1] < step + 40 * PERIOD:
        raise PostError("no room around the VREF step")

    before = waveform.window_mean(time, vout, PERIOD, step - 20 * PERIOD, step)
    predicted = before * ratio
    if predicted == before:
        raise PostError("the VREF markers ask for no step")
    centres, averages = waveform.period_average(time, vout, PERIOD, step, time[-1])
    final = float(np.mean(averages[-10:]))
    size = final - before
    figure("step_mv", 1e3 * size)
    figure("step_error_mv", 1e3 * (final - predicted))
    if size / (predicted - before) < 0.2:
        print(f"note: the output moved {1e3 * size:.3g} mV of the {1e3 * (predicted - before):.3g} mV "
              "that the VREF step asks")
        figure("step_settled", 0)
        return

    band = STEP_BAND * abs(size) / abs(final)
    try:
        settle = waveform.settle_time(centres, averages, step, final, band)
    except waveform.MeasureError as error:
        print(f"note: the VREF step did not settle: {error}")
        figure("step_settled", 0)
        return
    sense = 1 if size > 0 else -1
    figure("step_settled", 1)
    figure("step_overshoot_pct", 100 * max(0.0, float(np.max(sense * (averages - final)))) / abs(size))
    figure("step_settle_us", 1e6 * settle)


def startup(vectors):
    time, vout, enable = need(vectors, "time", "vout", "en")
    vdd = marker(vectors, "vdd_level")
    enabled = waveform.crossing(time, enable, vdd / 2, rising=True)
    from_enable(time, vout, enabled)


def restart(vectors):
    """The start-up figures from EN's return after it was low, with the output still charged."""
    time, vout, enable = need(vectors, "time", "vout", "en")
    vdd = marker(vectors, "vdd_level")
    disabled = waveform.crossing(time, enable, vdd / 2, rising=False)
    enabled = waveform.crossing(time, enable, vdd / 2, rising=True, after=disabled)
    figure("vout_enable_v", float(np.interp(enabled, time, vout)))
    from_enable(time, vout, enabled)


def from_enable(time, vout, enabled):
    centres, averages = waveform.period_average(time, vout, PERIOD, enabled)
    final = float(np.mean(averages[centres > time[-1] - 50 * PERIOD]))
    figure("final_v", final)
    figure("drift_mv", 1e3 * waveform.drift(time, vout, PERIOD, time[-1] - 100 * PERIOD, time[-1], 50 * PERIOD))
    figure("settle_us", 1e6 * waveform.settle_time(centres, averages, enabled, final, 0.01))
    figure("overshoot_pct", waveform.overshoot_pct(averages, final))


def loadstep(vectors):
    time, vout = need(vectors, "time", "vout")
    step_up = marker(vectors, "step_up")
    step_down = marker(vectors, "step_down")
    centres, averages = waveform.period_average(time, vout, PERIOD, step_up, step_down)
    final = float(np.mean(averages[centres > step_down - 50 * PERIOD]))
    before = waveform.window_mean(time, vout, PERIOD, step_up - 50 * PERIOD, step_up)
    figure("vout_light_v", before)
    figure("light_drift_mv", 1e3 * waveform.drift(time, vout, PERIOD, time[0], step_up, 20 * PERIOD))
    figure("heavy_drift_mv", 1e3 * waveform.drift(time, vout, PERIOD, step_down - 100 * PERIOD, step_down, 20 * PERIOD))
    figure("restarts", restarts(vectors, time[0], time[-1]))
    figure("vout_heavy_v", final)
    figure("load_regulation_mv", 1e3 * (final - before))
    figure("dip_mv", 1e3 * (final - float(np.min(averages))))
    figure("overshoot_pct", waveform.step_rebound_pct(averages, final, -1))
    centres, averages = waveform.period_average(time, vout, PERIOD, step_down, time[-1])
    figure("release_overshoot_pct", waveform.step_rebound_pct(averages, before, 1))


def electrode(vectors):
    time, vout, elec, select = need(vectors, "time", "vout", "elec", "sel")
    vdd = marker(vectors, "vdd_level")
    rise = waveform.crossing(time, select, vdd / 2, rising=True)
    target = 0.9 * float(np.interp(rise, time, vout))
    figure("charge_us", 1e6 * (waveform.crossing(time, elec, target, rising=True, after=rise) - rise))
    fall = waveform.crossing(time, select, vdd / 2, rising=False, after=rise)
    electrode_recovery(time, vout, rise, fall)
    figure("restarts", restarts(vectors, time[0], marker(vectors, "en_off")))
    figure("discharge_us", 1e6 * (waveform.crossing(time, elec, 0.5, rising=False, after=fall) - fall))
    if lookup(vectors, "sel_off") is not None:
        # second discharge, with the pump disabled and VOUT decayed
        late = marker(vectors, "sel_off")
        fall = waveform.crossing(time, select, vdd / 2, rising=False, after=late)
        figure("vout_at_off_v", float(np.interp(fall, time, vout)))
        figure("elec_at_off_v", float(np.interp(fall, time, elec)))
        low = elec[time >= fall]
        if np.max(low) < 0.5:
            figure("discharge_off_us", 0.0)
        else:
            figure("discharge_off_us", 1e6 * (waveform.crossing(time, elec, 0.5, rising=False, after=fall) - fall))


def electrode_recovery(time, vout, rise, fall):
    """Output dip when the electrode connects, its rebound and its recovery to 0.1%.

    The dip is taken from the level of the 20 periods before SEL rose, and the rebound and the
    recovery against the mean of the last microsecond before SEL falls again, whose distance from
    the first level is printed too.
    """
    if rise < time[0] + 20 * PERIOD or fall < rise + 30 * PERIOD:
        raise PostError("no room around the electrode's connection")
    before = waveform.window_mean(time, vout, PERIOD, rise - 20 * PERIOD, rise)
    final = waveform.window_mean(time, vout, PERIOD, fall - 10 * PERIOD, fall)
    centres, averages = waveform.period_average(time, vout, PERIOD, rise, fall)
    lowest = int(np.argmin(averages))
    dip = before - float(averages[lowest])
    if dip < 1e-3:
        raise PostError(f"no dip of the output after SEL rose ({1e3 * dip:.3g} mV)")
    figure("dip_mv", 1e3 * dip)
    figure("rebound_pct", 100 * max(0.0, float(np.max(averages[lowest:])) - final) / (final - float(averages[lowest])))
    figure("end_offset_mv", 1e3 * (final - before))
    figure("recovery_us", 1e6 * waveform.settle_time(centres, averages, rise, final, 0.001))


def stress_scan(vectors):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    devices = netlist.flatten(os.path.join(folder, "run.sp"))
    phases = {"power-up": rawfile.read_raw(os.path.join(folder, "stress_power.raw")), "sequence": vectors}
    worst = {}
    for phase, data in phases.items():
        for key, (value, device, when) in stress.scan(devices, data).items():
            if key not in worst or value > worst[key][0]:
                worst[key] = (value, device, when, phase)
        figure(f"vout_peak_{phase.replace('-', '_')}_v", float(np.max(stress.node_voltage(data, "vout"))))
    for key, (value, device, when, phase) in worst.items():
        figure(key, value)
        print(f"worst {key[:-2]} at {device}, {phase} phase, t {when * 1e6:.3f} us")


BENCHES = {"regulate": regulate, "startup": startup, "restart": restart, "loadstep": loadstep,
           "electrode": electrode, "stress": stress_scan}
STARTED = ("regulate", "restart", "loadstep", "electrode")


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m measure.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    vectors = load(arguments[0])
    if arguments[0] in STARTED:
        try:
            vectors = from_start(vectors)
        except states.StateError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    BENCHES[arguments[0]](vectors)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
