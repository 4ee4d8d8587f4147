* coil_three_ports.spice  lead inductors that join three ports

.subckt rostank_inductor coilp coiln
L1 coilp coiln 1.78n
.ends rostank_inductor

.subckt rostank_coil_leads coilp coiln tankp tankn vss
lleadp coilp tankp 50p
lleadn coiln tankn 50p
lshort tankp tankn 1n
.ends rostank_coil_leads
