import json
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

from measure import rawfile, states, waveform

F_CLK = 10e6
STAGES = 3
CODE = 16
LOAD_UA = 10.0

# PUMP OPEN LOOP
# Two VREG levels and two loads bracket every corner's operating point (VREG 1.97 to 2.20 V, 11 uA
# through the stages with the divider's own current).
PUMP_LEVELS = (1.95, 2.25)
PUMP_LOADS_UA = (5.0, 15.0)
PUMP_STOP_US = 8.0
PUMP_MAX_DRIFT_MV = 2.0       # last 1 us less the 1 us before
PUMP_MAX_RESIDUAL_MV = 40.0
PUMP_GUESS_ALPHA = 0.95          # start of the .ic only
PUMP_GUESS_C_EFF = 11e-12

# DIVIDER AND AMPLIFIER
DIVIDER_LEVEL = 9.0
AMPLIFIER_TOPS = (0.8e6, 1.0e6)   # ohm over 1.2 Mohm from VREG to FB: VREG near 2.0 and 2.2 V

# CLOSED LOOP ON TRANSISTORS
# The loop runs 8 us settled, then VREF steps by 10 mV and the response is read for 8 us more. The
# model's two poles are those of the second-order step that fits it best.
LOOP_STOP_US = 8.0
LOOP_STEP_US = 8.0
LOOP_STEP_MV = 10.0
PERIOD = 1 / F_CLK
FIT_FREQUENCIES = np.geomspace(2e3, 2e6, 241)    # Hz, natural frequency
FIT_DAMPINGS = np.geomspace(0.2, 20.0, 241)
FIT_MAX_RESIDUAL = 0.05                           # rms, share of the step
DEFAULT_LOOP = (60.0e3, 74.0)   # Hz and deg, the defaults of F_CROSS and PHASE_MARGIN in alfhiv_model.sv
STATE_FILE = "tests/cases/settled_start.spice"

# MODEL RUN
MODEL_STOP_US = 60

FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")


class ModelError(RuntimeError):
    pass


def figures(text, names):
    """The values printed under names, each once and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            try:
                value = float(match[2])
            except ValueError as error:
                raise ModelError(f"unreadable value of {match[1]}: {match[2]}") from error
            if not math.isfinite(value):
                raise ModelError(f"{match[1]} is {match[2]}")
            found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"not printed: {', '.join(missing)}")
    return found


# FITS
def fit_pump(points, vdd):
    """alpha and C_eff from (VREG, stage current, VOUT) at least at two levels and two loads."""
    if len(points) < 3:
        raise ModelError(f"{len(points)} pump points, at least 3 needed")
    vreg, current, vout = (np.array(values, dtype=float) for values in zip(*points))
    if np.ptp(vreg) < 0.05 or np.ptp(current) < 1e-6:
        raise ModelError("pump points span too little VREG or load to fit")
    matrix = np.column_stack([STAGES * vreg, -STAGES * current / F_CLK])
    (alpha, inverse_c), *_ = np.linalg.lstsq(matrix, vout - vdd, rcond=None)
    if alpha <= 0 or inverse_c <= 0:
        raise ModelError(f"pump fit gives alpha {alpha:.4g} and 1/C_eff {inverse_c:.4g}")
    residual = vout - vdd - matrix @ np.array([alpha, inverse_c])
    rms_mv = 1000 * math.sqrt(float(np.mean(residual ** 2)))
    if rms_mv > PUMP_MAX_RESIDUAL_MV:
        raise ModelError(f"pump fit residual {rms_mv:.1f} mV rms")
    return float(alpha), float(1 / inverse_c), rms_mv


def divider(taps, level, current):
    """Tap ratios, code 0 first and highest, and the divider's resistance, from the tap voltages at one level."""
    if len(taps) != 32:
        raise ModelError(f"{len(taps)} taps, not 32")
    ratios = [tap / level for tap in taps]
    if any(b >= a for a, b in zip(ratios, ratios[1:])) or not 0 < ratios[-1] < ratios[0] < 1:
        raise ModelError("tap ratios do not fall with the code between 1 and 0, so a higher code would not raise the output")
    if current <= 0:
        raise ModelError(f"divider current {current:.4g} A")
    return ratios, level / current


def fit_amplifier(points):
    """Offset at FB extrapolated to VREG = 0, and the gain from FB to VREG, from (VREG, FB - VREF) pairs."""
    if len(points) != 2:
        raise ModelError(f"{len(points)} amplifier points, not 2")
    (vreg_a, offset_a), (vreg_b, offset_b) = points
    if abs(vreg_b - vreg_a) < 0.05:
        raise ModelError("amplifier points span too little VREG")
    slope = (offset_b - offset_a) / (vreg_b - vreg_a)
    if slope >= 0:
        raise ModelError(f"FB rises with VREG ({1000 * slope:.4g} mV/V), so the amplifier has no gain")
    gain = -1 / slope
    return offset_a + vreg_a / gain, gain


def second_order_step(time, natural, damping):
    """Unit step response of s^2 + 2 damping natural s + natural^2, natural in rad/s."""
    time = np.asarray(time, dtype=float)
    if damping < 1:
        ringing = natural * math.sqrt(1 - damping ** 2)
        decay = damping * natural
        return 1 - np.exp(-decay * time) * (np.cos(ringing * time) + decay / ringing * np.sin(ringing * time))
    if damping == 1:
        return 1 - np.exp(-natural * time) * (1 + natural * time)
    root = math.sqrt(damping ** 2 - 1)
    fast, slow = natural * (damping + root), natural * (damping - root)
    return 1 - (fast * np.exp(-slow * time) - slow * np.exp(-fast * time)) / (fast - slow)


def fit_step(time, response):
    """Natural frequency (rad/s), damping and rms residual of the second-order step nearest to a
    response already scaled from 0 before the step to 1 at its end, and whether that step sits on the
    edge of the grid. A poor fit is returned with its residual; the caller judges it."""
    time = np.asarray(time, dtype=float)
    response = np.asarray(response, dtype=float)
    if time.size < 10 or time.shape != response.shape or not np.all(np.isfinite(response)):
        raise ModelError("too few or garbled samples of the step response")
    best = None
    for frequency in FIT_FREQUENCIES:
        for damping in FIT_DAMPINGS:
            residual = float(np.sqrt(np.mean((second_order_step(time, 2 * math.pi * frequency, damping) - response) ** 2)))
            if best is None or residual < best[2]:
                best = (2 * math.pi * float(frequency), float(damping), residual)
    natural, damping, residual = best
    edge = natural in (2 * math.pi * FIT_FREQUENCIES[0], 2 * math.pi * FIT_FREQUENCIES[-1]) \
        or damping in (FIT_DAMPINGS[0], FIT_DAMPINGS[-1])
    return natural, damping, residual, edge


def loop_gain(gain, alpha, c_eff, r_div, ratio):
    """The model's DC loop gain at one code, as alfhiv_model.sv computes it."""
    return gain * STAGES * alpha * ratio / (1 + STAGES / (F_CLK * c_eff * r_div))


def loop_poles(natural, damping, gain):
    """The model's dominant and output poles (rad/s) whose closed loop has this natural frequency and damping."""
    total, product = 2 * damping * natural, natural ** 2 / (1 + gain)
    discriminant = total ** 2 - 4 * product
    if discriminant <= 0:
        raise ModelError("the fitted step needs complex poles, which the model's loop can't have")
    root = math.sqrt(discriminant)
    return (total - root) / 2, (total + root) / 2


def crossover_and_margin(dominant, output, gain):
    """F_CROSS (Hz) and PHASE_MARGIN (deg) that alfhiv_model.sv turns back into these two poles."""
    def dominant_for(crossover):
        return crossover * math.sqrt(1 + (crossover / output) ** 2) / gain

    low, high = 0.0, output * gain
    if dominant_for(high) < dominant:
        raise ModelError("no crossover gives the fitted dominant pole")
    for _ in range(200):
        middle = (low + high) / 2
        if dominant_for(middle) < dominant:
            low = middle
        else:
            high = middle
    crossover = (low + high) / 2
    return crossover / (2 * math.pi), math.degrees(math.atan(output / crossover))


# DECKS
def alfhiv_subcircuit(root):
    """The top level without its cell includes, which the netlist of the run replaces."""
    with open(os.path.join(root, "spice", "alfhiv.spice")) as handle:
        lines = [line for line in handle if not line.lower().startswith(".include")]
    return "".join(lines)


def pump_deck(header, netlist, vdd, level, load_ua):
    step = STAGES * (PUMP_GUESS_ALPHA * level - load_ua * 1e-6 / (F_CLK * PUMP_GUESS_C_EFF))
    n1, n2, vout = vdd + step / STAGES, vdd + 2 * step / STAGES, vdd + step
    stop = PUMP_STOP_US
    return f"""Alfhiv pump core open loop, VREG {level} V, {load_ua} uA
.include {header}
.include {netlist}
.option method=gear

* SUPPLY AND INPUTS
vsup vdd 0 {vdd}
vclk clksource 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clksource clk 1k
ven ensource 0 {vdd}
ren ensource en 1k
rov ov 0 1k
vpg pgsource 0 {vdd}
rpg pgsource pg 1k

* VREG FORCED
* The pass device is off, and VREG comes from a source through 10 ohm.
vreg vregsource 0 {level}
rvreg vregsource vreg 10

* OUTPUT LOAD
cout vout 0 20p
iload vout 0 {load_ua}u

xpump vdd 0 clk en ov pg vreg vout pump_core

* START NEAR THE OPERATING POINT
.ic v(vout)={vout:.4f} v(xpump.n2)={n2:.4f} v(xpump.n1)={n1:.4f} v(vreg)={level}
+ v(xpump.xstage1_f1)={vdd:.4f} v(xpump.xstage1_f2)={n1:.4f} v(xpump.xstage2_f1)={n1:.4f}
+ v(xpump.xstage2_f2)={n2:.4f} v(xpump.xstage3_f1)={n2:.4f} v(xpump.xstage3_f2)={vout:.4f}

.control
set num_threads=1
save v(vout) v(vreg)
tran 0.2n {stop}u 0 5n
let vout_early = -1
let vout_late = -1
let vreg_late = -1
meas tran vout_early avg v(vout) from={stop - 2}u to={stop - 1}u
meas tran vout_late avg v(vout) from={stop - 1}u to={stop}u
meas tran vreg_late avg v(vreg) from={stop - 1}u to={stop}u
print vout_early vout_late vreg_late
.endc
.end
"""


def divider_deck(header, netlist, vdd):
    taps = " ".join(f"v(xdiv.tap{code})" for code in range(32))
    return f"""Alfhiv divider taps at {DIVIDER_LEVEL} V
.include {header}
.include {netlist}

vsup vdd 0 {vdd}
vout vout 0 {DIVIDER_LEVEL}
rtrim4 trim4 0 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
cfb fb 0 1p
xdiv vdd 0 vout trim4 trim3 trim2 trim1 trim0 fb ovtap vmid fb_divider

.control
set num_threads=1
op
let divider_current = -i(vout)
print divider_current
""" + "\n".join(f"let tap{code} = v(xdiv.tap{code})\nprint tap{code}" for code in range(32)) + """
.endc
.end
"""


def amplifier_deck(header, netlist, vdd, vref):
    runs = []
    for index, top in enumerate(AMPLIFIER_TOPS):
        runs.append(f"""alter rtop {top}
op
let vreg_{index} = v(vreg)
let offset_{index} = v(fb) - v(vref)
print vreg_{index} offset_{index}""")
    body = "\n".join(runs)
    return f"""Alfhiv error amplifier offset at two VREG levels, loop closed through the pass device
.include {header}
.include {netlist}

* SUPPLY AND INPUTS
vsup vdd 0 {vdd}
ven en 0 {vdd}
vclk clk 0 0
vrefsource vrefsource 0 {vref}
rref vrefsource vref 10k
vovtap ovtap 0 1.0

xamp vdd 0 en clk vref fb ovtap pg ov error_amp

* CLOCK WATCH
* CLK is static here, so the watch's two nodes are held where a running clock keeps them.
vwatcha xamp.idlea 0 0
vwatchb xamp.idleb 0 0

* PASS DEVICE AND VREG LOAD
* The load draws about the pump's current, and the resistive tap sets the VREG level.
xpass1 vreg pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpass2 vreg pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpass3 vreg pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpass4 vreg pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
cvreg vreg 0 30p
rload vreg 0 36.7k
rtop vreg fb 1Meg
rbottom fb 0 1.2Meg

.control
set num_threads=1
* The gain is read from a shift at FB of under a microvolt, so these solutions converge far below the run's tolerance.
option reltol=1e-7 vntol=1e-10 abstol=1e-15
{body}
.endc
.end
"""


def loop_deck(header, netlist, root):
    stop = LOOP_STOP_US
    end = LOOP_STOP_US + LOOP_STEP_US
    return f"""Alfhiv closed loop at code {CODE} and {LOAD_UA:g} uA on transistors, then a VREF step
.include {header}
.include {netlist}
* The clocked closed loop stalls with the default trapezoidal integration, so this deck uses gear.
.option method=gear
.param code={CODE}
{alfhiv_subcircuit(root)}
.include {root}/benches/macro.spice
vsup vsupply 0 {{vdd}}
vclk clksource 0 pulse(0 {{vdd}} 0 1n 1n 49n 100n)
ven ensource 0 pwl(0 {{vdd*settled_found}} {{settled_enable}} {{vdd*settled_found}} {{settled_enable+1n}} {{vdd}})
vsel selsource 0 0
rload vout 0 {9.0 / LOAD_UA:g}Meg

* VREF STEP
* A current into VREF steps it through the 10 kohm source.
ivrefstep 0 vref pwl(0 0 {{settled_origin + {stop}u}} 0 {{settled_origin + {stop + 0.01}u}} {LOOP_STEP_MV * 1e-7:g})

* SETTLED START
* The corner's own state, else a start from EN that ends at settled_origin. The clock watch's nodes
* start empty, as a running clock leaves them.
.param settled_load_ua={LOAD_UA:g}
.include {root}/{STATE_FILE}
.ic v(xdut.xamp.idlea)=0 v(xdut.xamp.idleb)=0

.control
set num_threads=1
alterparam settled_temp=$temp
reset
echo "settled state $&settled_state of {STATE_FILE}, origin $&settled_origin s"
if settled_found lt 0.5
  echo "note: no settled state for this corner in {STATE_FILE}, starting from EN"
end
save v(vout)
let loop_stop = settled_origin + {stop}e-6
let loop_end = settled_origin + {end}e-6
let early_from = loop_stop - 6e-6
let early_to = loop_stop - 4e-6
let late_from = loop_stop - 2e-6
tran 0.2n $&loop_end 0 5n
let vout_early = -1
let vout_late = -1
meas tran vout_early avg v(vout) from=$&early_from to=$&early_to
meas tran vout_late avg v(vout) from=$&late_from to=$&loop_stop
let loop_origin = settled_origin
print vout_early vout_late loop_origin
set filetype=binary
write loop.raw v(vout)
.endc
.end
"""


def model_bench(params, vdd, vref, temp):
    items = [f".TEMP_C({temp})", f".FIT_TEMP_C({temp})"]
    items += [f".{key}({params[key]!r})" for key in ("ALPHA", "C_EFF", "R_DIV", "OFFSET", "GAIN", "F_CROSS", "PHASE_MARGIN")]
    items += [f".RATIO_{code}({ratio!r})" for code, ratio in enumerate(params["ratios"])]
    joined = ",\n    ".join(items)
    return f"""`timescale 1ns / 1ps
module model_run;
  real vdd = {vdd};
  real vref = {vref};
  real load_ua = {LOAD_UA};
  real vout;
  real elec;
  real earlier;
  logic en = 1'b1;
  logic sel = 1'b0;
  logic [4:0] trim = 5'd{CODE};

  alfhiv_model #(
    {joined}
  ) model (.vdd(vdd), .en(en), .vref(vref), .trim(trim), .sel(sel), .load_ua(load_ua), .vout(vout), .elec(elec));

  initial begin
    #({MODEL_STOP_US - 2}us);
    earlier = vout;
    #2us;
    $display("model_vout = %.6f", vout);
    $display("model_drift_mv = %.6f", 1000.0 * (vout - earlier));
    $finish;
  end
endmodule
"""


# RUNS
def run(command, folder, log_name):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, log_name), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"{' '.join(command)} exited with {result.returncode} (log in {log_name})")
    return result.stdout


def ngspice(folder, name, text, names):
    path = os.path.join(folder, f"{name}.spice")
    with open(path, "w") as handle:
        handle.write(text)
    output = run(["ngspice", "-b", path], folder, f"{name}.log")
    if re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE):
        raise ModelError(f"ngspice reported an error in {name}")
    return figures(output, names)


def environment():
    try:
        return {
            "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "vref": float(os.environ.get("SIGNOFF_VREF", "1.2")),
            "header": os.path.abspath(os.environ["SIGNOFF_HEADER"]),
            "netlist": os.path.abspath(os.environ["SIGNOFF_NETLIST"]),
            "folder": os.path.abspath(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as error:
        raise ModelError(f"{error.args[0]} is not set") from error


def measure(env, root):
    corner, vdd, folder = env["corner"], env["vdd"], env["folder"]
    header, netlist = env["header"], env["netlist"]
    # PUMP
    points = []
    for level in PUMP_LEVELS:
        for load_ua in PUMP_LOADS_UA:
            name = f"pump_{level:.2f}_{load_ua:g}ua".replace(".", "p")
            found = ngspice(folder, name, pump_deck(header, netlist, vdd, level, load_ua),
                            ("vout_early", "vout_late", "vreg_late"))
            drift_mv = 1000 * (found["vout_late"] - found["vout_early"])
            if abs(drift_mv) > PUMP_MAX_DRIFT_MV:
                raise ModelError(f"{name}: output still moves {drift_mv:.2f} mV in its last microsecond")
            points.append((found["vreg_late"], load_ua * 1e-6, found["vout_late"]))
    alpha, c_eff, residual_mv = fit_pump(points, vdd)

    # DIVIDER
    names = ["divider_current"] + [f"tap{code}" for code in range(32)]
    found = ngspice(folder, "divider", divider_deck(header, netlist, vdd), names)
    ratios, r_div = divider([found[f"tap{code}"] for code in range(32)], DIVIDER_LEVEL, found["divider_current"])

    # AMPLIFIER
    names = [f"{kind}_{index}" for index in range(len(AMPLIFIER_TOPS)) for kind in ("vreg", "offset")]
    found = ngspice(folder, "amplifier", amplifier_deck(header, netlist, vdd, env["vref"]), names)
    offset, gain = fit_amplifier([(found[f"vreg_{index}"], found[f"offset_{index}"]) for index in range(len(AMPLIFIER_TOPS))])

    params = {
        "corner": corner, "vdd": vdd, "temp": env["temp"],
        "ALPHA": alpha, "C_EFF": c_eff, "R_DIV": r_div, "OFFSET": offset, "GAIN": gain,
        "ratios": ratios,
        "pump_residual_mv": residual_mv,
        "source": f"{corner}: model bench at {vdd:g} V and {env['temp']:g} C, pump core extracted, "
                  "amplifier and divider schematic",
    }
    return params


def fit_loop(env, params, step_response):
    """The model's F_CROSS and PHASE_MARGIN from the transistor loop's VREF step, into params. A step
    that no second-order loop fits leaves step_fits at 0, which its own row fails, and the model then
    runs with its default loop: its DC output, which model_agreement judges, does not depend on it."""
    natural, damping, residual, edge = fit_step(*step_response)
    params["step_natural_khz"] = natural / (2 * math.pi * 1e3)
    params["step_damping"] = damping
    params["step_residual"] = residual
    gain = loop_gain(params["GAIN"], params["ALPHA"], params["C_EFF"], params["R_DIV"], params["ratios"][CODE])
    try:
        if residual > FIT_MAX_RESIDUAL:
            raise ModelError(f"no second-order step fits the loop's response ({residual:.3f} rms of the step)")
        if edge:
            raise ModelError(f"the step fit sits on the edge of its grid ({natural / (2 * math.pi):.4g} Hz, {damping:.3g})")
        dominant, output = loop_poles(natural, damping, gain)
        crossover, margin = crossover_and_margin(dominant, output, gain)
        params["step_fits"] = 1
    except ModelError as error:
        crossover, margin = DEFAULT_LOOP
        params["step_fits"] = 0
        print(f"note: {error}; the model runs with its default loop, {crossover / 1e3:g} kHz and {margin:g} deg")
    params["F_CROSS"], params["PHASE_MARGIN"] = float(crossover), float(margin)
    with open(os.path.join(env["folder"], "model_params.json"), "w") as handle:
        json.dump(params, handle, indent=1)


def simulate_model(env, root, params):
    folder = env["folder"]
    with open(os.path.join(folder, "model_run.sv"), "w") as handle:
        handle.write(model_bench(params, env["vdd"], env["vref"], env["temp"]))
    run(["iverilog", "-g2012", "-o", "model_run.vvp", os.path.join(root, "model", "alfhiv_model.sv"), "model_run.sv"],
        folder, "model_compile.log")
    found = figures(run(["vvp", "-n", "model_run.vvp"], folder, "model_run.log"), ("model_vout", "model_drift_mv"))
    return found["model_vout"], found["model_drift_mv"]


def simulate_loop(env, root):
    """The closed loop's output over its last 2 us before the step, its drift in mV from 2 to 4 us,
    which a spec row bounds, and its response to the VREF step scaled from 0 to 1. The state it
    started from must come from the netlists of this run."""
    found = ngspice(env["folder"], "loop", loop_deck(env["header"], env["netlist"], root),
                    ("vout_early", "vout_late", "loop_origin"))
    with open(os.path.join(env["folder"], "loop.log"), errors="replace") as handle:
        log = handle.read()
    try:
        states.check(log, env["netlist"], root)
    except states.StateError as error:
        raise ModelError(str(error)) from error
    vectors = rawfile.read_raw(os.path.join(env["folder"], "loop.raw"))
    if "time" not in vectors or "v(vout)" not in vectors:
        raise ModelError("loop.raw holds no output")
    step = found["loop_origin"] + LOOP_STOP_US * 1e-6
    centres, averages = waveform.period_average(vectors["time"], vectors["v(vout)"], PERIOD, step,
                                                step + LOOP_STEP_US * 1e-6)
    return found["vout_late"], 1000 * (found["vout_late"] - found["vout_early"]), \
        step_response(centres - step, averages, found["vout_late"])


def step_response(time, averages, before):
    """Period averages after the step scaled from the level before it (0) to the mean of the last 1 us (1)."""
    averages = np.asarray(averages, dtype=float)
    final = float(np.mean(averages[-10:]))
    if abs(final - before) < 1e-3:
        raise ModelError(f"the output moved {1000 * (final - before):.3g} mV after the VREF step")
    return np.asarray(time, dtype=float), (averages - before) / (final - before)


def main():
    root = os.getcwd()
    try:
        env = environment()
        params = measure(env, root)
        print(f"alpha = {params['ALPHA']:.5f}")
        print(f"c_eff_pf = {params['C_EFF'] * 1e12:.4f}")
        print(f"pump_residual_mv = {params['pump_residual_mv']:.3f}")
        print(f"r_div_mohm = {params['R_DIV'] * 1e-6:.4f}")
        print(f"ratio_0 = {params['ratios'][0]:.6f}")
        print(f"ratio_16 = {params['ratios'][16]:.6f}")
        print(f"ratio_31 = {params['ratios'][31]:.6f}")
        print(f"offset_mv = {1000 * params['OFFSET']:.4f}")
        print(f"gain = {params['GAIN']:.5g}", flush=True)
        transistor_vout, loop_drift_mv, response = simulate_loop(env, root)
        print(f"vout_transistors_v = {transistor_vout:.5f}")
        print(f"loop_drift_mv = {loop_drift_mv:.3f}", flush=True)
        fit_loop(env, params, response)
        print(f"step_natural_khz = {params['step_natural_khz']:.4g}")
        print(f"step_damping = {params['step_damping']:.4g}")
        print(f"step_residual = {params['step_residual']:.4f}")
        print(f"step_fits = {params['step_fits']}")
        print(f"loop_crossover_khz = {params['F_CROSS'] / 1e3:.4g}")
        print(f"loop_margin_deg = {params['PHASE_MARGIN']:.4g}", flush=True)
        model_vout, model_drift_mv = simulate_model(env, root, params)
        print(f"vout_model_v = {model_vout:.5f}")
        print(f"model_drift_mv = {model_drift_mv:.4f}")
        print(f"error_mv = {1000 * (model_vout - transistor_vout):.3f}")
    except (ModelError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
