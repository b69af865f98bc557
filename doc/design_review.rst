Design review
=============

The plan was reviewed three times by reviewers who had no part in it. The first review found
R1 to R9 and m1 to m4, and the second S1 to S4, both by hand calculation and small linear
models. T1 to T12 are the faults that a review of the first cut measured on its own netlists.
V1 to V7 come from one reviewer who read the draft of the bias-set plan and ran its scratch
circuit over the worst-case set. Each row gives the failing case, its severity, the fix or the
reason for none, and the test or run that covers it. Figures are from the schematic netlists.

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
       Cgd2 between X and L count about 3.5 times, so the customer's values land near -100 nH.
     - serious
     - Full budget with the X, pad and lag terms, M2 cascoded, the cmim sized last. The cmim is
       2 x 2 um because Cgs2 carries most of C_L.
     - zin (l_100m_typ, l_100m), weights bench
   * - R2
     - A pole of the loop lengthens the magnitude of L by R_X/wp, which the plan had with the wrong sign.
     - serious
     - The term is in the budget with its sign. The cascode node n2 carries it, -25 nH per pF
       at tt.
     - zin at every corner, weights bench
   * - R3
     - A model from g1, g2, C, R2 and RL alone is 55% from the transistors.
     - serious
     - The model carries C_X, C_f, C_P, wp and the return diode, each from block simulations
       of the core in place at the corner. It is 3.3%, 2.6% and 4.4% from the extracted
       transistors at tt, ss_cold and ff_hot.
     - model row at every corner (model bench, core extracted)
   * - R4
     - With g close to 1/Rb, K grows as Rsh^2 and doubles the corner spread of L.
     - serious
     - The tail and I2 now follow the beta multiplier, so K tracks Rsh^2 as the plan intended.
       L is -47.8 nH at ff_hot, -52.5 at tt and -63.5 at ss_cold.
     - zin at every corner
   * - R5
     - The dc point ignored Rs and the loop's gain from I1 to I2.
     - serious
     - The tail sets the pair's currents. Rs is 10 ohm, so X sits 28 mV above REF at tt. Power
       is 14.4 mW at tt.
     - wake (p_active_mw, i_port_ma), power_vpad
   * - R6
     - The wake budget was set against the looser of the two wake rows.
     - serious
     - Pad within 1% in 74 to 133 ns and supply current within 2% in 49 to 105 ns.
     - wake (settle_ns, wake_ns) at every corner
   * - R7
     - RL's return node could not be both low-impedance and fast to wake with a bypass
       capacitor.
     - serious
     - RL returns to the diode MD, which carries both pair halves, so the return node is quiet
       with no capacitor.
     - wake at every corner, i_pd at ff_hot, weights bench (ret)
   * - R8
     - Benches that take their final value from their own end pass a bias that never starts.
     - serious
     - Final values from an operating point that starts from a running bias (.nodeset), runs of
       3 us after the event, and the run's length as the figure when the last 200 ns lie
       outside half the band.
     - the fault dead_startup, which fails wake at every corner
   * - R9
     - At ff_hot the 100 us power-on row needs the supply current within 2% from 3.07 to 3.6 V.
     - serious
     - Not met. The whole current changes 9.6% at ff_hot, through the beta multiplier's supply
       sensitivity. Three attempts are in the design notes.
     - por_100us, supply_flat, pending
   * - m1
     - A wake bench that starts from an operating point with EN low gives held lines a value
       set by gmin.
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
     - The bench reports the IP's open-circuit noise voltage at the pad, 8.68 nV/rtHz at tt.
     - noise (stretch)
   * - m4
     - A pad driven while VDD is off feeds VDD through M2's drain diode.
     - minor
     - The port table states the sequence.
     - README, port table
   * - S1
     - Only the core was to be drawn, so the input network, bias, power-down cell and top
       wiring would never be extracted.
     - serious
     - Every cell and the top cell are to be drawn and extracted. No layout exists yet.
     - layout, pending
   * - S2
     - The pad's dc level had no tolerance and no bench varied it.
     - serious
     - The pad and REF come from one tile rail at 1.3 V (1.17 to 1.43 V), and zin, step and
       wake are judged at both ends at every corner.
     - l_100m_vpad, re_100m_vpad, step_settle_vpad, wake_settle_vpad, wake_vpad
   * - S3
     - A bias line held on its own capacitance passes the wake rows but fails after a long off
       time.
     - serious
     - Every bias line and every core node that carries current is driven in power-down. The
       check of the state at the wake event was made on the first cut only.
     - wake
   * - S4
     - The power-on benches drove the pad while VDD was off.
     - serious
     - The port and REF follow VDD and reach their level when VDD reaches 2.6 V.
     - por_1us, por_100us
   * - T1
     - ff MOS with wcs passives at -40 C and 3.3 V gave Re(Zin) -144.5 ohm (-140.4 ohm at 3.6
       V).
     - serious
     - Not mended. The bias-set core gives -146 to -148 ohm at 3.0 V and -102 ohm at 3.6 V
       there.
     - make crossings, pending
   * - T2
     - ss MOS with bcs passives at 85 C and 3.0 V gave -90.4 nH with the pad at 1.08 V.
     - serious
     - The pad's level is common mode to the pair. -47.9 nH at the rail's low end. At its high
       end M2C leaves saturation and L is -90.7 nH, so the case is pending.
     - make crossings, pending
   * - T3
     - ff MOS with wcs passives at 85 C, 3.0 V and the pad at 1.32 V gave -110 nH.
     - serious
     - -60.5 to -67.1 nH over the rail's tolerance.
     - make crossings
   * - T4
     - ff_hot at 3.0 V and the pad at 1.32 V gave -87.9 nH, with VBP at VSS.
     - serious
     - VBP comes from a replica of M2C under an rppd drop from VDD. -57.3 to -71.2 nH.
     - l_100m_hot_low_supply
   * - T5
     - At tt the pad at 1.32 V took 16.05 mW.
     - serious
     - The supply current no longer follows the pad. 13.9 to 14.7 mW over the rail's tolerance.
     - power_vpad
   * - T6
     - ss_cold with the pad at 1.08 V gave -74.5 nH.
     - serious
     - -63.1 nH at 1.17 V.
     - l_100m_vpad
   * - T7
     - ss_cold at 3.0 V left VBP at 0.2 V and M2C in triode.
     - serious
     - M2C keeps 483 mV or more at ss_cold.
     - make headroom
   * - T8
     - The whole supply current at ff_hot changed from 4.45 to 4.71 mA between 3.07 and 3.6 V.
     - serious
     - Not met, 9.6% now. Three attempts are in the design notes.
     - supply_flat, por_100us, pending
   * - T9
     - L(100 MHz)/Re(Zin) was 0.31 ns, so L and Re could not both have margin.
     - serious
     - Not mended. 0.30 ns at tt, so Re has 10 ohm of margin at ff_hot and L 1 nH in the worst
       mismatch sample at ss_cold.
     - zin, l_100m_mismatch
   * - T10
     - Mismatch in the bias cell alone gave 1.84% of L, more than any core device.
     - serious
     - The bias cell still leads. Its beta multiplier devices are four times larger and its
       mirrors degenerated, and the 20 samples at ss_cold span -74.1 to -58.8 nH.
     - l_100m_mismatch, make mismatch_cold
   * - T11
     - The README said that the R2 path opens in power-down while a switch tied it to VSS.
     - minor
     - The tail switch MEN now opens the pair's current path in power-down, and the README says
       so.
     - i_pd at ff_hot
   * - T12
     - The wake bench printed a bias current from a hard-coded size of Rb.
     - minor
     - The figure is dropped.
     - wake
   * - V1
     - The draft plan named only the hot corners as open. Its circuit gave -75.9 nH at ss_cold
       with the pad at 1.2 V and Re(Zin) -144.3 ohm at ff MOS, wcs passives, -40 C and 3.6 V.
     - serious
     - ss_cold is now -63.5 nH. The cold and fast crossing is still below -150 ohm and pending.
     - zin, make crossings
   * - V2
     - Over the worst-case set the draft's L spanned 2.87 to 1, wider than the 2.2 to 1 window
       with extraction room.
     - serious
     - The worst-case set now spans -29.8 to -90.7 nH, still 3 to 1, because of the two pending
       crossings.
     - make crossings, pending
   * - V3
     - The tail current moved 14% over the pad's tolerance at tt and 27% at ss MOS, bcs
       passives, 85 C, because the thin-oxide tail sat in triode.
     - serious
     - A common tail of 240/0.9 um and the pad at 1.3 V. L moves 6% over the tolerance at tt.
       The tail keeps only 45 to 61 mV at 1.17 V, which is pending.
     - l_100m_vpad, make headroom
   * - V4
     - The draft's headroom claims were wrong: the tail at 11 to 35 mV, M2C at -30 mV and the
       VBP sink in triode at 3.0 V.
     - serious
     - VBP sink moved to a thick-oxide mirror, the pad to 1.3 V. The remaining shortfalls are
       listed in signoff/pending.
     - make headroom
   * - V5
     - The supply current at ff_hot changed 11.5 to 12.4%, and por_100us read 14.0 us.
     - serious
     - Not met (9.6%, 13.3 us).
     - supply_flat, por_100us, pending
   * - V6
     - Power-down current at ff_hot was 7.5 uA, through M2C with VBP unheld and through the
       thin-oxide tail.
     - serious
     - The power-down cell holds VBP and VBT, and MEN opens the tail. 0.006 uA at ff_hot.
     - i_pd
   * - V7
     - REF filtered with a corner of 1 to 3 MHz and fed from the port failed the step (488 ns)
       or L(300)/L(50) (1.75).
     - serious
     - REF is a quiet dc input from the tile's rail, driven by its own source in every bench,
       with a corner near 100 MHz inside the cell.
     - step, zin
