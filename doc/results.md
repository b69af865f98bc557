# Results outside the sign-off rows

These runs were made with `signoff sim`, with the core simulated from its extracted layout
(Magic, capacitance only) and the bias, input and power-down cells from their schematics with
estimated wire loads, and with the pad and REF at 1.3 V (1.17 to 1.43 V), unless a section says
otherwise. The rows of the specification and the project's own rows are in the README.

## Wiring budget of the drawn core

Before the core was redrawn at the sizes of the centred design point, the weights bench ran at
ss_cold with the pad at 1.17 V, the worst locked case, on the schematic with its estimated wire
loads, with probes to ground and between nodes, the cascoded pair's inner nodes n1 and n1r
included. The budgets to ground are the schematic's estimates, with 15 fF on X, and the budgets
between nodes allow 0.5 to 2 fF, -5.87 nH in all. The schematic's estimated loads carried
-2.31 nH there, with nothing between nodes. A net alone is its capacitance to ground, VDD, the
bias and enable lines and the tail switch's node ts, whose weight is nil. `make budget` extracts
the core and puts each figure beside its budget.

| net | weight (nH/pF) | budget (fF) | budget (nH) | extracted (fF) | extracted (nH) |  |
|---|---|---|---|---|---|---|
| L | -124.4 | 15.0 | -1.87 | 24.44 | -3.04 | over |
| X | -64.2 | 15.0 | -0.96 | 24.88 | -1.60 | over |
| n2 | -41.2 | 15.0 | -0.62 | 41.66 | -1.72 | over |
| n1 | -123.0 | 6.0 | -0.74 | 7.53 | -0.93 | over |
| ret | -7.6 | none |  | 30.83 | -0.23 |  |
| n1r | 46.1 | none |  | 11.84 | +0.55 | helps L |
| s1 | 51.3 | none |  | 6.11 | +0.31 | helps L |
| s1r | 40.7 | none |  | 9.90 | +0.40 | helps L |
| t | 45.3 | none |  | 66.12 | +2.99 | helps L |
| X-L | -418.2 | 0.5 | -0.21 | 0.04 | -0.02 | within |
| X-n1 | -414.7 | 1.0 | -0.41 | 3.80 | -1.58 | over |
| L-n2 | -328.3 | 0.5 | -0.16 | 4.40 | -1.44 | over |
| L-VBP | -150.1 | 0.5 | -0.08 | 0.00 | -0.00 | within |
| X-ret | -174.9 | 1.0 | -0.17 | 0.01 | -0.00 | within |
| X-s1 | -121.2 | 2.0 | -0.24 | 4.06 | -0.49 | over |
| n2-ret | -116.6 | 1.0 | -0.12 | 0.56 | -0.07 | within |
| n1-n1r | -95.2 | 1.0 | -0.10 | 3.76 | -0.36 | over |
| X-REFF | -82.4 | 1.0 | -0.08 | 1.60 | -0.13 | over |
| L-s1 | -56.9 | 1.0 | -0.06 | 0.00 | -0.00 | within |
| L-ret | -52.0 | 1.0 | -0.05 | 6.35 | -0.33 | over |
| s1-n1 | -54.5 | none |  | 11.07 | -0.60 |  |
| sum |  |  | -5.87 |  | -8.28 |  |

Ten terms are over, and the sum is -8.28 nH against -5.87 nH. X to n1, X to s1 and L to n2 are
mostly the kit devices' own first metal beside their gates. Magic gives each gate edge about
0.023 fF per um to the metal strip on the diffusion beside it, which is 4.2 fF on each side of
M1's 24 fingers of 7.5 um and 3.7 fF on each side of M2's 32 fingers of 5 um, whatever the
wiring. L's capacitance to ground is mostly M2's sixteen gate pads and gate edges inside the VDD
well (13.0 fF to VDD) and the L bus, 65 um of Metal2 from the first cascode to the stack under
the capacitor plates. n2 carries a 3 um bus over the well for the current density of I2, and
M2's sixteen drain strips lie between source strips at VDD. L to ret comes from the interleaved
M2 and MD, since the L and ret buses run 1 um apart. n1 to n1r comes from their buses, 0.6 um
apart, and from the neighbouring cascode units. t, s1, s1r and n1r help L by +4.25 nH.

At tt the zin bench gives -48.8 nH on the extraction, -42.1 nH on the extraction with its wiring
capacitors taken out, -43.0 nH on the schematic with its estimates and -41.1 nH on the schematic
without them. The drawn wiring thus adds -6.7 nH where the estimates carried -1.9 nH. At ss_cold
with the pad at 1.17 V the extraction gives -60.1 nH against -52.2 nH on the schematic with its
estimates.

## The extracted core with the pre-layout gate fringe

The extracted netlist gives its devices pre_layout=0, which removes the kit model's estimate of
the capacitance between a gate and its own diffusion and contacts. Magic's extraction for this
kit gives none of it back. `make prelayout` puts pre_layout=1 back into the same extracted
netlist and runs the zin bench with its mismatch samples at the three corners
(`sweeps/prelayout.toml`), as a bound on L.

| corner | L (nH) | L(300)/L(50) | Re(Zin) (ohm) | L, 20 mismatch samples (nH) | sign-off L (nH) |
|---|---|---|---|---|---|
| tt | -52.7 | 0.896 | -167.8 | -57.8 to -49.7 | -37.4 |
| ss_cold | -63.7 | 0.900 | -191.0 | -73.7 to -57.8 | -45.6 |
| ff_hot | -47.7 | 0.894 | -156.8 | -50.8 to -45.8 | -33.6 |

Both netlists meet every locked row of L at the three corners. Re(Zin) moves by about 1 ohm,
because the fringe sits mostly on L and so moves the inductance only.

## Whole supply current against VDD

`make supply` sweeps VDD at ff_hot and prints the largest deviation of the whole supply current
from its 3.6 V value over 3.07 to 3.6 V. The plan allows 1%, and por_100us at ff_hot needs 2% or
less. Both are missed, and the own row supply_flat is pending.

| pad (V) | 3.07 V (mA) | 3.6 V (mA) | largest deviation |
|---|---|---|---|
| 1.17 | 5.653 | 6.221 | 9.13% |
| 1.3 | 5.775 | 6.369 | 9.34% |
| 1.43 | 5.850 | 6.476 | 9.67% |

The tail and I2 follow the beta multiplier's current, which rises with VDD through
channel-length modulation, and I2 takes it about twice through VSG2 = VSG(MD) + I1 RL. The
design notes list the three attempts.

## Inductance per picofarad at each node

`make weights` adds 10 fF at one node or between two nodes at a time and reports the change of
the inductance at 100 MHz, in nH per pF. The weight at L is the effective K, and the weights at
X and the pad are about R_X^2 and (R_X - Rs)^2. The weight at n2 is the lag of M2's cascode. The
weights at the pair's sources and the tail node t are positive, because capacitance there
lowers the degeneration at RF. The return node ret is quiet, because MD carries the sum of both
pair halves, and its weight is small.

| corner | L (nH) | L | X | pad | n2 | ret | s1 | s1r | t |
|---|---|---|---|---|---|---|---|---|---|
| tt | -37.4 | -159.2 | -31.3 | -27.8 | -23.2 | -1.8 | 32.5 | 22.0 | 26.7 |
| ss_cold | -45.6 | -198.6 | -40.4 | -36.1 | -31.5 | -2.3 | 36.0 | 23.9 | 29.2 |
| ff_hot | -33.6 | -135.5 | -27.2 | -24.3 | -19.1 | -1.6 | 31.2 | 21.7 | 25.9 |

| corner | X to L | L to n2 | L to ret | L to s1 | X to s1 | X to ret | n2 to ret | X to REFF | L to VBP |
|---|---|---|---|---|---|---|---|---|---|
| tt | -346.9 | -313.5 | -110.2 | -70.2 | -59.4 | -66.1 | -51.6 | -119.7 | -85.6 |
| ss_cold | -438.4 | -401.1 | -136.6 | -95.2 | -78.5 | -85.6 | -69.2 | -133.0 | -142.3 |
| ff_hot | -297.9 | -264.3 | -93.8 | -56.4 | -50.4 | -57.4 | -43.0 | -114.7 | -48.3 |

The trim capacitor C (four units of 1.15 um, about 8 fF) adds about 1.3 nH at tt.

## Crossings of passives and transistors

`make crossings` runs the zin, wake and por_1us benches through `signoff sim
sweeps/crossings.toml BENCH --corner NAME --at vpad=1.17,1.3,1.43 --samples 0`, one run folder
for each bench and corner. The configuration includes `signoff/odenic.toml`, so the core is
extracted, and adds eight corners of its own. It lies outside `signoff/`, so CI does not run it.
Slow transistors run with bcs resistors, capacitors and bipolars, and fast transistors with wcs
ones, each at -40 C (cold) and 85 C (hot), at 3.0 V and 3.6 V, with EN at 1.08 V. A name such as
ss_bcs_hot_3v0 gives the transistor corner, the passive corner, the temperature and the supply.
Each of the 72 runs printed its figures.

| corner | vpad (V) | l_100m_nh | re_100m_ohm | l_ratio_300_50 | wake_ns | settle_ns (wake) | p_active_mw | settle_us (por_1us) |
|---|---|---|---|---|---|---|---|---|
| ss_bcs_cold_3v0 | 1.17 | -37.6 | -187.8 | 1.007 | 56.4 | 64.2 | 10.44 | 0.01 |
| ss_bcs_cold_3v0 | 1.3 | -39.9 | -190.4 | 0.962 | 56.7 | 64.5 | 10.89 | 0.01 |
| ss_bcs_cold_3v0 | 1.43 | -41.1 | -191.1 | 0.946 | 56.5 | 64.3 | 11.24 | 0.01 |
| ss_bcs_cold_3v6 | 1.17 | -30.5 | -164.7 | 1.033 | 91.8 | 111.8 | 14.24 | 0.18 |
| ss_bcs_cold_3v6 | 1.3 | -32.0 | -166.0 | 0.989 | 92.2 | 112.2 | 14.84 | 0.18 |
| ss_bcs_cold_3v6 | 1.43 | -32.6 | -165.8 | 0.976 | 91.7 | 113.7 | 15.32 | 0.18 |
| ss_bcs_hot_3v0 | 1.17 | -35.2 | -176.1 | 1.118 | 127.3 | 149.3 | 13.14 | 0.00 |
| ss_bcs_hot_3v0 | 1.3 | -53.5 | -234.9 | 1.001 | 132.5 | 152.5 | 14.48 | 0.00 |
| ss_bcs_hot_3v0 | 1.43 | -65.6 | -257.6 | 0.931 | 132.4 | 152.4 | 14.85 | 0.00 |
| ss_bcs_hot_3v6 | 1.17 | -28.5 | -154.8 | 1.120 | 94.5 | 116.5 | 17.58 | 0.17 |
| ss_bcs_hot_3v6 | 1.3 | -40.7 | -199.5 | 0.983 | 98.6 | 120.6 | 19.31 | 0.17 |
| ss_bcs_hot_3v6 | 1.43 | -46.2 | -210.7 | 0.923 | 98.0 | 122.0 | 19.84 | 0.17 |
| ff_wcs_cold_3v0 | 1.17 | -33.7 | -143.8 | 0.913 | 118.7 | 144.7 | 9.95 | 0.03 |
| ff_wcs_cold_3v0 | 1.3 | -34.0 | -142.3 | 0.903 | 118.5 | 144.5 | 10.29 | 0.03 |
| ff_wcs_cold_3v0 | 1.43 | -34.5 | -141.5 | 0.894 | 118.9 | 144.9 | 10.56 | 0.03 |
| ff_wcs_cold_3v6 | 1.17 | -20.4 | -99.8 | 1.319 | 84.2 | 99.7 | 20.34 | 0.17 |
| ff_wcs_cold_3v6 | 1.3 | -20.9 | -99.6 | 1.295 | 83.9 | 99.7 | 21.06 | 0.17 |
| ff_wcs_cold_3v6 | 1.43 | -21.5 | -99.4 | 1.274 | 84.3 | 100.2 | 21.62 | 0.17 |
| ff_wcs_hot_3v0 | 1.17 | -43.1 | -171.5 | 0.873 | 110.3 | 138.3 | 13.52 | 0.02 |
| ff_wcs_hot_3v0 | 1.3 | -45.4 | -173.7 | 0.855 | 110.2 | 138.2 | 13.82 | 0.02 |
| ff_wcs_hot_3v0 | 1.43 | -48.2 | -176.8 | 0.839 | 109.7 | 137.7 | 14.03 | 0.02 |
| ff_wcs_hot_3v6 | 1.17 | -34.8 | -150.9 | 0.894 | 85.6 | 111.6 | 18.06 | 0.19 |
| ff_wcs_hot_3v6 | 1.3 | -35.7 | -151.0 | 0.881 | 85.5 | 111.5 | 18.50 | 0.19 |
| ff_wcs_hot_3v6 | 1.43 | -36.5 | -150.9 | 0.871 | 85.7 | 111.8 | 18.83 | 0.19 |

ff_wcs_cold misses limits. It gives Re(Zin) of -141.5 to -143.8 ohm at 3.0 V and -99 ohm at
3.6 V, and at 3.6 V L of -20.4 to -21.5 nH and L(300)/L(50) up to 1.319, because the tail
current is high there. ss_bcs_hot_3v0 gives -65.6 nH with the pad at 1.43 V, inside the limit on
the sign-off netlist, but with the pre-layout gate fringe put back a run at that corner gives
-75.7 nH at 1.3 V and -91.3 nH at 1.43 V, because M2C leaves saturation at the low supply. Both
are listed in signoff/pending. With the fringe put back, ff_wcs_cold at 3.6 V gives -29.3 nH and
a ratio of 1.300. Every wake figure stays below 155 ns and every por_1us figure below 0.2 us.

## Headroom

`make headroom` runs `benches/headroom.sp`, one operating point of the whole circuit in the
reference environment, on the schematic netlists, because it reads the device operating points
by their schematic names. The drawn wiring does not move a dc point. For each device that must
stay saturated it prints the magnitude of VDS less that of the saturation voltage, in mV, from
the vds and vdss values of the PSP device inside the kit's MOS subcircuit. The runs cover tt,
ss_cold, ff_hot and the eight crossing corners at 3.0 and 3.6 V and the pad at 1.17, 1.3 and
1.43 V. The supply of `--at` replaces the corner's own, so 33 of the 66 cases are distinct. The
bias devices M3, M4, M5 and M1 of the beta multiplier, MPR and MD keep 450 mV or more in every
case.

| device | smallest margin (mV) | corner | vdd (V) | vpad (V) |
|---|---|---|---|---|
| core_m2c | -97.0 | ff_hot | 3.0 | 1.43 |
| core_mt | -81.0 | ss_bcs_hot_3v0 | 3.0 | 1.17 |
| bias_mnr | -10.0 | ss_bcs_hot_3v0 | 3.0 | 1.17 |
| core_m2 | 35.8 | ff_hot | 3.0 | 1.43 |
| core_m1 | 374.9 | ff_hot | 3.0 | 1.43 |
| bias_m1 | 457.5 | ff_wcs_hot_3v0 | 3.0 | 1.17 |
| core_md | 691.1 | ff_wcs_hot_3v0 | 3.0 | 1.17 |
| bias_m3 | 801.4 | ff_wcs_hot_3v0 | 3.0 | 1.17 |
| core_m1r | 953.1 | ss_bcs_hot_3v0 | 3.0 | 1.43 |
| bias_mpr | 1006.3 | ff_wcs_cold_3v0 | 3.0 | 1.17 |
| bias_m2 | 1056.7 | ss_bcs_hot_3v0 | 3.0 | 1.17 |
| bias_m4 | 1505.6 | ss_bcs_hot_3v0 | 3.0 | 1.17 |
| bias_m5 | 1779.1 | ss_bcs_hot_3v0 | 3.0 | 1.17 |

| corner | VDD (V) | pad (V) | M1 | M1R | MT | M2 | M2C | MD | bias MNR |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.0 | 1.17 | 882 | 1303 | 56 | 187 | 429 | 799 | 324 |
| tt | 3.0 | 1.3 | 762 | 1185 | 154 | 161 | 310 | 804 | 324 |
| tt | 3.0 | 1.43 | 648 | 1068 | 252 | 140 | 191 | 809 | 324 |
| tt | 3.6 | 1.17 | 1387 | 1873 | 65 | 255 | 860 | 807 | 723 |
| tt | 3.6 | 1.3 | 1264 | 1754 | 163 | 230 | 739 | 813 | 723 |
| tt | 3.6 | 1.43 | 1147 | 1636 | 262 | 210 | 620 | 817 | 723 |
| ss_cold | 3.0 | 1.17 | 1138 | 1392 | 56 | 240 | 722 | 878 | 579 |
| ss_cold | 3.0 | 1.3 | 1018 | 1273 | 154 | 217 | 602 | 884 | 579 |
| ss_cold | 3.0 | 1.43 | 903 | 1154 | 253 | 198 | 483 | 889 | 579 |
| ss_cold | 3.6 | 1.17 | 1575 | 1942 | 56 | 333 | 1041 | 895 | 835 |
| ss_cold | 3.6 | 1.3 | 1448 | 1822 | 154 | 304 | 920 | 900 | 835 |
| ss_cold | 3.6 | 1.43 | 1328 | 1703 | 254 | 282 | 800 | 905 | 835 |
| ff_hot | 3.0 | 1.17 | 603 | 1206 | 49 | 97 | 136 | 726 | 76 |
| ff_hot | 3.0 | 1.3 | 485 | 1088 | 145 | 65 | 18 | 731 | 76 |
| ff_hot | 3.0 | 1.43 | 375 | 972 | 243 | 36 | -97 | 736 | 76 |
| ff_hot | 3.6 | 1.17 | 1088 | 1773 | 61 | 185 | 529 | 735 | 441 |
| ff_hot | 3.6 | 1.3 | 964 | 1654 | 159 | 157 | 409 | 740 | 441 |
| ff_hot | 3.6 | 1.43 | 849 | 1537 | 258 | 135 | 291 | 744 | 441 |
| ss_bcs_cold_3v0 | 3.0 | 1.17 | 1019 | 1332 | 26 | 195 | 622 | 905 | 456 |
| ss_bcs_cold_3v0 | 3.0 | 1.3 | 894 | 1212 | 123 | 168 | 502 | 911 | 456 |
| ss_bcs_cold_3v0 | 3.0 | 1.43 | 777 | 1093 | 221 | 146 | 383 | 916 | 456 |
| ss_bcs_cold_3v0 | 3.6 | 1.17 | 1527 | 1900 | 32 | 263 | 1056 | 914 | 854 |
| ss_bcs_cold_3v0 | 3.6 | 1.3 | 1400 | 1780 | 130 | 234 | 934 | 920 | 854 |
| ss_bcs_cold_3v0 | 3.6 | 1.43 | 1279 | 1660 | 229 | 211 | 814 | 925 | 854 |
| ss_bcs_cold_3v6 | 3.0 | 1.17 | 1019 | 1332 | 26 | 195 | 622 | 905 | 456 |
| ss_bcs_cold_3v6 | 3.0 | 1.3 | 894 | 1212 | 123 | 168 | 502 | 911 | 456 |
| ss_bcs_cold_3v6 | 3.0 | 1.43 | 777 | 1093 | 221 | 146 | 383 | 916 | 456 |
| ss_bcs_cold_3v6 | 3.6 | 1.17 | 1527 | 1900 | 32 | 263 | 1056 | 914 | 854 |
| ss_bcs_cold_3v6 | 3.6 | 1.3 | 1400 | 1780 | 130 | 234 | 934 | 920 | 854 |
| ss_bcs_cold_3v6 | 3.6 | 1.43 | 1279 | 1660 | 229 | 211 | 814 | 925 | 854 |
| ss_bcs_hot_3v0 | 3.0 | 1.17 | 773 | 1216 | -81 | 234 | 228 | 850 | -10 |
| ss_bcs_hot_3v0 | 3.0 | 1.3 | 577 | 1073 | 7 | 127 | 104 | 867 | -10 |
| ss_bcs_hot_3v0 | 3.0 | 1.43 | 455 | 953 | 102 | 88 | -13 | 874 | -10 |
| ss_bcs_hot_3v0 | 3.6 | 1.17 | 1275 | 1781 | -75 | 371 | 587 | 861 | 294 |
| ss_bcs_hot_3v0 | 3.6 | 1.3 | 1077 | 1640 | 15 | 268 | 460 | 877 | 294 |
| ss_bcs_hot_3v0 | 3.6 | 1.43 | 951 | 1519 | 111 | 236 | 340 | 883 | 294 |
| ss_bcs_hot_3v6 | 3.0 | 1.17 | 773 | 1216 | -81 | 234 | 228 | 850 | -10 |
| ss_bcs_hot_3v6 | 3.0 | 1.3 | 577 | 1073 | 7 | 127 | 104 | 867 | -10 |
| ss_bcs_hot_3v6 | 3.0 | 1.43 | 455 | 953 | 102 | 88 | -13 | 874 | -10 |
| ss_bcs_hot_3v6 | 3.6 | 1.17 | 1275 | 1781 | -75 | 371 | 587 | 861 | 294 |
| ss_bcs_hot_3v6 | 3.6 | 1.3 | 1077 | 1640 | 15 | 268 | 460 | 877 | 294 |
| ss_bcs_hot_3v6 | 3.6 | 1.43 | 951 | 1519 | 111 | 236 | 340 | 883 | 294 |
| ff_wcs_cold_3v0 | 3.0 | 1.17 | 1053 | 1395 | 183 | 165 | 674 | 747 | 697 |
| ff_wcs_cold_3v0 | 3.0 | 1.3 | 936 | 1277 | 283 | 146 | 554 | 752 | 697 |
| ff_wcs_cold_3v0 | 3.0 | 1.43 | 823 | 1159 | 383 | 131 | 435 | 756 | 697 |
| ff_wcs_cold_3v0 | 3.6 | 1.17 | 1237 | 1911 | 199 | 173 | 775 | 775 | 744 |
| ff_wcs_cold_3v0 | 3.6 | 1.3 | 1104 | 1792 | 300 | 140 | 651 | 779 | 744 |
| ff_wcs_cold_3v0 | 3.6 | 1.43 | 980 | 1674 | 401 | 115 | 529 | 783 | 744 |
| ff_wcs_cold_3v6 | 3.0 | 1.17 | 1053 | 1395 | 183 | 165 | 674 | 747 | 697 |
| ff_wcs_cold_3v6 | 3.0 | 1.3 | 936 | 1277 | 283 | 146 | 554 | 752 | 697 |
| ff_wcs_cold_3v6 | 3.0 | 1.43 | 823 | 1159 | 383 | 131 | 435 | 756 | 697 |
| ff_wcs_cold_3v6 | 3.6 | 1.17 | 1237 | 1911 | 199 | 173 | 775 | 775 | 744 |
| ff_wcs_cold_3v6 | 3.6 | 1.3 | 1104 | 1792 | 300 | 140 | 651 | 779 | 744 |
| ff_wcs_cold_3v6 | 3.6 | 1.43 | 980 | 1674 | 401 | 115 | 529 | 783 | 744 |
| ff_wcs_hot_3v0 | 3.0 | 1.17 | 748 | 1282 | 92 | 167 | 244 | 691 | 207 |
| ff_wcs_hot_3v0 | 3.0 | 1.3 | 632 | 1165 | 190 | 142 | 126 | 696 | 207 |
| ff_wcs_hot_3v0 | 3.0 | 1.43 | 522 | 1049 | 288 | 119 | 10 | 700 | 207 |
| ff_wcs_hot_3v0 | 3.6 | 1.17 | 1246 | 1852 | 103 | 240 | 668 | 699 | 603 |
| ff_wcs_hot_3v0 | 3.6 | 1.3 | 1127 | 1735 | 202 | 217 | 548 | 704 | 603 |
| ff_wcs_hot_3v0 | 3.6 | 1.43 | 1013 | 1618 | 301 | 199 | 429 | 708 | 603 |
| ff_wcs_hot_3v6 | 3.0 | 1.17 | 748 | 1282 | 92 | 167 | 244 | 691 | 207 |
| ff_wcs_hot_3v6 | 3.0 | 1.3 | 632 | 1165 | 190 | 142 | 126 | 696 | 207 |
| ff_wcs_hot_3v6 | 3.0 | 1.43 | 522 | 1049 | 288 | 119 | 10 | 700 | 207 |
| ff_wcs_hot_3v6 | 3.6 | 1.17 | 1246 | 1852 | 103 | 240 | 668 | 699 | 603 |
| ff_wcs_hot_3v6 | 3.6 | 1.3 | 1127 | 1735 | 202 | 217 | 548 | 704 | 603 |
| ff_wcs_hot_3v6 | 3.6 | 1.43 | 1013 | 1618 | 301 | 199 | 429 | 708 | 603 |

The tail keeps 49 to 65 mV with the pad at 1.17 V at every locked corner, under the 100 mV
target, because the pair's sources sit one VGS below the pad. M2C and M2 fall short at ff_hot
with 3.0 V and the pad at 1.43 V. These cases are listed in signoff/pending.

## Mismatch at ss_cold with the pad at 1.17 V

`make mismatch_cold` runs the 20 fixed-seed samples of the zin bench at ss_cold with the pad and
REF at 1.17 V. The inductance at 100 MHz spans -52.85 to -42.21 nH, mean -46.50 nH, sigma
2.860 nH (6.15% of the mean), inside the -75 to -25 nH limit. The sensitivities that set the bias
cell's sizes are in the design notes.

## Drive condition

`make drive` runs the step bench through `signoff sim signoff/odenic.toml step --corner
tt,ss_cold,ff_hot --at rsource=50,60,70,80,90,100,125,150,200,300,500,1000,2000 --samples 0`,
with the core extracted and the bias, input and power-down cells from their schematics. The
parameter rsource is the port's source resistance, 50 ohm by default. Beside settle_ns and
osc_pp_mv the bench prints pad_dc_v and i_supply_ma, the mean pad level and the mean supply
current over the last 200 ns of the transient, where the pad really ends. `sweeps/drive.py`
counts a point as stable where the step settles within 200 ns with at most 0.2 mV of
oscillation, and where both the pad level and the supply current lie within 2% of their values
at the same corner with the 50-ohm source. The boundary of a corner is the largest source
resistance up to which every point from 50 ohm is stable.

| corner | source (ohm) | settle_ns | osc_pp_mv | pad_dc_v | pad change | i_supply_ma | supply change | stable |
|---|---|---|---|---|---|---|---|---|
| tt | 50 | 1.212 | 5.88e-09 | 1.3271 | +0.00% | 4.522 | +0.00% | yes |
| tt | 60 | 1.198 | 3.59e-09 | 1.3290 | +0.14% | 4.533 | +0.25% | yes |
| tt | 70 | 1.311 | 9.07e-09 | 1.3310 | +0.29% | 4.545 | +0.52% | yes |
| tt | 80 | 1.299 | 6.51e-09 | 1.3333 | +0.47% | 4.559 | +0.82% | yes |
| tt | 90 | 1.41 | 1.6e-08 | 1.3359 | +0.66% | 4.574 | +1.16% | yes |
| tt | 100 | 1.533 | 1.23e-09 | 1.3387 | +0.87% | 4.591 | +1.54% | yes |
| tt | 125 | 1.832 | 5.62e-08 | 1.3476 | +1.54% | 4.645 | +2.72% | no: supply +2.72% |
| tt | 150 | 7.51 | 1.24e-08 | 1.3601 | +2.49% | 4.719 | +4.36% | no: pad +2.49%, supply +4.36% |
| tt | 200 | 10.69 | 2.66e-08 | 1.4055 | +5.91% | 4.979 | +10.11% | no: pad +5.91%, supply +10.11% |
| tt | 300 | 7.908 | 1.96e-08 | 1.5613 | +17.65% | 5.702 | +26.10% | no: pad +17.65%, supply +26.10% |
| tt | 500 | 5.677 | 9.08e-08 | 1.7334 | +30.62% | 6.112 | +35.17% | no: pad +30.62%, supply +35.17% |
| tt | 1000 | 1.833 | 8.1e-08 | 1.8949 | +42.79% | 6.224 | +37.65% | no: pad +42.79%, supply +37.65% |
| tt | 2000 | 1.135 | 8.26e-08 | 2.0059 | +51.15% | 6.237 | +37.93% | no: pad +51.15%, supply +37.93% |
| ss_cold | 50 | 1.173 | 8.18e-09 | 1.2781 | +0.00% | 2.934 | +0.00% | yes |
| ss_cold | 60 | 1.166 | 8.11e-10 | 1.2677 | -0.81% | 2.878 | -1.92% | yes |
| ss_cold | 70 | 1.166 | 5.69e-09 | 1.2564 | -1.70% | 2.818 | -3.98% | no: supply -3.98% |
| ss_cold | 80 | 1.281 | 1.52e-08 | 1.2443 | -2.64% | 2.753 | -6.17% | no: pad -2.64%, supply -6.17% |
| ss_cold | 90 | 1.285 | 8.86e-09 | 1.2312 | -3.67% | 2.685 | -8.49% | no: pad -3.67%, supply -8.49% |
| ss_cold | 100 | 1.29 | 1.17e-08 | 1.2173 | -4.76% | 2.614 | -10.91% | no: pad -4.76%, supply -10.91% |
| ss_cold | 125 | 1.295 | 1.45e-08 | 1.1789 | -7.76% | 2.430 | -17.18% | no: pad -7.76%, supply -17.18% |
| ss_cold | 150 | 1.281 | 5.62e-09 | 1.1378 | -10.98% | 2.258 | -23.06% | no: pad -10.98%, supply -23.06% |
| ss_cold | 200 | 1.643 | 2.18e-09 | 1.0610 | -16.99% | 2.017 | -31.27% | no: pad -16.99%, supply -31.27% |
| ss_cold | 300 | 1.255 | 6.78e-10 | 0.9536 | -25.39% | 1.872 | -36.21% | no: pad -25.39%, supply -36.21% |
| ss_cold | 500 | 1.251 | 3.42e-08 | 0.8275 | -35.25% | 1.858 | -36.69% | no: pad -35.25%, supply -36.69% |
| ss_cold | 1000 | 1.273 | 1.54e-09 | 0.6625 | -48.16% | 1.858 | -36.70% | no: pad -48.16%, supply -36.70% |
| ss_cold | 2000 | 1.126 | 1.16e-08 | 0.5303 | -58.51% | 1.858 | -36.69% | no: pad -58.51%, supply -36.69% |
| ff_hot | 50 | 1.2 | 8.91e-10 | 1.3902 | +0.00% | 6.534 | +0.00% | yes |
| ff_hot | 60 | 1.19 | 2.38e-09 | 1.4089 | +1.35% | 6.653 | +1.82% | yes |
| ff_hot | 70 | 1.286 | 1.41e-08 | 1.4295 | +2.83% | 6.781 | +3.78% | no: pad +2.83%, supply +3.78% |
| ff_hot | 80 | 1.398 | 1.08e-08 | 1.4520 | +4.45% | 6.917 | +5.86% | no: pad +4.45%, supply +5.86% |
| ff_hot | 90 | 1.521 | 1.97e-08 | 1.4765 | +6.21% | 7.060 | +8.05% | no: pad +6.21%, supply +8.05% |
| ff_hot | 100 | 1.688 | 4.22e-09 | 1.5027 | +8.09% | 7.207 | +10.29% | no: pad +8.09%, supply +10.29% |
| ff_hot | 125 | 1.768 | 3.59e-09 | 1.5731 | +13.16% | 7.562 | +15.73% | no: pad +13.16%, supply +15.73% |
| ff_hot | 150 | 1.793 | 1.15e-08 | 1.6442 | +18.27% | 7.857 | +20.25% | no: pad +18.27%, supply +20.25% |
| ff_hot | 200 | 1.362 | 6.66e-08 | 1.7668 | +27.09% | 8.204 | +25.56% | no: pad +27.09%, supply +25.56% |
| ff_hot | 300 | 1.374 | 5.68e-08 | 1.9321 | +38.98% | 8.381 | +28.26% | no: pad +38.98%, supply +28.26% |
| ff_hot | 500 | 0.7216 | 5.13e-08 | 2.1225 | +52.68% | 8.362 | +27.97% | no: pad +52.68%, supply +27.97% |
| ff_hot | 1000 | 1 | 3.65e-08 | 2.3192 | +66.82% | 8.169 | +25.02% | no: pad +66.82%, supply +25.02% |
| ff_hot | 2000 | 0.6381 | 3.67e-08 | 2.4370 | +75.30% | 7.970 | +21.97% | no: pad +75.30%, supply +21.97% |

| corner | stable up to (ohm) | first failing (ohm) | reason |
|---|---|---|---|
| tt | 100 | 125 | supply +2.72% |
| ss_cold | 60 | 70 | supply -3.98% |
| ff_hot | 60 | 70 | pad +2.83%, supply +3.78% |
| all | 60 | 70 | ss_cold: supply -3.98%; ff_hot: pad +2.83%, supply +3.78% |

Every point of the sweep settles within 11 ns with less than 1e-6 mV of oscillation, so the
step's own figures would pass the whole sweep. The supply current fails first, at 70 ohm at
ss_cold and ff_hot and at 125 ohm at tt, and the pad's level follows. The input keeps its
negative conductance at dc, so a larger source lets the pad run away from the port's level. At
ss_cold the pad falls to 0.53 V at 2 kohm and the supply current drops by 37%. At tt and ff_hot
the pad rises to 2.01 and 2.44 V and the supply current rises by 22 to 38%. With the 50-ohm
source the pad ends at 1.278, 1.327 and 1.390 V at ss_cold, tt and ff_hot, against 1.32 V at the
port after the step. The pad keeps its operating point up to 60 ohm at every locked corner and
up to 100 ohm at tt.

The same run also printed each point with the pad and REF at 1.17 and 1.43 V, from the row
step_settle_vpad, and the table leaves those runs out. One of them does not settle. At tt with
2 kohm and the pad at 1.43 V, settle_ns reads 3000 ns, because the transient ends flat at
2.028 V, a few millivolts from the operating point that the bench takes as final. That point
lies far outside the stable range found above.

## Noise

The open-circuit noise voltage at the pad at 100 MHz, from .noise at tt, is 8.43 nV/rtHz
against the stretch target of 5 nV/rtHz. The pair puts two input devices and the tail in the
signal path, where the first cut had one input device (5.02 nV/rtHz). The kit's rppd makes
thermal noise in .noise: a lone 1 kohm rppd in a scratch deck gave 4.06 nV/rtHz against 4.07
from 4kTR.

## Not run

Typical transistors and the sf and fs corners were not crossed with the passive corners, and
the crossing corners had no mismatch runs. The headroom bench was not run at 3.3 V. The check
that the power-down state at the wake event equals the power-down operating point was made on
the first cut only. The bias, input and power-down cells and the top cell are not drawn, so
only the core is extracted, and its wire resistance is not extracted. The pre-layout bound was
run on the zin bench alone, at the locked corners and at three crossing corners. No
electromigration check was run. The drive sweep ran at the locked corners only, without mismatch
samples, and with a resistive source only.
