v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta multiplier with wide-swing cascodes} -20 -110 0 0 0.2 0.2 {}
T {cascode gates} 940 -110 0 0 0.2 0.2 {}
T {tail reference} 1900 -110 0 0 0.2 0.2 {}
T {vbp replica} 2380 -110 0 0 0.2 0.2 {}
T {start-up} 2860 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=M4
w=8u
l=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l1 sig_type=std_logic lab=VDD}
T {matches M3} 70 210 0 0 0.2 0.2 {}
N -20 250 -40 250 {}
N -40 250 -40 175 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=M4C
w=8u
l=1u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 400 0 1 {name=l2 sig_type=std_logic lab=VDD}
T {matches M3C} 70 360 0 0 0.2 0.2 {}
N -20 400 -40 400 {}
N -40 400 -40 325 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 550 0 0 {name=M1C
w=32u
l=1u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {holds the drain of M1 at I RCN, 0.29 V} 70 510 0 0 0.2 0.2 {}
N -20 550 -40 550 {}
N -40 550 -40 475 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=M1
w=32u
l=1u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 700 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {unit side of the 1:4 pair, 32 um2,\nlarge because I follows its offset} 70 660 0 0 0.2 0.2 {}
N -20 700 -40 700 {}
N -40 700 -40 625 {}
N 20 40 20 220 {}
C {lab_pin.sym} 20 40 0 0 {name=l5 sig_type=std_logic lab=VDD}
N 20 280 20 370 {}
N 20 430 20 520 {}
N 20 580 20 670 {}
N 20 730 20 1000 {}
C {lab_pin.sym} 20 1000 0 0 {name=l6 sig_type=std_logic lab=VSS}
N 20 445 60 445 {}
N 60 445 60 625 {}
C {lab_pin.sym} 20 445 0 1 {name=l7 sig_type=std_logic lab=vn}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 250 0 0 {name=M3
w=8u
l=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 500 250 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {loop mirror, 2 um long for matching,\nno degeneration to keep 0.2 V of headroom} 550 210 0 0 0.2 0.2 {}
N 460 250 440 250 {}
N 440 250 440 175 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 400 0 0 {name=M3C
w=8u
l=1u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 500 400 0 1 {name=l9 sig_type=std_logic lab=VDD}
T {cascode, so the loop current does not\nfollow VDD} 550 360 0 0 0.2 0.2 {}
N 460 400 440 400 {}
N 440 400 440 325 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 550 0 0 {name=M2C
w=128u
l=1u
ng=32
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 500 550 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {four units of M1C} 550 510 0 0 0.2 0.2 {}
N 460 550 440 550 {}
N 440 550 440 475 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 700 0 0 {name=M2
w=128u
l=1u
ng=32
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 500 700 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {four units of M1, sets gm = 1/Rb} 550 660 0 0 0.2 0.2 {}
N 460 700 440 700 {}
N 440 700 440 625 {}
C {sg13g2_pr/rppd.sym} 500 850 0 0 {name=RB
w=1u
l=11.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {3 kohm rppd, 21.5 uA at tt,\nthe same type as R2 and RL} 530 810 0 0 0.2 0.2 {}
N 500 40 500 220 {}
C {lab_pin.sym} 500 40 0 0 {name=l12 sig_type=std_logic lab=VDD}
N 500 280 500 370 {}
N 500 430 500 520 {}
N 500 580 500 670 {}
N 500 730 500 820 {}
N 500 880 500 1000 {}
C {lab_pin.sym} 500 1000 0 0 {name=l13 sig_type=std_logic lab=VSS}
N 500 445 540 445 {}
N 540 445 540 175 {}
C {lab_pin.sym} 500 445 0 1 {name=l14 sig_type=std_logic lab=vp}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 250 0 0 {name=MBN
w=8u
l=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 980 250 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {one loop unit into the vcn diode} 1030 210 0 0 0.2 0.2 {}
N 940 250 920 250 {}
N 920 250 920 175 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 550 0 0 {name=MCN
w=32u
l=1u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 980 550 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {replica of M1C at its density} 1030 510 0 0 0.2 0.2 {}
N 940 550 920 550 {}
N 920 550 920 475 {}
C {sg13g2_pr/rppd.sym} 980 700 0 0 {name=RCN
w=1u
l=52u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {13.5 kohm, 0.29 V at tt, the vdss of M1\nplus 100 mV or more at every corner} 1010 660 0 0 0.2 0.2 {}
N 980 40 980 220 {}
C {lab_pin.sym} 980 40 0 0 {name=l17 sig_type=std_logic lab=VDD}
N 980 280 980 520 {}
N 980 580 980 670 {}
N 980 730 980 1000 {}
C {lab_pin.sym} 980 1000 0 0 {name=l18 sig_type=std_logic lab=VSS}
N 980 445 1020 445 {}
N 1020 445 1020 475 {}
C {lab_pin.sym} 980 445 0 1 {name=l19 sig_type=std_logic lab=vcn}
C {sg13g2_pr/rppd.sym} 1460 100 0 0 {name=RCP
w=1u
l=90u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {23 kohm, 0.6 V at tt, the vdss of M3\nplus 100 mV or more at every corner} 1490 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 400 0 0 {name=MCP
w=8u
l=1u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1460 400 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {replica of M3C at its density} 1510 360 0 0 0.2 0.2 {}
N 1420 400 1400 400 {}
N 1400 400 1400 325 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 700 0 0 {name=MBP
w=32u
l=1u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1460 700 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {one loop unit from vn} 1510 660 0 0 0.2 0.2 {}
N 1420 700 1400 700 {}
N 1400 700 1400 625 {}
N 1460 40 1460 70 {}
C {lab_pin.sym} 1460 40 0 0 {name=l22 sig_type=std_logic lab=VDD}
N 1460 130 1460 370 {}
N 1460 430 1460 670 {}
N 1460 730 1460 1000 {}
C {lab_pin.sym} 1460 1000 0 0 {name=l23 sig_type=std_logic lab=VSS}
N 1460 450 1500 450 {}
N 1500 450 1500 325 {}
C {lab_pin.sym} 1460 450 0 1 {name=l24 sig_type=std_logic lab=vcp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 250 0 0 {name=M5
w=96u
l=2u
ng=24
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1940 250 0 1 {name=l25 sig_type=std_logic lab=VDD}
T {twelve units of M3, 21.5 uA each at tt} 1990 210 0 0 0.2 0.2 {}
N 1900 250 1880 250 {}
N 1880 250 1880 175 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 400 0 0 {name=M5C
w=96u
l=1u
ng=24
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1940 400 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {twelve units of M3C, so VBT does not\nfollow VDD} 1990 360 0 0 0.2 0.2 {}
N 1900 400 1880 400 {}
N 1880 400 1880 325 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 550 0 0 {name=MBT
w=54u
l=0.9u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1940 550 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {tail reference, same oxide and length\nas the tail, 0.26 mA sets 1.17 mA} 1990 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 700 0 0 {name=MENB
w=36u
l=0.45u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1940 700 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {same drop as the tail switch} 1990 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 700 0 0 {name=l29 sig_type=std_logic lab=EN_H}
N 1940 40 1940 220 {}
C {lab_pin.sym} 1940 40 0 0 {name=l30 sig_type=std_logic lab=VDD}
N 1940 280 1940 370 {}
N 1940 430 1940 520 {}
N 1940 580 1940 670 {}
N 1940 730 1940 1000 {}
C {lab_pin.sym} 1940 1000 0 0 {name=l31 sig_type=std_logic lab=VSS}
N 1900 550 1900 500 {}
N 1900 500 1940 500 {}
C {lab_pin.sym} 1940 455 0 1 {name=l32 sig_type=std_logic lab=tr}
N 1940 455 2040 455 {}
N 2040 455 2040 820 {}
C {sg13g2_pr/rppd.sym} 2040 850 0 0 {name=RF
w=1u
l=4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {1 kohm with CT, a pole near 12 MHz\nthat filters MBT and M5 at 100 MHz} 2070 810 0 0 0.2 0.2 {}
N 2040 880 2040 1000 {}
C {lab_pin.sym} 2040 1000 0 0 {name=l33 sig_type=std_logic lab=VBT}
C {sg13g2_pr/cap_cpara.sym} 2160 850 0 0 {name=CVBT
model=cparasitic
C=5f
spiceprefix=X}
T {estimated wire load} 2190 810 0 0 0.2 0.2 {}
N 2160 820 2160 790 {}
C {lab_pin.sym} 2160 790 0 0 {name=l34 sig_type=std_logic lab=VBT}
N 2160 880 2160 910 {}
C {lab_pin.sym} 2160 910 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2420 100 0 0 {name=RP
w=1u
l=34u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {8.8 kohm, 0.76 V at 86 uA sets the VSD of M2} 2450 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 250 0 0 {name=MPR
w=4.4u
l=0.45u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2420 250 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {replica of M2C at its current density,\nso n2 sits I RP below VDD} 2470 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 550 0 0 {name=MNRC
w=128u
l=1u
ng=32
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2420 550 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {four units of M1C} 2470 510 0 0 0.2 0.2 {}
N 2380 550 2360 550 {}
N 2360 550 2360 475 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 700 0 0 {name=MNR
w=128u
l=1u
ng=32
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2420 700 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {four units of M1, 21.5 uA each at tt} 2470 660 0 0 0.2 0.2 {}
N 2380 700 2360 700 {}
N 2360 700 2360 625 {}
N 2420 40 2420 70 {}
C {lab_pin.sym} 2420 40 0 0 {name=l39 sig_type=std_logic lab=VDD}
N 2420 130 2420 220 {}
N 2420 280 2420 520 {}
N 2420 580 2420 670 {}
N 2420 730 2420 1000 {}
C {lab_pin.sym} 2420 1000 0 0 {name=l40 sig_type=std_logic lab=VSS}
N 2380 250 2380 310 {}
N 2380 310 2420 310 {}
N 2420 370 2520 370 {}
C {lab_pin.sym} 2520 370 0 0 {name=l41 sig_type=std_logic lab=VBP}
N 2520 370 2520 280 {}
C {sg13g2_pr/cap_cmim.sym} 2520 250 0 0 {name=CBP
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
T {0.5 pF to VDD keeps the cascode gate\nquiet at RF and follows VDD} 2550 210 0 0 0.2 0.2 {}
N 2520 220 2520 190 {}
C {lab_pin.sym} 2520 190 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 2640 850 0 0 {name=CVBP
model=cparasitic
C=5f
spiceprefix=X}
T {estimated wire load} 2670 810 0 0 0.2 0.2 {}
N 2640 820 2640 790 {}
C {lab_pin.sym} 2640 790 0 0 {name=l43 sig_type=std_logic lab=VBP}
N 2640 880 2640 910 {}
C {lab_pin.sym} 2640 910 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 250 0 0 {name=MSP
w=0.3u
l=12u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2900 250 0 1 {name=l45 sig_type=std_logic lab=VDD}
T {long, about 2.5 uA into sx} 2950 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 2860 250 0 0 {name=l46 sig_type=std_logic lab=ENB_H}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 700 0 0 {name=MSS
w=16u
l=1u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2900 700 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {half of M1, sinks four times the current\nof MSP once the loop runs} 2950 660 0 0 0.2 0.2 {}
N 2860 700 2840 700 {}
N 2840 700 2840 625 {}
N 2900 40 2900 220 {}
C {lab_pin.sym} 2900 40 0 0 {name=l48 sig_type=std_logic lab=VDD}
N 2900 280 2900 670 {}
N 2900 730 2900 1000 {}
C {lab_pin.sym} 2900 1000 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2900 400 0 1 {name=l50 sig_type=std_logic lab=sx}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 400 0 0 {name=MSU
w=8u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 3380 400 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {kicks current from vp into vcn} 3430 360 0 0 0.2 0.2 {}
N 3340 400 2900 400 {}
N 3380 370 3380 175 {}
N 3380 430 3380 475 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3840 550 0 0 {name=MSUP
w=1u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 3860 550 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {pulls vcp down with the kick,\nso the pMOS cascodes conduct} 3910 510 0 0 0.2 0.2 {}
N 3820 550 2900 550 {}
N 3860 520 3860 325 {}
N 3860 580 3860 1000 {}
C {lab_pin.sym} 3860 1000 0 0 {name=l53 sig_type=std_logic lab=VSS}
N -40 175 3900 175 {}
C {lab_pin.sym} -40 175 0 0 {name=l54 sig_type=std_logic lab=vp}
N -40 325 3900 325 {}
C {lab_pin.sym} -40 325 0 0 {name=l55 sig_type=std_logic lab=vcp}
N -40 475 3900 475 {}
C {lab_pin.sym} -40 475 0 0 {name=l56 sig_type=std_logic lab=vcn}
N -40 625 2960 625 {}
C {lab_pin.sym} -40 625 0 0 {name=l57 sig_type=std_logic lab=vn}
T {power-down holds, pMOS gates to VDD and nMOS gates to VSS} -20 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1250 0 0 {name=MPD1
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {small, holds a dc level} 70 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 1250 0 0 {name=l59 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 20 1220 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1280 0 1 {name=l61 sig_type=std_logic lab=vp}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1250 0 0 {name=MPD2
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 500 1250 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {small, holds a dc level} 550 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 1250 0 0 {name=l63 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 500 1220 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 1280 0 1 {name=l65 sig_type=std_logic lab=vcp}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1250 0 0 {name=MND1
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 980 1250 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {small, holds a dc level} 1030 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 1250 0 0 {name=l67 sig_type=std_logic lab=ENB_H}
C {lab_pin.sym} 980 1220 0 1 {name=l68 sig_type=std_logic lab=vn}
C {lab_pin.sym} 980 1280 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1250 0 0 {name=MND2
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1460 1250 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {small, holds a dc level} 1510 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1250 0 0 {name=l71 sig_type=std_logic lab=ENB_H}
C {lab_pin.sym} 1460 1220 0 1 {name=l72 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1460 1280 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1250 0 0 {name=MND3
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1940 1250 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {small, holds a dc level} 1990 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 1250 0 0 {name=l75 sig_type=std_logic lab=ENB_H}
C {lab_pin.sym} 1940 1220 0 1 {name=l76 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1940 1280 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {ipin.sym} -400 40 0 0 {name=p1 lab=EN_H}
C {ipin.sym} -400 80 0 0 {name=p2 lab=ENB_H}
C {opin.sym} -400 120 0 0 {name=p3 lab=VBT}
C {opin.sym} -400 160 0 0 {name=p4 lab=VBP}
C {iopin.sym} -400 200 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p6 lab=VSS}
