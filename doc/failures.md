# Design failures

Each entry is a failure met in simulation, its cause and the fix. Figures name the bench and corner that
showed them, and are from the schematic unless the entry says that gm_in and gm_fb were extracted.

## Follower D-sink flicker noise

The first whole-circuit `noise` run at tt gave 103 nV/rtHz at 10 kHz in the 40 dB range. The per-device
contributions showed the D sinks of gm_in (nMOS 36/2 um under a cascode) at 67 nV/rtHz each, almost all
flicker. A current at D reaches M2's source one to one, so it refers to the input like a current at S,
and through gm_in's own 1/gm of M1 it is weighted about 2.3 times. The sinks were changed to long devices
(36/20 um, flicker current falling as 1/L^2 in strong inversion) under the same cascode. `noise` then read
35 nV/rtHz at tt and 40 nV/rtHz at fs_hot.

## Gain error at the hot corners without the sink cascode

An intermediate cut dropped the sink cascode to make room for the long sink. `ac` at ff_hot then gave
2.1 % gain error in both ranges: the lower output resistance at D cut the follower loop gain, and g_S of
gm_in fell to about 0.02 S, so 2/(g_S R_in) reached 2 %. The cascode was restored, with its gate 0.15 V
above the sink diode and the sink at W/L = 1.8 so that both fit below D (0.40 V at fs_hot). `ac` at
ff_hot then gave 0.21 % and 0.46 %.

## False operating point with the bench servo

At ss_cold and sf_cold every bench with the nulling servo reported the output at the rail and an input
offset of several volts. The servo had driven the input far outside its range, where the amplifier has a
second DC solution. The servo output is now clamped to +-50 mV (a tanh law, linear to within 0.1 % at the
offsets met), and the figure read is the clamped voltage actually applied.

## Phase margin at ff_hot

With the real transconductors in the loop, `loop` gave 45 degrees at ff_hot in the 20 dB range (the summer
and output stage alone, with ideal transconductors, had 68 degrees). The follower loops of gm_fb add phase
lag near the 1.2 MHz crossover. Rz was raised from 10 to 25 kohm, which moves the Miller zero into the left
half plane near 1.7 MHz. `loop` then read 57 degrees at ff_hot and 72 degrees at tt.

## 40 dB bandwidth at a crossing corner

The crossing runs outside the locked corners (`crossings/abocfia.toml`) found one miss: with ff at 1.98 V and
105 C but resistors and capacitors high, `ac` gave 97.8 kHz in the 40 dB range, because R_fb and Cc were both
at their high end. Cc was cut from 4 to 3.7 pF, and Rz raised to 30 kohm to win back the phase margin that
this costs. The case then read 103 kHz, ff_hot 57.7 degrees and the low-supply crossing (ff, 1.62 V, 105 C,
passives low) 55.9 degrees. Both crossings are now corners of `signoff/abocfia.toml`.

## Feedback top source at the top of the output swing

At sf_cold and ss_cold (1.62 V, -40 C) with SENSE at 0.5 V, S of gm_fb sits at about 1.46 V and leaves about
0.16 V for the cascoded top source, whose cascode was biased by a fixed 0.17 V drop below VDD. The cascode
collapsed. The `op` bench read a 54 nA shift of the top current from SENSE = 0.35 to 0.48 V at sf_cold,
against 1.4 nA at tt, and `tran` in the 40 dB range gave 3.1 to 4.4 % amplitude error and -29 dB THD at
sf_cold and 1.7 to 2.6 % at ss_cold. The cascode gate is now regulated: a common-gate booster holds the node
under the cascode at a small drop below VDD (110 mV at -40 C), so the mirror keeps its current while the
cascode works near triode. The same top source is used in gm_in. `tran` then read 0.19 to 0.39 % and -54 dB
THD at both cold corners in the 40 dB range. The booster's body had to be tied to VDD: with its body at its
source the operating point at ss_cold, 40 dB, vcm = 0.2 V was not found and the run started railed.

## Summer branch current

A first summer with 30 uA fold sinks and 10 uA cascode branches put F at 0.37 V at fs_hot, drove the F2-side
cascode into triode at sf_cold and raised its current noise to 4.7 pA/rtHz. The sinks were set to 25 uA
and the branches to about 5 uA (summer's own test deck with ideal transconductors, all five corners).

## Trim DAC unit width

Unit cells 1 um wide drifted up to 1.4 times against the reference diode across the corners because of the
narrow-width shift of pfet_01v8. The unit cells and the diode fingers are 4 um wide, which holds the spread
to about 6 % (trim_dac's own test deck, five corners).

## Gain error at the low common mode at ff_hot

With ff_hot at resistors and capacitors high and the gain figure taken at common modes of 0.2, 0.35 and
0.5 V, `ac` at ff_hot with 20 samples gave 1.77 % in the 20 dB range and 1.63 % in the 40 dB range
(sample 15 both, `signoff sim signoff/abocfia.toml ac --corner ff_hot --samples 20`), and `tran` at
vcm = 0.2 V read 1.14 % without mismatch. The level shift between D and the M2 gate was a fixed 1.25 uA through
336 kohm, so its drop followed the resistor corner, 0.52 V with resistors high at 105 C and 0.38 V with
them low. At ff_hot D sat at 0.35 V and the sink cascode XSCP had 73 mV of Vds against a vdsat of 86 mV.
The D node fell to about 1 Mohm and g_S to about 0.01 S in both transconductors, and the spread over
mismatch grew with it. At fs_hot D sat at 0.44 V, 89 mV below M1C's source.

Fewer segments alone could not serve both hot corners (seven segments gave 2.1 % at fs_hot, where M1C
went into triode), and a smaller sink cascode gate offset traded ff_hot for fs_hot in the same way
(0.51 % at ff_hot, 1.11 % at fs_hot, without mismatch). The level-shift source is now a copy of the reference
diode XB0 over one 42 kohm segment, so its current is n·UT·ln(4)/R and the drop through the seven
remaining segments no longer follows the resistor corner. D now sits at 0.38 V at ff_hot and 0.40 V at
fs_hot, and every device of the stack is saturated or within 10 mV of its vdsat. The change is made in
gm_in and gm_fb alike, because the low g_S of gm_fb at ff_hot alone raised the gain by about 0.4 %. The
same `ac` run over the five corners and 20 samples then gave at most 0.84 % in either range, and `tran`
at most 0.62 % without mismatch.

## Phase margin after the level-shift change

The level-shift change moved the follower loops, and `loop` at fs_hot fell from 59.0 to 55.1 degrees in
the 20 dB range (`signoff sim signoff/abocfia.toml loop --corner fs_hot`). The switched part of Cc
(below) is sized to give the 20 dB range 4.5 pF in place of 3.7 pF, and `loop` then read 62.0 degrees at
fs_hot.

## 40 dB bandwidth without room for the layout

`ac` gave 100.6 kHz in the 40 dB range at ff_hot, and 0.2 pF more at each M1 source of gm_fb takes it
below 100 kHz. Only 2.96 pF of Cc is now fixed, and 1.57 pF is switched in by an nMOS on the OUT side,
driven by G40B, in the 20 dB range only. `ac` on the schematic then read 126.8 kHz at ff_hot, and
120.7 kHz with the 0.2 pF added in a copy of gm_fb. With gm_in and gm_fb extracted, the same run read
117.9 kHz and `loop` 58.2 degrees at fs_hot.

## Finger widths of the first gm_in layout

The first gm_in layout drew several devices as two equal parts by halving the finger width, so the level-shift
source XLP had two 10 um fingers against the 20 um fingers of its reference XB0, and the sinks, sink cascodes
and booster mirrors had other finger widths than the schematic. LVS compares only the total width and passed.
The extracted `ac` at ff_hot (gm_in and gm_fb extracted, no mismatch) read 3.3 % gain error against 1.2 % on
the schematic, because the narrow-width shift raised the level-shift current by 4 % and took D 30 mV lower. The
layout now draws every finger as wide and long as the schematic, splits only the finger count, and draws
one-finger devices as one part in mirror positions. The same run then agreed with the schematic (1.16 %).

## Model block runs at the nominal inputs

The first model bench held gm_in's inputs at exactly 0.35 V in its block runs. At tt it predicted
93.9 dB of CMRR under the stated imbalance against 117.4 dB from the transistors
(`signoff sim signoff/abocfia.toml model --corner tt`). The gm and rds terms are each about 63 dB and of
opposite sign, so the total rests on a 0.1 % difference of g_m·r_ds between the two M1. In the whole
circuit the servo puts -1.2 mV at INP to null the offset, which moves M1P's Vsd by 1.1 mV and its r_ds
by 0.1 %, and the block run did not have it. The block runs now take the whole circuit's own DC inputs
and fold voltages, the servo's correction included, and the model agrees within 0.7 dB at every corner.

## CMRR resting on M1's output conductance

With M1C's gate at VSS, M1's source-drain voltage followed the common mode one to one, so the rejection
rested on the match of g_m·r_ds between the two M1, which the kit's mismatch never draws. With gm_in's
INP-side M1 1 % longer and the offset held at the input from a 27 C servo run, a scratch DC sweep
outside the repository read 69.6 dB at tt and 70.4 dB at fs_hot on the schematic, and a scratch operating
point at fs_hot and a common mode of 0.2 V had the D sink 10 mV into triode. M1C's gate now follows S through a pMOS diode
(XMDP, XMDN) that carries a constant current from a weak-inversion sink (XGSP, XGSN), so M1 keeps 0.09 to
0.13 V of Vsd at every common mode.

## Output conductance of the cascode gate sink

The first cut ran the diode at 0.3 uA from a 20/2 um sink. `ac` at ff_hot then read 2.98 % of gain error
in the 40 dB range against 0.61 % before (`signoff sim signoff/abocfia.toml ac --corner ff_hot --schematic
--samples 0`). The diode's current is drawn from S, so the sink's output conductance (62 nS in a
scratch operating point at fs_hot) sits in parallel with R_fb, whose 2 uS it raised by about 1.5 %. In
gm_in the same conductance is lost against R_in. With the sink 8 um long at 150 nA, replacing gm_fb's sinks with ideal
current sources still took back 0.44 % in the same bench. The sink is now 40/8 um at 150 nA, the least
current that keeps the diode's noise low (below).

## Narrow cascode gate diode

A diode 0.42 um wide at 60 nA left M1 only 35 mV of Vsd at fs_hot and a common mode of 0.2 V, 23 mV
into triode (a scratch operating point). The narrow-width effect lowers the threshold of such a device. The diode is 7 um wide, and its density and
0.5 um length set the shift.

## Cascode gate sink at the edge of saturation

With M1C a copy of M1 (0.35 um), the cascode gate sat 0.08 V above VSS at fs_hot and a common mode of
0.2 V, about 2.5 U_T. The sink's current then still moved with its drain voltage, the gate followed S by
about 0.9, and `ac` at ff_hot read 1.28 % in the 40 dB range, worst at 0.2 V. M1C is now 0.3 um long, so
its gate sits about 35 mV higher for the same Vsd of M1, and the sink keeps 50 mV above its Vdsat at
every corner.

## A capacitor at the cascode gate

The gate node couples to M1C's source through M1C's gate capacitance (1.0 pF, all of it to C since the
body is at C), and the diode's 1/g_m is near a megohm, so the gate followed S at low frequency and C at
high frequency. `ssf` at fs_hot read 8.6 % overshoot of gm_fb's follower in the 40 dB range with the
0.3 uA diode. A 22 um MIM plate from the gate to VSS took it to 1.9 %, but `ac` at ff_hot then read
95.7 kHz of 40 dB bandwidth, since the plate loads gm_fb's S through the diode. The plate was dropped.
With the diode at 150 nA the overshoot is below 7 % at every corner.

## Noise of the cascode gate diode

At 43 nA the diode and its sink added 15.8 nV/rtHz to the input at tt (`noise_devices`), and `noise`
read 39.7 nV/rtHz at tt and 43.9 nV/rtHz at ff_hot. Their noise moves the gate, M1C's source follows it,
and M1 turns it into current through its r_ds (g_m·r_ds about 13 at 0.12 V of Vsd). The diode's flicker
was half of it, the sink's shot noise through the diode the other half. At 150 nA and 7/0.5 um the pair
adds 6.9 nV/rtHz, and the gain error in the 40 dB range at ff_hot rose from 0.36 to 0.76 % for the
sink's larger conductance.

## Nodeset at the cascode gate

Nodesets on the new gate nodes, and on C at its new level, made the DC common-mode sweep zig-zag by
0.1 mV at OUT between points, which a scratch sweep at tt read as 91.4 dB of CMRR without mismatch
against 130.7 dB with the old nodeset. With tighter tolerances (reltol 1e-5) the sweep with the new
nodeset was smooth as well. The nodeset names only nets that the previous circuit had, with D at its new level.

## M1C's room at the bottom of the common mode

`cmrr_rds` at fs_hot read 77.6 dB with M1C 44 mV above its Vdsat at a common mode of 0.2 V, where
its own g_m·r_ds is least (`signoff sim signoff/abocfia.toml cmrr_rds --corner fs_hot --schematic
--samples 0`). The scratch sweep with the offset held at the input read 92.6 dB on the same netlist, so
the trimmed circuit, with the DAC's current in one fold node, is the one to design for. With D 0.1 V
lower (the former seven-segment shift) the same run read 88.8 dB, but that takes 0.1 V from the sink
cascode, which had 43 mV above its Vdsat at ff_hot. D and the sink cascode's gate were lowered together
as far as the sink cascode allows at ff_hot, which gave M1C 55 mV and 79.9 dB at fs_hot.

## Model without the mismatch of the cascode gate share

After M1C's gate was made to follow S, the model took the gate's share kc of S as the mean of the two
sides and read 123.18 dB of CMRR at tt against 119.07 dB from the transistors, a 4.10 dB miss of
`model_agree` (`signoff sim signoff/abocfia.toml model --corner tt --schematic`), and 0.93 to 2.20 dB at
the other corners. A scratch solve of the model's KCL with every parameter of each side taken on its own
matched the gm_in block run within 0.01 dB, and the same solve with kc averaged moved by 4.3 dB at tt and
0.9 to 2.2 dB elsewhere, while averaging M2's g_m and r_ds together moved it by less than 0.02 dB. kc is
set by the diode's conductance against the gate sink's output conductance, and the sink's conductance
falls as its drain (the gate) rises. The imbalance and the offset correction leave S about 1 mV apart on
the two sides, so the gate sinks sat at 0.2690 and 0.2680 V with output conductances of 17.93 and 17.96 nS
(a scratch operating point of the model's block deck at tt), which is a difference of kc of 1.1e-5. C
follows S by all but 3 %, so that difference carries about a third of the total. The model now gives each
side its own kc, and M2 its own g_m and r_ds, by the mismatch factors of Section 2, and agrees within 0.03
dB at every corner on the schematic (the same bench with `--corner CORNER`).

## Node tolerance of the model's transistor runs

On the redrawn layouts the `model` bench read 0.66 dB of error at ss_cold (`signoff sim
signoff/abocfia.toml model --corner ss_cold`), where the transistors read 108.12 dB against 108.73 dB on
the schematic, and the model 108.78 dB. The common-mode error rests on M1's Vsd on each side to
about a microvolt, which is ngspice's default node tolerance (`vntol`), so an operating point converged
by the default is not converged for this figure. A scratch rerun of the whole-circuit deck with
`vntol=1e-8` read 108.76 dB. A tighter `reltol` (1e-4 and below) took the servoed circuit to a false
operating point, with INP at 0.30 V. The bench now sets `vntol=1e-8` in the whole-circuit and block
decks, and the error at ss_cold is 0.021 dB.

## Threshold match of the cascode gate diode at the cold corners

A whole run with both transconductors extracted read 74.34 dB of `cmrr_40db` at ss_cold and 75.82 dB at
sf_cold (sample 6 in both, the window 0.2 to 0.3 V), against a limit of 76 dB, with the 7/0.5 um
cascode gate diode. The mismatch budget (`signoff sim signoff/abocfia.toml budget --corner ss_cold`)
gave the diode pair 80.6 dB alone against 80.3 dB for the total, with M1C next at 97.7 dB. The diode's
Vt sigma is about 3 mV a device, and each side's diode sets that side's M1 Vsd. At -40 C M1 keeps
only about 0.09 V of Vsd, where its output conductance changes steeply with Vsd, and C follows S by
about 0.97, so M1's Vsd still moves with the common mode and the sides' conductance mismatch shows as
common-mode error.

The diode is now 120/2 um in four fingers (240 um2, Vt sigma about 0.4 mV) at the same 150 nA and with
the same sink. A longer diode has a higher threshold, so the width was raised until M1's Vsd at 105 C
was near its former value, because M1C's margin at fs_hot and a common mode of 0.2 V cannot give up
more. Every shape that meets that bound leaves M1 less Vsd at -40 C (a scratch solve of M1, M1C and the
diode at fixed currents gave 95 mV for 7/0.5 um and 72 to 78 mV for 120/2 um at the cold corners), so
the gain from area is partly lost to the steeper conductance. On the schematic, `budget --corner
ss_cold --schematic` then read 89.7 dB for the diode pair, 90.3 dB for M1C and 92.5 dB for the gate
sinks, 85.6 dB in total, and `cmrr --samples 20 --at g40=1` read a least of 83.16 dB at ss_cold,
82.81 dB at sf_cold, 82.11 dB at fs_hot, 88.59 dB at ff_hot and 90.39 dB at tt (all `signoff sim
signoff/abocfia.toml ... --schematic`). The three terms near 90 dB each rest on M1's Vsd at -40 C, so a
further gain must come from more Vsd at the cold corners rather than from a still larger diode.

## Operating points of the new D path fell back to gmin stepping

With M1C's gate on gcp and gcn, the nodeset still put C at one |Vgs| above VSS, its level when the gate
sat at VSS, and named neither gate node. Every operating point of the trim and every point of the
`cmrr` sweep then needed gmin stepping (48 notes in one tt run), and the `cmrr` bench took 28 s a run
in a whole run, about half of its CPU time. With C and the gate nodes at their new levels the same tt
run needed two. The first such nodeset moved the tt figure without mismatch from 122.1 to 100.4 dB: at
the default reltol OUT is converged to about 0.35 mV, and where each point's iteration starts decides
where within that band it stops. The sweep now runs at reltol 1e-6 and vntol 1 nV, and both nodesets
then read 122.2 and 122.3 dB (`signoff sim signoff/abocfia.toml cmrr --corner tt --samples 0 --at
g40=1`, commit e80c92d and its parent with the new sweep options).

## Room of the follower stack at fs with passives high, and at -40 C

At fs, 1.62 V and 105 C with resistors and capacitors high (the crossing fs_hot_rhigh), gm_in's fold
node sits 72 mV higher than at fs_hot, and D followed it from 0.477 to 0.514 V at a common mode of
0.2 V, which left M1C 78 mV of Vsd (2.4 U_T). Over 20 mismatch samples with gm_in and gm_fb extracted
the gain error reached 2.29 % in the 40 dB range and 1.73 % in the 20 dB range (`signoff sim
crossings/abocfia.toml ac --corner fs_hot_rhigh --samples 20 --at g40=G`, commit eaefe1c). D is set
by M2's gate less the level shift, and the shift current was degenerated until it no longer followed
the resistor corner, while the fold node does. The sink cascode's gate was a resistor drop above the
sink diode and rose with the resistor corner too, so D could not simply be lowered without taking the
sink cascode out of saturation at ff_hot.

The level-shift source is now half as wide with a third of the degeneration, so the shift follows the
resistor corner by about 0.7 as the fold node does, and it is 10 % longer, which puts D near 0.45 V at
both fs corners. The sink cascode's gate comes from its own diode (XBC, 1.9/20 um on 1.25 uA from
XB7), whose extra overdrive over the sink diode tracks the sink's Vdsat and no resistor. On the
schematic at a common mode of 0.2 V, M1C now keeps 136 mV at fs_hot and 130 mV at fs_hot_rhigh (4.2
and 4.0 U_T), the sink cascode at ff_hot keeps 112 mV as before, and every sink keeps at least 44 mV
over its Vdsat. At commit ddbc1ed the same 20-sample runs read 0.86 % and 0.41 %.

At -40 C M1 kept about 77 mV of Vsd at a common mode of 0.2 V at sf_cold and ss_cold (3.8 U_T), at the
knee of weak-inversion saturation, so the rejection rested on the two sides' Vsd matching to about 2 mV.
A 2 mV source in series with M1CP's gate on a copy of the schematic, without mismatch, read 77.95 dB at
sf_cold and 78.85 dB at ss_cold against 92.1 to 92.9 dB at the hot corners (`signoff sim
signoff/abocfia.toml cmrr --corner CORNER --schematic --samples 0 --at g40=1`). M1's Vsd was the
cascode-gate diode's Vsg less M1C's, and the long diode's threshold over the 0.3 um M1C grows with
temperature, from about 75 mV at -40 C to 137 mV at 105 C. At 105 C the gate sink had 3.1 U_T and M1C
4.0 U_T at fs_hot_rhigh, so neither end had room to give. Three levers failed on copies of the schematic
with a scratch copy of `benches/op.sp` that also prints S, D, the gate node and each device's Vds:

- A smaller diode adds nearly the same millivolts at both ends.
- A shorter M1C lifts the gate node, but the longer diode then needed steepens the rise of Vsd with
  temperature, and the stack below S has no room for more Vsd at 105 C.
- A Vsg multiplier in place of the diode (resistors of 2 Mohm and 0.2 to 0.3 Mohm from S across its
  gate) gave 98 to 102 mV at -40 C against 155 mV at 105 C, but its divider current came out of the
  gate sink.

Two more were tried with the wider sink below (next paragraph), at commit 41c4110. M1C at 0.2 um with a
100/0.5 um diode on 300 nA left M1 4.7 to 4.9 U_T at -40 C, and the worst of 20 draws read 81.9 dB at
sf_cold. That diode matches about twice as badly as the 120/2 um one (a 200-draw run of bare diode pairs at
sf_cold read a Vsg sigma of 0.54 mV for 120/2 um and 2.3 mV for 19/0.5 um, which scales by area to
about 1.0 mV for 100/0.5 um), its gate sink loads S twice as much, M1C's barrier
lowering rises at 0.2 um, and the generator staggers the gate contacts below 0.26 um, which the row
scripts do not draw. A diode at 0.35 um gave the flattest Vsd but 4.7 mV of pair mismatch at 8.75 um,
and at 35 um on 600 nA it left M1C 3.8 U_T at fs_hot.

M1C's gate is now the input, beside M1's. M1's Vsd is then the difference of the two Vsg at one
current, set by M1C's length and density alone (3500/0.26 um, 0.84 nA/sq against M1's 3.9 nA/sq), and
no diode, gate sink or bias stands between them. On the schematic at common modes of 0.2 and 0.5 V, M1
keeps 6.1 to 6.8 U_T at the cold corners and 4.5 to 5.0 U_T at the hot ones. The stack below S gets its
room from a sink of twice the W/L (units of 8/20 um, with XB2, XB4 and XBC 3.1/20 um alike) and a level
shift 10 % longer, which leave M1C 4.7 U_T and the sink cascode 4.4 U_T at the hot corners and the sink
at least 36 mV over its Vdsat. With gm_in and gm_fb extracted, the worst of CI's 20 draws read 99.9 dB
at sf_cold and 99.8 dB at ss_cold (78.2 and 79.2 dB before), and the gain error at ff_hot 0.19 % in the
40 dB range, since no gate sink loads S any more. The wider sink raised the noise at ff_hot from 41.45
to 42.99 nV/rtHz.

## Phase margin after the cascode gate moved to the input

M1C at 3500 um loads D with about three times the drain capacitance of the 1000 um cascode, and in gm_fb
its gate-drain capacitance couples D to SENSE. With gm_in and gm_fb extracted, `loop` then read 51.5
degrees at fs_hot in the 20 dB range, and 49.2 degrees at the crossing ff_hot_lowv, below the 50
degrees of `pm_20db`. On the schematic at fs_hot, M1C at 1000 um gave 62.6 degrees and at 2500 um 56.5
degrees, with M1 at 4.0 U_T at 105 C, and dropping one of D's two plates gave 54.2 degrees at fs_hot
but lost 2.4 degrees at tt. The 20 dB range's switched Miller capacitance has a second plate (1.48 pF,
6.0 pF in all in that range, and the switch is twice as wide so its pole stays above 100 MHz). The 40 dB
range, which carries the bandwidth rows, is unchanged. Extracted, `loop` then read 61.3 degrees at
fs_hot and 58.8 degrees at ff_hot_lowv.

## 40 dB bandwidth at the top of the output swing

With OUT held at REF + 150 mV the 40 dB bandwidth was 46.7 kHz at sf_cold and 82.4 kHz at ss_cold, with
both transconductors extracted (`swing` rows of the signoff run at commit ddbc1ed), and 52.5 and 90.3 kHz
after the cascode gate moved to the input (commit c00b917); with OUT at REF it is 149 kHz at tt and
113 kHz at ff_hot. SENSE then sits at 0.5 V and gm_fb's S at about 1.474 V at 1.62 V and -40 C, and the
146 mV left below VDD must hold the top source XTP1 (109 mV) and its cascode XTP2 (36 mV, in triode).
The booster holds XTP1's drain, so to keep the top current it must move XTP2's gate by about 0.8 of S's
move. The charge for that 1.66 pF gate comes out of XTP1's drain and leaves S about three times larger
(1 + g_ds of XTP1 over g_m of the booster's input), so the top source looked from S like a capacitor of
7.8 pF at sf_cold and 2.1 pF at ss_cold (a 0 V source in XTP2's drain on a copy of the schematic), a pole
near 40 kHz with R_fb's 500 kohm. A faster booster alone does not help, since it must deliver the same
charge, and the booster mirror's pole near 1.9 MHz (1/20 um devices) left even the booster of commit
c00b917 only 46 to 48 degrees of its own phase margin.

Tried on copies of the schematic and not kept:

- The booster reference XB3 at 6 um (commit ddbc1ed) gave 69 kHz at sf_cold and 97 kHz at ss_cold, and
  the booster mirrors at 4/20 um in addition 70 and 98 kHz. At 12 um (commit c00b917) it gave 87 kHz
  but left XTP1 71 mV (3.5 U_T) at -40 C, and the 20 dB phase margin at the top of the swing fell.
- XB3 at 8 um with four times the booster current gave 116 kHz at sf_cold and 124 kHz at ss_cold, but
  the 20 dB range kept only 10 degrees of phase margin at the top of the swing at sf_cold, XTP1 kept 3.7
  U_T at 105 C and the noise at ff_hot rose to 44.3 nV/rtHz. Eight times the current gave 0.5 degrees.
- XTP2 at 160/0.25 um alone gave 157 and 144 kHz, but the booster, whose crossover then rose to 2.5 to
  4.2 MHz above its mirror's pole, kept -0.8 to 29 degrees. At 160/0.35 um the booster's resonance
  landed on the 20 dB crossover (45 degrees at the top of the swing at sf_cold), and 320/0.5 um gave
  101 kHz.

XTP2 is now 160/0.26 um, a quarter of the gate charge, the booster mirrors 0.42/10 um, which put the ap
pole at 4.5 MHz or more, and a 0.2 pF MIM from XTP2's gate to VDD is the booster's dominant pole. The
booster crosses over at 1.6 to 2.7 MHz with at least 60 degrees, and from S the top source looks like
1.45 pF at sf_cold and 0.40 pF at ss_cold. XTP2 still has only 36 mV at sf_cold at the top of the swing,
and the booster holds the current. Extracted, the 40 dB bandwidth with OUT at REF + 150 mV reads 120.1
kHz at sf_cold and 126.4 kHz at ss_cold (`signoff sim signoff/abocfia.toml swing --corner CORNER`, commit
146dbab), the noise at ff_hot 43.33 nV/rtHz (42.99 before) and the 20 dB phase margin at fs_hot 60.2
degrees.

## Transient of the block ssf bench at sf_cold

With the top cascode above, `signoff run signoff/gm_fb.toml` stopped its `ssf` transient at sf_cold in
the 40 dB range at 3 ps with too small a timestep, with gm_fb extracted. The operating point had needed
true gmin stepping. Gear integration and a smaller gmin did not help (the second stopped later), and a 1
Tohm shunt at every node (`.options rshunt=1e12` in `benches/ssf_block.sp`) let it run. The overshoot
then read 4.12 % at fs_hot at worst. The whole-circuit `ssf` bench ran without it (7.66 % at sf_cold).

## 40 dB bandwidth at the top of the swing at sf with the passives high

The swing rows were first run at the crossings when `make crossings` took up the `swing` bench (gm_in
and gm_fb extracted, commit d3ce26a). At sf, 1.62 V, -40 C with the passives high the 40 dB bandwidth
read 136.5 kHz with OUT at REF - 150 mV and 95.6 kHz at REF + 150 mV, under the 100 kHz row, while the
locked sf_cold read 120.1 kHz there. The other crossings held: the least 40 dB bandwidth over the swing
was 217.8 kHz at ss, 1.62 V, -40 C with the passives low, 130.3 kHz at fs, 1.62 V, 105 C with the
passives high, 133.7 kHz at ss, 1.98 V, -40 C and 238.4 kHz at ff, 1.62 V, 105 C, and `bw_20db_swing`
(598.9 kHz least) and `pm_20db_swing` (57.8 deg least) were met at all five.

With SENSE at 0.5 V, XTP1 and XTP2 share about 147 mV. XTP1 held 110 mV, set by the booster, and XTP2
36 mV, so the booster had to move kp by 0.79 of S's move, and XTP1, near its own knee, has a small r_ds
against which the booster's finite gain leaves xp free to move. Seen from S the top source was a 1.58
pF capacitor at 100 kHz (schematic, a 0 V source in XTP2's drain), and with R_fb at its high corner it
made a pole that took the bandwidth a third down from its 151.8 kHz at REF - 150 mV on the schematic.

Tried on copies of the schematic, where this case read 108.8 kHz, and not kept:

- XB3 at 6 um, which lowers XTP1's set point to 93 mV, gave 122.7 kHz, but XTP1 kept 4.03 U_T at 105 C
  and the noise at ff_hot rose to 43.91 nV/rtHz: the booster's current noise reaches S multiplied by 1
  plus XTP1's g_ds over the booster's g_m, and XTP1's g_ds grows as its room shrinks.
- Twice the booster current (XTP4 at 20/4 um) with XB3 at 2.5 um gave 131.9 kHz, but the booster's own
  phase margin fell to 48.8 degrees at ss, 1.62 V, -40 C with the passives low, and the noise read 43.72.
- The 40 dB Miller capacitance at 2.2 pF in place of 2.96 pF gave 131.7 kHz, but it moves the 40 dB
  range's bandwidth at every corner (408 kHz at ff, 1.62 V, 105 C) and leaves the top source as it was.
- XTP2 at 320/0.26 um with XB3 at 6 um gave 113.5 kHz, as its gate charge doubles.

gm_fb's booster load is now 15/4 um (0.42 uA, 1.5 times gm_in's). The faster booster holds xp closer,
and XTP3's larger Vsg puts xp 96 mV (4.8 U_T) below VDD at -40 C and 145 mV (4.4 U_T) at 105 C, so XTP2
keeps 50 mV and kp moves 0.36 of S's move. The booster capacitor is 0.3 pF (12 by 12 um) for the
booster's own margin: a Tian probe at XTP2's gate reads 2.1 to 3.2 MHz of crossover with at least 59.7
degrees (schematic, every corner and crossing at both ends of the swing). The top source now looks like
0.96 pF from S in this case. Extracted, the 40 dB bandwidth with OUT at REF + 150 mV reads 110.4 kHz
here and 140.2 kHz at sf_cold, the noise at ff_hot 43.57 nV/rtHz (43.33 before), and the feedback
follower's overshoot at ss, 1.62 V, -40 C with the passives low 12.8 % (12.1 % before; commit 3126536).

## Booster margin with the drawn ap net

The booster loop's phase margin had been read only on the schematic. A Tian probe at the top
cascode's gate in a copy of the swing bench's run folders, with gm_fb extracted (commit 3126536, locked
corners, both ends of the swing), reads 1.5 to 2.0 MHz of crossover and 41.7 to 59.9 degrees, least at
fs_hot, where the schematic reads 62.1 degrees or more. The booster of commit d3ce26a read 41.2 degrees
there, so the faster booster did not cause it. gm_in extracted reads 50.7 to 55.3 degrees. The cause is
the drawn ap net: about 108 fF of wiring (35 fF to VSS, 28 fF to kp, 23 fF to sp, 15 fF to vx) against
about 47 fF of device capacitance, which brings the ap pole from 7.4 MHz or more down near the
crossover. Every closed-loop row holds with it (bandwidth, phase margin, `ssf`, `tran`, start-up, extracted). Not
fixed: a shorter ap track away from kp and sp in the layouts is the next step, with this probe rerun
extracted after it.
