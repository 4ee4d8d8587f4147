v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
rostank_bias.sch  bias distribution from the IP current
------------------------------------------------------------} -200 -500 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=pd}
C {devices/opin.sym} -400 -140 0 0 {name=p5 lab=ibias_ldo}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=ibias_core}
C {devices/opin.sym} -400 -60 0 0 {name=p7 lab=ibias_cml}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0A
W=2
L=4
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {W 2 L 4: input diode unit, 10 uA} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MN0B
W=2
L=4
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {W 2 L 4: input diode unit, 10 uA} 550 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN1A
W=2
L=4
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l9 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {W 2 L 4: feeds the pmos reference} 1050 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN1B
W=2
L=4
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l13 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {W 2 L 4: feeds the pmos reference} 1550 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MN1C
W=80
L=1
nf=1
mult=1
ad=23.2
pd=160.58
as=23.2
ps=160.58
nrd=0.003625 nrs=0.003625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l17 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l19 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {W 80 L 1: wide cascode, holds MN1 drains still as vdd moves} 2050 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MN2
W=2
L=4
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l21 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {W 2 L 4: feeds the cascode bias} 2550 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN2C
W=40
L=1
nf=1
mult=1
ad=11.6
pd=80.58
as=11.6
ps=80.58
nrd=0.00725 nrs=0.00725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l25 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 330 0 1 {name=l27 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 20 300 0 1 {name=l28 sig_type=std_logic lab=vss}
T {W 40 L 1: wide cascode} 50 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=MPV
W=4
L=2
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 300 0 0 {name=l30 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 520 330 0 1 {name=l31 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 520 300 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {W 4 L 2: quarter-strength diode, 10 uA} 550 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MP0A
W=40
L=1
nf=1
mult=1
ad=11.6
pd=80.58
as=11.6
ps=80.58
nrd=0.00725 nrs=0.00725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 300 0 0 {name=l34 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l35 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {W 40 L 1: mirror unit, 10 uA} 1050 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=MC0A
W=20
L=0.5
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l37 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l38 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l39 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {W 20 L 0.5: cascode unit} 1550 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MP0B
W=40
L=1
nf=1
mult=1
ad=11.6
pd=80.58
as=11.6
ps=80.58
nrd=0.00725 nrs=0.00725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l42 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l43 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {W 40 L 1: mirror unit, 10 uA} 2050 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 300 0 0 {name=MC0B
W=20
L=0.5
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2520 270 0 1 {name=l45 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 2480 300 0 0 {name=l46 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 2520 330 0 1 {name=l47 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2520 300 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {W 20 L 0.5: cascode unit} 2550 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPLDOA
W=40
L=1
nf=1
mult=1
ad=11.6
pd=80.58
as=11.6
ps=80.58
nrd=0.00725 nrs=0.00725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 630 0 1 {name=l51 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {W 40 L 1: mirror unit, 10 uA} 50 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MCLDOA
W=20
L=0.5
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 1 {name=l53 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 480 600 0 0 {name=l54 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 520 630 0 1 {name=l55 sig_type=std_logic lab=ibias_ldo}
C {devices/lab_pin.sym} 520 600 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {W 20 L 0.5: cascode, keeps the current flat with vdd} 550 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MPCOREA
W=40
L=1
nf=1
mult=1
ad=11.6
pd=80.58
as=11.6
ps=80.58
nrd=0.00725 nrs=0.00725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 600 0 0 {name=l58 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l59 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {W 40 L 1: mirror unit, 10 uA} 1050 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MCCOREA
W=20
L=0.5
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l61 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l62 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l63 sig_type=std_logic lab=ibias_core}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {W 20 L 0.5: cascode, keeps the current flat with vdd} 1550 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MPCMLA
W=40
L=1
nf=1
mult=1
ad=11.6
pd=80.58
as=11.6
ps=80.58
nrd=0.00725 nrs=0.00725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l66 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l67 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {W 40 L 1: mirror unit, 10 uA} 2050 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 600 0 0 {name=MCCMLA
W=20
L=0.5
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2520 570 0 1 {name=l69 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l70 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 2520 630 0 1 {name=l71 sig_type=std_logic lab=ibias_cml}
C {devices/lab_pin.sym} 2520 600 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {W 20 L 0.5: cascode, keeps the current flat with vdd} 2550 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPCMLB
W=40
L=1
nf=1
mult=1
ad=11.6
pd=80.58
as=11.6
ps=80.58
nrd=0.00725 nrs=0.00725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 900 0 0 {name=l74 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 930 0 1 {name=l75 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 20 900 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {W 40 L 1: mirror unit, 10 uA} 50 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 900 0 0 {name=MCCMLB
W=20
L=0.5
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 870 0 1 {name=l77 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 480 900 0 0 {name=l78 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 520 930 0 1 {name=l79 sig_type=std_logic lab=ibias_cml}
C {devices/lab_pin.sym} 520 900 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {W 20 L 0.5: cascode, keeps the current flat with vdd} 550 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=MIP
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 900 0 0 {name=l82 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l83 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {W 4: pd inverter, drives the kick capacitors} 1050 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=MIN
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l85 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l86 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l88 sig_type=std_logic lab=vss}
T {W 0.5: pd inverter} 1550 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MSI
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l89 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l90 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l92 sig_type=std_logic lab=vss}
T {W 1: takes the input current off the mirrors} 2050 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 900 0 0 {name=MSP
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2520 870 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2480 900 0 0 {name=l94 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 2520 930 0 1 {name=l95 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2520 900 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {W 1: turns the mirror units off} 2550 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MSC
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l99 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {W 1: turns the cascodes off} 50 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1200 0 0 {name=MIP2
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 1170 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l102 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 520 1230 0 1 {name=l103 sig_type=std_logic lab=pdd}
C {devices/lab_pin.sym} 520 1200 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {W 4: second pd inverter, falls at release and drives CKP and CKV} 550 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MIN2
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l105 sig_type=std_logic lab=pdd}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l106 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l108 sig_type=std_logic lab=vss}
T {W 2: second pd inverter} 1050 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1200 0 0 {name=CKI model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1170 0 1 {name=l109 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1500 1230 0 1 {name=l110 sig_type=std_logic lab=ibias}
T {16 x 16: lifts ibias near 0.8 V, 20 uA alone takes 25 ns} 1550 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1200 0 0 {name=CKP model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1170 0 1 {name=l111 sig_type=std_logic lab=pdd}
C {devices/lab_pin.sym} 2000 1230 0 1 {name=l112 sig_type=std_logic lab=pb}
T {24 x 24: pulls pb most of the way to its level, 20 uA alone takes 50 ns} 2050 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 1200 0 0 {name=CKV model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 1170 0 1 {name=l113 sig_type=std_logic lab=pdd}
C {devices/lab_pin.sym} 2500 1230 0 1 {name=l114 sig_type=std_logic lab=vcas}
T {18 x 18: pulls vcas most of the way to its level} 2550 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=CKC model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l115 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l116 sig_type=std_logic lab=ibias_core}
T {14 x 14: lifts the core bias, whose 0.8 pF decoupling takes 60 ns on 10 uA} 50 1480 0 0 0.2 0.2 {}
