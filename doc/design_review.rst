Design review
=============

The plan was reviewed twice before design work, each time by reviewers who had no part in
it and worked from the specification and the plan alone, by hand calculation and small
linear models. The first review found R1 to R9 and m1 to m4. The second found S1 to S4. Each
row gives the failing case, its severity, the fix or the reason for none, and the test or
run that covers it. Figures are from the schematic netlists unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The inductance budget held K C alone. Capacitance at X adds R_X^2 C_X, and Cgd1 plus
       Cgd2 between X and L count about 3.5 times, so the customer's values land near
       -100 nH.
     - serious
     - Full budget with the X, pad and lag terms, both devices cascoded, the cmim sized last.
       The cmim ended at 2 x 2 um because Cgs2 alone carries most of C.
     - zin (l_100m_typ, l_100m), weights bench (inductance per picofarad at each node)
   * - R2
     - A pole of the loop lengthens |L| by R_X/wp, which the plan had with the wrong sign.
     - serious
     - The term is in the budget with its sign. The cascode nodes n1 and n2 carry it, 50 and
       45 nH per picofarad at tt.
     - zin at every corner, weights bench
   * - R3
     - A model from g1, g2, C, R2 and RL alone is 55% from the transistors.
     - serious
     - The model is to carry C_X, C_f, C_P and wp from block simulations. Not built yet.
     - model row, pending
   * - R4
     - With g close to 1/Rb, K grows as Rsh^2 and doubles the corner spread of L.
     - serious
     - The transconductances follow the pad level and the MD-M2 mirror, and the
       inductance moves from -48.3 to -54.7 nH over the corners.
     - zin at every corner
   * - R5
     - The dc point ignored Rs and the loop's gain from I1 to I2.
     - serious
     - M1 is sized for X = VPAD + I2 Rs (1.24 V at tt). Power from the solved dc point is
       11.8 mW at tt, and the port carries 0.01 mA.
     - wake (p_active_mw, i_port_ma)
   * - R6
     - The wake budget was set against the looser of the two wake rows.
     - serious
     - Both rows are met with margin: pad within 1% in 25.5 to 30.2 ns and supply
       current within 2% in 23.0 to 27.3 ns.
     - wake (settle_ns, wake_ns) at every corner
   * - R7
     - RL's return node could not be both low-impedance and fast to wake with a bypass
       capacitor.
     - serious
     - RL returns to the diode-connected pMOS MD, with no capacitor, pulled to VDD with L in
       power-down.
     - wake at every corner, i_pd at ff_hot
   * - R8
     - Benches that take their final value from their own end pass a bias that never starts.
     - serious
     - Final values from an operating point that starts from a running bias (.nodeset), runs
       of 3 us after the event, and the run's length as the figure when the last 200 ns lie
       outside half the band.
     - the fault dead_startup, which fails wake at every corner
   * - R9
     - At ff_hot the 100 us power-on row needs the supply current within 2% from 3.07 to
       3.6 V.
     - serious
     - M2 is cascoded and VBP follows VDD. The change is still 4.5% at ff_hot, so the row is
       missed (8.27 us) and pending with three recorded attempts.
     - por_100us, supply bench
   * - m1
     - A wake bench that starts from an operating point with EN low gives held lines a
       value set by gmin.
     - minor
     - EN is high 2 us, low 20 us, then high, and no line is held on its own capacitance.
     - wake
   * - m2
     - A 100 us ramp with a fine step is slow, and the 0.2 mV band lies below the default
       tolerance.
     - minor
     - 2 ns maximum step in the power-on benches, reltol 1e-5 in step and wake.
     - por_100us, step, wake
   * - m3
     - The noise row's definition decides it.
     - minor
     - The bench reports the IP's open-circuit noise voltage at the pad, 5.02 nV/rtHz at tt.
     - noise (stretch)
   * - m4
     - A pad driven while VDD is off feeds VDD through M2's drain diode.
     - minor
     - The port table states the sequence.
     - README, port table
   * - S1
     - Only the core was to be drawn, so the input network, bias, power-down cell and top
       wiring would never be extracted. 0.15 pF more on X than estimated adds about 13 nH.
     - serious
     - Every cell and the top cell are to be drawn and extracted. No layout exists yet.
     - layout, pending
   * - S2
     - The pad's 1.2 V had no tolerance and no bench varied it.
     - serious
     - The pad's tolerance is 1.08 to 1.32 V, from the tile's 1.2 V supply, and zin, step
       and wake are judged at both ends at every corner. The worst inductance is -74.5 nH
       (ss_cold, 1.08 V).
     - rows l_100m_vpad, re_100m_vpad, step_settle_vpad, wake_settle_vpad, wake_vpad
   * - S3
     - A bias line held on its own capacitance passes the wake rows but fails after a long
       off time.
     - serious
     - Every line and every core node is driven in power-down. The state at the wake event
       equals the power-down operating point within 2 mV on every node.
     - wake, the power-down state check in doc/results.md
   * - S4
     - The power-on benches drove the pad while VDD was off, which the plan forbids.
     - serious
     - The port follows VDD and reaches 1.2 V when VDD reaches 2.4 V, in both power-on
       benches, and the port table states this sequence.
     - por_1us, por_100us
