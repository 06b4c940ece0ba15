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

Figures from `signoff sim signoff/alfhiv.toml BENCH --corner tt` on the schematic (transistors with
estimated wire loads, no layout), at 3.3 V and 27 C unless the row says otherwise. The whole run over
every corner is `make signoff`; its open rows are listed in `signoff/pending`.

RESULTS_TABLE

The CPU time is that of one ngspice run at tt on this machine. The plan allows 130 CPU-minutes for a
whole run.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | supply and ground |
| CLK | input | VDD logic | 10 MHz pump clock, 40 to 60% duty |
| EN | input | VDD logic | high runs the pump; low gates the clocks and turns off the pass device and the bias |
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
| `spice/error_amp.spice` | Miller amplifier with nulling resistor, constant-gm bias and start-up, bias-free power-up hold, PG preset, soft start, output clamp, overvoltage comparator |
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

`make signoff` runs the whole sign-off over every corner, and `.ci/run` does all of it from a fresh clone.
`make blocks` runs the block benches.

## Notes

- The kit's combined `diode_pw2dn` model can't be simulated on a floating node, so the p-well junction of
  each pump stage is an estimated capacitor (see `doc/failures.md`).
- Every signoff simulation uses the KLU solver; the default solver stalls in the closed loop.
- The design review of the plan and what covers each of its faults is in `doc/design_review.rst`.
