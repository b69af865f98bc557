v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {lab_pin.sym} 220 370 0 1 {name=l1 sig_type=std_logic lab=n1}
C {lab_pin.sym} 180 400 0 0 {name=l2 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 430 0 1 {name=l3 sig_type=std_logic lab=s1}
C {lab_pin.sym} 220 400 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=M1
w=64u
l=0.45u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {input device, 1 ma at x = vpad + i2 rs} 240 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 220 0 1 {name=l5 sig_type=std_logic lab=L}
C {lab_pin.sym} 180 250 0 0 {name=l6 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 280 0 1 {name=l7 sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 250 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 250 0 0 {name=M1C
w=28u
l=0.45u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {cascode, removes cgd1 from x to l} 240 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 490 0 0 {name=l9 sig_type=std_logic lab=s1}
C {lab_pin.sym} 220 550 0 0 {name=l10 sig_type=std_logic lab=sw}
C {sg13g2_pr/rppd.sym} 220 520 0 0 {name=R2
w=4u
l=3.1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {degeneration, 220 ohm with the switch} 260 470 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 610 0 1 {name=l11 sig_type=std_logic lab=sw}
C {lab_pin.sym} 180 640 0 0 {name=l12 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 220 670 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 640 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 640 0 0 {name=MEN
w=80u
l=0.45u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {enable switch, under 15 ohm in series with r2} 240 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 610 0 1 {name=l15 sig_type=std_logic lab=sw}
C {lab_pin.sym} 380 640 0 0 {name=l16 sig_type=std_logic lab=ENB_H}
C {lab_pin.sym} 420 670 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 640 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 640 0 0 {name=NSW
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {holds sw, s1 and n1 at vss in power-down} 440 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 280 0 1 {name=l19 sig_type=std_logic lab=n2}
C {lab_pin.sym} 580 250 0 0 {name=l20 sig_type=std_logic lab=L}
C {lab_pin.sym} 620 220 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 250 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 250 0 0 {name=M2
w=70u
l=0.45u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {output device, 2.2 ma, small for a short l to r time constant} 640 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 430 0 1 {name=l23 sig_type=std_logic lab=X}
C {lab_pin.sym} 580 400 0 0 {name=l24 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 370 0 1 {name=l25 sig_type=std_logic lab=n2}
C {lab_pin.sym} 620 400 0 1 {name=l26 sig_type=std_logic lab=n2}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=M2C
w=100u
l=0.45u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {cascode in its own well, keeps m2 saturated at 3.0 v} 640 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 430 0 1 {name=l27 sig_type=std_logic lab=n2}
C {lab_pin.sym} 780 400 0 0 {name=l28 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 820 370 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 400 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=PN2
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {holds n2 at vdd in power-down} 840 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 220 0 0 {name=l31 sig_type=std_logic lab=ret}
C {lab_pin.sym} 420 280 0 0 {name=l32 sig_type=std_logic lab=L}
C {sg13g2_pr/rppd.sym} 420 250 0 0 {name=RL
w=8u
l=4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {load resistor, 140 ohm in series with 1/gm of md} 460 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 130 0 1 {name=l33 sig_type=std_logic lab=ret}
C {lab_pin.sym} 380 100 0 0 {name=l34 sig_type=std_logic lab=ret}
C {lab_pin.sym} 420 70 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 100 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 100 0 0 {name=MD
w=42u
l=0.45u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {return diode, same fingers as m2, sets i2 near 2.2 i1} 440 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 220 0 0 {name=l37 sig_type=std_logic lab=L}
C {lab_pin.sym} 800 280 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 250 0 0 {name=C
model=cap_cmim
w=2u
l=2u
m=1
spiceprefix=X}
T {trim capacitor, kept small, cgs of m2 is most of c} 840 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 130 0 1 {name=l39 sig_type=std_logic lab=L}
C {lab_pin.sym} 780 100 0 0 {name=l40 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 820 70 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 100 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 100 0 0 {name=PL
w=2u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {pulls l to vdd in power-down} 840 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 130 0 1 {name=l43 sig_type=std_logic lab=ret}
C {lab_pin.sym} 980 100 0 0 {name=l44 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 1020 70 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 100 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 100 0 0 {name=PR
w=2u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {pulls ret to vdd in power-down} 1040 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 270 0 0 {name=l47 sig_type=std_logic lab=X}
C {lab_pin.sym} 1000 330 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 300 0 0 {name=CX
model=cparasitic
C=20f
spiceprefix=X}
T {wiring estimate} 1040 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 270 0 0 {name=l49 sig_type=std_logic lab=L}
C {lab_pin.sym} 1100 330 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 300 0 0 {name=CL
model=cparasitic
C=15f
spiceprefix=X}
T {wiring estimate} 1140 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 270 0 0 {name=l51 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1200 330 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 300 0 0 {name=CS
model=cparasitic
C=10f
spiceprefix=X}
T {wiring estimate} 1240 250 0 0 0.2 0.2 {}
C {iopin.sym} -200 100 0 0 {name=p1 lab=X}
C {ipin.sym} -200 140 0 0 {name=p2 lab=EN_H}
C {ipin.sym} -200 180 0 0 {name=p3 lab=ENB_H}
C {ipin.sym} -200 220 0 0 {name=p4 lab=VBN}
C {ipin.sym} -200 260 0 0 {name=p5 lab=VBP}
C {iopin.sym} -200 300 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 340 0 0 {name=p7 lab=VSS}
