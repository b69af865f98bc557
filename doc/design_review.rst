Design review
=============

The plan was reviewed five times by reviewers who had no part in it. The first review found
R1 to R9 and m1 to m4, and the second S1 to S4, both by hand calculation and small linear
models. T1 to T12 are the faults that a review of the first cut measured on its own netlists.
V1 to V7 come from one reviewer who read the draft of the bias-set plan and ran its scratch
circuit over the worst-case set. D1 to D5 and d1 to d4 come from a review of the drawn and
modelled bias-set design, which reran it outside the sign-off. H1 to H5 come from a review of
the targets for holding the range, worked through the plan's impedance equation. P1 to P5 come
from one reviewer who read only the specification and the plan of the centred design point and
ran two decks of its core over the ranges. W1 was found on the drawn circuit after the reviews.
Each row gives the failing case, its severity, the fix or the reason for none, and the test or
run that covers it. Figures of the first rows are from
the schematic netlists. Figures of the rows from D1 on are from the centred design point with the
core extracted, unless the row names a scratch deck.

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
     - Met on the centred design point. The whole current changes by 0.63 to 0.75% from 3.07 to
       3.6 V at the three corners and both pad ends, and por_100us reads 0 us, with the
       cascoded bias and pair.
     - por_100us, supply_flat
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
     - The bench reports the IP's open-circuit noise voltage at the pad, 10.33 nV/rtHz at tt on
       the centred design point.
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
     - Every cell and the top cell are to be drawn and extracted. The core is drawn and
       extracted, the other cells not yet.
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
     - Inside on the centred design point. Re(Zin) reads -170.9 to -186.1 ohm at ff MOS, wcs
       passives, -40 C and 3.6 V over the rail's tolerance.
     - make range
   * - T2
     - ss MOS with bcs passives at 85 C and 3.0 V gave -90.4 nH with the pad at 1.08 V.
     - serious
     - The pad's level is common mode to the pair. -50.9 to -56.8 nH over the rail's tolerance
       on the centred design point, with M2C in saturation.
     - make range, make headroom
   * - T3
     - ff MOS with wcs passives at 85 C, 3.0 V and the pad at 1.32 V gave -110 nH.
     - serious
     - -57.3 to -64.9 nH over the rail's tolerance on the centred design point.
     - make range, l_100m_range_worst
   * - T4
     - ff_hot at 3.0 V and the pad at 1.32 V gave -87.9 nH, with VBP at VSS.
     - serious
     - VBP comes from a replica of M2C under an rppd drop from VDD. -47.9 to -54.3 nH on the
       centred design point.
     - l_100m_hot_low_supply
   * - T5
     - At tt the pad at 1.32 V took 16.05 mW.
     - serious
     - The supply current no longer follows the pad. 11.37 to 12.37 mW over the rail's
       tolerance.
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
     - Met, 0.63 to 0.75% on the centred design point.
     - supply_flat, por_100us
   * - T9
     - L(100 MHz)/Re(Zin) was 0.31 ns, so L and Re could not both have margin.
     - serious
     - L/Re is 0.19 ns at tt on the centred design point, L -43.9 nH and Re -232.1 ohm, and
       every point of make range lies inside both windows.
     - zin, make range
   * - T10
     - Mismatch in the bias cell alone gave 1.84% of L, more than any core device.
     - serious
     - The bias cell is cascoded on thick oxide. 20 samples at the worst point of make range
       span -67.6 to -60.2 nH.
     - l_100m_mismatch, make mismatch_worst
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
     - ss_cold reads -45.1 nH and the cold and fast point -170.9 ohm at 3.6 V on the centred
       design point.
     - zin, make range
   * - V2
     - Over the worst-case set the draft's L spanned 2.87 to 1, wider than the 2.2 to 1 window
       with extraction room.
     - serious
     - make range spans -31.3 to -64.9 nH over its 105 points. The rppd and cmim at opposite
       corners still span -21.3 to -79.8 nH and are pending.
     - make range, pending
   * - V3
     - The tail current moved 14% over the pad's tolerance at tt and 27% at ss MOS, bcs
       passives, 85 C, because the thin-oxide tail sat in triode.
     - serious
     - A common tail of 640/0.9 um, a pair sized for VGS under 0.86 V at ss and -40 C, and the
       pad at 1.3 V. MT keeps 130 mV or more over the worst-case set.
     - l_100m_vpad, make headroom
   * - V4
     - The draft's headroom claims were wrong: the tail at 11 to 35 mV, M2C at -30 mV and the
       VBP sink in triode at 3.0 V.
     - serious
     - The VBP sink is a 3 um long mirror with no cascode and the pad sits at 1.3 V. Every
       device keeps 106.7 mV or more.
     - make headroom
   * - V5
     - The supply current at ff_hot changed 11.5 to 12.4%, and por_100us read 14.0 us.
     - serious
     - Met, 0.63 to 0.75%, and por_100us 0 us.
     - supply_flat, por_100us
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
   * - D1
     - Re(Zin) left its window inside the ranges: -132.5 ohm at tt, -40 C, 3.6 V and -109.4 ohm
       at ff, -40 C, 3.6 V with typical passives, while the locked corners read -157 to -192
       ohm.
     - serious
     - Re centred at -232.1 ohm at tt with RL 218 ohm. All 105 points of make range lie inside,
       the worst Re -165.8 ohm at ff, typical passives, -40 C, 3.6 V, 1.43 V.
     - make range, re_100m_range_worst
   * - D2
     - The start-up kick came back on at ss and -40 C above about 3.35 V, 0.59 uA into vn at
       3.6 V.
     - serious
     - A kick device that MSS holds off, and two own rows. The kick carries at most 1.0e-5% of
       the reference current at the locked corners and at 3.6 V and -40 C.
     - startup_kick, startup_kick_cold_high_supply
   * - D3
     - The currents followed VDD, 9.4% from 3.07 to 3.6 V at ff_hot, 80% of it through I2.
     - serious
     - Cascoded constant-gm bias with its own cascode gate branches, VBP that holds M2's VSD,
       the pair cascoded and MEN widened. 0.63 to 0.75% at the three corners and both pad ends,
       and por_100us 0 us.
     - supply_flat, por_100us, make supply
   * - D4
     - L was made of device capacitance: K C_L -16.7 of -37.4 nH, the cmim 2.9% of C at L, and
       M2 at a gm/ID near 1.5.
     - serious
     - The cmim carries 28.4% of C at L at tt (25.0 to 29.1% at the corners), and halving C
       moves L by 4.0 nH (9.1% at tt). M2 runs at a gm/ID near 3.5. L still rests on device
       capacitance through the tail's lead, see D5.
     - model bench (cmim_share_pct), scratch decks on the extraction
   * - D5
     - The sign-off netlist left part of the gate out, pre_layout=0 removing about 30% of an hv
       pMOS gate.
     - serious
     - The sign-off runs on signoff's extraction with pre_layout=0 taken out (make extracted).
       The bound on signoff's own netlist gives -16.4, -21.4 and -14.8 nH and misses l_100m.
       Three attempts with a lead that tracks the gate model leave the range instead. Pending
       as out of reach with this core.
     - make bound, pending l_100m_bound
   * - d1
     - L fell to -25.4 nH at 20 MHz at ff_hot, and the model was flat there.
     - minor
     - Own row of L at 20 MHz over L at 100 MHz, 0.80 to 1.24 at the locked corners. The model
       holds the three gate lines and is within 5.0 to 8.2% of the circuit at 20 MHz.
     - l_ratio_20_100, model bench
   * - d2
     - The pad's dc level steps at wake-up.
     - minor
     - The datasheet states the step, 68 to 93 mV from 1.18 V over the rail's tolerance.
     - datasheet, operating points with EN low and high
   * - d3
     - The schematics had no wires.
     - minor
     - The core and the bias are drawn with wires, so the pair, the tail, the mirror and the
       return diode read as a circuit in xschem.
     - netlists, LVS of the core
   * - d4
     - The reference environment was written in twelve places.
     - minor
     - One file, benches/environment.sp, included by every deck and read by
       odenic/environment.py for the model bench and the S11-to-Zin measurement. por_1us and
       por_100us differ by one parameter.
     - test_environment, every bench
   * - H1
     - The time constant of the target was the wrong quantity: 0.22 and 0.31 ns are L/Re, not
       C_L RL_eff.
     - serious
     - The target is L/Re near 0.17 ns. 0.19 ns at tt.
     - zin
   * - H2
     - The specification's values are no target with the pair: 17 to 25 mW and about -137 nH.
     - serious
     - The plan says the values hold for K C alone. The cell takes 11.9 mW at tt.
     - power, power_vpad
   * - H3
     - A 40% cmim share, the tt window and 15 mW have no common point.
     - serious
     - The share is the largest the rest allows, 28.4% at tt against an aim of 20%, reported
       with what halving C moves (4.0 nH).
     - model bench, scratch decks
   * - H4
     - A sink at X does not hold the pad at its rail.
     - serious
     - Struck. The cell feeds the load's dc current, I2 1.80 mA at tt.
     - zin, wake
   * - H5
     - The bias stack and the thin-oxide escapes: a full cascode stack needs 3.5 V at ss and
       -40 C, and a thin-oxide vn falls below the thick-oxide thresholds.
     - serious
     - Wide-swing thick-oxide cascodes with their own gate branches, every device gated from vn
       on thick oxide, and an sg13_hv pair of 180 um. Every device keeps 106.7 mV or more over
       the worst-case set.
     - make headroom
   * - P1
     - L leaves its window where the cmim corner is opposite to the rppd corner: -75 to -86 nH
       and -21 to -26 nH in the reviewer's decks.
     - serious
     - Not mended. The tail's lead is a cmim and follows the cmim corner. -79.8 and -21.3 nH
       and L(300)/L(50) 1.389 in scratch decks on the extraction. A pMOS lead and a mixed lead
       moved them to -70.9, -22.0, 1.321 and -77.8, -24.0, 1.246.
     - pending crossed_passives, design notes
   * - P2
     - The plan had no mismatch budget, and the kit's mismatch gave sigma(L) of about 6%.
     - serious
     - The extraction gives each finger of the pair its own instance. The 20-sample rows hold
       at the locked corners, l_sigma is 4.4% at tt, and 20 samples at the worst point of make
       range span -67.6 to -60.2 nH, sigma 3.4%.
     - l_100m_mismatch, l_sigma, make mismatch_worst
   * - P3
     - Cn was sized for half of MT's Cgd, 110 fF against 258 fF, so the neutralisation was half
       done and L(20)/L(100) fell to 0.38 to 0.57.
     - serious
     - CN is 9.5 um a side (135 fF), sized on the extraction with the gate lines in the model.
       L(20)/L(100) reads 1.036 at tt and 0.80 to 1.24 at the corners.
     - l_ratio_20_100, model bench
   * - P4
     - The supply budget left 0.05% for the bias.
     - minor
     - The pair's cascode was taken, 0.15 to 0.25% for the core. The whole cell gives 0.63 to
       0.75%.
     - supply_flat
   * - P5
     - The plan's dc point ignored Rs, about 10 ohm between the pad and X.
     - minor
     - Rs is 10 ohm in the input network, and the model carries it in its pad term (-1.7 nH at
       tt).
     - model bench, zin
   * - W1
     - After a long power-down the node between M2 and M2C floats, and the pad settles in 208 ns at
       ss_cold.
     - minor
     - Every inner node of the bias is held in power-down. 143.4 ns at ss_cold, four leaves
       extracted.
     - wake_long_off_settle, wake_long_off
