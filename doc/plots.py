# Generates doc/startup.png, doc/loadstep.png, doc/loop_gain.png and doc/trim_codes.png from the run
# folders of a whole sign-off run (build/signoff/alfhiv by default). Run from the project root:
# python3 doc/plots.py [RUN_FOLDER]
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.rawfile import read_raw  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
PERIOD = 100e-9
SIZE = (5.0, 3.0)


class PlotError(RuntimeError):
    pass


def period_averages(time, value):
    edges = np.arange(time[0], time[-1] - PERIOD, PERIOD)
    averages = []
    for start in edges:
        inside = (time >= start) & (time <= start + PERIOD)
        if np.count_nonzero(inside) < 2:
            raise PlotError("fewer than two points in a clock period")
        averages.append(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return edges + PERIOD / 2, np.array(averages)


def waveform(run, bench, corner, name):
    path = run / "spec" / bench / corner / f"{bench}.raw"
    if not path.exists():
        raise PlotError(f"missing {path}")
    vectors = read_raw(path)
    if name not in vectors:
        raise PlotError(f"{path} has no {name}")
    return vectors["time"], vectors[name]


def save(figure, name):
    figure.tight_layout()
    figure.savefig(Path("doc") / name, dpi=100)
    plt.close(figure)


# START-UP AND LOAD STEP
def output_plot(run, bench, xlabel, name, stop=None):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        time, vout = waveform(run, bench, corner, "v(vout)")
        centres, averages = period_averages(time, vout)
        axes.plot(centres * 1e6, averages, label=corner)
    if stop is not None:
        axes.set_xlim(0, stop)
    axes.set_xlabel(xlabel)
    axes.set_ylabel("VOUT, period average (V)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    save(figure, name)


# LOOP GAIN AT THE TONES
TONE = re.compile(r"tone\s+([\d.]+) kHz\s+\|T\|\s+([+-][\d.]+) dB\s+phase\s+([+-][\d.]+) deg")


def loop_gain(run):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(5.0, 4.0), sharex=True)
    for corner in CORNERS:
        path = run / "spec" / "ea_loop" / corner / "post.log"
        if not path.exists():
            raise PlotError(f"missing {path}")
        tones = [tuple(float(field) for field in match.groups()) for match in TONE.finditer(path.read_text())]
        if len(tones) < 2:
            raise PlotError(f"{path} holds fewer than two tones")
        khz, decibels, degrees = np.array(tones).T
        magnitude.semilogx(khz, decibels, "o-", label=corner)
        phase.semilogx(khz, degrees, "o-", label=corner)
    magnitude.axhline(0, color="black", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    phase.axhline(-180, color="black", linewidth=0.8)
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("tone (kHz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", alpha=0.3)
    magnitude.legend()
    save(figure, "loop_gain.png")


# OUTPUT AGAINST TRIM CODE
# Code n regulates tap n at the code-16 tap voltage, so it gives the untrimmed output times tap16/tapn.
def trim_codes(run):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        path = run / "spec" / "trim" / f"{corner}_temp_-40" / "run.log"
        if not path.exists():
            raise PlotError(f"missing {path}")
        text = path.read_text()
        taps = [float(value) for value in re.findall(r"^tapavg\s+=\s+(\S+)", text, re.M)]
        untrimmed = re.findall(r"^untrimmed\s+=\s+(\S+)", text, re.M)
        if len(taps) != 32 or len(untrimmed) != 1:
            raise PlotError(f"{path}: {len(taps)} taps and {len(untrimmed)} untrimmed outputs")
        outputs = float(untrimmed[0]) * taps[16] / np.array(taps)
        axes.plot(range(32), outputs, ".-", label=corner)
    axes.axhline(9.0, color="black", linewidth=0.8)
    axes.set_xlabel("TRIM code")
    axes.set_ylabel("VOUT at 27 C, 3.3 V (V)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    save(figure, "trim_codes.png")


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/alfhiv")
    output_plot(run, "startup", "time from EN (us)", "startup.png", stop=30)
    output_plot(run, "loadstep", "time (us), 1 to 10 uA at 6 us, back at 32 us", "loadstep.png")
    loop_gain(run)
    trim_codes(run)


if __name__ == "__main__":
    main()
