characterisation test: a divider with a missing subcircuit

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

vdd vdd 0 {vdd}
xdivider vdd middle 0 nosuchcell

.control
set wr_singlescale
set wr_vecnames
dc vdd 0 3 1
wrdata divider.dat v(middle)
.endc

.end
