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
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 250 0 0 {name=MVPO
w=67u
l=2u
ng=17
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1940 250 0 1 {name=l25 sig_type=std_logic lab=VDD}
T {mirror of MVPM, 0.84 of the tail reference, 0.21 mA into MBT} 1990 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 250 0 0 {name=l102 sig_type=std_logic lab=dcur}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 400 0 0 {name=MVPOC
w=105u
l=1u
ng=26
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1940 400 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {cascode, so VBT does not follow VDD} 1990 360 0 0 0.2 0.2 {}
N 1900 400 1880 400 {}
N 1880 400 1880 325 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 550 0 0 {name=MBT
w=213u
l=0.9u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1940 550 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {tail reference at the tail's density, a third\nof MT so that Cgd of MT moves VBT little} 1990 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 700 0 0 {name=MENB
w=160u
l=0.45u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1940 700 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {MEN's current density, so the two drops cancel} 1990 660 0 0 0.2 0.2 {}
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
N 1940 455 2040 455 {}
N 2040 455 2040 820 {}
N 2040 820 2040 880 {}
T {VBT straight from MBT, because a resistor here puts VBT's\ncorner into the band and undoes the core's neutralisation} 2070 810 0 0 0.2 0.2 {}
N 2040 880 2040 1000 {}
C {lab_pin.sym} 2040 1000 0 0 {name=l33 sig_type=std_logic lab=VBT}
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
N 2420 520 2420 580 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 700 0 0 {name=MNR
w=128u
l=3u
ng=32
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2420 700 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {VBP sink, a mirror of MNX from the tail reference, so that VSD(M2) = I RP\ndoes not take the loop's temperature coefficient; 3 um long with no cascode,\nbecause M2C's body effect puts VBP at 0.55 V at ss, 85 C and 3.0 V} 2470 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 700 0 0 {name=l121 sig_type=std_logic lab=vnx}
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
N -40 175 4300 175 {}
C {lab_pin.sym} -40 175 0 0 {name=l54 sig_type=std_logic lab=vp}
N -40 325 4300 325 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 4320 250 0 0 {name=MNF
w=16u
l=2u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 4340 250 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {two units of M3 for the VBN follower, with no cascode,\nbecause VBN sits 0.6 V below VDD at 3.0 V} 4390 210 0 0 0.2 0.2 {}
N 4300 250 4280 250 {}
N 4280 250 4280 175 {}
N 4340 40 4340 220 {}
C {lab_pin.sym} 4340 40 0 0 {name=l91 sig_type=std_logic lab=VDD}
N 4340 370 4340 430 {}
N 4340 280 4340 370 {}
N 4340 430 4340 520 {}
C {lab_pin.sym} 4340 470 0 1 {name=l93 sig_type=std_logic lab=VBN}
N 4340 470 4460 470 {}
N 4460 470 4460 520 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4320 550 0 0 {name=MBF
w=40u
l=0.45u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 4300 550 0 0 {name=l94 sig_type=std_logic lab=REFF}
C {lab_pin.sym} 4340 550 0 1 {name=l95 sig_type=std_logic lab=VBN}
T {follower, VBN one VSG (about 850 mV) above REFF,\nits own well so the body does not follow VDD} 4390 590 0 0 0.2 0.2 {}
N 4340 580 4340 1000 {}
C {lab_pin.sym} 4340 1000 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4460 550 0 0 {name=CBN
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
T {0.5 pF holds the cascodes' gate at RF} 4490 650 0 0 0.2 0.2 {}
N 4460 580 4460 1000 {}
C {lab_pin.sym} 4460 1000 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1250 0 0 {name=MND4
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2420 1250 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {holds VBN, so the pair's cascodes are off} 2470 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 1250 0 0 {name=l99 sig_type=std_logic lab=ENB_H}
C {lab_pin.sym} 2420 1220 0 1 {name=l100 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2420 1280 0 1 {name=l101 sig_type=std_logic lab=VSS}
T {tail reference, one VGS of a thick-oxide nMOS over an rppd, nearly flat over\nprocess and temperature where the loop's current is not} 4780 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 250 0 0 {name=MVU
w=8u
l=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 4820 250 0 1 {name=l103 sig_type=std_logic lab=VDD}
T {one loop unit into the diode stack} 4870 210 0 0 0.2 0.2 {}
N 4780 250 4760 250 {}
N 4760 250 4760 175 {}
N 4300 175 4760 175 {}
N 4820 40 4820 220 {}
C {lab_pin.sym} 4820 40 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 400 0 0 {name=MVUC
w=8u
l=1u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 4820 400 0 1 {name=l105 sig_type=std_logic lab=VDD}
N 4780 400 4760 400 {}
N 4760 400 4760 325 {}
N 4300 325 4760 325 {}
N 4820 280 4820 370 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 550 0 0 {name=MVD2
w=32u
l=1u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 4820 550 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {two diodes at the loop's density,\ntwo VGS at vs2} 4870 530 0 0 0.2 0.2 {}
N 4820 430 4820 520 {}
N 4780 550 4760 550 {}
N 4760 550 4760 480 {}
N 4760 480 4820 480 {}
C {lab_pin.sym} 4820 470 0 1 {name=l107 sig_type=std_logic lab=vs2}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 700 0 0 {name=MVD1
w=32u
l=1u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 4820 700 0 1 {name=l108 sig_type=std_logic lab=VSS}
N 4820 580 4820 670 {}
N 4780 700 4760 700 {}
N 4760 700 4760 630 {}
N 4760 630 4820 630 {}
N 4820 730 4820 1000 {}
C {lab_pin.sym} 4820 1000 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5280 550 0 0 {name=MVF
w=64u
l=2u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 5300 550 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5260 550 0 0 {name=l111 sig_type=std_logic lab=vs2}
T {follower, one VGS across RVF, 2 um long\nso that its drain, which follows VDD, moves it little} 5350 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5300 700 0 0 {name=RVF
w=1u
l=7u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {1.8 kohm, 0.25 mA at tt} 5350 690 0 0 0.2 0.2 {}
N 5300 580 5300 670 {}
N 5300 730 5300 1000 {}
C {lab_pin.sym} 5300 1000 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 5280 250 0 0 {name=MVPM
w=80u
l=2u
ng=20
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 5300 250 0 1 {name=l113 sig_type=std_logic lab=VDD}
T {input of the tail mirror, 3.1 uA/um, a little above the loop units'\ndensity so that its cascode keeps its margin when hot} 5350 210 0 0 0.2 0.2 {}
N 5300 40 5300 220 {}
C {lab_pin.sym} 5300 40 0 0 {name=l114 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 5280 400 0 0 {name=MVPMC
w=124u
l=1u
ng=31
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 5300 400 0 1 {name=l115 sig_type=std_logic lab=VDD}
N 5260 400 5240 400 {}
N 5240 400 5240 325 {}
N 4760 325 5240 325 {}
N 5300 280 5300 370 {}
N 5300 430 5300 520 {}
C {lab_pin.sym} 5300 470 0 1 {name=l116 sig_type=std_logic lab=dcur}
N 5260 250 5200 250 {}
N 5200 250 5200 470 {}
N 5200 470 5300 470 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 1250 0 0 {name=MVOFF
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2900 1250 0 1 {name=l117 sig_type=std_logic lab=VDD}
T {holds dcur at VDD, so the tail mirror is off} 2950 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} 2860 1250 0 0 {name=l118 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 2900 1220 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2900 1280 0 1 {name=l120 sig_type=std_logic lab=dcur}
C {sg13g2_pr/sg13_hv_pmos.sym} 5760 250 0 0 {name=MVPR
w=28u
l=2u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 5780 250 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5740 250 0 0 {name=l123 sig_type=std_logic lab=dcur}
T {0.34 of the tail reference for the VBP sink} 5830 210 0 0 0.2 0.2 {}
N 5780 40 5780 220 {}
C {lab_pin.sym} 5780 40 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 5760 400 0 0 {name=MVPRC
w=42u
l=1u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 5780 400 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5740 400 0 0 {name=l126 sig_type=std_logic lab=vcp}
N 5780 280 5780 370 {}
N 5780 430 5780 520 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5760 550 0 0 {name=MNX
w=128u
l=3u
ng=32
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 5780 550 0 1 {name=l127 sig_type=std_logic lab=VSS}
T {diode for the VBP sink, MNR's size} 5830 530 0 0 0.2 0.2 {}
N 5740 550 5720 550 {}
N 5720 550 5720 480 {}
N 5720 480 5780 480 {}
C {lab_pin.sym} 5780 480 0 1 {name=l128 sig_type=std_logic lab=vnx}
N 5780 580 5780 1000 {}
C {lab_pin.sym} 5780 1000 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 1250 0 0 {name=MND5
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 3380 1250 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {holds vnx} 3430 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} 3340 1250 0 0 {name=l131 sig_type=std_logic lab=ENB_H}
C {lab_pin.sym} 3380 1220 0 1 {name=l132 sig_type=std_logic lab=vnx}
C {lab_pin.sym} 3380 1280 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 250 0 0 {name=M5
w=24u
l=2u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 250 0 1 {name=l134 sig_type=std_logic lab=VDD}
T {three loop units into MBT, 65 uA at tt, so that the tail's\ntemperature coefficient lies between the loop's and the VGS/R branch's} 1690 100 0 0 0.2 0.2 {}
N 1660 250 1640 250 {}
N 1640 250 1640 175 {}
N 1700 40 1700 220 {}
C {lab_pin.sym} 1700 40 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 400 0 0 {name=M5C
w=24u
l=1u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 400 0 1 {name=l136 sig_type=std_logic lab=VDD}
N 1660 400 1640 400 {}
N 1640 400 1640 325 {}
N 1700 280 1700 370 {}
N 1700 430 1700 455 {}
N 1700 455 1940 455 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3840 1250 0 0 {name=MND6
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 3860 1250 0 1 {name=l137 sig_type=std_logic lab=VSS}
T {holds vs2, so the follower MVF is off} 3910 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} 3820 1250 0 0 {name=l138 sig_type=std_logic lab=ENB_H}
C {lab_pin.sym} 3860 1220 0 1 {name=l139 sig_type=std_logic lab=vs2}
C {lab_pin.sym} 3860 1280 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {ipin.sym} -400 40 0 0 {name=p1 lab=EN_H}
C {ipin.sym} -400 80 0 0 {name=p2 lab=ENB_H}
C {ipin.sym} -400 120 0 0 {name=p3 lab=REFF}
C {opin.sym} -400 160 0 0 {name=p4 lab=VBT}
C {opin.sym} -400 200 0 0 {name=p5 lab=VBN}
C {opin.sym} -400 240 0 0 {name=p6 lab=VBP}
C {iopin.sym} -400 280 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 320 0 0 {name=p8 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l141 sig_type=std_logic lab=m4_drain}
C {lab_pin.sym} 500 300 0 1 {name=l142 sig_type=std_logic lab=m3_drain}
C {lab_pin.sym} 1700 300 0 1 {name=l143 sig_type=std_logic lab=m5_drain}
C {lab_pin.sym} 1940 300 0 1 {name=l144 sig_type=std_logic lab=mvpo_drain}
C {lab_pin.sym} 4820 300 0 1 {name=l145 sig_type=std_logic lab=mvu_drain}
C {lab_pin.sym} 5300 300 0 1 {name=l146 sig_type=std_logic lab=mvpm_drain}
C {lab_pin.sym} 5780 300 0 1 {name=l147 sig_type=std_logic lab=mvpr_drain}
C {lab_pin.sym} 20 600 0 1 {name=l148 sig_type=std_logic lab=m1_drain}
C {lab_pin.sym} 500 600 0 1 {name=l149 sig_type=std_logic lab=m2_drain}
C {lab_pin.sym} 1940 600 0 1 {name=l150 sig_type=std_logic lab=mbt_source}
C {lab_pin.sym} 4820 600 0 1 {name=l151 sig_type=std_logic lab=mvd1_drain}
T {the node between each device that power-down turns off and its cascode or switch is held too,
so the bias wakes from the same state after any off time} -20 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1550 0 0 {name=MPD3
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 1550 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {small, holds a dc level} 50 1510 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 1550 0 0 {name=l153 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 20 1520 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1580 0 1 {name=l155 sig_type=std_logic lab=m4_drain}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1550 0 0 {name=MPD4
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 500 1550 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {small, holds a dc level} 530 1510 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 1550 0 0 {name=l157 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 500 1520 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 1580 0 1 {name=l159 sig_type=std_logic lab=m3_drain}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1550 0 0 {name=MPD5
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 980 1550 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {small, holds a dc level} 1010 1510 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 1550 0 0 {name=l161 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 980 1520 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 1580 0 1 {name=l163 sig_type=std_logic lab=m5_drain}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1550 0 0 {name=MPD6
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1460 1550 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {small, holds a dc level} 1490 1510 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1550 0 0 {name=l165 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 1460 1520 0 1 {name=l166 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 1580 0 1 {name=l167 sig_type=std_logic lab=mvpo_drain}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 1550 0 0 {name=MPD7
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1940 1550 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {small, holds a dc level} 1970 1510 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 1550 0 0 {name=l169 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 1940 1520 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1940 1580 0 1 {name=l171 sig_type=std_logic lab=mvu_drain}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1550 0 0 {name=MPD8
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2420 1550 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {small, holds a dc level} 2450 1510 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 1550 0 0 {name=l173 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 2420 1520 0 1 {name=l174 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 1580 0 1 {name=l175 sig_type=std_logic lab=mvpm_drain}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 1550 0 0 {name=MPD9
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2900 1550 0 1 {name=l176 sig_type=std_logic lab=VDD}
T {small, holds a dc level} 2930 1510 0 0 0.2 0.2 {}
C {lab_pin.sym} 2860 1550 0 0 {name=l177 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 2900 1520 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2900 1580 0 1 {name=l179 sig_type=std_logic lab=mvpr_drain}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 1550 0 0 {name=MND7
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 3380 1550 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {small, holds a dc level} 3410 1510 0 0 0.2 0.2 {}
C {lab_pin.sym} 3340 1550 0 0 {name=l181 sig_type=std_logic lab=ENB_H}
C {lab_pin.sym} 3380 1520 0 1 {name=l182 sig_type=std_logic lab=m1_drain}
C {lab_pin.sym} 3380 1580 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3840 1550 0 0 {name=MND8
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 3860 1550 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {small, holds a dc level} 3890 1510 0 0 0.2 0.2 {}
C {lab_pin.sym} 3820 1550 0 0 {name=l185 sig_type=std_logic lab=ENB_H}
C {lab_pin.sym} 3860 1520 0 1 {name=l186 sig_type=std_logic lab=m2_drain}
C {lab_pin.sym} 3860 1580 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4320 1550 0 0 {name=MND9
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 4340 1550 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {small, holds a dc level} 4370 1510 0 0 0.2 0.2 {}
C {lab_pin.sym} 4300 1550 0 0 {name=l189 sig_type=std_logic lab=ENB_H}
C {lab_pin.sym} 4340 1520 0 1 {name=l190 sig_type=std_logic lab=mbt_source}
C {lab_pin.sym} 4340 1580 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 1550 0 0 {name=MND10
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 4820 1550 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {small, holds a dc level} 4850 1510 0 0 0.2 0.2 {}
C {lab_pin.sym} 4780 1550 0 0 {name=l193 sig_type=std_logic lab=ENB_H}
C {lab_pin.sym} 4820 1520 0 1 {name=l194 sig_type=std_logic lab=mvd1_drain}
C {lab_pin.sym} 4820 1580 0 1 {name=l195 sig_type=std_logic lab=VSS}
