# model_agree

The row holds the behavioural model (`model/cfia.va`) to the transistors within 4 dB of CMRR under the
stated imbalance of `model/README.md`, at every locked corner. Attempts 1 and 2 were run with
`signoff sim signoff/abocfia.toml model --corner CORNER`, gm_in and gm_fb extracted and the other
blocks as schematics. Attempts 3 to 5 are of the circuit whose cascode gate follows S. Attempts 3 and 4
were run with `--schematic` added, because the drawn layouts were still of the previous D path, and
attempt 5 on the redrawn layouts as well.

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

## Attempt 3: cascode gate share kc and M1C's mismatch

With M1C's gate following S, the model took the share kc of S that reaches the gate (from the
common-mode block run, the mean of the two sides) and M1C's own mismatch factors, with M2 balanced.

| corner | model (dB) | transistors (dB) | error (dB) |
|---|---|---|---|
| tt | 123.18 | 119.07 | 4.10 |
| ss_cold | 109.66 | 108.73 | 0.93 |
| sf_cold | 111.15 | 110.18 | 0.97 |
| fs_hot | 112.42 | 110.81 | 1.61 |
| ff_hot | 112.77 | 110.57 | 2.20 |

Missed at tt. The gm and rds terms were 86 to 89 dB each, and the cascode's gmc and rdsc terms 88 to
92 dB, all cancelling in pairs to a total 22 to 31 dB below them, so the model had to be right to
about 1 % of a term. The model was always on the high side.

## Attempt 4: each side's own kc, and M2's mismatch

kc differs between the sides by 7e-6 to 1.9e-5 of itself, because the gate sink's output
conductance follows its drain voltage and the two gates sit about 1 mV apart at tt (`doc/failures.md`).
C follows S by all but 3 %, so that difference is a term of its own. The model now takes sigma_kc,
and sigma_gm2 and sigma_rds2 for M2, from the same block run, and prints each term. The run is
`signoff sim signoff/abocfia.toml model --corner CORNER --schematic` on commit fbe315b.

| corner | model (dB) | transistors (dB) | error (dB) | kc term (dB) | sigma_kc |
|---|---|---|---|---|---|
| tt | 119.10 | 119.07 | 0.022 | 127.62 | -1.11e-5 |
| ss_cold | 108.75 | 108.73 | 0.021 | 128.90 | -8.03e-6 |
| sf_cold | 110.19 | 110.18 | 0.019 | 129.93 | -7.34e-6 |
| fs_hot | 110.82 | 110.81 | 0.011 | 126.28 | -1.45e-5 |
| ff_hot | 110.58 | 110.57 | 0.010 | 123.67 | -1.91e-5 |

Met at every corner on the schematic. The balanced circuit agrees within 0.13 dB. M2's two terms
are 146 to 155 dB each and cancel, as M1's do.

Two other imbalances were tried with the same bench in a scratch edit of its constants that was not
kept, on the schematic at the five corners. With the gate diode and the gate sink of the INP side
unbalanced as well, the transistors read 94.3 to 103.0 dB and the model agreed within 0.006 dB. With
the threshold step alone at 3 mV and no width step, they read 90.0 to 95.8 dB and the model agreed
within 0.003 dB.

## Attempt 5: redrawn layouts, operating points to 10 nV

On the redrawn gm_in and gm_fb, extracted (`signoff sim signoff/abocfia.toml model --corner CORNER` on
commit 7b9fa46), the model read within 0.03 dB at four corners, and 0.66 dB at ss_cold, where the
transistors read 108.12 dB against 108.73 dB on the schematic, while the model read 108.78 dB. A
scratch rerun of that whole-circuit deck with a node tolerance of 10 nV in place of ngspice's 1 uV read
108.76 dB, so the difference lay in the convergence of the transistors' operating point
(`doc/failures.md`), not in the model. The bench now converges the whole circuit and the block runs to
10 nV. The run is the same command on commit 371dc91, and `--schematic` added for the schematic.

| corner | extracted, model (dB) | extracted, transistors (dB) | extracted, error (dB) | schematic, error (dB) |
|---|---|---|---|---|
| tt | 119.10 | 119.07 | 0.022 | 0.022 |
| ss_cold | 108.78 | 108.76 | 0.021 | 0.021 |
| sf_cold | 110.19 | 110.18 | 0.019 | 0.019 |
| fs_hot | 110.82 | 110.81 | 0.010 | 0.011 |
| ff_hot | 110.58 | 110.58 | 0.008 | 0.010 |

Met at every corner on both netlists.
