Design review
=============

The plan was read against the specification before any circuit was drawn, with worked cases at the
worst corner (rows 1 to 11). The first whole circuit was read again in the same way once it met every
binding row on the schematic, and the cases were simulated on a copy of the design (rows 12 to 19).
Row 1a was found while the first circuit was built. The drawn core was read a third time, with its
waveforms and the cases rerun on the extracted transconductors (rows 20 to 27 and 30 to 35, numbered as
found). Rows 36 and 39 were found at crossings of the ranges that CI does not run. Every fault that could be
shown is listed below with its fix and the run that covers it. No limit was eased to close one.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Input follower top headroom. At a common mode of 0.5 V, 1.62 V and -40 C with the slow pMOS, a
       100/1 um M1 at 10 uA needs 1.14 to 1.17 V of gate drive, which puts S above VDD.
     - serious
     - M1 short and very wide in deep weak inversion (0.93 to 0.96 V at 1000/0.35 um), a weak-inversion
       top source in the rest, and sf_cold among the corners.
     - ``func`` at vcm 0.2 and 0.5 V, the ``cmrr`` sweep to 0.5 V, the operating-point table in the README.
   * - 1a
     - gm_fb's top source at SENSE = 0.5 V, sf_cold, 1.62 V has about 0.15 V. A 9 nA change of its 20 uA is
       1.5 % gain error in the 40 dB range, and the ``ac`` bench sits at OUT = REF where it does not show.
       The case held: the first cut lost 54 nA and gave 4.4 % amplitude error at sf_cold.
     - serious
     - Regulated cascode on the top source of both transconductors, so the mirror keeps a fixed drop while
       the cascode works near triode.
     - ``func`` (full-scale amplitude in both ranges) at sf_cold and ss_cold; the ``op`` bench prints the
       top-current shift from SENSE = 0.35 V to both ends of the output swing.
   * - 2
     - Skew corners named the wrong way round. In this PDK ``sf`` is the slower pMOS (1.17 V against
       1.14 V at ss, -40 C), so neither headroom case was checked at its worst.
     - serious
     - Corners tt, ss_cold, sf_cold, fs_hot and ff_hot, with the trim row at all five.
     - ``make vgs`` (``abocfia/vgs_corners.py``), output recorded in the README.
   * - 3
     - Gain error from the follower's finite conductance g_S and the top source's r_s. With R_fb = 500 kohm a
       single-device top source (r_s near 5 Mohm) gives 5 % low, a short M1 without a high-impedance D node 1.3 %.
     - serious
     - M2's source is the output and lands on the fold node. The D node is cascoded (g_S of 0.13 S or more),
       the top source is cascoded where it fits (r_s of 85 Mohm or more at 0.35 V).
     - ``gain_err_20db`` and ``gain_err_40db`` over corners and mismatch, ``func`` at 0.2 and 0.5 V.
   * - 4
     - Bottom headroom at a common mode of 0.2 V at fs_hot. S is near 0.75 V while D would sit at F + Vgs of
       M2, near 0.8 V, so M1 leaves saturation.
     - serious
     - A level shift between D and M2's gate keeps D below about 0.45 V.
     - ``func`` and ``cmrr`` at vcm 0.2 V at fs_hot, the operating-point table in the README.
   * - 5
     - The loop gain is twice the first estimate, because the folded mirror adds both fold-node currents.
       With Cc = 2 pF the 20 dB crossover reaches 3.2 MHz and the phase margin falls below 50 degrees at ff_hot.
     - serious
     - Cc of 4.5 pF in the 20 dB range (2.96 pF in the 40 dB range, row 12) with Rz of 30 kohm.
     - ``pm_20db`` and ``bw_40db`` at every locked corner.
   * - 6
     - A step at the input read at D or at the output current shows R_fb times the S-node capacitance
       charging, 210 to 530 % "overshoot" on a well-damped loop.
     - serious
     - Inputs held, a 0.2 uA step with 1 ns edges injected at S, overshoot read on the current leaving M2's
       source.
     - ``ssf_in_stable``, ``ssf_fb_stable``; the measurement reads 16.3 % on a series RLC with zeta = 0.5
       (``tests/test_measure.py``).
   * - 7
     - The noise budget divided the feedback transconductor's current noise by the gain. Every current at S, D
       or a fold node refers to the input through R_in/2, which gave 48 to 58 nV/rtHz at 105 C.
     - serious
     - Line-by-line budget of about 25 nV/rtHz, M2 noise removed by the direct output, current sources
       degenerated or in weak inversion.
     - ``noise_40db`` at every corner, and the per-device contributions at tt in the README.
   * - 8
     - CMRR terms missing: M2's r_ds beside r_s with an output mirror, and M1's r_ds as its Vsd moves over the
       common-mode range.
     - serious
     - Direct output (no mirror), a cascode on M1's drain.
     - ``cmrr_40db`` over corners and mismatch; ``model_agree``, whose bench prints the gm, rds, r_s, r_d
       and summer terms at every corner.
   * - 9
     - A nulling servo faster than about 0.1 Hz takes part of the 10 Hz gain.
     - moderate
     - Servo crossover at or below 0.01 Hz in both ranges.
     - ``tests/test_benches.py``: ``ac`` at tt with the servo and with the servo cut and its correction
       frozen agrees within 0.01 %.
   * - 10
     - CPU time: five corners, 20 samples, a trim search and the cmrr sweep were estimated at 85 to 195 CPU
       minutes.
     - moderate
     - At most ten operating points for a trim in one ngspice process, a 13-point cmrr sweep, faults aimed
       at short benches.
     - The wall time of ``.ci/run``, recorded in the README.
   * - 11
     - A range switch in series with R_fb. 1 kohm of on-resistance with 50 kohm gives 2 % gain error.
     - moderate
     - Kelvin connection, so the switch carries no signal current.
     - ``gain_err_20db`` at every corner.
   * - 12
     - The 40 dB bandwidth had no room for extraction. At ff, 1.98 V, 105 C with resistors and capacitors
       high the schematic gave 103 kHz, and every femtofarad at gm_fb's S nodes adds to Cc. 0.2 pF more
       at M1's source gave 99.2 kHz.
     - serious
     - Cc is split: 2.96 pF in both ranges and 1.57 pF more switched in by G40B in the 20 dB range only,
       through an nMOS switch on the OUT side. The 40 dB range, with ten times less loop gain, keeps its
       phase margin with the smaller Cc.
     - ``bw_40db`` and ``pm_20db`` at every locked corner with gm_in and gm_fb extracted; the planted fault
       ``cc_switch_on_wrong_range`` (the switch on G40) must fail ``bw_40db``.
   * - 13
     - The gain rows missed the ends of the common-mode range. At ff, 1.98 V, 105 C, 20 dB range and a common
       mode of 0.2 V, 20 mismatch samples read 0.51 to 2.14 % of amplitude error. The level-shift drop was a
       fixed current times a resistor, so D fell with the resistor corner and M1's cascode left saturation.
     - serious
     - The gain figure is the worse of the 10 Hz gain and the DC end points at plus and minus full scale,
       at common modes of 0.2, 0.35 and 0.5 V, the servo correction frozen. The level-shift current now comes
       from a copy of the reference degenerated by one resistor segment, so the drop follows n·UT and not
       the resistor corner, and the chain is seven segments long, which keeps D inside both cascodes at
       both hot corners.
     - ``gain_err_20db`` and ``gain_err_40db`` over the locked corners and 20 samples, extracted;
       ``tests/test_post.py`` and ``tests/test_measure.py`` for the figure.
   * - 14
     - Seven corners ran in CI against at most five.
     - moderate
     - The locked ff_hot has resistors and capacitors high and fs_hot has them low, so the five locked corners
       hold the binding crossings. The other crossings, ff at 1.62 V and 105 C with passives low among them,
       are run by ``make crossings`` and recorded in the README.
     - The lock's corners; ``crossings/abocfia.toml``.
   * - 15
     - Device-name probes break on an extracted netlist, because Magic renames the devices.
     - moderate
     - Benches with rows probe labelled nets and ports only (every inner net of gm_in and gm_fb carries its
       schematic name). ``op`` and ``noise_devices`` read devices by name and are run on the schematic
       (``--schematic``); ``noise_devices`` fails where it finds none of its devices, and ``op`` fails in
       ngspice where its device probe is missing.
     - ``tests/test_post.py`` (renamed devices fail); the README's operating point and noise tables name
       the schematic.
   * - 16
     - CMRR rests on the symmetry inside gm_in and the summer, not on gm_in matching gm_fb, since SENSE and
       REF do not move with the input common mode.
     - serious
     - gm_in is drawn common-centroid inside itself: M1P with M1N and M1CP with M1CN in ABBA from their own
       n-wells with dummies, the top sources, boosters, D sinks and level-shift segments interleaved or
       mirrored, R_in's units in one array with dummies. gm_fb is drawn the same way for gain and offset.
     - ``cmrr_40db`` over the locked corners and 20 samples with gm_in extracted.
   * - 17
     - CMRR taken over the whole span only hid a slope at the bottom of the range (83.4 dB in a 50 mV
       window against 89.1 dB over the span at sf_cold).
     - moderate
     - The figure is the least of the whole 0.2 to 0.5 V span and of each 0.1 V window of the 25 mV sweep.
     - ``cmrr_40db``; ``tests/test_measure.py`` (a slope that the span hides, the bottom window).
   * - 18
     - ``tests/test_benches.py`` was skipped where signoff was missing.
     - moderate
     - It fails, and so does the overshoot test where ngspice is missing.
     - Those tests.
   * - 19
     - Noise below 10 kHz is not stated: 1.66 uV/rtHz at 1 Hz and 3.6 uV rms from 0.1 to 10 Hz at tt in the
       40 dB range.
     - moderate
     - The datasheet gives the spectrum from 0.1 Hz and the 0.1 to 10 Hz figure from ``.noise``.
     - ``en_lf_uv`` and ``en_1hz_nv`` of the ``noise`` bench at every corner, the noise section and plot of
       ``doc/datasheet.md``.
   * - 20
     - The CMRR row read a circuit held at OUT = REF by the bench servo, which corrects the input, and
       OUT wandered by 16 to 30 nV between sweep points, so the worst sample of 85.1 dB was solver noise.
       Read as used, the same design gave 78.6 to 80.0 dB at tt.
     - serious
     - The ``cmrr`` command bench trims the sample at 27 C with the trim procedure, takes the servo out,
       sweeps the common mode at the corner's temperature and reads OUT itself (near a millivolt of
       change, far above the solver's tolerance). It fails where OUT leaves REF by more than 150 mV.
     - ``cmrr_40db``, ``cmrr_40db_goal`` and ``cmrr_20db`` over the five corners and 20 samples;
       ``tests/test_cmrr.py`` (known slope in both orders, a zig-zag, the bottom window, OUT outside the
       swing, a missing point, a garbled value).
   * - 21
     - M1C's gate sat at VSS, so M1's source-drain voltage followed the common mode and CMRR rested on
       the match of M1's output conductance, which the PDK's mismatch never draws. With M1P 1 % longer the
       transistors read 66.9 dB at tt.
     - serious
     - M1C's gate is the input beside M1's, so M1 keeps a fixed source-drain voltage, the difference of
       the two Vsg, in gm_in and gm_fb alike. M1C (3500/0.26 um) is shorter and less dense than M1, and
       both are large, so that difference matches to a fraction of a millivolt.
     - ``cmrr_rds`` (the ``cmrr`` bench on a copy of the netlist with gm_in's INP-side M1 1 % longer, at
       least 76 dB at every locked corner); the planted fault ``gm_in_cascode_gate_wrong_side``.
   * - 22
     - At fs_hot and 0.2 V the D sink was 9.5 mV into triode and M1C kept 121 mV; at ff_hot the sink
       cascode kept 17.6 mV.
     - serious
     - The cascode gate on the input, a twice wider sink cascode with its gate from a diode of its own,
       sinks at W/L = 3.6, and a five-segment level shift that puts D near 0.42 V hot. Every D-path device
       is in saturation at 0.2 and 0.5 V at the locked corners and the crossings, with at least 36 mV
       over Vdsat (the sinks at ff_hot), and every weak-inversion device keeps at least 4.4 U_T.
     - The ``op`` bench's ``sat_*`` figures and the margin table of the README.
   * - 23
     - About 35 ohm of wiring sat in series with each end of R_in (single-cut vias, a long narrow m2
       track), so the drawn core read 1.83 % of gain error at tt with wire resistance extracted.
     - serious
     - Kelvin terminals on R_in and R_fb: M1's source (through its own sense bus) and M2's drain (the force
       bus) meet each resistor terminal separately, with wide multi-cut straps and R_in beside the M1 row.
     - ``wires_rin`` (at most 5 ohm) and ``wires_rfb`` (at most 50 ohm) from the ``wires`` bench on Magic's
       resistance extraction; ``make gain-rc``; ``tests/test_wires.py``.
   * - 24
     - gm_fb routed other nets over its matched devices, unevenly (dp to vnc 31.8 fF against dn to vnc
       4.7 fF).
     - serious
     - gm_fb redrawn in rows and channels mirrored about its centre, with no other net over the M1, M1C
       and top rows.
     - ``make balance`` (``abocfia/balance.py``), its table in the README; ``tests/test_balance.py``.
   * - 25
     - gm_in was placed from a width formula, had no pins at its edge, its dummies shielded nothing, its
       inputs saw unequal neighbours (INP to VDD 4.36 fF against 0.16 fF) and its M1 wells were 75 um from
       a substrate tap.
     - serious
     - Placement from each cell's own box mirrored about x = 0, dummy fingers inside the matched wells,
       ports on the block's edge with INP and INN routed alike between ground shields, a substrate ring
       round the M1 and M1C rows.
     - ``make balance``, DRC and LVS of ``signoff/gm_in.toml``.
   * - 26
     - The finger merge put every finger's drain area on the group's drain, even for fingers written the
       other way round, and dropped parameters that it did not know. Its test agreed with the error.
     - serious
     - Areas and perimeters follow the net that they sit on, and an unknown parameter or a multi-finger
       input is refused.
     - ``tests/test_merge_fingers.py`` (both orders, the corrected split, unknown parameters).
   * - 27
     - The model was checked on one branch only and took its operating point from the whole-circuit run
       that it is compared with.
     - serious
     - Open for the operating point and the comparison cases. The model carries the cascode gate on the
       input (its share kc of S and M1C's own mismatch).
     - ``model_agree``; ``doc/attempts/model_agree.md``.
   * - 30
     - The gain margin sat at a crossing outside CI (ff, 1.62 V, 105 C, passives low: 1.34 % over 20
       samples).
     - moderate
     - The D headroom of row 22; the crossings are run with mismatch, and every crossing reads 0.38 % or
       less over 20 samples, fs with the passives high included (row 36).
     - ``make crossings-gain``, recorded in the README.
   * - 34
     - A cascode gate that holds M1's Vsd must sit near 0.02 to 0.04 V at fs_hot and 0.2 V, below what a
       shift ending in a current sink can reach.
     - serious
     - The gate is the input itself, so no shift or sink is needed. M1C's length and density set M1's
       Vsd against M1's own Vsg.
     - The ``op`` bench's ``sat_*`` figures, the margin table of the README.
   * - 35
     - At the mid code the CMRR sweep left the output swing (OUT 147 mV from REF at 27 C and about 40 mV
       more at a hot corner), so the output stage compressed and the row read high.
     - moderate
     - The ``cmrr`` bench reads the trimmed amplifier only and fails where OUT leaves REF by more than
       150 mV.
     - ``cmrr_40db``; ``tests/test_cmrr.py`` (OUT outside the swing fails).
   * - 36
     - fs, 1.62 V, 105 C, passives high: D followed the fold node up, M1C kept 2.4 U_T, gain error
       2.29 % over 20 samples.
     - serious
     - Sink cascode gate from its own diode, a level shift that follows the resistor corner, D near 0.42 V.
     - ``make crossings-gain`` (fs_hot_rhigh), ``op`` ``sat_*``.
   * - 37
     - At -40 C M1 kept 3.8 U_T of Vsd, so cold CMRR rested on a 2 mV Vsd match (76.2 dB at sf_cold).
     - serious
     - M1C's gate on the input, 3500/0.26 um: M1 keeps 6 U_T cold and 4.4 U_T hot.
     - ``cmrr_40db``, ``make cmrr-tail``, ``op`` ``sat_*``.
   * - 38
     - With OUT at REF + 150 mV the 40 dB bandwidth fell to 46.7 kHz at sf_cold: gm_fb's top cascode in
       triode, its gate charge through a slow booster.
     - serious
     - Top cascode 160/0.26 um, booster mirrors 0.42/10 um, a MIM booster pole at XTP2's gate.
     - ``bw_40db_swing``, ``bw_20db_swing``, ``pm_20db_swing``.
   * - 39
     - sf, 1.62 V, -40 C, passives high, OUT at REF + 150 mV: 40 dB bandwidth 95.6 kHz.
     - moderate
     - gm_fb's booster current 1.5 times, 0.3 pF pole: XTP2 keeps 50 mV, 110.4 kHz.
     - ``make crossings`` (swing), ``bw_40db_swing``.
