Design review
=============

The plan was reviewed before design by reviewers who saw only the specification, the plan and the
locked limits, and a second review of the plan added four cases. Each case below was worked with
numbers. The table gives the failing case, its severity, what the design does about it, and the bench or
run that covers it with its result so far. Results are from the schematic at tt (``signoff sim ...
--corner tt``) unless a line says otherwise; the other corners are run by the whole sign-off, and what
they leave open is listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by, result so far
   * - R1
     - slow_cold, 8 ns with both plates low: the stage-3 PMOS return about 1.7 pC per edge from VOUT,
       105 mV of ripple.
     - blocks sign-off (ripple)
     - Complementary plates from one phase split on VREG, each final inverter break-before-make
       (``clk_driver``).
     - ``regulate`` in the whole run (``.ci/run``, schematic): ripple 4.1 mV and 0.017 pC of reverse charge per edge at tt (limit 0.055 pC), and 3.6 to 5.0 mV and 0.016 to 0.018 pC over the three corners.
   * - R2
     - tt, 10 uA: VREG and VOUT merge into one pole near 20 kHz, leaving 16 to 36 degrees at the
       crossover; load step and start-up ring.
     - blocks sign-off (load step, start-up)
     - Zero in the amplifier's forward path (nulling resistor XRZ with XCC); divider MIM ladder with its
       capacitive ratio equal to its resistive ratio, so the divider adds no doublet; FB filter; 30 pF
       on VREG.
     - ``loadstep``, ``startup`` in the whole run (``.ci/run``, schematic): at tt the load step rebounds 3.3% of its 218 mV dip and start-up does not ring (0.03%). At fast_hot the 20 us at 1 uA before the step are too short for the output to come off the overvoltage limit, which stays open.
       ``ea_loop`` breaks the loop at the amplifier's input with the pump in transistors and reads T from
       injected tones: 87.7 degrees at a 165 kHz crossover at tt, 89.6 degrees at 144 kHz at fast_hot
       and 85.5 degrees at 189 kHz at slow_cold (``signoff sim``, schematic). At fast_hot the output is
       still settling from its start in the window (6.2 mV of drift), and fitting that tail as well moves
       the figures by 0.4 degrees and 2%. The 10 mV VREF step in ``regulate`` settles to 5% of its size in
       8.2 us at tt with 0.04% overshoot, and in 5.8 us with 0.6% at slow_cold. At fast_hot it settles in
       9.8 us, but the output still falls 22 mV over the measuring window before it and ends 11 mV short of
       the reference's ratio.
   * - R3
     - fast_hot, 3.6 V, EN high, CLK 200 us late: the wound-up loop lets the pump head for 13 V.
     - blocks sign-off (device limits)
     - Overvoltage comparator on a fixed 9.9 V tap gates the plates; output clamp on PG; soft start
       restarts after a hold.
     - ``stress`` at 3.6 V and code 31: the late clock and the 20 us gap peak at 9.4 to 9.5 V after the clock watch was added (11.0 V before). The power-up peak of phase 1 is open (below).
   * - R4
     - tt, 12 us linear ramp: 3.3% overshoot; slow_cold: 33 us. A ramp from a fixed level starts ahead
       of the unpumped output.
     - blocks sign-off
     - PG preset from a replica of the pass device, soft start from the sensed FB with an exponential
       end, bias and preset timed to about 4 us.
     - ``startup``: 29.6 us with 0.03% overshoot at tt, 22.3 us at slow_cold, 37.1 us at fast_hot (open).
   * - R5
     - 24 trim runs of 4 to 7 minutes each put a whole run at 80 to 120 minutes on 2 cores.
     - risk (CI time)
     - The untrimmed spread shares the mismatch runs; ``trim`` settles code 16 once, predicts the nearest
       code from the tap ratios, confirms it and its neighbour, then holds it.
     - CPU time of every bench in the README: the trim bench takes 13.5 minutes a run at tt, not 3, and a whole run about 395 CPU-minutes, over the 130 budgeted (open with the CPU figures in the README).
   * - R6
     - A search that keeps a bit unless the output is above 9.0 V truncates: error 0 to -32 mV.
     - risk (output rows)
     - Nearest-code rule: the tester compares the output averaged over a clock period with 9.000 V plus
       half a code step, and the search clears a bit when the output is above it. ``trim`` picks the code
       whose predicted output is nearest 9.000 V.
     - ``sequencer_bench`` (the sequencer on the real-number model in Icarus): set-points 0.1 and 0.9 of a
       step above a code edge at each corner, offset and reference pick the nearest code, 124 cases and
       no failure. On transistors at tt (``make trim-cosim``, ``doc/trim_cosim.md``) the five-step search
       ends on code 16 at 9.0058 V, the code that ``trim`` picks there.
   * - R7
     - fast_hot, code 31 with 2% overshoot: 9.64 V against a VMID floor of 4.0 V gives 5.64 V on a
       cascode gate.
     - risk (gate oxide)
     - VMID taken from the divider's middle, decoupled by the 2 pF ladder (about 70 times the cascodes'
       gate-drain capacitance); the discharge cascode's gate is the higher of VMID and VDD.
     - ``stress`` gate-oxide row; ``out_switch`` block bench: 5.35 V worst gate oxide at tt, 5.33 V at slow_cold and 5.27 V at fast_hot, all met in the whole run with gear integration. The block bench keeps VMID within 11 mV of VOUT/2 through ELEC edges.
   * - R8
     - Flying-node parasitics and driver gate charge bring the supply to about 148 uA and efficiency to
       18%.
     - risk (efficiency)
     - Metal3 plate on the driven side, flying-node wiring held to 40 fF, plate drivers sized to the
       stages.
     - ``regulate`` supply split in the whole run (``.ci/run``, schematic): 93.2 uA from VDD at tt, of which 68.1 uA is VREG current and 25.1 uA the VDD-side logic and bias, and efficiency is 29.3%.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, result so far
   * - 1
     - A cancelling zero placed in the feedback path stays as a closed-loop pole from soft start to
       VOUT, an 8 us tail that misses 30 us.
     - blocks sign-off (start-up)
     - The zero is in the amplifier's forward path, and the divider's ladder was re-sized on its block
       bench until FB and VMID follow their DC ratios.
     - ``fb_divider`` block bench, ``startup``: fixed. The block bench holds FB within +0.03 dB and VMID within -0.02 dB of their DC ratios from 100 Hz to 1 MHz (FB was 1.24 dB low before), and start-up settles in 29.6 us at tt with no ringing.
   * - 2
     - The sequencer's code is lost at reset, so a part trimmed at the tester returns to code 16 in the
       field, 3% off for a reference 3% off.
     - blocks sign-off (output)
     - The sequencer must take a stored code that drives TRIM after reset and whenever no search runs,
       and the tester procedure writes the final code to the chip's non-volatile memory.
     - ``rtl/trim_sar.sv`` drives TRIM from ``stored`` after reset until a search starts.
       ``sequencer_bench``: TRIM follows ``stored`` from power-up and again after a reset in the middle
       of a search; ``sequencer_reset`` (Icarus) finds no unknown output during or after reset. The
       datasheet's procedure writes the result to non-volatile memory, resets and verifies.
   * - 3
     - VDD rises in 1 us with EN high and CLK running; PG starts at 0 V, so the pump heads for 13.9 V
       before the bias exists.
     - blocks sign-off (device limits)
     - A hold that needs no bias: BIASOK is pulled low by a resistor until a copy of the bias current
       lifts it, and while it is low PG is held at VDD and OV is forced high, so the plates stay static.
     - Phase 1 of ``stress``: already handled by the hold; phase 1 at 3.6 V peaks at 10.30 V at tt and 10.33 V at fast_hot against the 10.3 V of the own row ``power_up_peak`` (open at fast_hot). The peak comes after the hold, when the preset releases, not before the bias exists.
   * - 4
     - EN low, VOUT decayed below 1 V, SEL low: the NMOS cascode's gate on VMID is off and ELEC floats.
     - blocks sign-off (electrode)
     - The discharge cascode's gate is the higher of VMID and VDD on its own MIM-held node.
     - ``electrode`` second discharge with EN low and the ``out_switch`` block bench: fixed. With EN low and VOUT at 1.1 to 1.7 V, ELEC falls below 0.5 V 10 to 12 ns after SEL at every corner (own row ``electrode_discharge_pump_off``).

Review of the first cut
-----------------------

The first cut as landed was reviewed by reading its netlists and the waveforms of its own benches and by
rerunning its benches at tt and at crossings of the specification's ranges. The figures below are from
``signoff sim`` at tt with the extracted pump core unless a line names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by, result so far
   * - F1
     - Six samples at tt give an untrimmed output of 8.05 to 9.40 V; PG slews at 0.02 to 0.04 V/us.
     - blocks sign-off (output_mismatch, start-up)
     - Undegenerated input pair of long single devices (2/20) on a long NMOS mirror, about 0.9 uS at
       0.3 uA; slew boost from a second pair into V1 ahead of XRZ beyond about 60 mV of error.
     - ``amplifier`` bench: offset sigma 2.7 mV over 30 samples (own row ``amplifier_offset``, 63 mV
       before). In the whole run of 6bb857b (``.ci/run``, extracted pump core, XCC at 1.9 pF) PG slews at
       least 0.99 V/us up (slow_cold) and 68 V/us down (own rows ``amplifier_slew_up`` and ``_down``), the
       six trimmed samples read 8.984 to 9.024 V at -40 and 125 C, and the untrimmed sigma is 23.5 mV.
   * - F2
     - ``ea_loop`` read the amplifier alone near 15 MHz, not the loop.
     - blocks sign-off (phase_margin)
     - Loop broken at the amplifier's input with the pump in transistors, T read from five injected
       tones (``measure.loopgain``).
     - ``ea_loop`` in the whole run of 6bb857b: 64.5 to 70.0 degrees at 195 to 231 kHz over the three corners (73.5 to 75.4 degrees with the 3.9 pF XCC). The 10 mV VREF step in ``regulate``
       shows the damping.
   * - F3
     - Start-up 37.1 us at fast_hot with a 5 us tail.
     - blocks sign-off (startup_time)
     - The tail was the Miller capacitor's CZ node, which reached the preset level only through XRZ
       (5 us against a 2 us preset); XMCZ now ties CZ to the preset level too.
     - ``startup``: 13.8 us with 0.02% overshoot and -0.1 mV of final drift at tt. A slow tail of the
       zero (28 kHz) remained after that and was removed in part by halving XCC (A3 below). With 1.9 pF
       start-up takes 8.1 to 14.9 us at the three corners with at most 0.10 mV of final drift, and
       ``make crossings`` (``doc/crossings.md``, runs of 2026-12-25 on the extracted pump core and
       amplifier) leaves -1.78 mV at fast_cold against 1 mV, the trace of a 1.05 MHz limit cycle of the bias
       start-up there (``doc/failures.md``, pending ``crossings``).
   * - F4
     - Benches did not show that they settled.
     - risk (every closed-loop row)
     - Drift figures with own rows (``regulate_drift``, ``startup_drift``, ``loadstep_light_drift``,
       ``trim_held_drift``) and a restart figure (hold or preset asserted) for the benches that start near
       their operating point; those benches start from the corner's settled state (``make settled``).
     - Every drift and restart row, by ``signoff sim`` at the three corners after XCC was halved: the
       restart rows and the drift rows of ``regulate``, ``startup`` and the load step's light level are
       met. ``loadstep`` starts from its own 1 uA state and ``trim`` from states at each held
       temperature (``make settled``). Each ``trim`` run starts from a probe of the sample's own V1, its
       held part lasts 16 us, and the load step's heavy phase 26 us, five of the loop's slow time
       constants (3.0 us) before their windows. In the whole run of 6bb857b every drift and restart row
       is met, the samples' held drift (own row ``trim_held_drift_mismatch``) included: heavy level at
       most 1.26 mV, held trim run at most 2.14 mV (fast_hot, -40 C), samples -1.66 to +2.18 mV. The
       first runs of the samples still move up to 5.8 mV between 4-6 us and 8-10 us, which no row bounds.
       With a first run 4 us longer (tt, -40 C) their untrimmed outputs moved by at most 1.1 mV and no
       code changed.
   * - F5
     - ngspice drops the res_xhigh_po temperature coefficient.
     - risk (bias, clamp, soft start, loop)
     - Crossings with low passives at fast and hot and high passives at slow and cold.
     - ``make crossings`` (record ``doc/crossings.md``): bias 0.68 to 2.21 uA, slew and start-up time
       met at every crossing.
   * - F6
     - A whole run cost about 395 CPU-minutes.
     - risk (CI time)
     - Settled starts, a 5 ns maximum step (``stress`` too), KLU, and ``ea_loop`` timed on the measured
       slow tail (``doc/simulation_cost.md``). A looser charge tolerance was tried twice and broke the
       pump's periodic state.
     - ``.ci/run`` on a fresh clone of 6bb857b: 29.3 minutes on 8 cores and 184 minutes of user CPU in
       all, the spec group 25 minutes and about 179 CPU-minutes. With the model, the sequencer and their
       planted faults (016468b) the run took 35.4 minutes and 200 CPU-minutes, over the 30 minutes aimed
       at (pending ``cpu``).
   * - F7
     - Power-up peak 10.30 V at tt and 10.33 V at fast_hot.
     - risk (junction, gate oxide)
     - The faster PG and the slew boost catch the pump after the preset.
     - ``stress`` in the whole run: power-up peak 9.45 to 9.51 V (own row ``power_up_peak``), gate oxide at most 5.07 V.
   * - P1
     - The injected loop gain as first written was 1/T.
     - blocks sign-off (phase_margin)
     - T = -v(div)/v(amp).
     - ``tests/test_loopgain.py``: a loop of known margin in both source polarities.
   * - P2
     - No linear Miller stage slews 0.5 V/us at the loop's bandwidth.
     - blocks sign-off (load_step, start-up)
     - Slew boost active only beyond a threshold. A boost into CZ, past the nulling resistor, was tried
       first and limit-cycled at 240 kHz with ±1 V on VOUT, because that path has no zero; with a 25 mV
       threshold the boost into V1 threw PG between the thresholds. The boost enters V1 and starts near
       60 mV at FB (450 mV at VOUT, beyond the load step's dip).
     - ``amplifier`` slew rows; in the whole run of 6bb857b ``regulate`` ripple at most 5.3 mV and the
       ``loadstep`` rebound at most 0.14%.
   * - P3
     - TRIM taken from ``stored`` whenever no search runs falls back to a blank code at ``done``: the
       tester would write a code that it never measured. A settle count from a linear model misses the
       output's one-sided fall through the load.
     - blocks sign-off (output, sequencer)
     - TRIM holds the result after ``done`` until reset, with a ``result`` output; a start during a
       search is ignored; ``above`` passes two synchronising flops; the procedure searches, measures at
       the result, writes, resets and verifies from ``stored``. The model lets the output fall no faster
       than the load discharges it, and the settle count covers that fall and the loop's slow tail.
     - ``sequencer_bench``: TRIM holds the result for 500 clocks after ``done`` while ``stored`` and
       ``above`` change, starts during a search are ignored, and a compare taken one clock early fails.
       The planted fault ``trim_stored_at_done`` (TRIM back to ``stored`` at ``done``) fails 85 of its
       124 cases. On transistors the settle count is 150 clocks (``doc/trim_cosim.md``).
   * - P4
     - CPU targets assumed an unmeasured speed-up.
     - risk (CI time)
     - Rates measured per option and per block (``doc/simulation_cost.md``).
     - CPU of each bench in the whole run of 6bb857b in the README.
   * - P5
     - The pump core's schematic could not pass LVS.
     - blocks sign-off (lvs)
     - The schematic keeps only what Magic extracts; four deep n-wells.
     - ``signoff run signoff/pump_core.toml``: zero DRC errors in both decks, LVS match, headroom
       11.45 V at slow_cold on the extracted core, 52,505 um2.

Review of the amplifier change
------------------------------

The reworked amplifier (undegenerated pair, slew boost into V1 beyond about 60 mV, CZ tied at the preset)
was reviewed by a reviewer who saw only the specification, the plan, the change and the amplifier's
netlist. The reviewer ran its own ngspice decks on the amplifier with ideal sources and simple plants
(DC transfer at ten corners, 40 mismatch samples at tt and at ff, -40 C, 3.6 V, AC at five corners and a
linear loop model), about 10 CPU-minutes in all. The findings and what was done about them follow. The
results in the last column are from ``signoff sim`` on the macro with the extracted pump core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by, result so far
   * - A1
     - Mismatch at ff, -40 C, 3.6 V: the boost threshold (46 mV nominal) spreads by 18 mV per side, so
       about 0.7% of parts would boost at zero error and raise the first stage's gm from 0.92 to 10.8 uS.
     - high
     - Device area along the threshold's path: the boost pair as four w=1 l=8 units a side, the sinks as
       four w=1.25 l=17.5 units, and XMAT, XMB1 and XMB3 each as nine w=2 l=4 units in three series rows.
       Most of the spread came from XMB1, XMB3 and XMAT (``doc/failures.md``).
     - ``boost`` bench, 30 samples, amplifier as a schematic: sigma 5.1 to 5.6 mV (PG-raising side) and
       7.1 to 7.4 mV (other side) at tt, slow_cold, fast_hot and ff, -40 C, 3.6 V, at most 0.131 of the
       mean (own rows ``boost_up_clearance`` and ``boost_down_clearance``, at most 0.2). Amplifier
       extracted (``signoff sim`` of ``boost`` at slow_cold): sigma 6.0 and 6.5 mV, 0.100 and 0.107 of
       the mean.
       A related case, not traced: in the whole run of 6bb857b, mismatch sample 6 of ``trim`` at tt needs
       V1 18.5 mV below the nominal at 27 C and 20.7 mV below at 125 C, but 1.2 mV above at -40 C, where
       the other five samples keep their V1 within 1.0 mV of their 27 C value. Its trimmed output stays
       within 24 mV of 9.000 V at both temperatures (9.012 and 9.024 V).
   * - A2
     - With the boost engaged the gain from FB to PG rises 9 to 14 times; against assumed plants with
       the measured phase margin the gain margin is 9 to 25 times, so a limit cycle near 1 MHz is possible.
     - medium (risk)
     - ``ea_loop`` adds tones up to 2.95 MHz and a second run with the PG-raising mirror held on by a
       bench current into UPX. At four times the mirrors left 2.6 dB at slow_cold, so they are two times.
       One to one would leave PG's locked upward slew unmet (``doc/failures.md``).
     - Schematic: gain margin 29.3, 28.4 and 28.8 dB at tt, slow_cold and fast_hot; with the boost held
       on at least 10.1, 8.3 and 12.0 dB. Amplifier extracted (``signoff sim`` of ``ea_loop``, one run a
       corner): 27.8, 28.6 and 26.9 dB; held on 6.4, 5.8 and 7.0 dB with 40, 36 and 45 deg (own rows
       ``gain_margin`` and ``gain_margin_boost``, at least 6 dB). With the pass gate parked through the
       preset and XMSD widened, the whole run of 5202dc3 read 6.6, 6.3 and 7.1 dB held on, so the row is
       met. At the fast_cold crossing the loop limit-cycles at 1.05 MHz with 145 mV peak
       to peak at the output. It is the bias start-up's KICK node relaxing (XMSD too weak against the
       PMOS stack there), not the boost: XMSD four times wider removed it in a diagnostic run
       (``doc/failures.md``). XMSD is now w=8 in the schematic and the drawing, and ``startup`` at
       fast_cold reads -0.21 mV of final drift with no tone over 0.05 mV above 500 kHz; the other
       crossings have not been run again.
   * - A3
     - The zero at 28 kHz leaves a slow tail (5 to 8.5 us) after a code change, a VREF step or a load
       step.
     - medium
     - XCC halved to 1.9 pF, so the zero moves to about 56 kHz (``doc/failures.md``, slow tail after a
       load step).
     - ``loadstep`` at tt: heavy-load creep 29.3 mV before, 3.1 mV after; 11.3 mV at fast_hot over the
       last 10 us of a 20 us heavy phase. The remaining tail decays with 3.0 us at fast_hot; with a 26 us
       heavy phase the creep is at most 1.26 mV (own row ``loadstep_heavy_drift``, whole run of 6bb857b).
       ``ea_loop``: 64.5 to 70.0 degrees at the three corners (6bb857b).
       ``startup``: 8.1 to 14.9 us, at most 0.48% overshoot and 0.10 mV of final drift.
   * - A4
     - PG rising from the clamp at 0.33 V/us at slow_cold, because XM7 sources only 1.44 uA into XCC.
     - medium
     - XM7 and XMG6P at w=6. XM7's current times XRZ then exceeds CZ's lead over V1, so CZ rises with
       PG (``doc/failures.md``).
     - ``amplifier`` upward slew, schematic: 8.2 V/us at slow_cold_high_passives and 11.9 to 36 V/us at
       the other crossings and corners (single runs). Extracted, slow_cold: 7.98 V/us on PG's first jump,
       while the climb after it runs at the boost's Miller slew, about 0.63 V/us; one of 30 mismatch
       samples reads 0.29 V/us, and XRZ of 200 um reads 0.41 V/us (``doc/failures.md``). Open
       (``amplifier_review``).
   * - A5
     - Start-up creeps more than 1 mV in 5 us for 31 to 42 us (linear estimate).
     - low
     - ``startup`` runs 60 us and prints its final drift (own row ``startup_drift``).
     - Met at the three corners with XCC at 1.9 pF (at most 0.10 mV).
   * - A6
     - XMT has 90 mV above saturation at ss, 125 C, 3.0 V.
     - low
     - Not changed. The bench compares XMT's current with a saturated copy's.
     - At ss, 125 C, 3.0 V XMT sits 46 mV under the model's saturation voltage but keeps 96.2% of the
       copy's current on the schematic, and 18 mV under it with 97.3% extracted (own row
       ``amplifier_tail_current``, at least 90%; copies of XMT in the bench, since the extracted devices
       are renumbered).
   * - A7
     - The netlist comments gave 1.6 Mohm, a 20 kHz zero and a quarter-size preset copy.
     - low
     - Comments corrected.
     - ``spice/error_amp.spice``.

Review of the first release
---------------------------

The release that meets every locked row with the pump core drawn was reviewed by trying it on a fresh
clone, reading its netlists, benches and records, and rerunning its macro benches at crossings that the
records do not hold. The plan for the whole macro drawn was reviewed by one reviewer with only the
specification, the plan, the locks and the files. Items not built yet stand in ``signoff/pending``
(``release_review``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by, result so far
   * - G1
     - On a fresh clone ``make sim`` stops for want of the pump core's GDS, and ``make check`` for want
       of pytest.
     - blocks first use
     - ``make sim`` depends on ``make layout``; ``make check`` installs numpy and pytest where they are
       missing; ``.ci/run`` calls ``make check``.
     - ``make check`` on a fresh clone of 52f45c8 stopped on pytest; with the fix, ``.ci/run`` on a fresh
       clone of a752b67 with an empty HOME: ``make check`` installed nothing new there (the machine had
       the packages), 130 tests passed. ``make sim`` on a fresh clone of b0f9378 with an empty HOME
       built both layouts, then its first bench, ``regulate`` at tt, hit signoff's 30-minute limit: it
       ran at low priority beside a whole ``.ci/run`` and ``make crossings`` and got 3.6 CPU-minutes in
       that time (the same run takes 4.8 to 5.1 minutes in CI). On a fresh clone of 49491ae with an
       empty HOME, beside up to eight other simulations on 8 cores, ``make sim`` built both layouts and
       ran its eight benches at tt with every row met, exit 0, in 47.1 minutes and 49 CPU-minutes
       (README, Use); ``.ci/run`` on a fresh clone of 257c95a with an empty HOME and pytest missing:
       ``make check`` installed it and passed 182 tests.
   * - G2
     - A settled state is picked by the supply alone, so at ss, -40 C, 3.6 V ``regulate`` starts 0.55 V
       off and other corners stop in their posts.
     - blocks any corner beyond the three
     - Each state is keyed by the kit's corner parameters (the two vth0 shifts, the res_xhigh_po sheet
       and the MIM area capacitance), the supply, the temperature, VREF and the bench's load. A bench at
       a corner with no state of its own starts from EN, settles 80 us in the run with a note, and its
       sequence and post start at the end of that settling (``doc/simulation_cost.md``).
     - ``tests/test_settle.py`` (ngspice picks a state only where every key matches, also in mismatch
       samples); ``regulate``, ``loadstep`` and ``electrode`` from EN at slow_hot and fast_hot_low_vdd
       (``doc/crossings.md``, 2026-12-25, amplifier extracted): every row met, each run settling from EN.
   * - G3
     - The planted CZ fault holds the output at 8.457 V at tt, but the ``regulate`` post stops on the VREF
       step, so the fault is a listed miss.
     - blocks a planted fault
     - The post prints the window's figures first, and an unfollowed or unsettled step prints
       ``step_settled = 0``, judged by the own row ``vref_step_settled``. The fault is aimed at
       ``function_typical``.
     - ``tests/test_post.py``; the fault on a patched copy at tt fails function_typical with 8.457 V;
       whole run of a752b67: caught by function_typical at 8.457 V; the listed miss left ``signoff/pending``.
   * - G4
     - The boost threshold (about 46 mV) spreads 18 mV per side at ff, -40 C, 3.6 V, near the electrode
       edge's 42 to 47 mV at FB.
     - risk (stability over mismatch)
     - The window by device area (A1); the loop held stable with the boost on (A2, 6.3 dB at slow_cold
       extracted in the whole run of 5202dc3). At code 31 the
       PG-raising threshold (61 to 69 mV, 55 mV at ff, -40 C, 3.6 V) lies above the overvoltage trip
       (about 57 mV), so the comparator acts first except near ff, -40 C.
     - Threshold and margins as A1 and A2. ``stress`` at the three corners: output peaks 9.46 to 9.50 V
       at power-up and 9.61 to 9.67 V in the sequence (own rows, at most 10.3 V). The electrode edge's
       dip, rebound and recovery are not printed yet (with G7, ``release_review``).
   * - G5
     - PG rises from the clamp at 0.33 to 0.45 V/us at slow_cold with high resistance.
     - risk (own slew row)
     - As A4.
     - As A4; ``make crossings`` on the drawn amplifier: see ``doc/crossings.md`` and ``crossings``.
   * - G6
     - The model's crossover and damping are constants from the three corners.
     - risk (model off the corners)
     - The model bench's closed loop on transistors steps VREF by 10 mV after its 8 us, and the
       second-order step that best fits the period-averaged response sets the model's two poles.
     - ``tests/test_model.py`` (known steps fitted both ways, the poles' round trip through the model's
       formulas, garbled and unfitting responses refused, an unfitting step marked and the model run on its
       default loop); ``signoff sim`` of ``model`` at tt with the amplifier as a schematic: the fit's natural frequency 112 kHz and damping 0.91 (1% rms residual) give 59.3 kHz and 73.9 deg, and ``error_mv`` reads -0.102 mV.
       Whole run of cf36b96, amplifier extracted: the step fits at every corner (own row
       ``model_step_fit``), ``error_mv`` -0.406 to -0.049 mV. In the whole run of the first drawn
       amplifier the step under the planted trim MSB fault did not fit at slow_cold (0.504 rms) and the
       script stopped, hiding the fault there; now such a step is marked by ``step_fits`` and the model
       runs on. In cf36b96 the step under the fault fits at every corner (0.012 to 0.028 rms) and
       model_agreement caught the fault at all three (460 to 475 mV). Crossing run: ``doc/crossings.md`` (``model`` at slow_hot).
   * - G7
     - The electrode edge's dip and recovery and the load and line regulation are not printed.
     - risk (the chip's timing)
     - ``electrode`` holds SEL high 8 us and prints the dip, the rebound and the recovery to 0.1%;
       ``loadstep`` prints the load regulation from its settled 1 and 10 uA levels, which a second run in
       ``regulate`` would repeat at 26 us a run; a ``line`` bench at tt reads the output from settled
       states at 3.0 and 3.6 V. A supply ramp of 0.05 V/us moved the output by 0.5 V, which no row
       bounds (``doc/failures.md``).
     - ``tests/test_post.py``; whole run of cf36b96, amplifier extracted: the electrode edge dips 335 to
       340 mV, rebounds 2.0 to 4.1% of the dip and is back within 0.1% in 2.0 to 3.0 us; load regulation
       -0.02 to 0.68 mV; line regulation 0.25 mV at tt (reported rows; README and datasheet).
   * - G8
     - The whole ``.ci/run`` took 35.4 minutes and 200 to 210 CPU-minutes.
     - risk (CI time)
     - Shorter windows where the printed drift shows the figure settled, runs that stop once settled, the
       ``stress`` sequence at reltol 3e-3 (back at 1e-3 since 3d14e59), the ``electrode`` clock stopped with EN low, the CZ fault on
       one corner (``doc/simulation_cost.md``).
     - ``.ci/run`` on a fresh clone of a752b67: 24.8 minutes on 8 cores and 162 minutes of user CPU, spec group
       21 minutes, planted faults 3.1 minutes, both configurations SIGNOFF PASS (README). With the
       amplifier drawn and the held-on boost run (cf36b96): 37.8 minutes and 240 CPU-minutes, spec group
       30.5 minutes (``doc/simulation_cost.md``). With ``trim`` and ``ea_loop`` cut to their settling
       (``.ci/run`` on a fresh clone of 257c95a): 33.2 minutes and 200 CPU-minutes, spec group 25.6
       minutes. With the ``restart`` bench and the ``stress`` sequence back at reltol 1e-3 (5202dc3):
       46.4 minutes and 296 CPU-minutes, spec group 38.4 minutes. Open (``release_review``).
   * - G9
     - fast_hot, 1 uA, EN low 5 us and back: the output still charged overshoots 5.3%.
     - blocks sign-off (start-up)
     - EN raises the hold; pass gate parked, clocks stopped through hold and preset.
     - ``restart``: at most 0.065% (whole run of 5202dc3).
   * - L1
     - A state made on one netlist is applied to another without a word once a block is redrawn.
     - blocks the closed-loop rows once drawn
     - Each state carries a digest of the ``cells.spice`` that made it; each bench that starts from a
       state checks its own ``cells.spice`` in its post (``measure.states`` for ``trim``, the script for
       ``model``) and stops with the state file and both digests named. ``make settled`` depends on
       ``make layout``; a planted fault in a cell marks its copy and starts from the unpatched states.
     - ``tests/test_states.py`` (a state recorded under one digest stops a run of another, through
       ngspice); states remade with their digests on the drawn amplifier with the resized boost
       (cf36b96, 14 corners, 55 minutes and 260 CPU-minutes on six cores), and every closed-loop row of
       the whole run of cf36b96 is met from them.
   * - L2
     - With every block drawn the run is estimated at 240 to 260 CPU-minutes.
     - risk (CI on 2 cores)
     - The cuts of G8 first; the rate with the amplifier extracted measured in the whole run of cf36b96:
       each closed-loop run 20 to 50% slower (``regulate`` 4.8 to 5.1 min a run against 3.7 to 4.0).
     - Open (``release_review``): 296 CPU-minutes with two blocks drawn (5202dc3), against 150.
   * - L3
     - Common centroid moves no simulated sigma, and five sigma clear of the electrode edge lies above
       the overvoltage trip at code 31.
     - risk (G4)
     - As A1, with the mismatch decomposed by device group.
     - As A1.
   * - L4
     - The divider's flatness set without its loads could leave 1.7 dB in the macro.
     - risk (load step, electrode recovery)
     - With the divider's drawing: its bench loads FB and VMID as the macro does.
     - Open (``fb_divider_layout``).
   * - L5
     - XCTOP, XCUPPER, XCBOT, XCC and XCSS are larger than the kit's MIM generator draws.
     - blocks DRC and LVS of the drawn blocks
     - XCC and XCSS are two 30 by 16 um units each in the schematic and the drawing. The nulling zero set
       again on the extracted amplifier with the resized boost: XRZ stays at 220 um.
       ``signoff sim`` of ``ea_loop`` and ``amplifier`` at slow_cold, mirrors at two times: XRZ of 180,
       200 and 220 um gave 60.7, 62.6 and 63.9 deg, a held-on boost margin of 7.7, 6.7 and 5.8 dB, and
       PG's upward slew 0.42, 0.41 and 7.98 V/us (locked at least 0.5). With the mirrors one to one,
       240 um gave 64.8 deg against 63.9 at 220.
     - ``signoff/error_amp.toml`` (DRC 0, LVS match); ``signoff run signoff/error_amp.toml``: SIGNOFF PASS, 111 devices and 9 ports match. Open for the zero and the divider
       (``release_review``, ``fb_divider_layout``).
