gumsigma characterisation: quantiser delay and offset, three fixed decisions then a successive approximation

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

.param period=1u first=0.5u step=16m

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibq vdd ibq 10u

* CLOCK
* as in the loop, 2 ns edges through 200 ohm; rising edges cross mid-rail at first, first + period ...
vclock clocksource 0 pulse(0 {vdd} {first-1n} 2n 2n {period/2-2n} {period})
rclock clocksource clk 200
cwck clk 0 100f

* X2 INPUT
* Decisions 1 to 3 see +20, -20 and +20 mV, and decision 4 sees zero. After each later
* decision the input steps against its BS, each step half the one before, starting at
* 16 mV. Every change falls 0.6 to 0.7 periods after a rising edge and has settled
* through the source network by the next one.
vfixed fixed 0 pwl(0 20m {first+0.6*period} 20m {first+0.6*period+1n} -20m {first+1.6*period} -20m
+ {first+1.6*period+1n} 20m {first+2.6*period} 20m {first+2.6*period+1n} 0)
vwindow window 0 pulse(0 1 {first+3.6*period} 1n 1n 99n {period})
vhalving halving 0 exp(1 0 {first+3.6*period} {period/0.693147} 1 1)
bstep 0 search i = v(window)*v(halving)*{step/100n}*(2*v(bs)/v(vdd)-1)
csearch search 0 1
rsearch search 0 1e12
bdiff diff 0 v = v(fixed) - v(search)
esourcep sourcep 0 vol = '{vdd}/2 + v(diff)/2'
esourcen sourcen 0 vol = '{vdd}/2 - v(diff)/2'

* INT2-LIKE SOURCE
* C2 across X2 and its common-mode capacitors, through 1 kohm, as in the quantiser bench
rsourcep sourcep x2p 1k
rsourcen sourcen x2n 1k
cx2 x2p x2n 38p
cx2p x2p 0 4p
cx2n x2n 0 4p
cw2p x2p 0 50f
cw2n x2n 0 50f

* DAC SWITCHES AND WIRING ON BS AND BSB
vrefp refp 0 {vcm+0.025}
vrefn refn 0 {vcm-0.025}
xdac refp refn bs bsb fbp fbn vdd 0 dac_filter
cwbs bs 0 200f
cwbb bsb 0 200f

xquantiser x2p x2n clk bs bsb ibq vdd 0 quantiser

.options method=gear

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(bs) v(x2p) v(x2n)

* to 0.3 periods past the falling edge after decision 13
tran 20n 13.3u
let x2 = v(x2p)-v(x2n)
wrdata quantiser.dat clk bs x2
.endc

.end
