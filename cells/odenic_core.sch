v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {lab_pin.sym} 220 170 0 1 {name=l1 sig_type=std_logic lab=L}
C {lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 230 0 1 {name=l3 sig_type=std_logic lab=s1}
C {lab_pin.sym} 220 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=M1
w=60u
l=0.45u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {pair half on the pad, 0.6 ma, drain on l with no cascode so that the tail keeps its headroom at 1.17 v} 240 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 170 0 1 {name=l5 sig_type=std_logic lab=ret}
C {lab_pin.sym} 580 200 0 0 {name=l6 sig_type=std_logic lab=REFF}
C {lab_pin.sym} 620 230 0 1 {name=l7 sig_type=std_logic lab=s1r}
C {lab_pin.sym} 620 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M1R
w=60u
l=0.45u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {pair half on the filtered rail, matches m1} 640 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 170 0 0 {name=l9 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1000 230 0 0 {name=l10 sig_type=std_logic lab=t}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=R2A
w=8u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {half of the degeneration between the sources, 25 ohm} 1040 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 170 0 0 {name=l11 sig_type=std_logic lab=t}
C {lab_pin.sym} 1400 230 0 0 {name=l12 sig_type=std_logic lab=s1r}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=R2B
w=8u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {other half, matches r2a} 1440 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 170 0 1 {name=l13 sig_type=std_logic lab=t}
C {lab_pin.sym} 1780 200 0 0 {name=l14 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 1820 230 0 1 {name=l15 sig_type=std_logic lab=ts}
C {lab_pin.sym} 1820 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MT
w=240u
l=0.9u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {one tail for both halves, thin oxide for a low saturation voltage, 4.4 times the vbt diode} 1840 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 420 0 1 {name=l17 sig_type=std_logic lab=ts}
C {lab_pin.sym} 180 450 0 0 {name=l18 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 220 480 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 450 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 450 0 0 {name=MEN
w=160u
l=0.45u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {enable switch under the tail, 11 mv, blocks the thin-oxide leakage in power-down} 240 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 420 0 0 {name=l21 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 600 480 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 450 0 0 {name=CT
model=cap_cmim
w=85u
l=85u
m=1
spiceprefix=X}
T {holds vbt still at rf, because the tail's cgd would otherwise move the tail current with the pad} 640 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 420 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 450 0 0 {name=l24 sig_type=std_logic lab=L}
C {lab_pin.sym} 1020 480 0 1 {name=l25 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1020 450 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 450 0 0 {name=M2
w=70u
l=0.45u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {output device, small at high overdrive for a short l to r time constant} 1040 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 420 0 1 {name=l27 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1380 450 0 0 {name=l28 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1420 480 0 1 {name=l29 sig_type=std_logic lab=X}
C {lab_pin.sym} 1420 450 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 450 0 0 {name=M2C
w=120u
l=0.45u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {cascode in the vdd well, no separate well to the substrate} 1440 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 420 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 450 0 0 {name=l32 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 1820 480 0 1 {name=l33 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1820 450 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 450 0 0 {name=PN2
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {holds n2 at vdd in power-down} 1840 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 670 0 0 {name=l35 sig_type=std_logic lab=ret}
C {lab_pin.sym} 200 730 0 0 {name=l36 sig_type=std_logic lab=L}
C {sg13g2_pr/rppd.sym} 200 700 0 0 {name=RL
w=4u
l=10u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {load resistor, about 670 ohm} 240 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 670 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 700 0 0 {name=l38 sig_type=std_logic lab=ret}
C {lab_pin.sym} 620 730 0 1 {name=l39 sig_type=std_logic lab=ret}
C {lab_pin.sym} 620 700 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 700 0 0 {name=MD
w=90u
l=0.45u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {return diode, carries both pair halves, so ret is quiet} 640 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 670 0 0 {name=l41 sig_type=std_logic lab=L}
C {lab_pin.sym} 1000 730 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 700 0 0 {name=C
model=cap_cmim
w=2u
l=2u
m=1
spiceprefix=X}
T {trim capacitor, kept small, cgs of m2 is most of c} 1040 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 670 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 700 0 0 {name=l44 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 1420 730 0 1 {name=l45 sig_type=std_logic lab=L}
C {lab_pin.sym} 1420 700 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 700 0 0 {name=PL
w=2u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {pulls l to vdd in power-down} 1440 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 670 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 700 0 0 {name=l48 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 1820 730 0 1 {name=l49 sig_type=std_logic lab=ret}
C {lab_pin.sym} 1820 700 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 700 0 0 {name=PR
w=2u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {pulls ret to vdd in power-down} 1840 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 920 0 0 {name=l51 sig_type=std_logic lab=X}
C {lab_pin.sym} 200 980 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 950 0 0 {name=CX
model=cparasitic
C=20f
spiceprefix=X}
T {wiring estimate} 240 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 920 0 0 {name=l53 sig_type=std_logic lab=L}
C {lab_pin.sym} 600 980 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 950 0 0 {name=CL
model=cparasitic
C=15f
spiceprefix=X}
T {wiring estimate} 640 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 920 0 0 {name=l55 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1000 980 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 950 0 0 {name=CS
model=cparasitic
C=10f
spiceprefix=X}
T {wiring estimate} 1040 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 920 0 0 {name=l57 sig_type=std_logic lab=s1r}
C {lab_pin.sym} 1400 980 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 950 0 0 {name=CSR
model=cparasitic
C=10f
spiceprefix=X}
T {wiring estimate} 1440 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 920 0 0 {name=l59 sig_type=std_logic lab=t}
C {lab_pin.sym} 1800 980 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 950 0 0 {name=CT2
model=cparasitic
C=10f
spiceprefix=X}
T {wiring estimate} 1840 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 1170 0 0 {name=l61 sig_type=std_logic lab=ret}
C {lab_pin.sym} 200 1230 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 1200 0 0 {name=CR
model=cparasitic
C=10f
spiceprefix=X}
T {wiring estimate} 240 1140 0 0 0.2 0.2 {}
C {iopin.sym} -200 100 0 0 {name=p1 lab=X}
C {ipin.sym} -200 140 0 0 {name=p2 lab=REFF}
C {ipin.sym} -200 180 0 0 {name=p3 lab=EN_H}
C {ipin.sym} -200 220 0 0 {name=p4 lab=ENB_H}
C {ipin.sym} -200 260 0 0 {name=p5 lab=VBT}
C {ipin.sym} -200 300 0 0 {name=p6 lab=VBP}
C {iopin.sym} -200 340 0 0 {name=p7 lab=VDD}
C {iopin.sym} -200 380 0 0 {name=p8 lab=VSS}
