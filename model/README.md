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
| drain node | C, M1's drain, held by the cascode M1C, whose gate follows S through a diode (XMDP, XMDN) |
| drain network r_d | D, the cascoded sink and the level-shift source, fed by M1C |
| amplifier A and i_fs | M2, from D (through the level shift) back into S, source feedback (eta = 1) |

Each side closes its own loop, so M1's current is held as if r_s were infinite. The g_m and r_ds lines of
Table 1 then both read sigma/(R(1 + g_m r_ds)). The current of r_s does not pass M1 but leaves S through
M2 into the fold node, which gives the r_s line of Table 2, sigma_rs/(2 r_s). D moves with the common
mode only as far as M2 needs, so the r_d term is small. The summer turns the common-mode current of both
followers into an output current by its gains a1 (from F1) and a2 (from F2), whose sum is the summer term.

## Parameters

The `model` bench (`abocfia/model.py`) takes every parameter from block runs at the corner of the
comparison, with gm_in and gm_fb as their extracted netlists and the summer as its schematic:

| parameter | block run |
|---|---|
| g_m, r_ds of M1, g_m and r_ds of M1C and M2 | operating point of the device, found in the netlist by its nets |
| r_s | common-mode run, S's voltage over the current that S sends to AC ground |
| r_d | common-mode run, D's voltage over the current that M1C delivers into D |
| R | differential run, the S difference over the current through R_in |
| R_fb | differential run of gm_fb, the Kelvin taps' difference over the current through R_fb |
| a1, a2 | summer with the trim DAC at code 16, O held at its operating point, a current into F1 and into F2 |

The mismatch factors sigma are those of the two sides of gm_in as simulated, by the definitions of
Section 2 (side 1 is INP). The block runs put each transconductor at the input and fold voltages of the
whole circuit, the servo's correction included. That DC difference sets M1's Vsd on each side, and the
common-mode error rests on it (see `doc/attempts/model_agree.md`).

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

The model is loaded with `pre_osdi` in the model's own deck, not through the configuration's
`[spice] osdi` key, which would load it into every simulation of every bench.

## Results

`signoff sim signoff/abocfia.toml model --corner CORNER`, gm_in and gm_fb extracted, the other blocks
schematics. Each corner took 18 to 32 s of one core. The dominant term is gm at every corner, with rds
within 0.4 dB of it and of the other sign.

| corner | model (dB) | transistors (dB) | error (dB) | balanced, model (dB) | balanced, transistors (dB) |
|---|---|---|---|---|---|
| tt | 117.59 | 117.38 | 0.22 | 116.20 | 116.17 |
| ss_cold | 91.76 | 91.76 | 0.003 | 118.73 | 118.70 |
| sf_cold | 92.48 | 92.48 | 0.002 | 118.53 | 118.47 |
| fs_hot | 113.74 | 113.07 | 0.67 | 116.90 | 117.20 |
| ff_hot | 103.28 | 103.22 | 0.06 | 111.97 | 112.11 |

In weak inversion g_m r_ds of M1 does not depend on its current. The imbalance raises M1P's current by
about 3.5 %, which moves g_m and r_ds by nearly equal and opposite factors, so the gm and rds terms
(62 to 64 dB each) cancel, and the total lies 29 to 54 dB below either. What is left, and the balanced
figure, is the difference of g_m r_ds between the two M1 that the DC difference nulling the offset,
and the layout's own asymmetry, leave. The r_s, r_d and summer terms lie between 109 and 201 dB. The
bench prints each term as the CMRR it would give alone (`term_NAME_db`) and as the error current in nA
per volt of common mode (`term_NAME_na`), signed, with the other figures of the table above.

## Planted fault

`tests/faults/summer_mirror_length.patch` gives XMP1 of the summer's mirror load the length of its
cascode. On a patched copy at tt, the bench read summer_a2 = -4.81 against -0.975, the summer term
116.9 dB against 178.7 dB and a CMRR of 70.96 dB (model) and 70.94 dB (transistors) against 117.6 dB.
The loop crosses over at 1.72 MHz against 1.14 MHz at fs_hot, and `pm_20db` fails at four of the five
corners (22.2 degrees at ss_cold). The faulted rerun of that row took 22 s on two cores.
