# Plan of the core with a bias-set operating point

This plan replaces the single input device of the first cut, whose currents followed the pad's
dc level, the MOS corner and the temperature. Figures marked "scratch" come from ngspice decks
outside the repository that hold the whole circuit in the reference environment of the zin
bench, with the kit's models at the named corner. They are design estimates, not sign-off figures.

## Why the pad's level cannot be filtered away

A dc-coupled negative resistance carries its own dc conductance. The pad current of the
inverter is the drain current of M2, so dI2/dVX = 1/|R_X| at dc as at RF, and a pad level
that moves by 10% moves I2 by about 0.12 V / 260 ohm = 0.46 mA whatever the topology. Both
candidates that absorb the pad's level below a corner (a source-coupled pair whose reference
gate is low-passed from the pad, or R2 returned to a node that a slow loop sets) make the dc
conductance zero below their corner fc. The price of each, with R_X = 260 ohm:

| effect | value | limit |
|---|---|---|
| change of L at 50 MHz, R_X fc / f^2 scaled by 2 pi | 38 nH per 2.4 MHz of fc | L(300)/L(50) at most 1.3 needs fc below 1 MHz |
| slow tail of the step, pad 22.0 mV against 18.2 mV | 3.9 mV, time constant 1/(2 pi fc) | 0.2 mV band at 200 ns needs fc above 2.4 MHz |

No corner meets both, so neither candidate is taken. The inverter keeps its dc-coupled loop
with no capacitor and no slow loop, and the pad's level is made common mode instead.

## Pad interface

The tile holds the pad through its bias tee from a rail at VPAD = 1.2 V (1.08 to 1.32 V). The
cell gains an input REF, tied to that same rail at the tile. M1 becomes a source-coupled pair:
M1 on X, M1R on REF. The pad's tolerance is then common mode to the pair and the tail current
sets both halves. REF is filtered inside the dc input bias network (series rppd and a cmim to
VSS), so M1R's gate is an AC ground at 20 to 300 MHz. The difference between the pad's dc level
and REF is the bias tee's drop and I2 Rs, a few tens of mV. The pad-end rows run with the rail,
pad and REF together, at 1.08 and 1.32 V, and an own row holds REF 20 mV off the pad.

## Topology

| device | role | sizing reason |
|---|---|---|
| M1, M1R | sg13_hv_nmos pair, 60/0.45 um, ng 6 | g1 about 4.4 mS at 0.55 mA each |
| R2 | rppd between the sources, 4/0.5 um | splits the degeneration between the halves |
| MT, MTR | sg13_lv_nmos tail sinks, 40/0.3 um, ng 8 | low saturation voltage at the lowest source level |
| CT | cmim on the tail gate line | keeps the tail current flat at RF, 50 x 50 um |
| MD | sg13_hv_pmos diode at the return node ret | carries I1 + I1R, a constant, so ret is quiet |
| RL | rppd from ret to L | the inverter's load resistance |
| M2, M2C | sg13_hv_pmos output device and cascode | M2C in the n-well of VDD, no separate well |
| C | cmim trim at L | kept small, Cgs2 carries most of C_L |

M1's drain goes to L directly and M1R's to ret, with no nMOS cascode, because the pair's source
follows the pad and a cascode would take the headroom that the tail needs at 1.08 V. The bias
cell makes VBT (an sg13_lv_nmos diode fed from the beta multiplier) and VBP (a replica of M2C
at its current density whose source sits one rppd drop below VDD, so that n2 tracks VDD).

## Currents and power

| quantity | tt, scratch | note |
|---|---|---|
| I1 + I1R | 1.09 mA | tail, 0.53 mA a side from the beta multiplier |
| I2 | 2.1 mA | VSG2 = VSG(MD at I1 + I1R) + I1 RL |
| whole supply | 3.6 mA, 11.8 mW | 3.35 to 3.78 mA over the pad's tolerance |

## Node levels and headroom

At 3.0 V and the pad at 1.32 V, X is about 1.38 V, and M2 with M2C need VDSAT2 + VDSAT2C +
0.2 V. At the pad's low end, X is about 1.13 V and the tail sinks see X - VGS1, 0.15 to 0.35 V.
The scratch runs put every device of the core above its saturation voltage by 100 mV or more at
tt and ss_cold, and show two cases short of it: the tail sink at ss MOS, bcs passives, 85 C and
1.08 V (-93 mV), and M2 and M2C at ff_hot, 3.0 V and 1.32 V (-38 and -67 mV).

## Inductance and resistance budget

Weights in nH per pF at 100 MHz, scratch, with the pad at 1.2 V (tt) and 1.08 V (ss_cold).

| node | tt | ss_cold |
|---|---|---|
| L | -177 | -252 |
| X | -47 | -74 |
| pad | -37 | -61 |
| n2 | -44 | -69 |
| ret | -5 | -10 |
| s1 | +45 | +55 |
| s1r | +32 | +39 |

At tt the scratch figures are L -55.6 nH and Re(Zin) -195 ohm, so L/Re is 0.29 ns. The
specification's windows with room for extraction (29 to 64 nH and 160 to 430 ohm) overlap only
for Re from 160 to 220 ohm at that time constant. The worst-case set spans -39.5 to -113.5 nH
and -138 to -350 ohm in scratch runs, so the time constant and the hot corners stay the open
problems of this plan.

## Wake budget

EN reaches EN_H in under 10 ns. The beta multiplier starts in under 50 ns, the tail gate line
then charges CT through the diode, about 5 kohm and 4 pF, 20 ns. The pad's level does not move
the tail, so the pad settles with the tail current. Target: the supply current within 2% and the
pad within 1% by 150 ns at every corner.

## Supply

The tail and I2 come from the beta multiplier and VBP tracks VDD, so the supply moves the
currents only through channel-length modulation in the bias mirrors. The mirrors of the beta
multiplier and the tail feed are lengthened to bring the change from 3.07 to 3.6 V under 1% at
ff_hot.
