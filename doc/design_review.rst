Design review
=============

The plan was read against the specification before any circuit was drawn, with worked cases at the
worst corner. Every fault that could be shown is listed below with its fix and the run that covers it.
No limit was eased to close one.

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
     - Cc of 3.7 pF with Rz of 30 kohm, which also holds 100 kHz with R_fb and Cc both high.
     - ``pm_20db`` and ``bw_40db`` at every corner, including the two crossing corners kept in
       ``signoff/abocfia.toml``.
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
     - ``cmrr_40db`` over corners and mismatch; ``model_agree`` once the model exists.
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
     - gm_fb's top source at SENSE = 0.5 V, sf_cold, 1.62 V has about 0.15 V. A 9 nA change of its 20 uA is
       1.5 % gain error in the 40 dB range, and the ``ac`` bench sits at OUT = REF where it does not show.
       The case held: the first cut lost 54 nA and gave 4.4 % amplitude error at sf_cold.
     - serious
     - Regulated cascode on the top source of both transconductors, so the mirror keeps a fixed drop while
       the cascode works near triode.
     - ``func`` (full-scale amplitude in both ranges) at sf_cold and ss_cold; the ``op`` bench prints the
       top-current shift from SENSE = 0.35 V to both ends of the output swing.
