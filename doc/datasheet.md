# Alfhiv datasheet

Alfhiv is a regulated 9.0 V charge pump for SKY130 that biases one capacitive MEMS electrode from a 3.0 to
3.6 V supply over -40 to 125 C. Three cross-coupled voltage doublers on 5 pF MIM capacitors are clocked at
10 MHz from VREG, an internal rail that a PMOS pass device takes from VDD. A two-stage Miller amplifier
compares a tap of the output divider with the 1.2 V reference and sets VREG, so the loop regulates the clock
amplitude and never switches the output. A 5-bit tap trims the output at test, and a stacked switch connects
the electrode to the output or grounds it. Every device is a g5v0d10v5 transistor and every NMOS sits in
deep n-well.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | supply and ground |
| CLK | input | VDD logic | 10 MHz pump clock, 40 to 60% duty |
| EN | input | VDD logic | high runs the pump; low stops the clocks, turns the pass device off at once and the bias off, and VREG keeps its level; each rise restarts through the hold, the PG preset and the soft start; raise it only once VDD has settled within 3.0 to 3.6 V |
| VREF | input | 1.2 V | reference, about 10 kohm source, no DC current drawn |
| TRIM4..TRIM0 | input | VDD logic | trim code; a higher code gives a higher output, about 29 mV a code |
| SEL | input | VDD logic | high connects ELEC to VOUT, low grounds it |
| VOUT | output | 9.0 V | regulated output |
| ELEC | output | 0 or VOUT | one electrode, 1 pF |

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD | 3.0 to 3.6 V, settled |
| Temperature | -40 to 125 C |
| Clock | 10 MHz, 40 to 60% duty |
| Reference VREF | 1.2 V |
| Output capacitance, outside the macro | 20 pF |
| External load at VOUT | 1 to 10 uA |
| Electrode | 1 pF |

## Figures

Unless a row says otherwise, each figure is the worst of the tt, slow_cold (ss, 3.0 V, -40 C, low
passives) and fast_hot (ff, 3.6 V, 125 C, high passives) corners in the whole sign-off run of `.ci/run` on
a fresh clone of commit 5202dc3. In that run the pump core and the error amplifier are their extracted
layouts and the divider and output switch are schematics with estimated wire loads; the origin column says
which. Rows with a range and no corner give the range over the three corners.

| Figure | Limit | Worst value | Worst corner | Origin |
|---|---|---|---|---|
| Output at code 16, 10 uA, untrimmed | 8.865 to 9.135 V at tt | 9.005 V | tt | extracted core and amplifier |
| Output at code 16, every corner | 8.55 to 9.45 V | 9.004 to 9.016 V | fast_hot | extracted core and amplifier |
| Output after trim, code held at -40 and 125 C | 8.865 to 9.135 V | 9.018 V | slow_cold, 125 C | extracted core and amplifier |
| Output after trim, six mismatch samples | 8.865 to 9.135 V | 8.987 to 9.020 V | tt, 125 C | extracted core and amplifier |
| Untrimmed spread, sigma of six samples | reported | 74.3 mV | tt | extracted core and amplifier |
| Ripple, peak to peak | at most 60 mV | 5.0 mV | slow_cold | extracted core and amplifier |
| Start-up, EN to within 1% | at most 30 us | 15.0 us | fast_hot | extracted core and amplifier |
| Start-up overshoot | at most 2% | 0.37% | slow_cold | extracted core and amplifier |
| Restart at 1 uA after EN low for 5 or 20 us, to within 1% | at most 30 us (own row) | 10.7 us | fast_hot, 20 us | extracted core and amplifier |
| Restart overshoot, same | at most 2% (own row) | 0.065% | slow_cold, 20 us | extracted core and amplifier |
| Load step 1 to 10 uA, rebound of its deviation | at most 15% | 0.32% | slow_cold | extracted core and amplifier |
| Load regulation, output at 10 uA less output at 1 uA | reported | 0.36 to 0.67 mV |  | extracted core and amplifier |
| Line regulation, output at 3.6 V less output at 3.0 V, 10 uA, between settled outputs | reported | 0.47 mV | tt only | extracted core and amplifier |
| Output dip when SEL connects the electrode at 9 V | reported | 335 to 339 mV |  | extracted core and amplifier |
| Output's rebound past its level after that dip | reported | 1.9 to 4.0% of the dip |  | extracted core and amplifier |
| Output back within 0.1% after SEL rises | reported | 1.7 to 3.0 us |  | extracted core and amplifier |
| Loop phase margin | at least 60 deg | 64.4 deg | slow_cold | extracted core and amplifier |
| Loop crossover | reported | 174 to 225 kHz |  | extracted core and amplifier |
| Loop gain margin | at least 6 dB (own row) | 27.1 dB | fast_hot | extracted core and amplifier |
| Loop gain margin, PG-raising boost held on | at least 6 dB (own row) | 6.32 dB | slow_cold | extracted core and amplifier |
| Bias current after a 500 us supply ramp | at least 0.5 uA | 0.99 uA | tt | extracted core and amplifier |
| Electrode charge to 90% | at most 2 us | 12 ns | fast_hot | extracted core and amplifier |
| Electrode discharge below 0.5 V | at most 2 us | 22 ns | slow_cold | extracted core and amplifier |
| Supply current at 10 uA, tt | at most 250 uA | 103.7 uA | tt | extracted core and amplifier |
| Efficiency at 10 uA, tt | at least 20% | 26.3% | tt | extracted core and amplifier |
| Gate-oxide voltage, any device | at most 5.5 V | 5.05 V | slow_cold, 3.6 V | extracted core and amplifier |
| Drain-source voltage, any device | at most 11 V | 7.22 V | slow_cold, 3.6 V | extracted core and amplifier |
| Junction reverse bias | at most 11 V | 9.73 V | slow_cold, 3.6 V | extracted core and amplifier |
| Voltage across a MIM capacitor | reported | 8.12 to 8.14 V | 3.6 V | extracted core and amplifier |
| Output peak at power-up in 1 us, EN tied to VDD | at most 10.3 V | 9.49 V | slow_cold, 3.6 V | extracted core and amplifier |
| Output peak after a late clock and a clock gap | at most 10.3 V | 9.67 V | slow_cold, 3.6 V | extracted core and amplifier |
| Amplifier offset at FB, sigma of 30 samples | at most 5 mV | 3.16 mV | tt | extracted amplifier |
| PG slew on a large error, up and down | at least 0.5 V/us | 8.79 and 42.7 V/us | slow_cold | extracted amplifier |
| Boost threshold, sigma over mean of 30 samples | at most 0.2 (own row) | 0.102 and 0.066 | tt | extracted amplifier |
| Input tail's current against a saturated copy | at least 90% (own row) | 97.3% | ss, 125 C, 3.0 V | extracted amplifier |
| Model against transistors, regulated output | at most 50 mV | -0.04 to 0.009 mV | slow_cold | model against extracted core and amplifier |
| Sequencer bench on the model, failures | 0 | 0 of 124 cases |  | model |
| Sequencer unknown outputs after reset (Icarus) | 0 | 0 |  | logic |
| Sequencer routing violations, sky130hd at 10 MHz | 0 | 0 |  | routed logic |
| Sequencer setup and hold slack, 5% derate | at least 0 | 58.2 ns setup, 0.28 ns hold | ss and ff libraries | routed logic |
| Pump core area | reported | 52,505 um2 |  | layout |
| Pump core DRC errors (KLayout and Magic), LVS | 0, match | 0, match |  | layout |
| Error amplifier area | reported | 47,126 um2 |  | layout |
| Error amplifier DRC errors (KLayout and Magic), LVS | 0, match | 0, match |  | layout |

The start-up figures are from EN with VDD settled. With EN high while VDD ramps more slowly than 1 us,
the output follows the supply and its overshoot exceeds the 2% start-up limit.

Line regulation is between settled outputs. The loop does not reject a change of VDD: the output
follows it until the loop catches up, and a supply ramp of 0.05 V/us moved it by about 0.5 V.

Figures of the whole run, the runs behind them and the per-bench CPU are in the README. The untrimmed
spread is the sigma of six fixed-seed mismatch samples at tt, so it is a coarse estimate.

### MIM voltage

The stage 3 capacitors hold up to 8.13 V in the `stress` bench (code 31, 3.6 V, over the clock gap and SEL
edges), and about 7.3 V in normal operation at 9 V. The kit states its cap_mim_m3_1 model valid for 0 to
5.0 V across the capacitor, so the pump's charge transfer above 5 V relies on the model outside its stated
range. No figure here checks the capacitor's voltage coefficient or its reliability at that voltage.

## Main curves

The plots are made by `doc/plots.py` from the run folders of the whole run of 016468b, whose loop-gain
run injected five tones on a 25 kHz base; the benches now inject four on a 50 kHz base.

![start-up](startup.png)

Start-up from EN at the three corners (period averages of VOUT).

![load step](loadstep.png)

Load step from 1 to 10 uA and back.

![loop gain](loop_gain.png)

Loop gain T at the five injected tones of `ea_loop` in the run of 016468b, the loop broken at the
amplifier's input.

![output against code](trim_codes.png)

Output against TRIM code at 27 C and 3.3 V, predicted from the tap voltages of the `trim` bench's first run
(each code regulates its tap at the code-16 tap voltage).

![pump core layout](pump_core_layout.png)

## Trim at test

Each part is trimmed once, at 27 C and 3.3 V with the 10 uA load, by the on-chip sequencer
(`rtl/trim_sar.sv`), and the code is then held over supply and temperature.

1. Hold the part at 27 C and 3.3 V, with CLK running, EN high, SEL low and 10 uA at VOUT, and wait for the
   start-up to finish.
2. Set the tester's comparator to 9.000 V plus half an LSB (about 9.015 V), on VOUT averaged over one clock
   period. The half LSB makes the truncating search end on the code nearest 9.000 V.
3. Load the settle count and pulse START. For each bit from the MSB down the sequencer applies the trial
   code, waits the settle count, reads the comparator through two synchronising flops and keeps or clears
   the bit. BUSY is high during the five steps and DONE rises at the end, with TRIM holding the result.
4. Measure VOUT at the held result.
5. Write the result to the chip's non-volatile memory.
6. Reset the sequencer, so that TRIM follows the stored code, and verify VOUT again.

The settle count must cover the slowest step of the search. Clearing a bit of the MSB's weight drops the
target by about 240 mV, and the output falls only through its load (about 0.44 us at 10 uA into 20 pF),
after which the loop's slow tail decays with about 3 us (`loadstep` at fast_hot). A count of 150 clocks
(15 us) covers the fall and five time constants, and the tester's 1 us average adds its own lag within
it. On transistors at tt, 27 C and 3.3 V (`make trim-cosim`, `doc/trim_cosim.md`) the search with this count
took 76.5 us and ended on code 16 at 9.0058 V, the code that the `trim` bench picks there. Without the 10 uA load the
fall takes about ten times longer, so a part trimmed with a lighter load needs a larger count; the
sequencer's bench on the model uses 250 clocks, which also covers a part with no external load.

## Open items

The rows and items still open stand in `signoff/pending`, which CI prints. At this revision they are:

| Item | Best figure or state |
|---|---|
| Area of the whole macro | the pump core (52,505 um2) and the error amplifier (47,126 um2) are drawn |
| Crossings outside the locked corners (`doc/crossings.md`) | at fast_cold (ff, 3.6 V, -40 C) the amplifier's bias start-up relaxed at 1.05 MHz, 145 mV peak to peak at the output, until XMSD was widened, and the 1 to 10 uA load step also missed its 15% limit there; the crossings have not been run again since (`doc/failures.md`) |
| Review of the amplifier change | the fast_cold crossing to be run again; PG's climb from the clamp after its first jump is the boost's Miller slew, about 0.63 V/us at slow_cold (`doc/design_review.rst`) |
| Divider, output switch and assembled macro | not drawn; their limits are copied from the lock |
| Review of the first release | the whole run over 25 minutes and 150 CPU-minutes (46.4 min, 296 CPU-min); the divider's loaded flatness (`doc/design_review.rst`) |
