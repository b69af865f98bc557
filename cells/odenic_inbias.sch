v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {lab_pin.sym} 200 170 0 0 {name=l1 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 200 230 0 0 {name=l2 sig_type=std_logic lab=X}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RS
w=24u
l=0.65u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {series input resistor, 10 ohm, small so that i2 rs leaves the pair near balance} 240 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 170 0 0 {name=l7 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1400 230 0 0 {name=l8 sig_type=std_logic lab=REFF}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=RREF
w=1u
l=4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {rail filter, about 1 kohm, carries only gate leakage} 1440 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 170 0 0 {name=l9 sig_type=std_logic lab=REFF}
C {lab_pin.sym} 1800 230 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 200 0 0 {name=CREF
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
T {makes the reference gate an ac ground from 20 to 300 MHz} 1840 140 0 0 0.2 0.2 {}
C {iopin.sym} -200 100 0 0 {name=p1 lab=PAD}
C {iopin.sym} -200 140 0 0 {name=p2 lab=X}
C {ipin.sym} -200 180 0 0 {name=p3 lab=REF}
C {opin.sym} -200 220 0 0 {name=p4 lab=REFF}
C {iopin.sym} -200 260 0 0 {name=p5 lab=VSS}
