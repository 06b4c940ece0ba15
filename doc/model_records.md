# Model records

Written by `make model-records` (measure/model_records.py) at commit 6847536, from the real-number
model in Icarus with the parameter sets of `model/corners.svh`:

- tt: model bench at 3.3 V and 27 C, pump core extracted, amplifier and divider schematic
- slow_cold: model bench at 3 V and -40 C, pump core extracted, amplifier and divider schematic
- fast_hot: model bench at 3.6 V and 125 C, pump core extracted, amplifier and divider schematic

Every figure here comes from the model, at 10 uA, after 40 us at each setting. A parameter
set holds its corner's temperature, so temperature is covered by the three sets.

## Output over the trim codes

| Code | tt | slow_cold | fast_hot |
|---|---|---|---|
| 0 | 8.5566 V | 8.5555 V | 8.5703 V |
| 1 | 8.5833 V | 8.5823 V | 8.5970 V |
| 2 | 8.6103 V | 8.6092 V | 8.6238 V |
| 3 | 8.6373 V | 8.6363 V | 8.6508 V |
| 4 | 8.6646 V | 8.6636 V | 8.6780 V |
| 5 | 8.6921 V | 8.6910 V | 8.7053 V |
| 6 | 8.7197 V | 8.7186 V | 8.7329 V |
| 7 | 8.7475 V | 8.7464 V | 8.7606 V |
| 8 | 8.7754 V | 8.7744 V | 8.7884 V |
| 9 | 8.8036 V | 8.8025 V | 8.8164 V |
| 10 | 8.8319 V | 8.8309 V | 8.8447 V |
| 11 | 8.8604 V | 8.8594 V | 8.8730 V |
| 12 | 8.8891 V | 8.8881 V | 8.9016 V |
| 13 | 8.9180 V | 8.9169 V | 8.9304 V |
| 14 | 8.9471 V | 8.9460 V | 8.9593 V |
| 15 | 8.9763 V | 8.9753 V | 8.9885 V |
| 16 | 9.0058 V | 9.0047 V | 9.0178 V |
| 17 | 9.0354 V | 9.0344 V | 9.0473 V |
| 18 | 9.0653 V | 9.0642 V | 9.0770 V |
| 19 | 9.0953 V | 9.0942 V | 9.1069 V |
| 20 | 9.1255 V | 9.1245 V | 9.1370 V |
| 21 | 9.1560 V | 9.1549 V | 9.1673 V |
| 22 | 9.1866 V | 9.1855 V | 9.1978 V |
| 23 | 9.2175 V | 9.2164 V | 9.2285 V |
| 24 | 9.2485 V | 9.2475 V | 9.2594 V |
| 25 | 9.2798 V | 9.2787 V | 9.2905 V |
| 26 | 9.3113 V | 9.3102 V | 9.3218 V |
| 27 | 9.3430 V | 9.3419 V | 9.3534 V |
| 28 | 9.3749 V | 9.3738 V | 9.3851 V |
| 29 | 9.4070 V | 9.4059 V | 9.4171 V |
| 30 | 9.4393 V | 9.4383 V | 9.4492 V |
| 31 | 9.4719 V | 9.4709 V | 9.4817 V |

| Step between codes | tt | slow_cold | fast_hot |
|---|---|---|---|
| smallest | 26.76 mV | 26.76 mV | 26.67 mV |
| largest | 32.57 mV | 32.57 mV | 32.40 mV |

## Output over the supply at code 16

| Supply | tt | slow_cold | fast_hot |
|---|---|---|---|
| 3.0 V | 9.0058 V | 9.0047 V | 9.0178 V |
| 3.3 V | 9.0058 V | 9.0047 V | 9.0178 V |
| 3.6 V | 9.0058 V | 9.0047 V | 9.0178 V |

## Trim yield

200 parts at tt (seed 1), each with VREF uniform within ±3% of 1.2 V and an
amplifier offset of sigma 2.7 mV, trimmed by a successive-approximation search against
9.0145 V (20 us a step) and held.

| Figure | Value |
|---|---|
| Untrimmed output, code 16 | 8.7339 to 9.2948 V |
| Trimmed output | 8.9849 to 9.0144 V |
| Inside 8.865 to 9.135 V | 200 of 200 |
