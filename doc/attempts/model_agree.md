# model_agree

The row holds the behavioural model (`model/cfia.va`) to the transistors within 4 dB of CMRR under the
stated imbalance of `model/README.md`, at every locked corner. Each attempt below was run with
`signoff sim signoff/abocfia.toml model --corner CORNER`, gm_in and gm_fb extracted and the other
blocks as schematics.

## Attempt 1: block runs at the nominal inputs

The gm_in block run held both inputs at 0.35 V and the fold nodes at the whole circuit's fold voltages.

| corner | model (dB) | transistors (dB) | error (dB) |
|---|---|---|---|
| tt | 93.89 | 117.38 | 23.5 |

Missed at tt, and the other corners were not run. The gm and rds terms came to 63.4 and 63.2 dB of
opposite sign, so the total rested on a 0.1 % difference of g_m r_ds between the two M1. In the whole
circuit the servo nulls the offset with -1.2 mV at INP, which raises M1P's Vsd by 1.1 mV and lowers
its r_ds by 0.1 %, as much as the whole difference that the imbalance leaves. The block run did not
have it.

## Attempt 2: block runs at the whole circuit's inputs

Each block run now puts its inputs at the DC voltages of its own whole circuit (balanced or
unbalanced), the servo's correction included, and its fold nodes at that circuit's fold voltages.

| corner | model (dB) | transistors (dB) | error (dB) |
|---|---|---|---|
| tt | 117.59 | 117.38 | 0.22 |
| ss_cold | 91.76 | 91.76 | 0.003 |
| sf_cold | 92.48 | 92.48 | 0.002 |
| fs_hot | 113.74 | 113.07 | 0.67 |
| ff_hot | 103.28 | 103.22 | 0.06 |

Met at every corner.
