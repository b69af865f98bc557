# odenic

odenic is a negative-inductance IP for IHP SG13G2. It presents about -53 nH in series with
about -170 ohm at one dc-coupled pad from 20 to 300 MHz (zin bench, tt, schematic). One cell sits under each patch of a
reconfigurable artificial magnetic conductor, where it cancels the grid's inductance and
widens the tile's bandwidth. The tile is duty-cycled with the radio, so the cell powers down
to nanoamperes and wakes in about 50 to 130 ns without ringing (wake bench, three corners,
schematic).

The circuit is a CMOS Linvill negative-impedance inverter with R1 = 0, after Kshatri et al.,
"A DC-Coupled Negative Inductance Circuit with Integrated Bias" (IEEE SoutheastCon 2013,
section II). Its input impedance is Zin = -K (jwC + 1/RL) with K = (1 + g1 R2)/(g1 g2), plus
the terms that the capacitance at the input node, the pad and the loop's excess phase add.

```
 EN ──► odenic_pd ──► EN_H, ENB_H (VDD level) ─────────┬──────────────┬──────────┐
                 └──► holds VBT, VBP in power-down     ▼              ▼          ▼
                     odenic_bias (beta multiplier, rppd Rb, start-up) ─► VBT, VBP ┐
                                                       │                          ▼
 PAD ──► odenic_inbias (Rs, pad wiring) ──► X ─────────┴─────► odenic_core (pair M1 M1R,
 REF ──► odenic_inbias (rail filter) ──► REFF ────────────────►  tail MT, M2 R2 RL C)
```

## Results

Every figure below comes from `signoff run signoff/odenic.toml` on the schematic netlists
(xschem leaf cells with junction areas and estimated wire loads, no layout yet), at the three
locked corners: tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C) and ff_hot (3.6 V, 85 C), with the pad
and REF at 1.3 V. Mismatch rows use fixed seeds. The last line of that run is SIGNOFF OPEN: the
rows in `signoff/pending` are not met or not built yet.

| row | bench | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| inductance at 100 MHz | zin | -75 to -25 nH | -52.5 | -63.5 | -47.8 | met, schematic |
| inductance, 20 mismatch samples | zin | -75 to -25 nH | -58.0 to -49.9 | -74.1 to -58.8 | -51.5 to -46.3 | met, schematic |
| L(300 MHz)/L(50 MHz) | zin | 0.7 to 1.3 | 0.874 | 0.882 | 0.867 | met, schematic |
| Re(Zin) at 100 MHz | zin | -450 to -150 ohm | -172.1 | -197.3 | -160.3 | met, schematic |
| step settling to 1% | step | 200 ns | 1.60 | 1.49 | 1.60 | met, schematic |
| oscillation after the step | step | 0.2 mV | < 1e-8 | < 1e-8 | < 1e-8 | met, schematic |
| pad settling after wake-up | wake | 200 ns | 73.9 | 133.0 | 102.3 | met, schematic |
| oscillation after wake-up | wake | 0.2 mV | < 1e-8 | < 1e-8 | < 1e-8 | met, schematic |
| supply current within 2% after EN | wake | 250 ns | 49.0 | 105.0 | 80.3 | met, schematic |
| power-on, 1 us ramp | por_1us | 2 us | 0.11 | 0.03 | 0.18 | met, schematic |
| power-on, 100 us ramp | por_100us | 2 us | 5.82 | 0 | 13.34 | missed at tt and ff_hot, pending |
| active power at 3.3 V, 27 C | wake | 15 mW | 14.36 | | | met, schematic |
| power-down current at ff_hot | wake | 1 uA | | | 0.006 | met, schematic |
| model against transistors | model | 15% | | | | not built, pending |
| noise at 100 MHz (stretch) | noise | 5 nV/rtHz | 8.68 | | | missed, stretch |
| mismatch sigma of L (stretch) | zin | 5% | 4.2% | | | met, stretch |

The project adds rows of its own, in the same run.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| L with the pad and REF at 1.17 V and 1.43 V | -75 to -25 nH | -63.9 | ss_cold, 1.43 V | met, schematic |
| Re with the pad and REF at 1.17 V and 1.43 V | -450 to -150 ohm | -156.8 | ff_hot, 1.17 V | met, schematic |
| step, wake and pad settling at 1.17 V and 1.43 V | 200, 250, 200 ns | 1.72, 105.2, 133.0 | ss_cold and ff_hot | met, schematic |
| L, slow and cold at 3.6 V, pad 1.17 to 1.43 V | -75 to -25 nH | -45.0 | ss_cold | met, schematic |
| L, fast and hot at 3.0 V, pad 1.17 to 1.43 V | -75 to -25 nH | -71.2 | ff_hot, 1.43 V | met, schematic |
| power at 3.3 V, 27 C, pad at 1.17 V and 1.43 V | 15 mW | 14.70 | tt, 1.43 V | met, schematic |
| L and Re with REF 20 mV off the pad | as above | -65.4 nH, -157.7 ohm | ss_cold, ff_hot | met, schematic |
| supply current, largest deviation over 3.07 to 3.6 V | 1% | 9.63% | ff_hot, 1.43 V | missed, pending |

Outside the sign-off, on the schematic netlists, `make crossings` runs slow transistors with low-corner passives and fast
transistors with high-corner passives at -40 and 85 C, 3.0 and 3.6 V and the three pad levels.
Two crossings miss a limit and are pending: slow with low passives at 85 C and 3.0 V gives
-90.7 nH with the pad at 1.43 V, and fast with high passives at -40 C gives Re(Zin) -146 ohm at
3.0 V and -102 ohm at 3.6 V. `make headroom` shows the thin-oxide tail with 45 to 61 mV of
saturation margin at the pad's low end, under the 100 mV target (pending). Both tables are in
doc/results.md.

![Im(Zin)/w and Re(Zin) against frequency, zin bench, schematic netlist](doc/zin.png)

## Design

The pad's dc level reaches the core only as common mode. The input device is a source-coupled
pair of sg13_hv_nmos devices: M1 on the input node X and M1R on REFF, a filtered copy of the
tile's pad rail REF. The two halves share one thin-oxide tail MT, fed from the beta multiplier,
through the two halves of R2, so the tail and not the pad sets their currents. The pad's
tolerance moves L by about 6% at tt (zin bench, schematic). A dc-coupled negative resistance keeps its dc conductance,
so a filter or slow loop that removed the pad's level would also remove that conductance, and
either the step settling or L(300)/L(50) would fail (design plan, first section).

M1's drain drives the load node L. M1R's drain returns to ret, the node that RL and the diode
MD share, so MD carries the whole tail current and ret stays quiet. The output device M2 is an
sg13_hv_pmos from VDD whose drain feeds X through the cascode M2C. Its current follows the
tail through VSG2 = VSG(MD) + I1 RL, so K tracks the rppd sheet resistance squared, as the
constant-gm bias intends: L is -47.8 nH at ff_hot, -52.5 nH at tt and -63.5 nH at ss_cold
(zin bench, schematic).
The load of the inverter is Cgs2, a small cap_cmim trim capacitor and RL, an rppd. R2, RL and
the bias resistor Rb are all rppd.

The bias is a beta multiplier with an rppd Rb, degenerated pMOS mirrors for matching, and a
start-up branch whose kick device turns off once the loop runs. VBT is a thin-oxide diode at
the tail's length, decoupled by a cmim so that the tail does not follow the pad at RF. VBP is a
replica of M2C under an rppd drop from VDD, so n2 follows VDD. M2C sits in the VDD well and no
core device has a well of its own.

In power-down the tail switch MEN opens the pair's current path, L, ret and n2 go to VDD, VBT
goes to VSS and VBP to VDD, and every gate of the bias goes to its off rail.

## Ports

| port | direction | description |
|---|---|---|
| PAD | inout | dc-coupled RF pad, held by the tile through a bias tee from its pad rail at 1.3 V (1.17 to 1.43 V) |
| REF | input | the tile's pad rail, the same node that feeds the bias tee; a gate load only |
| EN | input | high for active, from 1.2 V logic or from VDD (VIH 1.0 V, VIL 0.3 V) |
| VDD | supply | 3.0 to 3.6 V |
| VSS | supply | ground |

The pad's interface moved from a 1.2 V level to a 1.3 V rail that also feeds REF, with the same
relative tolerance, and the pad-end rows moved with it to 1.17 and 1.43 V. The rail must rise
with VDD and reach its level before VDD reaches 3.0 V, and the pad must not be driven while VDD
is off, because M2's drain diode then feeds the supply from the pad. The power-on benches drive
the port and REF this way. REF and the pad's dc level may differ by the bias tee's drop; a
20 mV difference is covered by an own row.

## Drive condition for stability

The negative resistance sits across the pad's own capacitance, so the pad is stable only
while the impedance that drives it stays below |Re Zin| (about 160 ohm) at every frequency,
dc included. The reference environment (50 ohm in parallel with the 504-ohm load, 45 ohm)
meets this, and the step bench shows the pad settling in under 2 ns there (three corners, schematic). The 504-ohm load
alone does not: the plan's analysis puts a real pole near +0.4 GHz, which was not simulated
here. The tile must therefore hold the pad through a source well below 160 ohm at every
frequency.

## Use

A fresh machine needs the kit under `$PDK_ROOT`, ngspice, xschem and `signoff` on the path.
The first command sets up the Python packages and runs the main job, the zin bench at tt,
which writes `zin.s1p` and prints the inductance and resistance. The second runs the tests.

    python3 -m pip install -r requirements.txt && make zin
    make test

`.ci/run` installs what it uses, builds the netlists, runs `make test` and then
`signoff run` on every configuration in `signoff/`.

| target | what it does |
|---|---|
| `make netlists` | netlists the xschem leaf cells into build/netlist |
| `make zin` | the zin bench at tt through `signoff sim` |
| `make test` | the tests of the S11-to-Zin measurement |
| `make supply` | the whole supply current from 3.0 to 3.6 V at ff_hot (.dc) |
| `make weights` | the inductance added per picofarad at each core node, at every corner |
| `make crossings` | zin, wake and por_1us at the eight crossings of passive and transistor corners |
| `make headroom` | the saturation margin of every device that must be saturated, over the worst-case set |
| `make mismatch_cold` | the 20 mismatch samples of zin at ss_cold with the pad at 1.17 V |
| `make plots` | doc/zin.png from the zin runs of the last sign-off |

## Sign-off

The project needs `signoff`, the tested sign-off command of these machines. Only a last line
of SIGNOFF PASS is signed off. The configuration is `signoff/odenic.toml`, which includes the
locked limits `signoff/odenic.limits.toml`. The locked `signoff/odenic_core.limits.toml` belongs
to the drawn core's configuration, which comes with the layout. Items not met or not built yet
are listed with their reasons in `signoff/pending`, which CI prints.

## Files

| path | contents |
|---|---|
| cells/*.sch | the four leaf cells (xschem) |
| cells/odenic.spice | the top cell |
| benches/*.sp | the testbenches |
| odenic/zin.py | S11 to Zin, with the reference load removed |
| sweeps/ | the scratch configuration of the crossing corners and the scripts that tabulate the sweeps |
| tests/ | tests of the measurement, with their cases and the planted fault |
| doc/design_plan.md | the plan of the bias-set core |
| doc/design_review.rst | the reviews of the plan and the runs that cover them |
| doc/design_notes.md | design failures met, with cause and fix |
| doc/results.md | results of the sweeps and checks that run outside sign-off |
