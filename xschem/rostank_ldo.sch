v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
rostank_ldo.sch  1.45 V regulator for the VCO core
----------------------------------------------------------------} -60 -620 0 0 0.4 0.4 {}
C {devices/iopin.sym} -700 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -700 80 0 0 {name=p3 lab=vref}
C {devices/ipin.sym} -700 120 0 0 {name=p4 lab=ibias}
C {devices/ipin.sym} -700 160 0 0 {name=p5 lab=pd}
C {devices/opin.sym} -700 200 0 0 {name=p6 lab=vreg}
C {devices/opin.sym} -700 240 0 0 {name=p7 lab=tap}
C {devices/ipin.sym} -700 280 0 0 {name=p8 lab=feedback}
T {bias} -60 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0
W=4
L=1
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {W 4 L 1: sinks the 10 uA bias, mirror unit} 130 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MTA
W=4
L=1
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {W 4 L 1: tail unit, 10 uA} 1030 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MTB
W=4
L=1
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {W 4 L 1: tail unit, 10 uA} 1930 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MN9A
W=4
L=1
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l21 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {W 4 L 1: unit of 20 uA into the pmos bias diode, which settles pbias within 50 ns of release at -40 C} 2830 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MP9A
W=8
L=1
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
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l26 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l27 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {W 8 L 1: pmos bias diode unit, matched to M8} 3730 -10 0 0 0.2 0.2 {}
T {input stage} -60 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 240 0 0 {name=M1
W=16
L=0.8
nf=1
mult=1
ad=4.64
pd=32.58
as=4.64
ps=32.58
nrd=0.018 nrs=0.018
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l29 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} -20 240 0 0 {name=l30 sig_type=std_logic lab=feedback}
C {devices/lab_pin.sym} 20 270 0 1 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 240 0 1 {name=l32 sig_type=std_logic lab=vss}
T {W 16 L 0.8: lvt keeps the tail out of triode at 0.8 V, -40 C. W/L 20 for loop gain at 1 MHz, which is least with slow transistors, high capacitors and 85 C} 130 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 240 0 0 {name=M2
W=16
L=0.8
nf=1
mult=1
ad=4.64
pd=32.58
as=4.64
ps=32.58
nrd=0.018 nrs=0.018
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 210 0 1 {name=l33 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 880 240 0 0 {name=l34 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 920 270 0 1 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 240 0 1 {name=l36 sig_type=std_logic lab=vss}
T {W 16 L 0.8: matched to M1} 1030 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 240 0 0 {name=M3
W=4
L=0.5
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
C {devices/lab_pin.sym} 1820 210 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l38 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 1780 240 0 0 {name=l39 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 1820 240 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {W 4 L 0.5: mirror load, short for a high mirror pole} 1930 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 240 0 0 {name=M4
W=4
L=0.5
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
C {devices/lab_pin.sym} 2720 210 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 270 0 1 {name=l42 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2680 240 0 0 {name=l43 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 2720 240 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {W 4 L 0.5: matched to M3} 2830 230 0 0 0.2 0.2 {}
T {second stage} -60 370 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M5A
W=4
L=0.5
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
C {devices/lab_pin.sym} 20 450 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 510 0 1 {name=l46 sig_type=std_logic lab=p5}
C {devices/lab_pin.sym} -20 480 0 0 {name=l47 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 480 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {W 4 L 0.5: unit of M3, same source-gate voltage as M4} 130 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 480 0 0 {name=M5B
W=4
L=0.5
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
C {devices/lab_pin.sym} 920 450 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 510 0 1 {name=l50 sig_type=std_logic lab=p5}
C {devices/lab_pin.sym} 880 480 0 0 {name=l51 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 920 480 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {W 4 L 0.5: unit of M3, same source-gate voltage as M4} 1030 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 480 0 0 {name=M6
W=2
L=0.5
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
C {devices/lab_pin.sym} 1820 450 0 1 {name=l53 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1780 480 0 0 {name=l54 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1820 510 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l56 sig_type=std_logic lab=vss}
T {W 2 L 0.5: 20 uA diode} 1930 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 480 0 0 {name=M7A
W=2
L=0.5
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
C {devices/lab_pin.sym} 2720 450 0 1 {name=l57 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 2680 480 0 0 {name=l58 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2720 510 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 480 0 1 {name=l60 sig_type=std_logic lab=vss}
T {W 2 L 0.5: unit of M6, pulls the pass gate down} 2830 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 480 0 0 {name=M7B
W=2
L=0.5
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
C {devices/lab_pin.sym} 3620 450 0 1 {name=l61 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 3580 480 0 0 {name=l62 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 3620 510 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 480 0 1 {name=l64 sig_type=std_logic lab=vss}
T {W 2 L 0.5: unit of M6, pulls the pass gate down} 3730 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M7C
W=2
L=0.5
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
C {devices/lab_pin.sym} 20 690 0 1 {name=l65 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} -20 720 0 0 {name=l66 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 750 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 720 0 1 {name=l68 sig_type=std_logic lab=vss}
T {W 2 L 0.5: unit of M6, pulls the pass gate down} 130 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 720 0 0 {name=M7D
W=2
L=0.5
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
C {devices/lab_pin.sym} 920 690 0 1 {name=l69 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 880 720 0 0 {name=l70 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 920 750 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 720 0 1 {name=l72 sig_type=std_logic lab=vss}
T {W 2 L 0.5: unit of M6, pulls the pass gate down} 1030 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 720 0 0 {name=M7E
W=2
L=0.5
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
C {devices/lab_pin.sym} 1820 690 0 1 {name=l73 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1780 720 0 0 {name=l74 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 720 0 1 {name=l76 sig_type=std_logic lab=vss}
T {W 2 L 0.5: unit of M6, pulls the pass gate down} 1930 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 720 0 0 {name=M7F
W=2
L=0.5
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
C {devices/lab_pin.sym} 2720 690 0 1 {name=l77 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 2680 720 0 0 {name=l78 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2720 750 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 720 0 1 {name=l80 sig_type=std_logic lab=vss}
T {W 2 L 0.5: unit of M6, pulls the pass gate down} 2830 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 720 0 0 {name=M8A
W=8
L=1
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
C {devices/lab_pin.sym} 3620 690 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3620 750 0 1 {name=l82 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 3580 720 0 0 {name=l83 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 3620 720 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {W 8 L 1: 10 uA pull-up unit, 12 units slew the gate 1 V in 100 ns} 3730 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M8B
W=8
L=1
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
C {devices/lab_pin.sym} 20 930 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 990 0 1 {name=l86 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} -20 960 0 0 {name=l87 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 960 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {W 8 L 1: 10 uA pull-up unit, 12 units slew the gate 1 V in 100 ns} 130 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 960 0 0 {name=M8C
W=8
L=1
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
C {devices/lab_pin.sym} 920 930 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 990 0 1 {name=l90 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 880 960 0 0 {name=l91 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 920 960 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {W 8 L 1: 10 uA pull-up unit, 12 units slew the gate 1 V in 100 ns} 1030 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 960 0 0 {name=M8D
W=8
L=1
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
C {devices/lab_pin.sym} 1820 930 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 990 0 1 {name=l94 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1780 960 0 0 {name=l95 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1820 960 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {W 8 L 1: 10 uA pull-up unit, 12 units slew the gate 1 V in 100 ns} 1930 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 960 0 0 {name=M8E
W=8
L=1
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
C {devices/lab_pin.sym} 2720 930 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 990 0 1 {name=l98 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 2680 960 0 0 {name=l99 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2720 960 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {W 8 L 1: 10 uA pull-up unit, 12 units slew the gate 1 V in 100 ns} 2830 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 960 0 0 {name=M8F
W=8
L=1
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
C {devices/lab_pin.sym} 3620 930 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3620 990 0 1 {name=l102 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 3580 960 0 0 {name=l103 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 3620 960 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {W 8 L 1: 10 uA pull-up unit, 12 units slew the gate 1 V in 100 ns} 3730 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M8G
W=8
L=1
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
C {devices/lab_pin.sym} 20 1170 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l106 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l107 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {W 8 L 1: 10 uA pull-up unit, 12 units slew the gate 1 V in 100 ns} 130 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=M8H
W=8
L=1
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
C {devices/lab_pin.sym} 920 1170 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l110 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l111 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {W 8 L 1: 10 uA pull-up unit, 12 units slew the gate 1 V in 100 ns} 1030 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=M8I
W=8
L=1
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
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l114 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l115 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {W 8 L 1: 10 uA pull-up unit, 12 units slew the gate 1 V in 100 ns} 1930 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1200 0 0 {name=M8J
W=8
L=1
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
C {devices/lab_pin.sym} 2720 1170 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 1230 0 1 {name=l118 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 2680 1200 0 0 {name=l119 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2720 1200 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {W 8 L 1: 10 uA pull-up unit, 12 units slew the gate 1 V in 100 ns} 2830 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1200 0 0 {name=M8K
W=8
L=1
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
C {devices/lab_pin.sym} 3620 1170 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3620 1230 0 1 {name=l122 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 3580 1200 0 0 {name=l123 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 3620 1200 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {W 8 L 1: 10 uA pull-up unit, 12 units slew the gate 1 V in 100 ns} 3730 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=M8L
W=8
L=1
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
C {devices/lab_pin.sym} 20 1410 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l126 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l127 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {W 8 L 1: 10 uA pull-up unit, 12 units slew the gate 1 V in 100 ns} 130 1430 0 0 0.2 0.2 {}
T {pass device, compensation and divider} -60 1570 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1680 0 0 {name=MPASS
W=960
L=0.18
nf=96
mult=1
ad=139.2
pd=987.84
as=142.1
ps=1008.42
nrd=0.0003625 nrs=0.0003625
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l130 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l131 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {W 960 nf 96: 8 mA with margin to dropout at ss, 1.71 V, -40 C. L 0.18, because at L 0.15 it leaks 35 uA in power-down at ff, 85 C} 130 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1680 0 0 {name=CM1
model=cap_mim_m3_1 W=10 L=10 MF=5 spiceprefix=X}
C {devices/lab_pin.sym} 900 1650 0 1 {name=l133 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 900 1710 0 1 {name=l134 sig_type=std_logic lab=n1}
T {outer Miller capacitor, sets the 13 MHz crossover with M1. Five units, because with the core's decoupling on vreg three left 9 dB of gain margin at ff_hot and 0.5 mA} 1030 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1680 0 0 {name=CM2
model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1650 0 1 {name=l135 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 1800 1710 0 1 {name=l136 sig_type=std_logic lab=ng}
T {inner Miller capacitor around the pass device} 1930 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1680 0 0 {name=COUT
model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 2700 1650 0 1 {name=l137 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 2700 1710 0 1 {name=l138 sig_type=std_logic lab=vss}
T {decoupling; kept small, so that gm of the pass device over it stays far above crossover at 0.5 mA} 2830 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 1680 0 0 {name=RTOP
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3600 1650 0 1 {name=l139 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 3600 1710 0 1 {name=l140 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 3580 1680 0 0 {name=l141 sig_type=std_logic lab=vss}
T {L 72: divider top, 1.45 V to 0.8 V with RBOT} 3730 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1920 0 0 {name=RBOT
W=0.35
L=88
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1890 0 1 {name=l142 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 0 1950 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l144 sig_type=std_logic lab=vss}
T {L 88: about 10 uA through the divider} 130 1910 0 0 0.2 0.2 {}
T {power-down} -60 2050 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2160 0 0 {name=MIP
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
C {devices/lab_pin.sym} 20 2130 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2190 0 1 {name=l146 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} -20 2160 0 0 {name=l147 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 2160 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {W 1: pd inverter} 130 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2160 0 0 {name=MIN
W=0.5
L=0.5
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
C {devices/lab_pin.sym} 920 2130 0 1 {name=l149 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 880 2160 0 0 {name=l150 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 920 2190 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 2160 0 1 {name=l152 sig_type=std_logic lab=vss}
T {W 0.5 L 0.5: pdb falls slowly enough at entry for MSB to hold ibias near vss against the kick capacitor, and holds pdb against pd's fall at release} 1030 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2160 0 0 {name=MSB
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
C {devices/lab_pin.sym} 1820 2130 0 1 {name=l153 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1780 2160 0 0 {name=l154 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1820 2190 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 2160 0 1 {name=l156 sig_type=std_logic lab=vss}
T {W 1: shorts the bias diode, every mirror off} 1930 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 2160 0 0 {name=MS5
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
C {devices/lab_pin.sym} 2720 2130 0 1 {name=l157 sig_type=std_logic lab=p5}
C {devices/lab_pin.sym} 2720 2190 0 1 {name=l158 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2680 2160 0 0 {name=l159 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2720 2160 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {W 4: opens M5 in power-down; wider loads x and costs gain margin} 2830 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 2160 0 0 {name=MSN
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
C {devices/lab_pin.sym} 3620 2130 0 1 {name=l161 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 3580 2160 0 0 {name=l162 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 3620 2190 0 1 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 2160 0 1 {name=l164 sig_type=std_logic lab=vss}
T {W 1: parks n1 at vss, so CM1 starts near its working charge and M5 turns on at release} 3730 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MSP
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
C {devices/lab_pin.sym} 20 2370 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l166 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l167 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {W 1: holds the M8 units off} 130 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2400 0 0 {name=MSG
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
C {devices/lab_pin.sym} 920 2370 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 2430 0 1 {name=l170 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l171 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 920 2400 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {W 4: pulls the pass gate to vdd} 1030 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2400 0 0 {name=MSD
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
C {devices/lab_pin.sym} 1820 2370 0 1 {name=l173 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l174 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1820 2430 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 2400 0 1 {name=l176 sig_type=std_logic lab=vss}
T {W 1 L 0.5: discharges vreg, about 0.3 mA at 1.45 V} 1930 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 2400 0 0 {name=CKB
model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 2370 0 1 {name=l177 sig_type=std_logic lab=pdk}
C {devices/lab_pin.sym} 2700 2430 0 1 {name=l178 sig_type=std_logic lab=pbias}
T {38 x 38: pdk falling pulls pbias close to its working level, which the 20 uA alone reach 60 ns after release at -40 C. Sized against CPB for the same step} 2830 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3120 0 0 {name=MKN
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 3090 0 1 {name=l201 sig_type=std_logic lab=pdk}
C {devices/lab_pin.sym} -20 3120 0 0 {name=l202 sig_type=std_logic lab=pda}
C {devices/lab_pin.sym} 20 3150 0 1 {name=l203 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 3120 0 1 {name=l204 sig_type=std_logic lab=vss}
T {W 4 L 0.15: drops pdk about 2 ns after pd at release and holds CKB's plate at vss; at W 1 the later kick let vreg spike to 1.81 V at ff_hot} 130 3110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 3120 0 0 {name=MKP
W=0.42
L=4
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
C {devices/lab_pin.sym} 920 3090 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 3120 0 0 {name=l206 sig_type=std_logic lab=pda}
C {devices/lab_pin.sym} 920 3150 0 1 {name=l207 sig_type=std_logic lab=pdk}
C {devices/lab_pin.sym} 920 3120 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {W 0.42 L 4: raises pdk over hundreds of ns at entry, so that MSP holds pbias at vdd against CKB's kick} 1030 3110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3120 0 0 {name=MAN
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
C {devices/lab_pin.sym} 1820 3090 0 1 {name=l209 sig_type=std_logic lab=pda}
C {devices/lab_pin.sym} 1780 3120 0 0 {name=l210 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1820 3150 0 1 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 3120 0 1 {name=l212 sig_type=std_logic lab=vss}
T {W 2 L 0.15: pda, a fast copy of pdb for CKB's driver alone, pulled down hard enough at entry that pd's edge does not lift it past vdd} 1930 3110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 3120 0 0 {name=MAP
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
C {devices/lab_pin.sym} 2720 3090 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2680 3120 0 0 {name=l214 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2720 3150 0 1 {name=l215 sig_type=std_logic lab=pda}
C {devices/lab_pin.sym} 2720 3120 0 1 {name=l216 sig_type=std_logic lab=vdd}
T {W 1 L 0.15: raises pda fast at release} 2830 3110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 2880 0 0 {name=CPB
model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 2850 0 1 {name=l199 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 3600 2910 0 1 {name=l200 sig_type=std_logic lab=vss}
T {25 x 25: with CKB holds pbias to ground above a few MHz, so that the pull-up current follows vdd and carries the pass gate with it, which lifts rejection at 10 and 30 MHz} 3730 2870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 2400 0 0 {name=MSX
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
C {devices/lab_pin.sym} 3620 2370 0 1 {name=l179 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 3580 2400 0 0 {name=l180 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 3620 2430 0 1 {name=l181 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 2400 0 1 {name=l182 sig_type=std_logic lab=vss}
T {W 0.5: holds x at vss in power-down, or the leak of MS5 is mirrored six times onto the pass gate} 3730 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2640 0 0 {name=CB
W=10
L=5
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 2610 0 1 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 2640 0 0 {name=l184 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l185 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2640 0 1 {name=l186 sig_type=std_logic lab=vss}
T {W 10 L 5, about 0.4 pF: holds ibias above vss when the bias block's cascode gate is kicked down at release} 130 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2640 0 0 {name=MN9B
W=4
L=1
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 2610 0 1 {name=l189 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1780 2640 0 0 {name=l190 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1820 2670 0 1 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 2640 0 1 {name=l192 sig_type=std_logic lab=vss}
T {W 4 L 1: unit of 20 uA into the pmos bias diode, which settles pbias within 50 ns of release at -40 C} 1930 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 2640 0 0 {name=MP9B
W=8
L=1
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
C {devices/lab_pin.sym} 2720 2610 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 2670 0 1 {name=l194 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2680 2640 0 0 {name=l195 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2720 2640 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {W 8 L 1: pmos bias diode unit, matched to M8} 2830 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2640 0 0 {name=CKI
model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 2610 0 1 {name=l197 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 900 2670 0 1 {name=l198 sig_type=std_logic lab=ibias}
T {15 x 15: pdb rising lifts ibias near its working level at release, because the bias block's 10 uA alone take 100 ns at -40 C, and vreg overshot to 1.9 V meanwhile} 1030 2630 0 0 0.2 0.2 {}
