* device stress case: a two-level instance on the bench's nets
vsupply  vdd 0 1.8
vground  vss 0 0
xdut vdd vss in out block
rload out 0 1k
.include cells.spice
.end
