characterisation test: a divider into a load from a relative include

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include characterise_load.spice

vdd vdd 0 {vdd}
xdivider vdd middle 0 divider
xload middle 0 load

.control
set wr_singlescale
set wr_vecnames
dc vdd 0 2 1
wrdata load.dat v(middle)
.endc

.end
