gumsigma chop_clock: the chop clock alone with the exchange and chopper C as load, CHOP raised off the clock grid, the clock stopped once held and once running

.include ../ip/chop_clock.spice
.include ../ip/exchange.spice
.include ../ip/chopper.spice

* TIMING
* CLK runs four cycles after the ramp and stops low for the held test, then runs again. CHOP
* rises 0.37 of a cycle after a rising edge, and CLK stops high for the running test 32 cycles
* into state 2. CHOP falls three cycles after the third state turn, one whole chop period after
* the first, and the run ends four cycles later. Each clock cycle costs about 1.8 CPU-seconds,
* so the bench holds one chop period and no second rise of CHOP.
.param tramp=5u half=125 stopped=150u
.param heldclock={tramp + 4u + stopped}
.param rise1={heldclock + 3.37u}
.param runcycles={half + 37}
.param runclock={heldclock + runcycles*1u + stopped}
.param fall1={heldclock + (3.5 + 3*half + 3.3)*1u + stopped}
.csparam tstop={fall1 + 4.2u}
.csparam heldbegin={tramp + 4u}
.csparam heldend={heldclock - 10n}
.csparam runningbegin={heldclock + (runcycles - 0.5)*1u}
.csparam runningend={runclock - 0.51u}

* SUPPLY
vdd vdd 0 pwl(0 0 {tramp} {vdd})

* CLOCK
* Three pulse trains in series with 2 ns edges through 200 ohm. The step source holds CLK high
* through the running stop, rising as the last pulse of the second train falls.
vclkheld clks clka pulse(0 {vdd} {tramp} 2n 2n 498n 1u 4)
vclkrun clka clkb pulse(0 {vdd} {heldclock} 2n 2n 498n 1u {runcycles})
vclkstop clkb clkc pwl(0 0 {runclock - stopped - 0.5u} 0 {runclock - stopped - 0.5u + 2n} {vdd} {runclock - 0.5u} {vdd} {runclock - 0.5u + 2n} 0)
vclkend clkc 0 pulse(0 {vdd} {runclock} 2n 2n 498n 1u 1000)
rclk clks clk 200

* A zero-amplitude source keeps a breakpoint inside every clock edge, as in the loop deck,
* because a step across the start of an edge stopped this deck too. Its corners fall 0.4 and
* 0.5 ns into each rising edge and 0.5 and 1 ns into each falling edge, none in the quiet time
* between edges, where each breakpoint would cost a restart of the step.
vmarkheld markheld 0 pulse(0 0 {tramp + 0.5n} 500n 499.4n 0.5n 1u 4)
vmarkrun markrun 0 pulse(0 0 {heldclock + 0.5n} 500n 499.4n 0.5n 1u {runcycles})
vmarkstop markstop 0 pwl(0 0 {runclock - 0.5u + 0.5n} 0 {runclock - 0.5u + 1n} 0)
vmarkend markend 0 pulse(0 0 {runclock + 0.5n} 500n 499.4n 0.5n 1u 1000)

* A zero-amplitude pulse every 10 ns through the ramp keeps the step short there, where the
* forcing from CHOP comes out of subthreshold and loads every stage at once. Without it, an
* earlier build of the chop clock stopped in all six runs at typical with a 1 us or a 20 us ramp,
* at 0.38 V and 0.62 V.
vrampmark rampmark 0 pulse(0 0 0 1n 1n 3n 10n {tramp/10n})

* CHOP
vchop chops 0 pwl(0 0 {rise1} 0 {rise1 + 5n} {vdd} {fall1} {vdd} {fall1 + 5n} 0)
rchop chops chop 1k

xdut clk chop ps psb px pxb sh shb ph phb vdd 0 chop_clock

* LOAD
* The exchange and chopper C with 1.4 pF on each pair gate and 100 fF of wire on each line. The
* bridge, filter and node D sides sit at the common mode through 2.5 kohm, and the common mode
* ramps with the supply, because at a fixed vcm the switches' PMOS wells were forward biased
* early in the ramp.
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

.options method=trap reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(vdd) v(clk) v(chop) v(ps) v(psb) v(px) v(pxb) v(sh) v(shb) v(ph) v(phb)
* every node of the chop clock that carries a logic level or a delay, and no series-stack node
set held = ( clockb chopb syncmaster hold enable xsync.masterb countclockb countclock )
set held = ( $held bit0 bitb0 bit1 bitb1 bit2 bitb2 bit3 bitb3 bit4 bitb4 bit5 bitb5 bit6 bitb6 )
set held = ( $held xstage0.master xstage0.masterb xstage0.slave xstage1.master xstage1.masterb xstage1.slave )
set held = ( $held xstage2.master xstage2.masterb xstage2.slave xstage3.master xstage3.masterb xstage3.slave )
set held = ( $held xstage4.master xstage4.masterb xstage4.slave xstage5.master xstage5.masterb xstage5.slave )
set held = ( $held xstage6.master xstage6.masterb xstage6.slave )
set held = ( $held terminalb terminal load next state stateb xturn.statemaster xturn.xstate.masterb xturn.stateslave )
set held = ( $held xturn.delayed1 xturn.middle xturn.delayed2 xturn.settled xturn.settledb xturn.equal )
set held = ( $held xturn.pathsnext xturn.pathxnext xturn.sharenext )
set held = ( $held xturn.xdriveps.inverted xturn.xdriveps.passed xturn.xdrivepx.inverted xturn.xdrivepx.passed )
set held = ( $held xturn.xdrivesh.inverted xturn.xdrivesh.passed xturn.xdriveph.inverted xturn.xdriveph.passed )
foreach node $held
  save v(xdut.$node)
end
tran 0.2u $&tstop uic

let vdd = v(vdd)
let supply = -i(vdd)
let clk = v(clk)
let chop = v(chop)
let ps = v(ps)
let psb = v(psb)
let px = v(px)
let pxb = v(pxb)
let sh = v(sh)
let shb = v(shb)
let ph = v(ph)
let phb = v(phb)
wrdata chop_clock.dat vdd supply clk chop ps psb px pxb sh shb ph phb

* HOLD
* every saved node through both clock stops, in a file of its own for each
let heldfirst = mean(time lt $&heldbegin)*length(time)
let heldlast = mean(time lt $&heldend)*length(time)
let runningfirst = mean(time lt $&runningbegin)*length(time)
let runninglast = mean(time lt $&runningend)*length(time)
let heldtime = time[heldfirst,heldlast]
let runningtime = time[runningfirst,runninglast]
foreach node vdd clk ps psb px pxb sh shb ph phb
  let held$node = v($node)[heldfirst,heldlast]
  let running$node = v($node)[runningfirst,runninglast]
end
foreach node $held
  let held$node = v(xdut.$node)[heldfirst,heldlast]
  let running$node = v(xdut.$node)[runningfirst,runninglast]
end
set columns = ( vdd clk ps psb px pxb sh shb ph phb $held )
setplot new
let time = tran1.heldtime
setscale time
foreach node $columns
  let $node = tran1.held$node
end
wrdata chop_clock_held.dat $columns
setplot tran1
setplot new
let time = tran1.runningtime
setscale time
foreach node $columns
  let $node = tran1.running$node
end
wrdata chop_clock_running.dat $columns
.endc

.end
