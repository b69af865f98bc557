# Results outside the sign-off rows

These runs were made with `signoff sim` before the bias, input and power-down cells were drawn,
with the core simulated from its extracted layout (Magic, capacitance only, with the kit's
default gate model, `make extracted`) and the other cells from their schematics with estimated
wire loads, and with the pad and
REF at 1.3 V (1.17 to 1.43 V), unless a section says otherwise. The rows of the specification and
the project's own rows are in the README.

## The operating range

`make range` runs the zin bench through `signoff sim sweeps/range.toml zin`, which includes
`signoff/odenic.toml` and adds its own corners. tt_typ, ss_typ and ff_typ are the three MOS
corners with typical passives, each at -40, 27 and 85 C, 3.0, 3.3 and 3.6 V and the pad and REF at
1.17, 1.3 and 1.43 V (81 points). The eight crossings of `make crossings` (slow MOS with bcs
passives, fast MOS with wcs passives, each at -40 and 85 C and at 3.0 and 3.6 V) run at the three
pad levels (24 points). `sweeps/range.py` marks each point against the windows of the l_100m,
l_ratio and re_100m rows. The runs are on the four extracted leaves. All 105 points lie inside.

| figure | worst value | where | margin to the nearer limit |
|---|---|---|---|
| l_100m_nh | -63.45 | ff_wcs_hot_3v0 1.43 | 15.4% |
| l_ratio_300_50 | 1.256 | ss_bcs_hot_3v6 1.17 | 3.3% |
| re_100m_ohm | -165.8 | ff_typ -40 3.6 1.43 | 10.6% |

The worst L and the worst Re(Zin) lie at points that no locked corner carries, since ff_wcs_hot
pairs fast MOS with wcs passives and ff_typ has typical passives. The own rows l_100m_range_worst
and re_100m_range_worst hold the nearest points that the locked corners reach: ss_cold at 85 C,
3.0 V and 1.43 V, and ff_hot at -40 C, 3.6 V and 1.43 V.

| corner | temp (C) | vdd (V) | vpad (V) | L (nH) | L(300)/L(50) | Re (ohm) | windows |
|---|---|---|---|---|---|---|---|
| tt_typ | -40 | 3.0 | 1.17 | -35.0 | 0.951 | -194.4 | inside |
| tt_typ | -40 | 3.0 | 1.3 | -35.3 | 0.890 | -184.8 | inside |
| tt_typ | -40 | 3.0 | 1.43 | -36.2 | 0.841 | -177.4 | inside |
| tt_typ | -40 | 3.3 | 1.17 | -34.1 | 0.959 | -193.3 | inside |
| tt_typ | -40 | 3.3 | 1.3 | -34.2 | 0.898 | -183.7 | inside |
| tt_typ | -40 | 3.3 | 1.43 | -34.7 | 0.849 | -176.1 | inside |
| tt_typ | -40 | 3.6 | 1.17 | -33.4 | 0.964 | -192.4 | inside |
| tt_typ | -40 | 3.6 | 1.3 | -33.4 | 0.902 | -182.7 | inside |
| tt_typ | -40 | 3.6 | 1.43 | -33.9 | 0.853 | -175.2 | inside |
| tt_typ | 27 | 3.0 | 1.17 | -43.2 | 1.033 | -242.5 | inside |
| tt_typ | 27 | 3.0 | 1.3 | -44.7 | 0.951 | -233.6 | inside |
| tt_typ | 27 | 3.0 | 1.43 | -46.9 | 0.886 | -226.7 | inside |
| tt_typ | 27 | 3.3 | 1.17 | -42.0 | 1.046 | -241.2 | inside |
| tt_typ | 27 | 3.3 | 1.3 | -43.1 | 0.964 | -232.1 | inside |
| tt_typ | 27 | 3.3 | 1.43 | -44.8 | 0.901 | -225.1 | inside |
| tt_typ | 27 | 3.6 | 1.17 | -41.1 | 1.054 | -240.1 | inside |
| tt_typ | 27 | 3.6 | 1.3 | -42.1 | 0.972 | -231.0 | inside |
| tt_typ | 27 | 3.6 | 1.43 | -43.7 | 0.908 | -223.9 | inside |
| tt_typ | 85 | 3.0 | 1.17 | -52.3 | 1.105 | -294.5 | inside |
| tt_typ | 85 | 3.0 | 1.3 | -54.9 | 1.004 | -286.4 | inside |
| tt_typ | 85 | 3.0 | 1.43 | -58.5 | 0.923 | -280.3 | inside |
| tt_typ | 85 | 3.3 | 1.17 | -50.7 | 1.125 | -292.8 | inside |
| tt_typ | 85 | 3.3 | 1.3 | -52.8 | 1.024 | -284.5 | inside |
| tt_typ | 85 | 3.3 | 1.43 | -55.6 | 0.946 | -278.1 | inside |
| tt_typ | 85 | 3.6 | 1.17 | -49.6 | 1.137 | -291.4 | inside |
| tt_typ | 85 | 3.6 | 1.3 | -51.5 | 1.036 | -283.0 | inside |
| tt_typ | 85 | 3.6 | 1.43 | -54.1 | 0.957 | -276.5 | inside |
| ss_typ | -40 | 3.0 | 1.17 | -38.9 | 0.959 | -209.5 | inside |
| ss_typ | -40 | 3.0 | 1.3 | -38.7 | 0.901 | -198.2 | inside |
| ss_typ | -40 | 3.0 | 1.43 | -39.3 | 0.851 | -189.6 | inside |
| ss_typ | -40 | 3.3 | 1.17 | -37.8 | 0.969 | -208.3 | inside |
| ss_typ | -40 | 3.3 | 1.3 | -37.3 | 0.911 | -197.0 | inside |
| ss_typ | -40 | 3.3 | 1.43 | -37.4 | 0.864 | -188.2 | inside |
| ss_typ | -40 | 3.6 | 1.17 | -37.1 | 0.974 | -207.4 | inside |
| ss_typ | -40 | 3.6 | 1.3 | -36.4 | 0.916 | -196.1 | inside |
| ss_typ | -40 | 3.6 | 1.43 | -36.4 | 0.869 | -187.2 | inside |
| ss_typ | 27 | 3.0 | 1.17 | -46.5 | 1.049 | -257.1 | inside |
| ss_typ | 27 | 3.0 | 1.3 | -47.6 | 0.968 | -246.8 | inside |
| ss_typ | 27 | 3.0 | 1.43 | -49.6 | 0.900 | -238.8 | inside |
| ss_typ | 27 | 3.3 | 1.17 | -45.0 | 1.066 | -255.7 | inside |
| ss_typ | 27 | 3.3 | 1.3 | -45.6 | 0.986 | -245.2 | inside |
| ss_typ | 27 | 3.3 | 1.43 | -46.8 | 0.922 | -237.1 | inside |
| ss_typ | 27 | 3.6 | 1.17 | -44.1 | 1.076 | -254.6 | inside |
| ss_typ | 27 | 3.6 | 1.3 | -44.5 | 0.995 | -244.1 | inside |
| ss_typ | 27 | 3.6 | 1.43 | -45.5 | 0.931 | -235.8 | inside |
| ss_typ | 85 | 3.0 | 1.17 | -55.1 | 1.133 | -308.2 | inside |
| ss_typ | 85 | 3.0 | 1.3 | -57.3 | 1.029 | -299.0 | inside |
| ss_typ | 85 | 3.0 | 1.43 | -60.7 | 0.942 | -291.9 | inside |
| ss_typ | 85 | 3.3 | 1.17 | -53.1 | 1.159 | -306.4 | inside |
| ss_typ | 85 | 3.3 | 1.3 | -54.6 | 1.057 | -297.0 | inside |
| ss_typ | 85 | 3.3 | 1.43 | -57.0 | 0.975 | -289.6 | inside |
| ss_typ | 85 | 3.6 | 1.17 | -51.9 | 1.174 | -305.1 | inside |
| ss_typ | 85 | 3.6 | 1.3 | -53.2 | 1.071 | -295.6 | inside |
| ss_typ | 85 | 3.6 | 1.43 | -55.2 | 0.990 | -288.1 | inside |
| ff_typ | -40 | 3.0 | 1.17 | -32.5 | 0.938 | -182.6 | inside |
| ff_typ | -40 | 3.0 | 1.3 | -33.3 | 0.875 | -174.3 | inside |
| ff_typ | -40 | 3.0 | 1.43 | -34.5 | 0.826 | -168.0 | inside |
| ff_typ | -40 | 3.3 | 1.17 | -31.7 | 0.944 | -181.5 | inside |
| ff_typ | -40 | 3.3 | 1.3 | -32.3 | 0.880 | -173.2 | inside |
| ff_typ | -40 | 3.3 | 1.43 | -33.3 | 0.832 | -166.8 | inside |
| ff_typ | -40 | 3.6 | 1.17 | -31.1 | 0.948 | -180.6 | inside |
| ff_typ | -40 | 3.6 | 1.3 | -31.6 | 0.884 | -172.3 | inside |
| ff_typ | -40 | 3.6 | 1.43 | -32.6 | 0.834 | -165.8 | inside |
| ff_typ | 27 | 3.0 | 1.17 | -41.5 | 1.007 | -231.5 | inside |
| ff_typ | 27 | 3.0 | 1.3 | -43.4 | 0.927 | -223.8 | inside |
| ff_typ | 27 | 3.0 | 1.43 | -45.9 | 0.865 | -217.9 | inside |
| ff_typ | 27 | 3.3 | 1.17 | -40.4 | 1.018 | -230.1 | inside |
| ff_typ | 27 | 3.3 | 1.3 | -42.1 | 0.937 | -222.3 | inside |
| ff_typ | 27 | 3.3 | 1.43 | -44.2 | 0.875 | -216.3 | inside |
| ff_typ | 27 | 3.6 | 1.17 | -39.6 | 1.025 | -229.0 | inside |
| ff_typ | 27 | 3.6 | 1.3 | -41.2 | 0.943 | -221.2 | inside |
| ff_typ | 27 | 3.6 | 1.43 | -43.2 | 0.881 | -215.1 | inside |
| ff_typ | 85 | 3.0 | 1.17 | -51.4 | 1.066 | -284.6 | inside |
| ff_typ | 85 | 3.0 | 1.3 | -54.5 | 0.970 | -277.6 | inside |
| ff_typ | 85 | 3.0 | 1.43 | -58.3 | 0.895 | -272.4 | inside |
| ff_typ | 85 | 3.3 | 1.17 | -49.9 | 1.081 | -282.8 | inside |
| ff_typ | 85 | 3.3 | 1.3 | -52.7 | 0.985 | -275.7 | inside |
| ff_typ | 85 | 3.3 | 1.43 | -56.0 | 0.911 | -270.3 | inside |
| ff_typ | 85 | 3.6 | 1.17 | -48.9 | 1.092 | -281.3 | inside |
| ff_typ | 85 | 3.6 | 1.3 | -51.5 | 0.994 | -274.1 | inside |
| ff_typ | 85 | 3.6 | 1.43 | -54.6 | 0.919 | -268.6 | inside |
| ss_bcs_cold_3v0 |  |  | 1.17 | -33.2 | 1.036 | -201.8 | inside |
| ss_bcs_cold_3v0 |  |  | 1.3 | -33.2 | 0.965 | -191.5 | inside |
| ss_bcs_cold_3v0 |  |  | 1.43 | -34.0 | 0.904 | -183.6 | inside |
| ss_bcs_cold_3v6 |  |  | 1.17 | -31.3 | 1.058 | -199.8 | inside |
| ss_bcs_cold_3v6 |  |  | 1.3 | -30.9 | 0.989 | -189.3 | inside |
| ss_bcs_cold_3v6 |  |  | 1.43 | -30.9 | 0.931 | -181.1 | inside |
| ss_bcs_hot_3v0 |  |  | 1.17 | -50.0 | 1.200 | -299.1 | inside |
| ss_bcs_hot_3v0 |  |  | 1.3 | -52.3 | 1.082 | -290.9 | inside |
| ss_bcs_hot_3v0 |  |  | 1.43 | -55.9 | 0.983 | -284.7 | inside |
| ss_bcs_hot_3v6 |  |  | 1.17 | -46.6 | 1.256 | -295.8 | inside |
| ss_bcs_hot_3v6 |  |  | 1.3 | -47.8 | 1.141 | -287.2 | inside |
| ss_bcs_hot_3v6 |  |  | 1.43 | -49.6 | 1.049 | -280.3 | inside |
| ff_wcs_cold_3v0 |  |  | 1.17 | -37.3 | 0.898 | -188.2 | inside |
| ff_wcs_cold_3v0 |  |  | 1.3 | -38.1 | 0.843 | -179.7 | inside |
| ff_wcs_cold_3v0 |  |  | 1.43 | -39.5 | 0.801 | -173.2 | inside |
| ff_wcs_cold_3v6 |  |  | 1.17 | -35.8 | 0.906 | -186.2 | inside |
| ff_wcs_cold_3v6 |  |  | 1.3 | -36.4 | 0.850 | -177.6 | inside |
| ff_wcs_cold_3v6 |  |  | 1.43 | -37.5 | 0.808 | -171.0 | inside |
| ff_wcs_hot_3v0 |  |  | 1.17 | -55.8 | 1.049 | -291.2 | inside |
| ff_wcs_hot_3v0 |  |  | 1.3 | -59.3 | 0.955 | -284.0 | inside |
| ff_wcs_hot_3v0 |  |  | 1.43 | -63.5 | 0.882 | -278.6 | inside |
| ff_wcs_hot_3v6 |  |  | 1.17 | -53.3 | 1.071 | -288.1 | inside |
| ff_wcs_hot_3v6 |  |  | 1.3 | -56.4 | 0.975 | -280.7 | inside |
| ff_wcs_hot_3v6 |  |  | 1.43 | -59.9 | 0.903 | -275.0 | inside |

## Mismatch at the worst point of the range

`make mismatch_worst` runs the 20 fixed-seed samples of the zin bench at ff_wcs_hot_3v0 with the
pad and REF at 1.43 V, the point of the range with the largest magnitude of L, on the four
extracted leaves. L at 100 MHz spans -66.67 to -60.44 nH, mean -63.75 nH, sigma 1.37 nH (2.15% of
the mean), inside the -75 to -25 nH limit. The same run gives L(300)/L(50) from 0.872 to 0.895
and Re(Zin) from -285.7 to -272.7 ohm over the samples. Its own rows at that point read -84.4 nH
with REF 20 mV above the pad, which stands in signoff/pending.

## The bound on signoff's own extraction

`make bound` runs the zin bench with its mismatch samples at the three corners on signoff's own
extractions of the four drawn leaves, whose devices carry pre_layout=0 (`sweeps/bound.toml`). It
misses the l_100m row at every corner, and the row l_100m_bound in signoff/pending holds it. The
design notes give the cause and three attempts. The sign-off L is the zin bench on the sign-off
netlists of the same leaves (CI run).

| corner | L (nH) | L(300)/L(50) | L(20)/L(100) | Re(Zin) (ohm) | L, 20 mismatch samples (nH) | sign-off L (nH) |
|---|---|---|---|---|---|---|
| tt | -15.8 | 1.348 | 1.203 | -234.5 | -17.0 to -14.3 | -43.1 |
| ss_cold | -20.7 | 0.997 | 1.537 | -206.8 | -22.2 to -19.0 | -44.3 |
| ff_hot | -14.1 | 1.970 | 0.503 | -269.6 | -15.2 to -12.7 | -46.7 |

Setting pre_layout=0 on one group of devices at a time (scratch decks on the extraction, tt)
moves L by +14.0 nH through M2, +11.0 nH through the pair, +4.0 nH through M2C, +1.9 nH through
M1C and -4.1 nH through MT. Re(Zin) moves by less than 3 ohm.

## The cmim's share of C at L

The model bench prints the cmim at L (C1 to C4 to VSS and CN to VBT) and its share of C at L:
212.6 fF, 28.4%, at tt, 29.1% at ss_cold and 25.0% at ff_hot, against an aim of 20% or more. In
scratch decks that set the four units of C to half their area in the extraction, L at 100 MHz
moves from -43.9 to -39.9 nH at tt, from -45.1 to -41.0 nH at ss_cold and from -47.5 to -43.6 nH
at ff_hot, 4.0 nH (8.4 to 9.1%) at each, while Re(Zin) moves by less than 0.1 ohm and L(20)/L(100)
by 0.03 at most.

## Headroom

`make headroom` runs `benches/headroom.sp`, one operating point of the whole circuit in the
reference environment, on the schematic netlists, because it reads the device operating points
by their schematic names. For each device that must stay saturated it prints the magnitude of
VDS less that of the saturation voltage, in mV, from the vds and vdss values of the PSP device
inside the kit's MOS subcircuit. The runs cover tt, ss_cold, ff_hot and the eight crossing
corners at 3.0 and 3.6 V and the pad at 1.17, 1.3 and 1.43 V. Every device keeps 106.7 mV or
more, against the target of 100 mV. The table gives each device's smallest margin.

| device | smallest margin (mV) | corner | vdd (V) | vpad (V) |
|---|---|---|---|---|
| bias_mvpr | 106.7 | ss_cold | 3.0 | 1.3 |
| bias_mvpm | 110.4 | ss_cold | 3.0 | 1.17 |
| bias_m1 | 111.7 | ff_wcs_cold_3v0 | 3.0 | 1.17 |
| bias_mvpo | 113.3 | ss_cold | 3.0 | 1.17 |
| bias_m1c | 121.8 | ff_hot | 3.6 | 1.17 |
| bias_mvpmc | 126.7 | ff_hot | 3.6 | 1.17 |
| core_mt | 130.3 | ss_bcs_hot_3v0 | 3.0 | 1.17 |
| bias_m2 | 142.0 | ff_wcs_cold_3v0 | 3.0 | 1.17 |
| bias_mvu | 148.7 | ss_bcs_hot_3v0 | 3.0 | 1.17 |
| bias_m3 | 149.9 | ss_bcs_hot_3v0 | 3.0 | 1.17 |
| bias_m4 | 152.2 | ss_bcs_hot_3v0 | 3.0 | 1.17 |
| bias_m5 | 152.9 | ss_bcs_hot_3v0 | 3.0 | 1.17 |
| bias_mnr | 158.2 | ss_bcs_cold_3v0 | 3.0 | 1.17 |
| bias_m3c | 188.4 | ff_wcs_hot_3v0 | 3.6 | 1.17 |
| core_m2c | 199.0 | ss_bcs_cold_3v0 | 3.0 | 1.43 |
| bias_mnf | 246.6 | ss_bcs_hot_3v0 | 3.0 | 1.43 |
| bias_mvuc | 247.6 | ss_bcs_hot_3v0 | 3.0 | 1.17 |
| core_m1r | 258.2 | ff_wcs_hot_3v0 | 3.0 | 1.43 |
| core_m1 | 293.0 | ff_hot | 3.0 | 1.17 |
| core_m1c | 348.7 | ss_bcs_cold_3v0 | 3.0 | 1.43 |
| core_m2 | 358.7 | ff_hot | 3.0 | 1.43 |
| core_m1rc | 451.7 | ss_bcs_cold_3v0 | 3.0 | 1.43 |
| core_md | 606.2 | ff_wcs_hot_3v0 | 3.0 | 1.17 |
| bias_mbp | 657.0 | ss_bcs_hot_3v0 | 3.0 | 1.17 |
| bias_mvf | 697.6 | ss_bcs_cold_3v0 | 3.0 | 1.17 |
| bias_mpr | 930.8 | ff_wcs_hot_3v0 | 3.0 | 1.17 |
| bias_m2c | 952.5 | ss_bcs_hot_3v0 | 3.0 | 1.17 |
| bias_mvprc | 1091.0 | ss_bcs_hot_3v0 | 3.0 | 1.17 |
| bias_m4c | 1181.1 | ss_bcs_hot_3v0 | 3.0 | 1.17 |
| bias_mbn | 1265.8 | ss_bcs_hot_3v0 | 3.0 | 1.17 |
| bias_mvpoc | 1590.5 | ss_bcs_hot_3v0 | 3.0 | 1.43 |
| bias_m5c | 1610.8 | ss_bcs_hot_3v0 | 3.0 | 1.43 |
| bias_mbf | 1620.6 | ff_wcs_hot_3v0 | 3.0 | 1.17 |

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
| L | -124.4 | 15.0 | -1.87 | 25.14 | -3.13 | over |
| X | -64.2 | 15.0 | -0.96 | 25.98 | -1.67 | over |
| n2 | -41.2 | 15.0 | -0.62 | 41.68 | -1.72 | over |
| n1 | -123.0 | 6.0 | -0.74 | 7.59 | -0.93 | over |
| ret | -7.6 | none |  | 30.83 | -0.23 |  |
| n1r | 46.1 | none |  | 11.84 | +0.55 | helps L |
| s1 | 51.3 | none |  | 6.20 | +0.32 | helps L |
| s1r | 40.7 | none |  | 9.97 | +0.41 | helps L |
| t | 45.3 | none |  | 67.03 | +3.04 | helps L |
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
| sum |  |  | -5.87 |  | -8.40 |  |

Ten terms are over, and the sum is -8.40 nH against -5.87 nH. X to n1, X to s1 and L to n2 are
mostly the kit devices' own first metal beside their gates. Magic gives each gate edge about
0.023 fF per um to the metal strip on the diffusion beside it, which is 4.2 fF on each side of
M1's 24 fingers of 7.5 um and 3.7 fF on each side of M2's 32 fingers of 5 um, whatever the
wiring. L's capacitance to ground is mostly M2's sixteen gate pads and gate edges inside the VDD
well (13.0 fF to VDD) and the L bus, 65 um of Metal2 from the first cascode to the stack under
the capacitor plates. n2 carries a 3 um bus over the well for the current density of I2, and
M2's sixteen drain strips lie between source strips at VDD. L to ret comes from the interleaved
M2 and MD, since the L and ret buses run 1 um apart. n1 to n1r comes from their buses, 0.6 um
apart, and from the neighbouring cascode units. t, s1, s1r and n1r help L by +4.32 nH.

## Wiring budget of the top

The top's nets were given a budget before the top was drawn, from the weights bench at ss_cold
with the pad at 1.17 V and the core extracted (`signoff sim signoff/odenic.toml weights --corner
ss_cold --at vpad=1.17`). `make budget` prints the top's own wiring beside it: the capacitance of
each net in the extraction of the whole circuit (build/extracted/odenic.spice) less that of the
same net in the four leaves' own extractions, with X to REFF counted apart from both nets. VBT,
VBN, EN_H and ENB_H are ac grounds and carry no weight. PAD reads slightly below nil because the
top's neighbours shield a little of the input network's own fringe.

| net | weight (nH/pF) | budget (fF) | budget (nH) | extracted (fF) | extracted (nH) |
|---|---|---|---|---|---|
| PAD | -46.0 | 10.0 | -0.46 | -0.1 | +0.00 |
| X | -50.8 | 5.0 | -0.25 | 1.4 | -0.07 |
| X to REFF | -51.5 | 0.5 | -0.03 | 0.1 | -0.01 |
| REFF | 2.6 | 30.0 | +0.08 | 15.4 | +0.04 |
| VBP | 2.0 | 30.0 | +0.06 | 7.9 | +0.02 |
| VBT | none |  |  | 7.3 |  |
| VBN | none |  |  | 1.9 |  |
| EN_H | none |  |  | 4.0 |  |
| ENB_H | none |  |  | 4.8 |  |

Every net is within its budget. At tt the zin bench gives L = -43.12 nH on the whole extraction
(`signoff sim signoff/odenic_top.toml zin --corner tt`) against -43.10 nH with the four leaves
extracted and joined by the hand-written top (`signoff sim signoff/odenic.toml zin --corner tt`).

## Whole supply current against VDD

`make supply` sweeps VDD at ff_hot and prints the largest deviation of the whole supply current
from its 3.6 V value over 3.07 to 3.6 V. The own row supply_flat holds the same figure at the
three locked corners and both pad ends.

| pad (V) | 3.07 V (mA) | 3.6 V (mA) | largest deviation |
|---|---|---|---|
| 1.17 | 3.774 | 3.798 | 0.63% |
| 1.3 | 3.908 | 3.934 | 0.65% |
| 1.43 | 4.029 | 4.056 | 0.68% |

## Inductance per picofarad at each node

`make weights` adds 10 fF at one node or between two nodes at a time and reports the change of
the inductance at 100 MHz, in nH per pF. The weight at L is the effective K, and the weights at X
and the pad are about R_X^2 and (R_X - Rs)^2. The weight at n2 is the lag of M2's cascode. The
weights at the pair's sources, the reference half's cascode node n1r and the tail node t are
positive, because capacitance there lowers the degeneration at RF.

| corner | L (nH) | L | X | pad | n2 | ret | n1 | s1 | s1r | t |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -43.9 | -107.0 | -57.8 | -53.1 | -35.9 | -7.3 | -98.0 | 48.4 | 39.1 | 43.1 |
| ss_cold | -45.0 | -98.1 | -45.5 | -41.0 | -32.1 | -5.6 | -87.7 | 38.6 | 30.1 | 33.7 |
| ff_hot | -47.5 | -117.8 | -75.2 | -70.2 | -41.2 | -9.2 | -112.8 | 61.1 | 50.8 | 55.2 |

| corner | X to L | X to n1 | L to n2 | X to ret | L to VBP | X to s1 | n2 to ret | n1 to n1r | X to REFF |
|---|---|---|---|---|---|---|---|---|---|
| tt | -365.0 | -351.3 | -282.3 | -155.5 | -128.4 | -102.2 | -101.5 | -79.7 | -69.1 |
| ss_cold | -312.4 | -297.1 | -258.6 | -123.4 | -118.7 | -84.2 | -89.6 | -71.3 | -51.2 |
| ff_hot | -434.6 | -426.3 | -313.5 | -199.0 | -139.0 | -127.3 | -117.2 | -91.0 | -96.3 |

## Drive condition

`make drive` runs the step bench, on the four extracted leaves, through `signoff sim signoff/odenic.toml step --corner
tt,ss_cold,ff_hot --at rsource=50,60,70,80,90,100,125,150,200,300,500,1000,2000 --samples 0`.
The parameter rsource is the port's source resistance, 50 ohm by default. Beside settle_ns and
osc_pp_mv the bench prints pad_dc_v and i_supply_ma, the mean pad level and the mean supply
current over the last 200 ns of the transient. `sweeps/drive.py` counts a point as stable where
the step settles within 200 ns with at most 0.2 mV of oscillation, and where both the pad level
and the supply current lie within 2% of their values at the same corner with the 50-ohm source.
The boundary of a corner is the largest source resistance up to which every point from 50 ohm is
stable.

| corner | source (ohm) | settle_ns | osc_pp_mv | pad_dc_v | pad change | i_supply_ma | supply change | stable |
|---|---|---|---|---|---|---|---|---|
| tt | 50 | 1.963 | 3.04e-09 | 1.2868 | +0.00% | 3.704 | +0.00% | yes |
| tt | 60 | 2.005 | 5.93e-09 | 1.2791 | -0.60% | 3.669 | -0.94% | yes |
| tt | 70 | 2.051 | 6.01e-09 | 1.2710 | -1.23% | 3.633 | -1.91% | yes |
| tt | 80 | 3.488 | 5.73e-09 | 1.2625 | -1.89% | 3.596 | -2.91% | no: supply -2.91% |
| tt | 90 | 3.275 | 3.96e-09 | 1.2536 | -2.58% | 3.558 | -3.94% | no: pad -2.58%, supply -3.94% |
| tt | 100 | 3.211 | 1.41e-08 | 1.2444 | -3.29% | 3.519 | -4.98% | no: pad -3.29%, supply -4.98% |
| tt | 125 | 3.408 | 2.06e-08 | 1.2200 | -5.19% | 3.422 | -7.60% | no: pad -5.19%, supply -7.60% |
| tt | 150 | 2.486 | 7.39e-09 | 1.1944 | -7.18% | 3.330 | -10.10% | no: pad -7.18%, supply -10.10% |
| tt | 200 | 1.567 | 3.21e-08 | 1.1441 | -11.09% | 3.181 | -14.11% | no: pad -11.09%, supply -14.11% |
| tt | 300 | 2.076 | 2.09e-08 | 1.0651 | -17.23% | 3.048 | -17.70% | no: pad -17.23%, supply -17.70% |
| tt | 500 | 3000 | 6.95e-08 | 0.9706 | -24.57% | 3.010 | -18.74% | no: settles in 3000 ns, pad -24.57%, supply -18.74% |
| tt | 1000 | 1.799 | 4.7e-08 | 0.8525 | -33.75% | 3.006 | -18.82% | no: pad -33.75%, supply -18.82% |
| tt | 2000 | 1.358 | 6.69e-06 | 0.7584 | -41.06% | 3.006 | -18.83% | no: pad -41.06%, supply -18.83% |
| ss_cold | 50 | 2.001 | 4.69e-09 | 1.2796 | +0.00% | 3.412 | +0.00% | yes |
| ss_cold | 60 | 3.37 | 8.37e-09 | 1.2698 | -0.77% | 3.360 | -1.52% | yes |
| ss_cold | 70 | 3.462 | 1.49e-08 | 1.2593 | -1.59% | 3.306 | -3.09% | no: supply -3.09% |
| ss_cold | 80 | 3.364 | 1.16e-08 | 1.2482 | -2.45% | 3.251 | -4.70% | no: pad -2.45%, supply -4.70% |
| ss_cold | 90 | 4.077 | 1.97e-08 | 1.2365 | -3.37% | 3.196 | -6.31% | no: pad -3.37%, supply -6.31% |
| ss_cold | 100 | 4.191 | 1.34e-08 | 1.2244 | -4.31% | 3.142 | -7.91% | no: pad -4.31%, supply -7.91% |
| ss_cold | 125 | 2.033 | 1.41e-08 | 1.1932 | -6.75% | 3.016 | -11.60% | no: pad -6.75%, supply -11.60% |
| ss_cold | 150 | 1.75 | 1.3e-08 | 1.1626 | -9.14% | 2.916 | -14.54% | no: pad -9.14%, supply -14.54% |
| ss_cold | 200 | 2.24 | 9.12e-09 | 1.1096 | -13.29% | 2.803 | -17.85% | no: pad -13.29%, supply -17.85% |
| ss_cold | 300 | 3.156 | 2.1e-08 | 1.0346 | -19.15% | 2.752 | -19.33% | no: pad -19.15%, supply -19.33% |
| ss_cold | 500 | 1.712 | 5.21e-08 | 0.9378 | -26.71% | 2.747 | -19.48% | no: pad -26.71%, supply -19.48% |
| ss_cold | 1000 | 1.775 | 7.63e-06 | 0.8098 | -36.72% | 2.747 | -19.48% | no: pad -36.72%, supply -19.48% |
| ss_cold | 2000 | 1.34 | 3.87e-08 | 0.7071 | -44.74% | 2.747 | -19.48% | no: pad -44.74%, supply -19.48% |
| ff_hot | 50 | 1.932 | 3.86e-09 | 1.2937 | +0.00% | 4.016 | +0.00% | yes |
| ff_hot | 60 | 1.965 | 5.39e-09 | 1.2879 | -0.45% | 3.993 | -0.56% | yes |
| ff_hot | 70 | 2 | 2.67e-09 | 1.2819 | -0.91% | 3.970 | -1.13% | yes |
| ff_hot | 80 | 2.037 | 2.71e-09 | 1.2756 | -1.40% | 3.946 | -1.72% | yes |
| ff_hot | 90 | 2.075 | 6.01e-09 | 1.2691 | -1.90% | 3.922 | -2.33% | no: supply -2.33% |
| ff_hot | 100 | 3.076 | 3.39e-09 | 1.2624 | -2.42% | 3.897 | -2.95% | no: pad -2.42%, supply -2.95% |
| ff_hot | 125 | 3.225 | 7.72e-09 | 1.2448 | -3.78% | 3.833 | -4.54% | no: pad -3.78%, supply -4.54% |
| ff_hot | 150 | 3.383 | 1.87e-08 | 1.2260 | -5.23% | 3.767 | -6.18% | no: pad -5.23%, supply -6.18% |
| ff_hot | 200 | 2.58 | 1.1e-08 | 1.1861 | -8.32% | 3.639 | -9.37% | no: pad -8.32%, supply -9.37% |
| ff_hot | 300 | 1.63 | 3.06e-08 | 1.1103 | -14.18% | 3.451 | -14.07% | no: pad -14.18%, supply -14.07% |
| ff_hot | 500 | 2.22 | 4.53e-08 | 1.0111 | -21.84% | 3.329 | -17.10% | no: pad -21.84%, supply -17.10% |
| ff_hot | 1000 | 2.28 | 6.3e-09 | 0.8992 | -30.49% | 3.303 | -17.75% | no: pad -30.49%, supply -17.75% |
| ff_hot | 2000 | 1.803 | 2.12e-08 | 0.8139 | -37.09% | 3.301 | -17.80% | no: pad -37.09%, supply -17.80% |

| corner | stable up to (ohm) | first failing (ohm) | reason |
|---|---|---|---|
| tt | 70 | 80 | supply -2.91% |
| ss_cold | 60 | 70 | supply -3.09% |
| ff_hot | 80 | 90 | supply -2.33% |
| all | 60 | 70 | ss_cold: supply -3.09% |

Every point of the sweep but one settles within 4.2 ns. At tt with 500 ohm the pad is still more
than half the band from its operating point 3 us after the step, so the bench prints the whole
run. Settling alone therefore shows no boundary below 500 ohm. The supply current fails first, and the pad's level follows. The input keeps its negative
conductance at dc, so a larger source lets the pad run away from the port's level. The pad keeps
its operating point up to 60 ohm at every locked corner.

## Noise

The open-circuit noise voltage at the pad at 100 MHz, from .noise at tt, is 10.33 nV/rtHz
against the stretch target of 5 nV/rtHz (noise bench, core extracted). The model bench splits the
same .noise by source, referred to the open pad, in nV/rtHz.

| source | tt | ss_cold | ff_hot |
|---|---|---|---|
| whole circuit (.noise) | 10.33 | 8.87 | 11.90 |
| other core devices (tail, MD, M2C, MEN, the pair's cascodes) | 6.99 | 5.86 | 8.15 |
| bias cell | 6.08 | 5.46 | 6.82 |
| R2, RL and Rs | 2.82 | 2.37 | 3.24 |
| M2 | 2.49 | 1.96 | 3.09 |
| REF filter | 1.86 | 1.56 | 2.10 |
| M1 and M1R | 1.85 | 1.61 | 2.06 |
| M1, M1R, M2, R2, RL and Rs together (.noise) | 4.19 | 3.47 | 4.93 |
| the same devices, model estimate | 4.42 | 3.67 | 5.17 |

The kit's rppd makes thermal noise in .noise: a lone 1 kohm rppd in a scratch deck gave
4.06 nV/rtHz against 4.07 from 4kTR.

## Not run

The sf and fs corners and the crossings of rppd and cmim at opposite corners were not run in
`make range`; scratch decks at three such points are in the design notes and signoff/pending. The
headroom bench was not run at 3.3 V and runs on the schematic. No wire resistance is extracted.
The bound was run on the zin bench alone, at the locked corners. No electromigration check was
run. The drive sweep ran at the locked corners only, without mismatch
samples, and with a resistive source only.
