# Design notes

Each note is a failure met during design, with its cause and its fix. Figures name their
bench and corner, and come from the schematic netlists except under "Drawn core", where the
netlist is named. The notes under "First cut" concern the core with a single input device on
the pad, which the bias-set core below replaced.

## Centred design point

Figures in this section come from the benches named on the schematic netlists with estimated
wire loads, unless a scratch deck is named. The scratch decks substituted device sizes into the
product's netlists and measured L, Re(Zin) and the saturation margins as the zin and headroom
benches do.

### The first plan left the slow and cold corner at the limit

The first version of the plan (a lead capacitor at the tail node, I2 at 1.24 mA, the
constant-gm loop feeding the tail) gave L from -34.3 to -72.0 nH over the locked corners in its
scratch decks. With the product's cascoded bias the same core gave -25.2 nH at ff_hot with the
pad at 1.17 V and -78.3 nH at ss_cold with the pad at 1.43 V. Two causes act together. The
reference environment holds the pad through 45.5 ohm, so X - REF = 45.5 ohm I2 - 0.090 VPAD, and
with I2 at 0.73 mA at ss_cold the pad sat 62 mV below REF and M1 carried 0.25 of the tail's
0.73 mA. The lead of the tail capacitor grows as G1/G1R, so it collapsed with the starved half,
and L rose. The constant-gm loop's current, which falls by a third from tt to ss_cold, set both
I2 and the tail. In a scratch deck with the tail held at its tt current at every corner, L read
-43.0 nH at ss_cold and -44.2 nH at ff_hot. Fix: I2 is raised to about 1.8 mA at tt (MD 120 um
against M2 160 um), and the tail's reference takes six loop units and a branch that puts one
VGS of a thick-oxide nMOS across an rppd, which is nearly flat over process and temperature.
Over the locked corners and the rail's ends L then reads -40.1 to -52.2 nH (zin bench).

### The tail's reference from the VGS branch alone overcorrected

With the tail and the VBP sink both fed from the VGS branch, L read -34.1 nH at ss_cold and
-58.8 nH at ff_hot (scratch deck), the opposite order, because the pair's gm/ID rises when cold
and falls when hot at a fixed current. Six loop units (0.13 mA of the 0.28 mA into MBT) put
the tail's temperature coefficient between the two.

### A resistor in VBT undid the neutralisation

The bias's first cascoded version put 1 kohm (RF) between the reference diode MBT and VBT to
filter the bias's noise. With CT that puts VBT's corner at 12 MHz, and CN, sized for VBT held
by 1/gm of MBT, left L at 20 MHz at a fifth of L at 100 MHz (-8.8 nH at 10 MHz, scratch deck).
Fix: VBT comes straight from MBT. The bias's share of the noise at the pad rises.

### The tail reference stayed on in power-down

The diode stack of the VGS branch kept its gate charge when EN fell, so its follower conducted
from VDD through the small hold switch on its drain. The wake bench read 76 uA of power-down
current at ss_cold and 24 uA at tt. Fix: MND6 holds the stack's node vs2 at VSS.

### The VBP sink and the VBN follower had no room at the hot corners at 3.0 V

M2C's body sits at VDD, so at ss MOS with bcs passives, 85 C and 3.0 V its VSG is 1.67 V and VBP
falls to 0.55 V. The cascoded VBP sink MNR and MNRC kept 1 to 5 mV of margin there, and the
VBN follower's cascode MNFC -366 mV, because VBN sits about 0.6 V below VDD at the rail's high
end (make headroom). Removing both cascodes with the sink at 1 um took supply_flat to 1.25%
(supply bench, ff_hot, 1.43 V). Fix: the VBP sink MNR and its diode MNX are 3 um long with no
cascode, which keeps supply_flat at 0.57 to 0.70%, and the VBN follower's current source has no
cascode, because the follower's VSG moves little with its current.

### The tail mirror's cascodes shared the loop's gate line

The VGS branch's pMOS mirror (MVPM, MVPO, MVPR) takes its cascode gate from vcp, which the loop
sets for its own devices. The loop's current rises with temperature and the branch's does not,
so with the mirror and the loop at one density the cascode MVPMC kept 48 mV at ff_hot and, with
denser cascodes, the mirror devices fell to -52 mV at ss MOS with bcs passives and -40 C (make
headroom). Fix: the mirror devices run at 3.1 uA/um and their cascodes at 2.0 uA/um, and every
device keeps 106 mV or more over the worst-case set.

### The supply moved the tail through its enable switch and the pair's drains

With a perfect bias (scratch deck, the beta multiplier held at 3.3 V and VBP ideal) the core's
current changed by 1.4% from 3.07 to 3.6 V, because MEN's 16 mV drop followed its gate drive,
VDD, and the thin-oxide tail, near its threshold, followed that drop. MEN at 480 um and MENB at
MEN's density brought it to 0.76 to 1.13%, the rest coming from the pair's drains, which follow
VDD through L and ret and lift the tail node through the pair's output conductance. The
cascodes M1C and M1RC brought the core to 0.15 to 0.25%, and the whole cell reads 0.57 to 0.70%
(supply bench, three corners, both rail ends).

### L follows the pair's balance

A 20 mV offset between REF and the pad moves L at tt from -43.9 nH to -29.7 or -59.9 nH, and at
ss_cold to -63.2 nH (zin bench, refoffset, core extracted), because the lead of the tail
capacitor follows the balance of the pair. The own rows at 20 mV hold at the three locked
corners, and the datasheet states the sensitivity. At the ends of make range the same offset
takes L to -82.1 nH (ff MOS, wcs passives, 85 C, 3.0 V, pad 1.3 V, REF 20 mV high) and to
-20.1 nH (ff MOS, typical passives, -40 C, 3.6 V, pad 1.3 V, REF 20 mV low), in one run of the
zin bench with those two points added as corners, and to -85.9 nH at the first point with the
pad at 1.43 V (make mismatch_worst). With all four leaves drawn the same points read -80.5,
-19.6 and -84.4 nH (signoff sim of the zin bench at those points, and make mismatch_worst). That
stands in signoff/pending.

### The bound without the gate's fringe

On signoff's own extraction, whose devices carry pre_layout=0, the retuned core gives -16.4,
-21.4 and -14.8 nH at tt, ss_cold and ff_hot (make bound), against -43.9, -45.1 and -47.5 nH on
the sign-off netlist. Setting pre_layout=0 on one group of devices at a time (scratch decks on
the extraction, tt) moves L by +14.0 nH through M2, +11.0 nH through the pair, +4.0 nH through
M2C, +1.9 nH through M1C and -4.1 nH through MT. The gate charge that the bound removes sits in
the negative terms, while the tail's lead of about +110 nH comes from the cmim CLEAD and stays,
so L loses two thirds of its size. A lead that shrinks with the gate charge needs a MOS
capacitor of the pair's and M2's length. Three attempts, each a scratch deck that substitutes
the lead and the trim C into the extraction and runs the zin bench's reference environment:

1. CLEAD retuned as a cmim alone (the drawn design). The bound gives -16.4, -21.4 and -14.8 nH,
   while make range holds with 13.5% margin on L.
2. CLEAD replaced by an sg13_hv_pmos of 700/0.45 um from t to VDD, in strong inversion at every
   corner, with C at 3.0 um a unit. The bound gives -35.2, -42.3 and -28.5 nH and the sign-off
   netlist -41.5 nH at tt, but the lead now follows the MOS corner and no longer the cmim at L:
   L(300)/L(50) reads 1.378 at ff_hot and 1.525 at ss MOS, bcs passives, 85 C, 3.6 V, 1.17 V,
   L(20)/L(100) 0.645 at ff_hot, and L -77.2 nH at ss MOS, wcs passives, 85 C, 3.0 V, 1.43 V.
3. A mixed lead, searched over 17 pairs of cmim side and pMOS width with C from 3.0 to 4.0 um.
   The best, a cmim of 18 um, a pMOS of 475/0.45 um and C at 3.8 um, gives -32.2, -38.6 and
   -27.2 nH on the bound and -45.4 nH at tt on the sign-off netlist, but L(300)/L(50) reads 1.322
   at ss MOS, bcs passives, 85 C, 3.6 V, 1.17 V and L -79.0 nH at ss MOS, wcs passives, 85 C,
   3.0 V, 1.43 V.

A lead that tracks the gate model follows the MOS corner and leaves the cmim at L uncompensated,
and a lead that tracks the cmim leaves the gate model uncompensated. The core keeps the cmim
lead, and the bound stands in signoff/pending as out of reach with this core. Holding both needs
L made of less device capacitance, which means smaller loop-phase and node-X terms before a
larger share of cmim. With all four leaves drawn the bound reads -15.8, -20.7 and -14.1 nH
(make bound), within 0.7 nH of the figures with the core alone drawn.

### The passive corners crossed

With the rppd and cmim at opposite corners, which the review of the plan added and neither the
locked corners nor make range carry, L reads -79.8 nH at ss MOS, rppd wcs, cmim bcs, 85 C, 3.0 V
and the pad at 1.43 V, and -21.3 nH at ff MOS, rppd bcs, cmim wcs, -40 C, 3.6 V, 1.17 V.
L(300)/L(50) reads 1.389 at ff MOS, rppd bcs, cmim wcs, 85 C, 3.6 V, 1.17 V (scratch decks on the
extraction). The cmim corner acts on the whole lead, while RL and the return follow the rppd
corner. The two lead attempts above move these points to -70.9, -22.0 nH and 1.321 (pMOS lead)
and -77.8, -24.0 nH and 1.246 (mixed lead), so neither closes them. With all four leaves drawn
the three points read -78.8 nH, -20.6 nH and 1.448 (signoff sim of the zin bench, with the points
as corners of a scratch configuration that includes signoff/odenic.toml). They stand in
signoff/pending.

## Model

All figures in this section come from the model bench or from scratch decks built like it, at
tt with the core extracted unless a note names another run.

### The model held the bias lines ideal

The first block simulations drove the core alone, with REFF, VBT, VBP and EN_H from ideal
sources at their operating-point levels. The lumped model then gave -34.4 nH against -37.4 nH,
8% apart. The same whole circuit with those four lines held by ideal sources gives -31.8 nH, so
the lines themselves move L. Held alone, VBP takes L to -32.2 nH, REFF to -35.1 nH and VBT to
-38.7 nH. X reaches VBP through the cascode's gate capacitance and the bias cell's output
impedance, and the cascode's current then adds capacitance at X. Fix: the block simulations now
run the core in place, with the bias, input and power-down cells running and the pad held at its
dc level, so every parameter carries the bias lines' response.

### The return node's share had a phase

With the bias lines running, a model that took the reference half's share of the pair's current
at 1 MHz (0.905, real) gave -40.3 nH, 7.8% away. At 100 MHz that share is 0.884 with a lag of
35 mrad, because the tail node and REFF take part of the signal current. Fix: the share and its
lag are taken at 100 MHz, as a single pole. The model then gives -36.1 nH, 3.3% from the whole
circuit, and the three-port admittance of the core measured in the same runs gives -37.3 nH,
which shows the rest is the lumping.

### The model bench saw the core alone

The first model bench named only odenic_core as its cell, and the netlist that signoff handed it
held that cell alone, so its decks failed on odenic_inbias. Fix: the bench lists the four leaf
cells, so the core comes from its extraction and the other cells from whatever view signoff
holds for them, which will be their extractions once they are drawn.

### The tail's lead hid in the return term

On the centred core, the model with a fitted share of the reference half and a single lag on it
still met its row, 4.6% at tt, but its return term read +23.4 nH and its loop phase -15.5 nH,
because the share's fitted lag of 244 ps was C_T's lead (model bench, tt, schematic). Fix: the
model holds the pair as two halves around the tail node t, with the tail's conductance and
capacitance from a block run that drives t, so the pair's drive and the share follow from them at
each frequency. The halves need their body factor, since M1 gives 4.94 mS from its gate and
6.00 mS from its source (model bench, tt, schematic).

### The band's low end rests on three slow gate lines

With t and VBT in the model and VBP at its 100 MHz value, the model read about -34 nH at 20 MHz at
ff_hot against -39.7 nH for the circuit (scratch deck built like the model bench, schematic). REFF
follows t through M1R's Cgs below its corner of about 86 MHz, VBT follows t through MT's Cgd and L
through CN below about 50 MHz, and VBP follows n2 through M2C's Cgs below about 15 MHz. At 20 MHz
they move L by -20.0, +19.1 and -4.0 nH at tt and nearly cancel, so a model that holds one line
strays further than one that holds none. Fix: each line is held by its own conductance and
capacitance, and the model reads within 4% of the circuit at 20 MHz at the three corners (model
bench, schematic).

### Slips that the rows did not catch

A circuit fault for the sign-off had to leave L or Re outside its window at every corner. The
core is robust to most single slips, because the tail and not the pad sets the currents.
Tried on the extracted core with the zin bench at the three corners: R2 drawn 5 um long instead
of 0.5 um gave -56.3, -69.2 and -46.7 nH; one unit of MD drawn as M2 gave -39.6 to -44.2 nH; M2
and MD drawn with 4 and 12 units, or 10 and 6, stayed inside the window at one corner or more;
the tail MT at two thirds of its width gave -78.5 nH at ss_cold only; Rs drawn ten times longer
gave -103, -73.5 and -189 nH; RL drawn 20 um long gave -86, -66.5 and -195 nH. RL carries the
input half's current, so its length also sets the mirror's bias, and RL drawn 30 um long left
L between -214 and -3650 nH at every corner.

On the core of the centred design point, RL entered 9.3 um long instead of 3.1 um, in the
schematic and in the layout's constant alike, passes LVS and gives L of -7.2, +16.7 and
-34.4 nH at tt, ss_cold and ff_hot, with Re(Zin) at -106, -92 and -131 ohm (zin bench on the
faulty copy, core extracted). That slip is the planted fault load_length, which the l_100m row
catches at tt and ss_cold. At ff_hot L stays inside the window for RL at two, three and four
times its length (-32.0, -34.5 and -48.9 nH, zin bench, schematic), while Re(Zin) misses the
-150 ohm limit at every corner.

## Drawn core

### The extraction leaves out the gate's fringe

On the first extracted core the zin bench gave -36.9 nH at tt, -45.0 nH at ss_cold and -33.2 nH
at ff_hot, against -52.5, -63.5 and -47.8 nH on the schematic with its estimated wire loads.
Re(Zin) moved by less than 4 ohm. The extracted devices carry pre_layout=0, which takes the kit
model's estimate of the capacitance between a gate and its own diffusion and contacts out,
because an extraction is expected to give it. Magic's extraction rules for this kit give the
fringe from a gate's edge to the first metal above it (about 3 fF on M2 by hand), and nothing
between a gate and its own diffusion or contacts. A .ac run of one sg13_hv_pmos of 70/0.45 um
near M2's bias (tt) gives a gate capacitance of 85.8 fF with pre_layout=0 and 127.3 fF with
pre_layout=1. At ss_cold the extracted netlist without its capacitors gave -39.8 nH, with
pre_layout=1 -59.8 nH, and with its capacitors -45.0 nH, so the drawn wiring itself adds
-5.2 nH there.

A first fix raised the trim capacitor to four units of 3.1 um (58 fF). The sign-off netlist
then gave -45.7 nH at tt, but the same netlist with pre_layout=1 gave -61.0 nH at tt and
-75.1 nH at ss_cold. That would have centred L on the part of the gate's capacitance that the
extraction leaves out, so C went back to its designed size, now as four units of 1.15 um
(about 8 fF) beside L. The sign-off netlist gives -37.4, -45.6 and -33.6 nH at tt, ss_cold
and ff_hot, and `make prelayout`, the extracted core with pre_layout=1, gives -52.7, -63.7 and
-47.7 nH, with its 20 mismatch samples at ss_cold from -73.7 to -57.8 nH. Both meet every
locked row of L at the three corners, and the specification's -45 nH at tt lies between them.
The sign-off now runs on this extraction with pre_layout=0 taken out (make extracted), and
signoff's own netlist is kept as a bound ("The bound without the gate's fringe").

### First layout faults

The first drawing failed the kit's DRC on the thick-oxide space between the units of the pair
(0.86 um), the NWell enclosure of the VDD tie under thick oxide (0.62 um), the pSD, EXTBlock and
SalBlock spaces between the rppd resistors, and TopMetal1 width and notches around C and CT. The
pair is now under one ThickGateOx shape, the VDD tie sits 0.7 um inside the well, the resistors
stand 1 um apart, and each top plate is one TopMetal1 shape. The gate straps of the mirror row
landed on the ret and L buses within 0.3 um of the pair's drain straps (M1.b, V1.b). Each strap
now takes the place on its gate pad furthest from the pair's straps. The trim units were first
drawn at the kit's least cmim side, 1.14 um, which gives 1.2996 um2 against the least MIM area of
1.30 um2 (MIM.f), and the TopMetal1 over them left notches under 1.64 um. The units are 1.15 um and
share one TopMetal1 shape.

### Couplings between the buses

The X and REFF gate buses under the pair first ran 0.3 um apart and gave 3.65 fF between them,
-0.5 nH at ss_cold with the weight of the weights bench. They are now 1.5 um apart and give
1.0 fF. The L and ret buses run 1.2 um apart and give, with the interleaved mirror row, 4.7 fF.

### Current density on the I2 path

I2 runs from VDD through M2, n2, M2C and X to the pad. On the core of the centred design point it
is 1.79 mA at tt and 2.15 mA at ff_hot, and the tail carries 0.95 and 1.13 mA (operating point,
scratch deck on the schematic, pad at 1.3 V). The kit's process specification, which states the
metals' current limits, was not read here, because this machine has no tool that reads its PDF.
The I2 path is drawn for about 1 mA per um of width on the buses: the n2 bus is 3 um wide, X
leaves the core on a 4 um Metal2 plate, the tail buses t and ts are 1 um wide, and VDD runs on
Metal1 and Metal2 over the well tie. The finger straps of M2 and M2C carry about 0.15 mA each on
0.29 um of Metal1. The L and ret buses are 0.5 um wide and carry at most RL's current, 0.43 mA
at tt.

### The redrawn core's first DRC run

The core redrawn at the sizes of the centred design point failed five rules of the kit's deck
on its first run. The substrate tie between the pair and the cascodes ran 0.4 um past the
pair's ends while the thick oxide stopped 0.52 um past them (TGO.a, 0.27 um of thick oxide
beyond Activ), so the thick oxide now runs 0.7 um past the ends. The tie's contact pads of 0.26
by 0.30 um were under the least Metal1 area (M1.d, 0.09 um2) and are now 0.32 um wide. The
TopMetal1 that rose from the L stack to the capacitor plates passed 0.18 um beside the MIM of a
trim unit and of CN (MIM.e, 0.6 um) and left a notch (TM1.b). It now rises straight into the
trim unit above the stack. The stack that takes the tail node down from the degeneration halves
stood 0.12 um from the X bus on Metal2 (M2.b) and now sits 0.35 um higher.

### Couplings between the buses of the redrawn core

The first extraction of the redrawn core gave 12.9 fF between L and ret, most of it from their
buses, which ran 0.3 um apart, where Magic gives two Metal2 lines about 0.15 fF per um of run.
The buses are now 1 um apart and give, with the interleaved mirror row, 6.4 fF. The n1 and n1r
buses also ran 0.3 um apart and gave 6.6 fF, and n1 to n1r weighs -95 nH/pF (weights bench,
ss_cold, pad at 1.17 V, schematic with estimates). They are now 0.6 um apart and give 3.8 fF. X
first came down the core's left edge to a gate bus of 74 um under the pair. It now comes down
beside the pair to a bus of 43 um, and X to VSS fell from 22.4 to 19.3 fF. L moved from -49.7 to
-48.8 nH at tt (zin bench, core extracted).

### The extraction splits the tail into single fingers

Magic extracts each finger as a device of its own, and netgen merges them for LVS. In the kit's
model, 64 one-finger devices of 10/0.9 um with the junction areas that the extraction gives
carry the same dc current as one device of 640/0.9 um with 64 fingers, but about 7% more gate
capacitance and 9% more gate-drain transcapacitance (scratch .ac deck, tt, gate at 0.32 V, drain
at 0.3 V). The extracted core with its wiring capacitors taken out gives -42.1 nH at tt against
-41.1 nH on the schematic without estimates, but L(20 MHz)/L(100 MHz) of 0.75 against 1.02 and
L(300 MHz)/L(50 MHz) of 1.06 against 0.92 (zin bench). In a scratch copy of the schematic, MT
split into single fingers with those junction areas gives -33.9 nH and L(20 MHz)/L(100 MHz) of
0.57 at tt, and M1 and M1R split alone give -48.2 nH and 1.09. CN is sized to cancel the charge
that MT's gate-drain capacitance puts on VBT below the tail's corner, and on the sign-off netlist
L(20 MHz)/L(100 MHz) reads 0.77, 0.95 and 0.62 at tt, ss_cold and ff_hot. A scratch run with CN
at 7.8 um gives 0.88, 1.04 and 0.74. Not mended in the drawing: CN's side is a constant of the
layout script, left to the retune against the extraction.

## Bias-set core

### Filtering the pad's level out of the pair

A source-coupled pair whose reference gate is low-passed from the pad, or R2 returned to a
node that a slow loop sets, removes the inverter's dc conductance below the filter's corner. A
scratch deck with the reference gate low-passed from the pad gave, at tt, a step settling of
396 ns with a 1 MHz corner (200 ns limit) while L(300)/L(50) was 1.26, and a step settling of
164 ns with a 2.4 MHz corner while L(300)/L(50) was 1.70 (1.3 limit). No corner meets both, so
the reference gate is a quiet dc input, REF, tied at the tile to the rail that holds the pad.

### The tail gate line moved with the pad

With the tail sinks' gate line VBT fed from a 12 um thin-oxide diode at 80 uA, the zin bench
gave L(300)/L(50) of 1.23 to 1.64, because the sinks' gate-drain capacitance carried the tail
node's swing onto VBT and the tail current followed the pad at RF. A scratch run with a 60 pF
capacitor on VBT gave 0.94. CT, a cmim of 85 x 85 um on VBT inside the core, brought the ratio
to 0.87 to 0.88 at the three corners on the schematic. It is drawn as two units of 60 x 60 um,
because one cmim stops at 8 pF.

### Thin-oxide leakage and a thin-oxide device across the supply

The first thin-oxide tail gave 2.3 uA of power-down current at ff_hot against 1 uA, through
the tail sinks from the pair's sources. The VBP sink was also thin oxide with its drain on VBP,
which the power-down cell holds at VDD, so 3.6 V stood across it. An enable switch MEN under the
tail blocks the leakage (0.006 uA at ff_hot), and the VBP sink MNR is now a thick-oxide device
mirrored from the beta multiplier's vn.

### The tail switch changed the tail's ratio

MEN's drop of 16 mV lowered the tail current by 16% at tt, because the thin-oxide tail runs
near its threshold. MENB, a switch at the same current density, now sits under the tail's
reference diode MBT.

### Long bias mirrors slowed the wake-up

Mirrors of 2 and 3 um in the beta multiplier lowered its supply sensitivity but took the wake
bench to 190 to 375 ns, because the start-up kick had to charge their gates. The mirrors are
1 um again and the kick device MSU is 8 um wide. The wake bench gives 49 to 105 ns for the supply
current and 74 to 133 ns for the pad.

### Mismatch came from the beta multiplier

The 20-sample set at ss_cold first spread from -96 to -60 nH. A 2 mV offset in each device's
gate, one device at a time at ss_cold, moved L by -3.6 nH (bias M1), +2.6 (bias M2), -2.9 (M3),
+1.9 (M4), -2.0 (MBT), +1.8 (MT) and less than 0.4 nH for the pair, M2, M2C and MD. M1 and M2 of
the beta multiplier were made four times larger and M3, M4 and M5 got 0.3 V of rppd
degeneration. The set at ss_cold then spread from -74.1 to -58.8 nH on the schematic, and spreads
from -52.8 to -42.7 nH on the extracted core (sign-off run). The bias cell is still the largest
contributor, but the set lies well inside the limit.

### The tail lacked headroom at the pad's low end

With the pad at 1.08 V the tail node sat 0.15 to 0.25 V above VSS, and the thin-oxide tail
went into triode (-93 mV at ss MOS, bcs passives, 85 C). The pad's nominal level is now 1.3 V
(1.17 to 1.43 V), which M2 and M2C still accept at 3.6 V. At 3.0 V with hot corners they do
not (see below).

### The VBP replica left M2 at the edge of saturation

A replica of M2C under an rppd drop from VDD, with a thin-oxide sink, put VBP at 0.07 to
0.13 V at 3.07 V. The sink went into triode and n2 moved with VDD. A thick-oxide sink from vn
and an rppd drop of about 1.1 V now give M2 at least 133 mV of margin at the locked corners'
supplies (headroom sweep). The drop grows with the loop current, as M2's saturation voltage does.

### Supply sensitivity of the whole current

The supply bench gives the largest deviation of the whole supply current from its 3.6 V value
over 3.07 to 3.6 V. With the first bias the tail and I2 followed the beta multiplier, whose
1 um mirrors moved with VDD, and that dependence returned about twice in I2 through
VSG2 = VSG(MD) + I1 RL. Three attempts on that bias are kept for the record.

| attempt | change | supply figure at ff_hot | cost |
|---|---|---|---|
| 1 | beta multiplier mirrors at 2 um, the VBP drop from a pMOS diode | 5.6% (sign-off run) | wake 148 to 168 ns, the ss_cold mismatch set out to -84.7 nH |
| 2 | a cascode on the beta multiplier's M2 and a stacked diode | 2.8 to 3.2% | 31% at ss_cold, where the stack runs out of headroom at 3.0 V |
| 3 | 1 um mirrors with rppd degeneration | 9.1 to 9.6% | none, taken until the bias below |

The bias described under "Supply-independent bias" replaced it and gives 1.01 to 1.05% at tt,
1.08 to 1.17% at ss_cold and 1.20 to 1.51% at ff_hot (supply bench, pad at 1.17, 1.3 and
1.43 V, core extracted, bias schematic). The rest comes mostly from the core. With the bias's
outputs held ideal in a scratch deck (a fixed current into MBT and MENB, VBP at a fixed drop
below VDD) the same runs give 0.82 to 0.86% at tt, 0.81 to 0.89% at ss_cold and 1.01 to 1.32%
at ff_hot. M1 and M1R have their drains on L and the return node, which follow VDD, so their
drain-induced threshold shift lifts the tail node t by about 10 mV from 3.07 to 3.6 V, and the
thin-oxide tail MT, 0.16 V above its saturation voltage, passes 1.3% more current (tt, core
schematic). supply_flat stays pending, and por_100us is met.

## Supply-independent bias

Figures in this section come from the benches named, with the core extracted and the bias
from its schematic, unless a scratch deck is named.

### A kick into vn that the cascodes blocked

The first cascoded loop kept the old start-up, a kick from vp into vn and a sense on vn. The
nMOS cascodes M1C and M2C were off at wake-up, because vcn comes from MBN and vp had barely
moved, so vn rose on the kick alone with no current in M1, the sense stopped the kick, and the
bias took 1.8 us at tt and never settled at ss_cold (wake bench). Sensing vcn instead let the
kick drive vn to 1.5 V while M1C was still off, and the supply current overshot 2.6 times. Fix:
the kick MSU now feeds vp into vcn, a second kick device MSUP pulls vcp to VSS, and MSS senses
vn, which then carries M1's current.

### Degenerated mirrors slowed the wake-up

With wide-swing cascodes, 0.26 V of rppd degeneration on M3, M4, M5 and MBN fits at ss and
-40 C, but the degenerated mirror's transconductance, about 1/R3, slowed the vp node. With M1 at
16/2 um, wake_settle read 222 to 271 ns with the degeneration and 207 to 233 ns without it
(wake bench, three corners, 200 ns limit). The mirrors are 8/2 um without degeneration.

### A stronger pair for matching slowed the wake-up

M1 and M2 at W/L 8 (16/2 and 64/2 um) lifted I Rb from 65 to 107 mV at tt and brought l_sigma
from 5.0 to 3.8% at tt and 4.8% at ss_cold (zin bench, 30 samples). The loop then settled more
slowly, and wake_settle read 197 to 219 ns, against 174 to 190 ns with M1 at 32/1 um. A smaller
start-up sense gave 199 to 211 ns, and doubling the cascode gate branches gave an overshoot and
214 to 261 ns. Not taken, so M1 stays 32/1 um and l_sigma sits at the stretch limit.

### A longer tail filter slowed the wake-up

The filter resistor RF between MBT and VBT sets the bias's noise at the pad. At 1 kohm the bias
gives 2.3 nV/rtHz of the 7.3 nV/rtHz at the open pad (noise bench, tt, scratch copy of the
bench with the device terms). At 2 and 3 kohm it gave 1.9 and 1.7 nV/rtHz, but the wake bench
read 178 to 237 ns and 219 to 320 ns. RF stayed at 1 kohm until the centred core's
neutralisation of the tail gate needed VBT straight from MBT, and it was then removed ("A
resistor in VBT undid the neutralisation").

### The VBP sink has no room at hot corners and 3.0 V

VBP sits at n2 - VSG(M2C), so the core sets its level once M2's VSD is chosen. At ff_hot and at
ss MOS with bcs passives and 85 C, both at 3.0 V, VBP is about 0.4 and 0.23 V, and the
cascoded sink MNR and MNRC needs about 0.55 V. MNRC has -103 and -261 mV of saturation margin
there and MNR 20 mV at the second (make headroom), while M2 and M2C themselves have 22 and
33 mV at 3.0 V and 1.43 V. Not mended in the bias at the time. The centred core keeps VBP at
0.55 V there, and the sink became one 3 um device with no cascode ("The VBP sink and the VBN
follower had no room at the hot corners at 3.0 V").

## First cut

### Sizing with cascode gates that followed the signal

The first sizing runs drove the cascode gates from controlled sources that tracked X and L,
to keep both cascodes saturated while the sizes moved. Those runs gave -44 nH at tt. With
fixed gate voltages the same sizes gave -55 nH, because the tracking sources had bootstrapped
both cascodes at RF. The sizes were then set again with fixed gate voltages, and every later
figure comes from the bias cell itself.

### The inductance follows the L to R time constant

Over a wide sweep of M2, MD and RL, L(100 MHz)/Re(Zin) stayed between 0.22 and 0.33 ns. A
wide M2 raises Cgs2 faster than g2, so the sweep settled on a small M2 (70 um) at high
overdrive with MD and RL sized for I2 near 2.2 I1. The cost is headroom: M2 needs about
1.0 V across it, which sets how VBP must be made.

### VBP left M2 at the edge of saturation

The first bias made VBP from two 7/1 um pMOS diodes at the loop current, VDD - 2.67 V. M2
then sat at the edge of its triode region, and the 10 kohm line let the cascode gate follow
the signal: zin gave -91 nH at tt, falling from -100 to -86 nH between 50 and 150 MHz. VBP became
a stack of two pMOS replicas at M2's current density, fed by four times the loop
current, and M2C sits in its own well. zin then gave -55.0 nH at tt, within 2.3% from 50
to 150 MHz.

### VBN left M1 near triode at ff_hot

With VBN at 2.07 V at ff_hot, n1 sat 0.8 V above VSS and M1's drain-source voltage equalled
its overdrive. The diodes of the VBN stack were narrowed to 2 um, which raises VBN to 2.43 V
at tt and n1 to 1.03 V.

### Supply sensitivity of the whole current

The supply bench gave a change of 5.4% from 3.07 to 3.6 V at ff_hot, so por_100us read
9.17 us there against 2 us. At that corner I2 rose 6% and I1 3%. I1 moves through the
output conductance of M1 as n1 follows VBN and the L node, and through the loop: the extra I2
raises X by about 12 mV across Rs and the port, which raises I1 again (loop gain about 0.36).
I2 also moves because VBP tracks VDD only with a slope of 0.57 while the VBP sink is near
triode.

| attempt | change | supply change at ff_hot | L at tt |
|---|---|---|---|
| 1 | M1 at L = 0.6 um | 3.4% | -64 nH |
| 2 | M2 at 90 and 110 um, MD and the replica scaled | 4.8% and 4.5% | -51 nH |
| 3 | attempt 2 at 90 um with M1 at L = 0.55 um | 3.2% | -58 nH |

None reaches 2%, and each costs inductance. A scratch run with VBN held by an ideal source
and VBP tied to VDD by one still gave 3.5%, so better bias lines alone cannot meet the row.
The core's own loop gain at dc and the output conductance of M1 must fall too. The widened
cascode below brought the change to 4.5% and por_100us to 8.27 us. Raising VBP by widening
the lower diode of its stack (MP2 at 4.2 and 5.5 um) keeps the VBP sink further from triode
and gives 4.1% and 3.7%, but the fast and hot crossing then moves from -87.9 to -91.9 and
-97.9 nH, so MP2 stays at 3.2 um and the row stays pending. With the pad held by an ideal
source instead of the 50-ohm port the change is 3.1%, so about a third of it comes through
the dc loop across Rs and the port.

### Fast and hot at the low supply

At ff_hot with VDD at 3.0 V and the pad at 1.32 V, zin gave -120.6 nH. The high pad level
raises I1 and I2 while the low supply leaves VBP at VSS, so n2 sits one Vsg of M2C above
VSS and M2 falls out of saturation. A wider M2 (110 um, MD and the replica scaled) made it
worse (-132 nH) and brought Re(Zin) to -152 ohm. Widening M2C from 60 to 100 um lowers that
Vsg and gives -87.9 nH, and the cmim went from 3 x 3 to 2 x 2 um to keep the pad-level rows
inside the limit at ss_cold (-74.5 nH at 1.08 V). The case was kept as the row
l_100m_hot_low_supply, which the bias-set core meets.

### An operating point that finds a dead bias

Without a nodeset the operating point of a bench can settle on the bias loop's zero-current
state, and a bench that takes its final value from that point passes a dead bias. Every bench
now sets v(xdut.xbias.vn) and v(xdut.xbias.vp) to their running levels as a nodeset. The
fault dead_startup, which ties the start-up device's gate to VSS, fails the wake row at
every corner.

### Slow first start-up of the bias

The first start-up pull-up was two 20 um devices in series, gated by ENB_H. The ENB_H edge
pushed the sense node to -0.47 V and the long channel recharged slowly, so the bias took 57
to 75 ns to start. One 0.3/24 um device brings it to 46 ns or less at every corner.

### Bench mistakes

A vector made in the operating point's plot is not visible in the transient plot, so the
benches name it as op1.NAME. A `.save` list also limits what the operating point keeps, so the
wake bench takes the supply level from a `.csparam`. A measure at the very end of a .dc sweep
found nothing, so the supply sweep runs from 2.9 to 3.7 V.

## Drawing the bias, the input network and the power-down cell

### The drawn bias wakes slower

The first floorplan of the bias gave a wake of 118 ns at tt on signoff's own extraction,
against 91 ns on the schematic with no wire loads, because long risers loaded vp, vn, vcp and
vcn. The beta multiplier's rows now sit next to the pMOS mirrors and each power-down switch next
to its net, which gives 110 ns. The kit's default gate model on the same extraction gives about
133 ns, and the whole circuit's wake row reads 125.5 ns at tt (wake bench, tt, all four leaves
extracted). The row's limit is 250 ns, so the rest was left.

### Grid and rule slips in the leaves

Finger heights such as 67/17 um and half-sums of coordinates fell off the 5 nm grid, so every
drawn box in the bias is snapped to it. Via arrays of more than three rows and columns need
0.29 um between vias one way, so the input network's straps use a 0.48 um column pitch. The
power-down cell's first well tie sat 0.60 um inside the well where thick oxide needs 0.62 um,
and its gate pads were under Metal1's minimum area.

### The top's first VBT drop missed the core's strip

The first top joined the bias's VBT to the core with a Metal5 drop that stopped at the core's top
edge, but the core's VBT strip on Metal5 ends at y = 28 um, so LVS found VBT in two pieces (the
bias and power-down cell on one, the core's decoupling and tail gate on the other). The drop now
runs down to y = 27 um. The same first cut landed VBP on the core's Metal1 pad with a 0.29 um
Metal2 square, under Metal2's minimum area, and the landing is now 0.6 um long.

### The start-up rows lost their probes

The startup bench read the currents of the kick devices MSU and MSUP by their schematic names.
Once the bias was extracted, its devices were renumbered and the bench gave no value, so both
kick rows were pending. The startup bench is now a command (odenic/startup_bench.py) that finds
the kick devices as the MOS under the start-up node sx, and M1 as the nMOS under vn between VSS
and the source of M1C, in whichever netlist signoff gives, and probes them by the names it finds.
At tt it reads 6.2e-8 % on the extracted bias and on its schematic alike (signoff sim, startup
bench). The dead_startup fault also changed only the bias schematic, so signoff refused the
extraction as a different circuit. The fault now makes the same change in layout/odenic_bias.py
and rebuilds the layout and extraction.

### Two fault builds lost the PCell library's file

In one CI run the load_length fault's build failed with no such file /tmp/bondpad_code_pre.py.
The kit's PCell library writes that one file in the temporary folder when KLayout starts and
deletes it once read, and signoff builds its faults side by side, so two KLayout runs that start
together can delete it under each other. The Makefile now gives each KLayout run a TMPDIR of its
own under build/tmp.

### A node of the beta multiplier floated in power-down

In power-down vn and vcn sit at VSS, so the beta multiplier's M2 and its cascode M2C are both off,
and the node between them (m2_drain) was held by nothing but leakage. The wake bench takes EN low
for 20 us, in which that node moves little at -40 C, so it woke the cell from a state close to
the active one. After a long power-down the node reaches the level that leakage sets, 1.34 V
against -0.06 V after 20 us off, and from there the loop and VBT came up late. A bench that wakes
the cell from the power-down operating point (wake_long_off) read 206.0, 208.0 and 206.6 ns at
ss_cold with the rail at 1.17, 1.3 and 1.43 V against 200 ns, and 193.2 to 194.4 ns at 3.6 V
(four leaves extracted). Setting only m2_drain to its short-off level in the same start gave
about 152 ns, and setting the tail node group, the VGS stack's middle node, M1's cascode node or
VBT's switch node instead gave 207.6 to 208.0 ns, so m2_drain alone was the cause.

The same start showed two traps in the simulation. At -40 C the off devices leak less than the
1 pA that the default gmin of 1e-12 S draws at 1 V, so with the default the operating point put
m2_drain at 0.31 V, near its short-off level, and the bench passed at 151 ns. With gmin at
1e-15 S and the default 100 Newton iterations the operating point reached a different level of
the floating node at each rail, and once the bias was mended it failed to converge at some
points. The bench now runs with gmin at 1e-15 S and 5000 iterations, which converges at every
corner and rail and gives the same active operating point as the default options.

Fix: every node of the bias that power-down leaves between two off devices is held, not only
m2_drain. The drains of M4, M3, M5, MVPO, MVU, MVPM and MVPR go to VDD through 1/0.45 um hv pMOS
gated by EN_H, and the drains of M1 and M2, the source of MBT and the drain of MVD1 to VSS through
1/0.45 um hv nMOS gated by ENB_H. The long-off wake then settles in 131.8 to 144.0 ns over the
three corners and rails and in 125.1 to 127.8 ns at ss_cold and 3.6 V, and the figures of the
active cell did not move (zin at the three corners, -43.11, -44.29 and -46.67 nH, and the bound,
the passive corners crossed and the REF offset points of signoff/pending as before). The core's
tail node group and its cascode nodes are still held by leakage alone in power-down.

### Operating points at ss and -40 C

With the hold switches added, some operating points at ss and -40 C stopped converging. The supply bench's dc sweep from 2.9 V failed at its first
point at ss_cold with the rail at 1.17 and 1.3 V (gmin and source stepping failed), while the same
circuit converges from 3.7 V and from an operating point without the nodeset, at 3.285 mA in both.
The sweep now runs down from 3.7 V, and supply_flat reads 0.63 to 0.75% at the three corners and
rail levels as before (supply bench, four leaves extracted). `make range` then lost two of its 105
points (ss, typical passives, -40 C, 3.0 V, the rail at 1.3 and 1.43 V) in the zin bench. A reltol
of 1e-4, or leaving out the op before the ac analysis, left failures at other points at ss and
-40 C, so neither was kept. The extractions hold pieces of metal that only capacitors join to
the circuit (seven nets in the bias and seven in the core), and with 1 Tohm from every node to
ground (rshunt) the zin bench converges directly at every point of `make range`.
