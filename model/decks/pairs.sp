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
* reconstruction filter's series resistance. The other pair rests at zero. The AC drive
* gives each pair's differential gate capacitance.
vcm cm 0 {vcm}
vin vin 0 dc 0 ac 1
vfb vfb 0 dc 0 ac 0
einp inps cm vin 0 0.5
einn inns cm vin 0 -0.5
efbp fbps cm vfb 0 0.5
efbn fbns cm vfb 0 -0.5
rinp inps inp 2.5k
rinn inns inn 2.5k
rfbp fbps fbp 30k
rfbn fbns fbn 30k

* CROSSED DRAINS
voip dp oip 0
voin dn oin 0
vofp dn ofp 0
vofn dp ofn 0

* SUMMING-NODE SERVO
* 1 A/V of differential current holds SUMP - SUMN at zero and leaves the common mode to the core's CMFB
gservo sump sumn sump sumn 1

* OTA OUTPUTS
voutp vcmx outp 0
voutn vcmx outn 0

* The core is the only instance, so that a mismatch sample draws as in gm_match. The control
* lines hold state 1, the plain modulator.
xdut inp inn fbp fbn oip oin ofp ofn dp dn sump sumn outp outn vdd 0 0 vdd 0 vdd vdd 0 ibc vcms vcmx vdd 0 core

.control
set wr_singlescale
set wr_vecnames
dc vin -0.06 0.06 0.001
let iin = i(voip)-i(voin)
wrdata pair_in.dat iin
dc vfb -0.06 0.06 0.001
let ifb = i(vofp)-i(vofn)
wrdata pair_fb.dat ifb

* GATE CAPACITANCE
* 1 V across one pair's gates at a time; the gate current is that of the splitting sources
ac lin 1 100k 100k
let vgate = v(inp)-v(inn)
let igate = (i(einn)-i(einp))/2
wrdata gate_in.dat vgate igate
alter vin acmag=0
alter vfb acmag=1
ac lin 1 100k 100k
let vgate = v(fbp)-v(fbn)
let igate = (i(efbn)-i(efbp))/2
wrdata gate_fb.dat vgate igate
.endc

.end
