v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
rostank_tspc_div2.sch  TSPC divide-by-2 with output driver
----------------------------------------------------------------} -60 -620 0 0 0.4 0.4 {}
T {The internal clock is clk NOR pd, so power-down parks it low} -60 -420 0 0 0.3 0.3 {}
T {and every stage then has a driven output.} -60 -390 0 0 0.3 0.3 {}
C {devices/iopin.sym} -700 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -700 80 0 0 {name=p3 lab=pd}
C {devices/ipin.sym} -700 120 0 0 {name=p4 lab=clk}
C {devices/opin.sym} -700 160 0 0 {name=p5 lab=out}
T {clock gate} -60 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
W=10
L=0.15
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l9 sig_type=std_logic lab=vdd}
T {W 10: two in series, so that the internal clock rises early in the converter's short low phase at ss_cold (56 % duty in the IP)} 130 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M2
W=10
L=0.15
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l10 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 920 30 0 1 {name=l11 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 880 0 0 0 {name=l12 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 920 0 0 1 {name=l13 sig_type=std_logic lab=vdd}
T {clock NOR pd, W 2 and 10} 1030 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M3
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
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l14 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l15 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l17 sig_type=std_logic lab=vss}
T {clock NOR pd, W 2 and 10} 1930 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=M4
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
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l18 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l19 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l21 sig_type=std_logic lab=vss}
T {pd high: internal clock low, W 2} 2830 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=M19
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
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l22 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l23 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l25 sig_type=std_logic lab=vss}
T {pd high: series node to vss} 3730 -10 0 0 0.2 0.2 {}
T {first stage, transparent while the clock is low} -60 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=M5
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
C {devices/lab_pin.sym} 20 210 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 270 0 1 {name=l27 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} -20 240 0 0 {name=l28 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 20 240 0 1 {name=l29 sig_type=std_logic lab=vdd}
T {W 2 and 4: each stage twice its first sizing for the drawn wiring} 130 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 240 0 0 {name=M6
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
C {devices/lab_pin.sym} 920 210 0 1 {name=l30 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 920 270 0 1 {name=l31 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 880 240 0 0 {name=l32 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 920 240 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {W 2 and 4: each stage twice its first sizing for the drawn wiring} 1030 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 240 0 0 {name=M7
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
C {devices/lab_pin.sym} 1820 210 0 1 {name=l34 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 1780 240 0 0 {name=l35 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 240 0 1 {name=l37 sig_type=std_logic lab=vss}
T {W 2 and 4: each stage twice its first sizing for the drawn wiring} 1930 230 0 0 0.2 0.2 {}
T {second stage, precharged while the clock is low} -60 370 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M8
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
C {devices/lab_pin.sym} 20 450 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 510 0 1 {name=l39 sig_type=std_logic lab=eval}
C {devices/lab_pin.sym} -20 480 0 0 {name=l40 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 20 480 0 1 {name=l41 sig_type=std_logic lab=vdd}
T {W 4: precharge within half a 2.7 GHz cycle, drawn wiring} 130 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=M9
W=3
L=0.15
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 450 0 1 {name=l42 sig_type=std_logic lab=eval}
C {devices/lab_pin.sym} 880 480 0 0 {name=l43 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 920 510 0 1 {name=l44 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 920 480 0 1 {name=l45 sig_type=std_logic lab=vss}
T {W 3: evaluate within the short high phase of the clock at ss_cold, in the IP} 1030 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 480 0 0 {name=M10
W=3
L=0.15
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l46 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 1780 480 0 0 {name=l47 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 1820 510 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l49 sig_type=std_logic lab=vss}
T {W 3: evaluate within the short high phase of the clock at ss_cold, in the IP} 1930 470 0 0 0.2 0.2 {}
T {third stage, its output fed back as data} -60 610 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=M11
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
C {devices/lab_pin.sym} 20 690 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 750 0 1 {name=l51 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} -20 720 0 0 {name=l52 sig_type=std_logic lab=eval}
C {devices/lab_pin.sym} 20 720 0 1 {name=l53 sig_type=std_logic lab=vdd}
T {W 2 and 4: drives the drawn state node} 130 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 720 0 0 {name=M12
W=3
L=0.15
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 690 0 1 {name=l54 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 880 720 0 0 {name=l55 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 920 750 0 1 {name=l56 sig_type=std_logic lab=third}
C {devices/lab_pin.sym} 920 720 0 1 {name=l57 sig_type=std_logic lab=vss}
T {W 3: evaluates the state node within the short high phase of the clock at ss_cold} 1030 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 720 0 0 {name=M13
W=3
L=0.15
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 690 0 1 {name=l58 sig_type=std_logic lab=third}
C {devices/lab_pin.sym} 1780 720 0 0 {name=l59 sig_type=std_logic lab=eval}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 720 0 1 {name=l61 sig_type=std_logic lab=vss}
T {W 3: evaluates the state node within the short high phase of the clock at ss_cold} 1930 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 720 0 0 {name=M14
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
C {devices/lab_pin.sym} 2720 690 0 1 {name=l62 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 2680 720 0 0 {name=l63 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2720 750 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 720 0 1 {name=l65 sig_type=std_logic lab=vss}
T {pd high: state node to vss} 2830 710 0 0 0.2 0.2 {}
T {output driver} -60 850 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=M15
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
C {devices/lab_pin.sym} 20 930 0 1 {name=l66 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} -20 960 0 0 {name=l67 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 20 990 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 960 0 1 {name=l69 sig_type=std_logic lab=vss}
T {W 2 and 4: drives the output pair} 130 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 960 0 0 {name=M16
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
C {devices/lab_pin.sym} 920 930 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 990 0 1 {name=l71 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 880 960 0 0 {name=l72 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 920 960 0 1 {name=l73 sig_type=std_logic lab=vdd}
T {W 2 and 4: drives the output pair} 1030 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 960 0 0 {name=M17
W=3
L=0.15
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l74 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1780 960 0 0 {name=l75 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 1820 990 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 960 0 1 {name=l77 sig_type=std_logic lab=vss}
T {W 3 and 6: 50 fF in under 60 ps} 1930 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 960 0 0 {name=M18
W=6
L=0.15
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0.0483 nrs=0.0483
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2720 930 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 990 0 1 {name=l79 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2680 960 0 0 {name=l80 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 2720 960 0 1 {name=l81 sig_type=std_logic lab=vdd}
T {W 3 and 6: 50 fF in under 60 ps} 2830 950 0 0 0.2 0.2 {}
