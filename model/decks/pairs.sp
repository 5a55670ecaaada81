gumsigma characterisation: input and replica transconductors apart over +-60 mV, biased as in gm_match

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibc vdd ibc 10u
vcms vcms 0 {0.6*vdd}
vcmx vcmx 0 {0.5*vdd}

* DIFFERENTIAL INPUTS
* Each pair has its own swept source, split about vcm through the bridge arm and the
* reconstruction filter's series resistance. The other pair rests at zero.
vcm cm 0 {vcm}
vin vin 0 0
vfb vfb 0 0
einp inps cm vin 0 0.5
einn inns cm vin 0 -0.5
efbp fbps cm vfb 0 0.5
efbn fbns cm vfb 0 -0.5
rinp inps inp 2.5k
rinn inns inn 2.5k
rfbp fbps fbp 30k
rfbn fbns fbn 30k

* CROSSED DRAINS
voip sump oip 0
voin sumn oin 0
vofp sumn ofp 0
vofn sump ofn 0

* SUMMING-NODE SERVO
* 1 A/V of differential current holds SUMP - SUMN at zero and leaves the common mode to the core's CMFB
gservo sump sumn sump sumn 1

* OTA OUTPUTS
voutp vcmx outp 0
voutn vcmx outn 0

* The core is the only instance, so that a mismatch sample draws as in gm_match.
xdut inp inn fbp fbn oip oin ofp ofn sump sumn outp outn ibc vcms vcmx vdd 0 core

.control
set wr_singlescale
set wr_vecnames
dc vin -0.06 0.06 0.001
let iin = i(voip)-i(voin)
wrdata pair_in.dat iin
dc vfb -0.06 0.06 0.001
let ifb = i(vofp)-i(vofn)
wrdata pair_fb.dat ifb
.endc

.end
