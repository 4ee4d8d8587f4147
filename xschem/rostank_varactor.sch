v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
rostank_varactor.sch  inversion-mode MOS varactor pair
--------------------------------------------------------} -40 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -40 -300 0 0 {name=p1 lab=vreg}
C {devices/iopin.sym} -40 -270 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -40 -240 0 0 {name=p3 lab=tankp}
C {devices/iopin.sym} -40 -210 0 0 {name=p4 lab=tankn}
C {devices/ipin.sym} -40 -180 0 0 {name=p5 lab=vtune}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -150 0 0 {name=CVP model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -180 0 0 {name=l1 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 200 -120 0 0 {name=l2 sig_type=std_logic lab=varp}
T {32 x 32: 2.1 pF, keeps most of the varactor's C-V ratio} 230 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -150 0 0 {name=CVN model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -180 0 0 {name=l3 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 600 -120 0 0 {name=l4 sig_type=std_logic lab=varn}
T {32 x 32: 2.1 pF, keeps most of the varactor's C-V ratio} 630 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 150 0 0 {name=MVP
L=0.5
W=120
nf=24
mult=1
ad=17.4
pd=126.96
as=18.85
ps=137.54
nrd=0.00242 nrs=0.00242
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 120 0 0 {name=l5 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 220 180 0 0 {name=l6 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 180 150 0 0 {name=l7 sig_type=std_logic lab=varp}
C {devices/lab_pin.sym} 220 150 0 0 {name=l8 sig_type=std_logic lab=vss}
T {W 120 L 0.5: swing 1.5 to 1.8 bank steps} 260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 150 0 0 {name=MVN
L=0.5
W=120
nf=24
mult=1
ad=17.4
pd=126.96
as=18.85
ps=137.54
nrd=0.00242 nrs=0.00242
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 0 {name=l9 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 620 180 0 0 {name=l10 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 580 150 0 0 {name=l11 sig_type=std_logic lab=varn}
C {devices/lab_pin.sym} 620 150 0 0 {name=l12 sig_type=std_logic lab=vss}
T {W 120 L 0.5: swing 1.5 to 1.8 bank steps} 660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -150 0 0 {name=RVP
W=0.35
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -180 0 0 {name=l13 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 1000 -120 0 0 {name=l14 sig_type=std_logic lab=varp}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l15 sig_type=std_logic lab=vss}
T {L 2: 3 kOhm, varp recovers within 40 ns of a vtune step} 1030 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -150 0 0 {name=RVN
W=0.35
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -180 0 0 {name=l16 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 1400 -120 0 0 {name=l17 sig_type=std_logic lab=varn}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l18 sig_type=std_logic lab=vss}
T {L 2: gate bias} 1430 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 250 0 0 {name=RGT
W=1.41
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 220 0 0 {name=l19 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 1000 280 0 0 {name=l20 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 980 250 0 0 {name=l21 sig_type=std_logic lab=vss}
T {W 1.41 L 6: 1.7 kOhm, vgate 1.2 V at 150 uA} 1030 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 250 0 0 {name=RGB
W=1.41
L=33.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 220 0 0 {name=l22 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 1400 280 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l24 sig_type=std_logic lab=vss}
T {W 1.41 L 33.6: 8 kOhm, Thevenin 1.4 kOhm, 8 ns settling} 1430 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 250 0 0 {name=CG model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 220 0 0 {name=l25 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 1800 280 0 0 {name=l26 sig_type=std_logic lab=vss}
T {10 x 10: 0.2 pF, kept small for fast settling} 1830 280 0 0 0.2 0.2 {}
