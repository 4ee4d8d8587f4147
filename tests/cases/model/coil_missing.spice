* coil_missing.spice  no rostank_inductor

.subckt rostank_coil_leads tankp tankn vss
clead_p tankp vss 13.4f
clead_n tankn vss 13.4f
.ends rostank_coil_leads
