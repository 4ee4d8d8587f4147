v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
rostank_cml2cmos.sch  CML to CMOS converter
--------------------------------------------------------} -40 -260 0 0 0.4 0.4 {}
T {Inputs are AC-coupled and biased near 1.1 V. At the CML common mode} -40 -170 0 0 0.3 0.3 {}
T {the pair could not pull its output below the inverter threshold.} -40 -140 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=pd}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 200 80 0 0 {name=M1
W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 50 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 110 2 0 {name=l2 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 180 80 0 0 {name=l3 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 220 80 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {pd high: reference current off} 140 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 560 80 0 0 {name=R1
W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 50 0 0 {name=l5 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 560 110 0 0 {name=l6 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 540 80 0 0 {name=l7 sig_type=std_logic lab=vss}
T {L 21: 22 k, 26 uA at 1.8 V} 500 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 920 80 0 0 {name=R2
W=0.35 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 50 0 0 {name=l8 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 920 110 0 0 {name=l9 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 900 80 0 0 {name=l10 sig_type=std_logic lab=vss}
T {L 4.5: input bias 0.14 V above the diode} 860 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1280 80 0 0 {name=R3
W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 50 0 0 {name=l11 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1280 110 0 0 {name=l12 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} 1260 80 0 0 {name=l13 sig_type=std_logic lab=vss}
T {L 20: 21 k, corner far below 1.6 GHz} 1220 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1640 80 0 0 {name=R4
W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1640 50 0 0 {name=l14 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1640 110 0 0 {name=l15 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} 1620 80 0 0 {name=l16 sig_type=std_logic lab=vss}
T {L 20: matched to R3} 1580 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 340 0 0 {name=C3
W=4 L=4 model=cap_mim_m3_1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 310 0 0 {name=l17 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 200 370 0 0 {name=l18 sig_type=std_logic lab=gatep}
T {4 x 4: 34 fF, 85 percent of the swing} 140 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 340 0 0 {name=C4
W=4 L=4 model=cap_mim_m3_1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 310 0 0 {name=l19 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 560 370 0 0 {name=l20 sig_type=std_logic lab=gaten}
T {4 x 4: matched to C3} 500 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 340 0 0 {name=M2
W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 310 2 0 {name=l21 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 900 340 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 940 370 2 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 340 2 0 {name=l24 sig_type=std_logic lab=vss}
T {W 1 L 0.5: reference diode} 860 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 340 0 0 {name=M3
W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 310 2 0 {name=l25 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1260 340 0 0 {name=l26 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1300 370 2 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 340 2 0 {name=l28 sig_type=std_logic lab=vss}
T {pd high: mirror gate to vss} 1220 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 340 0 0 {name=M4
W=8 L=0.5 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 310 2 0 {name=l29 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1620 340 0 0 {name=l30 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1660 370 2 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 340 2 0 {name=l32 sig_type=std_logic lab=vss}
T {W 8 L 0.5: 0.21 mA, 8 times M2} 1580 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=M5
W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 570 2 0 {name=l33 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 180 600 0 0 {name=l34 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} 220 630 2 0 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 600 2 0 {name=l36 sig_type=std_logic lab=vss}
T {W 4: full switching on 0.3 V at 2.7 GHz} 140 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 600 0 0 {name=M6
W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 570 2 0 {name=l37 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 540 600 0 0 {name=l38 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} 580 630 2 0 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 580 600 2 0 {name=l40 sig_type=std_logic lab=vss}
T {W 4: matched to M5} 500 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 600 0 0 {name=M7
W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 570 2 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 630 2 0 {name=l42 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 900 600 0 0 {name=l43 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 940 600 2 0 {name=l44 sig_type=std_logic lab=vdd}
T {W 4: mirror load, sized as the pair} 860 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 600 0 0 {name=M8
W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 570 2 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 630 2 0 {name=l46 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l47 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 1300 600 2 0 {name=l48 sig_type=std_logic lab=vdd}
T {W 4: matched to M7} 1220 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 600 0 0 {name=M9
W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 570 2 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 630 2 0 {name=l50 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l51 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1660 600 2 0 {name=l52 sig_type=std_logic lab=vdd}
T {pd high: amplifier output to vdd} 1580 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 860 0 0 {name=M14
W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 830 2 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 890 2 0 {name=l54 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 180 860 0 0 {name=l55 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 220 860 2 0 {name=l56 sig_type=std_logic lab=vdd}
T {pd high: mirror off, no path to vss} 140 920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 860 0 0 {name=M15
W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 830 2 0 {name=l57 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 540 860 0 0 {name=l58 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 580 890 2 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 860 2 0 {name=l60 sig_type=std_logic lab=vss}
T {minimum size, static} 500 920 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 860 0 0 {name=M16
W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 830 2 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 890 2 0 {name=l62 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 900 860 0 0 {name=l63 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 940 860 2 0 {name=l64 sig_type=std_logic lab=vdd}
T {minimum size, static} 860 920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 860 0 0 {name=M10
W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 830 2 0 {name=l65 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1260 860 0 0 {name=l66 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1300 890 2 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 860 2 0 {name=l68 sig_type=std_logic lab=vss}
T {W 1 and 2: light load on the amplifier} 1220 920 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 860 0 0 {name=M11
W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 830 2 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 890 2 0 {name=l70 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1620 860 0 0 {name=l71 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1660 860 2 0 {name=l72 sig_type=std_logic lab=vdd}
T {W 1 and 2: light load on the amplifier} 1580 920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1120 0 0 {name=M12
W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1090 2 0 {name=l73 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 180 1120 0 0 {name=l74 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 220 1150 2 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1120 2 0 {name=l76 sig_type=std_logic lab=vss}
T {W 2 and 4: drives the TSPC clock gate} 140 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1120 0 0 {name=M13
W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1090 2 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 1150 2 0 {name=l78 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 540 1120 0 0 {name=l79 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 580 1120 2 0 {name=l80 sig_type=std_logic lab=vdd}
T {W 2 and 4: drives the TSPC clock gate} 500 1180 0 0 0.25 0.25 {}
C {devices/capa.sym} 920 1120 0 0 {name=C1
m=1 value=1f}
C {devices/lab_pin.sym} 920 1090 0 0 {name=l81 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 920 1150 0 0 {name=l82 sig_type=std_logic lab=vss}
T {wire-load estimate 1f} 860 1180 0 0 0.25 0.25 {}
C {devices/capa.sym} 1280 1120 0 0 {name=C2
m=1 value=3f}
C {devices/lab_pin.sym} 1280 1090 0 0 {name=l83 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1280 1150 0 0 {name=l84 sig_type=std_logic lab=vss}
T {wire-load estimate 3f} 1220 1180 0 0 0.25 0.25 {}
