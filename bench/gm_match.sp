gumsigma gm_match: input and replica transconductors over a +-40 mV DC sweep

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

* HELD NODES
* Each drain is held at the summing-node common mode by its own source, which reads its current.
voip vcms oip 0
voin vcms oin 0
vofp vcms ofp 0
vofn vcms ofn 0
vsump vcms sump 0
vsumn vcms sumn 0
voutp vcmx outp 0
voutn vcmx outn 0

xdut inp inn fbp fbn oip oin ofp ofn sump sumn outp outn ibc vcms vcmx vdd 0 core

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
.endc

.end
