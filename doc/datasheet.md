# odenic datasheet

## Description

odenic is a one-port negative-inductance cell for IHP SG13G2. At one dc-coupled pad it presents
about -37 nH in series with about -170 ohm from 20 to 300 MHz (zin bench, tt, core extracted).
One cell sits under each patch of a reconfigurable artificial magnetic conductor, where it
cancels the grid's inductance. The cell is switched with the radio by one enable input. It draws
a few nanoamperes when off and wakes in about 60 to 140 ns without ringing.

The circuit is a CMOS Linvill negative-impedance inverter with R1 = 0, after Kshatri et al.,
"A DC-Coupled Negative Inductance Circuit with Integrated Bias" (IEEE SoutheastCon 2013,
section II). A source-coupled nMOS pair M1 and M1R senses the input node X against a filtered
copy of the pad rail, drives the load node L, and a pMOS M2 under a cascode feeds X back from L.
The load of the inverter is the capacitance at L in parallel with the rppd resistor RL, so

    Zin = -K (jwC + 1/RL),    K = (1 + g1 R2) / (g1 g2)

plus the terms that the transistors add, which the model below lists. A constant-gm beta
multiplier with an rppd resistor sets every current, so K and therefore L track the rppd sheet
resistance squared.

Every figure in this datasheet names its run. "Core extracted" means the core comes from its
Magic extraction (capacitance only) and the bias, input and power-down cells from their xschem
schematics with estimated wire loads. "Model" means `odenic/model.py` with parameters from the
model bench's block simulations at the same corner. The electrical characteristics come from
`signoff run signoff/odenic.toml` in one CI run, the same run as the README's table of results.

## Block diagram

```
 EN ──► odenic_pd ──► EN_H, ENB_H (VDD level) ─────────┬──────────────┬──────────┐
                 └──► holds VBT, VBP in power-down     ▼              ▼          ▼
                     odenic_bias (beta multiplier, rppd Rb, start-up) ─► VBT, VBP ┐
                                                       │                          ▼
 PAD ──► odenic_inbias (Rs, pad wiring) ──► X ─────────┴─────► odenic_core (pair M1 M1R,
 REF ──► odenic_inbias (rail filter) ──► REFF ────────────────►  tail MT, M2 R2 RL C)
```

| block | function |
|---|---|
| odenic_core | the inverter: pair M1 and M1R with R2 and the tail MT, M2 with its cascode M2C, RL, the return diode MD and the cmim C |
| odenic_bias | beta multiplier with an rppd Rb and a start-up branch, giving VBT for the tail and VBP for the cascode |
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

## Dc interface of the pad and sequencing

The tile holds the pad through its bias tee from a rail at 1.3 V and ties REF to the same rail.
The pad's dc level reaches the core only as common mode of the pair, so the tail current and not
the pad sets the core's currents. The cell supplies the reference load's dc current itself
through M2, so the port carries little dc current. With the 50-ohm port the pad settles at
1.278, 1.327 and 1.390 V at ss_cold, tt and ff_hot with the port at 1.32 V (make drive, step
bench, core extracted).

The rail must rise with VDD and reach its level before VDD reaches 3.0 V. The pad must not be
driven while VDD is off, because M2's drain diode then feeds the supply from the pad. REF and
the pad's dc level may differ by the bias tee's drop, and a difference of 20 mV either way keeps
L and Re within their limits (own rows l_100m_ref_offset and re_100m_ref_offset).

## Drive condition for stability

The input is a negative resistance at every frequency, dc included, so the pad is stable only
while the impedance that drives it stays below |Re Zin| and holds the pad's dc level. The
reference environment, a 50-ohm port in parallel with the 504-ohm load, meets this at every
locked corner. The 504-ohm load alone does not.

`make drive` sweeps the port's source resistance upwards on the step bench at the three locked
corners (core extracted). A point counts as stable where the 20 mV step settles within 200 ns
with no sustained oscillation and where both the pad's dc level and the supply current lie within
2% of their values with the 50-ohm source.

| corner | stable up to | first failing point | what fails there |
|---|---|---|---|
| tt | 100 ohm | 125 ohm | supply current +2.7% |
| ss_cold | 60 ohm | 70 ohm | supply current -4.0% |
| ff_hot | 60 ohm | 70 ohm | pad +2.8%, supply current +3.8% |

The largest source resistance at which the pad still settles at its operating point at every
locked corner is 60 ohm. The step itself settles within 11 ns at every point up to 2 kohm, so
settling alone does not show the boundary. Above it the pad runs away from the port's level, to
0.53 V at ss_cold and to 2.44 V at ff_hot with a 2 kohm source. The tile must therefore drive the
pad through 60 ohm or less, dc included. The full table is in doc/results.md.

## Electrical characteristics

VDD 3.3 V at tt, 3.0 V at ss_cold and 3.6 V at ff_hot, temperature 27, -40 and 85 C, pad and REF
at 1.3 V, reference environment, core extracted, from the CI run of `signoff run
signoff/odenic.toml`. Min and max are taken over the three corners, and typ is tt.

| parameter | bench | min | typ | max | limit | source |
|---|---|---|---|---|---|---|
| L at 100 MHz (nH) | zin | -45.6 | -37.4 | -33.6 | -75 to -25 | core extracted |
| L at 100 MHz, 20 mismatch samples a corner (nH) | zin | -52.8 | | -32.2 | -75 to -25 | core extracted |
| L(300 MHz)/L(50 MHz) | zin | 0.915 | 0.915 | 0.921 | 0.7 to 1.3 | core extracted |
| Re(Zin) at 100 MHz (ohm) | zin | -192.2 | -168.4 | -157.2 | -450 to -150 | core extracted |
| settling after a 20 mV step (ns) | step | 1.17 | 1.21 | 1.21 | 200 | core extracted |
| settling of the pad after wake-up (ns) | wake | 87.9 | 87.9 | 135.8 | 200 | core extracted |
| supply current within 2% after EN (ns) | wake | 63.2 | 63.2 | 107.8 | 250 | core extracted |
| power-on, 1 us ramp (us) | por_1us | 0.03 | 0.11 | 0.18 | 2 | core extracted |
| power-on, 100 us ramp (us) | por_100us | 0 | 5.83 | 13.36 | 2 | core extracted, missed |
| active power at 3.3 V, 27 C (mW) | wake | | 14.42 | | 15 | core extracted |
| power-down current at ff_hot (uA) | wake | | | 0.005 | 1 | core extracted |
| model against transistors, L at 100 MHz (%) | model | 2.6 | 3.3 | 4.4 | 15 | model and core extracted |
| open-pad noise at 100 MHz, tt (nV/rtHz) | noise | | 8.43 | | 5, a stretch target | core extracted, missed |

Over the pad's tolerance (1.17 to 1.43 V) and the supply range (3.0 to 3.6 V) the figures move as
follows (project rows and `make levels`, zin bench, core extracted).

| parameter | condition | worst figure | limit |
|---|---|---|---|
| L at 100 MHz | pad 1.17 to 1.43 V, three corners | -31.5 nH at ff_hot, 1.17 V | -75 to -25 nH |
| Re(Zin) at 100 MHz | pad 1.17 to 1.43 V, three corners | -154.2 ohm at ff_hot, 1.17 V | -450 to -150 ohm |
| L at 100 MHz | ss_cold at 3.6 V, ff_hot at 3.0 V | -31.6 and -50.9 nH | -75 to -25 nH |
| Re(Zin) at 100 MHz | ss_cold at 3.6 V, pad at 1.43 V | -147.6 ohm | -450 to -150 ohm, missed |
| active power | tt, pad at 1.43 V | 14.77 mW | 15 mW |
| whole supply current | ff_hot, 3.07 to 3.6 V | 9.7% deviation | 1%, missed |

Below 50 MHz the magnitude of Im(Zin)/w falls, to -29.6 nH at 20 MHz at tt, -37.2 nH at ss_cold
and -25.4 nH at ff_hot (zin bench, core extracted), while Re(Zin) stays flat. The figure shows the
model bench's curves of the same run dashed.

![Im(Zin)/w and Re(Zin) against frequency, zin bench, three corners, core extracted, with the model dashed](zin.png)

![L at 100 MHz against the pad's dc level at three supplies, make levels, zin bench, core extracted](levels.png)

## Power-down and wake-up

With EN low the pair's tail switch opens, L, ret and the cascode node go to VDD, VBT goes to VSS
and VBP to VDD, and every gate of the bias goes to its off rail. No line is left on its own
capacitance, so the off time has no upper bound. The power-down current is 0.005 uA at ff_hot
(wake bench, core extracted). In power-down the port and the reference load hold the pad at
about 1.18 V.

When EN rises, the supply current reaches 2% of its final value in 63 to 108 ns and the pad
settles within 1% in 88 to 136 ns at the three corners, with no ringing (wake bench, core
extracted). A short supply pulse of about 1 mA follows EN's edge. From a supply ramp with EN high
the bias starts within 0.2 us of VDD crossing 3.0 V on a 1 us ramp. On a 100 us ramp the supply
current still follows VDD after it crosses 3.0 V, because the tail and the mirror current move
with VDD (9.7% from 3.07 to 3.6 V at ff_hot), and it settles 5.8 us (tt) and 13.4 us (ff_hot)
after the crossing against 2 us. That row is not met.

![The pad and the supply current at wake-up, wake bench, three corners, core extracted](wake.png)

## Noise

The open-circuit noise voltage at the pad at 100 MHz is 8.43 nV/rtHz at tt (noise bench, .noise,
core extracted) against a stretch target of 5 nV/rtHz. The model bench splits the same .noise by
block, referred to the open pad.

| source | tt (nV/rtHz) |
|---|---|
| whole circuit (.noise) | 8.43 |
| bias cell | 5.0 |
| other core devices (tail, MD, M2C, enable switch) | 5.0 |
| REF filter | 2.5 |
| M1 and M1R | 2.3 |
| R2, RL and Rs | 2.5 |
| M2 | 1.6 |
| M1, M1R, M2, R2, RL and Rs together (.noise) | 3.8 |
| M1, M1R, M2, R2, RL and Rs, model estimate | 3.5 |

The model's figure is an estimate from its equations with the channel's thermal noise at
4kT (2/3) gm, and it covers only the devices that the model holds. Most of the noise comes from
devices that the model does not hold, the bias cell, the tail and the other core devices, and the
REF filter.

## Mismatch

With 20 fixed-seed mismatch samples at each locked corner, L at 100 MHz spans -41.0 to -35.4 nH at
tt, -52.8 to -42.7 nH at ss_cold and -35.8 to -32.2 nH at ff_hot (zin bench, core extracted). The
sigma of L over 30 samples at tt is 4.1% of its mean. At ss_cold with the pad at 1.17 V, the 20
samples span -52.9 to -42.2 nH (make mismatch_cold). The bias cell carries most of the spread,
and the pair and the M2 and MD pair are drawn for matching (Layout).

## Impedance model

`odenic/model.py` holds the inverter's impedance as a network of X, L, the return node and the
pair's tail node t, with the gate lines REFF, VBT and VBP each held by its own conductance and
capacitance. Each parasitic term is one short function, and each term below is the change of L
when its parameters join those above it.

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
source, and G_R is the reference half's from its source while its gate follows t.

The model bench, `python3 -m odenic.model_bench`, is a command bench of signoff/odenic.toml. At
each corner it solves the whole circuit's operating point, simulates the core in place with its
bias cells running and the pad held at its dc level, with X, L, the return node, t, REFF, VBT and
VBP each driven in turn and their neighbours held, measures R2, RL and Rs at the corner's sheet
resistance, every cmim at L and the pad's capacitance from the input network, and compares the
model's L at 100 and 20 MHz with the whole circuit's. The figures below come from the model bench
at the three locked corners on the schematic netlists, because the new core is not drawn yet.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| g1', g2 (mS) | 2.62, 6.19 | 2.54, 6.03 | 2.66, 6.22 |
| G1, n G1, G1R (mS) | 4.94, 6.00, 6.75 | 4.48, 5.43, 7.15 | 5.31, 6.47, 6.48 |
| R2, RL, Rs (ohm) | 25.0, 218.4, 9.95 | 27.0, 237.5, 10.8 | 23.0, 199.4, 9.16 |
| C at L, of which cmim (fF) | 497, 144 | 501, 158 | 498, 130 |
| C_X, C_f, C_P (fF) | 293, 0.65, 31.7 | 303, 0.64, 34.7 | 292, 0.66, 28.7 |
| tail node, conductance (mS) and capacitance (fF) | 0.53, 1730 | 0.57, 1869 | 0.50, 1590 |
| 1/wp (ps) | 143 | 151 | 140 |
| term inverter (nH) | -30.7 | -32.6 | -30.1 |
| term return (nH) | -38.2 | -40.3 | -38.4 |
| term bridge (nH) | -0.3 | -0.3 | -0.3 |
| term node_x (nH) | -17.5 | -17.1 | -20.0 |
| term loop_phase (nH) | -34.4 | -35.4 | -36.0 |
| term tail (nH) | +81.8 | +76.3 | +88.7 |
| term reference_gate (nH) | -4.2 | -2.6 | -6.8 |
| term tail_gate (nH) | +1.9 | +1.5 | +2.9 |
| term cascode_gate (nH) | -0.5 | -0.3 | -1.1 |
| term pad (nH) | -1.8 | -1.8 | -1.9 |
| L, model and transistors (nH) | -43.9, -43.0 | -52.7, -51.6 | -43.0, -42.1 |
| error (%) | 2.1 | 2.0 | 2.1 |
| L at 20 MHz, model and transistors (nH) | -45.2, -43.8 | -59.2, -57.6 | -41.3, -39.7 |
| Re at 100 MHz, model and transistors (ohm) | -238.2, -236.7 | -232.2, -230.7 | -255.3, -253.9 |
| L(300)/L(50), model and transistors | 0.901, 0.912 | 0.855, 0.859 | 0.932, 0.943 |

The cmim, C1 to C4 from L to VSS and CN from L to VBT, carries 18 to 20% of L. The gate lines
move L little at 100 MHz, but at 20 MHz the reference gate gives -19 to -22 nH, the tail gate
+13 to +27 nH and the cascode gate -2 to -9 nH, and the model follows the transistors there within
4%. The loop's excess phase, the reference half's drain lag and VBP's slow lag are single poles
fitted at the corner.

`python3 -m odenic.model` evaluates the model from the command line.

    python3 -m odenic.model --g1 2.80e-3 --g2 6.19e-3 --r2 25 --c 497e-15 --rl 218.4 \
        --c-x 293e-15 --c-f 0.65e-15 --c-p 31.7e-15 --rs 9.95 --tau-loop 143e-12 \
        --r-return 249 --c-return 224e-15 --split 0.471 --body 1.215 --g-tail 0.53e-3 \
        --c-tail 1.73e-12 --tau-ref=-38e-12 --c-gs-ref 270e-15 --g-reff 0.91e-3 --c-reff 1.69e-12 \
        --gm-tail 14.9e-3 --tau-tail 80e-12 --c-gd-tail 261e-15 --c-n 68.4e-15 --g-vbt 4.69e-3 \
        --c-vbt 14.9e-12 --tau-vbp 10.6e-9 --tau-loop-vbp 31.8e-12 --c-x-vbp 42.4e-15

The parasitic terms default to zero, which leaves the ideal inverter.

## Layout and area

The core is drawn by one KLayout script with the kit's PCells, 14,211 um2, clean in the kit's DRC
deck and matched by LVS (`signoff run signoff/odenic_core.toml`, CI run). The input pair is a
common centroid of eight units, M2 and MD are interleaved in one diffusion, the cmim C is four
unit cells beside L, and R2 and RL lie side by side with a dummy at each end. The bias, input and
power-down cells are not drawn yet.

![The drawn core, odenic_core, KLayout view of build/gds/odenic_core.gds](odenic_core.png)

## Application notes for tiling

One cell sits under each patch, with its pad on the patch's feed and its REF on the tile's pad
rail. Each cell draws about 4.4 mA from VDD when active at tt (2.8 to 6.4 mA over the corners),
so the supply grid of a tile of N cells carries N times that, and all cells wake on EN together.
Share EN among cells, but give each cell's pad its own bias tee from the rail, and drive each pad
through 60 ohm or less, the boundary that the resistive sweep found (Drive condition). REF is a gate
load and may be shared. Because the pad runs away from its level with a weak source, the tile
must not leave a pad floating while its cell is enabled, and must drive no pad while VDD is off.

The cell's inductance rests on device capacitance, so its spread follows the MOS corner and the
rppd sheet resistance (-33.6 to -45.6 nH over the locked corners). The four cmim units of C are
placed for a later trim, but they carry only about 3% of L and cannot trim it alone.

## Not covered

The cell was simulated in ngspice only. The bias, input and power-down cells and the top cell
are not drawn, and the core's wire resistance is not extracted. The extraction takes the kit
model's fringe between a gate and its own contacts out, and with it put back L is about 40%
larger (make prelayout, -52.7 nH at tt). The crossings of passive and transistor corners miss
Re at ff MOS with wcs passives at -40 C and the headroom target in parts of the worst-case set
(doc/results.md). The 100 us power-on row and the supply flatness are not met. No
electromigration check was run.
