v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {lab_pin.sym} 220 170 0 1 {name=l1 sig_type=std_logic lab=vn}
C {lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=vn}
C {lab_pin.sym} 220 230 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=M1
w=32u
l=1u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {unit side of the 1:4 pair, large because the tail follows its threshold} 240 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 170 0 1 {name=l5 sig_type=std_logic lab=vp}
C {lab_pin.sym} 580 200 0 0 {name=l6 sig_type=std_logic lab=vn}
C {lab_pin.sym} 620 230 0 1 {name=l7 sig_type=std_logic lab=nr}
C {lab_pin.sym} 620 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M2
w=128u
l=1u
ng=32
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {four units, sets gm by rb} 640 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 170 0 0 {name=l9 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1000 230 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=RB
w=1u
l=11.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {about 3 kohm for 24 ua} 1040 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 170 0 1 {name=l11 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1380 200 0 0 {name=l12 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1420 230 0 1 {name=l13 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1420 200 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 200 0 0 {name=M3
w=8u
l=1u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {short for a fast start, degenerated for matching} 1440 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 170 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 230 0 0 {name=l16 sig_type=std_logic lab=s3}
C {sg13g2_pr/rppd.sym} 1800 200 0 0 {name=R3
w=1u
l=50u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {0.3 v of degeneration, divides the mirror mismatch by five} 1840 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 420 0 1 {name=l17 sig_type=std_logic lab=s4}
C {lab_pin.sym} 180 450 0 0 {name=l18 sig_type=std_logic lab=vp}
C {lab_pin.sym} 220 480 0 1 {name=l19 sig_type=std_logic lab=vn}
C {lab_pin.sym} 220 450 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 450 0 0 {name=M4
w=8u
l=1u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {matches m3} 240 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 420 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 480 0 0 {name=l22 sig_type=std_logic lab=s4}
C {sg13g2_pr/rppd.sym} 600 450 0 0 {name=R4
w=1u
l=50u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {matches r3} 640 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 420 0 1 {name=l23 sig_type=std_logic lab=s5}
C {lab_pin.sym} 980 450 0 0 {name=l24 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1020 480 0 1 {name=l25 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 1020 450 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 450 0 0 {name=M5
w=96u
l=1u
ng=24
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {twelve loop units into the vbt diode} 1040 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 420 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 480 0 0 {name=l28 sig_type=std_logic lab=s5}
C {sg13g2_pr/rppd.sym} 1400 450 0 0 {name=R5
w=12u
l=50u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {twelve units of r3} 1440 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 420 0 1 {name=l29 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 1780 450 0 0 {name=l30 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 1820 480 0 1 {name=l31 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1820 450 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 450 0 0 {name=MBT
w=54u
l=0.9u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {tail reference, same oxide and length as the tail, large for matching} 1840 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 670 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 730 0 0 {name=l34 sig_type=std_logic lab=vpa}
C {sg13g2_pr/rppd.sym} 200 700 0 0 {name=RP
w=1u
l=32u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {one drop below vdd for the drain of m2, the drop grows with the loop current as the saturation voltage of m2 does} 240 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 670 0 1 {name=l35 sig_type=std_logic lab=vpa}
C {lab_pin.sym} 580 700 0 0 {name=l36 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 730 0 1 {name=l37 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 700 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 700 0 0 {name=MPR
w=15u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {replica of m2c at a lower current density, so n2 sits a little above the drop of rp} 640 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 670 0 1 {name=l39 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 980 700 0 0 {name=l40 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1020 730 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 700 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 700 0 0 {name=MNR
w=192u
l=1u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {about 135 ua from the loop} 1040 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 670 0 1 {name=l43 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1380 700 0 0 {name=l44 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 1420 730 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 700 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 700 0 0 {name=MENB
w=36u
l=0.45u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {same drop as the core tail switch, so the tail ratio holds} 1440 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 670 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 700 0 0 {name=l48 sig_type=std_logic lab=ENB_H}
C {lab_pin.sym} 1820 730 0 1 {name=l49 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1820 700 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 700 0 0 {name=MSP
w=0.3u
l=24u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {long, holds static current near 1 ua} 1840 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 920 0 1 {name=l51 sig_type=std_logic lab=sx}
C {lab_pin.sym} 180 950 0 0 {name=l52 sig_type=std_logic lab=vn}
C {lab_pin.sym} 220 980 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 950 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 950 0 0 {name=MSS
w=2u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {outruns the pull-up tenfold} 240 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 920 0 1 {name=l55 sig_type=std_logic lab=vp}
C {lab_pin.sym} 580 950 0 0 {name=l56 sig_type=std_logic lab=sx}
C {lab_pin.sym} 620 980 0 1 {name=l57 sig_type=std_logic lab=vn}
C {lab_pin.sym} 620 950 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 950 0 0 {name=MSU
w=8u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {kicks the loop} 640 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 920 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 950 0 0 {name=l60 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 1020 980 0 1 {name=l61 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1020 950 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 950 0 0 {name=MPD1
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {small, holds a dc level} 1040 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 920 0 1 {name=l63 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1380 950 0 0 {name=l64 sig_type=std_logic lab=ENB_H}
C {lab_pin.sym} 1420 980 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 950 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 950 0 0 {name=MND1
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {small, holds a dc level} 1440 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 920 0 1 {name=l67 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1780 950 0 0 {name=l68 sig_type=std_logic lab=ENB_H}
C {lab_pin.sym} 1820 980 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 950 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 950 0 0 {name=MND3
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {small, holds a dc level} 1840 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 1170 0 0 {name=l71 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 200 1230 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 1200 0 0 {name=CVBT
model=cparasitic
C=5f
spiceprefix=X}
T {estimated wire load} 240 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1170 0 0 {name=l73 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 600 1230 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=CVBP
model=cparasitic
C=5f
spiceprefix=X}
T {estimated wire load} 640 1140 0 0 0.2 0.2 {}
C {ipin.sym} -200 100 0 0 {name=p1 lab=EN_H}
C {ipin.sym} -200 140 0 0 {name=p2 lab=ENB_H}
C {opin.sym} -200 180 0 0 {name=p3 lab=VBT}
C {opin.sym} -200 220 0 0 {name=p4 lab=VBP}
C {iopin.sym} -200 260 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 300 0 0 {name=p6 lab=VSS}
