# Plan of the centred design point

This plan moves the bias-set core to a design point where L and Re(Zin) sit near the middles of
their windows over the whole operating range, on the extraction with the kit's default gate
model, and where the whole supply current does not follow VDD. It keeps the source-coupled
pair, the bias-fed tail, the return diode and the cascoded output device of the bias-set core.
A fresh review of this plan is in the design review. Unless a figure names another run, it
comes from scratch decks of the schematic with the kit's default gate model, 12 fF of estimated
wiring on each of X, L, n2 and ret, the present beta multiplier held at 3.3 V as a stand-in for a
supply-independent bias, and VBP from an ideal source set for the chosen VSD of M2. Those decks
are exploration only, and every figure is measured again on the product's netlists.

## Why the pad's level cannot be filtered away

A dc-coupled negative resistance carries its own dc conductance. The pad current of the
inverter is the drain current of M2, so dI2/dVX = 1/|R_X| at dc as at RF. A source-coupled pair
whose reference gate is low-passed from the pad, or R2 returned to a node that a slow loop sets,
makes the dc conductance zero below the filter's corner fc. At R_X = 260 ohm, L(300)/L(50) at
most 1.3 needs fc below about 1 MHz, while the 0.2 mV band of a 20 mV step at 200 ns needs fc
above about 1.9 MHz. No corner meets both, so the reference gate is a quiet dc input, REF, tied
at the tile to the rail that holds the pad, and the pad's level is common mode to the pair.

## Targets

| quantity | target | reason |
|---|---|---|
| L at 100 MHz, tt | -41 nH (-40 to -55) | near the geometric middle of -25 to -75 nH, low because the slow and cold corner is the high end |
| Re(Zin) at 100 MHz, tt | -235 ohm (-210 to -310) | geometric middle of -150 to -450 ohm is -260 ohm; the spread below is asymmetric |
| L/Re at tt | 0.18 ns | both windows centred together |
| every grid point of the ranges | inside every window | tt, ss, ff at -40, 27, 85 C, 3.0, 3.3, 3.6 V, the pad at 1.17, 1.3, 1.43 V, and the eight passive crossings |
| whole supply current, 3.07 to 3.6 V | within 1% of its 3.6 V value | por_100us at every corner |
| active power at 3.3 V | 10 mW aim, 15 mW limit | both pad ends |
| saturation margin | 100 mV or more | every device that must be saturated, over the worst-case set |
| cmim share of C_L | 20% or more | so that L follows a MIM capacitor and a trim of C moves it |

## Why the old point could not be centred

On the sign-off netlist with the kit's default gate model the bias-set core gave L -52.7 nH and
Re -168 ohm at tt, L/Re 0.31 ns. Its terms (model bench, tt) were K C_L -22.7 nH, return -4.0,
bridge -8.0, node X -4.6, loop phase -10.5 and pad -0.8. Raising |Re| to 235 ohm by a smaller
RL scales the node X, bridge and pad terms by (235/168)^2 and the loop phase by 235/168, which
alone gives about -47 nH before K C_L. The loop phase comes from the hv pMOS cascode node n2,
whose pole is set by the device's transit frequency (about 4 GHz at a gm/ID of 2, 2.5 GHz at 5),
so it cannot be budgeted away by sizing.

The pair also lacks headroom. Its tail node is t = V_CM - VGS1 - I1 R2/2, and the tail needs
vdss + 100 mV. At ss MOS with bcs resistors, 85 C and the pad's rail at 1.17 V, the beta
multiplier gives its largest current while VGS of the hv pair is highest, and the old tail had
-81 mV of margin there. An sg13_hv_nmos at ss and -40 C carries 3.7 uA/um at VGS 0.85 V
against 8.6 uA/um at tt, so the pair must run near a gm/ID of 12 at tt and be wide.

## The design point

Four changes carry the new point. The first version of this plan had the first two, and the
review of that version (design review, P1 to P5) led to the last two.

**A phase lead at the tail node.** A cmim C_T from the pair's tail node t to VSS holds t at RF
while the tail source holds it at dc. The pair's transconductance then rises from
G1 G1R/(G1 + G1R) at dc towards G1 above a zero near G1R/C_T, where G1 and G1R are the halves'
degenerated transconductances. That lead cancels the lag of the loop and part of the node X
term with a time constant of about C_T (1/G1R - 1/(G1 + G1R)), a cmim over a transconductance
that the constant-gm bias sets from an rppd, so it follows the passives and the process much as
the terms it cancels do. C_T leaves the dc conductance and Re(Zin) unchanged (Re -231.8 ohm
without it, -233.0 with it). It also removes the bootstrapping of M1's gate by its source, so all
of Cgs1 appears at X, which the budget carries.

**A neutralised tail gate.** The tail node moves by half of X below C_T's corner, and the tail
device's gate-drain capacitance (258 fF for a 640/0.9 um thin-oxide device, nearly all overlap)
carries that into VBT. Where VBT's impedance (1/gm of the reference diode MBT, in parallel with
CT) is resistive, below about 30 MHz, the tail current follows the pad in quadrature and |L| falls
towards low frequency. A cmim Cn from L to VBT injects the opposite charge, since L moves against
the tail node, and above VBT's corner, where CT holds VBT, Cn acts as load capacitance at L.
Full cancellation would take Cn equal to Cgd of MT times the ratio of the tail node's swing to
L's, about 150 fF. The reference gate REFF, which follows the tail node through M1R's Cgs below
the REF filter's corner, moves L the other way at low frequency, so Cn is sized with it for a
flat L from 20 to 100 MHz and comes out at 68 fF (model bench, "The band's low end rests on three
slow gate lines" in the design notes). MBT carries a third of the tail's current rather than a
seventh, so that the charge left over is small and the balance holds over the corners.

**The cell feeds the load's dc current.** In the reference environment the pad sees its rail
through 45.5 ohm, so X - REF = 45.5 ohm I2 - 0.090 VPAD. With I2 at 1.24 mA the pad sat 48 mV
below REF at tt and 83 mV below at ss_cold, where M1 carried 0.20 mA of a 0.80 mA tail and g1 fell
by a fifth. I2 is now 2.0 mA at tt, close to the 2.6 mA that the 504-ohm load draws at 1.3 V, so
the offset lies between -56 and +10 mV over the locked corners, where g1, the series conductance of
the halves, changes only to second order.

**A cascoded pair.** The pair's drains, L and ret, follow VDD, so the pair's output conductance
moved the tail node and, through the tail's own output conductance, the whole current by 0.76 to
1.13% from 3.07 to 3.6 V with a perfect bias. Cascodes M1C and M1RC hold the pair's drains, and
the core alone then changes by 0.15 to 0.25%. Their gate VBN follows REF one VSG above it through
a pMOS follower in the bias, so the pair keeps its drain-source voltage over the rail's range. The
cascodes also take Cgd1 off the X-to-L bridge, and their own pole joins the loop's lag, which the
tail's lead cancels.

**Centred by RL, C_T and the cmim.** Re follows -K/RL, so RL sets Re. C_T sets L/Re. The trim
capacitor C from L to VSS and Cn make up the cmim share of C_L.

The other changes follow from headroom and the supply:

- The pair is 180 um a side at 0.45 um, for VGS at most about 0.85 V at ss and -40 C.
- R2 is two rppd of 16/0.5 um (about 12.5 ohm each), so that I1 R2/2 costs 7 mV of headroom.
  g1 R2 is 0.08, so the degeneration takes 8% of g1.
- The tail MT is a thin-oxide 640/0.9 um device at a gm/ID near 15, so its vdss is low. Its
  enable switch MEN is 480 um wide, so its drop of about 5 mV neither costs headroom nor moves
  with the gate drive VDD. MENB under the reference diode MBT runs at MEN's current density, so
  the two drops cancel.
- VBP holds M2's VSD at 0.66 V independent of VDD. The bias makes VBP = VDD - I RP - VSG(MPR),
  with MPR a replica of M2C at its current density and I independent of VDD.
- The beta multiplier and its output mirrors get wide-swing cascodes on thick-oxide devices
  with a separate branch for the cascode gates, and a start-up whose kick device is off once
  the loop runs. Every device gated from vn stays sg13_hv like the multiplier's M1.
- The power-down cell's EN receiver draws 4.9 uA at 3.07 V and 7.0 uA at 3.6 V through its
  pull-up while EN is high (tt), 0.08% of the whole current, so it stays as it is.

## The input network

The input network is unchanged. Rs is an rppd of 24/0.65 um (10 ohm) from the pad to X, the pad
carries an estimated 30 fF and X 10 fF of wiring, and REFF is REF through an rppd of 1/4 um
(1 kohm) with a cmim of 30 x 30 um (1.4 pF) to VSS. Every figure of this plan includes it.

## Sizes

| device | size | role and reason |
|---|---|---|
| M1, M1R | sg13_hv_nmos 180/0.45 um, 24 fingers | the pair, gm/ID near 12 at tt for headroom at ss |
| M1C, M1RC | sg13_hv_nmos 60/0.45 um, 8 fingers | cascodes of the pair, gate VBN |
| R2A, R2B | rppd 16/0.5 um | degeneration, 12.5 ohm each |
| MT | sg13_lv_nmos 640/0.9 um, 64 fingers | tail, 1.06 mA at tt, vdss low |
| MEN | sg13_hv_nmos 480/0.45 um | tail enable, 5 mV drop |
| C_T | cap_cmim 27.2 x 27.2 um (1.1 pF) | phase lead at the tail node |
| CT | two cap_cmim of 60 x 60 um | VBT decoupling, kept |
| Cn | cap_cmim 6.6 x 6.6 um (65 fF), L to VBT | neutralises the tail gate |
| C | four cap_cmim of 3.5 x 3.5 um (74 fF), L to VSS | trim capacitor |
| MD | sg13_hv_pmos 120/0.45 um, 24 fingers | return diode, carries the tail |
| RL | rppd 4/2.94 um (208 ohm) | load, sets Re |
| M2 | sg13_hv_pmos 160/0.45 um, 32 fingers | output device, 2.0 mA at tt |
| M2C | sg13_hv_pmos 100/0.45 um, 20 fingers | cascode |
| MBT | sg13_lv_nmos 213/0.9 um in the bias | tail reference at MT's current density, 0.35 mA |
| MENB | sg13_hv_nmos 160/0.45 um in the bias | MEN's density under MBT |

## Operating point at tt

| quantity | value |
|---|---|
| tail current | 1.06 mA |
| M1, M1R | 0.51 mA (gm 6.2 mS), 0.55 mA (gm 6.5 mS) |
| I2 | 2.01 mA (gm 6.4 mS) |
| core supply current | 3.08 mA, with about 0.55 mA for the bias 12 mW at 3.3 V |
| X, t, L, n2, ret | 1.294, 0.445, 2.096, 2.639, 2.203 V |
| g1 (halves in series), g1', g2 | 3.16, 2.93, 6.12 mS |
| K, RL, C_L | 55.8 kohm^2, 208 ohm, 517 fF |
| L, Re, L(300)/L(50), L(20)/L(100) | -41.0 nH, -233.0 ohm, 0.89, 0.95 |

## Inductance budget at tt

The terms come from the model bench's block simulations on the scratch netlist, in the order in
which the model then added them. That model had no term of its own for the tail node, so C_T's
lead appears in the return term, whose lagging share of the pair's current it sets, and in the
loop phase. The model now holds the pair's halves, the tail node and its gate lines, and the
README's model section gives its terms measured on the product's schematic netlists.

| term | value | budget |
|---|---|---|
| K C_L | -28.9 nH | -25 to -33 nH |
| return and tail lead | +20.5 nH | +15 to +25 nH |
| bridge (C_f 0.2 fF) | -0.1 nH | -1 nH or less |
| node X (C_X 276 fF) | -15.4 nH | -17 nH or less |
| loop phase (cascode node n1 and n2) | -13.9 nH | -16 nH or less |
| pad | -1.6 nH | -2 nH or less |
| model, whole circuit | -39.4, -41.0 nH | 15% |

Without C_T the same circuit gives -92.3 nH, so the lead takes 51 nH off at tt. C_L holds 140
fF of cmim (Cn and C), 27% of its 517 fF. Halving C moves L by 3.9 nH (9.5%), and L(20)/L(100)
stays at 0.94, so a trim acts on C only.

## Spread over the ranges

The worst points, with typical and crossed passives:

| point | L (nH) | Re (ohm) | L(300)/L(50) | L(20)/L(100) |
|---|---|---|---|---|
| tt, 27 C, 3.3 V, 1.3 V | -41.0 | -233 | 0.89 | 0.95 |
| ss_cold, pad 1.17, 1.3, 1.43 V | -68.7, -67.8, -68.0 | -291, -276, -265 | 0.81 to 0.85 | 1.02 to 1.07 |
| ff_hot, pad 1.17, 1.3, 1.43 V | -31.1, -32.8, -34.8 | -231, -227, -223 | 0.91 to 1.04 | 0.72 to 0.84 |
| ff, wcs, -40 C, 3.6 V, 1.3 V | -34.5 | -179 | 0.82 | 1.12 |
| ss, bcs, 85 C, 3.0 V, 1.17 V | -45.8 | -289 | 1.03 | 0.74 |
| ss, wcs, 85 C, 3.0 V, 1.43 V | -57.2 | -288 | 0.85 | 1.02 |
| ss, rppd wcs, cmim bcs, -40 C, 3.0 V, 1.43 V | -73.4 | -264 | 0.82 | 1.02 |
| ff, rppd bcs, cmim wcs, 85 C, 3.6 V, 1.17 V | -24.1 | -231 | 1.11 | 0.74 |

Over the locked corners and the rail's ends L spans -31.1 to -68.7 nH, a ratio of 2.2 against the
window's 3. The two points with the rppd and cmim at opposite corners, which the review added,
span 3.0, because C_T's cmim corner acts on a lead of about 50 nH while the terms that it cancels
follow the MOS corner. Those two points are measured again on the product's netlists and, if they
miss, are listed with their attempts.

Mismatch moves L through the pair's split. The kit draws one length error of 3 nm for each
instance, so a pair drawn as one device of 24 fingers carries the whole error, while the
extraction, which the sign-off simulates, gives each finger its own instance. The 20-sample
rows are run on the extraction, and a set of 20 samples at the worst point of the grid is a make
target.

## Headroom

Saturation margin vds - vdss in mV, at VDD 3.0 V:

| point | MT | M1 | M1R | M1C | M1RC | M2 | M2C | MD |
|---|---|---|---|---|---|---|---|---|
| ss_cold, pad 1.17 V | 166 | 573 | 512 | 704 | 775 | 361 | 817 | 836 |
| ss_cold, pad 1.43 V | 371 | 580 | 497 | 452 | 530 | 341 | 542 | 848 |
| ff_hot at 3.0 V, pad 1.17 V | 238 | 356 | 433 | 489 | 625 | 167 | 481 | 666 |
| ff_hot at 3.0 V, pad 1.43 V | 444 | 359 | 419 | 238 | 384 | 148 | 196 | 677 |
| ss, bcs, 85 C, pad 1.17 V | 114 | 381 | 415 | 512 | 630 | 188 | 534 | 794 |

The bias's devices, its cascodes and the VBN follower included, are held to the same 100 mV.

## Supply

With the beta multiplier held at 3.3 V and VBP ideal, the core's current changes by 0.15 to 0.25%
from 3.07 to 3.6 V at the locked corners and both pad ends, which leaves the bias about 0.7%.
Without the cascodes it changed by 0.76 to 1.13%, and before MEN was widened by 1.4%, because MEN's
drop followed its gate drive, VDD.

## Stability and wake-up

In the reference environment a 20 mV step of the first version settled to 1% in 1.6 ns at tt, ff
with wcs passives at -40 C and 3.6 V, and ss with bcs passives at 85 C and 3.0 V, and the review
found 0.84 to 1.22 ns over its worst points. C_T charges through the pair at wake-up, Cn couples
L's fall of about 1.3 V into VBT (27 mV in the review's deck), which MBT restores in a few ns, and
VBN's follower charges its decoupling within the bias's own start.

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

## Netlist for sign-off

The sign-off simulates Magic's extraction of the drawn core with the kit's default gate model
(pre_layout=1), passed to signoff as the project's own netlist, because signoff's pre_layout=0
removes about 40 fF of a 70/0.45 um hv pMOS gate of which Magic gives back about 2.5 fF. The
pre_layout=0 netlist stays as a bound on which every locked row of L must hold too.

## Power

The core draws 3.08 mA at tt against 4.35 mA before. With about 0.55 mA for the bias, most of it
the tail's reference, the cell uses about 12 mW at 3.3 V against the aim of 10 mW. A lower I2
saves power but leaves the pad further below REF, which starves one half of the pair at the slow
and cold corner.

## As built

The product's netlists, retuned on the sign-off netlist of the drawn core, differ from the sizes
above in these devices. The design notes give the reasons.

| device | plan | as built |
|---|---|---|
| C_T (CLEAD) | cap_cmim 27.2 x 27.2 um | cap_cmim 32 x 32 um |
| Cn (CN) | cap_cmim 6.6 x 6.6 um | cap_cmim 9.5 x 9.5 um (135 fF) |
| RL | rppd 4/2.94 um | rppd 4/3.1 um (218 ohm) |
| M2C | 100/0.45 um | 180/0.45 um, 36 fingers |
| MBT feed | twelve loop units through RF | three loop units (65 uA at tt) and a VGS/R branch (0.21 mA), no RF |
| VBP sink | MNR and MNRC, four loop units | MNR 128/3 um with no cascode, a mirror of the VGS/R branch |
| VBN | follower of REF | pMOS follower MBF of REFF, with MNF of two M3 units and an 18 x 18 um cmim |

The operating point at tt (operating point of the schematic netlists, reference environment)
and the model bench's parameters (tt, core extracted):

| quantity | value |
|---|---|
| tail current | 0.95 mA |
| M1, M1R | 0.43 mA, 0.52 mA |
| I2 | 1.80 mA |
| whole supply current | 3.60 mA, 11.9 mW at 3.3 V (3.29 mA at ss_cold, 3.93 mA at ff_hot) |
| X, t, L, n2, VBT, VBN, VBP | 1.282, 0.447, 2.137, 2.385, 0.293, 2.052, 0.904 V |
| g1, g2 | 2.80, 6.20 mS |
| K, RL, C at L, of which cmim | 61.5 kohm^2, 218 ohm, 600 fF, 213 fF |
| L, Re, L(300)/L(50), L(20)/L(100) | -43.9 nH, -232.1 ohm, 0.952, 1.036 (zin bench, core extracted) |

| term at tt (model bench, core extracted) | value | plan's budget |
|---|---|---|
| inverter, K C at L | -36.9 nH | -25 to -33 nH |
| return and tail's lead (CLEAD) | -53.2 and +110.2 nH, +57.0 nH together | +15 to +25 nH |
| bridge | -0.1 nH | -1 nH or less |
| node X | -21.1 nH | -17 nH or less |
| loop phase | -41.1 nH | -16 nH or less |
| reference, tail and cascode gates | -2.2 nH | not budgeted |
| pad | -1.7 nH | -2 nH or less |
| model, whole circuit | -46.1, -43.9 nH | 15% |

The model now gives the loop phase and node X their own terms with the pair's halves, so the
plan's budgets, which held part of the lead in those two terms, do not compare one for one. The
lead and the terms it cancels are each two to three times the plan's, and L is their difference,
which is why signoff's own extraction with pre_layout=0 moves L by two thirds (design notes, "The
bound without the gate's fringe"). The cmim carries 28.4% of C at L, and the whole cell takes
11.9 mW at tt against the aim of 10 mW.
