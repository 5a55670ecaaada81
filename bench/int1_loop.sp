gumsigma int1_loop: first integrator with its capacitors and int2 as load, modulator loop closed at DC by a servo

.include ../ip/core.spice
.include ../ip/int2.spice
.include ../ip/cint.spice

.param gain_b=12.5

* SUPPLY AND BIAS
* The core has its own VCMX source, so that its output CMFB can be driven alone.
vdd vdd 0 {vdd}
ibc vdd ibc 10u
ibi vdd ibi 10u
vcms vcms 0 {0.6*vdd} ac 0
vcmxc vcmxc 0 {0.5*vdd} ac 0
vcmx vcmx 0 {0.5*vdd}

* BRIDGE
vcm cm 0 {vcm}
rinp cm inp 2.5k
rinn cm inn 2.5k

* X1 SERVO
* X1/B sets the replica gates through a 1e-12 Hz pole, so that its own loop through the OTA
* stays below unity gain at the lowest frequency of the sweep.
eservo1 error1 0 outpc outnc {1/gain_b}
rservo1 error1 error1low 1g
cservo1 error1low 0 1k
efbp fbps cm error1low 0 0.5
efbn fbns cm error1low 0 -0.5
rfbp fbps fbp 30k
rfbn fbns fbn 30k

* X2 SERVO
* X2 steers the IDAC through BS and BSB about VDD/2, with the quantiser's polarity.
vhalf half 0 {0.5*vdd}
eservo2 error2 0 x2p x2n 1
rservo2 error2 error2low 1g
cservo2 error2low 0 1k
ebs bs half error2low 0 1
ebsb bsb half error2low 0 -1

* CORE, CINT AND LOAD
* The control lines hold state 1, the plain modulator.
xdut inp inn fbp fbn drainip drainin drainfp drainfn dp dn sump sumn outpc outnc vdd 0 0 vdd 0 vdd vdd 0 ibc vcms vcmxc vdd 0 core
xcint sump sumn x1p x1n 0 cint
xint2 x1p x1n x2p x2n bs bsb ibi vcmx vdd 0 int2
cw2p x2p 0 50f
cw2n x2n 0 50f

* DIFFERENTIAL PROBE AT THE OTA OUTPUT
* Middlebrook's double injection, with each N-side source turned round so that both sides
* carry the same AC value.
vinjp x1p outpc dc 0 ac 0.5
vinjn outnc x1n dc 0 ac 0.5
iinjp 0 outpc dc 0 ac 0
iinjn outnc 0 dc 0 ac 0

* COMMON-MODE PROBE AT THE PAIR DRAINS
* The four drains join node D through equal sources, so the summing-node CMFB loop is broken
* at high impedance by a common-mode double injection.
vsip dp drainip dc 0 ac 0
vsin dn drainin dc 0 ac 0
vsfp dn drainfp dc 0 ac 0
vsfn dp drainfn dc 0 ac 0
isip 0 drainip dc 0 ac 0
isin 0 drainin dc 0 ac 0
isfp 0 drainfp dc 0 ac 0
isfn 0 drainfn dc 0 ac 0

* COMMON-MODE INJECTION AT THE OTA OUTPUT
icmp 0 outpc dc 0 ac 0
icmn 0 outnc dc 0 ac 0

.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
op
let x1_mv = 1000*(v(outpc)-v(outnc))
let x2_mv = 1000*(v(x2p)-v(x2n))
let sum_cm_mv = 1000*((v(dp)+v(dn))/2-v(vcms))
let out_cm_mv = 1000*((v(outpc)+v(outnc))/2-v(vcmxc))
print x1_mv x2_mv sum_cm_mv out_cm_mv
echo "x1_mv = $&x1_mv" > op.txt
echo "x2_mv = $&x2_mv" >> op.txt

* DIFFERENTIAL LOOP
ac dec 10 0.1 1g
alter vinjp acmag=0
alter vinjn acmag=0
alter iinjp acmag=0.5
alter iinjn acmag=0.5
ac dec 10 0.1 1g
alter iinjp acmag=0
alter iinjn acmag=0

* SUMMING-NODE COMMON-MODE LOOP
alter vsip acmag=1
alter vsin acmag=1
alter vsfp acmag=1
alter vsfn acmag=1
ac dec 10 0.1 1g
alter vsip acmag=0
alter vsin acmag=0
alter vsfp acmag=0
alter vsfn acmag=0
alter isip acmag=0.25
alter isin acmag=0.25
alter isfp acmag=0.25
alter isfn acmag=0.25
ac dec 10 0.1 1g
alter isip acmag=0
alter isin acmag=0
alter isfp acmag=0
alter isfn acmag=0

* OUTPUT COMMON-MODE LOOP
* The loop passes through one node, the gate line of the folding sources, so its gain is
* the product of the two transfers across that node, each taken where the other is not driven:
* from the gate line to the output common mode with VCMX driven, and back with a current
* driven into the outputs.
alter vcmxc acmag=1
ac dec 10 0.1 1g
alter vcmxc acmag=0
alter icmp acmag=0.5
alter icmn acmag=0.5
ac dec 10 0.1 1g

* FIGURES
let gain = (ac1.v(outpc)-ac1.v(outnc))/(ac1.v(sump)-ac1.v(sumn))
wrdata int1_gain.dat gain

let tv = -(ac1.v(outpc)-ac1.v(outnc))/(ac1.v(x1p)-ac1.v(x1n))
let idiff = ac2.i(vinjp)+ac2.i(vinjn)
let ti = (1+idiff)/(-idiff)
let loop = (tv*ti-1)/(tv+ti+2)
wrdata int1_dm.dat loop

let tv = -(ac3.v(drainip)+ac3.v(drainin)+ac3.v(drainfp)+ac3.v(drainfn))/(2*(ac3.v(dp)+ac3.v(dn)))
let isum = ac4.i(vsip)+ac4.i(vsin)+ac4.i(vsfp)+ac4.i(vsfn)
let ti = (1+isum)/(-isum)
let loop = (tv*ti-1)/(tv+ti+2)
wrdata int1_cm_sum.dat loop

let forward = (ac5.v(outpc)+ac5.v(outnc))/(2*ac5.v(xdut.xota.ref))
let back = 2*ac6.v(xdut.xota.ref)/(ac6.v(outpc)+ac6.v(outnc))
let loop = -forward*back
wrdata int1_cm_out.dat loop
.endc

.end
