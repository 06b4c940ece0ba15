# Alfhiv

Alfhiv is a regulated 9.0 V charge-pump hard macro in SKY130 that biases the electrodes of capacitive
MEMS switches from a 3.0 to 3.6 V supply over -40 to 125 C. Three cross-coupled voltage doublers on
5 pF MIM capacitors are clocked at 10 MHz. We regulate the clock amplitude instead of the output: the
final clock inverters run from VREG, which a PMOS pass device takes from VDD, and a two-stage Miller error
amplifier compares a tap of the output divider with the 1.2 V reference and drives the pass gate. A 5-bit
tap on the divider trims the output, and a stacked switch connects one 1 pF electrode to the output or
grounds it. Every device is a g5v0d10v5 transistor, and every NMOS sits in deep n-well.

```
 VDD ──┬───────────────────────────────┬──────────────────────────────────┐
       │ pass PMOS (gate PG)           │ IN = VDD                          │
       ▼                               ▼                                   │
     VREG ──► clk_driver ──PA/PB──► cp_stage ► N1 ► cp_stage ► N2 ► cp_stage ──► VOUT ──┬── 20 pF, load
       ▲        ▲  ▲ OV                                                                 │
  CLK ─┘       EN  │                                                                    ├──► out_switch ──► ELEC
       PG ◄── error_amp ◄── FB, OVTAP ◄── fb_divider (9 Mohm, 32 taps) ◄───────────────┤        ▲ SEL
              ▲  ▲                          ▲ TRIM[4:0]       VMID ≈ VOUT/2 ───────────┘──► cascode gates
            VREF EN
```

## Results

Figures from the whole sign-off run of `.ci/run` on a fresh clone of commit 5202dc3 (2026-12-25, empty HOME),
with the pump core and the error amplifier as their extracted layouts and the divider and output switch as
schematics, at the worst of the three corners unless the row names a corner. It exited 0, and
`signoff/pump_core.toml`, `signoff/error_amp.toml` and `signoff/alfhiv.toml` (52 of 52 spec items, 4 of 4
faults) each ended SIGNOFF PASS. The parts not built yet stand in `signoff/pending`.

| Figure | Specification | Whole run, worst corner | Bench |
|---|---|---|---|
| Output at code 16, 10 uA, tt | 8.865 to 9.135 V | 9.005 V | `regulate` |
| Output at code 16, every corner | 8.55 to 9.45 V | 9.004 to 9.016 V | `regulate` |
| Ripple, peak to peak | at most 60 mV | 5.0 mV (slow_cold) | `regulate` |
| Supply current, tt | at most 250 uA | 103.7 uA | `regulate` |
| Efficiency, tt (stretch) | at least 20% | 26.3% | `regulate` |
| 10 mV VREF step, overshoot and settling to 5% (reported) | | 0.06 to 0.98%, 4.6 to 9.2 us | `regulate` |
| Output after trim, held at -40 and 125 C | 8.865 to 9.135 V | 9.004 to 9.018 V (slow_cold, 125 C) | `trim` |
| Output after trim, six mismatch samples | 8.865 to 9.135 V | 8.987 to 9.020 V | `trim` |
| Untrimmed spread, sigma of six samples (reported) | | 74.3 mV | `trim` |
| Start-up to 1% | at most 30 us | 15.0 us (fast_hot) | `startup` |
| Start-up overshoot | under 2% | 0.37% (slow_cold) | `startup` |
| Restart at 1 uA after EN low for 5 or 20 us, to 1% (own row) | at most 30 us | 10.7 us (fast_hot, 20 us) | `restart` |
| Restart overshoot, same (own row) | under 2% | 0.065% (slow_cold, 20 us) | `restart` |
| Output when EN returns (reported) | | 7.36 to 8.68 V | `restart` |
| Load step 1 to 10 uA, rebound | at most 15% | 0.32% (slow_cold) | `loadstep` |
| Load regulation, 1 to 10 uA (reported) | | 0.36 to 0.67 mV | `loadstep` |
| Line regulation, 3.0 to 3.6 V between settled outputs, tt (reported) | | 0.47 mV | `line` |
| Loop phase margin, broken at the amplifier's input | at least 60 deg | 64.4 deg (slow_cold) | `ea_loop` |
| Loop crossover (reported) | | 174 to 225 kHz | `ea_loop` |
| Loop gain margin (own row) | at least 6 dB | 27.1 dB (fast_hot) | `ea_loop` |
| Loop gain margin with the boost held on (own row) | at least 6 dB | 6.32 dB (slow_cold) | `ea_loop` |
| Phase margin with the boost held on (reported) | | 38.4 to 44.7 deg | `ea_loop` |
| Output drift over the loop gain's window (own row) | within 2 mV | -0.62 mV (fast_hot) | `ea_loop` |
| Amplifier offset, sigma of 30 samples (own row) | at most 5 mV | 3.2 mV | `amplifier` |
| PG slew up and down on a large error (own rows) | at least 0.5 V/us | 8.79 V/us (slow_cold) and 42.7 V/us (slow_cold) | `amplifier` |
| Input tail's current against a saturated copy, ss, 125 C, 3.0 V (own row) | at least 90% | 97.3% | `amplifier` |
| Boost threshold, sigma over mean of 30 samples, tt (own rows) | at most 0.2 | 0.102 and 0.066 | `boost` |
| Bias after a slow supply ramp | at least 0.5 uA | 0.99 uA | `bias_startup` |
| Electrode charge to 90% | at most 2 us | 12 ns | `electrode` |
| Electrode discharge below 0.5 V | at most 2 us | 22 ns, 12 ns with EN low | `electrode` |
| Output dip, rebound and recovery to 0.1% when SEL rises (reported) | | 335 to 339 mV, 1.9 to 4.0%, 1.7 to 3.0 us | `electrode` |
| Gate oxide, 3.6 V, code 31 | at most 5.5 V | 5.05 V | `stress` |
| Drain-source | at most 11 V | 7.22 V | `stress` |
| Junction | at most 11 V | 9.73 V | `stress` |
| MIM voltage (reported) | | 8.14 V | `stress` |
| Power-up peak of VOUT in 1 us, EN tied to VDD (own row) | at most 10.3 V | 9.49 V | `stress` |
| Peak after a late clock and a clock gap (own row) | at most 10.3 V | 9.67 V | `stress` |
| Model against transistors, regulated output at code 16 | at most 50 mV | -0.04 to 0.009 mV | `model` |
| Sequencer bench on the model, failures | 0 | 0 of 124 cases | `sequencer_bench` |
| Sequencer unknown outputs after reset (Icarus) | 0 | 0 | `sequencer_reset` |
| Sequencer routing violations | 0 | 0 | `sequencer_flow` |
| Sequencer setup and hold slack, 5% derate | at least 0 ns | 58.2 ns (ss), 0.28 ns (ff) | `sequencer_flow` |

Every drift and restart row is met in the same run, the held runs of the six mismatch samples included
(-1.09 to +1.04 mV over their last 6 us), and the four planted faults of `alfhiv.toml` are caught: the CZ preset fault by
function_typical (8.325 V at tt), the bias start-up fault by bias_startup (no bias current), the trim MSB
fault by model_agreement (461 to 476 mV) and the sequencer fault by sequencer_bench (85 failures). The
model bench's own rows hold too: its transistor loop's VREF step fits a second-order step at every corner,
and the model settles.

`ea_loop` breaks the loop at the amplifier's input with the pump in transistors. A source between the
divider's FB and the amplifier's gate injects nine tones at 3, 4, 5, 11, 17, 23, 31, 41 and 59 times
`fbase` (50 kHz, so 150 kHz to 2.95 MHz), and `measure.loopgain` reads T = -v(div)/v(amp) at each tone
over one base period that begins two of the loop's slowest time constants (`tauslow`) after the corner's
settled state, with a straight-line trend fitted out of both. The output's drift over that window has its
own row (`loop_gain_drift`, within 2 mV). It prints the phase margin at the first falling 0 dB crossing
and the gain margin where the phase falls through -180 deg, or at the highest tone when it stays above,
which is then a lower bound. The deck runs twice: as built, and with a bench current into UPX that
holds the PG-raising boost on, whose figures end in `_boost` (there `fbase` is 100 kHz, so the tones reach
5.9 MHz). When the amplifier is changed, `fbase`
must follow the crossover so that the tones still bracket it, and `tauslow` the slowest settling. The
script fails when no falling crossing lies between the tones.

Elapsed time of each run in the whole run of 5202dc3, on an 8-core machine running eight at a time, which
bounds its CPU time from above (each run folder's first to last file):

| Bench | Runs | Simulated | Elapsed a run | All runs | At 257c95a |
|---|---|---|---|---|---|
| `trim` | 18 | 11 to 25 us in two runs and two probes, each stopping once settled | 2.1 to 7.4 min | 82 min | 54 min |
| `restart` | 6 | 2 us, EN low for 5 or 20 us, then 20 to 50 us, stopping once settled | 4.7 to 7.5 min | 38 min | |
| `stress` | 3 | 107 us at reltol 1e-3 | 9.6 to 10.4 min | 30 min | 25 min |
| `startup` | 3 | 40 to 60 us, stopping once settled | 8.9 to 10.7 min | 30 min | 21 min |
| `loadstep` | 3 | 52 us | 9.3 to 10.1 min | 29 min | 23 min |
| `ea_loop` | 3 | 28 us as built and 18 us with the boost held on, from the settled state | 7.1 to 8.6 min | 24 min | 21 min |
| `regulate` | 3 | 28 us | 5.1 to 5.8 min | 16 min | 13 min |
| `electrode` | 3 | 76 us, the clock stopped after EN falls | 3.7 to 3.9 min | 12 min | 12 min |
| `model` | 3 | block runs, an 8 us closed loop and its VREF step | 3.1 to 3.8 min | 10 min | 11 min |
| `amplifier` | 34 | 37 us, amplifier alone | 0.1 to 0.2 min | 4.4 min | 4.8 min |
| `line` | 1 | two 8 us runs from settled states at 3.0 and 3.6 V | 2.0 min | 2.0 min | 1.9 min |
| `sequencer_flow` | 1 | OpenROAD flow on 3 cores | 1.5 min | 1.5 min | 2.0 min |
| `sequencer_bench` | 1 | Icarus | 1.0 min | 1.0 min | 1.4 min |
| `boost` | 30 | DC sweep, amplifier alone | under 0.1 min | 1.0 min | 1.0 min |
| `bias_startup` | 3 | 540 us, no clock | 0.1 min | 0.3 min | 0.3 min |
| `sequencer_reset` | 1 | Icarus | under 0.1 min | | |

The spec group took 38.4 minutes of the run and the planted faults 6.7 minutes. The whole `.ci/run` (tests,
layout, the three sign-offs with their planted faults) took 46.4 minutes and 296 minutes of user CPU,
against 33.2 minutes and 200 at 257c95a: over the 30 minutes of the project's CI budget and the 25 minutes
and 150 CPU-minutes that the review asks for (`signoff/pending`, `release_review`). The rise came from
the `restart` bench (38 CPU-minutes) and the `stress` sequence back at reltol 1e-3, and each run's elapsed
time grew with the longer contention for the cores, `trim` most of all. The drawn amplifier made each
closed-loop run 20 to 50% slower than with its schematic (`regulate` 3.7 to 4.0 min a run at a752b67),
and the held-on boost run doubled `ea_loop`. Where the time went and what each cut saved is in
`doc/simulation_cost.md`.

The benches that start near their operating point (`regulate`, `electrode`, `loadstep`, `restart`, `trim`, and the
closed loop of `model`) start from settled states in `tests/cases/`, which `make settled` regenerates
from the `settle` bench at the corners of `signoff/records/settle.toml`. A state is taken only at the
corner that made it and on the netlists that made it: at any other corner the bench starts from EN
and settles first, and a state of other netlists stops the bench with both digests named, until
`make settled` is run again. The CPU study behind the bench settings is in `doc/simulation_cost.md`.
The crossings of the specification's ranges are run by `make crossings` and recorded in
`doc/crossings.md`.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | supply and ground |
| CLK | input | VDD logic | 10 MHz pump clock, 40 to 60% duty |
| EN | input | VDD logic | high runs the pump; low stops the clocks, turns the pass device off at once and the bias off, and VREG keeps its level; each rise restarts through the hold, the PG preset and the soft start; raise it only once VDD has settled within 3.0 to 3.6 V |
| VREF | input | 1.2 V | reference, about 10 kohm source, no DC current drawn |
| TRIM4..TRIM0 | input | VDD logic | trim code, 16 nominal, a higher code gives a higher output |
| SEL | input | VDD logic | high connects ELEC to VOUT, low grounds it |
| VOUT | output | 9.0 V | regulated output; 20 pF and up to 10 uA are outside the macro |
| ELEC | output | 0 or VOUT | one electrode, 1 pF |

## Blocks

| File | Contents |
|---|---|
| `spice/alfhiv.spice` | top level |
| `spice/pump_core.spice` | three `cp_stage` and the `clk_driver` |
| `spice/cp_stage.spice` | cross-coupled doubler, two 5 pF MIM |
| `spice/clk_driver.spice` | clock gating, phase split on VREG, break-before-make plate drivers, pass PMOS, 30 pF VREG decoupling |
| `spice/error_amp.spice` | Miller amplifier with nulling resistor, constant-gm bias and start-up, bias-free power-up hold, PG preset, pass-gate release, soft start, output clamp, overvoltage comparator |
| `spice/fb_divider.spice` | res_xhigh_po string, 32 taps through an NMOS tree, overvoltage tap, VMID tap, compensating MIM ladder |
| `spice/out_switch.spice` | stacked PMOS and NMOS switches on VMID cascodes, cascoded level shifter |

Block benches in `benches/blocks` (`make blocks`) run each block on its own with the kit's typical models.
The macro benches in `benches` are run by `signoff`.

## Use

`signoff` is a required tool. It is installed on the design machines and judges every figure against the
locked specification. Only a run whose last line is SIGNOFF PASS is signed off, and while rows stand in
`signoff/pending` a whole run ends SIGNOFF OPEN.

```
make sim      # the macro at tt, every bench, printing its figures
make check    # the tests of the measurement scripts
```

`make sim` draws the pump core and the error amplifier first, and `make check` installs numpy and pytest with pip where they are
missing. Both need the kit, ngspice, Magic and signoff of the design machines.
Both were tried on fresh clones with an empty HOME on 2026-12-25: `make sim` on 49491ae drew both
layouts and ran its eight benches at tt, every printed row met, and exited 0 after 47.1 minutes and 49
CPU-minutes, beside other simulations on the same 8 cores; `make check`, as `.ci/run` calls it on a fresh clone of 257c95a, installed pytest, which the
machine lacked, and passed 182 tests.

`make signoff` runs the whole sign-off over every corner, and `.ci/run` does all of it from a fresh clone.
`make blocks` runs the block benches.
`make crossings` runs the shortest bench of each block, `regulate`, `loadstep` and `electrode`, and the
model bench at one crossing, at the crossings of the specification's ranges that the locked corners leave
out, and writes `doc/crossings.md`; `make crossings CROSSING_ONLY="regulate/slow_hot"` reruns some runs
and keeps the record's other rows, and `CROSSING_JOBS=4` runs four at a time. The configurations that only these records and `make settled` use are in
`signoff/records/`, which CI does not read.

## Model

`model/alfhiv_model.sv` is a real-number model for Icarus (`iverilog -g2012`) that advances on its own
5 ns step. Each stage adds α·VREG − I/(f·C_eff) to its input, with I the load and the divider's own
current; the pass device holds VREG between 0 and VDD less its dropout; each code has its measured tap
ratio; the amplifier adds its offset and finite gain; and the loop has two poles placed for a crossover
and phase margin fitted at the corner. The pump only sources charge, so a falling target and EN low let VOUT fall
through its load. ELEC follows VOUT while SEL is high and is grounded otherwise. The dropout (0.05 V) is not
fitted: by the fitted stage equation, the 11.45 V of `pump_headroom` at slow_cold with the pass device fully
on (whole run of 6bb857b) puts VREG within about 0.05 V of VDD. It acts only while the loop is clamped.

The `model` bench fits the parameters at its corner from block runs (the extracted pump core open loop at
two VREG levels and two loads, the divider's 32 taps at 9 V, the amplifier's DC offset at two VREG
levels), runs one settled closed loop on transistors for 8 us and then steps VREF by 10 mV for 8 us more,
fits the second-order step nearest to the period-averaged response, and turns its natural frequency and
damping into the model's two poles (printed as `loop_crossover_khz` and `loop_margin_deg`). It then runs
the model at code 16 and 10 uA and prints `error_mv`, the model's output less the transistors' before the
step. The fitted crossover describes the loop's large, slow part (59 kHz and 74 deg at tt, where `ea_loop`
reads 213 kHz and 67 deg), since the step response carries the nulling zero's slow tail.
`make model-params` runs it at the three corners and writes `model/corners.svh`, whose macros a testbench
passes to the model:

```
alfhiv_model #(`ALFHIV_TT, .TEMP_C(`ALFHIV_TT_TEMP)) model (...);
```

`make model-records` runs the model over the 32 codes, the supply and the trim yield, and writes
`doc/model_records.md`.

## Sequencer

`rtl/trim_sar.sv` is the production trim sequencer. After reset TRIM follows `stored`, the code read from
the chip's non-volatile memory. A rising edge of `start` while not busy begins a search: from the MSB down
each bit is set, the code is held for `settle_cycles` clocks, the tester's `above` bit is read through two
synchronising flops, and the bit is cleared if the output is above 9.000 V plus half a code step. A higher
code gives a higher output, so this ends on the code nearest 9.000 V. A bit takes `settle_cycles` + 3
clocks. At `done` TRIM holds the result until the next reset, and a start during a search is ignored.

| Port | Direction | Function |
|---|---|---|
| clk | input | 10 MHz |
| rst_n | input | asynchronous reset, low active |
| start | input | a rising edge starts a search |
| settle_cycles[15:0] | input | clocks between a trial code and its compare |
| above | input | tester: output above 9.000 V + LSB/2, asynchronous |
| stored[4:0] | input | stored code |
| trim[4:0] | output | to the TRIM pins |
| result[4:0] | output | code found by the last search |
| busy, done | output | search running, search finished |

- `sequencer_bench` (`tests/logic/sequencer_tb.sv`, `make sequencer-bench`) runs the sequencer on the
  model in Icarus at the three corner parameter sets, over offsets of -8, 0 and +8 mV at FB and references
  of 1.164, 1.2 and 1.236 V, with set-points 0.1 and 0.9 of a step above a code edge, settle counts of 0, 1,
  250 and 65535, starts during a search and resets in the middle of one. It prints the failures.
- `sequencer_reset` (`make sequencer-reset`) fails on any unknown output bit during or after reset in Icarus.
- `sequencer_flow` (`make sequencer-flow`) takes the sequencer through the stock OpenROAD flow for sky130hd
  at 10 MHz and times the routed design at the ss, -40 C, 1.60 V and ff, -40 C, 1.95 V libraries with a 5%
  derate, one corner at a time.
- `make trim-cosim` runs one search on the macro at tt through ngspice's d_cosim, outside CI, and writes
  `doc/trim_cosim.md`.

## Layout

The pump core is drawn by `layout/pump_core.tcl`, a Magic script that places the kit's generated MOS and
MIM cells and wires them with straight metal. `make layout` runs it in batch and writes
`build/layout/pump_core.gds`; `signoff run signoff/pump_core.toml` checks it.

![pump core layout](doc/pump_core_layout.png)

The three stages are stacked above the clock driver, and the 30 pF VREG decoupling lies below it. In each
stage the PA capacitor sits left of the axis and the PB capacitor right of it, as mirror images, with the
stage's switches between them in a deep n-well on the stage output. The output runs up the axis to the next
stage. The driver's PA half is the mirror image of its PB half, so the two plate lines are equally long,
and its NMOS share a fourth deep n-well on VDD. Every deep n-well has an n-well tap ring on its own
potential and a substrate guard ring on VSS. Each 5 pF capacitor is four 25 um units (the 30 pF are 24),
because the kit's generator draws at most 30 um a side.

| Figure | Specification | Extracted |
|---|---|---|
| DRC errors, KLayout deck and Magic full rules | 0 | 0 and 0 |
| LVS | match | 114 devices and 8 ports match |
| Open-loop output at 10 uA, PG at VSS, slow_cold | at least 10.0 V | 11.45 V |
| Same at tt (reported) | | 12.67 V |
| Area | reported | 52,505 um2 |
| Extracted wiring capacitance | reported | 4.20 pF |

The extracted PA and PB lines each carry 856 fF, and every flying node 250 fF, of which 233 fF couple it to
its own plate line around the MIM edges.

The error amplifier is drawn the same way by `layout/error_amp.tcl`, which shares its small drawing
helpers with the pump core in `layout/draw.tcl`; `signoff run signoff/error_amp.toml` checks it.

![error amplifier layout](doc/error_amp_layout.png)

Its NMOS rows meet in the middle of the block, all in one deep n-well on VDD with an n-well tap ring and
a substrate guard ring on VSS. The PMOS rows lie beyond a routing channel on either side, and the
capacitors and resistors form the outermost rows. The input pair, the boost pair, the boost's threshold
sinks, the XM3/XM4 mirror and the comparator pair are each a common-centroid row of units between
dummies. FB and VREF run in the lower channel between VSS lines to the right edge, beside OVTAP; CLK, EN
and OV leave through the top edge, and PG through the left edge above XCC and XRZ. XCC and XCSS are two
30 um units each, because the kit's generator draws at most 30 um a side. The unit widths, lengths and
counts of the boost devices, XM7 and XMG6P are set at the top of the script; XMAT, XMB1 and XMB3 are nine
units each, three rows of three in series, drawn as the schematic's nine instances.

| Figure | Specification | Extracted |
|---|---|---|
| DRC errors, KLayout deck and Magic full rules | 0 | 0 and 0 |
| LVS | match | 147 devices and 9 ports match |
| PG slew upwards on a large error, slow_cold | at least 0.5 V/us | 8.79 V/us |
| Same at tt and fast_hot (reported) | | 10.7 and 12.6 V/us |
| Area | reported | 47,126 um2 |
| Extracted wiring capacitance | reported | 5.55 pF |

Figures from `signoff/error_amp.toml` in the whole run of 5202dc3, extracted. The slew rows read PG's
first jump off the clamp; after it PG climbs at the boost's current over XCC, about 0.63 V/us at
slow_cold, so the row's margin is smaller than its figure (`doc/failures.md`). The first drawing, with
the boost's single devices, read 0.92 V/us at slow_cold against 1.01 V/us on its schematic: besides
XCC, its extracted PG carried 139 fF, 90 fF of it across XCC's own plates, which the kit's Magic rules
add at about 42 fF for each 30 by 16 um unit on top of the MIM device.

## Notes

- The kit's combined `diode_pw2dn` model can't be simulated on a floating node (see `doc/failures.md`), and
  Magic extracts neither it nor `diode_ps2dn` outside the photodiode layer, so the pump core's schematic
  holds no well junctions and the extracted layout carries only the deep n-well's area capacitance.
- The clocked benches use gear integration; with the default trapezoidal rule the closed loop stalls.
- The design review of the plan and what covers each of its faults is in `doc/design_review.rst`.
