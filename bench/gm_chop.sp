gumsigma gm_chop: input and replica transconductors in both exchange states, each held, over a +-40 mV DC sweep

.include ../ip/core.spice

.param state1=1

* CONTROL LINES
* Each state held for its sweeps, each line from 1 kohm. State 1 closes PS and keeps chopper C
* straight, state 2 closes PX and crosses C. The share stays open.
vps pss 0 {state1*vdd}
vpsb psbs 0 {(1-state1)*vdd}
vpx pxs 0 {(1-state1)*vdd}
vpxb pxbs 0 {state1*vdd}
vsh shs 0 0
vshb shbs 0 {vdd}
vph phs 0 {state1*vdd}
vphb phbs 0 {(1-state1)*vdd}
rps pss ps 1k
rpsb psbs psb 1k
rpx pxs px 1k
rpxb pxbs pxb 1k
rsh shs sh 1k
rshb shbs shb 1k
rph phs ph 1k
rphb phbs phb 1k

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibc vdd ibc 10u
vcms vcms 0 {0.6*vdd}
vcmx vcmx 0 {0.5*vdd}

* DIFFERENTIAL INPUTS
* The bridge and the filter each have their own swept source, split about vcm through the
* bridge arm and the reconstruction filter's series resistance. The other rests at zero.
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
* The drains reach node D as at the top level, pair S straight and pair X crossed.
xdut inp inn fbp fbn dp dn dn dp dp dn sump sumn outp outn ps psb px pxb sh shb ph phb ibc vcms vcmx vdd 0 core

.control
set wr_singlescale
set wr_vecnames

* STATE 1, CHOPPER C STRAIGHT
dc vin -0.04 0.04 0.001
let isum = i(vsump)-i(vsumn)
dc vfb -0.04 0.04 0.001
let isum = i(vsump)-i(vsumn)
let iin = dc1.isum
let ifb = dc2.isum
wrdata gm_chop_straight.dat iin ifb

* STATE 2, CHOPPER C CROSSED
alterparam state1=0
reset
dc vin -0.04 0.04 0.001
let isum = i(vsump)-i(vsumn)
dc vfb -0.04 0.04 0.001
let isum = i(vsump)-i(vsumn)
let iin = dc3.isum
let ifb = dc4.isum
wrdata gm_chop_crossed.dat iin ifb

* TRANSCONDUCTANCES AT THE SUMMING NODES
let gm_in_state1_us = 1e6*(dc1.isum[80]-dc1.isum[0])/0.08
let gm_fb_state1_us = 1e6*(dc2.isum[80]-dc2.isum[0])/0.08
let gm_in_state2_us = 1e6*(dc3.isum[80]-dc3.isum[0])/0.08
let gm_fb_state2_us = 1e6*(dc4.isum[80]-dc4.isum[0])/0.08
print gm_in_state1_us gm_fb_state1_us gm_in_state2_us gm_fb_state2_us
.endc

.end
