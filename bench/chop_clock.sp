gumsigma chop_clock: the chop clock alone, CHOP raised twice off the clock grid, three choppers as load

.include ../ip/chop_clock.spice
.include ../ip/chopper.spice

* N = 50 needs one toggle fewer in the cell and divide=50 here
.param tramp=5u divide=100
.param chop_cycles={divide}
.param rise1=12.37u fall1={rise1 + (2*chop_cycles + 10)*1u} rise2={fall1 + 4.44u}
.csparam tstop={rise2 + 10u}

* SUPPLY
vdd vdd 0 pwl(0 0 {tramp} {vdd})

* CLOCK
* first rising edge at the end of the ramp, 2 ns edges through 200 ohm
vclk clks 0 pulse(0 {vdd} {tramp} 2n 2n 498n 1u)
rclk clks clk 200

* A zero-amplitude copy of the clock 1 ns late keeps a breakpoint inside every clock edge,
* as in the loop deck, because a step across the start of an edge stopped this deck too.
vclkmark clkmark 0 pulse(0 0 {tramp+1n} 2n 2n 498n 1u)

* A zero-amplitude pulse every 10 ns through the ramp keeps the step short there, where the
* chop clock's logic leaves its subthreshold region all at once.
vrampmark rampmark 0 pulse(0 0 0 1n 1n 3n 10n {tramp/10n})

* CHOP
* A pin through 1 kohm. It rises 0.37 of a cycle after a rising clock edge, falls after two
* whole chop periods and rises again 0.81 of a cycle after a rising edge, so the release is
* seen in both halves of the clock cycle.
vchop chops 0 pwl(0 0 {rise1} 0 {rise1+5n} {vdd} {fall1} {vdd} {fall1+5n} 0 {rise2} 0 {rise2+5n} {vdd})
rchop chops chop 1k

xdut clk chop ph phb vdd 0 chop_clock

* LOAD
* Choppers A, B and C with their signal nodes at the bridge common mode through 2.5 kohm, and
* 100 fF of wire on each phase line. The common mode ramps with the supply, because at a
* fixed vcm the choppers' PMOS wells were forward biased early in the ramp and the
* transient stopped there.
vcm cm 0 pwl(0 0 {tramp} {vcm})
xchopa ap an bp bn ph phb vdd 0 chopper
xchopb fp fn gp gn ph phb vdd 0 chopper
xchopc dp dn sp sn ph phb vdd 0 chopper
rap ap cm 2.5k
ran an cm 2.5k
rbp bp cm 2.5k
rbn bn cm 2.5k
rfp fp cm 2.5k
rfn fn cm 2.5k
rgp gp cm 2.5k
rgn gn cm 2.5k
rdp dp cm 2.5k
rdn dn cm 2.5k
rsp sp cm 2.5k
rsn sn cm 2.5k
cwph ph 0 100f
cwphb phb 0 100f

.options method=trap reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(vdd) v(clk) v(chop) v(ph) v(phb) v(xdut.count4) v(xdut.xstage4.second) v(xdut.phase) v(xdut.xstage6.second)
tran 20n $&tstop uic

let vdd = v(vdd)
let supply = -i(vdd)
let clk = v(clk)
let chop = v(chop)
let ph = v(ph)
let phb = v(phb)
* the dynamic nodes that are left floating longest: each toggle's output and its second node
let count4 = v(xdut.count4)
let second4 = v(xdut.xstage4.second)
let phase = v(xdut.phase)
let phasesecond = v(xdut.xstage6.second)
wrdata chop_clock.dat vdd supply clk chop ph phb count4 second4 phase phasesecond
.endc

.end
