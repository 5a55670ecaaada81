gumsigma characterisation: delay and share gap of the chop clock's turn, both ways, with the exchange and chopper C as load

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include ../../ip/exchange.spice
.include ../../ip/chopper.spice

* TIMING
* The turn cell alone, without the divider, whose 125 cycles a state cost about 10 CPU-minutes
* a run. NEXT rises 0.7 of a cycle ahead of the falling clock edge that takes it, and falls a
* cycle later, so the lines go to state 2 and back as the divider turns them.
.param tramp=1u tclock=2u trelease=2.2u
.param tnext={tclock + 1.8u}
.csparam tstop={tclock + 3.9u}

* SUPPLY
vdd vdd 0 pwl(0 0 {tramp} {vdd})

* CLOCK
* 2 ns edges through 200 ohm, as in the loop
vclk clks 0 pulse(0 {vdd} {tclock} 2n 2n 498n 1u)
rclk clks clk 200
cwck clk 0 100f
xclockb clk clockb vdd 0 chop_clock_inverter

* A zero-amplitude source keeps a breakpoint inside every clock edge, as in the chop clock
* bench, and one every 10 ns through the ramp, where the logic leaves its subthreshold region.
vmark mark 0 pulse(0 0 {tclock + 0.5n} 500n 499.4n 0.5n 1u)
vrampmark rampmark 0 pulse(0 0 0 1n 1n 3n 10n {tramp/10n})

* HOLD AND NEXT
* HOLD clears the state flop through the ramp, as CHOP low does in the chop clock.
vhold hold 0 pwl(0 0 {tramp} {vdd} {trelease} {vdd} {trelease + 5n} 0)
vnext next 0 pwl(0 0 {tnext} 0 {tnext + 5n} {vdd} {tnext + 1u} {vdd} {tnext + 1u + 5n} 0)

xdut clk clockb next hold state stateb ps psb px pxb sh shb ph phb vdd 0 chop_clock_turn

* LOAD
* The exchange and chopper C with 1.4 pF on each pair gate and 100 fF on each line, as in the
* chop clock bench. The common mode ramps with the supply, because at a fixed vcm the
* switches' PMOS wells were forward biased early in the ramp.
vcm cm 0 pwl(0 0 {tramp} {vcm})
xexchange inp inn fbp fbn sgp sgn xgp xgn ps psb px pxb sh shb vdd 0 exchange
xchopc dp dn sump sumn ph phb vdd 0 chopper
rinp inp cm 2.5k
rinn inn cm 2.5k
rfbp fbp cm 2.5k
rfbn fbn cm 2.5k
rdp dp cm 2.5k
rdn dn cm 2.5k
rsump sump cm 2.5k
rsumn sumn cm 2.5k
csgp sgp 0 1.4p
csgn sgn 0 1.4p
cxgp xgp 0 1.4p
cxgn xgn 0 1.4p
cwps ps 0 100f
cwpsb psb 0 100f
cwpx px 0 100f
cwpxb pxb 0 100f
cwsh sh 0 100f
cwshb shb 0 100f
cwph ph 0 100f
cwphb phb 0 100f

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(next) v(ps) v(px) v(sh) v(ph)
tran 0.1u $&tstop uic
let vdd = v(vdd)
let clk = v(clk)
let next = v(next)
let ps = v(ps)
let px = v(px)
let sh = v(sh)
let ph = v(ph)
wrdata chop_turn.dat vdd clk next ps px sh ph
.endc

.end
