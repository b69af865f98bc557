v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {lab_pin.sym} 200 170 0 0 {name=l1 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 200 230 0 0 {name=l2 sig_type=std_logic lab=X}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RS
w=10u
l=0.65u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 400 170 0 0 {name=l3 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 400 230 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 200 0 0 {name=CP
model=cparasitic
C=30f
spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l5 sig_type=std_logic lab=X}
C {lab_pin.sym} 500 230 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 200 0 0 {name=CX
model=cparasitic
C=10f
spiceprefix=X}
C {iopin.sym} 0 100 0 0 {name=p1 lab=PAD}
C {iopin.sym} 0 140 0 0 {name=p2 lab=X}
C {iopin.sym} 0 180 0 0 {name=p3 lab=VSS}
T {series input resistor, 24 ohm, sets the dc level of X at VPAD + I2 Rs} 240 170 0 0 0.2 0.2 {}
T {pad wiring estimate} 420 170 0 0 0.2 0.2 {}
