# odenic datasheet

## Description

odenic is a one-port negative-inductance cell for IHP SG13G2. At one dc-coupled pad it presents
about -43 nH in series with about -232 ohm from 20 to 300 MHz (zin bench, tt, four leaves extracted).
One cell sits under each patch of a reconfigurable artificial magnetic conductor, where it
cancels the grid's inductance. The cell is switched with the radio by one enable input. It draws
a few nanoamperes when off and wakes in about 130 ns without ringing.

The circuit is a CMOS Linvill negative-impedance inverter with R1 = 0, after Kshatri et al.,
"A DC-Coupled Negative Inductance Circuit with Integrated Bias" (IEEE SoutheastCon 2013,
section II). A source-coupled nMOS pair M1 and M1R senses the input node X against a filtered
copy of the pad rail and drives the load node L, and a pMOS M2 under a cascode feeds X back from
L. The load of the inverter is the capacitance at L in parallel with the rppd resistor RL, so

    Zin = -K (jwC + 1/RL),    K = (1 + g1 R2) / (g1 g2)

plus the terms that the transistors add, which the model below lists. A cmim at the pair's tail
node gives the pair a lead that cancels most of them. A cascoded constant-gm beta multiplier with
an rppd resistor sets every current, so the currents do not follow VDD.

Every figure in this datasheet names its run. "Four leaves extracted" means that the core, the
bias, the input network and the power-down cell all come from their Magic extractions
(capacitance only, with the kit's default gate model). "Core extracted" means the core alone,
with the other cells from their xschem schematics with estimated wire loads, in runs made before
the other cells were drawn. The README's results give every row with all four leaves extracted.

## Block diagram

```
 EN ──► odenic_pd ──► EN_H, ENB_H (VDD level) ─────────┬──────────────┬──────────┐
                 └──► holds VBT, VBN, VBP in power-down▼              ▼          ▼
                     odenic_bias (beta multiplier, rppd Rb, start-up) ─► VBT, VBN, VBP ┐
                                                       │                               ▼
 PAD ──► odenic_inbias (Rs, pad wiring) ──► X ─────────┴─────► odenic_core (pair M1 M1R,
 REF ──► odenic_inbias (rail filter) ──► REFF ────────────────►  tail MT, M2 R2 RL C)
```

| block | function |
|---|---|
| odenic_core | the inverter: pair M1 and M1R with their cascodes, R2, the tail MT and its lead capacitor CLEAD, M2 with its cascode M2C, RL, the return diode MD, the cmim C and CN |
| odenic_bias | cascoded beta multiplier with an rppd Rb and a start-up branch, giving VBT for the tail, VBN for the pair's cascodes and VBP for M2's cascode, with the switches that hold its inner nodes in power-down |
| odenic_inbias | Rs from PAD to X, and the RC filter from REF to REFF, the gate of M1R |
| odenic_pd | EN receiver, level shift to VDD, and the switches that hold every bias line in power-down |

## Ports

| port | direction | description |
|---|---|---|
| PAD | inout | dc-coupled RF pad, held by the tile through a bias tee from its pad rail at 1.3 V (1.17 to 1.43 V) |
| REF | input | the tile's pad rail, the same node that feeds the bias tee, a gate load only |
| EN | input | high for active, from 1.2 V logic or from VDD (VIH 1.0 V, VIL 0.3 V) |
| VDD | supply | 3.0 to 3.6 V |
| VSS | supply | ground |

## Electrical characteristics

The signed-off figures, every row of the specification and the project's own rows at the three
locked corners, stand in the results table of the README, which `make table` writes from the CI
run of `signoff run signoff/odenic.toml`. This section gives what the integrator needs beyond
them, at points of the operating range (VDD 3.0 to 3.6 V, -40 to 85 C, the rail at 1.17 to 1.43 V).

| parameter | condition | figure | limit | run |
|---|---|---|---|---|
| L at 100 MHz | 81 points of the range with typical passives and 24 with the passives crossed against the transistors | -63.5 to -30.9 nH | -75 to -25 nH | make range, four leaves extracted |
| L(300 MHz)/L(50 MHz) | the same points | 0.801 to 1.256 | 0.7 to 1.3 | make range, four leaves extracted |
| Re(Zin) at 100 MHz | the same points | -308.2 to -165.8 ohm | -450 to -150 ohm | make range, four leaves extracted |
| L at 100 MHz, 20 mismatch samples | ff MOS, wcs passives, 85 C, 3.0 V, pad 1.43 V | -66.7 to -60.4 nH, sigma 2.1% | -75 to -25 nH | make mismatch_worst, four leaves extracted |
| whole supply current | 3.07 to 3.6 V, three corners, both pad ends | within 0.75% of its 3.6 V value | 1% | supply_flat row |
| active power | 3.3 V, 27 C, pad 1.17 to 1.43 V | 11.4 to 12.4 mW | 15 mW | power_vpad row |
| L at 100 MHz, REF 20 mV off the pad | three locked corners | -29.7 to -63.2 nH | -75 to -25 nH | l_100m_ref_offset row |

The range with the passives at their transistors' corner (ss with wcs, ff with bcs) is not in these rows.

The worst L, ratio and Re lie at 85 C with fast MOS and wcs passives, at 85 C with slow MOS and
bcs passives at 3.6 V, and at -40 C with fast MOS at 3.6 V. L grows with temperature, from about
-34 nH at -40 C to about -55 nH at 85 C at tt, and Re(Zin) with it, because K follows the
devices' gm. At the three locked corners, below 50 MHz the magnitude of Im(Zin)/w moves by at
most a quarter, with L(20)/L(100) from 0.80 at ff_hot to 1.24 at ss_cold (l_ratio_20_100 row),
while Re(Zin) stays flat.

Three sets of points lie outside the windows and are open (signoff/pending). With the rppd and
the cmim at opposite corners L reaches -78.8 nH and -20.6 nH. With REF 20 mV off the pad at the
ends of the range L reaches -84.4 nH and -19.6 nH. On signoff's own extraction, which takes out
about 30% of each gate's charge, L reads -14.1 to -20.7 nH at the locked corners. The cell's L
rests on device capacitance for about 70% of C at L, so it follows the gate model.

![Im(Zin)/w and Re(Zin) against frequency, zin bench, three corners, four leaves extracted, with the model dashed](zin.png)

![L at 100 MHz against the pad's dc level at three supplies, make levels, zin bench, four leaves extracted](levels.png)

## Dc interface of the pad and sequencing

The tile holds the pad through its bias tee from a rail at 1.3 V and ties REF to the same rail.
The pad's dc level reaches the core only as common mode of the pair, so the tail current and not
the pad sets the core's currents. The cell supplies the reference load's dc current itself
through M2, so the pad sits above the rail when the cell is active. In power-down the port and
the reference load hold the pad at 1.18 V with the rail at 1.3 V. When the cell wakes the pad
steps to 1.26 V at ss_cold, 1.26 V at tt and 1.27 V at ff_hot, a step of 68 to 93 mV over the
rail's tolerance (operating points with EN low and high, reference environment, core extracted).

The rail must rise with VDD and reach its level before VDD reaches 3.0 V. The pad must not be
driven while VDD is off, because M2's drain diode then feeds the supply from the pad. REF and
the pad's dc level may differ by the bias tee's drop. A difference of 20 mV either way keeps L
and Re within their limits at the locked corners, but with REF 20 mV below the rail at ff_hot
L(300 MHz)/L(50 MHz) fails its window, and L moves by about a third of its value for 20 mV, so REF
must be taken from the same rail as the pad's bias tee.

## Drive condition for stability

The input is a negative resistance at every frequency, dc included, so the pad is stable only
while the impedance that drives it stays below |Re Zin| and holds the pad's dc level. The
reference environment, a 50-ohm port in parallel with the 504-ohm load, meets this at every
locked corner. The 504-ohm load alone does not.

`make drive` sweeps the port's source resistance upwards on the step bench at the three locked
corners (four leaves extracted). A point counts as stable where the 20 mV step settles within 200 ns
with no sustained oscillation and where both the pad's dc level and the supply current lie within
2% of their values with the 50-ohm source.

| corner | stable up to | first failing point | what fails there |
|---|---|---|---|
| tt | 70 ohm | 80 ohm | supply current -2.9% |
| ss_cold | 60 ohm | 70 ohm | supply current -3.1% |
| ff_hot | 80 ohm | 90 ohm | supply current -2.3% |

The step itself settles within 4.2 ns at every point up to 2 kohm but one, tt at 500 ohm, where the
pad is still drifting 3 us after the step, so settling alone does not show the boundary. Above it
the pad runs away from the port's level. The tile must therefore drive the
pad through 60 ohm or less, dc included. The full table is in doc/results.md.

## Power-down and wake-up

With EN low the pair's tail switch opens, L, ret and the cascode node go to VDD, VBT and VBN go to
VSS and VBP to VDD, and every gate of the bias goes to its off rail. Every node of the bias that
lies between two devices that are then off is held at VDD or VSS as well, so the bias is in the
same state after any off time. In the core the pair's tail node group and its cascode nodes are
held by leakage alone. The power-down current at ff_hot is in the README's table (i_pd row).

When EN rises, the supply current comes within 2% of its final value in 116 to 130 ns and the pad
settles within 1% in at most 144 ns, with no ringing (wake and wake_settle rows at the three
locked corners, four leaves extracted, and their rows at the rail's ends in the README's table).
These rows take EN low for 20 us. The wake_long_off rows wake the cell from its power-down
operating point instead, the state that a long power-down leaves, with the core's leakage-held
nodes at their long-off level. The pad then settles within 1% in at most 144 ns at the three
locked corners and the rail's ends, within 1 ns of the figures after 20 us off (four leaves
extracted).
From a supply ramp with EN high the bias starts as VDD crosses 3.0 V on ramps of 1 us and 100 us
(por rows), because the currents no longer follow VDD.

![The pad and the supply current at wake-up, wake bench, three corners, four leaves extracted](wake.png)

## Noise

The open-circuit noise voltage at the pad at 100 MHz is 10.3 nV/rtHz at tt (noise bench,
.noise, core extracted) against a stretch target of 5 nV/rtHz. The bias cell gives 6.1 and the
core's tail, return diode, cascodes and enable switch 7.0 nV/rtHz of it, and the devices that the
model holds (M1, M1R, M2, R2, RL and Rs) 4.2 nV/rtHz. doc/results.md gives the split at the three
corners.

## Mismatch

With 20 fixed-seed mismatch samples at each locked corner, L at 100 MHz stays inside its window
(l_100m_mismatch row), and the sigma of L over 30 samples at tt is below 5% of its mean (l_sigma
row, a stretch target). At the point of the range with the largest L, 20 samples span -66.7 to
-60.4 nH (make mismatch_worst). The pair is a common centroid of eight units, and M2 and MD are
interleaved in one diffusion.

## Impedance model

`odenic/model.py` holds the inverter's impedance as a network of X, L, the return node and the
pair's tail node t, with the gate lines REFF, VBT and VBP each held by its own conductance and
capacitance. Each parasitic term is one short function, and each term below is the change of L
when its parameters join those above it. The README gives each term's value at the three locked
corners from the model bench.

| term | first-order equation | what it is |
|---|---|---|
| inverter | -K C | the load capacitance at L, mostly Cgs of M2 and wiring, with the cmim C and CN |
| return | -K C Z_R/RL with the reference half's dc share | RL returns to the diode MD of impedance Z_R, not to a ground |
| bridge | -(K + R_X^2 (1 + g1' RL + g2 RL)) C_f | the capacitance between X and L |
| node_x | -R_X^2 C_X | the capacitance at X |
| loop_phase | -R_X/wp | the lag of the pair's drains and of n2, one pole at wp |
| tail | +R_X C_t n G1/(G_R (n G1 + G_R)) | the lead of CLEAD at the tail node t |
| reference_gate | takes back part of the tail's lead | REFF follows t through M1R's Cgs against the REF filter |
| tail_gate | adds to the tail's lead, less CN's charge | VBT follows t through MT's Cgd and L through CN against CT and MBT |
| cascode_gate | lengthens the loop's lag below VBP's corner | VBP, M2C's gate, follows n2 |
| pad | -(R_X - Rs)^2 C_P, and Rs in series | the pad's capacitance behind Rs |

Here R_X = K/RL, G1 and n G1 are the input half's transconductances from its gate and its
source, and G_R is the reference half's from its source while its gate follows t. The model row
holds the model within 15% of the circuit at 100 MHz, and the model bench prints the same
comparison at 20 MHz.

`python3 -m odenic.model` evaluates the model from the command line. Its parasitic terms default
to zero, which leaves the ideal inverter.

## Layout and area

The whole circuit is drawn, each of its four cells by one KLayout script with the kit's PCells,
and the top cell odenic places them and draws the wires between them. Every cell and the top are
clean in the kit's DRC deck and matched by LVS (`signoff run` on signoff/odenic_core.toml,
odenic_bias.toml, odenic_inbias.toml, odenic_pd.toml and odenic_top.toml).

The outline runs from (-45.70, -81.60) to (127.99, 208.75) um in the cell's own coordinates,
173.7 by 290.4 um, and the area is 50,431 um2 (core 15,032, bias 21,647, input network 2,167 and
power-down cell 384 um2). Every port is on the left edge.

| port | layer | label at (um) | pin |
|---|---|---|---|
| PAD | Metal3, with Metal4 and Metal5 over the same plate | (-45.20, 20.95) | 1.0 x 23.8 um |
| REF | Metal1 | (-45.20, -8.36) | 1.0 x 0.4 um |
| EN | Metal2 | (-45.20, 46.80) | 1.0 x 0.3 um |
| VDD | Metal1 | (-45.20, 39.00) | 1.0 x 1.4 um |
| VSS | Metal1 | (-45.20, -27.05) | 1.0 x 1.0 um |

![The whole circuit, odenic, KLayout view of build/gds/odenic.gds](odenic.png)

![The drawn core, odenic_core, KLayout view of build/gds/odenic_core.gds](odenic_core.png)

## Application notes for tiling

One cell sits under each patch, with its pad on the patch's feed and its REF on the tile's pad
rail. Each cell draws about 3.6 mA from VDD when active at tt (3.3 to 3.9 mA over the locked
corners, operating points of the schematic netlists with the rail at 1.3 V), so the supply grid of a tile of N cells carries
N times that, and all cells wake on EN together. Share EN among cells, but give each cell's pad
its own bias tee from the rail, and drive each pad through 60 ohm or less, dc included. REF is a
gate load and may be shared. Because the pad runs away from its level with a weak source, the
tile must not leave a pad floating while its cell is enabled, and must drive no pad while VDD is
off.

The four cmim units of C are placed for a later trim. Halving them moves L by 4.0 nH at each
locked corner, about 9%, and leaves Re(Zin) where it is (scratch decks on the extraction).

## Not covered

The cell was simulated in ngspice only. The wire resistance of the cells and of the top is not
extracted. The crossings of rppd and cmim at
opposite corners, REF offset at the range's ends and signoff's own extraction with pre_layout=0
leave L outside its window (signoff/pending). No electromigration check was run.
