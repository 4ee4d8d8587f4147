v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
rostank_bias.sch  bias distribution from the IP current
----------------------------------------------------------------} -60 -620 0 0 0.4 0.4 {}
C {devices/iopin.sym} -700 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -700 80 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -700 120 0 0 {name=p4 lab=pd}
C {devices/opin.sym} -700 160 0 0 {name=p5 lab=ibias_ldo}
C {devices/opin.sym} -700 200 0 0 {name=p6 lab=ibias_core}
C {devices/opin.sym} -700 240 0 0 {name=p7 lab=ibias_cml}
T {input diode and nmos mirror} -60 -110 0 0 0.3 0.3 {}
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l8 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l11 sig_type=std_logic lab=vss}
T {W 2 L 4: input diode unit, 10 uA} 130 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN0B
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
C {devices/lab_pin.sym} 920 -30 0 1 {name=l12 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 880 0 0 0 {name=l13 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 920 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l15 sig_type=std_logic lab=vss}
T {W 2 L 4: input diode unit, 10 uA} 1030 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN1A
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
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l16 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l17 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l19 sig_type=std_logic lab=vss}
T {W 2 L 4: feeds the pmos reference} 1930 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MN1B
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
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l20 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l21 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l23 sig_type=std_logic lab=vss}
T {W 2 L 4: feeds the pmos reference} 2830 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MN1C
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
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l24 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l25 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l26 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l27 sig_type=std_logic lab=vss}
T {W 80 L 1: wide cascode, holds MN1 drains still as vdd moves} 3730 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MN2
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
C {devices/lab_pin.sym} 20 210 0 1 {name=l28 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} -20 240 0 0 {name=l29 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 270 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 240 0 1 {name=l31 sig_type=std_logic lab=vss}
T {W 2 L 4: feeds the cascode bias} 130 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 240 0 0 {name=MN2C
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
C {devices/lab_pin.sym} 920 210 0 1 {name=l32 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 880 240 0 0 {name=l33 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 920 270 0 1 {name=l34 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 920 240 0 1 {name=l35 sig_type=std_logic lab=vss}
T {W 40 L 1: wide cascode} 1030 230 0 0 0.2 0.2 {}
T {cascode bias and pmos reference} -60 370 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MPV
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
C {devices/lab_pin.sym} 20 450 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 510 0 1 {name=l37 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -20 480 0 0 {name=l38 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 20 480 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {W 4 L 2: quarter-strength diode, 10 uA} 130 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 480 0 0 {name=MP0A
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
C {devices/lab_pin.sym} 920 450 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 510 0 1 {name=l41 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 880 480 0 0 {name=l42 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 920 480 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {W 40 L 1: mirror unit, 10 uA} 1030 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 480 0 0 {name=MC0A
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
C {devices/lab_pin.sym} 1820 450 0 1 {name=l44 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 1820 510 0 1 {name=l45 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1780 480 0 0 {name=l46 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {W 20 L 0.5: cascode unit} 1930 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 480 0 0 {name=MP0B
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
C {devices/lab_pin.sym} 2720 450 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 510 0 1 {name=l49 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 2680 480 0 0 {name=l50 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2720 480 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {W 40 L 1: mirror unit, 10 uA} 2830 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 480 0 0 {name=MC0B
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
C {devices/lab_pin.sym} 3620 450 0 1 {name=l52 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 3620 510 0 1 {name=l53 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 3580 480 0 0 {name=l54 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 3620 480 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {W 20 L 0.5: cascode unit} 3730 470 0 0 0.2 0.2 {}
T {outputs, one unit to the regulator, twenty-one to the core, two to the divider} -60 610 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MPLDOA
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
C {devices/lab_pin.sym} 20 690 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 750 0 1 {name=l57 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} -20 720 0 0 {name=l58 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 720 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {W 40 L 1: mirror unit, 10 uA} 130 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 720 0 0 {name=MCLDOA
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
C {devices/lab_pin.sym} 920 690 0 1 {name=l60 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 920 750 0 1 {name=l61 sig_type=std_logic lab=ibias_ldo}
C {devices/lab_pin.sym} 880 720 0 0 {name=l62 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 920 720 0 1 {name=l63 sig_type=std_logic lab=vdd}
T {W 20 L 0.5: cascode, keeps the current flat with vdd} 1030 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 720 0 0 {name=MPCOREA
W=840
L=1
nf=21
mult=1
ad=127.6
pd=886.38
as=127.6
ps=886.38
nrd=0.000345 nrs=0.000345
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 690 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l65 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1780 720 0 0 {name=l66 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1820 720 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {W 840 L 1: twenty-one mirror units, 210 uA, so the core's loop gain at code 11 covers the bank trunk's loss} 1930 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 720 0 0 {name=MCCOREA
W=420
L=0.5
nf=21
mult=1
ad=63.8
pd=446.38
as=63.8
ps=446.38
nrd=0.00069 nrs=0.00069
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2720 690 0 1 {name=l68 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 2720 750 0 1 {name=l69 sig_type=std_logic lab=ibias_core}
C {devices/lab_pin.sym} 2680 720 0 0 {name=l70 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 2720 720 0 1 {name=l71 sig_type=std_logic lab=vdd}
T {W 420 L 0.5: twenty-one cascode units, keeps the current flat with vdd} 2830 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 720 0 0 {name=MPCMLA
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
C {devices/lab_pin.sym} 3620 690 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3620 750 0 1 {name=l73 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 3580 720 0 0 {name=l74 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 3620 720 0 1 {name=l75 sig_type=std_logic lab=vdd}
T {W 40 L 1: mirror unit, 10 uA} 3730 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MCCMLA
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
C {devices/lab_pin.sym} 20 930 0 1 {name=l76 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 20 990 0 1 {name=l77 sig_type=std_logic lab=ibias_cml}
C {devices/lab_pin.sym} -20 960 0 0 {name=l78 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 20 960 0 1 {name=l79 sig_type=std_logic lab=vdd}
T {W 20 L 0.5: cascode, keeps the current flat with vdd} 130 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 960 0 0 {name=MPCMLB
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
C {devices/lab_pin.sym} 920 930 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 990 0 1 {name=l81 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 880 960 0 0 {name=l82 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 920 960 0 1 {name=l83 sig_type=std_logic lab=vdd}
T {W 40 L 1: mirror unit, 10 uA} 1030 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 960 0 0 {name=MCCMLB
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
C {devices/lab_pin.sym} 1820 930 0 1 {name=l84 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1820 990 0 1 {name=l85 sig_type=std_logic lab=ibias_cml}
C {devices/lab_pin.sym} 1780 960 0 0 {name=l86 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1820 960 0 1 {name=l87 sig_type=std_logic lab=vdd}
T {W 20 L 0.5: cascode, keeps the current flat with vdd} 1930 950 0 0 0.2 0.2 {}
T {power-down} -60 1090 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MIP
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
C {devices/lab_pin.sym} 20 1170 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l89 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l90 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l91 sig_type=std_logic lab=vdd}
T {W 4: pd inverter, drives the kick capacitors} 130 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MIN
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
C {devices/lab_pin.sym} 920 1170 0 1 {name=l92 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l93 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l94 sig_type=std_logic lab=pdl}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l95 sig_type=std_logic lab=vss}
T {W 0.5: pd inverter, its pull-down limited by MINL} 1030 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MSI
W=1
L=1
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
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l96 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l97 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l99 sig_type=std_logic lab=vss}
T {W 1 L 1: takes the input current off the mirrors, slowly enough for MSM1 and MSM2 to hold m1 and m2} 1930 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1200 0 0 {name=MSP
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
C {devices/lab_pin.sym} 2720 1170 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 1230 0 1 {name=l101 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2680 1200 0 0 {name=l102 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 2720 1200 0 1 {name=l103 sig_type=std_logic lab=vdd}
T {W 1: turns the mirror units off} 2830 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1200 0 0 {name=MSM1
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
C {devices/lab_pin.sym} 3620 1170 0 1 {name=l124 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 3580 1200 0 0 {name=l125 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 3620 1230 0 1 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 1200 0 1 {name=l127 sig_type=std_logic lab=vss}
T {W 1: holds m1 at vss, or MN1C's gate falling at entry drives it below vss} 3730 1190 0 0 0.2 0.2 {}
T {start-up kicks from the power-down edges} -60 1330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=MIP2
W=0.42
L=8
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.69 nrs=0.69
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l109 sig_type=std_logic lab=pdd}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l110 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l111 sig_type=std_logic lab=vdd}
T {W 0.42 L 8: weak, so pdd rises over microseconds at entry and MSP holds pb at vdd against CKP} 130 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1440 0 0 {name=MIN2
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
C {devices/lab_pin.sym} 920 1410 0 1 {name=l112 sig_type=std_logic lab=pdd}
C {devices/lab_pin.sym} 880 1440 0 0 {name=l113 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 920 1470 0 1 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1440 0 1 {name=l115 sig_type=std_logic lab=vss}
T {W 2: second pd inverter} 1030 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1440 0 0 {name=CKI
model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1410 0 1 {name=l116 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1800 1470 0 1 {name=l117 sig_type=std_logic lab=ibias}
T {16 x 16: pdb rising lifts ibias near 0.8 V, 20 uA alone takes 25 ns} 1930 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1440 0 0 {name=CKP
model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 1410 0 1 {name=l118 sig_type=std_logic lab=pdd}
C {devices/lab_pin.sym} 2700 1470 0 1 {name=l119 sig_type=std_logic lab=pb}
T {44 x 44: pdd falling pulls pb most of the way to its level past twenty-six mirror units of gate, 20 uA alone takes about 170 ns} 2830 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 1440 0 0 {name=CKV
model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 1410 0 1 {name=l120 sig_type=std_logic lab=pdd}
C {devices/lab_pin.sym} 3600 1470 0 1 {name=l121 sig_type=std_logic lab=vcas}
T {18 x 18: pdd falling pulls vcas most of the way to its level} 3730 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1680 0 0 {name=CKC
model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1650 0 1 {name=l122 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 0 1710 0 1 {name=l123 sig_type=std_logic lab=ibias_core}
T {8 x 8: pdb rising lifts the core bias to about 0.4 V, under its level, ahead of the mirror} 130 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1680 0 0 {name=MSM2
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
C {devices/lab_pin.sym} 920 1650 0 1 {name=l128 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 880 1680 0 0 {name=l129 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 920 1710 0 1 {name=l130 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1680 0 1 {name=l131 sig_type=std_logic lab=vss}
T {W 1: holds m2 at vss for the same reason} 1030 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1680 0 0 {name=MINL
W=0.42
L=8
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.69 nrs=0.69
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 1650 0 1 {name=l132 sig_type=std_logic lab=pdl}
C {devices/lab_pin.sym} 1780 1680 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 1710 0 1 {name=l134 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 1680 0 1 {name=l135 sig_type=std_logic lab=vss}
T {W 0.42 L 8: always on, so pdb falls over about 100 ns at entry and CKI pulls ibias below vss by only millivolts. A long MIN would couple pd into pdb at release.} 1930 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1680 0 0 {name=CPL
W=2
L=2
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
C {devices/lab_pin.sym} 2720 1650 0 1 {name=l136 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2680 1680 0 0 {name=l137 sig_type=std_logic lab=pdl}
C {devices/lab_pin.sym} 2720 1710 0 1 {name=l138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 1680 0 1 {name=l139 sig_type=std_logic lab=vss}
T {W 2 L 2, about 35 fF: keeps pdl from being pulled below vss through MIN's gate when pd falls} 2830 1670 0 0 0.2 0.2 {}
