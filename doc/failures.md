# Design failures

Short notes on what failed while the macro was brought up, why, and what was changed.

## Transient stalls on the stage p-well diode
The first closed-loop `regulate` run at tt reached only 0.2 ns in a minute, with a time step near
1e-14 s and ringing of a few mV on N1 and N2. A pump-only deck stopped with "timestep too small".
Removing diodes one at a time showed the cause: the kit's combined `diode_pw2dn` subcircuit sets its
series resistance to 900e-12 ohm per unit area, about 3e-12 ohm for a stage's p-well, and with its anode
on a floating pump node the matrix can't be solved to the needed accuracy. With rs = 900 ohm in a private
copy the same deck ran in 4 s. The same model on VSS (the other blocks) and `diode_ps2dn` cause no trouble.
Fix: each stage's p-well to DNW junction is an estimated capacitor (35 fF for 120 um2 and 44 um at about
2 V reverse bias) between IN and OUT. The PMOS n-well junction to a low flying node sees the same
OUT - IN, so the stress scan still covers that voltage.

## Closed loop stalls in the divider tree with the default solver
With the diode fixed, `regulate` stopped at 4 us with "timestep too small" at a tap-tree NMOS while the
overvoltage comparator gated the plates. Gear integration ran through in 64 s for 10 us and KLU in 46 s.
KLU was first set for every simulation, which brought two more failures. With the clock stopped,
`bias_startup` needed about 40 Newton iterations a time point at slow_cold and fast_hot and ran past 30
minutes, against 1 s with the default solver. In the mismatch samples of `trim`, the operating point under
KLU stepped a res_xhigh_po body expression out of range ("out of range for ^"), which voids the run.
Fix: the default solver everywhere, and `method=gear` in the clocked decks.

## Divider tap response 13% low in the mid band
After a drop from the overvoltage limit, FB still read 5 mV above VREF 10 us after VOUT had settled, so
VOUT crept by about 40 mV. The block bench showed FB 1.24 dB low and VMID 0.40 dB low from 1 kHz to 1 MHz:
the capacitors had been sized from the string's resistances alone, leaving out the wire loads and the
tap tree. Fix: MIM sides of 32.6, 26.2 and 40.3 um (were 31.5, 26 and 43.2), which bring FB within
+0.03 dB and VMID within -0.02 dB of their DC ratios on the block bench at tt.

## Wind-up at the first closed-loop start
With only VOUT, N1, N2 and VREG set by `.ic`, the amplifier's operating point put PG at 1.8 V, VREG went to
VDD, and the pump ran to the overvoltage limit (10.0 to 10.45 V) for 15 us before PG slewed up. The
amplifier's large-signal slew is set by its degenerated input pair (about 50 nA into 3.9 pF), so PG
moves about 0.04 V/us. The overvoltage comparator held VOUT below 10.5 V meanwhile. Fix in the benches:
PG and VREG also start at their operating point. The slow slew is kept in view by `startup` and `stress`.

## Faster compensation overshoots
With the closed loop's 6 us tail in view, a third of the Miller capacitance (1.37 pF with the same 1.6 Mohm)
was tried. On the amplifier's block bench the load step settled in 7.6 us instead of 24 us, but in the
whole macro at tt start-up overshot 5.6% and the load step 9.1% (1.0% and 1.7% before). 1.9 pF and 2.5 pF
gave 4.9% and 3.7% at start-up, and a slower soft start with 1.37 pF gave 3.6%. Fix: the 3.9 pF capacitor
stays, and the trim bench starts each run from the state the previous run settled to.

## Wind-up when the clock starts late
`stress` at tt and 3.6 V, with EN high and CLK starting 30 us after VDD, took VOUT to 11.02 V within
1.7 us of the first clock: 6.06 V on a level-shifter cascode gate and 11.02 V across the stage-3 PMOS
well junction. The amplifier had wound PG down to its clamp while the pump was idle, and the overvoltage
comparator can't stop a pump that starts at full VREG in time. The soft-start restart on a returning
clock was missing. Fix: a clock watch in the amplifier (two 0.2 pF nodes, each emptied by one phase of
CLK and refilled by 0.2 uA) raises the hold when CLK stops high or low, so PG is parked at VDD and the
preset and soft start run again when CLK returns.

## Stronger PG pull-up moves the output
To recover PG faster after the preset, XM7 and its preset copy were doubled to 4 uA. At tt the load step
went from 1.7% to 3.3% and start-up to 30.3 us, and the regulated output fell by 25 to 50 mV: with
0.6 uS in the input stage, the mirror's changed drain voltage is a systematic offset. Fix: XM7 stays at
2 uA, where V1 sits within 10 mV of the mirror's diode.

## Divider lagged behind a fast output rise
In the same `stress` run at power-up (code 31, 3.6 V), VMID read 4.70 V and the overvoltage tap 1.144 V
while VOUT was at 9.99 V, so the comparator tripped at 10.9 V. The 0.8 pF on the output switch's cascode
gate was charged from VMID through the selecting PMOS whenever VMID was above VDD, which loaded the
divider's middle. Fix: 0.1 pF there; the switch's block bench still holds VMID within 11 mV of VOUT/2.
Power-up then peaked at 10.30 V with 5.21 V of gate oxide and 10.30 V of junction bias at tt.

## Held trim run not settled at the fast hot corner
In the whole run (`.ci/run`, schematic, gear), code 16 was trimmed to 9.003 V at 27 C and 3.3 V on the
fast corner, and the held run at 125 C and 3.6 V then read 9.48 V. A 60 us rerun of that held step from
the same state read 9.98 V at 23 to 25 us and 9.02 V at 58 to 60 us. The output was still coming down,
so the circuit wasn't regulating off. The held run started with PG at its 3.3 V value, where the pass
PMOS at 3.6 V takes VREG to VDD and the overvoltage comparator holds VOUT near 10 V. PG then took about
25 us to slew up by 0.5 V, and the loop's slow tail came after that. Fix, in the bench: PG starts moved
by the supply change, the held run lasts 40 us, and it prints its drift over the last 5 us.
The `regulate`, `loadstep` and `electrode` benches had the same start, with PG at its 3.3 V value. PG
now starts a fixed drop below VDD, and `regulate` at fast_hot reads 9.029 V instead of 9.148 V. At
fast_hot the `loadstep` bench still starts on the overvoltage limit at 1 uA and leaves it only after
about 17 us, so its light-load value is not settled before the step.

## MIM generator stops at 30 um
A first trial asked the kit's generator for the 50 um square pump capacitors and got 30 um squares
with "Capacitor width must be <= 30.0" in the log. The generator clamps both sides to 30 um. Fix: every
5 pF capacitor is four 25 um units and the 30 pF decoupling is 24 of them, and the schematic lists the
same units, so LVS compares like with like. The kit's model widens every side by 0.15 um, so the four
units give 0.6% more than one square (5.06 pF against 5.03 pF at tt).

## First DRC of the drawn core
Magic's full rules found three kinds of error in the first complete layout: via3 cuts drawn 0.28 um wide
(via3.1 asks for 0.32 um with its enclosure), 0.16 um2 metal3 pads at the stacked vias of the flying nodes
(met3.6 asks for 0.24 um2), and metal2 closer than 0.14 um where the plate line's via had been put among
the metal2 columns of the driver's output devices. Fix: 0.32 um via3, 0.5 um metal3 pads, and the plate
via outside the outermost column with a metal3 jog to the plate line.


## Degenerated input pair set the untrimmed spread
The amplifier's input pair had split tails joined by a 2.7 Mohm res_xhigh_po to set 0.6 uS. On 30
fixed-seed mismatch samples of the `amplifier` bench (tt, schematic) its offset at FB had a sigma of
63 mV, because every tail and mirror current mismatch appears as that current times the resistor.
Fix: an undegenerated pair of long devices on a long NMOS mirror, about 0.9 uS at 0.3 uA of tail. The
same bench then gave a sigma of 2.7 mV. A first version had each side as two 2/20 PMOS in series (2.6 mV),
but in `stress` at tt the floating middle node of the FB side went to -5.6 V while VDD rose in 1 us and
read as 5.6 V of gate oxide, so each side is now one 2/20 device.

## Slew boost into CZ limit-cycled
The first slew boost mirrored eight times each side's current of a sense pair beyond a 25 mV threshold
into CZ, between the nulling resistor and the Miller capacitor. `regulate` at tt then swung ±1 V at
about 240 kHz (ripple figure 181 mV) and `loadstep` dipped 1.5 V. Current fed into CZ bypasses XRZ, so
the boost path is a pure integrator in front of the 20 kHz plant pole. Fed into V1 the boost sees the
same zero as the input stage. With the 25 mV threshold the start-up then fell into a relaxation
oscillation of ±0.4 V: the proportional kick through XRZ threw PG from one threshold to the other.
Fix: the boost enters V1, the sense pair is 2/4 so the threshold is about 60 mV at FB (450 mV at VOUT,
beyond the load step's dip), and the mirrors are four times, up to about 1.3 uA.

## Start-up tail was the Miller capacitor's own time constant
With the new amplifier, `startup` at tt still took 29.6 us, with the output 0.5 V short at 18 us and a
5 us exponential tail after it. The run's CZ node sat at 0.02 V when the preset released while V1 sat
at 0.9 V: during the preset V1 was tied to the copy of the output stage but CZ reached it only through
XRZ, whose time constant with XCC (5 us) is longer than the preset. The recovery of CZ was the tail.
Fix: XMCZ ties CZ to the same node during the preset. Start-up at tt then settled in 12.7 us with
0.24% overshoot and a final drift of -0.44 mV (schematic pump core).

## Extracted pump core has no named devices
`regulate` on the extracted pump core stopped on its `save` line: the pass PMOS and the stage-3 PMOS are
fingers X0 to X149 of Magic's flat netlist, so `@m.xdut.xpump.xdriver.xpass1...` no longer exists.
Fix: the macro benches probe nets only. The supply split and the reverse charge per edge, which
needed device currents, are no longer printed by `regulate`.
## Divider overflow in a trim mismatch sample
In the whole run, mismatch sample 4 of `trim` at -40 C printed "out of range for ^" from the kit's
res_xhigh_po body, so the row got no value from it. The sample's own deck, run again with plain
ngspice, printed the error twice: "6.88677e+283, 2 out of range for ^" in `xrtop3` while solving the
start of the code 18 confirming run at 27 C, and "7.27442e+156, 2 out of range for ^" in `xrtop7` while
solving the start of the held run at -40 C. Each time dynamic gmin stepping then found the right point,
and the run went on to code 18, 8.940 V untrimmed and 8.988 V held, but signoff voids a run that prints an
error. A deck with only that start and a 1 ns transient (seed 4, code 18, the confirming run's initial
conditions) shows the same error in 2 s, in `xrmid4`, at both temperatures.
The kit scales the body by 1.1228 - 0.1228 sqrt(1 + (1.304 Efac V)^2), which reaches zero at about
716 V across a 76.65 um segment of the upper leg and is negative beyond it. The `.ic` holds VOUT, N1, N2,
VREG, PG, V1 and CZ, but the divider's 50 free nodes start from 0 V after each `reset`. When one Newton
iterate puts several hundred volts across one segment, that segment's conductance turns negative and the
next iterates run away until the square overflows. Which sample and which segment this hits depends on
the mismatch draw and even on the seventh digit of the start (rounding moved it from `xrtop3` to
`xrmid4`). The product never has more than 0.6 V across a segment.
Fix, in the benches: a `.nodeset` on every divider node, the settled state's ratios scaled to the run's
VOUT start (`tests/cases/settled.spice`). In the 1 ns deck the error is gone at 27 C and at -40 C, and
the start that Newton finds is the same as before to within 1e-8 V (tap 16 at 1.1938223 V either way).
From that same start, samples 1 to 6 behave alike, and only sample 4 failed without the nodeset. The whole sample 4 deck at
-40 C then runs without an error and keeps its values: code 18, 8.93994 V untrimmed and 8.98827 V held
with 2.25 mV of drift. An `.ic` on the same
nodes also removes the error, but it holds tap 16 3.9 mV away from the sample's own ratio, and the loop
has to recover from that.

## A looser charge tolerance broke the pump's periodic state
A study of the closed loop's CPU time found `chgtol=1e-12` 4.3 times faster on a 12 us `regulate` at tt
with every figure within a tenth of its margin. Set for the whole macro, the 80 us `settle` run at tt
then drifted 8.7 mV in its last 5 us: sampled at the same clock phase every 0.8 us, VOUT wandered by 30 to
60 mV, where the same deck at the default tolerance repeated to 0.1 mV. The looser charge control lets
the error of each plate edge accumulate instead of cancelling. Fix: the default `chgtol`. The closed-loop benches keep the larger maximum step (5 ns), whose periodicity
was not checked in the same way; in the whole run `regulate` drifts at most 1.3 mV over its window.
A second try at `chgtol=1e-13` (with KLU) kept the 80 us `settle` run at tt steady (0.000 mV over its
last 5 us, the same 9.0058 V as the default), and `regulate` ran in 2.3 min a corner instead of 3.8, but
its drift over the measuring window was -9.7 mV at slow_cold and +4.2 mV at fast_hot (`signoff sim`,
extracted pump core), against at most 1.3 mV at the default. The default stays.

## Slow tail after a load step
With XCC at 3.9 pF and XRZ at 1.26 Mohm the amplifier's zero sat at 28 kHz. After the 1 to 10 uA step
the output dipped 189 mV and then crept back by 29 mV over the last 10 us of the 20 us heavy phase at tt,
42 mV at fast_hot (`loadstep` through `signoff sim`, extracted pump core). The same tail made start-up at
fast_hot creep 2.2 mV in its last 5 us at 50 us. A start-up run at fast_hot saved every 2 us showed PG
steady at 2.730 V from 12 us on while CZ rose through XRZ from 0.731 V towards V1 (0.839 V), 110 mV apart at
10 us and 2 mV apart at 40 us. The fresh review of the amplifier found the same doublet in a linear model.
On `loadstep` at tt we tried XRZ 1.5 and 2 times longer (26.7 and 21.8 mV of creep), XCC 1.5 times
larger (42.1 mV), XCC at two thirds and one half (12.5 and 3.1 mV), and one half with XRZ 1.5 times
longer (10.9 mV). Fix: XCC at 1.9 pF. The phase margin at tt falls from 74 to 68 degrees. At fast_hot the
output still creeps 11 mV after the step, so the heavy-load drift stays open there.
The period averages of that fast_hot run after the step fall off by half every 2 us: a time constant of
3.0 us, 13.8 mV of the 205 mV dip left 10 us after the step. The heavy phase is now 26 us, so its last
10 us begin 16 us after the step.

## Held trim runs started with a kick
The held runs of `trim` started from the 27 C state moved by the code's shift and drifted up to 43 mV
over 25 us. From settled states at each held temperature (`make settled`) the nominal runs drift at most
1.3 mV in their 10 us window in the whole run of 89a26f3 (extracted pump core), except at fast_hot and -40 C (6.3 mV), where the run drops 7 mV in its first
2 us from a state whose own drift was 0.65 mV; that cause is not found. The mismatch samples drifted up
to 59 mV, because each sample needs its own V1 for the same PG: the state's V1 and PG disagree through
the output stage's mismatch, PG is thrown at the start and the Miller capacitor recovers with the loop's
slow tail. The held run now moves V1 and CZ together by the sample's settled V1 less the state's own
period average of V1 (an instant of V1 carries 2 to 3 mV of clock ripple, which kicked the nominal runs
too). In the same run the samples still drift -7.9 to +40 mV, because their first runs of 10 us have not
settled either (up to 22.6 mV late in the run), so this is open.
Period averages of the mismatch samples' runs at tt, -40 C (`signoff sim` with the samples' waveforms
written) showed the mechanism: V1 reaches the sample's own value within the first clock period, but CZ
starts at the state's and follows only through XRZ and XCC. While it does, the input pair carries the
charging current, so the output sits off by up to 20 mV and recovers with the loop's slow tail (about
3 us). Sample 6 needs 18 mV less V1 than the state at 27 C but the same V1 as the state at -40 C, so the
shift measured at 27 C threw its held run by 41 mV.
Fix: each run starts with a 0.5 us probe that reads the sample's V1, and the run proper starts with V1
and CZ there. The first runs' late drift fell from -22.3..+6.0 mV to -2.2..+5.8 mV and sample 6's held
drift from 41 to -9.2 mV, but the held runs of samples 2, 3 and 6 still drifted 7 to 10 mV between 2-4 us
and 10-12 us: the sample's PG and output at the held temperature differ from the moved state's as well,
and that difference also decays with the slow tail. The held run is therefore 16 us long and read over its
last 10 us.

## Load step from the settled state restarted
The first `loadstep` from its settled 1 uA state raised the hold at once. The state holds no clock-watch
node, and the operating point with CLK low leaves IDLEA charged, so the watch reads a stopped clock. Fix:
the bench sets IDLEA and IDLEB to 0 V, as the other benches that start from a settled state do.

## Halving the Miller capacitor slowed PG's rise from the clamp
With XCC at 1.9 pF the `amplifier` bench's upward slew at slow_cold fell from 2.6 to 0.99 V/us (whole run
of 89a26f3, schematic), and to 0.45 V/us at the slow_cold_high_passives crossing (`make crossings`),
under the 0.5 V/us of the own row there. The fresh review of the amplifier (item A4) puts the limit in
XM7, which sources only about 1.4 uA at slow_cold; why the smaller capacitor made the bench slower is not
found. Not fixed: a larger XM7 moves V1, so every settled state must be made again. The crossing stays
open in `signoff/pending`.
Later found: from the clamp V1 is pulled low and PG can rise only as fast as XCC charges through XRZ,
unless XM7's current times XRZ exceeds CZ's lead over V1, in which case CZ rises with PG. With 3.9 pF the
lead was smaller than that product, with 1.9 pF larger. Fix: XM7 and its preset copy XMG6P at w=6
(1.5 times). The `amplifier` bench then gives 8.2 V/us at the slow_cold_high_passives crossing (w=5 gave
2.5 V/us, w=4 0.54 V/us with the new boost).


## Sequencer searched on the complement of the code
The first sequencer held the complement of the trial code, on the belief that a higher code lowers the
output. The divider runs from VOUT through TAP0 down to TAP31 and code n regulates tap n, so a higher code
selects a lower tap and raises the output (code 0 about 8.55 V, code 31 about 9.47 V, `model` bench). The
complement would have searched away from 9.000 V. The first parameter sets of the model had their tap
ratios in the same wrong order. On them the sequencer bench failed 118 of its 124 cases with the complement
sequencer and 91 with the corrected one, and with both corrected it fails none.
Fix: the search register is the code itself, and the model's ratios come from the taps measured at each
corner.

## Sequencer idle under d_cosim
In the first `make trim-cosim` deck the sequencer never raised BUSY, although the same wrapper ran a search
in plain Icarus. The wrapper had no timescale, so Icarus counted in seconds and every event that ngspice
passed in fell at time zero. Fix: a 1 ns timescale in the wrapper.
With the timescale, the sequencer still saw no clock edge when its clock came from the analog CLK through
an adc_bridge, while reset and start passed through the same kind of bridge (0.5 us probes of the deck
with a pass-through wrapper), so its clock is now a 10 MHz d_osc. The first full run then searched, but
the written BUSY and DONE vectors took the names of the deck's digital nodes and held no waveform, so the
post read no search. Fix: the digital nodes are named apart from the written vectors.

## The CZ fault was hidden by the VREF step
With the planted CZ preset fault the output sat at 8.457 V at tt, below the function rows, but the
`regulate` post raised an error on the VREF step that the faulty loop did not follow, so the run gave no
figure and signoff counted no row going from pass to fail. Fix: the post prints every figure of the
measuring window first, and a step that is not followed or is not inside its band at the end prints
`step_settled = 0`, which its own row fails. On the patched copy at tt (`signoff sim`) the post now
prints 8.457 V, and function_typical, function, regulate_drift and vref_step_settled fail.

## A looser reltol drifts the closed loop
For CPU we tried reltol 3e-3 on `regulate` at the three corners. The run took a third less CPU, but the
output drifted -2.6 to -3.4 mV over its 10 us window against -0.4 to +0.8 mV at 1e-3, as `chgtol` had done
before, and `ea_loop` at fast_hot read 72.7 instead of 70.0 deg. Not used for the closed-loop benches. The
`stress` sequence, which judges peaks and not drift, runs at 3e-3 (`doc/simulation_cost.md`).

## A trim run paused on a clock edge moved the held run
The first whole run with trim runs that stop once settled (`.ci/run` on a fresh clone of dedf3fd) missed
trim_held_drift at slow_cold, -40 C: 8.40 mV against 5 mV. Its first run had paused at 6.0005 us, half way
up a CLK edge, and the held run's probe then read V1 55 mV below the state's, against 0.03 mV with the
same deck run to its end or paused while CLK was low. The operating point of each new run starts from the
last solution, and nodes that no `.ic` holds settle by that start. Fix: the first run pauses only at 5.99,
7.99 and 9.99 us, 40 ns into the low half of a period; the held run at that corner then reads 9.0048 V
with 1.28 mV of drift (`signoff sim` at slow_cold, -40 C), against 9.0047 V and -0.12 mV from the fixed
run. Which node keeps the edge's state has not been traced.

## The drawn amplifier's devices came out empty
The first GDS of `layout/error_amp.tcl` held every generated cell without a shape, and LVS found no device.
The script had procs named `units`, `snap` and `tag`, which replace Magic's own commands of those names,
and the device generators call `units` while they draw. Fix: the procs are named apart from Magic's
commands.

## Two fingers moved the amplifier's bias
On the first extracted amplifier the upward PG slew at tt read 1.17 V/us against 1.80 V/us on the
schematic. With the wiring capacitance taken out it still read 1.31 V/us, and drawing only XMB2 of the
schematic as two 4 um fingers gave the same 1.32 V/us: the kit's models are binned by width, so two 4 um
fingers are not one 8 um device, and the constant-gm bias came out about 25% low (VBP 10 mV higher). Fix:
every device is drawn as one finger, as the schematic writes it. The slew then reads 1.47 V/us at tt, with
DC points that agree with the schematic's, and the rest is the drawn PG, V1 and CZ wiring.

## Resistor lengths off the 0.01 um grid
The snake resistors of the amplifier were first given segment lengths on a 0.005 um grid, and Magic
extracted some of them about 1.5 um long: 12.975 um for XRB against 12 um in the schematic, which LVS
refuses. A segment of 5.335 um extracted 12.175 um and one of 5.34 um extracted 12.01 um. Fix: segment
lengths on the 0.01 um grid, chosen so that the extracted length, about 0.2 um more for each bend,
matches the schematic within 0.05%.

## A supply ramp moved the output by half a volt
The first line-regulation bench moved VDD from 3.3 to 3.0 V and on to 3.6 V at 0.05 V/us, each level held
8 us (`signoff sim` of `line` at tt, amplifier as a schematic). The output fell to 8.47 V on the way down
and stood at 9.47 to 9.53 V while the supply rose, and 8 us after each ramp it was still 30 to 35 mV/us
away from 9 V, so the printed "regulation" of 117 mV was the tracking error. The output follows VDD one for
one, and the loop moves PG only as fast as the input pair's 0.9 uS charges the Miller capacitor: holding PG
on a ramp of 0.05 V/us needs about 100 mV at FB, which the boost cuts to its threshold of about 60 mV, or
0.47 V at VOUT. An earlier try with 1 us supply edges left the output 0.55 V low and 0.73 V high. Fix: the
bench reads the output at 3.0 V and at 3.6 V from settled states of their own, one run after the other, so
the figure is the DC line regulation. The response to a supply ramp is a property of the design, which
the specification does not bound; it is reported in the review table.

## The drawn amplifier lowered the phase margin
With the amplifier extracted, `ea_loop` read 65.2, 61.8 and 67.7 deg at tt, slow_cold and fast_hot,
against 67.8, 65.0 and 69.3 deg on its schematic. The kit's Magic rules add about 42 fF across each
30 by 16 um MIM unit, 90 fF across XCC, and PG and V1 gained 49 and 51 fF to the substrate. At slow_cold a
longer XRZ raised the margin: 60.5 deg with 200 um, 61.8 with 220 um and 62.7 with 240 um.

## A settle run stopped on a divider overflow under KLU
With KLU in the settle configuration, the first operating point of the settle bench at ff, 27 C, 3.3 V
(`fast_hot_27`) put 1.9e159 V on the body of a res_xhigh_po segment of the divider. ngspice recovered
through gmin stepping and the state drifted only 0.001 mV, but the error line voids the run, so
`make settled` stopped. The settle bench had no nodeset on the divider, which the other benches take
from their states. Fix: the settle bench starts the divider's Newton from the tt state's ratios at
9.0 V, as the other benches do. Rerun at that corner with KLU: no error, and the same V1 average
(0.88646 V) as the voided run.

## Boost threshold spread came mostly from the bias
Thirty fixed-seed samples of the `boost` bench at ff, -40 C, 3.6 V gave a threshold of 47 mV with a
sigma of 15 mV on the up side and 16.5 mV on the down side, 3 sigmas from zero error. Keeping mismatch
on one group at a time gave 6.0 mV from the boost pair, 6.0 to 7.5 mV from the sinks, 0.5 mV from the
mirrors, 6.4 mV from the tail XMAT, 7.9 mV from XMB1 and 6.5 mV from XMB3, and nothing from XMB2 and XMB4.
The threshold is where the pair's share of XMAT's current meets the sink's copy of IB, so every device
between VBP and XMAT and between VBP, NB and the sinks sets it, and a 1% ratio error moves it by about
5%. Area on the pair and sinks alone left 12 mV. Fix: XMAT, XMB1 and XMB3 as three rows of three w=2 l=4
units in series (the same W/L and unit length at nine times the area), the pair as four w=1 l=8 units a
side and the sinks as four w=1.25 l=17.5 units. The sigma is then 5.0 to 7.4 mV at the three corners and
at ff, -40 C, 3.6 V, under 0.14 of the mean on either side.

## Boost held on left 2.6 dB of margin
`ea_loop` with the PG-raising mirror held on by a bench current into UPX, with the mirrors at four times,
crossed over at 1.9 MHz (tt) and 2.3 MHz (slow_cold) with 41 and 35 deg, and the phase was still above
-180 deg at the 2.95 MHz tone, where T was -4.7 and -2.6 dB. The boost raised the gain from FB about
ten times. Fix: mirrors of two times (XMUZ and XMDM w=2). The same runs then gave 10.1 and 8.3 dB at
2.95 MHz with 62 and 58 deg. The `amplifier` slew rows hold with the smaller mirrors (8.2 V/us up at
the slow_cold_high_passives crossing), since XM7 now sets the rise from the clamp.

## The amplifier bench rings at fast and cold corners
At ff, -40 C, 3.6 V the `amplifier` bench's own loop (pass devices, 30 pF, a resistive tap to FB)
oscillates at 4 to 5 MHz with 85 mV at FB before the error steps, and did so before the boost was
resized; since then the boost fires after the 15 mV step and the swing reaches the rails. The bench's tap follows VREG
directly, so its loop keeps far more gain at MHz than the macro's, where the pump, the output capacitor
and the FB filter lie between VREG and FB; a tap of 55 kohm in place of 545 kohm rang harder. Not fixed:
the offset is read at the operating point and the slew on the 1.2 V steps, which open the loop, so only
`slew_small_vus` (no row) is disturbed there.

## Mirror middle nodes lifted to 7 V at power-up
With the resized boost and bias, `stress` at tt gave 6.31 V of gate oxide on XM3A in the 1 us VDD ramp,
and at slow_cold the divider string then ran to about 1000 V. M3S and M4S, the middle nodes of the
input mirror's two stacked units, rose from 0.2 to 7.3 V in 50 ns while D1 rose from 0.2 to 1.0 V and
neither unit carried more than 0.1 uA. The same excursion reached 5.9 V with the first amplifier, 0.5 V
short of the limit, and a 0.1 ns step or a reltol of 1e-5 left it unchanged. The schematic gives these
nodes only the units' own 0.29 um2 diffusions, so the model's transcapacitances lift them unopposed.
Fix: an estimated wire load of 1 fF on each middle node (0.5 fF held them to 5.2 V, 1 fF to 4.0 V);
the drawn amplifier's extraction replaces it.

## The boost's current against its gain margin when held on
Figures from single `signoff sim` runs on the extracted amplifier at slow_cold. With the mirrors at two
times and XRZ at 220 um, `ea_loop` with the PG-raising boost held on read 5.8 dB of gain margin (phase
through -180 deg at 2.07 MHz) and 36 deg at 1.23 MHz, against the 6 dB row; without the boost it read
63.9 deg and 28.6 dB. Mirrors one to one gave 13.1 dB and 62 deg held on, but PG's rise from the clamp
in `amplifier` then read 0.33 V/us at tt and 0.27 V/us at slow_cold, under the locked 0.5 V/us; 1.25 and
1.5 times read 0.28 and 0.30 V/us at slow_cold. A shorter XRZ with two times raised the held-on margin
(200 um: 6.7 dB, 180 um: 7.7 dB) and lowered the boost-off phase margin (62.6 and 60.7 deg), but the rise
then read 0.41 and 0.42 V/us at slow_cold.
The rise is a Miller slew. Once V1 sits near 1.0 V, PG climbs at the boost's current over XCC: about
1.2 uA over 1.9 pF, 0.63 V/us, with two times (28 to 29 us of the `amplifier` run at slow_cold) and half
that with one to one. The row's window, 30 to 70% of the swing up to PG at 32 us, falls on a first jump
of PG at 220 um (7.98 V/us at slow_cold) and on the slower climb at 200 and 180 um, so the met figure has
little margin, and one of the 30 mismatch samples at slow_cold read 0.29 V/us (the row judges the
nominal run). The held-on gain and the boost's large-signal current both scale with the mirror ratio and
the boost's tail, and their quotient is set by the threshold, so no mirror ratio meets both; the
architecture's boost of at least 2 uA needs a smaller XCC or a boost whose gain is low near its
threshold. Not fixed: the mirrors stay at two times and XRZ at 220 um, and the held-on gain margin is a
listed miss.

## The load step rang at slow_cold with the first drawn amplifier
In the whole run of the first drawn amplifier, `loadstep` at slow_cold dipped 180 mV on the 9 uA step and
then rebounded 41.7% of the dip past its final value, against 15% (tt and fast_hot 0.03 and 0.06%). A
rerun with PG, V1, CZ and the boost's nodes saved showed the PG-lowering side of the old boost (two w=1
l=4 units a side, sinks two w=1 l=6.5) firing at 20 mV of error at FB: DNX rose from 0.22 to 0.83 V over
1.6 us of the dip, then PG fell 84 mV within 0.2 us, VREG jumped 0.25 V and the output ran 75 mV past its
level. The boost threshold was meant to lie near 60 mV, but at slow_cold the old sizes put it far lower.
Fix: the boost resized for its mismatch window (above: threshold 49 to 82 mV over 30 samples at
slow_cold on the extracted amplifier). `signoff sim` of `loadstep` at slow_cold from the states made
again then read a 182 mV dip and 0.27% rebound.

## A limit cycle near 1 MHz at fast_cold
`make crossings` on 2026-12-25, with the pump core and the amplifier extracted, read -1.781 mV of final
drift in `startup` at fast_cold (ff, 3.6 V, -40 C, high passives) against the ±1 mV row; the same run on
the schematic amplifier read 1.075 mV on 2026-12-23, and the four other crossings read 0.41 mV or less.
The same deck run for 100 us with the loop's nodes saved (plain ngspice on that run's netlists, the
divider and switch as schematics) showed why: from 20 us on the output never settles but swings 145 mV
peak to peak in a limit cycle at 1.05 MHz, whose period averages carry 49 mV at the fundamental and
18.5 mV at 2.1 MHz, with PG, VREG and V1 moving with it and hold and preset low. The drift row read one
phase of that swing. The ripple limit of the specification is 60 mV peak to peak. These conditions are
also those of `trim`'s held run at fast_hot, -40 C, whose waveform was not read.

Runs of the same deck narrowed it down (output swing from 25 to 40 us; the first row is the 100 us run,
the others ran 40 us):

| Variant | Output, peak to peak | Largest tone of its period averages above 500 kHz |
|---|---|---|
| As built | 158 mV | 1.07 MHz, 43.6 mV |
| XCC doubled | 151 mV | 1.07 MHz, 43.3 mV |
| XCC halved | 158 mV | 1.07 MHz, 44.6 mV |
| 0.5 uA drawn out of UPX and out of DNX, meant to hold both boost sides off | 169 mV | 1.0 MHz, 41.3 mV |
| PG held at its average, 2.497 V, by a bench source (loop open) | output still rising | 0.53 MHz, 0.15 mV |

So the cycle needs the loop through the amplifier, but neither the Miller capacitor nor the boost sets
it. Read in clock-period averages (60 to 63 us of the 100 us run), each cycle starts as FB falls through
about 1.198 V: PG then rises from 2.50 to 2.66 V within two clock periods, against the sign that a low
FB asks for, and CZ with it through XCC; VREG falls by 55 to 95 mV and the output by 70 to 80 mV in 0.2
us. PG then drops to 2.40 V, VREG rises to 2.02 V and the output returns 50 mV above its level and
decays over 0.6 us before the next kick.

A 30 us run with 34 of the amplifier's inner nets saved found the cause in the bias start-up. KICK,
which XMSD (w=2 l=4, gate on NB) should hold low once IB flows, climbs from 0.25 to 1.0 V in the 0.4 us
before each event, as the three l=20 PMOS above it out-pull XMSD at ff, 3.6 V, -40 C. XMST then pulls
VBP down by 90 mV, the bias currents rise, the clamp's VCLS jumps from 1.56 to 1.94 V and lifts PG, NB
rises, XMSD empties KICK to 0.18 V, and the bias relaxes again: a relaxation oscillator of the start-up
circuit that the loop carries to the output. With XMSD four times wider (w=8 l=4) in the same extracted
netlist and nothing else changed, KICK stayed at 25 mV, the tone above 500 kHz fell from 34 mV to 0.5 mV
and the output's swing from 20 to 30 us from 171 to 37 mV, most of the rest being the start-up's own
settling and the clock ripple. Fix: XMSD at w=8 l=4 in the schematic and the drawing, with the bias
start-up fault written again for it. The settle run at ff, 3.6 V, -40 C of `make settled` then drifted
0.000 mV over its last 5 us, against 7.99 mV with XMSD at w=2 and the netlists otherwise the same, and
`signoff sim` of `startup` at fast_cold read -0.21 mV of final drift, 0.21% overshoot and 16.1 us, with no
tone above 0.05 mV over 500 kHz in its period averages from 25 to 60 us. The other crossings have not
been run again (pending `crossings`).


## A restart with the output still charged overshot
`signoff sim` of `restart` (extracted core and amplifier, 1 uA, EN low for 5 us) read 5.3% of overshoot at
fast_hot, the output rising from 8.81 V when EN returned to a 9.50 V peak, and 1.4% at tt. EN low turned
the bias off but left PG to the hold, which waited for BIASOK to decay. In the 0.4 us before it did, the
pass device charged VREG from 1.87 to 2.6 V with nothing loading it, and the plate held at VREG lifted
the output by 130 mV. At the next enable the preset then ran the pump open loop from that VREG.

Three trials on copies of the extracted netlists at fast_hot, each a plain ngspice run of the restart
deck with EN low for 5 us, did not meet the 2% row:

| Variant | Peak over final |
|---|---|
| EN into the hold, VREG discharged while EN is low | 2.5% |
| The same with SS held within the boost's threshold of FB | 3.1% |
| EN into the hold, VREG kept | 3.2% |

With VREG discharged the pump had to climb back through a region where it passes no charge. A sweep of
the extracted pump core at fast_hot with VOUT held at 8.5 V drew 100 to 235 uA from VREG between about
0.9 and 1.45 V and none into VOUT. VREG therefore stayed near 1 V until PG had wound 0.17 V below its
running level, then jumped to 2.0 V, and the loop, which moves PG at about 25 mV/us below the boost's
threshold, let the output run past. With VREG kept, the preset pumped the charged output open loop at the
replica's level, which lies below the running PG at fast_hot, and the output was at 9.2 V before the loop
closed.

Fix: EN enters the hold's NAND, so the pass device is off within a gate delay of EN falling. While the
preset is asserted, which covers the hold, XMHOLD parks the pass gate at VDD, XMRELN and XMRELP cut it
from the output stage's node PGI, and OV stops the clocks. VREG keeps the level that the loop last set,
and the pump restarts only once PGI is preset and the loop is closed. In the whole run of 5202dc3 the
restart overshot 0.065% or less at the three corners for both EN-low times and was within 1% in 10.7 us or
less, and start-up from a discharged output overshot 0.37% or less.

## The stress sequence stopped at slow_cold at a looser tolerance
With the pass gate parked and the clocks stopped through the preset, the pump in `stress` at slow_cold
starts at 33.13 us, after the late clock's hold and a 3.1 us preset, with VOUT still at 36 mV. The
sequence ran at reltol 3e-3 to save CPU, and there ngspice stopped at 33.13 us on a time step too small
in a body node of the divider's tree (whole run of 9bdb771, and a plain ngspice run of its deck). Moving
the SEL edge from 33 to 35 us did not help. Fix: the sequence runs at the deck's reltol of 1e-3, as the
power-up phase does. At 1e-3 the same deck ran through with a power-up peak of 9.49 V, a sequence peak of
9.67 V and 5.05 V of gate oxide.
