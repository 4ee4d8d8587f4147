v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
rostank_bank.sch  binary-weighted switched MIM bank
--------------------------------------------------------} -40 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -40 -300 0 0 {name=p1 lab=vreg}
C {devices/iopin.sym} -40 -270 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -40 -240 0 0 {name=p3 lab=tankp}
C {devices/iopin.sym} -40 -210 0 0 {name=p4 lab=tankn}
C {devices/ipin.sym} -40 -180 0 0 {name=p5 lab=code3}
C {devices/ipin.sym} -40 -150 0 0 {name=p6 lab=code2}
C {devices/ipin.sym} -40 -120 0 0 {name=p7 lab=code1}
C {devices/ipin.sym} -40 -90 0 0 {name=p8 lab=code0}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RTOP
W=1.41
L=16.9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {W 1.41 L 16.9: 4.2 kOhm, vmid 0.7 V at 180 uA, lowers the off-node peak} 230 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=RBOT
W=1.41
L=15.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l4 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 200 230 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 200 0 0 {name=l6 sig_type=std_logic lab=vss}
T {W 1.41 L 15.7: 3.9 kOhm, Thevenin 2 kOhm} 230 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=CMID model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l7 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 500 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {10 x 10: 0.2 pF, small so vmid recovers after a code step} 530 30 0 0 0.2 0.2 {}
T {bit 0: 1 unit} 0 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MDN0A
L=0.15
W=1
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
C {devices/lab_pin.sym} 220 570 0 0 {name=l9 sig_type=std_logic lab=codeb0}
C {devices/lab_pin.sym} 220 630 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 600 0 0 {name=l11 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 220 600 0 0 {name=l12 sig_type=std_logic lab=vss}
T {W 1: static driver} 260 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MDP0A
L=0.15
W=2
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
C {devices/lab_pin.sym} 620 570 0 0 {name=l13 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 620 630 0 0 {name=l14 sig_type=std_logic lab=codeb0}
C {devices/lab_pin.sym} 580 600 0 0 {name=l15 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 620 600 0 0 {name=l16 sig_type=std_logic lab=vreg}
T {W 2: static driver} 660 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MDN0B
L=0.15
W=1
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
C {devices/lab_pin.sym} 220 770 0 0 {name=l17 sig_type=std_logic lab=gate0}
C {devices/lab_pin.sym} 220 830 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 800 0 0 {name=l19 sig_type=std_logic lab=codeb0}
C {devices/lab_pin.sym} 220 800 0 0 {name=l20 sig_type=std_logic lab=vss}
T {W 1: gate line of 1 unit} 260 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MDP0B
L=0.15
W=2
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
C {devices/lab_pin.sym} 620 770 0 0 {name=l21 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 620 830 0 0 {name=l22 sig_type=std_logic lab=gate0}
C {devices/lab_pin.sym} 580 800 0 0 {name=l23 sig_type=std_logic lab=codeb0}
C {devices/lab_pin.sym} 620 800 0 0 {name=l24 sig_type=std_logic lab=vreg}
T {W 2: gate line of 1 unit} 660 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 600 0 0 {name=MBH0
L=0.15
W=2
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
C {devices/lab_pin.sym} 1020 570 0 0 {name=l25 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l26 sig_type=std_logic lab=bias0}
C {devices/lab_pin.sym} 980 600 0 0 {name=l27 sig_type=std_logic lab=codeb0}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l28 sig_type=std_logic lab=vss}
T {W 2: off nodes to vmid} 1060 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=MBP0
L=0.15
W=4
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
C {devices/lab_pin.sym} 1020 970 0 0 {name=l29 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l30 sig_type=std_logic lab=bias0}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l31 sig_type=std_logic lab=gate0}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l32 sig_type=std_logic lab=vreg}
T {W 4: passes vmid with full gate drive} 1060 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 800 0 0 {name=MBL0
L=0.15
W=2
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
C {devices/lab_pin.sym} 1020 770 0 0 {name=l33 sig_type=std_logic lab=bias0}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 800 0 0 {name=l35 sig_type=std_logic lab=gate0}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l36 sig_type=std_logic lab=vss}
T {W 2: on nodes to vss, full gate drive} 1060 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 300 0 0 {name=CP00 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l37 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 1400 330 0 0 {name=l38 sig_type=std_logic lab=sp0_0}
T {8.8 x 8.8: 72 fF tank step per unit} 1430 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 300 0 0 {name=CN00 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l39 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 1700 330 0 0 {name=l40 sig_type=std_logic lab=sn0_0}
T {8.8 x 8.8: unit step} 1730 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 600 0 0 {name=MS00
L=0.15
W=36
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
C {devices/lab_pin.sym} 1420 570 0 0 {name=l41 sig_type=std_logic lab=sp0_0}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l42 sig_type=std_logic lab=sn0_0}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l43 sig_type=std_logic lab=gate0}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l44 sig_type=std_logic lab=vss}
T {W 36: on Q 22 at 3.2 GHz, off 8.4 fF} 1460 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 900 0 0 {name=RP00
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 870 0 0 {name=l45 sig_type=std_logic lab=bias0}
C {devices/lab_pin.sym} 1400 930 0 0 {name=l46 sig_type=std_logic lab=sp0_0}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l47 sig_type=std_logic lab=vss}
T {L 40: 41 kOhm, 9 ns settling, keeps the code-0 Q} 1430 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 900 0 0 {name=RN00
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 870 0 0 {name=l48 sig_type=std_logic lab=bias0}
C {devices/lab_pin.sym} 1700 930 0 0 {name=l49 sig_type=std_logic lab=sn0_0}
C {devices/lab_pin.sym} 1680 900 0 0 {name=l50 sig_type=std_logic lab=vss}
T {L 40: bias} 1730 930 0 0 0.2 0.2 {}
T {bit 1: 2 units} 0 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2000 0 0 {name=MDN1A
L=0.15
W=1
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
C {devices/lab_pin.sym} 220 1970 0 0 {name=l51 sig_type=std_logic lab=codeb1}
C {devices/lab_pin.sym} 220 2030 0 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l53 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 220 2000 0 0 {name=l54 sig_type=std_logic lab=vss}
T {W 1: static driver} 260 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2000 0 0 {name=MDP1A
L=0.15
W=2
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
C {devices/lab_pin.sym} 620 1970 0 0 {name=l55 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 620 2030 0 0 {name=l56 sig_type=std_logic lab=codeb1}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l57 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 620 2000 0 0 {name=l58 sig_type=std_logic lab=vreg}
T {W 2: static driver} 660 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2200 0 0 {name=MDN1B
L=0.15
W=2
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
C {devices/lab_pin.sym} 220 2170 0 0 {name=l59 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 220 2230 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 2200 0 0 {name=l61 sig_type=std_logic lab=codeb1}
C {devices/lab_pin.sym} 220 2200 0 0 {name=l62 sig_type=std_logic lab=vss}
T {W 2: gate line of 2 units} 260 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2200 0 0 {name=MDP1B
L=0.15
W=4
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
C {devices/lab_pin.sym} 620 2170 0 0 {name=l63 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 620 2230 0 0 {name=l64 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 580 2200 0 0 {name=l65 sig_type=std_logic lab=codeb1}
C {devices/lab_pin.sym} 620 2200 0 0 {name=l66 sig_type=std_logic lab=vreg}
T {W 4: gate line of 2 units} 660 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 2000 0 0 {name=MBH1
L=0.15
W=4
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
C {devices/lab_pin.sym} 1020 1970 0 0 {name=l67 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1020 2030 0 0 {name=l68 sig_type=std_logic lab=bias1}
C {devices/lab_pin.sym} 980 2000 0 0 {name=l69 sig_type=std_logic lab=codeb1}
C {devices/lab_pin.sym} 1020 2000 0 0 {name=l70 sig_type=std_logic lab=vss}
T {W 4: off nodes to vmid} 1060 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2400 0 0 {name=MBP1
L=0.15
W=8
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
C {devices/lab_pin.sym} 1020 2370 0 0 {name=l71 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1020 2430 0 0 {name=l72 sig_type=std_logic lab=bias1}
C {devices/lab_pin.sym} 980 2400 0 0 {name=l73 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 1020 2400 0 0 {name=l74 sig_type=std_logic lab=vreg}
T {W 8: passes vmid with full gate drive} 1060 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 2200 0 0 {name=MBL1
L=0.15
W=4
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
C {devices/lab_pin.sym} 1020 2170 0 0 {name=l75 sig_type=std_logic lab=bias1}
C {devices/lab_pin.sym} 1020 2230 0 0 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 2200 0 0 {name=l77 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 1020 2200 0 0 {name=l78 sig_type=std_logic lab=vss}
T {W 4: on nodes to vss, full gate drive} 1060 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1700 0 0 {name=CP10 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1670 0 0 {name=l79 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 1400 1730 0 0 {name=l80 sig_type=std_logic lab=sp1_0}
T {8.8 x 8.8: 72 fF tank step per unit} 1430 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1700 0 0 {name=CN10 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1670 0 0 {name=l81 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 1700 1730 0 0 {name=l82 sig_type=std_logic lab=sn1_0}
T {8.8 x 8.8: unit step} 1730 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2000 0 0 {name=MS10
L=0.15
W=36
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
C {devices/lab_pin.sym} 1420 1970 0 0 {name=l83 sig_type=std_logic lab=sp1_0}
C {devices/lab_pin.sym} 1420 2030 0 0 {name=l84 sig_type=std_logic lab=sn1_0}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l85 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 1420 2000 0 0 {name=l86 sig_type=std_logic lab=vss}
T {W 36: on Q 22 at 3.2 GHz, off 8.4 fF} 1460 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 2300 0 0 {name=RP10
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 2270 0 0 {name=l87 sig_type=std_logic lab=bias1}
C {devices/lab_pin.sym} 1400 2330 0 0 {name=l88 sig_type=std_logic lab=sp1_0}
C {devices/lab_pin.sym} 1380 2300 0 0 {name=l89 sig_type=std_logic lab=vss}
T {L 40: 41 kOhm, 9 ns settling, keeps the code-0 Q} 1430 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 2300 0 0 {name=RN10
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 2270 0 0 {name=l90 sig_type=std_logic lab=bias1}
C {devices/lab_pin.sym} 1700 2330 0 0 {name=l91 sig_type=std_logic lab=sn1_0}
C {devices/lab_pin.sym} 1680 2300 0 0 {name=l92 sig_type=std_logic lab=vss}
T {L 40: bias} 1730 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1700 0 0 {name=CP11 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1670 0 0 {name=l93 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 2100 1730 0 0 {name=l94 sig_type=std_logic lab=sp1_1}
T {8.8 x 8.8: 72 fF tank step per unit} 2130 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1700 0 0 {name=CN11 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1670 0 0 {name=l95 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 2400 1730 0 0 {name=l96 sig_type=std_logic lab=sn1_1}
T {8.8 x 8.8: unit step} 2430 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 2000 0 0 {name=MS11
L=0.15
W=36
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
C {devices/lab_pin.sym} 2120 1970 0 0 {name=l97 sig_type=std_logic lab=sp1_1}
C {devices/lab_pin.sym} 2120 2030 0 0 {name=l98 sig_type=std_logic lab=sn1_1}
C {devices/lab_pin.sym} 2080 2000 0 0 {name=l99 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 2120 2000 0 0 {name=l100 sig_type=std_logic lab=vss}
T {W 36: on Q 22 at 3.2 GHz, off 8.4 fF} 2160 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 2300 0 0 {name=RP11
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2100 2270 0 0 {name=l101 sig_type=std_logic lab=bias1}
C {devices/lab_pin.sym} 2100 2330 0 0 {name=l102 sig_type=std_logic lab=sp1_1}
C {devices/lab_pin.sym} 2080 2300 0 0 {name=l103 sig_type=std_logic lab=vss}
T {L 40: 41 kOhm, 9 ns settling, keeps the code-0 Q} 2130 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 2300 0 0 {name=RN11
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 2270 0 0 {name=l104 sig_type=std_logic lab=bias1}
C {devices/lab_pin.sym} 2400 2330 0 0 {name=l105 sig_type=std_logic lab=sn1_1}
C {devices/lab_pin.sym} 2380 2300 0 0 {name=l106 sig_type=std_logic lab=vss}
T {L 40: bias} 2430 2330 0 0 0.2 0.2 {}
T {bit 2: 4 units} 0 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3400 0 0 {name=MDN2A
L=0.15
W=1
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
C {devices/lab_pin.sym} 220 3370 0 0 {name=l107 sig_type=std_logic lab=codeb2}
C {devices/lab_pin.sym} 220 3430 0 0 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 3400 0 0 {name=l109 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 220 3400 0 0 {name=l110 sig_type=std_logic lab=vss}
T {W 1: static driver} 260 3430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3400 0 0 {name=MDP2A
L=0.15
W=2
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
C {devices/lab_pin.sym} 620 3370 0 0 {name=l111 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 620 3430 0 0 {name=l112 sig_type=std_logic lab=codeb2}
C {devices/lab_pin.sym} 580 3400 0 0 {name=l113 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 620 3400 0 0 {name=l114 sig_type=std_logic lab=vreg}
T {W 2: static driver} 660 3430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3600 0 0 {name=MDN2B
L=0.15
W=3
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
C {devices/lab_pin.sym} 220 3570 0 0 {name=l115 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 220 3630 0 0 {name=l116 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 3600 0 0 {name=l117 sig_type=std_logic lab=codeb2}
C {devices/lab_pin.sym} 220 3600 0 0 {name=l118 sig_type=std_logic lab=vss}
T {W 3: gate line of 4 units} 260 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3600 0 0 {name=MDP2B
L=0.15
W=6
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
C {devices/lab_pin.sym} 620 3570 0 0 {name=l119 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 620 3630 0 0 {name=l120 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 580 3600 0 0 {name=l121 sig_type=std_logic lab=codeb2}
C {devices/lab_pin.sym} 620 3600 0 0 {name=l122 sig_type=std_logic lab=vreg}
T {W 6: gate line of 4 units} 660 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 3400 0 0 {name=MBH2
L=0.15
W=6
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
C {devices/lab_pin.sym} 1020 3370 0 0 {name=l123 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1020 3430 0 0 {name=l124 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 980 3400 0 0 {name=l125 sig_type=std_logic lab=codeb2}
C {devices/lab_pin.sym} 1020 3400 0 0 {name=l126 sig_type=std_logic lab=vss}
T {W 6: off nodes to vmid} 1060 3430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3800 0 0 {name=MBP2
L=0.15
W=12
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
C {devices/lab_pin.sym} 1020 3770 0 0 {name=l127 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1020 3830 0 0 {name=l128 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 980 3800 0 0 {name=l129 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 1020 3800 0 0 {name=l130 sig_type=std_logic lab=vreg}
T {W 12: passes vmid with full gate drive} 1060 3830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 3600 0 0 {name=MBL2
L=0.15
W=6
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
C {devices/lab_pin.sym} 1020 3570 0 0 {name=l131 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 1020 3630 0 0 {name=l132 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 3600 0 0 {name=l133 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 1020 3600 0 0 {name=l134 sig_type=std_logic lab=vss}
T {W 6: on nodes to vss, full gate drive} 1060 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 3100 0 0 {name=CP20 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 3070 0 0 {name=l135 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 1400 3130 0 0 {name=l136 sig_type=std_logic lab=sp2_0}
T {8.8 x 8.8: 72 fF tank step per unit} 1430 3130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 3100 0 0 {name=CN20 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 3070 0 0 {name=l137 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 1700 3130 0 0 {name=l138 sig_type=std_logic lab=sn2_0}
T {8.8 x 8.8: unit step} 1730 3130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 3400 0 0 {name=MS20
L=0.15
W=36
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
C {devices/lab_pin.sym} 1420 3370 0 0 {name=l139 sig_type=std_logic lab=sp2_0}
C {devices/lab_pin.sym} 1420 3430 0 0 {name=l140 sig_type=std_logic lab=sn2_0}
C {devices/lab_pin.sym} 1380 3400 0 0 {name=l141 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 1420 3400 0 0 {name=l142 sig_type=std_logic lab=vss}
T {W 36: on Q 22 at 3.2 GHz, off 8.4 fF} 1460 3430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 3700 0 0 {name=RP20
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 3670 0 0 {name=l143 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 1400 3730 0 0 {name=l144 sig_type=std_logic lab=sp2_0}
C {devices/lab_pin.sym} 1380 3700 0 0 {name=l145 sig_type=std_logic lab=vss}
T {L 40: 41 kOhm, 9 ns settling, keeps the code-0 Q} 1430 3730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 3700 0 0 {name=RN20
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 3670 0 0 {name=l146 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 1700 3730 0 0 {name=l147 sig_type=std_logic lab=sn2_0}
C {devices/lab_pin.sym} 1680 3700 0 0 {name=l148 sig_type=std_logic lab=vss}
T {L 40: bias} 1730 3730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 3100 0 0 {name=CP21 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 3070 0 0 {name=l149 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 2100 3130 0 0 {name=l150 sig_type=std_logic lab=sp2_1}
T {8.8 x 8.8: 72 fF tank step per unit} 2130 3130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 3100 0 0 {name=CN21 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 3070 0 0 {name=l151 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 2400 3130 0 0 {name=l152 sig_type=std_logic lab=sn2_1}
T {8.8 x 8.8: unit step} 2430 3130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 3400 0 0 {name=MS21
L=0.15
W=36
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
C {devices/lab_pin.sym} 2120 3370 0 0 {name=l153 sig_type=std_logic lab=sp2_1}
C {devices/lab_pin.sym} 2120 3430 0 0 {name=l154 sig_type=std_logic lab=sn2_1}
C {devices/lab_pin.sym} 2080 3400 0 0 {name=l155 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 2120 3400 0 0 {name=l156 sig_type=std_logic lab=vss}
T {W 36: on Q 22 at 3.2 GHz, off 8.4 fF} 2160 3430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 3700 0 0 {name=RP21
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2100 3670 0 0 {name=l157 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 2100 3730 0 0 {name=l158 sig_type=std_logic lab=sp2_1}
C {devices/lab_pin.sym} 2080 3700 0 0 {name=l159 sig_type=std_logic lab=vss}
T {L 40: 41 kOhm, 9 ns settling, keeps the code-0 Q} 2130 3730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 3700 0 0 {name=RN21
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 3670 0 0 {name=l160 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 2400 3730 0 0 {name=l161 sig_type=std_logic lab=sn2_1}
C {devices/lab_pin.sym} 2380 3700 0 0 {name=l162 sig_type=std_logic lab=vss}
T {L 40: bias} 2430 3730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 3100 0 0 {name=CP22 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 3070 0 0 {name=l163 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 2800 3130 0 0 {name=l164 sig_type=std_logic lab=sp2_2}
T {8.8 x 8.8: 72 fF tank step per unit} 2830 3130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 3100 0 0 {name=CN22 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3100 3070 0 0 {name=l165 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 3100 3130 0 0 {name=l166 sig_type=std_logic lab=sn2_2}
T {8.8 x 8.8: unit step} 3130 3130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 3400 0 0 {name=MS22
L=0.15
W=36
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
C {devices/lab_pin.sym} 2820 3370 0 0 {name=l167 sig_type=std_logic lab=sp2_2}
C {devices/lab_pin.sym} 2820 3430 0 0 {name=l168 sig_type=std_logic lab=sn2_2}
C {devices/lab_pin.sym} 2780 3400 0 0 {name=l169 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 2820 3400 0 0 {name=l170 sig_type=std_logic lab=vss}
T {W 36: on Q 22 at 3.2 GHz, off 8.4 fF} 2860 3430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 3700 0 0 {name=RP22
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2800 3670 0 0 {name=l171 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 2800 3730 0 0 {name=l172 sig_type=std_logic lab=sp2_2}
C {devices/lab_pin.sym} 2780 3700 0 0 {name=l173 sig_type=std_logic lab=vss}
T {L 40: 41 kOhm, 9 ns settling, keeps the code-0 Q} 2830 3730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3100 3700 0 0 {name=RN22
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3100 3670 0 0 {name=l174 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 3100 3730 0 0 {name=l175 sig_type=std_logic lab=sn2_2}
C {devices/lab_pin.sym} 3080 3700 0 0 {name=l176 sig_type=std_logic lab=vss}
T {L 40: bias} 3130 3730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 3100 0 0 {name=CP23 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 3070 0 0 {name=l177 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 3500 3130 0 0 {name=l178 sig_type=std_logic lab=sp2_3}
T {8.8 x 8.8: 72 fF tank step per unit} 3530 3130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 3100 0 0 {name=CN23 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3800 3070 0 0 {name=l179 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 3800 3130 0 0 {name=l180 sig_type=std_logic lab=sn2_3}
T {8.8 x 8.8: unit step} 3830 3130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 3400 0 0 {name=MS23
L=0.15
W=36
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
C {devices/lab_pin.sym} 3520 3370 0 0 {name=l181 sig_type=std_logic lab=sp2_3}
C {devices/lab_pin.sym} 3520 3430 0 0 {name=l182 sig_type=std_logic lab=sn2_3}
C {devices/lab_pin.sym} 3480 3400 0 0 {name=l183 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 3520 3400 0 0 {name=l184 sig_type=std_logic lab=vss}
T {W 36: on Q 22 at 3.2 GHz, off 8.4 fF} 3560 3430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3500 3700 0 0 {name=RP23
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3500 3670 0 0 {name=l185 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 3500 3730 0 0 {name=l186 sig_type=std_logic lab=sp2_3}
C {devices/lab_pin.sym} 3480 3700 0 0 {name=l187 sig_type=std_logic lab=vss}
T {L 40: 41 kOhm, 9 ns settling, keeps the code-0 Q} 3530 3730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3800 3700 0 0 {name=RN23
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3800 3670 0 0 {name=l188 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 3800 3730 0 0 {name=l189 sig_type=std_logic lab=sn2_3}
C {devices/lab_pin.sym} 3780 3700 0 0 {name=l190 sig_type=std_logic lab=vss}
T {L 40: bias} 3830 3730 0 0 0.2 0.2 {}
T {bit 3: 8 units} 0 4650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 4800 0 0 {name=MDN3A
L=0.15
W=1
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
C {devices/lab_pin.sym} 220 4770 0 0 {name=l191 sig_type=std_logic lab=codeb3}
C {devices/lab_pin.sym} 220 4830 0 0 {name=l192 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 4800 0 0 {name=l193 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 220 4800 0 0 {name=l194 sig_type=std_logic lab=vss}
T {W 1: static driver} 260 4830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 4800 0 0 {name=MDP3A
L=0.15
W=2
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
C {devices/lab_pin.sym} 620 4770 0 0 {name=l195 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 620 4830 0 0 {name=l196 sig_type=std_logic lab=codeb3}
C {devices/lab_pin.sym} 580 4800 0 0 {name=l197 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 620 4800 0 0 {name=l198 sig_type=std_logic lab=vreg}
T {W 2: static driver} 660 4830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 5000 0 0 {name=MDN3B
L=0.15
W=4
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
C {devices/lab_pin.sym} 220 4970 0 0 {name=l199 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 220 5030 0 0 {name=l200 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 5000 0 0 {name=l201 sig_type=std_logic lab=codeb3}
C {devices/lab_pin.sym} 220 5000 0 0 {name=l202 sig_type=std_logic lab=vss}
T {W 4: gate line of 8 units} 260 5030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 5000 0 0 {name=MDP3B
L=0.15
W=8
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
C {devices/lab_pin.sym} 620 4970 0 0 {name=l203 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 620 5030 0 0 {name=l204 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 580 5000 0 0 {name=l205 sig_type=std_logic lab=codeb3}
C {devices/lab_pin.sym} 620 5000 0 0 {name=l206 sig_type=std_logic lab=vreg}
T {W 8: gate line of 8 units} 660 5030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 4800 0 0 {name=MBH3
L=0.15
W=8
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
C {devices/lab_pin.sym} 1020 4770 0 0 {name=l207 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1020 4830 0 0 {name=l208 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 980 4800 0 0 {name=l209 sig_type=std_logic lab=codeb3}
C {devices/lab_pin.sym} 1020 4800 0 0 {name=l210 sig_type=std_logic lab=vss}
T {W 8: off nodes to vmid} 1060 4830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 5200 0 0 {name=MBP3
L=0.15
W=16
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
C {devices/lab_pin.sym} 1020 5170 0 0 {name=l211 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1020 5230 0 0 {name=l212 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 980 5200 0 0 {name=l213 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 1020 5200 0 0 {name=l214 sig_type=std_logic lab=vreg}
T {W 16: passes vmid with full gate drive} 1060 5230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 5000 0 0 {name=MBL3
L=0.15
W=8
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
C {devices/lab_pin.sym} 1020 4970 0 0 {name=l215 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 1020 5030 0 0 {name=l216 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 5000 0 0 {name=l217 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 1020 5000 0 0 {name=l218 sig_type=std_logic lab=vss}
T {W 8: on nodes to vss, full gate drive} 1060 5030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 4500 0 0 {name=CP30 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 4470 0 0 {name=l219 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 1400 4530 0 0 {name=l220 sig_type=std_logic lab=sp3_0}
T {8.8 x 8.8: 72 fF tank step per unit} 1430 4530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 4500 0 0 {name=CN30 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 4470 0 0 {name=l221 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 1700 4530 0 0 {name=l222 sig_type=std_logic lab=sn3_0}
T {8.8 x 8.8: unit step} 1730 4530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 4800 0 0 {name=MS30
L=0.15
W=36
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
C {devices/lab_pin.sym} 1420 4770 0 0 {name=l223 sig_type=std_logic lab=sp3_0}
C {devices/lab_pin.sym} 1420 4830 0 0 {name=l224 sig_type=std_logic lab=sn3_0}
C {devices/lab_pin.sym} 1380 4800 0 0 {name=l225 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 1420 4800 0 0 {name=l226 sig_type=std_logic lab=vss}
T {W 36: on Q 22 at 3.2 GHz, off 8.4 fF} 1460 4830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 5100 0 0 {name=RP30
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 5070 0 0 {name=l227 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 1400 5130 0 0 {name=l228 sig_type=std_logic lab=sp3_0}
C {devices/lab_pin.sym} 1380 5100 0 0 {name=l229 sig_type=std_logic lab=vss}
T {L 40: 41 kOhm, 9 ns settling, keeps the code-0 Q} 1430 5130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 5100 0 0 {name=RN30
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 5070 0 0 {name=l230 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 1700 5130 0 0 {name=l231 sig_type=std_logic lab=sn3_0}
C {devices/lab_pin.sym} 1680 5100 0 0 {name=l232 sig_type=std_logic lab=vss}
T {L 40: bias} 1730 5130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 4500 0 0 {name=CP31 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 4470 0 0 {name=l233 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 2100 4530 0 0 {name=l234 sig_type=std_logic lab=sp3_1}
T {8.8 x 8.8: 72 fF tank step per unit} 2130 4530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 4500 0 0 {name=CN31 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 4470 0 0 {name=l235 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 2400 4530 0 0 {name=l236 sig_type=std_logic lab=sn3_1}
T {8.8 x 8.8: unit step} 2430 4530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 4800 0 0 {name=MS31
L=0.15
W=36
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
C {devices/lab_pin.sym} 2120 4770 0 0 {name=l237 sig_type=std_logic lab=sp3_1}
C {devices/lab_pin.sym} 2120 4830 0 0 {name=l238 sig_type=std_logic lab=sn3_1}
C {devices/lab_pin.sym} 2080 4800 0 0 {name=l239 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 2120 4800 0 0 {name=l240 sig_type=std_logic lab=vss}
T {W 36: on Q 22 at 3.2 GHz, off 8.4 fF} 2160 4830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 5100 0 0 {name=RP31
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2100 5070 0 0 {name=l241 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 2100 5130 0 0 {name=l242 sig_type=std_logic lab=sp3_1}
C {devices/lab_pin.sym} 2080 5100 0 0 {name=l243 sig_type=std_logic lab=vss}
T {L 40: 41 kOhm, 9 ns settling, keeps the code-0 Q} 2130 5130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 5100 0 0 {name=RN31
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 5070 0 0 {name=l244 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 2400 5130 0 0 {name=l245 sig_type=std_logic lab=sn3_1}
C {devices/lab_pin.sym} 2380 5100 0 0 {name=l246 sig_type=std_logic lab=vss}
T {L 40: bias} 2430 5130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 4500 0 0 {name=CP32 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 4470 0 0 {name=l247 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 2800 4530 0 0 {name=l248 sig_type=std_logic lab=sp3_2}
T {8.8 x 8.8: 72 fF tank step per unit} 2830 4530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 4500 0 0 {name=CN32 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3100 4470 0 0 {name=l249 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 3100 4530 0 0 {name=l250 sig_type=std_logic lab=sn3_2}
T {8.8 x 8.8: unit step} 3130 4530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 4800 0 0 {name=MS32
L=0.15
W=36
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
C {devices/lab_pin.sym} 2820 4770 0 0 {name=l251 sig_type=std_logic lab=sp3_2}
C {devices/lab_pin.sym} 2820 4830 0 0 {name=l252 sig_type=std_logic lab=sn3_2}
C {devices/lab_pin.sym} 2780 4800 0 0 {name=l253 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 2820 4800 0 0 {name=l254 sig_type=std_logic lab=vss}
T {W 36: on Q 22 at 3.2 GHz, off 8.4 fF} 2860 4830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 5100 0 0 {name=RP32
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2800 5070 0 0 {name=l255 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 2800 5130 0 0 {name=l256 sig_type=std_logic lab=sp3_2}
C {devices/lab_pin.sym} 2780 5100 0 0 {name=l257 sig_type=std_logic lab=vss}
T {L 40: 41 kOhm, 9 ns settling, keeps the code-0 Q} 2830 5130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3100 5100 0 0 {name=RN32
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3100 5070 0 0 {name=l258 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 3100 5130 0 0 {name=l259 sig_type=std_logic lab=sn3_2}
C {devices/lab_pin.sym} 3080 5100 0 0 {name=l260 sig_type=std_logic lab=vss}
T {L 40: bias} 3130 5130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 4500 0 0 {name=CP33 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 4470 0 0 {name=l261 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 3500 4530 0 0 {name=l262 sig_type=std_logic lab=sp3_3}
T {8.8 x 8.8: 72 fF tank step per unit} 3530 4530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 4500 0 0 {name=CN33 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3800 4470 0 0 {name=l263 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 3800 4530 0 0 {name=l264 sig_type=std_logic lab=sn3_3}
T {8.8 x 8.8: unit step} 3830 4530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 4800 0 0 {name=MS33
L=0.15
W=36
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
C {devices/lab_pin.sym} 3520 4770 0 0 {name=l265 sig_type=std_logic lab=sp3_3}
C {devices/lab_pin.sym} 3520 4830 0 0 {name=l266 sig_type=std_logic lab=sn3_3}
C {devices/lab_pin.sym} 3480 4800 0 0 {name=l267 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 3520 4800 0 0 {name=l268 sig_type=std_logic lab=vss}
T {W 36: on Q 22 at 3.2 GHz, off 8.4 fF} 3560 4830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3500 5100 0 0 {name=RP33
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3500 5070 0 0 {name=l269 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 3500 5130 0 0 {name=l270 sig_type=std_logic lab=sp3_3}
C {devices/lab_pin.sym} 3480 5100 0 0 {name=l271 sig_type=std_logic lab=vss}
T {L 40: 41 kOhm, 9 ns settling, keeps the code-0 Q} 3530 5130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3800 5100 0 0 {name=RN33
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3800 5070 0 0 {name=l272 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 3800 5130 0 0 {name=l273 sig_type=std_logic lab=sn3_3}
C {devices/lab_pin.sym} 3780 5100 0 0 {name=l274 sig_type=std_logic lab=vss}
T {L 40: bias} 3830 5130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 4500 0 0 {name=CP34 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 4470 0 0 {name=l275 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 4200 4530 0 0 {name=l276 sig_type=std_logic lab=sp3_4}
T {8.8 x 8.8: 72 fF tank step per unit} 4230 4530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 4500 0 0 {name=CN34 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4500 4470 0 0 {name=l277 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 4500 4530 0 0 {name=l278 sig_type=std_logic lab=sn3_4}
T {8.8 x 8.8: unit step} 4530 4530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 4800 0 0 {name=MS34
L=0.15
W=36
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
C {devices/lab_pin.sym} 4220 4770 0 0 {name=l279 sig_type=std_logic lab=sp3_4}
C {devices/lab_pin.sym} 4220 4830 0 0 {name=l280 sig_type=std_logic lab=sn3_4}
C {devices/lab_pin.sym} 4180 4800 0 0 {name=l281 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 4220 4800 0 0 {name=l282 sig_type=std_logic lab=vss}
T {W 36: on Q 22 at 3.2 GHz, off 8.4 fF} 4260 4830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4200 5100 0 0 {name=RP34
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4200 5070 0 0 {name=l283 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 4200 5130 0 0 {name=l284 sig_type=std_logic lab=sp3_4}
C {devices/lab_pin.sym} 4180 5100 0 0 {name=l285 sig_type=std_logic lab=vss}
T {L 40: 41 kOhm, 9 ns settling, keeps the code-0 Q} 4230 5130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4500 5100 0 0 {name=RN34
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4500 5070 0 0 {name=l286 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 4500 5130 0 0 {name=l287 sig_type=std_logic lab=sn3_4}
C {devices/lab_pin.sym} 4480 5100 0 0 {name=l288 sig_type=std_logic lab=vss}
T {L 40: bias} 4530 5130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4900 4500 0 0 {name=CP35 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4900 4470 0 0 {name=l289 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 4900 4530 0 0 {name=l290 sig_type=std_logic lab=sp3_5}
T {8.8 x 8.8: 72 fF tank step per unit} 4930 4530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 4500 0 0 {name=CN35 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5200 4470 0 0 {name=l291 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 5200 4530 0 0 {name=l292 sig_type=std_logic lab=sn3_5}
T {8.8 x 8.8: unit step} 5230 4530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4900 4800 0 0 {name=MS35
L=0.15
W=36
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
C {devices/lab_pin.sym} 4920 4770 0 0 {name=l293 sig_type=std_logic lab=sp3_5}
C {devices/lab_pin.sym} 4920 4830 0 0 {name=l294 sig_type=std_logic lab=sn3_5}
C {devices/lab_pin.sym} 4880 4800 0 0 {name=l295 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 4920 4800 0 0 {name=l296 sig_type=std_logic lab=vss}
T {W 36: on Q 22 at 3.2 GHz, off 8.4 fF} 4960 4830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4900 5100 0 0 {name=RP35
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4900 5070 0 0 {name=l297 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 4900 5130 0 0 {name=l298 sig_type=std_logic lab=sp3_5}
C {devices/lab_pin.sym} 4880 5100 0 0 {name=l299 sig_type=std_logic lab=vss}
T {L 40: 41 kOhm, 9 ns settling, keeps the code-0 Q} 4930 5130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5200 5100 0 0 {name=RN35
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5200 5070 0 0 {name=l300 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 5200 5130 0 0 {name=l301 sig_type=std_logic lab=sn3_5}
C {devices/lab_pin.sym} 5180 5100 0 0 {name=l302 sig_type=std_logic lab=vss}
T {L 40: bias} 5230 5130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5600 4500 0 0 {name=CP36 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5600 4470 0 0 {name=l303 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 5600 4530 0 0 {name=l304 sig_type=std_logic lab=sp3_6}
T {8.8 x 8.8: 72 fF tank step per unit} 5630 4530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5900 4500 0 0 {name=CN36 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5900 4470 0 0 {name=l305 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 5900 4530 0 0 {name=l306 sig_type=std_logic lab=sn3_6}
T {8.8 x 8.8: unit step} 5930 4530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5600 4800 0 0 {name=MS36
L=0.15
W=36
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
C {devices/lab_pin.sym} 5620 4770 0 0 {name=l307 sig_type=std_logic lab=sp3_6}
C {devices/lab_pin.sym} 5620 4830 0 0 {name=l308 sig_type=std_logic lab=sn3_6}
C {devices/lab_pin.sym} 5580 4800 0 0 {name=l309 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 5620 4800 0 0 {name=l310 sig_type=std_logic lab=vss}
T {W 36: on Q 22 at 3.2 GHz, off 8.4 fF} 5660 4830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5600 5100 0 0 {name=RP36
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5600 5070 0 0 {name=l311 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 5600 5130 0 0 {name=l312 sig_type=std_logic lab=sp3_6}
C {devices/lab_pin.sym} 5580 5100 0 0 {name=l313 sig_type=std_logic lab=vss}
T {L 40: 41 kOhm, 9 ns settling, keeps the code-0 Q} 5630 5130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5900 5100 0 0 {name=RN36
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5900 5070 0 0 {name=l314 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 5900 5130 0 0 {name=l315 sig_type=std_logic lab=sn3_6}
C {devices/lab_pin.sym} 5880 5100 0 0 {name=l316 sig_type=std_logic lab=vss}
T {L 40: bias} 5930 5130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6300 4500 0 0 {name=CP37 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 6300 4470 0 0 {name=l317 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 6300 4530 0 0 {name=l318 sig_type=std_logic lab=sp3_7}
T {8.8 x 8.8: 72 fF tank step per unit} 6330 4530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6600 4500 0 0 {name=CN37 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 6600 4470 0 0 {name=l319 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 6600 4530 0 0 {name=l320 sig_type=std_logic lab=sn3_7}
T {8.8 x 8.8: unit step} 6630 4530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6300 4800 0 0 {name=MS37
L=0.15
W=36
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
C {devices/lab_pin.sym} 6320 4770 0 0 {name=l321 sig_type=std_logic lab=sp3_7}
C {devices/lab_pin.sym} 6320 4830 0 0 {name=l322 sig_type=std_logic lab=sn3_7}
C {devices/lab_pin.sym} 6280 4800 0 0 {name=l323 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 6320 4800 0 0 {name=l324 sig_type=std_logic lab=vss}
T {W 36: on Q 22 at 3.2 GHz, off 8.4 fF} 6360 4830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6300 5100 0 0 {name=RP37
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6300 5070 0 0 {name=l325 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 6300 5130 0 0 {name=l326 sig_type=std_logic lab=sp3_7}
C {devices/lab_pin.sym} 6280 5100 0 0 {name=l327 sig_type=std_logic lab=vss}
T {L 40: 41 kOhm, 9 ns settling, keeps the code-0 Q} 6330 5130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6600 5100 0 0 {name=RN37
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6600 5070 0 0 {name=l328 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 6600 5130 0 0 {name=l329 sig_type=std_logic lab=sn3_7}
C {devices/lab_pin.sym} 6580 5100 0 0 {name=l330 sig_type=std_logic lab=vss}
T {L 40: bias} 6630 5130 0 0 0.2 0.2 {}
