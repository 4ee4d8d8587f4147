v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
rostank_core.sch  complementary cross-coupled VCO core
----------------------------------------------------------------} -60 -620 0 0 0.4 0.4 {}
C {devices/iopin.sym} -700 0 0 0 {name=p1 lab=vreg}
C {devices/iopin.sym} -700 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -700 80 0 0 {name=p3 lab=ibias}
C {devices/iopin.sym} -700 120 0 0 {name=p4 lab=tankp}
C {devices/iopin.sym} -700 160 0 0 {name=p5 lab=tankn}
T {cross-coupled pairs} -60 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1
W=80
L=0.15
nf=16
mult=1
ad=11.6
pd=84.64
as=13.05
ps=95.22
nrd=0.00362 nrs=0.00362
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 20 0 0 1 {name=l9 sig_type=std_logic lab=vreg}
T {W 80: tank common mode near 0.5 V at 1.4 mA} 130 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP2
W=80
L=0.15
nf=16
mult=1
ad=11.6
pd=84.64
as=13.05
ps=95.22
nrd=0.00362 nrs=0.00362
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l10 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 920 30 0 1 {name=l11 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 880 0 0 0 {name=l12 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 920 0 0 1 {name=l13 sig_type=std_logic lab=vreg}
T {W 80: tank common mode near 0.5 V at 1.4 mA} 1030 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MN1
W=40
L=0.15
nf=10
mult=1
ad=5.8
pd=42.9
as=6.96
ps=51.48
nrd=0.00725 nrs=0.00725
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l14 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l15 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l17 sig_type=std_logic lab=vss}
T {W 40: loop gain 1.64 at code 11 and 0.2 V, ss_cold, from the core admittance} 1930 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 0 0 0 {name=MN2
W=40
L=0.15
nf=10
mult=1
ad=5.8
pd=42.9
as=6.96
ps=51.48
nrd=0.00725 nrs=0.00725
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l18 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l19 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l21 sig_type=std_logic lab=vss}
T {W 40: loop gain 1.64 at code 11 and 0.2 V, ss_cold, from the core admittance} 2830 -10 0 0 0.2 0.2 {}
T {nmos gate coupling and bias} -60 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 240 0 0 {name=CCN
model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 210 0 1 {name=l22 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 0 270 0 1 {name=l23 sig_type=std_logic lab=gaten}
T {14 x 14: 0.4 pF, passes about 90 % of the swing} 130 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 240 0 0 {name=CCP
model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 210 0 1 {name=l24 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 900 270 0 1 {name=l25 sig_type=std_logic lab=gatep}
T {14 x 14: 0.4 pF, passes about 90 % of the swing} 1030 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 240 0 0 {name=RBN
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 210 0 1 {name=l26 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1800 270 0 1 {name=l27 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} 1780 240 0 0 {name=l28 sig_type=std_logic lab=vss}
T {L 40: 37 kOhm, under 1 % of the tank loss} 1930 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 240 0 0 {name=RBP
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 210 0 1 {name=l29 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2700 270 0 1 {name=l30 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} 2680 240 0 0 {name=l31 sig_type=std_logic lab=vss}
T {L 40: 37 kOhm, under 1 % of the tank loss} 2830 230 0 0 0.2 0.2 {}
T {bias diode} -60 370 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=MR
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l32 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 480 0 0 {name=l33 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 510 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 480 0 1 {name=l35 sig_type=std_logic lab=vss}
T {W 4 L 0.15: one finger of the pair's, 210 uA, pair devices ten times it, sized for matching} 130 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 480 0 0 {name=CD
model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 450 0 1 {name=l36 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 900 510 0 1 {name=l37 sig_type=std_logic lab=vss}
T {14 x 14: 0.4 pF, under 120 Ohm at 3.45 GHz against the diode's 0.6 kOhm} 1030 470 0 0 0.2 0.2 {}
T {vreg decoupling} -60 610 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MCD1
W=42
L=4
nf=7
mult=1
ad=6.96
pd=50.32
as=6.96
ps=50.32
nrd=0.0483 nrs=0.0483
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 720 0 0 {name=l39 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 20 750 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 720 0 1 {name=l41 sig_type=std_logic lab=vss}
T {W 42 L 4 nf 7: MOS capacitor beside the pairs, 1.32 pF at 1.45 V, so that the ripple at twice the tank frequency closes locally} 130 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 720 0 0 {name=MCD2
W=42
L=4
nf=7
mult=1
ad=6.96
pd=50.32
as=6.96
ps=50.32
nrd=0.0483 nrs=0.0483
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 690 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 720 0 0 {name=l43 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 920 750 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 720 0 1 {name=l45 sig_type=std_logic lab=vss}
T {W 42 L 4 nf 7: the other 1.32 pF, mirrored on the other side of the pairs} 1030 710 0 0 0.2 0.2 {}
