v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
rostank_cml_div2.sch  AC-coupled CML divide-by-2
----------------------------------------------------------------} -60 -620 0 0 0.4 0.4 {}
T {I (outp, outn) is the master latch, Q the slave} -60 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -700 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -700 80 0 0 {name=p3 lab=vreg}
C {devices/ipin.sym} -700 120 0 0 {name=p4 lab=ibias}
C {devices/ipin.sym} -700 160 0 0 {name=p5 lab=pd}
C {devices/ipin.sym} -700 200 0 0 {name=p6 lab=inp}
C {devices/ipin.sym} -700 240 0 0 {name=p7 lab=inn}
C {devices/opin.sym} -700 280 0 0 {name=p8 lab=outp}
C {devices/opin.sym} -700 320 0 0 {name=p9 lab=outn}
C {devices/opin.sym} -700 360 0 0 {name=p10 lab=outqp}
C {devices/opin.sym} -700 400 0 0 {name=p11 lab=outqn}
T {input coupling and clock bias} -60 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1
model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l12 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 30 0 1 {name=l13 sig_type=std_logic lab=ckp}
T {4 x 4: 35 fF, tank sees 8 fF differential; the clock pair's vdd-dependent gate charge then moves the tank less} 130 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C2
model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l14 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 900 30 0 1 {name=l15 sig_type=std_logic lab=ckn}
T {4 x 4: matched to C1} 1030 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R1
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l16 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l17 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {L 50: 51 k, clock bias 0.95 V from vreg} 1930 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 0 0 0 {name=R2
W=0.35
L=95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 -30 0 1 {name=l19 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2700 30 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l21 sig_type=std_logic lab=vss}
T {L 95: 96 k, about 10 uA from vreg} 2830 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 0 0 0 {name=R3
W=0.35
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3600 -30 0 1 {name=l22 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 3600 30 0 1 {name=l23 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {L 10: 11 k, 37 times the gate reactance at 4.8 GHz} 3730 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 240 0 0 {name=R4
W=0.35
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 210 0 1 {name=l25 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 0 270 0 1 {name=l26 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} -20 240 0 0 {name=l27 sig_type=std_logic lab=vss}
T {L 10: matched to R3} 130 230 0 0 0.2 0.2 {}
T {tail currents} -60 370 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=M1
W=1
L=0.5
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
C {devices/lab_pin.sym} 20 450 0 1 {name=l28 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 480 0 0 {name=l29 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 510 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 480 0 1 {name=l31 sig_type=std_logic lab=vss}
T {W 1 L 0.5: 20 uA reference diode} 130 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=M2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 450 0 1 {name=l32 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 880 480 0 0 {name=l33 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 920 510 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 480 0 1 {name=l35 sig_type=std_logic lab=vss}
T {pd high: mirror gate to vss} 1030 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 480 0 0 {name=M3
W=40
L=0.5
nf=8
mult=1
ad=5.8
pd=42.32
as=7.25
ps=52.9
nrd=0.0072 nrs=0.0072
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l36 sig_type=std_logic lab=tailm}
C {devices/lab_pin.sym} 1780 480 0 0 {name=l37 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1820 510 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l39 sig_type=std_logic lab=vss}
T {W 40 L 0.5: 0.8 mA, 40 times M1} 1930 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 480 0 0 {name=M4
W=40
L=0.5
nf=8
mult=1
ad=5.8
pd=42.32
as=7.25
ps=52.9
nrd=0.0072 nrs=0.0072
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2720 450 0 1 {name=l40 sig_type=std_logic lab=tails}
C {devices/lab_pin.sym} 2680 480 0 0 {name=l41 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2720 510 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 480 0 1 {name=l43 sig_type=std_logic lab=vss}
T {W 40 L 0.5: 0.8 mA, 40 times M1} 2830 470 0 0 0.2 0.2 {}
T {loads} -60 610 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 720 0 0 {name=R5
W=1.41
L=1.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 690 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 750 0 1 {name=l45 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 720 0 0 {name=l46 sig_type=std_logic lab=vss}
T {W 1.41 L 1.7: 0.69 k, 0.56 V swing at 0.8 mA, at a width that the kit draws} 130 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 720 0 0 {name=R6
W=1.41
L=1.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 690 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 750 0 1 {name=l48 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 880 720 0 0 {name=l49 sig_type=std_logic lab=vss}
T {W 1.41 L 1.7: 0.69 k, 0.56 V swing at 0.8 mA, at a width that the kit draws} 1030 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 720 0 0 {name=R7
W=1.41
L=1.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 690 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 750 0 1 {name=l51 sig_type=std_logic lab=outqp}
C {devices/lab_pin.sym} 1780 720 0 0 {name=l52 sig_type=std_logic lab=vss}
T {W 1.41 L 1.7: 0.69 k, matched} 1930 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 720 0 0 {name=R8
W=1.41
L=1.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 690 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2700 750 0 1 {name=l54 sig_type=std_logic lab=outqn}
C {devices/lab_pin.sym} 2680 720 0 0 {name=l55 sig_type=std_logic lab=vss}
T {W 1.41 L 1.7: 0.69 k, matched} 2830 710 0 0 0.2 0.2 {}
T {master latch} -60 850 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 960 0 0 {name=M5
W=12
L=0.15
nf=2
mult=1
ad=1.74
pd=12.58
as=3.48
ps=25.16
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l56 sig_type=std_logic lab=mtrack}
C {devices/lab_pin.sym} -20 960 0 0 {name=l57 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} 20 990 0 1 {name=l58 sig_type=std_logic lab=tailm}
C {devices/lab_pin.sym} 20 960 0 1 {name=l59 sig_type=std_logic lab=vss}
T {W 12: steers 0.8 mA at 0.25 V of tank swing} 130 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 960 0 0 {name=M6
W=12
L=0.15
nf=2
mult=1
ad=1.74
pd=12.58
as=3.48
ps=25.16
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 930 0 1 {name=l60 sig_type=std_logic lab=mhold}
C {devices/lab_pin.sym} 880 960 0 0 {name=l61 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 920 990 0 1 {name=l62 sig_type=std_logic lab=tailm}
C {devices/lab_pin.sym} 920 960 0 1 {name=l63 sig_type=std_logic lab=vss}
T {W 12: steers 0.8 mA at 0.25 V of tank swing} 1030 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 960 0 0 {name=M7
W=12
L=0.15
nf=2
mult=1
ad=1.74
pd=12.58
as=3.48
ps=25.16
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l64 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1780 960 0 0 {name=l65 sig_type=std_logic lab=outqn}
C {devices/lab_pin.sym} 1820 990 0 1 {name=l66 sig_type=std_logic lab=mtrack}
C {devices/lab_pin.sym} 1820 960 0 1 {name=l67 sig_type=std_logic lab=vss}
T {W 12: low Vgs keeps the clock pair saturated} 1930 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 960 0 0 {name=M8
W=12
L=0.15
nf=2
mult=1
ad=1.74
pd=12.58
as=3.48
ps=25.16
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2720 930 0 1 {name=l68 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2680 960 0 0 {name=l69 sig_type=std_logic lab=outqp}
C {devices/lab_pin.sym} 2720 990 0 1 {name=l70 sig_type=std_logic lab=mtrack}
C {devices/lab_pin.sym} 2720 960 0 1 {name=l71 sig_type=std_logic lab=vss}
T {W 12: low Vgs keeps the clock pair saturated} 2830 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 960 0 0 {name=M9
W=10
L=0.15
nf=2
mult=1
ad=1.45
pd=10.58
as=2.9
ps=21.16
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3620 930 0 1 {name=l72 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 3580 960 0 0 {name=l73 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 3620 990 0 1 {name=l74 sig_type=std_logic lab=mhold}
C {devices/lab_pin.sym} 3620 960 0 1 {name=l75 sig_type=std_logic lab=vss}
T {W 10: loop gain above 1 at weak clock} 3730 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=M10
W=10
L=0.15
nf=2
mult=1
ad=1.45
pd=10.58
as=2.9
ps=21.16
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l76 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l77 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l78 sig_type=std_logic lab=mhold}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l79 sig_type=std_logic lab=vss}
T {W 10: loop gain above 1 at weak clock} 130 1190 0 0 0.2 0.2 {}
T {slave latch} -60 1330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1440 0 0 {name=M11
W=12
L=0.15
nf=2
mult=1
ad=1.74
pd=12.58
as=3.48
ps=25.16
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l80 sig_type=std_logic lab=strack}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l81 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l82 sig_type=std_logic lab=tails}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l83 sig_type=std_logic lab=vss}
T {W 12: matched to the master pair} 130 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1440 0 0 {name=M12
W=12
L=0.15
nf=2
mult=1
ad=1.74
pd=12.58
as=3.48
ps=25.16
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 1410 0 1 {name=l84 sig_type=std_logic lab=shold}
C {devices/lab_pin.sym} 880 1440 0 0 {name=l85 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} 920 1470 0 1 {name=l86 sig_type=std_logic lab=tails}
C {devices/lab_pin.sym} 920 1440 0 1 {name=l87 sig_type=std_logic lab=vss}
T {W 12: matched to the master pair} 1030 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1440 0 0 {name=M13
W=12
L=0.15
nf=2
mult=1
ad=1.74
pd=12.58
as=3.48
ps=25.16
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1820 1410 0 1 {name=l88 sig_type=std_logic lab=outqn}
C {devices/lab_pin.sym} 1780 1440 0 0 {name=l89 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l90 sig_type=std_logic lab=strack}
C {devices/lab_pin.sym} 1820 1440 0 1 {name=l91 sig_type=std_logic lab=vss}
T {W 12: matched to the master pair} 1930 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 1440 0 0 {name=M14
W=12
L=0.15
nf=2
mult=1
ad=1.74
pd=12.58
as=3.48
ps=25.16
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2720 1410 0 1 {name=l92 sig_type=std_logic lab=outqp}
C {devices/lab_pin.sym} 2680 1440 0 0 {name=l93 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2720 1470 0 1 {name=l94 sig_type=std_logic lab=strack}
C {devices/lab_pin.sym} 2720 1440 0 1 {name=l95 sig_type=std_logic lab=vss}
T {W 12: matched to the master pair} 2830 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 1440 0 0 {name=M15
W=10
L=0.15
nf=2
mult=1
ad=1.45
pd=10.58
as=2.9
ps=21.16
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3620 1410 0 1 {name=l96 sig_type=std_logic lab=outqn}
C {devices/lab_pin.sym} 3580 1440 0 0 {name=l97 sig_type=std_logic lab=outqp}
C {devices/lab_pin.sym} 3620 1470 0 1 {name=l98 sig_type=std_logic lab=shold}
C {devices/lab_pin.sym} 3620 1440 0 1 {name=l99 sig_type=std_logic lab=vss}
T {W 10: matched to the master pair} 3730 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1680 0 0 {name=M16
W=10
L=0.15
nf=2
mult=1
ad=1.45
pd=10.58
as=2.9
ps=21.16
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l100 sig_type=std_logic lab=outqp}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l101 sig_type=std_logic lab=outqn}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l102 sig_type=std_logic lab=shold}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l103 sig_type=std_logic lab=vss}
T {W 10: matched to the master pair} 130 1670 0 0 0.2 0.2 {}
