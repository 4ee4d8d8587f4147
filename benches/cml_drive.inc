* ----------------------------------------------------------------------
* cml_drive.inc  the /2 output's drive into the converter
* ----------------------------------------------------------------------

* Swing and edges are those of out2p and out2n at the highest tank
* frequency of a design run of the divide bench (code 0 at 1.2 V, drawn
* core, the other blocks' schematics): 0.909 V differential peak-to-peak
* at ff_hot, the smaller of its two extremes (1.27 V at ss_cold), and
* 123 ps from 10 to 90 % there (132 ps at ss_cold). Each side hangs from
* vdd, as the divider's loads do, with its common mode 0.24 V below vdd
* at ff_hot. The highest /2 frequency of the last full run is 2,633 MHz
* (ff_hot), and 2.7 GHz lies above every corner's.
.param f_half     = 2.7e9
.param half_cycle = {0.5/f_half}
.param cml_swing  = 0.455
.param cml_edge   = 150p

* shared 1.8 V rail and its impedance
vsupply   supply 0 dc {vdd}
rrail     supply vdd 0.5
vground   vss 0 0

* power-down pin low through its driver
vpd       pd_drive 0 0
rpd       pd_drive pd 1k

* each side's swing below vdd, behind the divider's own 0.69 k load
* resistor, with the pin's next stage of 20 fF
vcmlp     vdd openp pulse(0 {cml_swing} {half_cycle} {cml_edge} {cml_edge}
+                         {half_cycle - cml_edge} {2*half_cycle})
vcmln     vdd openn pulse({cml_swing} 0 {half_cycle} {cml_edge} {cml_edge}
+                         {half_cycle - cml_edge} {2*half_cycle})
xloadp    openp cmlp vss sky130_fd_pr__res_high_po w=1.41 l=1.7
xloadn    openn cmln vss sky130_fd_pr__res_high_po w=1.41 l=1.7
cpinp     cmlp 0 20f
cpinn     cmln 0 20f

* the converter into the TSPC divider, out4 loaded as in the IP's bench
xconv     vdd vss pd cmlp cmln clock rostank_cml2cmos
xtspc     vdd vss pd clock out4 rostank_tspc_div2
cout4     out4 0 50f
