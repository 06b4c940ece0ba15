# Simulation cost of the closed loop

We measured where the closed-loop benches spend their CPU time on a 10 us run of `regulate` at tt
(schematic, code 16, 10 uA), with plain `ngspice -b` on the deck and the model header that
`signoff sim signoff/alfhiv.toml regulate --corner tt` writes. Each figure below is one run, on an
8-core machine shared with other runs, so a rate can move by about 20% with the load (the same deck read
7.6 and 9.5 s/us an hour apart). Comparisons within one table were run close together.

## Where the time goes
The deck as it stands runs at 7.9 s of CPU per simulated microsecond: 2380 time points a microsecond
(240 a clock period), of which 17% are rejected. About 72% of the time is spent loading the matrix,
11% factoring and solving it.

| Variant (10 us from the bench's own start) | s/us | Time points | Rejected | vout_v | ripple_mv | supply_ua |
|---|---|---|---|---|---|---|
| as it stands (gear, reltol 1e-3, `tran 0.2n T 0 1n`) | 7.93 | 23841 | 4140 | 9.0108 | 4.077 | 93.87 |
| reltol 1e-4 (reference) | 14.01 | 44186 | 10206 | 9.0104 | 4.008 | 93.94 |
| tstep 1 ns | 7.95 | 23856 | 4143 | 9.0108 | 4.084 | 93.87 |
| max step 2 ns | 7.30 | 19275 | 4194 | 9.0108 | 4.063 | 93.62 |
| max step 5 ns | 6.45 | 16915 | 4220 | 9.0109 | 4.127 | 92.86 |
| trtol 1 | 12.26 | 40083 | 9019 | 9.0105 | 4.010 | 93.93 |
| trtol 20 | 5.64 | 17217 | 2089 | 9.0083 | 3.516 | 94.42 |
| reltol 3e-3 | 5.32 | 16883 | 1923 | 9.0070 | 3.404 | 94.65 |
| reltol 1e-2 | 3.76 | 13002 | 497 | 9.0032 | 2.880 | 95.44 |
| chgtol 1e-13 | 4.71 | 14911 | 1106 | 9.0073 | 3.453 | 94.80 |
| chgtol 1e-12 | 3.48 | 11845 | 240 | 9.0090 | 3.516 | 94.59 |
| abstol 1e-10 | 7.43 | 23811 | 4104 | 9.0108 | 4.048 | 93.87 |
| vntol 1e-4 | 7.72 | 23727 | 4085 | 9.0109 | 4.101 | 93.86 |
| gear order 1 | 22.48 | 71924 | 27725 | 9.0110 | 3.970 | 95.14 |
| gear order 3 | 8.07 | 23930 | 4190 | 9.0108 | 4.080 | 93.87 |
| gear with KLU | 7.09 | 23874 | 4155 | 9.0108 | 4.084 | 93.87 |
| trapezoidal | 6.34 | 17304 | 1998 | 9.0099 | 3.806 | 94.34 |
| trapezoidal with KLU | 5.78 | 17304 | 1998 | 9.0099 | 3.806 | 94.34 |
| divider as 9 longer res_xhigh_po (stand-in) | 4.80 | 23475 | 3976 | 9.0718 | 3.962 | 94.91 |
| divider as linear resistors (stand-in) | 4.03 | 23469 | 4004 | 9.3528 | 5.588 | 99.74 |
| amplifier's 6 res_xhigh_po as linear resistors | 7.55 | 23875 | 4166 | 9.0108 | 4.102 | 93.87 |
| amplifier without the clock watch | 7.78 | 23399 | 3851 | 9.0108 | 4.093 | 93.09 |
| clock edges 0.2 ns | 7.51 | 23181 | 3445 | 9.0108 | 4.148 | 93.56 |
| clock edges 3 ns | 8.09 | 23179 | 4268 | 9.0106 | 3.973 | 94.86 |
| clock edges 5 ns | 8.49 | 22881 | 4042 | 9.0102 | 4.007 | 95.83 |
| save every node | 8.17 | 23841 | 4140 | 9.0108 | 4.077 | 93.87 |
| save VOUT and the supply only | 7.91 | 23841 | 4140 | | | |

The figures of a 10 us run from the bench's own start include its start-up, so the settled table below
is the one that judges accuracy. We read the following from this table.

- The 48 res_xhigh_po of the divider cost about half the run (3.9 of 7.9 s/us). Each is a behavioural
  body whose expression and derivatives are evaluated at every Newton iteration, about 8 us each. A
  coarser string of the kit's resistor saves 40%, but its voltage coefficient is not that of the drawn
  segments (VOUT 61 mV higher), and linear resistors lose it altogether (VOUT 0.35 V higher), so neither
  can stand in for the divider. The product keeps its divider.
- The charge tolerance limits the step. With the default chgtol of 1e-14 C the truncation test follows
  femtocoulomb charges on the small devices; at 1e-13 or 1e-12 C the steps and rejections fall by 2 to 4
  times. abstol and vntol do nothing.
- The time step is not set by the maximum step: 1 ns to 5 ns saves 20% alone, and more once chgtol is
  relaxed. tstep only sets the output grid.
- KLU saves 10% on the solve. Trapezoidal integration ran through here, but it stalled the loop before
  (Design failures, closed loop stalls in the divider tree), so gear stays.
- The amplifier's resistors, the clock watch, the clock edges and the save lists each move the rate by
  7% or less. Removing the output switch gave no result: the operating point then failed and the run
  started from a wrong state.

## Settled runs
The same figures from a settled start (`tests/cases/settled_start.spice`, 12 us, the last 10 us measured)
match the 40 us `regulate` run through signoff (9.0009 V, 4.079 mV, 93.19 uA). A tenth of each
figure's margin to the specification's limits is 13 mV, 5.6 mV and 15.7 uA.

| Variant (12 us, settled start) | s/us | Time points | Rejected | vout_v | ripple_mv | supply_ua |
|---|---|---|---|---|---|---|
| as it stands | 9.54 | 28783 | 5043 | 9.0009 | 4.080 | 93.19 |
| chgtol 1e-13 | 5.18 | 17888 | 1321 | 8.9981 | 3.479 | 94.18 |
| chgtol 1e-13, max step 5 ns | 3.70 | 9500 | 1369 | 8.9971 | 3.576 | 93.08 |
| chgtol 1e-12, max step 5 ns | 2.21 | 5864 | 360 | 8.9977 | 3.656 | 93.26 |
| chgtol 1e-12, max step 5 ns, KLU | 2.40 | 5864 | 360 | 8.9977 | 3.656 | 93.26 |
| reltol 3e-3 | 5.79 | 20576 | 2492 | 8.9982 | 3.761 | 93.95 |

We recommend `chgtol=1e-12` with `tran 0.2n T 0 5n` in the clocked decks, with gear and the default
solver. At tt it moves VOUT by -3.2 mV, the ripple by -0.42 mV and the supply current by +0.07 uA, each
within a tenth of its margin, and runs 4.3 times faster. The ripple reads 10% low, so a design change
that brings the ripple near its limit is confirmed at the default chgtol. It has not been run at the
other corners or on the other benches yet.

## Settled starts
Every closed-loop bench that does not start from power-up starts from a settled state of its own
corner, which `make settled` writes into `tests/cases/` from the `settle` bench. Its corners are in
`signoff/records/settle.toml`: the three locked corners at 10 uA, the same at 1 uA for `loadstep`, each
corner's models at 27 C and 3.3 V for the first run of `trim`, and each corner's models at its own
supply at -40 C and 125 C for the held run. Each state is run for 80 us (110 us at ff, -40 C, 3.6 V,
where the tail is slowest) and refused if its output still moves 2 mV in its last 5 us. The state is
taken at the end of a clock period, where CLK has been low for 49 ns, and holds VOUT, N1, N2, VREG, PG,
the amplifier's V1, CZ and SS and the six flying nodes through an `.ic`. The divider's nodes get a
`.nodeset` only, so each mismatch sample still settles its own ratios. The last `make settled` (12 runs,
two at a time) took 86 minutes and 165 CPU-minutes, and the run at `fast_hot_27`, made again after an
operating-point error (`doc/failures.md`), 13.5 more.

| File | States | Used by |
|---|---|---|
| `settled_start.spice` | the locked corners, 10 uA | `regulate`, `electrode`, `ea_loop`, `trim_cosim`, `model` |
| `settled_light.spice` | the locked corners, 1 uA | `loadstep` |
| `settled_trim.spice` | each locked corner's models at 27 C and 3.3 V, and at its own supply at -40 and 125 C | `trim` |

### Keys and netlists
A state is picked only where all of its keys equal the run's:

| Key | Read by the deck from |
|---|---|
| Process | `sw_vth0_sky130_fd_pr__nfet_g5v0d10v5` and `sw_vth0_sky130_fd_pr__pfet_g5v0d10v5` (tt 0 and 0, ss +0.02 and -0.04, ff -0.02 and +0.04) |
| Resistor corner | `sw_sky130_fd_pr__res_xhigh_po_rs` (1700, 2000, 2300 ohm/sq) |
| Capacitor corner | `sw_cap_mim_ca` (1.78, 2.0, 2.23 fF/um2) |
| Supply | `vdd`, or `trim_supply` in `trim` |
| Temperature | `settled_temp` (`trim_temp`), which the bench sets to `$temp` before a reset |
| VREF | `vref` |
| Load at 9 V | `settled_load_ua` (`trim_load_ua`), which the bench declares |

The kit's corner files set the first four as plain parameters before the deck, and a mismatch sample
keeps them, since it switches on the kit's mismatch terms alone. ngspice gives `.param` no temperature,
so the bench resets once it has set its own; the reset costs under a second. A `.if` would pick the
`.ic` cards more plainly, but any `.if` in a deck that includes the kit stops ngspice on undefined kit
parameters.

Each state also carries a digest of the netlists that its settle run simulated: the first 16 hex
digits of the SHA-256 of that run's `cells.spice`, with comment and blank lines, inline comments, case
and repeated spaces left out, so that signoff's header, which names the bench, does not count. The
bench echoes the state it picked (`settled state N of FILE, origin T s`), and its post (`measure.post`,
`measure.trim_cosim`, `measure.loopgain`, `measure.states` for `trim`; the model bench checks in its own script) compares
that state's digest with the digest of its own `cells.spice`. Where they differ the post exits with
an error that names the state file, the state and both digests, and the bench gives no figure until
`make settled` has remade the states. `make settled` depends on `make layout`, because the extracted
pump core is part of the netlists.
Where the new netlists no longer hold a net that a state sets, ngspice stops on the `.ic` card before
the post runs: `signoff sim ... --schematic` does so today, since the schematic pump core names its
flying nodes `xstage1.f1` where the extracted one has `xstage1_f1`.

A planted fault in a cell changes the netlists too. Its build (`python3 -m measure.states --planted
NAME`) marks the copy of the project, and there the benches start from the states of the netlists
without the fault, as they did before states were checked, and print a note with both digests.

### Start from EN
At a corner with no state of its own the deck picks state 0: every `.ic` node starts discharged, EN is
low at the operating point and rises at 2 us, and the loop settles until the origin 80 us later, the
settle bench's length at every corner but ff, -40 C, 3.6 V. Its own sequence (VREF step, load steps,
SEL and EN edges, trim's windows) is timed from that origin, the post cuts off everything before it and
starts its time there, so the figures, the drift rows and the restart rows judge the same window as from
a state. The deck prints `note: no settled state for ..., starting from EN` with the keys it looked for.
This adds 82 us of the closed loop to a run, about 10 CPU-minutes (`regulate` took 13.3 and 14.6
CPU-minutes at two crossings against 3.7 from a state at tt), so the locked corners and the
supply, temperature and load variants that `trim` and `loadstep` use keep states of their own, and CI
runs none of its benches from EN.

With the schematic pump core and the first amplifier, starting `regulate` at tt from its state, the period averages of VOUT stay within 0.4 mV of the final
value from the first period on, so the run is cut from 40 us to 12 us. Through `signoff sim` at tt the
12 us run took 99 s of CPU instead of 321 s and read 9.0009 V, 4.095 mV, 93.20 uA and 0.0171 pC of
reverse charge (40 us run: 9.0009 V, 4.079 mV, 93.19 uA, 0.0170 pC), with a drift of -0.08 mV.
The settle bench's own drift over its last 5 us was 0.000, -0.001 and -0.068 mV at tt, slow_cold and
fast_hot. At fast_hot it settles to 9.009 V (average of its last 2 us), where the 40 us `regulate` from the
old start read 9.029 V in the last whole run.

`trim` moves the held state to the output that its code predicts: the pump's nodes by their share of
the output above the supply, VREG by a 2.85th of it. A mismatch sample needs its own V1 for the same PG,
so each of the two runs begins with a 0.5 us probe from the state, reads the V1 that the sample takes in
it, and starts again with V1 and CZ moved by that V1 less the state's own period average of V1.

`startup` and `stress` start from power-up by design. `ea_loop` started near the operating point from a
generic `.ic` until its window cut (below), and now starts from the corner's settled state too.

## Solver, step and run lengths after the slow tail was measured
Each comparison below ran through `signoff sim` on the extracted pump core, with the variant and its
reference run side by side on the same loaded 8-core machine.

- KLU: `regulate` at tt took 229.7 s of CPU instead of 247.0 s, and every printed figure agreed to four
  digits (the VREF step's overshoot 0.358% against 0.360%). The closed-loop benches use it. On the
  540 us supply ramp of `bias_startup` (no clock, `uic`) KLU ran for 16 minutes at fast_hot without
  finishing, so that bench keeps the default solver; with it the three corners take 20 s in all.
- `chgtol=1e-13` with KLU: `regulate` took 2.3 min a corner instead of 3.8, and the 80 us `settle` run at
  tt stayed steady, but `regulate` drifted -9.7 mV at slow_cold and +4.2 mV at fast_hot over its window.
  Rejected, as `chgtol=1e-12` was (Design failures).
- `stress` with a 5 ns largest step instead of 1 ns (and KLU): every figure at the three corners moved by
  16 mV or less (gate oxide 5.023 to 5.007 V at tt, 5.067 V at slow_cold either way; peaks within 1 mV)
  and a run took 8.2 min of CPU.
- `ea_loop`: the loop's slow tail decays with 3.0 us at fast_hot (period averages of `loadstep` after the
  step halve every 2 us), so `tauslow` is 4 us, and the tones sit on 25 kHz (75 to 325 kHz), so one base
  period is 40 us and the run 60 us instead of 90. The phase margin moved from 67.66 to 67.25 deg at tt
  and from 69.78 to 70.01 deg at fast_hot, within a tenth of the 7.7 deg margin; a run took 7.1 min of
  CPU instead of about 13 elapsed.
- `trim` adds two 0.5 us probes and runs its held part for 16 us (27 us a run), and `loadstep` runs its
  heavy phase for 26 us (52 us), so that their windows begin five slow time constants after the kick
  (Design failures).

## Cuts for a run within 30 minutes
The whole `.ci/run` of 016468b took 35.4 minutes. Its spec group runs the benches in the order of the
locked rows, so the three `stress` runs, the longest, started about 18 minutes in and ended the group,
and each planted fault reruns its row with a quarter of the cores (the fault's command line in its run
folder gives `-j 2`), so a fault aimed at a row of three corners takes two rounds of its bench. Each
figure below comes from `signoff sim` on the extracted pump core, one bench at one corner, with six to
ten runs sharing the 8-core machine; CPU times are the run's own user time.

| Change | CPU a run, before and after | Figures, before and after |
|---|---|---|
| `regulate` VREF step read over 16 us instead of 20 us | 218 s and 195 s at fast_hot | every figure equal; settling 8.91 and 8.86 us, read from the same 20 us runs cut at 16 us (6.45 to 6.51 us at tt, 4.52 to 4.62 us at slow_cold) |
| `electrode` clock stopped 1 us after EN falls | 270 s and 143 s at tt | equal but the discharge with EN low, 9.77 and 9.81 ns |
| `stress` load release 5 us, clock gap and SEL edges 8 us earlier, sequence at reltol 3e-3 | 453 to 506 s and 300 to 335 s | power-up figures equal to four digits; sequence figures and peaks within 5 mV; MIM voltage 8.176 and 8.117 V at slow_cold, since the clock now stops 8 us earlier |
| `ea_loop` tones at 3, 4, 5 and 11 times 50 kHz, 40 us run | 387 to 420 s and 267 to 286 s | phase margin 67.25 and 67.78 deg at tt, 70.01 and 69.29 deg at fast_hot, 64.5 (whole run of 016468b) and 64.96 deg at slow_cold |
| `startup` stops at the first of 40 to 60 us where its last two 5 us means agree within 0.5 mV | 60 us and 50 to 55 us | fast_hot stops at 55 us with 14.94 us and 0.086% (14.94 us and 0.087% at 60 us) |
| `trim` runs stop once their windows show the output settled | 27 us and 19 us for a corner's own state | outputs of the six samples within 0.7 mV of the fixed runs |
| `model` closed loop 8 us instead of 12 us | 121 s at fast_hot | error -0.061 mV, loop drift -0.34 mV |

The `stress` sequence keeps the 30 us late clock and the 20 us clock gap of the review case. The
power-up phase stays at reltol 1e-3, because with the whole deck at 3e-3 its worst drain-source and
junction figures, spikes at the SEL edge at 10 us, moved by -77 to +146 mV (sequence phase at 3e-3:
gate oxide and junction within 5 mV at fast_hot). The sequence went back to 1e-3 once the pump started
after the preset with VOUT near 0: at 3e-3 ngspice stopped there at slow_cold on a time step too small
(`doc/failures.md`).

The `ea_loop` tones now sit 50 kHz apart around the 190 to 230 kHz crossover, so the crossing is
interpolated between 200 and 250 kHz instead of between 175 and 275 kHz. The window is one base period of
20 us after the same five slow time constants, and fbase still divides the clock.

The `trim` runs were studied on the twelve mismatch runs at tt, writing their waveforms. A held run's
output at 12 us lies within 0.8 mV of its value at 16 us, but the drift of its last 10 us at 12 us (2-4 us
against 10-12 us) reaches 10 mV, so a fixed shorter held run would lose the row's proof. The first runs of
the samples still move up to 0.9 mV a microsecond at 9 us. The runs therefore stop at checkpoints: the
first run at the first of 5.99, 7.99 and 9.99 us (while CLK is low, Design failures) where its last three
2 us averages agree within 0.5 mV, the held
run at the first of 12, 14 and 16 us where its 10 us drift is within 2.5 mV and its last two 2 us averages
agree within 0.5 mV. A run from a corner's own state stops at 5.99 and 12 us, and the samples take the full
first run and 12 to 16 us held. The samples' held drift read -2.37 to +2.21 mV against -1.66 to +2.18 mV in
the fixed runs.

Two cuts were measured and rejected.

- reltol 3e-3 for the closed-loop benches: `regulate` took 138 to 152 s instead of 219 to 235 s, but drifted
  -2.6 to -3.4 mV over its window against -0.4 to +0.8 mV, and the VREF step's overshoot rose from 0.36 to
  2.0% at tt. The same creep would reach the drift rows of `trim`, `startup` and `loadstep`.
- reltol 3e-3 for `ea_loop`: 256 to 266 s instead of 387 to 420 s, but the phase margin at fast_hot moved
  from 70.01 to 72.67 deg, over a tenth of its margin.

Two cuts were read from waveforms and not made. The `loadstep` release keeps its 20 us: the pump only
sources charge, so 10 us after the release at fast_hot the output still stands 15 mV above its 1 uA level
(0.5 mV after 20 us). The `loadstep` heavy phase keeps its 26 us for its drift row.

The planted CZ fault is judged on `function_typical`, one `regulate` run at tt, where it holds the output
at 8.457 V against the row's 8.865 V.

## With the amplifier drawn
The whole run of cf36b96 simulates the extracted error amplifier in every macro bench, and `ea_loop`
runs its deck twice, as built and with the PG-raising boost held on. Its spec group took 30.5 minutes on
8 cores and the whole `.ci/run` 37.8 minutes and 240 CPU-minutes, against 24.8 minutes and 162 at
a752b67 with the amplifier as a schematic (README, cost table, from each run folder's first and last
file). Elapsed time a run, before and after:

| Bench | Amplifier as a schematic (a752b67) | Amplifier extracted (cf36b96) |
|---|---|---|
| `regulate` | 3.7 to 4.0 min | 4.8 to 5.1 min |
| `loadstep` | 6.2 to 6.8 min | 7.4 to 8.0 min |
| `startup` | 5.2 to 6.3 min | 6.4 to 8.4 min |
| `trim` | 2.6 to 3.7 min | 3.5 to 6.3 min |
| `ea_loop` | 4.8 to 5.1 min | 11.6 to 11.9 min, two runs |

The extracted amplifier adds its wiring capacitance, and its arrays of units (XMAT, XMB1 and XMB3 are 27
devices where they were three), and every closed-loop run takes 20 to 50% longer. Which of the two costs
more was not measured. Not done: the trim cut that the review asks for (one run holding the code at both held
temperatures), which signoff's one-run-per-temperature rows do not allow without a bench that prints
both temperatures' figures from one run; shorter `ea_loop` windows with the boost held on. The whole run
stays over 25 minutes and 150 CPU-minutes (`signoff/pending`, `release_review`).

## Windows of trim and ea_loop cut to their settling
Each figure below comes from `signoff sim` on the extracted pump core and amplifier, with eight or nine
runs sharing the 8-core machine (as in the whole run); a run's time is its folder's first to last file,
which bounds its CPU time from above. The references are the whole run of cf36b96 and, for `ea_loop`, a
run of the old 5 time constants from the settled state whose waveforms were cut at shorter counts.

| Change | Time a run, before and after | Figures, before and after |
|---|---|---|
| `trim`, runs without mismatch: the first run reads one 2 us window and stops at 1.99 us instead of 5.99 us | 211 to 259 s (cf36b96) and 107 to 163 s | outputs within 0.3 mV at the three corners (9.00432 and 9.01630 V at tt), code 16 throughout |
| `trim`, held run read over its last 6 us and stopping at the first of 8, 10, 12 and 14 us, instead of its last 10 us and 12, 14 and 16 us | samples at tt about 311 s (cf36b96) and 164 to 310 s | the twelve held outputs at tt within 0.4 mV of cf36b96; held drift -1.14 to +1.09 mV against the row's 2.5 mV |
| `ea_loop` from the corner's settled state, window two slow time constants after it instead of five after the generic start | 40 us and 30 us (boost) simulated, 28 us and 18 us | margins within 0.03 deg and 0.02 dB of five time constants as built, 0.2 deg and 0.02 dB with the boost held on; drift as built -0.30 to -0.54 mV |

The held run's drift row now spans the last 6 us of the run, 2.5 mV between its first and last 2 us,
which bounds the output's rate of change as the 5 mV of the 10 us window did. With 12 us as the last
stop, six of the twelve sample runs ended there without meeting the stop rule and one read -2.39 mV, so
the run may go on to 14 us: those six then read -0.85 to +0.56 mV. The first run of a mismatch sample keeps
5.99 to 9.99 us, since it starts from the nominal state and settles to its own output.

`ea_loop` now includes `tests/cases/settled_start.spice` and its post checks the state's netlist digest,
like `regulate`. Cut at shorter counts, the same waveforms read, as built, 0.4 deg less phase margin
after one time constant and within 0.16 deg from 1.5 on; with the boost held on the margins move by
0.6 deg and 0.04 dB or less from one time constant on, and the drift of its 10 us window wobbles between -3.9 and
+2.9 mV with no trend in the count, so it is only reported (`loop_gain_drift_boost`). From the generic
start near the operating point, three time constants had left -21 mV of drift at fast_hot and 0.8 deg on
the phase margin, which is why the state comes first. With the boost held on `fbase` is 100 kHz, so
the window is 10 us: its gain margin read within 0.05 dB of the 50 kHz tones (5.82, 6.39 and 7.09 dB
against 5.85, 6.42 and 7.04 dB in cf36b96).

In the whole `.ci/run` of 257c95a on a fresh clone, `trim` took 54 minutes over its 18 runs (86 at
cf36b96) and `ea_loop` 21 (35), the spec group 25.6 minutes instead of 30.5, and the whole run 33.2
minutes and 200 CPU-minutes instead of 37.8 and 240 (README, cost table). Every drift row was met there,
`loop_gain_drift` with -0.30 to -0.54 mV and the held runs' drift with -1.14 to +1.09 mV.

Not cut: `stress` prints no drift, and its sequence ends 13 us after its last SEL edge; `loadstep` keeps
its windows (above).
