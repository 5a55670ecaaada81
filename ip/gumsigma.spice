* gumsigma: second-order Gm-C continuous-time sigma-delta modulator, top level

.include core.spice
.include cint.spice
.include int2.spice
.include quantiser.spice
.include dac_filter.spice
.include bias.spice

.subckt gumsigma INP INN REFP REFN IBIAS CLK BS VDD VSS

* BLOCKS
xbias IBIAS ibc ibi ibq vcms vcmx VDD VSS bias
* The pair drains cross onto node D, ahead of chopper C. The control lines hold state 1
* (PS and PH on VDD, PX and SH on VSS) until the chop clock joins this level.
xcore INP INN fbp fbn dp dn dn dp dp dn sump sumn x1p x1n VDD VSS VSS VDD VSS VDD VDD VSS ibc vcms vcmx VDD VSS core
xint2 x1p x1n x2p x2n BS bsb ibi vcmx VDD VSS int2
xquant x2p x2n CLK BS bsb ibq VDD VSS quantiser
xdac REFP REFN BS bsb fbp fbn VDD VSS dac_filter
xcint sump sumn x1p x1n VSS cint

* ESTIMATED WIRE LOADS
* BS and BSB reach int2 and all four DAC legs
cw2p x2p VSS 50f
cw2n x2n VSS 50f
cwfp fbp VSS 50f
cwfn fbn VSS 50f
cwbs BS VSS 200f
cwbb bsb VSS 200f
cwck CLK VSS 100f

.ends gumsigma
