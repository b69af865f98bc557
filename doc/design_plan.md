# Plan of the core with a bias-set operating point

This plan replaces the single input device of the first cut, whose currents followed the pad's
dc level, the MOS corner and the temperature. A draft of it was reviewed before the circuit
changed. The review's findings and what became of them are in the design review. This page
describes the plan as built. Figures name their run and come from the schematic netlists.

## Why the pad's level cannot be filtered away

A dc-coupled negative resistance carries its own dc conductance. The pad current of the
inverter is the drain current of M2, so dI2/dVX = 1/|R_X| at dc as at RF. Both candidates that
absorb the pad's level below a corner fc (a source-coupled pair whose reference gate is
low-passed from the pad, or R2 returned to a node that a slow loop sets) make the dc conductance
zero below fc.

| effect | value at R_X = 260 ohm | limit |
|---|---|---|
| change of L at 50 MHz, R_X fc / (2 pi f^2) | 38 nH for fc = 2.4 MHz | L(300)/L(50) at most 1.3 needs fc below about 1 MHz |
| slow tail of a 20 mV step, pad 22.0 mV against 18.2 mV at dc | 3.9 mV | the 0.2 mV band at 200 ns needs fc above about 1.9 MHz |

No corner meets both. The inverter therefore keeps its dc-coupled loop, with no capacitor and
no slow loop, and the pad's level is made common mode instead.

## Pad interface

The tile holds the pad through its bias tee from a rail at VPAD = 1.3 V (1.17 to 1.43 V), and
ties the cell's input REF to the same rail. M1 becomes a source-coupled pair, M1 on X and M1R on
REF, so the rail's tolerance is common mode to the pair and the tail current sets both halves.
REF is a quiet dc input. Inside the dc input bias network it sees 1 kohm and 1.4 pF, a corner
near 100 MHz that only makes M1R's gate an AC ground. REF and the pad's dc level differ by the
bias tee's drop and I2 Rs (28 mV at tt with Rs = 10 ohm). The nominal level is 1.3 V rather than
1.2 V because the tail needs the headroom at the pad's low end.

## Topology

| device | role | size |
|---|---|---|
| M1, M1R | sg13_hv_nmos pair | 60/0.45 um, ng 6 each |
| R2A, R2B | rppd halves between the sources, tail at their middle t | 8/0.5 um each, 25 ohm |
| MT | sg13_lv_nmos tail, one for both halves | 240/0.9 um, ng 24 |
| MEN | sg13_hv_nmos switch under the tail | 160/0.45 um |
| CT | cmim on the tail gate line VBT | two units of 60 x 60 um (drawn), 85 x 85 um in the plan |
| MD | sg13_hv_pmos diode at the return node ret, carries I1 + I1R | 90/0.45 um |
| RL | rppd from ret to L | 4/10 um, about 670 ohm |
| M2, M2C | sg13_hv_pmos output device and cascode, both in the VDD well | 70/0.45 and 120/0.45 um |
| C | cmim trim at L | four units of 1.15 x 1.15 um (drawn), 2 x 2 um in the plan |

M1's drain goes to L directly and M1R's to ret, with no nMOS cascode, so that the tail keeps
its headroom. M2C shares the VDD well, so no separate well needs an estimate of its capacitance
to the substrate.

## Bias

The bias cell is a constant-gm beta multiplier with an rppd Rb, so each transconductance
follows 1/Rb like R2 and RL. Every branch that sets a current is cascoded on thick oxide, so
the currents that leave the cell do not follow VDD.

| device | role | size |
|---|---|---|
| M1, M2 | sg13_hv_nmos pair of the loop, 1:4 | 32/1 and 128/1 um |
| RB | rppd, sets gm = 1/Rb | 1/11.5 um, 3 kohm |
| M3, M4 | sg13_hv_pmos loop mirror | 8/2 um |
| M1C, M2C, M3C, M4C | wide-swing cascodes | 32/1, 128/1, 8/1 and 8/1 um |
| MBN, MCN, RCN | vcn branch, M1's drain at I RCN (0.29 V at tt) | 8/2, 32/1 um and 13.5 kohm |
| MBP, MCP, RCP | vcp branch, M3's drain 0.6 V below VDD at tt | 32/1, 8/1 um and 23 kohm |
| M5, M5C | twelve loop units into MBT | 96/2 and 96/1 um |
| MBT, MENB | tail reference diode and its switch | 54/0.9 um (thin oxide), 36/0.45 um |
| RF | rppd between MBT and VBT, a pole near 12 MHz with CT | 1/4 um, 1 kohm |
| MNR, MNRC | four loop units, the VBP sink | 128/1 and 128/1 um |
| RP, MPR | VBP = VDD - I RP - VSG(MPR), MPR at M2C's current density | 8.8 kohm, 4.4/0.45 um |
| CBP | cap_cmim from VBP to VDD | 18 x 18 um, 0.5 pF |
| MSP, MSS, MSU, MSUP | start-up: pull-up, sense on vn, kick from vp into vcn, kick of vcp | 0.3/12, 16/1, 8/0.45 and 1/1 um |

One unit carries the loop current, 21.5 uA at tt, 16 uA at ss_cold and 28.4 uA at ff_hot
(3.3, 3.0 and 3.6 V). The tail reference takes twelve units and the VBP sink four, so the
rescaled core changes only the unit counts of M5 with M5C and of MNR with MNRC, with MBT, MENB
and MPR scaled to the same densities. MPR is four fingers of 1.1 um, one per sink unit. The
cascode gate lines vcn and vcp come from their own branches, replicas of M1C and M3C on an rppd
drop, so each mirror device keeps its drain at a fixed distance above its saturation voltage.
n2 sits I RP below VDD, and with I independent of VDD so is M2's VSD. The start-up pulls vcp
low and feeds vp into vcn until vn carries current, and its kick devices then carry less than
1e-5 of the loop current at every corner (startup bench).

## Currents and power

At tt and 3.3 V (operating point with the pad at 1.3 V, core schematic) the tail carries
1.17 mA, M2 2.2 mA, the beta multiplier 21.5 uA in each of its four branches, M5 0.26 mA and
MNR 86 uA. The wake bench gives 12.5 mW active power at tt (core extracted).

## Node levels and headroom

The headroom table is in the results. At the locked corners every core device keeps 100 mV of
saturation margin or more, except the tail MT with the pad at 1.17 V (45 to 61 mV). At 3.0 V
with the pad at 1.43 V, M2 and M2C fall short at ff_hot.

## Inductance and resistance budget

The weights bench gives the inductance added per pF at each node (tt, 1.3 V): -164 nH/pF at L,
-32 at X, -29 at the pad, -25 at n2, -2 at ret, and +34, +23 and +28 at s1, s1r and t. At
ss_cold they are 1.2 to 1.3 times larger. With K tracking Rsh^2, L moves as Rsh^2 C_L: -47.8 nH at
ff_hot, -52.5 at tt and -63.5 at ss_cold (zin). Re(Zin) is -160 to -197 ohm, so L/Re is about
0.30 ns, and both windows leave little room for the extraction. The cold and fast crossing is
below -150 ohm.

## Wake budget

EN reaches EN_H in under 10 ns. The beta multiplier starts from its kick devices, then M5
charges CT (about 12 pF with the tail's gates) through RF to VBT, and MNR pulls VBP and CBP
down from VDD. The pad's level does not move the tail, so the pad settles with the tail
current. The wake bench gives 150 to 166 ns for the supply current and 174 to 190 ns for the
pad at the three corners (core extracted).

## Supply

The tail and I2 come from the cascoded beta multiplier, and VBP holds M2's VSD. The supply
bench gives 1.01 to 1.05% at tt, 1.08 to 1.17% at ss_cold and 1.20 to 1.51% at ff_hot from
3.07 to 3.6 V (pad at 1.17 to 1.43 V, core extracted), against the 1% of the plan. With the
bias's outputs held ideal the core alone gives 0.81 to 1.32% of the whole current, because the
pair's drains follow VDD and lift the tail node (design notes). The 100 us power-on row is met.
