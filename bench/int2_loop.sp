int2 common-mode loop gain with the differential path held by a DC servo
.include ../ip/int2.spice
.options method=gear reltol=1e-4

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibi 10u
Vcmx vcmx 0 {vdd/2}
Vbs bs 0 {vdd}
Vbsb bsb 0 0

* DC SERVO
* X2 is returned to X1 through a 0.016 Hz pole with a gain of 1000, so the operating point
* is balanced while the servo is out of the way at every frequency of the common-mode loop.
* The servo output is limited to 1.2 V differential to keep the operating point search
* away from solutions with X1 far outside the rails.
Eerror error 0 x2p x2n 1
Rservo error errorlow 10meg
Cservo errorlow 0 1
Bx1p x1p 0 v = v(vcmx) - 0.6*tanh(1000*v(errorlow)/1.2)
Bx1n x1n 0 v = v(vcmx) + 0.6*tanh(1000*v(errorlow)/1.2)

* QUANTISER INPUT AND WIRING
Cloadp x2p 0 0.1p
Cloadn x2n 0 0.1p

* INT2 WITH THE LOOP PROBE AT THE LOAD GATES
Xint2 x1p x1n x2p x2n bs bsb ibi vcmx cmout cmin vdd 0 int2_open
Vprobe cmin cmout dc 0 ac 1
Iprobe 0 cmout dc 0 ac 0

.control
op
let x2_mv = 1000*(v(x2p)-v(x2n))
let x1_mv = 1000*(v(x1p)-v(x1n))
let x2cm_mv = 1000*((v(x2p)+v(x2n))/2-v(vcmx))
let supply_ua = -1e6*i(vdd)
print x2_mv x1_mv x2cm_mv supply_ua
echo "x2_mv = $&x2_mv" > op.txt

* TIAN'S DOUBLE INJECTION
ac dec 20 1 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 1g
let tv = -ac1.v(cmout)/ac1.v(cmin)
let ti = (1+ac2.i(vprobe))/(-ac2.i(vprobe))
let loop = (tv*ti-1)/(tv+ti+2)
set wr_singlescale
set wr_vecnames
wrdata int2_cm.dat loop
.endc
.end
