v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 100 0 0 {name=p1 lab=X}
C {ipin.sym} -200 140 0 0 {name=p2 lab=REFF}
C {ipin.sym} -200 180 0 0 {name=p3 lab=EN_H}
C {ipin.sym} -200 220 0 0 {name=p4 lab=VBT}
C {ipin.sym} -200 260 0 0 {name=p5 lab=VBN}
C {ipin.sym} -200 300 0 0 {name=p6 lab=VBP}
C {iopin.sym} -200 340 0 0 {name=p7 lab=VDD}
C {iopin.sym} -200 380 0 0 {name=p8 lab=VSS}
N 100 40 220 40 {lab=VDD}
N 220 40 820 40 {lab=VDD}
N 220 40 220 70 {lab=VDD}
N 820 40 820 70 {lab=VDD}
N 220 130 220 150 {lab=ret}
N 180 100 160 100 {lab=ret}
N 160 100 160 150 {lab=ret}
N 160 150 220 150 {lab=ret}
N 220 150 400 150 {lab=ret}
N 400 150 400 170 {lab=ret}
N 400 230 400 300 {lab=L}
N 400 300 620 300 {lab=L}
N 620 300 700 300 {lab=L}
N 780 100 700 100 {lab=L}
N 700 100 700 300 {lab=L}
N 700 300 700 470 {lab=L}
N 700 470 760 470 {lab=L}
N 760 470 820 470 {lab=L}
N 820 470 880 470 {lab=L}
N 880 470 940 470 {lab=L}
N 940 470 1000 470 {lab=L}
N 820 130 820 210 {lab=n2}
N 220 520 220 550 {lab=t}
N 620 520 620 550 {lab=t}
N 220 550 420 550 {lab=t}
N 420 550 520 550 {lab=t}
N 520 550 620 550 {lab=t}
N 420 550 420 600 {lab=t}
N 520 550 520 600 {lab=t}
N 420 660 420 710 {lab=ts}
N 100 630 240 630 {lab=VBT}
N 240 630 310 630 {lab=VBT}
N 310 630 380 630 {lab=VBT}
N 240 630 240 670 {lab=VBT}
N 310 630 310 670 {lab=VBT}
C {lab_wire.sym} 300 150 0 0 {name=w1 sig_type=std_logic lab=ret}
C {lab_wire.sym} 500 300 0 0 {name=w2 sig_type=std_logic lab=L}
C {lab_wire.sym} 820 170 0 0 {name=w3 sig_type=std_logic lab=n2}
C {lab_wire.sym} 220 455 0 0 {name=w4 sig_type=std_logic lab=s1r}
C {lab_wire.sym} 620 455 0 0 {name=w5 sig_type=std_logic lab=s1}
C {lab_wire.sym} 300 550 0 0 {name=w6 sig_type=std_logic lab=t}
C {lab_wire.sym} 420 685 0 0 {name=w7 sig_type=std_logic lab=ts}
N 220 150 220 300 {lab=ret}
N 220 360 220 390 {lab=n1r}
N 620 360 620 390 {lab=n1}
N 220 450 220 460 {lab=s1r}
N 620 450 620 460 {lab=s1}
N 820 270 900 270 {lab=X}
N 540 420 580 420 {lab=X}
N 100 420 180 420 {lab=REFF}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 330 0 0 {name=M1RC
w=60u
l=0.45u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 180 330 0 0 {name=l36 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 330 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 330 0 0 {name=M1C
w=60u
l=0.45u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 580 330 0 0 {name=l38 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 330 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {cascodes of the pair, gate one VSG above REFF, so the pair's drains do not follow VDD and Cgd1 leaves the X-to-L bridge} 640 300 0 0 0.2 0.2 {}
C {lab_wire.sym} 220 375 0 0 {name=w8 sig_type=std_logic lab=n1r}
C {lab_wire.sym} 620 375 0 0 {name=w9 sig_type=std_logic lab=n1}
C {lab_pin.sym} 100 40 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 270 0 1 {name=l2 sig_type=std_logic lab=X}
C {lab_pin.sym} 540 420 0 0 {name=l35 sig_type=std_logic lab=X}
C {lab_pin.sym} 100 420 0 0 {name=l3 sig_type=std_logic lab=REFF}
C {lab_pin.sym} 100 630 0 0 {name=l4 sig_type=std_logic lab=VBT}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=MD
w=120u
l=0.45u
ng=24
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 100 0 1 {name=l5 sig_type=std_logic lab=VDD}
T {return diode for the whole tail, 0.95 mA at 7.9 uA/um so that ret is quiet and VSG2 = VSG(MD) + I1 RL} 240 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RL
w=4u
l=3.1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {load, 218 ohm, sets Re(Zin) = -K/RL} 420 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 100 0 0 {name=M2
w=160u
l=0.45u
ng=32
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 820 100 0 1 {name=l6 sig_type=std_logic lab=VDD}
T {output device, 1.8 mA at a gm/ID near 3.5, 32 fingers interdigitated with MD} 840 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 240 0 0 {name=M2C
w=180u
l=0.45u
ng=36
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 780 240 0 0 {name=l7 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 240 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {cascode, holds VSD(M2) near 0.9 V from VBP and takes Cgd2 off X} 840 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 420 0 0 {name=M1R
w=180u
l=0.45u
ng=24
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 420 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {reference half on the filtered rail, drain on ret so that the halves' signal currents cancel in MD} 20 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 420 0 0 {name=M1
w=180u
l=0.45u
ng=24
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {pad half, 180 um for VGS under 850 mV at ss and -40 C, which keeps the tail saturated at the rail's low end} 640 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 490 0 0 {name=R2B
w=16u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 620 490 0 0 {name=R2A
w=16u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {R2 halves, 12.5 ohm each, 5 to 7 mV of drop} 640 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 630 0 0 {name=MT
w=640u
l=0.9u
ng=64
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {tail, thin oxide at 1.5 uA/um for a low vdss, three times the reference diode} 440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 630 0 0 {name=CLEAD
model=cap_cmim
w=32u
l=32u
m=1
spiceprefix=X}
C {lab_pin.sym} 520 660 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {1.5 pF holds t at RF, so the pair's gain leads by about C/(2 gm) and cancels the loop's lag and most of the X and bridge terms} 540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 740 0 0 {name=MEN
w=480u
l=0.45u
ng=48
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 380 740 0 0 {name=l13 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 420 740 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 770 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {tail enable, 5 mV drop so that its gate drive VDD does not move the tail, blocks thin-oxide leakage in power-down} 440 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 700 0 0 {name=CT1
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X}
C {lab_pin.sym} 240 730 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 310 700 0 0 {name=CT2
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X}
C {lab_pin.sym} 310 730 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {VBT decoupling, two units because one cmim stops at 8 pF} 20 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 760 500 0 0 {name=CN
model=cap_cmim
w=9.5u
l=9.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 760 530 0 0 {name=l18 sig_type=std_logic lab=VBT}
T {135 fF from L to VBT cancels the charge that Cgd of MT puts on VBT below its corner, so L holds down to 20 MHz} 700 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 500 0 0 {name=C1
model=cap_cmim
w=3.5u
l=3.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 820 530 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 880 500 0 0 {name=C2
model=cap_cmim
w=3.5u
l=3.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 880 530 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 940 500 0 0 {name=C3
model=cap_cmim
w=3.5u
l=3.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 940 530 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 500 0 0 {name=C4
model=cap_cmim
w=3.5u
l=3.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1000 530 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {trim capacitor C, four units of 18 fF beside L, one third of C_L with CN} 820 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 100 0 0 {name=PL
w=2u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 100 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 100 0 0 {name=l25 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 1220 130 0 1 {name=l26 sig_type=std_logic lab=L}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 220 0 0 {name=PR
w=2u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 220 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 220 0 0 {name=l29 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 1220 250 0 1 {name=l30 sig_type=std_logic lab=ret}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 340 0 0 {name=PN2
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1220 310 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 340 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 340 0 0 {name=l33 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 1220 370 0 1 {name=l34 sig_type=std_logic lab=n2}
T {power-down pull-ups of L, ret and n2} 1240 400 0 0 0.2 0.2 {}
