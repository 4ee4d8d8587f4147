* tank balance case: sides of 151 and 150.5 fF, behind them 23 and 23.1 fF
.subckt cell vreg vss tankp tankn bankp bankn
X1 tankp sp sky130_fd_pr__cap_mim_m3_1 l=8.8 w=8.8
X2 tankn sn sky130_fd_pr__cap_mim_m3_1 l=8.8 w=8.8
XM1 sp gate sn vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 ad=7 as=7 pd=40 ps=40 nf=4
C1 tankp vss 100f
C2 tankp tankn 10f
C3 tankp bankp 50f
C4 bankp vreg 0.04p
C5 tankn vss 99f
C6 bankn vreg 40.5f $ **FLOATING
C7 tankn bankn 50f
C8 sp vss 22f
C9 sp tankp 1f
C10 sn vss 0.0221p
C11 sn tankn 1f
.ends cell
