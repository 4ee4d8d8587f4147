v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
rostank_varactor.sch  inversion-mode MOS varactor pair
----------------------------------------------------------------} -60 -620 0 0 0.4 0.4 {}
C {devices/iopin.sym} -700 0 0 0 {name=p1 lab=vreg}
C {devices/iopin.sym} -700 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -700 80 0 0 {name=p3 lab=tankp}
C {devices/iopin.sym} -700 120 0 0 {name=p4 lab=tankn}
C {devices/ipin.sym} -700 160 0 0 {name=p5 lab=vtune}
T {coupling and varactors} -60 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CVP
model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l6 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 0 30 0 1 {name=l7 sig_type=std_logic lab=varp}
T {32 x 32: 2.1 pF, keeps most of the varactor's C-V ratio} 130 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CVN
model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l8 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 900 30 0 1 {name=l9 sig_type=std_logic lab=varn}
T {32 x 32: 2.1 pF, keeps most of the varactor's C-V ratio} 1030 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MVP
W=120
L=0.5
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
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l10 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l11 sig_type=std_logic lab=varp}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l12 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l13 sig_type=std_logic lab=vss}
T {W 120 L 0.5: swing 1.5 to 1.8 bank steps} 1930 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 0 0 0 {name=MVN
W=120
L=0.5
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
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l14 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l15 sig_type=std_logic lab=varn}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l16 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l17 sig_type=std_logic lab=vss}
T {W 120 L 0.5: swing 1.5 to 1.8 bank steps} 2830 -10 0 0 0.2 0.2 {}
T {gate bias} -60 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 240 0 0 {name=RVP
W=0.35
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 210 0 1 {name=l18 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 0 270 0 1 {name=l19 sig_type=std_logic lab=varp}
C {devices/lab_pin.sym} -20 240 0 0 {name=l20 sig_type=std_logic lab=vss}
T {L 2: 3 kOhm, varp recovers within 40 ns of a vtune step} 130 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 240 0 0 {name=RVN
W=0.35
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 210 0 1 {name=l21 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 900 270 0 1 {name=l22 sig_type=std_logic lab=varn}
C {devices/lab_pin.sym} 880 240 0 0 {name=l23 sig_type=std_logic lab=vss}
T {L 2: gate bias} 1030 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 240 0 0 {name=RGT
W=1.41
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 210 0 1 {name=l24 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 1800 270 0 1 {name=l25 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 1780 240 0 0 {name=l26 sig_type=std_logic lab=vss}
T {W 1.41 L 6: 1.7 kOhm, vgate 1.2 V at 150 uA} 1930 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 240 0 0 {name=RGB
W=1.41
L=33.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 210 0 1 {name=l27 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 2700 270 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2680 240 0 0 {name=l29 sig_type=std_logic lab=vss}
T {W 1.41 L 33.6: 8 kOhm, Thevenin 1.4 kOhm, 8 ns settling} 2830 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 240 0 0 {name=CG
model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 210 0 1 {name=l30 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 3600 270 0 1 {name=l31 sig_type=std_logic lab=vss}
T {10 x 10: 0.2 pF, kept small for fast settling} 3730 230 0 0 0.2 0.2 {}
