* coil_instance.spice  leads that hold another subcircuit

.subckt rostank_inductor tankp tankn
L1 tankp tankn 1.78n
.ends rostank_inductor

.subckt rostank_coil_leads tankp tankn vss
xpad tankp vss pad_model
.ends rostank_coil_leads
