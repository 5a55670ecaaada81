characterisation test: a divider that writes nothing

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

vdd vdd 0 {vdd}
xdivider vdd middle 0 divider

.control
set wr_singlescale
set wr_vecnames
dc vdd 0 3 1
print v(middle)
.endc

.end
