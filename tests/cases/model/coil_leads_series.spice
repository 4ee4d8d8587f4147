* coil_leads_series.spice  coil with series lead and trunk inductance
* 1.78 nH of coil and 2 x 45 pH of leads and trunk, 1.87 nH in all

.subckt rostank_inductor coilp coiln
L1 coilp lossp 0.89nH
R1 lossp lossn 5.033 $ series loss
L2 lossn coiln
+ 890p
.ends rostank_inductor

.SUBCKT rostank_coil_leads coilp coiln tankp tankn vss
lleadp  coilp  trunkp 2e-11
rleadp  trunkp trunkp2 0.05
ltrunkp trunkp2 tankp 25p ; trunk to the bank's middle
lleadn  coiln  trunkn 20p
ltrunkn trunkn tankn  l=25p
clead_p tankp vss 13.4f
clead_n tankn vss 13.4f
.ENDS
