# Results outside the sign-off rows

These runs were made with `signoff sim` on the schematic netlists, at the locked corners
unless a section says otherwise. The rows of the specification are in the README.

## Whole supply current against VDD

`make supply` sweeps VDD at ff_hot. The bench runs at every corner, and the table gives all
three. The plan allows a 1% change from 3.07 to 3.6 V, and por_100us at ff_hot needs 2% or
less. Both are missed at ff_hot.

| corner | 3.07 V (mA) | 3.6 V (mA) | change |
|---|---|---|---|
| tt | 3.526 | 3.624 | 2.7% |
| ss_cold | 2.581 | 2.631 | 1.9% |
| ff_hot | 4.496 | 4.709 | 4.5% |

## Inductance per picofarad at each node

`make weights` adds 10 fF at one node at a time and reports the change of the inductance at
100 MHz, in nH per pF. The weight at L is K, the weight at X is R_X^2 and the weight at the
pad is (R_X - Rs)^2. The weights at n1, n2 and the return node are the lag terms of the loop,
and the weight at s1 is negative because capacitance there lowers the degeneration at RF.
The node capacitances themselves come with the model and are not reported yet.

| corner | L (nH) | L | X | pad | n1 | n2 | ret | s1 |
|---|---|---|---|---|---|---|---|---|
| tt | -51.0 | -104.4 | -34.9 | -26.5 | -50.1 | -45.5 | -58.3 | 28.0 |
| ss_cold | -54.7 | -119.9 | -38.6 | -29.0 | -57.3 | -52.6 | -67.2 | 31.5 |
| ff_hot | -48.3 | -91.9 | -31.9 | -24.4 | -45.2 | -39.2 | -51.6 | 24.5 |

The cmim (2 x 2 um, about 6 fF) adds about 0.7 nH at tt, 1.3% of the inductance.

## Pad level and crossings

zin, step and wake were run with the pad at 1.08 and 1.32 V, and zin, step, wake and
por_1us at the two crossings. Every step and wake figure stayed below 33 ns and every
por_1us figure below 0.1 us.

| case | L at 100 MHz (nH) | Re(Zin) (ohm) | active power (mW) |
|---|---|---|---|
| tt, pad 1.08 V | -59.6 | -184.0 | 7.9 |
| tt, pad 1.32 V | -57.2 | -170.8 | 16.1 |
| ss_cold, pad 1.08 V | -74.5 | -207.3 | 4.5 |
| ss_cold, pad 1.32 V | -55.0 | -170.7 | 11.4 |
| ff_hot, pad 1.08 V | -51.5 | -169.2 | 12.3 |
| ff_hot, pad 1.32 V | -57.9 | -168.7 | 21.8 |
| ss_cold at 3.6 V, pad 1.2 V | -50.8 | -168.5 | 9.5 |
| ss_cold at 3.6 V, pad 1.08 V | -71.3 | -204.0 | not run |
| ff_hot at 3.0 V, pad 1.2 V | -59.6 | -180.8 | 13.3 |
| ff_hot at 3.0 V, pad 1.32 V | -87.9 | -226.9 | not run |

The power row of the specification is stated at 3.3 V and 27 C with the pad at its nominal
level. With the pad at 1.32 V the power at tt is 16.1 mW.

## Noise

The open-circuit noise voltage at the pad at 100 MHz, from .noise, is 5.02 nV/rtHz at tt,
4.31 at ss_cold and 5.68 at ff_hot. The kit's rppd makes thermal noise in .noise: a lone
1 kohm rppd in a scratch deck gave 4.06 nV/rtHz against 4.07 from 4kTR.

## Power-down state

A scratch run at tt compared the node voltages at the wake event, after 20 us of
power-down, with the operating point of the power-down state. Every node of the core and
the bias agreed within 2 mV, so the wake bench starts from the power-down dc solution.

## Not run

The crossings of passive and transistor corners (slow resistors and capacitors with fast
transistors, and the reverse) were not run, because the locked corners tie them together.
No layout exists, so nothing was extracted.
