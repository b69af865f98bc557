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

## Crossings of passives and transistors

`make crossings` runs the zin, wake and por_1us benches through `signoff sim
sweeps/crossings.toml BENCH --corner NAME --at vpad=1.08,1.2,1.32 --samples 0` on the
schematic netlists, one run folder for each bench and corner. `--samples 0` leaves out the
mismatch samples of the zin rows. The configuration includes `signoff/odenic.toml`, so it
has the same benches, cells and library, and adds eight corners of its own. It lies outside
`signoff/`, so CI does not run it.

The corners cross the passive corners against the transistor corners, the reverse of the
locked pairing. Slow transistors run with bcs resistors, capacitors and bipolars (low sheet
resistance and capacitance), and fast transistors with wcs ones. Each pair runs at -40 C
(cold) and 85 C (hot), at 3.0 V and 3.6 V, with EN at 1.08 V, the low end of its level. A
name such as ss_bcs_hot_3v0 gives the transistor corner, the passive corner, the temperature
and the supply.

Each of the 72 runs in the table printed its figures. The script `sweeps/crossings.py`
collects them from the logs of `signoff sim`.

| corner | vpad (V) | l_100m_nh | re_100m_ohm | l_ratio_300_50 | wake_ns | settle_ns (wake) | p_active_mw | settle_us (por_1us) |
|---|---|---|---|---|---|---|---|---|
| ss_bcs_cold_3v0 | 1.08 | -63.4 | -192.8 | 0.937 | 27.2 | 28.2 | 5.00 | 0.00 |
| ss_bcs_cold_3v0 | 1.2 | -46.8 | -162.1 | 0.940 | 25.9 | 28.1 | 8.58 | 0.00 |
| ss_bcs_cold_3v0 | 1.32 | -47.4 | -162.5 | 0.905 | 25.9 | 28.2 | 12.67 | 0.00 |
| ss_bcs_cold_3v6 | 1.08 | -60.3 | -188.9 | 0.957 | 19.7 | 19.7 | 6.22 | 0.04 |
| ss_bcs_cold_3v6 | 1.2 | -42.7 | -155.7 | 0.963 | 19.2 | 20.3 | 10.66 | 0.04 |
| ss_bcs_cold_3v6 | 1.32 | -39.4 | -145.5 | 0.928 | 19.2 | 22.6 | 15.99 | 0.07 |
| ss_bcs_hot_3v0 | 1.08 | -90.4 | -234.1 | 0.902 | 33.7 | 34.4 | 5.30 | 0.00 |
| ss_bcs_hot_3v0 | 1.2 | -74.2 | -209.7 | 0.903 | 32.1 | 33.3 | 7.98 | 0.00 |
| ss_bcs_hot_3v0 | 1.32 | -74.6 | -214.2 | 0.887 | 31.4 | 33.5 | 10.89 | 0.00 |
| ss_bcs_hot_3v6 | 1.08 | -82.3 | -225.4 | 0.921 | 27.4 | 28.4 | 6.73 | 0.09 |
| ss_bcs_hot_3v6 | 1.2 | -63.0 | -194.6 | 0.930 | 27.0 | 28.0 | 10.16 | 0.09 |
| ss_bcs_hot_3v6 | 1.32 | -56.8 | -182.9 | 0.919 | 25.7 | 28.2 | 14.10 | 0.10 |
| ff_wcs_cold_3v0 | 1.08 | -45.6 | -149.4 | 0.940 | 20.8 | 23.7 | 9.67 | 0.00 |
| ff_wcs_cold_3v0 | 1.2 | -53.4 | -151.7 | 0.855 | 23.6 | 26.6 | 14.09 | 0.00 |
| ff_wcs_cold_3v0 | 1.32 | -109.5 | -207.1 | 0.734 | 25.5 | 30.3 | 17.90 | 0.00 |
| ff_wcs_cold_3v6 | 1.08 | -42.1 | -145.3 | 0.962 | 12.9 | 15.4 | 11.85 | 0.00 |
| ff_wcs_cold_3v6 | 1.2 | -44.5 | -140.4 | 0.926 | 14.8 | 18.7 | 17.44 | 0.03 |
| ff_wcs_cold_3v6 | 1.32 | -72.5 | -168.1 | 0.855 | 17.8 | 21.8 | 22.69 | 0.08 |
| ff_wcs_hot_3v0 | 1.08 | -67.7 | -191.5 | 0.893 | 28.7 | 32.0 | 8.86 | 0.00 |
| ff_wcs_hot_3v0 | 1.2 | -71.0 | -191.7 | 0.834 | 29.9 | 34.8 | 12.06 | 0.00 |
| ff_wcs_hot_3v0 | 1.32 | -110.2 | -237.6 | 0.736 | 32.6 | 35.8 | 15.01 | 0.00 |
| ff_wcs_hot_3v6 | 1.08 | -61.9 | -183.5 | 0.941 | 21.2 | 24.2 | 10.91 | 0.02 |
| ff_wcs_hot_3v6 | 1.2 | -60.1 | -174.3 | 0.911 | 22.4 | 26.7 | 15.02 | 0.05 |
| ff_wcs_hot_3v6 | 1.32 | -76.7 | -188.2 | 0.842 | 25.5 | 30.0 | 19.16 | 0.08 |

Nine figures are outside their limits. The inductance at 100 MHz is beyond -75 nH in five
cases.

| corner | pad (V) | L at 100 MHz (nH) |
|---|---|---|
| ss_bcs_hot_3v0 | 1.08 | -90.4 |
| ss_bcs_hot_3v6 | 1.08 | -82.3 |
| ff_wcs_cold_3v0 | 1.32 | -109.5 |
| ff_wcs_hot_3v0 | 1.32 | -110.2 |
| ff_wcs_hot_3v6 | 1.32 | -76.7 |

Re(Zin) at 100 MHz is smaller in magnitude than 150 ohm in four cases.

| corner | pad (V) | Re(Zin) at 100 MHz (ohm) |
|---|---|---|
| ss_bcs_cold_3v6 | 1.32 | -145.5 |
| ff_wcs_cold_3v0 | 1.08 | -149.4 |
| ff_wcs_cold_3v6 | 1.08 | -145.3 |
| ff_wcs_cold_3v6 | 1.2 | -140.4 |

The other figures are within their limits. L(300 MHz)/L(50 MHz) lies between 0.734 and 0.963,
the supply current settles within 33.7 ns of EN, the pad within 35.8 ns, and the supply
current after the 1 us power-on ramp within 0.10 us. The active power reaches 22.7 mW at
ff_wcs_cold_3v6 with the pad at 1.32 V. The power row is stated at 3.3 V and 27 C only, so
these powers are not judged. Four of the five large inductances come with a cascode out of
saturation in the headroom runs below. At ff_wcs_hot_3v6 with the pad at 1.32 V both cascodes
keep 167 mV or more.

## Headroom

`make headroom` runs `benches/headroom.sp`, one operating point of the whole circuit in the
reference environment of the zin bench. For each device that must stay saturated it prints
`margin_<block>_<device>_mv`, the magnitude of VDS less that of the saturation voltage, in
mV. Both come from the vds and vdss values of the PSP device inside the kit's MOS subcircuit.
A negative margin means that VDS is below the saturation voltage. The devices are named in
four lists at the top of the bench's control block, for the core and the bias, nMOS and pMOS.
A name that no longer exists makes ngspice fail the run, and the table then stops on it.

The runs are `signoff sim sweeps/crossings.toml headroom --corner NAME --at vdd=3.0,3.6 --at
vpad=1.08,1.2,1.32 --schematic` at tt, ss_cold, ff_hot and the eight crossing corners, on
the schematic netlists. The supply of `--at` replaces the corner's own, so the two crossing
corners of a pair that differ only in supply give the same six cases, and 33 of the 66 cases
are distinct. The script `sweeps/headroom.py` prints the smallest margin of each device, then
every case. No margin tripped the unit-prefix check of signoff, so the bench lists no
`as_printed` figure.

| device | smallest margin (mV) | corner | vdd (V) | vpad (V) |
|---|---|---|---|---|
| core_m2c | -345.4 | ff_hot | 3.0 | 1.32 |
| core_m1c | -322.1 | ss_bcs_hot_3v0 | 3.0 | 1.32 |
| bias_m6 | -178.2 | ss_bcs_hot_3v0 | 3.0 | 1.08 |
| bias_m5 | -61.1 | ss_bcs_hot_3v0 | 3.0 | 1.08 |
| core_m1 | 26.6 | ff_wcs_cold_3v0 | 3.0 | 1.32 |
| core_m2 | 99.6 | ff_wcs_cold_3v0 | 3.0 | 1.32 |
| bias_m1 | 533.3 | ff_wcs_hot_3v0 | 3.0 | 1.08 |
| bias_mn2 | 635.3 | ff_wcs_hot_3v0 | 3.0 | 1.08 |
| bias_m3 | 658.2 | ff_wcs_hot_3v0 | 3.0 | 1.08 |
| core_md | 752.3 | ff_wcs_hot_3v0 | 3.0 | 1.08 |
| bias_mp1 | 786.4 | ff_wcs_hot_3v0 | 3.0 | 1.08 |
| bias_mp2 | 786.4 | ff_wcs_hot_3v0 | 3.0 | 1.08 |
| bias_mn1 | 853.7 | ff_wcs_hot_3v0 | 3.0 | 1.08 |
| bias_m2 | 1481.4 | ss_bcs_hot_3v0 | 3.0 | 1.08 |
| bias_m4 | 1695.7 | ss_bcs_hot_3v0 | 3.0 | 1.08 |

Four devices leave saturation. The table gives their margins in mV for each distinct case,
with the least margins of M1 and M2 over the three pad levels. The bias margins do not depend
on the pad, and are given at 1.2 V. Names drop the _3v0 of the crossing corners.

| corner | VDD (V) | M1C 1.08 | M1C 1.2 | M1C 1.32 | M2C 1.08 | M2C 1.2 | M2C 1.32 | M1 least | M2 least | bias M5 | bias M6 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.0 | 164 | -6 | -157 | -69 | -154 | -245 | 253 | 372 | 337 | -41 |
| tt | 3.6 | 717 | 539 | 366 | 335 | 238 | 132 | 329 | 616 | 900 | 378 |
| ss_cold | 3.0 | 335 | 161 | -4 | 41 | -43 | -136 | 389 | 536 | 427 | 26 |
| ss_cold | 3.6 | 895 | 719 | 544 | 509 | 415 | 307 | 436 | 720 | 995 | 498 |
| ff_hot | 3.0 | -31 | -187 | -316 | -169 | -255 | -345 | 120 | 226 | 204 | -105 |
| ff_hot | 3.6 | 507 | 331 | 165 | 120 | 24 | -78 | 242 | 538 | 761 | 208 |
| ss_bcs_cold | 3.0 | 214 | 34 | -130 | -34 | -113 | -203 | 428 | 520 | 278 | -79 |
| ss_bcs_cold | 3.6 | 770 | 584 | 399 | 302 | 211 | 108 | 499 | 831 | 841 | 264 |
| ss_bcs_hot | 3.0 | -25 | -182 | -322 | -129 | -194 | -267 | 456 | 510 | -61 | -178 |
| ss_bcs_hot | 3.6 | 472 | 298 | 126 | -25 | -94 | -169 | 648 | 989 | 444 | -67 |
| ff_wcs_cold | 3.0 | 327 | 153 | 11 | 189 | 70 | -49 | 27 | 100 | 693 | 317 |
| ff_wcs_cold | 3.6 | 887 | 706 | 547 | 693 | 566 | 434 | 57 | 197 | 1262 | 824 |
| ff_wcs_hot | 3.0 | 143 | -13 | -148 | -77 | -166 | -260 | 91 | 241 | 415 | 35 |
| ff_wcs_hot | 3.6 | 695 | 528 | 373 | 376 | 275 | 167 | 159 | 428 | 979 | 506 |

The pMOS cascode M2C is out of saturation in 22 of the 33 cases. At 3.0 V it is out at every
corner and pad level except ss_cold at 1.08 V and ff_wcs_cold at 1.08 and 1.2 V. At 3.6 V it
is out at ff_hot with the pad at 1.32 V and at ss_bcs_hot at every pad level. The nMOS
cascode M1C is out in 12 cases, all at 3.0 V, down to -322 mV at ss_bcs_hot with the pad at
1.32 V. In the bias, M6, which sinks the current of the VBP stack, is out at 3.0 V at tt,
ff_hot, ss_bcs_cold and ss_bcs_hot, and at 3.6 V at ss_bcs_hot, down to -178 mV. M5 is out at
ss_bcs_hot and 3.0 V by 61 mV. M1 and M2 stay saturated in every case, with 26.6 mV and
99.6 mV left at ff_wcs_cold, 3.0 V and the pad at 1.32 V.

## Mismatch at ss_cold with the pad at 1.08 V

`make mismatch_cold` runs `signoff sim signoff/odenic.toml zin --corner ss_cold --at
vpad=1.08 --samples 20`, 20 fixed-seed mismatch samples on the schematic netlists, and
`sweeps/mismatch.py` prints the spread of l_100m_nh from the run's values. The nominal
inductance there is -74.5 nH.

| least (nH) | greatest (nH) | mean (nH) | sigma (nH) | sigma/mean |
|---|---|---|---|---|
| -77.41 | -73.50 | -75.41 | 1.11 | 1.47% |

Twelve of the 20 samples are beyond -75 nH, and signoff reports the row l_100m_mismatch as
missed at this case. The row itself runs with the pad at 1.2 V.

## Noise

The open-circuit noise voltage at the pad at 100 MHz, from .noise, is 5.02 nV/rtHz at tt,
4.31 at ss_cold and 5.68 at ff_hot. The kit's rppd makes thermal noise in .noise: a lone
1 kohm rppd in a scratch deck gave 4.06 nV/rtHz against 4.07 from 4kTR.

## Power-down state

A scratch run at tt compared the node voltages at the wake event, after 20 us of
power-down, with the operating point of the power-down state. Every node of the core and
the bias agreed within 2 mV, so the wake bench starts from the power-down dc solution.

## Not run

Typical transistors and the sf and fs corners were not crossed with the passive corners,
and the crossing corners had no mismatch runs. The headroom bench was not run at 3.3 V.
No layout exists, so nothing was extracted.
