v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
rostank_cml2cmos.sch  CML to CMOS converter
----------------------------------------------------------------} -60 -620 0 0 0.4 0.4 {}
T {Inputs are AC-coupled and biased near 1.1 V. At the CML common mode} -60 -420 0 0 0.3 0.3 {}
T {the pair could not pull its output below the inverter threshold.} -60 -390 0 0 0.3 0.3 {}
C {devices/iopin.sym} -700 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -700 80 0 0 {name=p3 lab=pd}
C {devices/ipin.sym} -700 120 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -700 160 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -700 200 0 0 {name=p6 lab=out}
T {input bias} -60 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l8 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {pd high: reference current off} 130 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R1
W=0.35
L=21
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l11 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 900 30 0 1 {name=l12 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 880 0 0 0 {name=l13 sig_type=std_logic lab=vss}
T {L 21: 22 k, 26 uA at 1.8 V} 1030 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R2
W=0.35
L=4.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l14 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l15 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {L 4.5: input bias 0.14 V above the diode} 1930 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 0 0 0 {name=R3
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 -30 0 1 {name=l17 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2700 30 0 1 {name=l18 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {L 20: 21 k, corner far below 1.6 GHz} 2830 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 0 0 0 {name=R4
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3600 -30 0 1 {name=l20 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 3600 30 0 1 {name=l21 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {L 20: matched to R3} 3730 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 240 0 0 {name=C3
model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 210 0 1 {name=l23 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 270 0 1 {name=l24 sig_type=std_logic lab=gatep}
T {4 x 4: 34 fF, 85 percent of the swing} 130 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 240 0 0 {name=C4
model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 210 0 1 {name=l25 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 900 270 0 1 {name=l26 sig_type=std_logic lab=gaten}
T {4 x 4: matched to C3} 1030 230 0 0 0.2 0.2 {}
T {tail current} -60 370 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=M2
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
C {devices/lab_pin.sym} 20 450 0 1 {name=l27 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -20 480 0 0 {name=l28 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 510 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 480 0 1 {name=l30 sig_type=std_logic lab=vss}
T {W 1 L 0.5: reference diode} 130 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=M3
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
C {devices/lab_pin.sym} 920 450 0 1 {name=l31 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 880 480 0 0 {name=l32 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 920 510 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 480 0 1 {name=l34 sig_type=std_logic lab=vss}
T {pd high: mirror gate to vss} 1030 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 480 0 0 {name=M4
W=8
L=0.5
nf=4
mult=1
ad=1.16
pd=9.16
as=1.74
ps=13.74
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1780 480 0 0 {name=l36 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1820 510 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l38 sig_type=std_logic lab=vss}
T {W 8 L 0.5: 0.21 mA, 8 times M2} 1930 470 0 0 0.2 0.2 {}
T {differential amplifier} -60 610 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 720 0 0 {name=M5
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
C {devices/lab_pin.sym} 20 690 0 1 {name=l39 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} -20 720 0 0 {name=l40 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} 20 750 0 1 {name=l41 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 720 0 1 {name=l42 sig_type=std_logic lab=vss}
T {W 4: full switching on 0.3 V at 2.7 GHz} 130 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 720 0 0 {name=M6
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
C {devices/lab_pin.sym} 920 690 0 1 {name=l43 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 880 720 0 0 {name=l44 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} 920 750 0 1 {name=l45 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 720 0 1 {name=l46 sig_type=std_logic lab=vss}
T {W 4: matched to M5} 1030 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 720 0 0 {name=M7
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
C {devices/lab_pin.sym} 1820 690 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l48 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 1780 720 0 0 {name=l49 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 1820 720 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {W 4 nf 1: mirror load, sized as the pair, one gate contact in the row} 1930 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 720 0 0 {name=M8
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
C {devices/lab_pin.sym} 2720 690 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 750 0 1 {name=l52 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 2680 720 0 0 {name=l53 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 2720 720 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {W 4 nf 1: matched to M7} 2830 710 0 0 0.2 0.2 {}
T {power-down} -60 850 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M9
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 990 0 1 {name=l56 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} -20 960 0 0 {name=l57 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 20 960 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {pd high: amplifier output to vdd} 130 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 960 0 0 {name=M14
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 930 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 990 0 1 {name=l60 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 880 960 0 0 {name=l61 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 920 960 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {pd high: mirror off, no path to vss} 1030 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 960 0 0 {name=M15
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
C {devices/lab_pin.sym} 1820 930 0 1 {name=l63 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1780 960 0 0 {name=l64 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1820 990 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 960 0 1 {name=l66 sig_type=std_logic lab=vss}
T {minimum size, static} 1930 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 960 0 0 {name=M16
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2720 930 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 990 0 1 {name=l68 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 2680 960 0 0 {name=l69 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2720 960 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {minimum size, static} 2830 950 0 0 0.2 0.2 {}
T {output inverters} -60 1090 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M10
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
C {devices/lab_pin.sym} 20 1170 0 1 {name=l71 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l72 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l74 sig_type=std_logic lab=vss}
T {W 2 and 3: threshold at the amplifier midpoint, ss_cold to ff_hot, drawn wiring} 130 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=M11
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l76 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l77 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {W 2 and 3: threshold at the amplifier midpoint, ss_cold to ff_hot, drawn wiring} 1030 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=M12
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
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l79 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l80 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l82 sig_type=std_logic lab=vss}
T {W 2 and 4: drives the TSPC clock gate} 1930 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1200 0 0 {name=M13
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
C {devices/lab_pin.sym} 2720 1170 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 1230 0 1 {name=l84 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2680 1200 0 0 {name=l85 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 2720 1200 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {W 2 and 4: drives the TSPC clock gate} 2830 1190 0 0 0.2 0.2 {}
