gumsigma gm_chop: input and replica transconductors through their choppers, straight and crossed, over a +-40 mV DC sweep

.include ../ip/core.spice

.param straight=1

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibc vdd ibc 10u
vcms vcms 0 {0.6*vdd}
vcmx vcmx 0 {0.5*vdd}

* CHOP PHASE
* held for each sweep, PH high for straight and low for crossed, each from 1 kohm
vph phs 0 {straight*vdd}
vphb phbs 0 {(1-straight)*vdd}
rph phs ph 1k
rphb phbs phb 1k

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

* SUMMING-NODE SERVO
* A differential current of 1 A/V holds SUMP - SUMN at zero in place of the OTA and Cint.
* The current that chopper C delivers to each summing node is read on its way there.
vsump sump servop 0
vsumn sumn servon 0
gservo servop servon servop servon 1

* OTA OUTPUTS
voutp vcmx outp 0
voutn vcmx outn 0

* CORE
* The drains are crossed onto node D as at the top level.
xdut inp inn fbp fbn dp dn dn dp dp dn sump sumn outp outn ph phb ibc vcms vcmx vdd 0 core

.control
set wr_singlescale
set wr_vecnames

* STRAIGHT
dc vin -0.04 0.04 0.001
let isum = i(vsump)-i(vsumn)
dc vfb -0.04 0.04 0.001
let isum = i(vsump)-i(vsumn)
let iin = dc1.isum
let ifb = dc2.isum
wrdata gm_chop_straight.dat iin ifb

* CROSSED
alterparam straight=0
reset
dc vin -0.04 0.04 0.001
let isum = i(vsump)-i(vsumn)
dc vfb -0.04 0.04 0.001
let isum = i(vsump)-i(vsumn)
let iin = dc3.isum
let ifb = dc4.isum
wrdata gm_chop_crossed.dat iin ifb

* TRANSCONDUCTANCES AT THE SUMMING NODES
let gm_in_straight_us = 1e6*(dc1.isum[80]-dc1.isum[0])/0.08
let gm_fb_straight_us = 1e6*(dc2.isum[80]-dc2.isum[0])/0.08
let gm_in_crossed_us = 1e6*(dc3.isum[80]-dc3.isum[0])/0.08
let gm_fb_crossed_us = 1e6*(dc4.isum[80]-dc4.isum[0])/0.08
print gm_in_straight_us gm_fb_straight_us gm_in_crossed_us gm_fb_crossed_us
.endc

.end
