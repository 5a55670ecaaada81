gumsigma chopped offset: 0 V input, CHOP high, 2600 cycles for the sinc3 decimator

.include modulator.inc

.param vin=0 chop=1

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(bs) v(xdut.x1p) v(xdut.x1n)
tran 20n 2605.5u 0 40n uic

let vdd = v(vdd)
let clk = v(clk)
let bs = v(bs)
let outp = v(xdut.x1p)
let outn = v(xdut.x1n)
linearize vdd clk bs outp outn
wrdata chop_offset.dat vdd clk bs outp outn
.endc

.end
