# odenic

odenic is a negative-inductance IP for IHP SG13G2. It presents about -43 nH in series with
about -232 ohm at one dc-coupled pad from 20 to 300 MHz (zin bench, tt, four leaves extracted). One
cell sits under each patch of a reconfigurable artificial magnetic conductor, where it cancels
the grid's inductance and widens the tile's bandwidth. The tile is duty-cycled with the radio,
so the cell powers down to nanoamperes and wakes in about 130 ns without ringing (wake bench,
three corners, four leaves extracted).

The circuit is a CMOS Linvill negative-impedance inverter with R1 = 0, after Kshatri et al.,
"A DC-Coupled Negative Inductance Circuit with Integrated Bias" (IEEE SoutheastCon 2013,
section II). Its input impedance is Zin = -K (jwC + 1/RL) with K = (1 + g1 R2)/(g1 g2), plus
the terms that the capacitance at the input node, the tail node, the pad and the loop's excess
phase add.

```
 EN ──► odenic_pd ──► EN_H, ENB_H (VDD level) ─────────┬──────────────┬──────────┐
                 └──► holds VBT, VBN, VBP in power-down▼              ▼          ▼
                     odenic_bias (beta multiplier, rppd Rb, start-up) ─► VBT, VBN, VBP ┐
                                                       │                               ▼
 PAD ──► odenic_inbias (Rs, pad wiring) ──► X ─────────┴─────► odenic_core (pair M1 M1R,
 REF ──► odenic_inbias (rail filter) ──► REFF ────────────────►  tail MT, M2 R2 RL C)
```

## Use

A fresh machine needs the kit under `$PDK_ROOT`, ngspice, xschem, KLayout, Magic, netgen and
`signoff` on the path. The first command sets up the Python packages and runs the main job, the
zin bench at tt on the extracted core, which writes `zin.s1p` and prints the inductance and
resistance. The second runs the tests.

    python3 -m pip install -r requirements.txt && make zin
    make test

`.ci/run` installs what it uses, builds the netlists, the core's GDS and its extraction, runs
`make rules` and `make test`, and then `signoff run` on every configuration in `signoff/`.

| target | what it does |
|---|---|
| `make netlists` | netlists the xschem leaf cells into build/netlist |
| `make layout` | the core's GDS into build/gds, from layout/odenic_core.py |
| `make extracted` | signoff's extraction of the core, and from it the sign-off netlist with the kit's default gate model |
| `make zin` | the zin bench at tt through `signoff sim` |
| `make rules` | LU.b and the wide-line spacing rules on every drawn cell, by layout/rules.py |
| `make test` | the tests of the S11-to-Zin measurement, the environment, the model and its bench, the rule script, the sweep tables and the plots' readers |
| `make table` | the README's results block from the last sign-off run, by doc/results_table.py |
| `make range` | zin over tt, ss and ff with typical passives at -40, 27 and 85 C, 3.0, 3.3 and 3.6 V and three pad levels, and at the eight crossings |
| `make mismatch_worst` | 20 mismatch samples of zin at the point of `make range` with the largest magnitude of L |
| `make bound` | zin at the three corners on signoff's own extraction, pre_layout=0 |
| `make crossings` | zin, wake and por_1us at the eight crossings of passive and transistor corners |
| `make headroom` | the saturation margin of every device that must be saturated, over the worst-case set |
| `make supply` | the whole supply current from 3.0 to 3.6 V at ff_hot (.dc) |
| `make weights` | the inductance added per picofarad at each core node, at every corner |
| `make budget` | the extracted capacitance of each core net beside its wiring budget |
| `make drive` | the step bench at the three corners with the port's source resistance from 50 ohm to 2 kohm |
| `make levels` | zin at the three corners over seven pad levels and three supplies, for doc/levels.png |
| `make plots` | doc/zin.png and doc/wake.png from the last sign-off, doc/levels.png from `make levels`, doc/odenic_core.png and doc/odenic.png |

## Results

Every figure below comes from `signoff run` of every configuration in `signoff/`, in one CI run on a clean clone,
at the three locked corners: tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C) and ff_hot (3.6 V, 85 C),
with the pad and REF at 1.3 V. Each of the four leaves is simulated from its extracted layout
(Magic, capacitance only, with the kit's default gate model), and signoff/odenic_top.toml holds L
on the extraction of the whole drawn circuit, the wires between the leaves included. Mismatch rows use
fixed seeds. Only a last line of SIGNOFF PASS is signed off, and `signoff/pending` lists what
is not met or not built yet.

<!-- The block below is written by doc/results_table.py (make table) from the last sign-off run. Edit the generator, not the block. -->
| row | bench | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| inductance at 100 MHz, typical corner | zin | -75 to -25 nH | -43.1 |  |  | met, core and bias and inbias and pd extracted |
| inductance at 100 MHz | zin | -75 to -25 nH | -43.1 | -44.3 | -46.7 | met, core and bias and inbias and pd extracted |
| L(300 MHz)/L(50 MHz) | zin | 0.7 to 1.3 | 0.964 | 0.867 | 1.050 | met, core and bias and inbias and pd extracted |
| Re(Zin) at 100 MHz | zin | -450 to -150 ohm | -232.1 | -204.7 | -266.7 | met, core and bias and inbias and pd extracted |
| inductance, 20 mismatch samples | zin | -75 to -25 nH | -45.5 to -40.9 | -46.9 to -41.8 | -49.1 to -44.5 | met, core and bias and inbias and pd extracted |
| step settling to 1% | step | at most 200 ns | 1.96 | 2.00 | 1.93 | met, core and bias and inbias and pd extracted |
| oscillation after the step | step | at most 0.2 mV | < 1e-6 | < 1e-6 | < 1e-6 | met, core and bias and inbias and pd extracted |
| pad settling after wake-up | wake | at most 200 ns | 137.6 | 143.9 | 132.2 | met, core and bias and inbias and pd extracted |
| oscillation after wake-up | wake | at most 0.2 mV | < 1e-6 | < 1e-6 | < 1e-6 | met, core and bias and inbias and pd extracted |
| supply current within 2% after EN | wake | at most 250 ns | 121.6 | 129.9 | 116.2 | met, core and bias and inbias and pd extracted |
| power-on, 1 us ramp | por_1us | at most 2 us | 0.10 | 0.01 | 0.17 | met, core and bias and inbias and pd extracted |
| power-on, 100 us ramp | por_100us | at most 2 us | 0.00 | 0.00 | 0.00 | met, core and bias and inbias and pd extracted |
| active power at 3.3 V, 27 C | wake | at most 15 mW | 11.89 |  |  | met, core and bias and inbias and pd extracted |
| power-down current at ff_hot | wake | at most 1 uA |  |  | 0.010 | met, core and bias and inbias and pd extracted |
| model against transistors, L at 100 MHz | model | at most 15% | 5.8 | 5.1 | 6.0 | met, core and bias and inbias and pd extracted |
| noise at 100 MHz | noise | at most 5 nV/rtHz | 10.20 |  |  | missed, stretch, core and bias and inbias and pd extracted |
| mismatch sigma of L over its mean | zin | at most 5% | 2.9 |  |  | met, stretch, core and bias and inbias and pd extracted |
| inductance at 100 MHz of each patch, typical corner (odenic_array) | array | -75 to -25 nH |  |  |  | not built, pending |
| inductance at 100 MHz of each patch (odenic_array) | array | -75 to -25 nH |  |  |  | not built, pending |
| Re(Zin) at 100 MHz of each patch (odenic_array) | array | -450 to -150 ohm |  |  |  | not built, pending |
| pad settling after the four patches wake (odenic_array) | array_wake | at most 200 ns |  |  |  | not built, pending |
| oscillation after the four patches wake (odenic_array) | array_wake | at most 0.2 mV |  |  |  | not built, pending |
| register against its model, mismatches (odenic_array) | register | at most 0 |  |  |  | not built, pending |
| register outputs unknown after reset (odenic_array) | register | at most 0 |  |  |  | not built, pending |
| violations of the register's routed block (odenic_array) | flow | at most 0 |  |  |  | not built, pending |
| setup slack of the register, slow corner (odenic_array) | flow | at least 0 ns |  |  |  | not built, pending |
| hold slack of the register, slow corner (odenic_array) | flow | at least 0 ns |  |  |  | not built, pending |
| setup slack of the register, fast corner (odenic_array) | flow | at least 0 ns |  |  |  | not built, pending |
| hold slack of the register, fast corner (odenic_array) | flow | at least 0 ns |  |  |  | not built, pending |
| supply current within 2% after EN on the bias alone (odenic_bias) | wake | at most 250 ns | 121.6 | 129.9 | 116.2 | met, bias extracted |
| inductance at 100 MHz on the core alone (odenic_core) | zin | -75 to -25 nH | -43.1 | -44.3 | -46.7 | met, core extracted |
| Re at 100 MHz on the input network alone (odenic_inbias) | zin | -450 to -150 ohm | -232.1 | -204.7 | -266.7 | met, inbias extracted |
| power-down current at ff_hot on the power-down cell alone (odenic_pd) | wake | at most 1 uA |  |  | 0.010 | met, pd extracted |
| inductance at 100 MHz on the whole drawn circuit (odenic_top) | zin | -75 to -25 nH | -43.1 | -44.3 | -46.7 | met, odenic extracted |

The project adds rows of its own in the same run. Each shows its worst figure over the corners
and the settings it runs at, the one with the least margin to its limit.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| L with the pad and REF at 1.17 V and 1.43 V | -75 to -25 nH | -41.9 | tt, pad 1.17 V | met, core and bias and inbias and pd extracted |
| Re with the pad and REF at 1.17 V and 1.43 V | -450 to -150 ohm | -195.5 | ss_cold, pad 1.43 V | met, core and bias and inbias and pd extracted |
| step settling with the pad and REF at 1.17 V and 1.43 V | at most 200 ns | 3.31 | ss_cold, pad 1.43 V | met, core and bias and inbias and pd extracted |
| pad settling after wake-up with the pad and REF at 1.17 V and 1.43 V | at most 200 ns | 145.4 | ss_cold, pad 1.43 V | met, core and bias and inbias and pd extracted |
| supply current within 2% after EN with the pad and REF at 1.17 V and 1.43 V | at most 250 ns | 129.4 | ss_cold, pad 1.43 V | met, core and bias and inbias and pd extracted |
| pad settling after wake-up from a long power-down, pad 1.17 to 1.43 V | at most 200 ns | 144.0 | ss_cold, pad 1.43 V | met, core and bias and inbias and pd extracted |
| oscillation after wake-up from a long power-down | at most 0.2 mV | < 1e-6 | ss_cold, pad 1.17 V | met, core and bias and inbias and pd extracted |
| supply current within 2% after EN from a long power-down | at most 250 ns | 130.0 | ss_cold, pad 1.43 V | met, core and bias and inbias and pd extracted |
| pad settling after wake-up from a long power-down, slow and cold at 3.6 V | at most 200 ns | 127.8 | ss_cold, VDD 3.6 V, pad 1.43 V | met, core and bias and inbias and pd extracted |
| L, slow and cold at 3.6 V, pad 1.17 to 1.43 V | -75 to -25 nH | -42.0 | ss_cold, VDD 3.6 V, pad 1.43 V | met, core and bias and inbias and pd extracted |
| L, fast and hot at 3.0 V, pad 1.17 to 1.43 V | -75 to -25 nH | -53.4 | ff_hot, VDD 3.0 V, pad 1.43 V | met, core and bias and inbias and pd extracted |
| power at 3.3 V, 27 C, pad at 1.17 V and 1.43 V | at most 15 mW | 12.37 | tt, pad 1.43 V | met, core and bias and inbias and pd extracted |
| supply current, largest deviation over 3.07 to 3.6 V | at most 1% | 0.75 | ss_cold, pad 1.43 V | met, core and bias and inbias and pd extracted |
| L(20 MHz)/L(100 MHz) | 0.7 to 1.3 | 1.237 | ss_cold | met, core and bias and inbias and pd extracted |
| L with REF 20 mV off the pad | -75 to -25 nH | -28.9 | tt, REF -20 mV | met, core and bias and inbias and pd extracted |
| Re with REF 20 mV off the pad | -450 to -150 ohm | -192.6 | ss_cold, REF -20 mV | met, core and bias and inbias and pd extracted |
| kick current over the reference current, bias running | at most 1% | 8.7e-06 | ff_hot | met, core and bias and inbias and pd extracted |
| kick current over the reference current at 3.6 V and -40 C | at most 1% | 1.1e-10 | tt, temperature -40 C, VDD 3.6 V | met, core and bias and inbias and pd extracted |
| L near the range's largest, wcs passives at 85 C, 3.0 V, pad 1.43 V | -75 to -25 nH | -65.9 | ss_cold, temperature 85 C, VDD 3.0 V, pad 1.43 V | met, core and bias and inbias and pd extracted |
| Re near the range's smallest, ff MOS at -40 C, 3.6 V, pad 1.43 V | -450 to -150 ohm | -160.7 | ff_hot, temperature -40 C, VDD 3.6 V, pad 1.43 V | met, core and bias and inbias and pd extracted |
<!-- End of the block written by doc/results_table.py. -->

Two circuit faults are planted in copies of the project by `signoff run`. In dead_startup the
bias's start-up device never turns on, and the wake row fails at every corner. In load_length
the load resistor RL is entered 9.3 um long instead of 3.1 um, in the schematic and in the
layout alike, so LVS passes and the slip reaches the extracted netlist, where the re_100m row
fails. The drawn core's own configuration, `signoff run signoff/odenic_core.toml`, runs the
kit's DRC deck, LVS and L on the core alone, and its layout fault mirror_pattern, one MD unit
drawn as M2, is caught by LVS.

![Im(Zin)/w and Re(Zin) against frequency, zin bench, three corners, four leaves extracted, with the model bench of the same run dashed](doc/zin.png)

At the 105 points of `make range` every figure stays inside its window. `make range`
runs the zin bench (four leaves extracted) at 81 points with typical passives and at 24 points of
the eight passive crossings, and none lies outside. The worst points are L -63.5 nH at ff MOS, wcs
passives, 85 C, 3.0 V and the pad at 1.43 V, L(300)/L(50) 1.256 at ss MOS, bcs passives, 85 C,
3.6 V, 1.17 V, and Re(Zin) -165.8 ohm at ff MOS, typical passives, -40 C, 3.6 V, 1.43 V. Twenty
mismatch samples at the first of them span -66.7 to -60.4 nH (`make mismatch_worst`). Every device that must stay
saturated keeps 106.7 mV or more over the worst-case set (`make headroom`, schematic). The tables
are in doc/results.md, and the points that lie outside the locked corners' reach, the passive
corners crossed, REF offset at the range's ends and the pre_layout=0 bound, stand in
`signoff/pending`.

`make levels` runs the zin bench (four leaves extracted) at each locked corner with the pad and
REF at seven levels from 1.17 to 1.43 V and the supply at 3.0, 3.3 and 3.6 V. L at 100 MHz stays
between -53.4 and -41.1 nH and Re(Zin) between -276.8 and -193.3 ohm over those 63 points.

![L at 100 MHz against the pad's dc level at three supplies, zin bench, four leaves extracted, make levels](doc/levels.png)

At wake-up the pad moves from 1.18 V, the level that the port and the reference load set in
power-down, to its active level of 1.26 to 1.27 V with the rail at 1.3 V, a step of 68 to 93 mV
over the rail's tolerance (operating points with EN low and high at the three corners, core
extracted), and the supply current rises from nanoamperes to its active value.

![The pad and the supply current at wake-up, wake bench, three corners, four leaves extracted](doc/wake.png)

## Design

The pad's dc level reaches the core only as common mode. The input device is a source-coupled
pair of sg13_hv_nmos devices of 180/0.45 um: M1 on the input node X and M1R on REFF, a filtered
copy of the tile's pad rail REF. Their cascodes M1C and M1RC, gated from VBN one VSG above REFF,
keep the pair's drains from following VDD. The two halves share one thin-oxide tail MT through
the halves of R2, so the tail and not the pad sets their currents, 0.43 and 0.52 mA of the
tail's 0.95 mA at tt (operating point of the schematic netlists in the reference environment). The cmim CLEAD holds the tail node t at RF, so the pair's drive leads and
cancels most of the loop's lag and of the X and return terms. A dc-coupled negative resistance
keeps its dc conductance, so a filter or slow loop that removed the pad's level would also
remove that conductance.

M1's drain drives the load node L. M1R's drain returns to ret, the node that RL and the diode MD
share, so MD carries the whole tail current and ret stays quiet. The output device M2 is an
sg13_hv_pmos of 160/0.45 um from VDD whose drain feeds X through the cascode M2C. Its current,
1.8 mA at tt (the same operating point), follows the tail through VSG2 = VSG(MD) + I1 RL. The load of the inverter is M2's
gate, four cmim units of C from L to VSS and RL, an rppd of 218 ohm at tt (model bench, core extracted). The cmim CN from L to VBT
cancels the charge that MT's Cgd puts on VBT below VBT's corner, so L holds down to 20 MHz.
R2, RL and the bias resistor Rb are all rppd.

The bias is a constant-gm beta multiplier with an rppd Rb and wide-swing cascodes on thick
oxide, whose gate lines come from branches of their own, so the currents that leave it do not
follow VDD. A start-up branch kicks the loop and its cascode gates, and its kick devices carry
no current once the loop runs (startup bench, on the extracted bias). VBT is a thin-oxide diode at the tail's length,
fed by three loop units and by a branch that puts one VGS of a thick-oxide nMOS across an rppd,
so that the tail's temperature coefficient lies between the two. It is decoupled by 10.8 pF of
cmim in the core, so that the tail does not follow the pad at RF. VBP is a replica of M2C under
an rppd drop from VDD, sunk by a mirror of the VGS branch, so n2 sits a fixed drop below VDD.
VBN is a pMOS follower of REFF. M2C sits in the VDD well and no core device has a well of its own.

In power-down the tail switch MEN opens the pair's current path, L, ret and n2 go to VDD, VBT
goes to VSS, VBN to VSS and VBP to VDD, and every gate of the bias goes to its off rail. Every
node of the bias that lies between two devices that are then off, such as the drain of the beta
multiplier's M2 under its cascode, is held at VDD or VSS by a 1/0.45 um switch, so the bias wakes
from the same state after any off time. The wake bench takes EN low for 20 us, and the
wake_long_off bench wakes the cell from its power-down operating point, the state that a long
power-down leaves.

## Layout

![The whole circuit, odenic, 50,431 um2 (KLayout view of build/gds/odenic.gds)](doc/odenic.png)

Each leaf is drawn by one KLayout script in layout/, and `layout/odenic.py` places the four
leaves and draws the wires between them. The core sits at the lower right and the bias above it,
with a 3 um channel where the bias's VDD rail joins the core's VDD bus and VBP, VBN, EN_H and VBT
drop into the core. The input network sits at the left of the core, so that X crosses 13 um of
Metal2 from Rs to the core's X plate, and the power-down cell sits above it, at the left of the
bias. REFF and a VSS spine on Metal4 and Metal5 run up the channel between the left column and
the core and bias. Every port of odenic is on the left edge.

| cell | script | size (um) | area (um2) |
|---|---|---|---|
| odenic_core | layout/odenic_core.py | 128.6 x 116.9 | 15,032 |
| odenic_bias | layout/odenic_bias.py | 127.0 x 170.5 | 21,647 |
| odenic_inbias | layout/odenic_inbias.py | 35.7 x 60.7 | 2,167 |
| odenic_pd | layout/odenic_pd.py | 28.2 x 13.6 | 384 |
| odenic | layout/odenic.py | 173.7 x 290.4 | 50,431 |

In the bias the beta multiplier's M1 and M2 are 16/1 um units of four fingers in common centroid
(DBBABBBBABBD) with their cascodes as units above them, the vp mirrors M3, M4, M5, MVU, MBN and
MNF share one row of 2 um fingers with a dummy at each end, Rb lies between two dummies on VSS,
and the start-up devices sit at the far right of their rows. In the input network Rs is upright
with PAD's and X's straps the full 24 um of its width, and CREF shields RREF and REFF.

![The drawn core, odenic_core, 15,032 um2 (KLayout view of build/gds/odenic_core.gds)](doc/odenic_core.png)

The core is drawn by `layout/odenic_core.py`, one KLayout script that places the kit's PCells one
at a time and draws its own straps, buses and ties. The pMOS row (M2C, the interleaved M2 and MD,
and the pull-ups) sits in one VDD well at the top. Below it the cascodes stand in a row over the
input pair, with the buses of both between the rows. The degeneration halves lie upright at the
pair's left, under the lead capacitor CLEAD, which also covers the left end of the tail. The load
resistor, the trim units and CN lie at the right of the pMOS row. The tail MT and the enable
switch MEN share a row under the pair, and the two VBT decoupling units CT fill the lower half.
RL's length and the sides of CLEAD, CN and the trim units are constants at the top of the script,
for a retune against the extraction.

| device | drawn as | matching |
|---|---|---|
| M1, M1R | eight units of six 7.5 um fingers, with a dummy unit at each end | common centroid, ABBABAAB in one row |
| M1C, M1RC | eight units of two 7.5 um fingers, each above its pair unit | the pair's pattern |
| M2, MD | one diffusion of 56 fingers of 5 um, in pairs | interleaved and symmetric, ABABABAABABABAABABABAABABABA, so that I2/I1 holds |
| M2C | one diffusion of 36 fingers of 5 um beside M2, in the same well | |
| MT, MEN | one diffusion each, 64 fingers of 10 um and 48 fingers of 10 um | |
| R2A, R2B | rppd of 16/0.5 um side by side, turned upright | one dummy at each end, tied to VSS |
| RL | rppd of 4/3.1 um | one dummy at each end, tied to VSS |
| C | four cap_cmim units of 3.5 um beside L | unit cells for a later trim |
| CN | one cap_cmim of 9.5 um beside C, its top plate joined to theirs on L | |
| CLEAD | one cap_cmim of 32 um over the tail's left end | |
| CT | two cap_cmim units of 60 um | one cmim stops at 8 pF |

X leaves M2C on a 4 um Metal2 plate at the left and reaches the pair's gate bus through a riser
beside the pair. L runs on one Metal2 bus between the cascodes and the pMOS row, 1 um from the
return node's bus, and reaches the capacitor plates through a stack at its right end. Outside the
devices no X or L wire runs beside n2. The I2 path and the tail are drawn for about 1 mA per um
of width. Every pMOS sits in the VDD well, so the core has no well of its own.

| check | result |
|---|---|
| area | 15,032 um2 |
| the kit's KLayout DRC deck (`signoff run signoff/odenic_core.toml`) | no error |
| LVS (Magic and netgen, through signoff) | match |
| LU.b, N+ outside a well within 20 um of a substrate tie (`make rules`) | worst 13.0 um |
| wide-line spacing on Metal1 to Metal5 and TopMetal2 (`make rules`) | no violation, smallest 0.250 um beside a wide Metal2 line (0.24 um limit) |
| extracted wiring against its budget (`make budget`) | -8.40 nH against -5.87 nH, doc/results.md |

## Ports

| port | direction | description |
|---|---|---|
| PAD | inout | dc-coupled RF pad, held by the tile through a bias tee from its pad rail at 1.3 V (1.17 to 1.43 V) |
| REF | input | the tile's pad rail, the same node that feeds the bias tee; a gate load only |
| EN | input | high for active, from 1.2 V logic or from VDD (VIH 1.0 V, VIL 0.3 V) |
| VDD | supply | 3.0 to 3.6 V |
| VSS | supply | ground |

The rail must rise with VDD and reach its level before VDD reaches 3.0 V, and the pad must not be
driven while VDD is off, because M2's drain diode then feeds the supply from the pad. The
power-on benches drive the port and REF this way. REF and the pad's dc level may differ by the
bias tee's drop, and a 20 mV difference keeps L and Re in their windows at the locked corners
(own rows), while L(300 MHz)/L(50 MHz) fails its window at ff_hot with REF 20 mV below the rail.

## Drive condition for stability

The negative resistance sits across the pad's own capacitance, so the pad is stable only while
the impedance that drives it stays below |Re Zin| at every frequency, dc included. The reference
environment (50 ohm in parallel with the 504-ohm load, 45 ohm) meets this, and the step bench
shows the pad settling in about 2 to 3 ns there (three corners and the rail's ends, four leaves extracted). The 504-ohm load alone does not. `make drive`
sweeps the port's source resistance from 50 ohm to 2 kohm on the step bench at the three locked
corners, and the datasheet gives the largest source at which the pad keeps its operating point.

## Model

`odenic/model.py` gives Zin = -K (jwC + 1/RL) with K = (1 + g1 R2)/(g1 g2), solved on the
nodes X, L, the return node and the pair's tail node t, with the terms that the transistors add.
The pair is held as its two halves. The input half M1 drives L with G1 from its gate and n G1
from its source, where n is its body factor, and the reference half M1R with G1R from its source.
While t is still, the halves act in series and the pair drives L with g1' = g1/(1 + g1 R2). CLEAD
holds t at RF, so the drive rises towards G1 and the reference half's share of the signal that
reaches the return node falls. Three gate lines follow the nodes they sit on below their corners
and set L at the band's low end. REFF follows t through M1R's Cgs against the REF filter, VBT
follows t through MT's Cgd and L through CN against CT and MBT, and VBP follows n2 through M2C's
Cgs. Each line is held by its own conductance and capacitance, so the model follows the circuit
from 20 to 300 MHz. It also estimates the open pad's noise from M1, M2 and the resistors.

The model bench (`python3 -m odenic.model_bench`, bench model of signoff/odenic.toml) takes the
parameters from block simulations of the core in place at each corner, with the bias cells
running and the pad held at its dc level. X, L, the return node, t, REFF, VBT and VBP are each
driven in turn with their neighbours held. It prints each parameter, each term of L at 100 MHz
and at 20 MHz, the model's L and the whole circuit's L. The terms are added in the order below,
so that each is the change of L when its parameters join those above it, and they sum to the
model's L. The table comes from the model bench at the three locked corners with the four leaves
extracted, in the CI run of the results table above.

| term | first-order equation | parameters | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| inverter | -K C | C at L, all cmim at L included | -36.9 | -35.7 | -38.4 |
| return | -K C Z_R/RL with the reference half's dc share | MD, the tail's conductance, the halves | -53.4 | -46.0 | -63.3 |
| bridge | -(K + R_X^2 (1 + g1' RL + g2 RL)) C_f | C_f from X to L | -0.1 | -0.1 | -0.1 |
| node_x | -R_X^2 C_X | C_X | -21.0 | -16.7 | -27.8 |
| loop_phase | -R_X/wp | the pair's drains and n2 as one pole | -41.1 | -36.0 | -48.1 |
| tail | +R_X C_t n G1/(G_R (n G1 + G_R)) | C_t at the tail node | +110.4 | +90.0 | +134.2 |
| reference_gate | takes back part of the tail's lead | M1R's Cgs, REFF's conductance and capacitance | -0.8 | +0.0 | -2.7 |
| tail_gate | adds to the tail's lead, less CN's charge | MT's gm and Cgd, CN, VBT's conductance and capacitance | -0.6 | -0.6 | -0.3 |
| cascode_gate | lengthens the loop's lag below VBP's corner | VBP's time constant | -0.4 | -0.3 | -0.9 |
| pad | -(R_X - Rs)^2 C_P, and Rs in series | C_P, Rs | -1.6 | -1.3 | -2.1 |
| L at 100 MHz, model and whole circuit (nH) | | | -45.6, -43.1 | -46.6, -44.3 | -49.5, -46.7 |
| error at 100 MHz, the model row (15% at most) | | | 5.8% | 5.1% | 6.0% |
| L at 20 MHz, model and whole circuit (nH) | | | -47.4, -44.4 | -57.6, -54.8 | -39.8, -36.4 |
| error at 20 MHz | | | 6.8% | 5.1% | 9.1% |
| cmim share of C at L | | | 28.7% | 29.4% | 25.2% |

The terms are in nH. The tail's lead takes 90 to 134 nH off at 100 MHz, and the return node,
whose impedance is close to RL, adds more than K C. C at L holds 213 fF of cmim at tt (C1 to C4
to VSS and CN to VBT) of its 600 fF (model bench, core extracted). Halving the four units of C moves L by 4.0 nH at each locked
corner (9.1% at tt) and leaves Re(Zin) where it was (scratch decks on the extraction). The
model stays within 15% of the circuit at 20 MHz, where the three gate lines move L most.

    python3 -m odenic.model --g1 8e-3 --g2 8e-3 --r2 500 --c 0.55e-12 --rl 260

prints L and Re at 100 MHz of the ideal inverter. Its optional parasitic terms default to zero.

The datasheet for the tile integrator is doc/datasheet.md.

## Sign-off

The project needs `signoff`, the tested sign-off command of these machines. Only a last line
of SIGNOFF PASS is signed off. The configuration of the whole circuit is `signoff/odenic.toml`,
which includes the locked limits `signoff/odenic.limits.toml` and simulates the four leaves from
the netlists that `make extracted` makes from signoff's own extractions. Those extractions give
every device pre_layout=0, which takes out gate charge that Magic's rules for this kit do not give
back, so the sign-off netlists keep the kit's default gate model and `make bound` runs signoff's
own netlists beside them (design notes, "The bound without the gate's fringe"). Each drawn leaf
has its own configuration (`signoff/odenic_core.toml`, `odenic_bias.toml`, `odenic_inbias.toml`
and `odenic_pd.toml`), and `signoff/odenic_top.toml` signs off the top cell with every leaf in it,
each including its locked limits file. Items not met or not built yet are
listed with their reasons in `signoff/pending`, which CI prints.

## Files

| path | contents |
|---|---|
| cells/*.sch | the four leaf cells (xschem) |
| cells/odenic.spice | the top cell |
| layout/odenic_*.py | the layout script of each leaf |
| layout/odenic.py | the top's layout script, which places the leaves' GDS and draws the wires between them |
| layout/rules.py | LU.b and the wide-line spacing rules, measured on a GDS |
| benches/*.sp | the testbenches, with the reference environment in benches/environment.sp. A deck of one leaf includes the other leaves' extractions and the body of the whole circuit's bench (impedance.sp, enable_cycle.sp). |
| odenic/environment.py | the reference environment for the Python benches, read from benches/environment.sp |
| odenic/zin.py | S11 to Zin, with the reference load removed |
| odenic/model.py | the impedance model and its noise, with a command line |
| odenic/model_bench.py | the model bench: block simulations at the corner, the model's parameters and terms, and the comparison with the whole circuit |
| doc/datasheet.md | the datasheet for the tile integrator |
| doc/results_table.py | the generator of the README's results block |
| doc/plot_*.py | the generators of the committed plots |
| sweeps/ | the configurations of the range, the crossings and the bound, and the scripts that tabulate the sweeps |
| tests/ | tests of the measurement, the model and its bench, the rule script, the sweep tables and the plots' readers, with their cases and the planted faults; the GDS cases are written at test time by tests/cases/make_layout_cases.py and are not committed |
| doc/design_plan.md | the plan of the centred design point |
| doc/design_review.rst | the reviews of the plan and the runs that cover them |
| doc/design_notes.md | design failures met, with cause and fix |
| doc/results.md | results of the sweeps and checks that run outside sign-off |
