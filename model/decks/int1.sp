gumsigma characterisation: first integrator at the servoed point, with Cint and int2 as load

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

.param gain_b=12.5

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibc vdd ibc 10u
ibi vdd ibi 10u
vcms vcms 0 {0.6*vdd}
vcmx vcmx 0 {0.5*vdd}

* BRIDGE
vcm cm 0 {vcm}
rinp cm inp 2.5k
rinn cm inn 2.5k

* X1 SERVO
* X1/B sets the replica gates through a 1e-12 Hz pole, as in int1_loop
eservo1 error1 0 x1p x1n {1/gain_b}
rservo1 error1 error1low 1g
cservo1 error1low 0 1k
efbp fbps cm error1low 0 0.5
efbn fbns cm error1low 0 -0.5
rfbp fbps fbp 30k
rfbn fbns fbn 30k

* X2 SERVO
* X2 steers the IDAC through BS and BSB about VDD/2, with the quantiser's polarity
vhalf half 0 {0.5*vdd}
eservo2 error2 0 x2p x2n 1
rservo2 error2 error2low 1g
cservo2 error2low 0 1k
ebs bs half error2low 0 1
ebsb bsb half error2low 0 -1

* CORE, CINT AND LOAD
xdut inp inn fbp fbn dp dn dn dp dp dn sump sumn x1p x1n vdd 0 0 vdd 0 vdd vdd 0 ibc vcms vcmx vdd 0 core
xcint sump sumn x1p x1n 0 cint
xint2 x1p x1n x2p x2n bs bsb ibi vcmx vdd 0 int2
cw2p x2p 0 50f
cw2n x2n 0 50f

* DIFFERENTIAL CURRENT AT NODE D
* 0.5 A drawn from DP and 0.5 A fed into DN, so the difference is 1 A as for i_in
idp dp 0 dc 0 ac 0.5
idn 0 dn dc 0 ac 0.5

.control
set wr_singlescale
set wr_vecnames
op
let x1_mv = 1000*(v(x1p)-v(x1n))
let x2_mv = 1000*(v(x2p)-v(x2n))
echo "x1_mv = $&x1_mv" > int1_op.txt
echo "x2_mv = $&x2_mv" >> int1_op.txt

* 0.1 Hz for the OTA gain and the leak, 1 kHz for Cint
ac dec 1 0.1 1k
let x1 = v(x1p)-v(x1n)
let sum = v(sump)-v(sumn)
wrdata int1.dat x1 sum
.endc

.end
