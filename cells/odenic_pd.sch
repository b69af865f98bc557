v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {lab_pin.sym} 220 130 0 1 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 70 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=MPU
w=0.5u
l=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {long weak pull-up, about 6 uA} 270 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 270 0 1 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 330 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 300 0 0 {name=l7 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 300 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=MIN
w=3u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {beats pull-up above 0.8 V} 270 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 130 0 1 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} 720 70 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 100 0 0 {name=l11 sig_type=std_logic lab=a}
C {lab_pin.sym} 720 100 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 100 0 0 {name=MP1
w=0.5u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {weak p for low trip on slow rise} 770 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 270 0 1 {name=l13 sig_type=std_logic lab=n1}
C {lab_pin.sym} 720 330 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 300 0 0 {name=l15 sig_type=std_logic lab=a}
C {lab_pin.sym} 720 300 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 300 0 0 {name=MN1
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {strong n for low trip} 770 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 130 0 1 {name=l17 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1220 70 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 100 0 0 {name=l19 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1220 100 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 100 0 0 {name=MP2
w=1.5u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {predriver for en_h} 1270 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 1 {name=l21 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1220 330 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 300 0 0 {name=l23 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1220 300 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MN2
w=0.6u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {predriver for en_h} 1270 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 130 0 1 {name=l25 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 1720 70 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 100 0 0 {name=l27 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1720 100 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 100 0 0 {name=MP3
w=4u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {0.4 pF in about 2 ns} 1770 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 270 0 1 {name=l29 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 1720 330 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 300 0 0 {name=l31 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1720 300 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 300 0 0 {name=MN3
w=1.5u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {0.4 pF in about 2 ns} 1770 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 130 0 1 {name=l33 sig_type=std_logic lab=m1}
C {lab_pin.sym} 2220 70 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 100 0 0 {name=l35 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2220 100 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 100 0 0 {name=MP4
w=0.5u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {extra stage sets enb_h polarity} 2270 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 270 0 1 {name=l37 sig_type=std_logic lab=m1}
C {lab_pin.sym} 2220 330 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 300 0 0 {name=l39 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2220 300 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 300 0 0 {name=MN4
w=0.5u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {extra stage sets enb_h polarity} 2270 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 130 0 1 {name=l41 sig_type=std_logic lab=m2}
C {lab_pin.sym} 2720 70 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 100 0 0 {name=l43 sig_type=std_logic lab=m1}
C {lab_pin.sym} 2720 100 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 100 0 0 {name=MP5
w=1.5u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {predriver for enb_h} 2770 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 270 0 1 {name=l45 sig_type=std_logic lab=m2}
C {lab_pin.sym} 2720 330 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2680 300 0 0 {name=l47 sig_type=std_logic lab=m1}
C {lab_pin.sym} 2720 300 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 300 0 0 {name=MN5
w=0.6u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {predriver for enb_h} 2770 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 130 0 1 {name=l49 sig_type=std_logic lab=ENB_H}
C {lab_pin.sym} 3220 70 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3180 100 0 0 {name=l51 sig_type=std_logic lab=m2}
C {lab_pin.sym} 3220 100 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 100 0 0 {name=MP6
w=4u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {0.4 pF in about 2 ns} 3270 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 270 0 1 {name=l53 sig_type=std_logic lab=ENB_H}
C {lab_pin.sym} 3220 330 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3180 300 0 0 {name=l55 sig_type=std_logic lab=m2}
C {lab_pin.sym} 3220 300 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 300 0 0 {name=MN6
w=1.5u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {0.4 pF in about 2 ns} 3270 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 3720 70 0 1 {name=l57 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 3720 130 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3680 100 0 0 {name=l59 sig_type=std_logic lab=ENB_H}
C {lab_pin.sym} 3720 100 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 100 0 0 {name=MHN
w=2u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {small, light load on vbt} 3770 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 3720 330 0 1 {name=l61 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3720 270 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3680 300 0 0 {name=l63 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 3720 300 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 300 0 0 {name=MHP
w=2u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {small, light load on vbp} 3770 290 0 0 0.2 0.2 {}
C {ipin.sym} -200 100 0 0 {name=p1 lab=EN}
C {opin.sym} -200 140 0 0 {name=p2 lab=EN_H}
C {opin.sym} -200 180 0 0 {name=p3 lab=ENB_H}
C {iopin.sym} -200 220 0 0 {name=p4 lab=VBT}
C {iopin.sym} -200 260 0 0 {name=p5 lab=VBP}
C {iopin.sym} -200 300 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 340 0 0 {name=p7 lab=VSS}
