v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
rostank_cml_div2.sch  AC-coupled CML divide-by-2
--------------------------------------------------------} -40 -260 0 0 0.4 0.4 {}
T {I (outp, outn) is the master latch, Q the slave} -40 -170 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=vreg}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=ibias}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=pd}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=inp}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=inn}
C {devices/opin.sym} -200 280 0 0 {name=p8 lab=outp}
C {devices/opin.sym} -200 320 0 0 {name=p9 lab=outn}
C {devices/opin.sym} -200 360 0 0 {name=p10 lab=outqp}
C {devices/opin.sym} -200 400 0 0 {name=p11 lab=outqn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 80 0 0 {name=C1
W=6 L=6 model=cap_mim_m3_1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 50 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 200 110 0 0 {name=l2 sig_type=std_logic lab=ckp}
T {6 x 6: 76 fF, tank sees 11 fF differential} 140 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 80 0 0 {name=C2
W=6 L=6 model=cap_mim_m3_1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 50 0 0 {name=l3 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 560 110 0 0 {name=l4 sig_type=std_logic lab=ckn}
T {6 x 6: matched to C1} 500 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 920 80 0 0 {name=R1
W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 50 0 0 {name=l5 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 920 110 0 0 {name=l6 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 900 80 0 0 {name=l7 sig_type=std_logic lab=vss}
T {L 50: 51 k, clock bias 0.95 V from vreg} 860 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1280 80 0 0 {name=R2
W=0.35 L=95 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 50 0 0 {name=l8 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1280 110 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 80 0 0 {name=l10 sig_type=std_logic lab=vss}
T {L 95: 96 k, about 10 uA from vreg} 1220 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1640 80 0 0 {name=R3
W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1640 50 0 0 {name=l11 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1640 110 0 0 {name=l12 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} 1620 80 0 0 {name=l13 sig_type=std_logic lab=vss}
T {L 10: 11 k, 37 times the gate reactance at 4.8 GHz} 1580 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 340 0 0 {name=R4
W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 310 0 0 {name=l14 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 200 370 0 0 {name=l15 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 180 340 0 0 {name=l16 sig_type=std_logic lab=vss}
T {L 10: matched to R3} 140 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 340 0 0 {name=M1
W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 310 2 0 {name=l17 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 540 340 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 580 370 2 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 340 2 0 {name=l20 sig_type=std_logic lab=vss}
T {W 1 L 0.5: 20 uA reference diode} 500 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 340 0 0 {name=M2
W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 310 2 0 {name=l21 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 900 340 0 0 {name=l22 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 940 370 2 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 340 2 0 {name=l24 sig_type=std_logic lab=vss}
T {pd high: mirror gate to vss} 860 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 340 0 0 {name=M3
W=40 L=0.5 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 310 2 0 {name=l25 sig_type=std_logic lab=tailm}
C {devices/lab_pin.sym} 1260 340 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1300 370 2 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 340 2 0 {name=l28 sig_type=std_logic lab=vss}
T {W 40 L 0.5: 0.8 mA, 40 times M1} 1220 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 340 0 0 {name=M4
W=40 L=0.5 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 310 2 0 {name=l29 sig_type=std_logic lab=tails}
C {devices/lab_pin.sym} 1620 340 0 0 {name=l30 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1660 370 2 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 340 2 0 {name=l32 sig_type=std_logic lab=vss}
T {W 40 L 0.5: 0.8 mA, 40 times M1} 1580 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=R5
W=1 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 570 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 630 0 0 {name=l34 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 180 600 0 0 {name=l35 sig_type=std_logic lab=vss}
T {W 1 L 1: 0.7 k, 0.56 V swing at 0.8 mA} 140 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 560 600 0 0 {name=R6
W=1 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 570 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 630 0 0 {name=l37 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 540 600 0 0 {name=l38 sig_type=std_logic lab=vss}
T {W 1 L 1: 0.7 k, 0.56 V swing at 0.8 mA} 500 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 920 600 0 0 {name=R7
W=1 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 570 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 630 0 0 {name=l40 sig_type=std_logic lab=outqp}
C {devices/lab_pin.sym} 900 600 0 0 {name=l41 sig_type=std_logic lab=vss}
T {W 1 L 1: 0.7 k, matched} 860 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1280 600 0 0 {name=R8
W=1 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 570 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 630 0 0 {name=l43 sig_type=std_logic lab=outqn}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l44 sig_type=std_logic lab=vss}
T {W 1 L 1: 0.7 k, matched} 1220 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 600 0 0 {name=M5
W=12 L=0.15 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1660 570 2 0 {name=l45 sig_type=std_logic lab=mtrack}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l46 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} 1660 630 2 0 {name=l47 sig_type=std_logic lab=tailm}
C {devices/lab_pin.sym} 1660 600 2 0 {name=l48 sig_type=std_logic lab=vss}
T {W 12: steers 0.8 mA at 0.25 V of tank swing} 1580 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 860 0 0 {name=M6
W=12 L=0.15 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 830 2 0 {name=l49 sig_type=std_logic lab=mhold}
C {devices/lab_pin.sym} 180 860 0 0 {name=l50 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 220 890 2 0 {name=l51 sig_type=std_logic lab=tailm}
C {devices/lab_pin.sym} 220 860 2 0 {name=l52 sig_type=std_logic lab=vss}
T {W 12: steers 0.8 mA at 0.25 V of tank swing} 140 920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 860 0 0 {name=M7
W=12 L=0.15 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 830 2 0 {name=l53 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 540 860 0 0 {name=l54 sig_type=std_logic lab=outqn}
C {devices/lab_pin.sym} 580 890 2 0 {name=l55 sig_type=std_logic lab=mtrack}
C {devices/lab_pin.sym} 580 860 2 0 {name=l56 sig_type=std_logic lab=vss}
T {W 12: low Vgs keeps the clock pair saturated} 500 920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 860 0 0 {name=M8
W=12 L=0.15 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 830 2 0 {name=l57 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 900 860 0 0 {name=l58 sig_type=std_logic lab=outqp}
C {devices/lab_pin.sym} 940 890 2 0 {name=l59 sig_type=std_logic lab=mtrack}
C {devices/lab_pin.sym} 940 860 2 0 {name=l60 sig_type=std_logic lab=vss}
T {W 12: low Vgs keeps the clock pair saturated} 860 920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 860 0 0 {name=M9
W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 830 2 0 {name=l61 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1260 860 0 0 {name=l62 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1300 890 2 0 {name=l63 sig_type=std_logic lab=mhold}
C {devices/lab_pin.sym} 1300 860 2 0 {name=l64 sig_type=std_logic lab=vss}
T {W 10: loop gain above 1 at weak clock} 1220 920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 860 0 0 {name=M10
W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1660 830 2 0 {name=l65 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1620 860 0 0 {name=l66 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1660 890 2 0 {name=l67 sig_type=std_logic lab=mhold}
C {devices/lab_pin.sym} 1660 860 2 0 {name=l68 sig_type=std_logic lab=vss}
T {W 10: loop gain above 1 at weak clock} 1580 920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1120 0 0 {name=M11
W=12 L=0.15 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1090 2 0 {name=l69 sig_type=std_logic lab=strack}
C {devices/lab_pin.sym} 180 1120 0 0 {name=l70 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 220 1150 2 0 {name=l71 sig_type=std_logic lab=tails}
C {devices/lab_pin.sym} 220 1120 2 0 {name=l72 sig_type=std_logic lab=vss}
T {W 12: matched to the master pair} 140 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 1120 0 0 {name=M12
W=12 L=0.15 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 1090 2 0 {name=l73 sig_type=std_logic lab=shold}
C {devices/lab_pin.sym} 540 1120 0 0 {name=l74 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} 580 1150 2 0 {name=l75 sig_type=std_logic lab=tails}
C {devices/lab_pin.sym} 580 1120 2 0 {name=l76 sig_type=std_logic lab=vss}
T {W 12: matched to the master pair} 500 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 1120 0 0 {name=M13
W=12 L=0.15 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 1090 2 0 {name=l77 sig_type=std_logic lab=outqn}
C {devices/lab_pin.sym} 900 1120 0 0 {name=l78 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 940 1150 2 0 {name=l79 sig_type=std_logic lab=strack}
C {devices/lab_pin.sym} 940 1120 2 0 {name=l80 sig_type=std_logic lab=vss}
T {W 12: matched to the master pair} 860 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 1120 0 0 {name=M14
W=12 L=0.15 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 1090 2 0 {name=l81 sig_type=std_logic lab=outqp}
C {devices/lab_pin.sym} 1260 1120 0 0 {name=l82 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1300 1150 2 0 {name=l83 sig_type=std_logic lab=strack}
C {devices/lab_pin.sym} 1300 1120 2 0 {name=l84 sig_type=std_logic lab=vss}
T {W 12: matched to the master pair} 1220 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 1120 0 0 {name=M15
W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1660 1090 2 0 {name=l85 sig_type=std_logic lab=outqn}
C {devices/lab_pin.sym} 1620 1120 0 0 {name=l86 sig_type=std_logic lab=outqp}
C {devices/lab_pin.sym} 1660 1150 2 0 {name=l87 sig_type=std_logic lab=shold}
C {devices/lab_pin.sym} 1660 1120 2 0 {name=l88 sig_type=std_logic lab=vss}
T {W 10: matched to the master pair} 1580 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1380 0 0 {name=M16
W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1350 2 0 {name=l89 sig_type=std_logic lab=outqp}
C {devices/lab_pin.sym} 180 1380 0 0 {name=l90 sig_type=std_logic lab=outqn}
C {devices/lab_pin.sym} 220 1410 2 0 {name=l91 sig_type=std_logic lab=shold}
C {devices/lab_pin.sym} 220 1380 2 0 {name=l92 sig_type=std_logic lab=vss}
T {W 10: matched to the master pair} 140 1440 0 0 0.25 0.25 {}
C {devices/capa.sym} 560 1380 0 0 {name=C3
m=1 value=2f}
C {devices/lab_pin.sym} 560 1350 0 0 {name=l93 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} 560 1410 0 0 {name=l94 sig_type=std_logic lab=vss}
T {wire-load estimate 2f} 500 1440 0 0 0.25 0.25 {}
C {devices/capa.sym} 920 1380 0 0 {name=C4
m=1 value=2f}
C {devices/lab_pin.sym} 920 1350 0 0 {name=l95 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 920 1410 0 0 {name=l96 sig_type=std_logic lab=vss}
T {wire-load estimate 2f} 860 1440 0 0 0.25 0.25 {}
C {devices/capa.sym} 1280 1380 0 0 {name=C5
m=1 value=4f}
C {devices/lab_pin.sym} 1280 1350 0 0 {name=l97 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1280 1410 0 0 {name=l98 sig_type=std_logic lab=vss}
T {wire-load estimate 4f} 1220 1440 0 0 0.25 0.25 {}
C {devices/capa.sym} 1640 1380 0 0 {name=C6
m=1 value=4f}
C {devices/lab_pin.sym} 1640 1350 0 0 {name=l99 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1640 1410 0 0 {name=l100 sig_type=std_logic lab=vss}
T {wire-load estimate 4f} 1580 1440 0 0 0.25 0.25 {}
C {devices/capa.sym} 200 1640 0 0 {name=C7
m=1 value=4f}
C {devices/lab_pin.sym} 200 1610 0 0 {name=l101 sig_type=std_logic lab=outqp}
C {devices/lab_pin.sym} 200 1670 0 0 {name=l102 sig_type=std_logic lab=vss}
T {wire-load estimate 4f} 140 1700 0 0 0.25 0.25 {}
C {devices/capa.sym} 560 1640 0 0 {name=C8
m=1 value=4f}
C {devices/lab_pin.sym} 560 1610 0 0 {name=l103 sig_type=std_logic lab=outqn}
C {devices/lab_pin.sym} 560 1670 0 0 {name=l104 sig_type=std_logic lab=vss}
T {wire-load estimate 4f} 500 1700 0 0 0.25 0.25 {}
