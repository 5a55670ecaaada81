gumsigma characterisation: DAC and reconstruction filter with BS held high, loaded by the replica gates

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibc vdd ibc 10u
vcms vcms 0 {0.6*vdd}
vcmx vcmx 0 {0.5*vdd}

* REFERENCE
* ideal, 50 mV about vcm, with a differential AC drive of 1 V
vcm cm 0 {vcm}
vref ref 0 dc 0.05 ac 1
erefp refps cm ref 0 0.5
erefn refns cm ref 0 -0.5
vrefp refps refp 0
vrefn refns refn 0

* CORE AS THE LOAD
* biased as in the pair sweep; its replica gates are the filter's only load besides the wiring
rinp cm inp 2.5k
rinn cm inn 2.5k
gservo sump sumn sump sumn 1
voutp vcmx outp 0
voutn vcmx outn 0

xdac refp refn vdd 0 fbp fbn vdd 0 dac_filter
cwfp fbp 0 50f
cwfn fbn 0 50f
xdut inp inn fbp fbn dp dn dn dp dp dn sump sumn outp outn vdd 0 0 vdd 0 vdd vdd 0 ibc vcms vcmx vdd 0 core

.control
set wr_singlescale
set wr_vecnames
ac dec 10 100 1meg
let fb = v(fbp)-v(fbn)
let iref = (i(vrefp)-i(vrefn))/2
wrdata dac_filter.dat fb iref
.endc

.end
