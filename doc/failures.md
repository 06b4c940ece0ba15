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
Fix: every signoff simulation uses `klu` (the `[spice]` options).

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
