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
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {pair half on the pad, four common-centroid units with m1r, 0.6 ma, drain on l with no cascode so that the tail keeps its headroom at 1.17 v} 240 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 170 0 1 {name=l5 sig_type=std_logic lab=ret}
C {lab_pin.sym} 580 200 0 0 {name=l6 sig_type=std_logic lab=REFF}
C {lab_pin.sym} 620 230 0 1 {name=l7 sig_type=std_logic lab=s1r}
C {lab_pin.sym} 620 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M1R
w=60u
l=0.45u
ng=8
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
C {sg13g2_pr/cap_cmim.sym} 600 450 0 0 {name=CT1
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X}
T {holds vbt still at rf, because the tail's cgd would otherwise move the tail current with the pad} 640 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 420 0 0 {name=l23 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 1000 480 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 450 0 0 {name=CT2
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X}
T {second half of the vbt decoupling, two units because one cmim stops at 8 pf} 1040 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 420 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 450 0 0 {name=l26 sig_type=std_logic lab=L}
C {lab_pin.sym} 1420 480 0 1 {name=l27 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1420 450 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 450 0 0 {name=M2
w=70u
l=0.45u
ng=14
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {output device, small at high overdrive for a short l to r time constant, seven units interdigitated with md} 1440 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 420 0 1 {name=l29 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1780 450 0 0 {name=l30 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1820 480 0 1 {name=l31 sig_type=std_logic lab=X}
C {lab_pin.sym} 1820 450 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 450 0 0 {name=M2C
w=120u
l=0.45u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {cascode in the vdd well, no separate well to the substrate} 1840 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 670 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 700 0 0 {name=l34 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 220 730 0 1 {name=l35 sig_type=std_logic lab=n2}
C {lab_pin.sym} 220 700 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 700 0 0 {name=PN2
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {holds n2 at vdd in power-down} 240 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 670 0 0 {name=l37 sig_type=std_logic lab=ret}
C {lab_pin.sym} 600 730 0 0 {name=l38 sig_type=std_logic lab=L}
C {sg13g2_pr/rppd.sym} 600 700 0 0 {name=RL
w=4u
l=10u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {load resistor, about 670 ohm} 640 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 670 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 700 0 0 {name=l40 sig_type=std_logic lab=ret}
C {lab_pin.sym} 1020 730 0 1 {name=l41 sig_type=std_logic lab=ret}
C {lab_pin.sym} 1020 700 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 700 0 0 {name=MD
w=90u
l=0.45u
ng=18
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {return diode, carries both pair halves, so ret is quiet, nine units beside those of m2} 1040 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 670 0 0 {name=l43 sig_type=std_logic lab=L}
C {lab_pin.sym} 1400 730 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 700 0 0 {name=C1
model=cap_cmim
w=1.15u
l=1.15u
m=1
spiceprefix=X}
T {trim capacitor, one of four minimum units beside l, about 2 ff each, so that a later array can trim c} 1440 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 670 0 0 {name=l45 sig_type=std_logic lab=L}
C {lab_pin.sym} 1800 730 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 700 0 0 {name=C2
model=cap_cmim
w=1.15u
l=1.15u
m=1
spiceprefix=X}
T {second unit} 1840 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 920 0 0 {name=l47 sig_type=std_logic lab=L}
C {lab_pin.sym} 200 980 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 950 0 0 {name=C3
model=cap_cmim
w=1.15u
l=1.15u
m=1
spiceprefix=X}
T {third unit} 240 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 920 0 0 {name=l49 sig_type=std_logic lab=L}
C {lab_pin.sym} 600 980 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 950 0 0 {name=C4
model=cap_cmim
w=1.15u
l=1.15u
m=1
spiceprefix=X}
T {fourth unit} 640 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 920 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 950 0 0 {name=l52 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 1020 980 0 1 {name=l53 sig_type=std_logic lab=L}
C {lab_pin.sym} 1020 950 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 950 0 0 {name=PL
w=2u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {pulls l to vdd in power-down} 1040 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 920 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 950 0 0 {name=l56 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 1420 980 0 1 {name=l57 sig_type=std_logic lab=ret}
C {lab_pin.sym} 1420 950 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 950 0 0 {name=PR
w=2u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {pulls ret to vdd in power-down} 1440 890 0 0 0.2 0.2 {}
C {iopin.sym} -200 100 0 0 {name=p1 lab=X}
C {ipin.sym} -200 140 0 0 {name=p2 lab=REFF}
C {ipin.sym} -200 180 0 0 {name=p3 lab=EN_H}
C {ipin.sym} -200 220 0 0 {name=p4 lab=VBT}
C {ipin.sym} -200 260 0 0 {name=p5 lab=VBP}
C {iopin.sym} -200 300 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 340 0 0 {name=p7 lab=VSS}
