gumsigma chop start: +32 mV, CHOP rises from 255.25 us while the loop runs

.include modulator.inc

.param vin=0.032 chop=1 tchop=255.25u

.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(vdd) v(clk) v(bs) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.sump) v(xdut.sumn)
tran 20n 605.5u 0 40n uic

let vdd = v(vdd)
let clk = v(clk)
let bs = v(bs)
let outp = v(xdut.x1p)
let outn = v(xdut.x1n)
let x2p = v(xdut.x2p)
let x2n = v(xdut.x2n)
let sump = v(xdut.sump)
let sumn = v(xdut.sumn)
linearize vdd clk bs outp outn x2p x2n sump sumn
wrdata loop_chop_start.dat vdd clk bs outp outn x2p x2n sump sumn
.endc

.end
