# Behavioural model

`cfia.va` is a small-signal model of abocfia about its operating point, written as the KCL equations of
"On the Generalization of Common-Mode Rejection Analysis in CMOS Current Feedback Instrumentation
Amplifiers" (Sections 2 and 3) for the super source followers of gm_in and gm_fb, with the summer's
fold-to-output current gains and an inverting output stage closing the loop. OpenVAF compiles it to
`build/model/cfia.osdi` (`make build/model/cfia.osdi`). Every voltage in it is an increment, so its DC
operating point is its DC small-signal answer.

## Mapping of the follower

| generalized stage | abocfia (one side of gm_in) |
|---|---|
| input device, g_m and r_ds | M1 (XM1P, XM1N), gate at the input, body at S |
| source node s and R_1 | S, joined to the other side by R_in |
| source network r_s | everything at S but M1, M2 and R_in (the regulated top source and the junctions) |
| drain node | C, M1's drain, held by the cascode M1C (XM1CP, XM1CN), whose gate is the input beside M1's |
| cascode gate share kc | the input's move over S's, a little above 1 |
| drain network r_d | D, the cascoded sink and the level-shift source, fed by M1C |
| amplifier A and i_fs | M2, from D (through the level shift) back into S, source feedback (eta = 1) |

Each side closes its own loop, so M1's current is held as if r_s were infinite. The g_m and r_ds lines of
Table 1 then both read sigma/(R(1 + g_m r_ds)). The current of r_s does not pass M1 but leaves S through
M2 into the fold node, which gives the r_s line of Table 2, sigma_rs/(2 r_s). D moves with the common
mode only as far as M2 needs, so the r_d term is small. The summer turns the common-mode current of both
followers into an output current by its gains a1 (from F1) and a2 (from F2), whose sum is the summer term.

M1C's gate is the input, which S follows by a little less than 1, so the model writes the gate as
kc·S with kc = v(input)/v(S), 1.0008 to 1.0009 at the locked corners. C follows S by
kc·g_mc·r_dsc/(1 + g_mc·r_dsc), so M1's Vsd moves by only about 2.5 % of the common mode at tt and the
g_m and r_ds lines shrink by that factor. The cascode's own g_mc and r_dsc enter the same factor and
give a pair of terms of their own. A difference of kc between the sides moves the two drains apart by
kc·sigma_kc of S's move, which M1 turns into current through its r_ds. That is the kc term. Both gates
sit at the same common mode, so sigma_kc is only the difference between how closely the two S nodes
follow it, a few 1e-7 under the stated imbalance.

## Parameters

The `model` bench (`abocfia/model.py`) takes every parameter from block runs at the corner of the
comparison, with gm_in and gm_fb as in the run (extracted, or schematics with `--schematic`) and the
summer as its schematic:

| parameter | block run |
|---|---|
| g_m, r_ds of M1, g_m and r_ds of M1C and M2 | operating point of the device, found in the netlist by its nets |
| r_s | common-mode run, S's voltage over the current that S sends to AC ground |
| r_d | common-mode run, D's voltage over the current that M1C delivers into D |
| kc | common-mode run, the input's voltage (M1C's gate) over S's |
| R | differential run, the S difference over the current through R_in |
| R_fb | differential run of gm_fb, the Kelvin taps' difference over the current through R_fb |
| kc_fb | differential run of gm_fb, SENSE's voltage (M1C's gate) over the Kelvin tap's on the SENSE side |
| a1, a2 | summer with the trim DAC at code 16, O held at its operating point, a current into F1 and into F2 |

The mismatch factors sigma are those of the two sides of gm_in as simulated, by the definitions of
Section 2 (side 1 is INP), for g_m, r_ds, r_s and r_d of the analysis and for g_mc, r_dsc, kc, and M2's
g_m and r_ds. A share kc outside 0 to 2 fails the bench. The block runs put each transconductor at the
input and fold voltages of the whole circuit, the servo's correction included. That DC difference sets
M1's Vsd on each side, and the common-mode error rests on it (see `doc/attempts/model_agree.md`).

## Stated imbalance

One device of every pair on the signal path of gm_in, always the INP side, is made 2 % wider and gets a
threshold 1 mV lower in magnitude, by a DC source in series with its gate. Both raise its drain
current at a given bias. The pairs are M1, M1C, the top source and its cascode, the D sink and its
cascode, and M2. The bench applies the imbalance to a copy of the netlist, for the block runs and for
the whole circuit alike.

## Comparison

The figure is the DC small-signal CMRR at a common mode of 0.35 V in the 40 dB range, read from the whole
circuit (`benches/fixture.sp` with the bridge, the servo, REF and 10 pF) as the ratio of the differential
to the common-mode response at the output, both taken by an AC run at 1 nHz. There every capacitor is
open, and the servo divides both responses by the same loop gain. A DC figure is what the `cmrr` row
judges, and a small-signal one is exact where a difference of two operating points would be lost in the
solver's tolerance. The model is run with the same parameters once with each mismatch factor alone
(the terms), once with the summer's own gains and no mismatch, and once with everything (the total).
The whole circuit and the gm_in and gm_fb block runs are converged with reltol 1e-6 and a node
tolerance of 10 nV (`vntol`), because the common-mode error rests on M1's Vsd to about a microvolt,
ngspice's default. At the default reltol of 1e-3 the transistors' figure at tt moved by 0.47 dB when
the nodeset of `benches/nodeset.sp` changed.

The model is loaded with `pre_osdi` in the model's own deck, not through the configuration's
`[spice] osdi` key, which would load it into every simulation of every bench.

## Results

`signoff sim signoff/abocfia.toml model --corner CORNER --schematic` at commit c00b917, every block a
schematic. Each corner took about 7 s on one core. The dominant term is rdsc at tt, gm at the cold corners and gmc at
the hot ones.

| corner | model (dB) | transistors (dB) | error (dB) | balanced, model (dB) | balanced, transistors (dB) |
|---|---|---|---|---|---|
| tt | 130.59 | 130.59 | 0.007 | 134.94 | 134.94 |
| ss_cold | 128.30 | 128.31 | 0.002 | 125.09 | 125.08 |
| sf_cold | 128.09 | 128.08 | 0.007 | 129.32 | 129.33 |
| fs_hot | 121.63 | 121.60 | 0.030 | 130.83 | 130.83 |
| ff_hot | 130.31 | 130.29 | 0.026 | 131.82 | 131.80 |

In weak inversion g_m r_ds of a device does not depend on its current. The imbalance raises M1P's and
M1CP's currents by 3.6 to 4.1 %, which moves g_m and r_ds of each by nearly equal and opposite factors,
so the gm and rds terms (89 to 91 dB each) cancel, as do the gmc and rdsc terms (89 to 91 dB each), and
the total lies 31 to 40 dB below them. The kc term (151 to 162 dB) is about 3 % of the total, and the
r_s, r_d, summer and M2 terms lie between 123 and 193 dB. The bench prints each term as the CMRR it
would give alone (`term_NAME_db`) and as the error current in nA per volt of common mode
(`term_NAME_na`), signed, with the other figures of the table above. With M1C's gate following S
through a diode, the model agreed within 0.03 dB at every locked corner with gm_in and gm_fb extracted
(commit 371dc91), and with M1C's gate at VSS within 0.67 dB (`doc/attempts/model_agree.md`).

## Planted fault

`tests/faults/summer_mirror_length.patch` gives XMP1 of the summer's mirror load the length of its
cascode. On a patched copy at tt on the schematic (commit 146dbab), the bench read summer_a2 = -4.75
against -0.975, the summer term 135.8 dB against 194.8 dB and a CMRR of 83.37 dB (model) and 83.37 dB
(transistors) against 131.2 dB with gm_in and gm_fb extracted and unpatched. `pm_20db` fails at all
five corners (19.2 degrees at ss_cold, 37.3 degrees at fs_hot).
