gumsigma characterisation: second integrator with its CMFB, X2 held, BS held each way

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibi vdd ibi 10u
vcmx vcmx 0 {0.5*vdd}

* BS AND BSB
* held high while sel is 1, low while it is 0
vsel sel 0 1
bbs bs 0 v = v(vdd)*v(sel)
bbsb bsb 0 v = v(vdd)*(1-v(sel))

* X1 INPUT
vx1 x1 0 0
ex1p x1p vcmx x1 0 0.5
ex1n x1n vcmx x1 0 -0.5

* X2 HELD
* The holding sources read each side's current and carry the AC drive for the admittance.
vx2 x2 0 dc 0 ac 1
ex2p x2ps vcmx x2 0 0.5
ex2n x2ns vcmx x2 0 -0.5
vx2p x2ps x2p 0
vx2n x2ns x2n 0
cw2p x2p 0 50f
cw2n x2n 0 50f

xint2 x1p x1n x2p x2n bs bsb ibi vcmx vdd 0 int2

.control
set wr_singlescale
set wr_vecnames

* OUTPUT CURRENT
* into X2 from int2, half the difference of the two sides, over the full-scale X1 swing
dc vx1 -0.5 0.5 0.05
let i2 = -(i(vx2p)-i(vx2n))/2
wrdata int2_x1_high.dat i2
dc vx2 -0.3 0.3 0.05
let i2 = -(i(vx2p)-i(vx2n))/2
wrdata int2_x2.dat i2
ac dec 1 1k 100k
let y2 = -(i(vx2p)-i(vx2n))/2
wrdata int2_ac.dat y2
alter vsel dc=0
dc vx1 -0.5 0.5 0.05
let i2 = -(i(vx2p)-i(vx2n))/2
wrdata int2_x1_low.dat i2
.endc

.end
