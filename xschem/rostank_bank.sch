v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
rostank_bank.sch  binary-weighted switched MIM bank
----------------------------------------------------------------} -60 -620 0 0 0.4 0.4 {}
C {devices/iopin.sym} -700 0 0 0 {name=p1 lab=vreg}
C {devices/iopin.sym} -700 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -700 80 0 0 {name=p3 lab=tankp}
C {devices/iopin.sym} -700 120 0 0 {name=p4 lab=tankn}
C {devices/ipin.sym} -700 160 0 0 {name=p5 lab=code3}
C {devices/ipin.sym} -700 200 0 0 {name=p6 lab=code2}
C {devices/ipin.sym} -700 240 0 0 {name=p7 lab=code1}
C {devices/ipin.sym} -700 280 0 0 {name=p8 lab=code0}
T {off-node bias} -60 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RTOP
W=1.41
L=16.9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l9 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 0 30 0 1 {name=l10 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {W 1.41 L 16.9: 4.2 kOhm, vmid 0.7 V at 180 uA, lowers the off-node peak} 130 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RBOT
W=1.41
L=15.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l12 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 900 30 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=vss}
T {W 1.41 L 15.7: 3.9 kOhm, Thevenin 2 kOhm} 1030 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=CMID
model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l15 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l16 sig_type=std_logic lab=vss}
T {10 x 10: 0.2 pF, small so vmid recovers after a code step} 1930 -10 0 0 0.2 0.2 {}
T {bit 0: 1 unit} -60 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MDN0A
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29000 nrs=0.29000
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l17 sig_type=std_logic lab=codeb0}
C {devices/lab_pin.sym} -20 240 0 0 {name=l18 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 20 270 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 240 0 1 {name=l20 sig_type=std_logic lab=vss}
T {W 1: static driver} 130 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 240 0 0 {name=MDP0A
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.14500 nrs=0.14500
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 210 0 1 {name=l21 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 920 270 0 1 {name=l22 sig_type=std_logic lab=codeb0}
C {devices/lab_pin.sym} 880 240 0 0 {name=l23 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 920 240 0 1 {name=l24 sig_type=std_logic lab=vreg}
T {W 2: static driver} 1030 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 240 0 0 {name=MDN0B
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29000 nrs=0.29000
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 210 0 1 {name=l25 sig_type=std_logic lab=gate0}
C {devices/lab_pin.sym} 1780 240 0 0 {name=l26 sig_type=std_logic lab=codeb0}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 240 0 1 {name=l28 sig_type=std_logic lab=vss}
T {W 1: gate line of 1 unit} 1930 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 240 0 0 {name=MDP0B
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.14500 nrs=0.14500
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2720 210 0 1 {name=l29 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 2720 270 0 1 {name=l30 sig_type=std_logic lab=gate0}
C {devices/lab_pin.sym} 2680 240 0 0 {name=l31 sig_type=std_logic lab=codeb0}
C {devices/lab_pin.sym} 2720 240 0 1 {name=l32 sig_type=std_logic lab=vreg}
T {W 2: gate line of 1 unit} 2830 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 240 0 0 {name=MBH0
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.14500 nrs=0.14500
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3620 210 0 1 {name=l33 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 3580 240 0 0 {name=l34 sig_type=std_logic lab=codeb0}
C {devices/lab_pin.sym} 3620 270 0 1 {name=l35 sig_type=std_logic lab=bias0}
C {devices/lab_pin.sym} 3620 240 0 1 {name=l36 sig_type=std_logic lab=vss}
T {W 2: off nodes to vmid} 3730 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MBP0
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.07250 nrs=0.07250
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l37 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 20 510 0 1 {name=l38 sig_type=std_logic lab=bias0}
C {devices/lab_pin.sym} -20 480 0 0 {name=l39 sig_type=std_logic lab=gate0}
C {devices/lab_pin.sym} 20 480 0 1 {name=l40 sig_type=std_logic lab=vreg}
T {W 4: passes vmid with full gate drive} 130 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 480 0 0 {name=MBL0
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.14500 nrs=0.14500
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 450 0 1 {name=l41 sig_type=std_logic lab=bias0}
C {devices/lab_pin.sym} 880 480 0 0 {name=l42 sig_type=std_logic lab=gate0}
C {devices/lab_pin.sym} 920 510 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 480 0 1 {name=l44 sig_type=std_logic lab=vss}
T {W 2: on nodes to vss, full gate drive} 1030 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 480 0 0 {name=CP00
model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 450 0 1 {name=l45 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 1800 510 0 1 {name=l46 sig_type=std_logic lab=sp0_0}
T {8.8 x 8.8: 72 fF tank step per unit} 1930 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 480 0 0 {name=CN00
model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 450 0 1 {name=l47 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 2700 510 0 1 {name=l48 sig_type=std_logic lab=sn0_0}
T {8.8 x 8.8: unit step} 2830 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 480 0 0 {name=MS00
W=36
L=0.15
nf=4
mult=1
ad=5.22
pd=37.16
as=7.83
ps=55.74
nrd=0.00806 nrs=0.00806
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3620 450 0 1 {name=l49 sig_type=std_logic lab=sp0_0}
C {devices/lab_pin.sym} 3580 480 0 0 {name=l50 sig_type=std_logic lab=gate0}
C {devices/lab_pin.sym} 3620 510 0 1 {name=l51 sig_type=std_logic lab=sn0_0}
C {devices/lab_pin.sym} 3620 480 0 1 {name=l52 sig_type=std_logic lab=vss}
T {W 36: on Q 22 at 3.2 GHz, off 8.4 fF} 3730 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 720 0 0 {name=RP00
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 690 0 1 {name=l53 sig_type=std_logic lab=bias0}
C {devices/lab_pin.sym} 0 750 0 1 {name=l54 sig_type=std_logic lab=sp0_0}
C {devices/lab_pin.sym} -20 720 0 0 {name=l55 sig_type=std_logic lab=vss}
T {L 40: 41 kOhm, keeps the code-0 Q, settles in about 30 ns} 130 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 720 0 0 {name=RN00
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 690 0 1 {name=l56 sig_type=std_logic lab=bias0}
C {devices/lab_pin.sym} 900 750 0 1 {name=l57 sig_type=std_logic lab=sn0_0}
C {devices/lab_pin.sym} 880 720 0 0 {name=l58 sig_type=std_logic lab=vss}
T {L 40: bias} 1030 710 0 0 0.2 0.2 {}
T {bit 1: 2 units} -60 850 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MDN1A
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29000 nrs=0.29000
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l59 sig_type=std_logic lab=codeb1}
C {devices/lab_pin.sym} -20 960 0 0 {name=l60 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 20 990 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 960 0 1 {name=l62 sig_type=std_logic lab=vss}
T {W 1: static driver} 130 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 960 0 0 {name=MDP1A
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.14500 nrs=0.14500
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 930 0 1 {name=l63 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 920 990 0 1 {name=l64 sig_type=std_logic lab=codeb1}
C {devices/lab_pin.sym} 880 960 0 0 {name=l65 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 920 960 0 1 {name=l66 sig_type=std_logic lab=vreg}
T {W 2: static driver} 1030 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 960 0 0 {name=MDN1B
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.14500 nrs=0.14500
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l67 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 1780 960 0 0 {name=l68 sig_type=std_logic lab=codeb1}
C {devices/lab_pin.sym} 1820 990 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 960 0 1 {name=l70 sig_type=std_logic lab=vss}
T {W 2: gate line of 2 units} 1930 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 960 0 0 {name=MDP1B
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.07250 nrs=0.07250
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2720 930 0 1 {name=l71 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 2720 990 0 1 {name=l72 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 2680 960 0 0 {name=l73 sig_type=std_logic lab=codeb1}
C {devices/lab_pin.sym} 2720 960 0 1 {name=l74 sig_type=std_logic lab=vreg}
T {W 4: gate line of 2 units} 2830 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 960 0 0 {name=MBH1
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.07250 nrs=0.07250
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3620 930 0 1 {name=l75 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 3580 960 0 0 {name=l76 sig_type=std_logic lab=codeb1}
C {devices/lab_pin.sym} 3620 990 0 1 {name=l77 sig_type=std_logic lab=bias1}
C {devices/lab_pin.sym} 3620 960 0 1 {name=l78 sig_type=std_logic lab=vss}
T {W 4: off nodes to vmid} 3730 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MBP1
W=8
L=0.15
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l79 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l80 sig_type=std_logic lab=bias1}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l81 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l82 sig_type=std_logic lab=vreg}
T {W 8: passes vmid with full gate drive} 130 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1200 0 0 {name=MBL1
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.07250 nrs=0.07250
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l83 sig_type=std_logic lab=bias1}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l84 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l86 sig_type=std_logic lab=vss}
T {W 4: on nodes to vss, full gate drive} 1030 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1200 0 0 {name=CP10
model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1170 0 1 {name=l87 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 1800 1230 0 1 {name=l88 sig_type=std_logic lab=sp1_0}
T {8.8 x 8.8: 72 fF tank step per unit} 1930 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1200 0 0 {name=CN10
model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 1170 0 1 {name=l89 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 2700 1230 0 1 {name=l90 sig_type=std_logic lab=sn1_0}
T {8.8 x 8.8: unit step} 2830 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 1200 0 0 {name=MS10
W=36
L=0.15
nf=4
mult=1
ad=5.22
pd=37.16
as=7.83
ps=55.74
nrd=0.00806 nrs=0.00806
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3620 1170 0 1 {name=l91 sig_type=std_logic lab=sp1_0}
C {devices/lab_pin.sym} 3580 1200 0 0 {name=l92 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 3620 1230 0 1 {name=l93 sig_type=std_logic lab=sn1_0}
C {devices/lab_pin.sym} 3620 1200 0 1 {name=l94 sig_type=std_logic lab=vss}
T {W 36: on Q 22 at 3.2 GHz, off 8.4 fF} 3730 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1440 0 0 {name=RP10
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1410 0 1 {name=l95 sig_type=std_logic lab=bias1}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l96 sig_type=std_logic lab=sp1_0}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l97 sig_type=std_logic lab=vss}
T {L 40: 41 kOhm, keeps the code-0 Q, settles in about 30 ns} 130 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1440 0 0 {name=RN10
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 1410 0 1 {name=l98 sig_type=std_logic lab=bias1}
C {devices/lab_pin.sym} 900 1470 0 1 {name=l99 sig_type=std_logic lab=sn1_0}
C {devices/lab_pin.sym} 880 1440 0 0 {name=l100 sig_type=std_logic lab=vss}
T {L 40: bias} 1030 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1440 0 0 {name=CP11
model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1410 0 1 {name=l101 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 1800 1470 0 1 {name=l102 sig_type=std_logic lab=sp1_1}
T {8.8 x 8.8: 72 fF tank step per unit} 1930 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1440 0 0 {name=CN11
model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 1410 0 1 {name=l103 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 2700 1470 0 1 {name=l104 sig_type=std_logic lab=sn1_1}
T {8.8 x 8.8: unit step} 2830 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 1440 0 0 {name=MS11
W=36
L=0.15
nf=4
mult=1
ad=5.22
pd=37.16
as=7.83
ps=55.74
nrd=0.00806 nrs=0.00806
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3620 1410 0 1 {name=l105 sig_type=std_logic lab=sp1_1}
C {devices/lab_pin.sym} 3580 1440 0 0 {name=l106 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 3620 1470 0 1 {name=l107 sig_type=std_logic lab=sn1_1}
C {devices/lab_pin.sym} 3620 1440 0 1 {name=l108 sig_type=std_logic lab=vss}
T {W 36: on Q 22 at 3.2 GHz, off 8.4 fF} 3730 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1680 0 0 {name=RP11
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1650 0 1 {name=l109 sig_type=std_logic lab=bias1}
C {devices/lab_pin.sym} 0 1710 0 1 {name=l110 sig_type=std_logic lab=sp1_1}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l111 sig_type=std_logic lab=vss}
T {L 40: 41 kOhm, keeps the code-0 Q, settles in about 30 ns} 130 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1680 0 0 {name=RN11
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 1650 0 1 {name=l112 sig_type=std_logic lab=bias1}
C {devices/lab_pin.sym} 900 1710 0 1 {name=l113 sig_type=std_logic lab=sn1_1}
C {devices/lab_pin.sym} 880 1680 0 0 {name=l114 sig_type=std_logic lab=vss}
T {L 40: bias} 1030 1670 0 0 0.2 0.2 {}
T {bit 2: 4 units} -60 1810 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=MDN2A
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29000 nrs=0.29000
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l115 sig_type=std_logic lab=codeb2}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l116 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l118 sig_type=std_logic lab=vss}
T {W 1: static driver} 130 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1920 0 0 {name=MDP2A
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.14500 nrs=0.14500
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 1890 0 1 {name=l119 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 920 1950 0 1 {name=l120 sig_type=std_logic lab=codeb2}
C {devices/lab_pin.sym} 880 1920 0 0 {name=l121 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 920 1920 0 1 {name=l122 sig_type=std_logic lab=vreg}
T {W 2: static driver} 1030 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1920 0 0 {name=MDN2B
W=3
L=0.15
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0.09667 nrs=0.09667
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 1890 0 1 {name=l123 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 1780 1920 0 0 {name=l124 sig_type=std_logic lab=codeb2}
C {devices/lab_pin.sym} 1820 1950 0 1 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 1920 0 1 {name=l126 sig_type=std_logic lab=vss}
T {W 3: gate line of 4 units} 1930 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1920 0 0 {name=MDP2B
W=6
L=0.15
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0.04833 nrs=0.04833
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2720 1890 0 1 {name=l127 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 2720 1950 0 1 {name=l128 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 2680 1920 0 0 {name=l129 sig_type=std_logic lab=codeb2}
C {devices/lab_pin.sym} 2720 1920 0 1 {name=l130 sig_type=std_logic lab=vreg}
T {W 6: gate line of 4 units} 2830 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 1920 0 0 {name=MBH2
W=6
L=0.15
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0.04833 nrs=0.04833
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3620 1890 0 1 {name=l131 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 3580 1920 0 0 {name=l132 sig_type=std_logic lab=codeb2}
C {devices/lab_pin.sym} 3620 1950 0 1 {name=l133 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 3620 1920 0 1 {name=l134 sig_type=std_logic lab=vss}
T {W 6: off nodes to vmid} 3730 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2160 0 0 {name=MBP2
W=12
L=0.15
nf=1
mult=1
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd=0.02417 nrs=0.02417
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l135 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 20 2190 0 1 {name=l136 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} -20 2160 0 0 {name=l137 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 20 2160 0 1 {name=l138 sig_type=std_logic lab=vreg}
T {W 12: passes vmid with full gate drive} 130 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 2160 0 0 {name=MBL2
W=6
L=0.15
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0.04833 nrs=0.04833
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 2130 0 1 {name=l139 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 880 2160 0 0 {name=l140 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 920 2190 0 1 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 2160 0 1 {name=l142 sig_type=std_logic lab=vss}
T {W 6: on nodes to vss, full gate drive} 1030 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2160 0 0 {name=CP20
model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 2130 0 1 {name=l143 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 1800 2190 0 1 {name=l144 sig_type=std_logic lab=sp2_0}
T {8.8 x 8.8: 72 fF tank step per unit} 1930 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 2160 0 0 {name=CN20
model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 2130 0 1 {name=l145 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 2700 2190 0 1 {name=l146 sig_type=std_logic lab=sn2_0}
T {8.8 x 8.8: unit step} 2830 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 2160 0 0 {name=MS20
W=36
L=0.15
nf=4
mult=1
ad=5.22
pd=37.16
as=7.83
ps=55.74
nrd=0.00806 nrs=0.00806
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3620 2130 0 1 {name=l147 sig_type=std_logic lab=sp2_0}
C {devices/lab_pin.sym} 3580 2160 0 0 {name=l148 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 3620 2190 0 1 {name=l149 sig_type=std_logic lab=sn2_0}
C {devices/lab_pin.sym} 3620 2160 0 1 {name=l150 sig_type=std_logic lab=vss}
T {W 36: on Q 22 at 3.2 GHz, off 8.4 fF} 3730 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2400 0 0 {name=RP20
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 2370 0 1 {name=l151 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 0 2430 0 1 {name=l152 sig_type=std_logic lab=sp2_0}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l153 sig_type=std_logic lab=vss}
T {L 40: 41 kOhm, keeps the code-0 Q, settles in about 30 ns} 130 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 2400 0 0 {name=RN20
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 2370 0 1 {name=l154 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 900 2430 0 1 {name=l155 sig_type=std_logic lab=sn2_0}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l156 sig_type=std_logic lab=vss}
T {L 40: bias} 1030 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2400 0 0 {name=CP21
model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 2370 0 1 {name=l157 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 1800 2430 0 1 {name=l158 sig_type=std_logic lab=sp2_1}
T {8.8 x 8.8: 72 fF tank step per unit} 1930 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 2400 0 0 {name=CN21
model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 2370 0 1 {name=l159 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 2700 2430 0 1 {name=l160 sig_type=std_logic lab=sn2_1}
T {8.8 x 8.8: unit step} 2830 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 2400 0 0 {name=MS21
W=36
L=0.15
nf=4
mult=1
ad=5.22
pd=37.16
as=7.83
ps=55.74
nrd=0.00806 nrs=0.00806
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3620 2370 0 1 {name=l161 sig_type=std_logic lab=sp2_1}
C {devices/lab_pin.sym} 3580 2400 0 0 {name=l162 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 3620 2430 0 1 {name=l163 sig_type=std_logic lab=sn2_1}
C {devices/lab_pin.sym} 3620 2400 0 1 {name=l164 sig_type=std_logic lab=vss}
T {W 36: on Q 22 at 3.2 GHz, off 8.4 fF} 3730 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2640 0 0 {name=RP21
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 2610 0 1 {name=l165 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 0 2670 0 1 {name=l166 sig_type=std_logic lab=sp2_1}
C {devices/lab_pin.sym} -20 2640 0 0 {name=l167 sig_type=std_logic lab=vss}
T {L 40: 41 kOhm, keeps the code-0 Q, settles in about 30 ns} 130 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 2640 0 0 {name=RN21
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 2610 0 1 {name=l168 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 900 2670 0 1 {name=l169 sig_type=std_logic lab=sn2_1}
C {devices/lab_pin.sym} 880 2640 0 0 {name=l170 sig_type=std_logic lab=vss}
T {L 40: bias} 1030 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2640 0 0 {name=CP22
model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 2610 0 1 {name=l171 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 1800 2670 0 1 {name=l172 sig_type=std_logic lab=sp2_2}
T {8.8 x 8.8: 72 fF tank step per unit} 1930 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 2640 0 0 {name=CN22
model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 2610 0 1 {name=l173 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 2700 2670 0 1 {name=l174 sig_type=std_logic lab=sn2_2}
T {8.8 x 8.8: unit step} 2830 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 2640 0 0 {name=MS22
W=36
L=0.15
nf=4
mult=1
ad=5.22
pd=37.16
as=7.83
ps=55.74
nrd=0.00806 nrs=0.00806
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3620 2610 0 1 {name=l175 sig_type=std_logic lab=sp2_2}
C {devices/lab_pin.sym} 3580 2640 0 0 {name=l176 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 3620 2670 0 1 {name=l177 sig_type=std_logic lab=sn2_2}
C {devices/lab_pin.sym} 3620 2640 0 1 {name=l178 sig_type=std_logic lab=vss}
T {W 36: on Q 22 at 3.2 GHz, off 8.4 fF} 3730 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2880 0 0 {name=RP22
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 2850 0 1 {name=l179 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 0 2910 0 1 {name=l180 sig_type=std_logic lab=sp2_2}
C {devices/lab_pin.sym} -20 2880 0 0 {name=l181 sig_type=std_logic lab=vss}
T {L 40: 41 kOhm, keeps the code-0 Q, settles in about 30 ns} 130 2870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 2880 0 0 {name=RN22
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 2850 0 1 {name=l182 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 900 2910 0 1 {name=l183 sig_type=std_logic lab=sn2_2}
C {devices/lab_pin.sym} 880 2880 0 0 {name=l184 sig_type=std_logic lab=vss}
T {L 40: bias} 1030 2870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2880 0 0 {name=CP23
model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 2850 0 1 {name=l185 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 1800 2910 0 1 {name=l186 sig_type=std_logic lab=sp2_3}
T {8.8 x 8.8: 72 fF tank step per unit} 1930 2870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 2880 0 0 {name=CN23
model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 2850 0 1 {name=l187 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 2700 2910 0 1 {name=l188 sig_type=std_logic lab=sn2_3}
T {8.8 x 8.8: unit step} 2830 2870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 2880 0 0 {name=MS23
W=36
L=0.15
nf=4
mult=1
ad=5.22
pd=37.16
as=7.83
ps=55.74
nrd=0.00806 nrs=0.00806
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3620 2850 0 1 {name=l189 sig_type=std_logic lab=sp2_3}
C {devices/lab_pin.sym} 3580 2880 0 0 {name=l190 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 3620 2910 0 1 {name=l191 sig_type=std_logic lab=sn2_3}
C {devices/lab_pin.sym} 3620 2880 0 1 {name=l192 sig_type=std_logic lab=vss}
T {W 36: on Q 22 at 3.2 GHz, off 8.4 fF} 3730 2870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 3120 0 0 {name=RP23
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 3090 0 1 {name=l193 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 0 3150 0 1 {name=l194 sig_type=std_logic lab=sp2_3}
C {devices/lab_pin.sym} -20 3120 0 0 {name=l195 sig_type=std_logic lab=vss}
T {L 40: 41 kOhm, keeps the code-0 Q, settles in about 30 ns} 130 3110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 3120 0 0 {name=RN23
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 3090 0 1 {name=l196 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 900 3150 0 1 {name=l197 sig_type=std_logic lab=sn2_3}
C {devices/lab_pin.sym} 880 3120 0 0 {name=l198 sig_type=std_logic lab=vss}
T {L 40: bias} 1030 3110 0 0 0.2 0.2 {}
T {bit 3: 8 units} -60 3250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3360 0 0 {name=MDN3A
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29000 nrs=0.29000
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 3330 0 1 {name=l199 sig_type=std_logic lab=codeb3}
C {devices/lab_pin.sym} -20 3360 0 0 {name=l200 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 20 3390 0 1 {name=l201 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 3360 0 1 {name=l202 sig_type=std_logic lab=vss}
T {W 1: static driver} 130 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 3360 0 0 {name=MDP3A
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.14500 nrs=0.14500
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 3330 0 1 {name=l203 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 920 3390 0 1 {name=l204 sig_type=std_logic lab=codeb3}
C {devices/lab_pin.sym} 880 3360 0 0 {name=l205 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 920 3360 0 1 {name=l206 sig_type=std_logic lab=vreg}
T {W 2: static driver} 1030 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3360 0 0 {name=MDN3B
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.07250 nrs=0.07250
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 3330 0 1 {name=l207 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 1780 3360 0 0 {name=l208 sig_type=std_logic lab=codeb3}
C {devices/lab_pin.sym} 1820 3390 0 1 {name=l209 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 3360 0 1 {name=l210 sig_type=std_logic lab=vss}
T {W 4: gate line of 8 units} 1930 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 3360 0 0 {name=MDP3B
W=8
L=0.15
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2720 3330 0 1 {name=l211 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 2720 3390 0 1 {name=l212 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 2680 3360 0 0 {name=l213 sig_type=std_logic lab=codeb3}
C {devices/lab_pin.sym} 2720 3360 0 1 {name=l214 sig_type=std_logic lab=vreg}
T {W 8: gate line of 8 units} 2830 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 3360 0 0 {name=MBH3
W=8
L=0.15
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3620 3330 0 1 {name=l215 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 3580 3360 0 0 {name=l216 sig_type=std_logic lab=codeb3}
C {devices/lab_pin.sym} 3620 3390 0 1 {name=l217 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 3620 3360 0 1 {name=l218 sig_type=std_logic lab=vss}
T {W 8: off nodes to vmid} 3730 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3600 0 0 {name=MBP3
W=16
L=0.15
nf=1
mult=1
ad=4.64
pd=32.58
as=4.64
ps=32.58
nrd=0.01812 nrs=0.01812
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 3570 0 1 {name=l219 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 20 3630 0 1 {name=l220 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l221 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 20 3600 0 1 {name=l222 sig_type=std_logic lab=vreg}
T {W 16: passes vmid with full gate drive} 130 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 3600 0 0 {name=MBL3
W=8
L=0.15
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 3570 0 1 {name=l223 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 880 3600 0 0 {name=l224 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 920 3630 0 1 {name=l225 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 3600 0 1 {name=l226 sig_type=std_logic lab=vss}
T {W 8: on nodes to vss, full gate drive} 1030 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 3600 0 0 {name=CP30
model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 3570 0 1 {name=l227 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 1800 3630 0 1 {name=l228 sig_type=std_logic lab=sp3_0}
T {8.8 x 8.8: 72 fF tank step per unit} 1930 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 3600 0 0 {name=CN30
model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 3570 0 1 {name=l229 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 2700 3630 0 1 {name=l230 sig_type=std_logic lab=sn3_0}
T {8.8 x 8.8: unit step} 2830 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 3600 0 0 {name=MS30
W=36
L=0.15
nf=4
mult=1
ad=5.22
pd=37.16
as=7.83
ps=55.74
nrd=0.00806 nrs=0.00806
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3620 3570 0 1 {name=l231 sig_type=std_logic lab=sp3_0}
C {devices/lab_pin.sym} 3580 3600 0 0 {name=l232 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 3620 3630 0 1 {name=l233 sig_type=std_logic lab=sn3_0}
C {devices/lab_pin.sym} 3620 3600 0 1 {name=l234 sig_type=std_logic lab=vss}
T {W 36: on Q 22 at 3.2 GHz, off 8.4 fF} 3730 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 3840 0 0 {name=RP30
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 3810 0 1 {name=l235 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 0 3870 0 1 {name=l236 sig_type=std_logic lab=sp3_0}
C {devices/lab_pin.sym} -20 3840 0 0 {name=l237 sig_type=std_logic lab=vss}
T {L 40: 41 kOhm, keeps the code-0 Q, settles in about 30 ns} 130 3830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 3840 0 0 {name=RN30
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 3810 0 1 {name=l238 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 900 3870 0 1 {name=l239 sig_type=std_logic lab=sn3_0}
C {devices/lab_pin.sym} 880 3840 0 0 {name=l240 sig_type=std_logic lab=vss}
T {L 40: bias} 1030 3830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 3840 0 0 {name=CP31
model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 3810 0 1 {name=l241 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 1800 3870 0 1 {name=l242 sig_type=std_logic lab=sp3_1}
T {8.8 x 8.8: 72 fF tank step per unit} 1930 3830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 3840 0 0 {name=CN31
model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 3810 0 1 {name=l243 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 2700 3870 0 1 {name=l244 sig_type=std_logic lab=sn3_1}
T {8.8 x 8.8: unit step} 2830 3830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 3840 0 0 {name=MS31
W=36
L=0.15
nf=4
mult=1
ad=5.22
pd=37.16
as=7.83
ps=55.74
nrd=0.00806 nrs=0.00806
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3620 3810 0 1 {name=l245 sig_type=std_logic lab=sp3_1}
C {devices/lab_pin.sym} 3580 3840 0 0 {name=l246 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 3620 3870 0 1 {name=l247 sig_type=std_logic lab=sn3_1}
C {devices/lab_pin.sym} 3620 3840 0 1 {name=l248 sig_type=std_logic lab=vss}
T {W 36: on Q 22 at 3.2 GHz, off 8.4 fF} 3730 3830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 4080 0 0 {name=RP31
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 4050 0 1 {name=l249 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 0 4110 0 1 {name=l250 sig_type=std_logic lab=sp3_1}
C {devices/lab_pin.sym} -20 4080 0 0 {name=l251 sig_type=std_logic lab=vss}
T {L 40: 41 kOhm, keeps the code-0 Q, settles in about 30 ns} 130 4070 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 4080 0 0 {name=RN31
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 4050 0 1 {name=l252 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 900 4110 0 1 {name=l253 sig_type=std_logic lab=sn3_1}
C {devices/lab_pin.sym} 880 4080 0 0 {name=l254 sig_type=std_logic lab=vss}
T {L 40: bias} 1030 4070 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 4080 0 0 {name=CP32
model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 4050 0 1 {name=l255 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 1800 4110 0 1 {name=l256 sig_type=std_logic lab=sp3_2}
T {8.8 x 8.8: 72 fF tank step per unit} 1930 4070 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 4080 0 0 {name=CN32
model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 4050 0 1 {name=l257 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 2700 4110 0 1 {name=l258 sig_type=std_logic lab=sn3_2}
T {8.8 x 8.8: unit step} 2830 4070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 4080 0 0 {name=MS32
W=36
L=0.15
nf=4
mult=1
ad=5.22
pd=37.16
as=7.83
ps=55.74
nrd=0.00806 nrs=0.00806
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3620 4050 0 1 {name=l259 sig_type=std_logic lab=sp3_2}
C {devices/lab_pin.sym} 3580 4080 0 0 {name=l260 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 3620 4110 0 1 {name=l261 sig_type=std_logic lab=sn3_2}
C {devices/lab_pin.sym} 3620 4080 0 1 {name=l262 sig_type=std_logic lab=vss}
T {W 36: on Q 22 at 3.2 GHz, off 8.4 fF} 3730 4070 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 4320 0 0 {name=RP32
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 4290 0 1 {name=l263 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 0 4350 0 1 {name=l264 sig_type=std_logic lab=sp3_2}
C {devices/lab_pin.sym} -20 4320 0 0 {name=l265 sig_type=std_logic lab=vss}
T {L 40: 41 kOhm, keeps the code-0 Q, settles in about 30 ns} 130 4310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 4320 0 0 {name=RN32
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 4290 0 1 {name=l266 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 900 4350 0 1 {name=l267 sig_type=std_logic lab=sn3_2}
C {devices/lab_pin.sym} 880 4320 0 0 {name=l268 sig_type=std_logic lab=vss}
T {L 40: bias} 1030 4310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 4320 0 0 {name=CP33
model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 4290 0 1 {name=l269 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 1800 4350 0 1 {name=l270 sig_type=std_logic lab=sp3_3}
T {8.8 x 8.8: 72 fF tank step per unit} 1930 4310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 4320 0 0 {name=CN33
model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 4290 0 1 {name=l271 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 2700 4350 0 1 {name=l272 sig_type=std_logic lab=sn3_3}
T {8.8 x 8.8: unit step} 2830 4310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 4320 0 0 {name=MS33
W=36
L=0.15
nf=4
mult=1
ad=5.22
pd=37.16
as=7.83
ps=55.74
nrd=0.00806 nrs=0.00806
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3620 4290 0 1 {name=l273 sig_type=std_logic lab=sp3_3}
C {devices/lab_pin.sym} 3580 4320 0 0 {name=l274 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 3620 4350 0 1 {name=l275 sig_type=std_logic lab=sn3_3}
C {devices/lab_pin.sym} 3620 4320 0 1 {name=l276 sig_type=std_logic lab=vss}
T {W 36: on Q 22 at 3.2 GHz, off 8.4 fF} 3730 4310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 4560 0 0 {name=RP33
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 4530 0 1 {name=l277 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 0 4590 0 1 {name=l278 sig_type=std_logic lab=sp3_3}
C {devices/lab_pin.sym} -20 4560 0 0 {name=l279 sig_type=std_logic lab=vss}
T {L 40: 41 kOhm, keeps the code-0 Q, settles in about 30 ns} 130 4550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 4560 0 0 {name=RN33
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 4530 0 1 {name=l280 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 900 4590 0 1 {name=l281 sig_type=std_logic lab=sn3_3}
C {devices/lab_pin.sym} 880 4560 0 0 {name=l282 sig_type=std_logic lab=vss}
T {L 40: bias} 1030 4550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 4560 0 0 {name=CP34
model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 4530 0 1 {name=l283 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 1800 4590 0 1 {name=l284 sig_type=std_logic lab=sp3_4}
T {8.8 x 8.8: 72 fF tank step per unit} 1930 4550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 4560 0 0 {name=CN34
model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 4530 0 1 {name=l285 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 2700 4590 0 1 {name=l286 sig_type=std_logic lab=sn3_4}
T {8.8 x 8.8: unit step} 2830 4550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 4560 0 0 {name=MS34
W=36
L=0.15
nf=4
mult=1
ad=5.22
pd=37.16
as=7.83
ps=55.74
nrd=0.00806 nrs=0.00806
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3620 4530 0 1 {name=l287 sig_type=std_logic lab=sp3_4}
C {devices/lab_pin.sym} 3580 4560 0 0 {name=l288 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 3620 4590 0 1 {name=l289 sig_type=std_logic lab=sn3_4}
C {devices/lab_pin.sym} 3620 4560 0 1 {name=l290 sig_type=std_logic lab=vss}
T {W 36: on Q 22 at 3.2 GHz, off 8.4 fF} 3730 4550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 4800 0 0 {name=RP34
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 4770 0 1 {name=l291 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 0 4830 0 1 {name=l292 sig_type=std_logic lab=sp3_4}
C {devices/lab_pin.sym} -20 4800 0 0 {name=l293 sig_type=std_logic lab=vss}
T {L 40: 41 kOhm, keeps the code-0 Q, settles in about 30 ns} 130 4790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 4800 0 0 {name=RN34
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 4770 0 1 {name=l294 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 900 4830 0 1 {name=l295 sig_type=std_logic lab=sn3_4}
C {devices/lab_pin.sym} 880 4800 0 0 {name=l296 sig_type=std_logic lab=vss}
T {L 40: bias} 1030 4790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 4800 0 0 {name=CP35
model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 4770 0 1 {name=l297 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 1800 4830 0 1 {name=l298 sig_type=std_logic lab=sp3_5}
T {8.8 x 8.8: 72 fF tank step per unit} 1930 4790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 4800 0 0 {name=CN35
model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 4770 0 1 {name=l299 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 2700 4830 0 1 {name=l300 sig_type=std_logic lab=sn3_5}
T {8.8 x 8.8: unit step} 2830 4790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 4800 0 0 {name=MS35
W=36
L=0.15
nf=4
mult=1
ad=5.22
pd=37.16
as=7.83
ps=55.74
nrd=0.00806 nrs=0.00806
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3620 4770 0 1 {name=l301 sig_type=std_logic lab=sp3_5}
C {devices/lab_pin.sym} 3580 4800 0 0 {name=l302 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 3620 4830 0 1 {name=l303 sig_type=std_logic lab=sn3_5}
C {devices/lab_pin.sym} 3620 4800 0 1 {name=l304 sig_type=std_logic lab=vss}
T {W 36: on Q 22 at 3.2 GHz, off 8.4 fF} 3730 4790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 5040 0 0 {name=RP35
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 5010 0 1 {name=l305 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 0 5070 0 1 {name=l306 sig_type=std_logic lab=sp3_5}
C {devices/lab_pin.sym} -20 5040 0 0 {name=l307 sig_type=std_logic lab=vss}
T {L 40: 41 kOhm, keeps the code-0 Q, settles in about 30 ns} 130 5030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 5040 0 0 {name=RN35
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 5010 0 1 {name=l308 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 900 5070 0 1 {name=l309 sig_type=std_logic lab=sn3_5}
C {devices/lab_pin.sym} 880 5040 0 0 {name=l310 sig_type=std_logic lab=vss}
T {L 40: bias} 1030 5030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 5040 0 0 {name=CP36
model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 5010 0 1 {name=l311 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 1800 5070 0 1 {name=l312 sig_type=std_logic lab=sp3_6}
T {8.8 x 8.8: 72 fF tank step per unit} 1930 5030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 5040 0 0 {name=CN36
model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 5010 0 1 {name=l313 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 2700 5070 0 1 {name=l314 sig_type=std_logic lab=sn3_6}
T {8.8 x 8.8: unit step} 2830 5030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 5040 0 0 {name=MS36
W=36
L=0.15
nf=4
mult=1
ad=5.22
pd=37.16
as=7.83
ps=55.74
nrd=0.00806 nrs=0.00806
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3620 5010 0 1 {name=l315 sig_type=std_logic lab=sp3_6}
C {devices/lab_pin.sym} 3580 5040 0 0 {name=l316 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 3620 5070 0 1 {name=l317 sig_type=std_logic lab=sn3_6}
C {devices/lab_pin.sym} 3620 5040 0 1 {name=l318 sig_type=std_logic lab=vss}
T {W 36: on Q 22 at 3.2 GHz, off 8.4 fF} 3730 5030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 5280 0 0 {name=RP36
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 5250 0 1 {name=l319 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 0 5310 0 1 {name=l320 sig_type=std_logic lab=sp3_6}
C {devices/lab_pin.sym} -20 5280 0 0 {name=l321 sig_type=std_logic lab=vss}
T {L 40: 41 kOhm, keeps the code-0 Q, settles in about 30 ns} 130 5270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 5280 0 0 {name=RN36
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 5250 0 1 {name=l322 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 900 5310 0 1 {name=l323 sig_type=std_logic lab=sn3_6}
C {devices/lab_pin.sym} 880 5280 0 0 {name=l324 sig_type=std_logic lab=vss}
T {L 40: bias} 1030 5270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 5280 0 0 {name=CP37
model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 5250 0 1 {name=l325 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 1800 5310 0 1 {name=l326 sig_type=std_logic lab=sp3_7}
T {8.8 x 8.8: 72 fF tank step per unit} 1930 5270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 5280 0 0 {name=CN37
model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 5250 0 1 {name=l327 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 2700 5310 0 1 {name=l328 sig_type=std_logic lab=sn3_7}
T {8.8 x 8.8: unit step} 2830 5270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 5280 0 0 {name=MS37
W=36
L=0.15
nf=4
mult=1
ad=5.22
pd=37.16
as=7.83
ps=55.74
nrd=0.00806 nrs=0.00806
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3620 5250 0 1 {name=l329 sig_type=std_logic lab=sp3_7}
C {devices/lab_pin.sym} 3580 5280 0 0 {name=l330 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 3620 5310 0 1 {name=l331 sig_type=std_logic lab=sn3_7}
C {devices/lab_pin.sym} 3620 5280 0 1 {name=l332 sig_type=std_logic lab=vss}
T {W 36: on Q 22 at 3.2 GHz, off 8.4 fF} 3730 5270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 5520 0 0 {name=RP37
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 5490 0 1 {name=l333 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 0 5550 0 1 {name=l334 sig_type=std_logic lab=sp3_7}
C {devices/lab_pin.sym} -20 5520 0 0 {name=l335 sig_type=std_logic lab=vss}
T {L 40: 41 kOhm, keeps the code-0 Q, settles in about 30 ns} 130 5510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 5520 0 0 {name=RN37
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 5490 0 1 {name=l336 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 900 5550 0 1 {name=l337 sig_type=std_logic lab=sn3_7}
C {devices/lab_pin.sym} 880 5520 0 0 {name=l338 sig_type=std_logic lab=vss}
T {L 40: bias} 1030 5510 0 0 0.2 0.2 {}
