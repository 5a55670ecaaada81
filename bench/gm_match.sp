gumsigma gm_match: input and replica transconductors over a +-40 mV DC sweep, biased as in the loop

.include ../ip/core.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibc vdd ibc 10u
vcms vcms 0 {0.6*vdd}
vcmx vcmx 0 {0.5*vdd}

* DIFFERENTIAL INPUT
* The swept source is the differential input itself, split about vcm onto both pairs
* through the bridge arm and the reconstruction filter's series resistance.
vcm cm 0 {vcm}
vin v 0 0
einp inps cm v 0 0.5
einn inns cm v 0 -0.5
efbp fbps cm v 0 0.5
efbn fbns cm v 0 -0.5
rinp inps inp 2.5k
rinn inns inn 2.5k
rfbp fbps fbp 30k
rfbn fbns fbn 30k

* CROSSED DRAINS
* Each drain reaches node D as at the top level, through a source that reads its current.
voip dp oip 0
voin dn oin 0
vofp dn ofp 0
vofn dp ofn 0

* SUMMING-NODE SERVO
* A differential current of 1 A/V holds SUMP - SUMN at zero in place of the OTA and Cint.
* It carries no common-mode current, so the summing-node sources and the core's own CMFB
* set the tails as they do in the loop.
gservo sump sumn sump sumn 1

* OTA OUTPUTS
voutp vcmx outp 0
voutn vcmx outn 0

* CORE
* The control lines hold state 1, the plain modulator.
xdut inp inn fbp fbn oip oin ofp ofn dp dn sump sumn outp outn vdd 0 0 vdd 0 vdd vdd 0 ibc vcms vcmx vdd 0 core

.control
set wr_singlescale
set wr_vecnames
dc vin -0.04 0.04 0.001

* DIFFERENTIAL DRAIN CURRENTS
let iin = i(voip)-i(voin)
let ifb = i(vofp)-i(vofn)
wrdata gm_match.dat iin ifb

let gm_in_us = 1e6*(iin[80]-iin[0])/0.08
let gm_fb_us = 1e6*(ifb[80]-ifb[0])/0.08
print gm_in_us gm_fb_us

* BIAS AT ZERO INPUT
let tail_in_ua = 1e6*(i(voip)[40]+i(voin)[40])
let tail_fb_ua = 1e6*(i(vofp)[40]+i(vofn)[40])
let sum_cm_mv = 1000*((v(dp)[40]+v(dn)[40])/2-v(vcms)[40])
print tail_in_ua tail_fb_ua sum_cm_mv
.endc

.end
