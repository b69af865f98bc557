# Results outside the sign-off rows

These runs were made with `signoff sim` on the schematic netlists, at the locked corners
unless a section says otherwise. The rows of the specification are in the README.

## Whole supply current against VDD

`make supply` sweeps VDD at ff_hot. The bench runs at every corner, and the table gives all
three. The plan allows a 1% change from 3.07 to 3.6 V, and por_100us at ff_hot needs 2% or
less. Both are missed at ff_hot.

| corner | 3.07 V (mA) | 3.6 V (mA) | change |
|---|---|---|---|
| tt | 3.461 | 3.571 | 3.1% |
| ss_cold | 2.556 | 2.608 | 2.0% |
| ff_hot | 4.361 | 4.608 | 5.4% |

## Inductance per picofarad at each node

`make weights` adds 10 fF at one node at a time and reports the change of the inductance at
100 MHz, in nH per pF. The weight at L is K, the weight at X is R_X^2 and the weight at the
pad is (R_X - Rs)^2. The weights at n1, n2 and the return node are the lag terms of the loop,
and the weight at s1 is negative because capacitance there lowers the degeneration at RF.
The node capacitances themselves come with the model and are not reported yet.

| corner | L (nH) | L | X | pad | n1 | n2 | ret | s1 |
|---|---|---|---|---|---|---|---|---|
| tt | -55.0 | -109.6 | -38.2 | -29.3 | -53.3 | -54.8 | -61.3 | 29.3 |
| ss_cold | -56.8 | -123.0 | -40.5 | -30.6 | -60.0 | -62.8 | -69.0 | 32.3 |
| ff_hot | -53.7 | -98.3 | -36.1 | -28.1 | -49.0 | -47.8 | -55.4 | 26.1 |

The cmim (3 x 3 um, about 14 fF) adds about 1.5 nH at tt, 3% of the inductance.

## Pad level and crossings

zin, step and wake were run with the pad at 1.08 and 1.32 V, and zin, step, wake and
por_1us at the two crossings. Every step and wake figure stayed below 33 ns and every
por_1us figure below 0.1 us.

| case | L at 100 MHz (nH) | Re(Zin) (ohm) | active power (mW) |
|---|---|---|---|
| tt, pad 1.08 V | -60.3 | -186.8 | 7.8 |
| tt, pad 1.32 V | -72.9 | -198.2 | 15.4 |
| ss_cold, pad 1.08 V | -74.6 | -208.9 | 4.5 |
| ss_cold, pad 1.32 V | -66.3 | -191.8 | 11.1 |
| ff_hot, pad 1.08 V | -52.9 | -173.7 | 12.1 |
| ff_hot, pad 1.32 V | -74.5 | -198.2 | 20.8 |
| ss_cold at 3.6 V, pad 1.2 V | -52.6 | -172.4 | 9.4 |
| ff_hot at 3.0 V, pad 1.2 V | -69.4 | -206.0 | 12.9 |
| ff_hot at 3.0 V, pad 1.32 V | -120.6 | -291.1 | 15.6 |

The power row of the specification is stated at 3.3 V and 27 C with the pad at its nominal
level. With the pad at 1.32 V the power at tt is 15.4 mW.

## Noise

The open-circuit noise voltage at the pad at 100 MHz, from .noise, is 5.29 nV/rtHz at tt,
4.37 at ss_cold and 6.29 at ff_hot. The kit's rppd makes thermal noise in .noise: a lone
1 kohm rppd in a scratch deck gave 4.06 nV/rtHz against 4.07 from 4kTR.

## Power-down state

A scratch run at tt compared the node voltages at the wake event, after 20 us of
power-down, with the operating point of the power-down state. Every node of the core and
the bias agreed within 2 mV, so the wake bench starts from the power-down dc solution.

## Not run

The crossings of passive and transistor corners (slow resistors and capacitors with fast
transistors, and the reverse) were not run, because the locked corners tie them together.
No layout exists, so nothing was extracted.
