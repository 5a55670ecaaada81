.include ../ip/gumsigma.spice

.param tramp=5u

* SUPPLY AND BIAS
* the reference current ramps with the supply so that nothing is forced while VDD is low,
* and IBIAS carries 1 pF of pad and wiring
vdd vdd 0 pwl(0 0 {tramp} {vdd})
ibias ibias 0 pwl(0 0 {tramp} 10u)
cibias ibias 0 1p

* BRIDGE
* 5 kohm arms, so 2.5 kohm a side at the bridge common mode. The bridge and the reference
* pair are excited from the supply and ramp with it. Held at vcm through a supply below 1 V,
* they forward-bias the input switches' PMOS junctions, and ngspice stalled there.
vbp bridgep 0 pwl(0 0 {tramp} {vcm+vin/2})
vbn bridgen 0 pwl(0 0 {tramp} {vcm-vin/2})
rbp bridgep inp 2.5k
rbn bridgen inn 2.5k

* REFERENCE PAIR
* 50 mV about vcm, each from 2 ohm including wiring
vrp refsp 0 pwl(0 0 {tramp} {vcm+0.025})
vrn refsn 0 pwl(0 0 {tramp} {vcm-0.025})
rrp refsp refp 2
rrn refsn refn 2

* CLOCK
* first rising edge at the end of the ramp, 2 ns edges through 200 ohm
vclk clks 0 pulse(0 {vdd} {tramp} 2n 2n 498n 1u)
rclk clks clk 200

* A zero-amplitude copy of the clock 1 ns late keeps a breakpoint inside every clock edge.
* Without it, a step that ended just short of an edge was followed by one across half the
* edge (ngspice posts the end of an edge late), and Newton ran away in the quantiser.
vclkmark clkmark 0 pulse(0 0 {tramp+1n} 2n 2n 498n 1u)

* A zero-amplitude pulse every 10 ns through the supply ramp keeps the step short there, where
* the quantiser's logic leaves its subthreshold region all at once.
vrampmark rampmark 0 pulse(0 0 0 1n 1n 3n 10n {tramp/10n})

xdut inp inn refp refn ibias clk bs vdd 0 gumsigma

* While the supply is below the switches' threshold, the pair gates behind the exchange
* switches float, and one transient at ff, -40 C and 3.0 V stopped at 1.5 us. A 1 Tohm shunt on
* every node gives them a path, 2 pA at 2 V.
.options method=trap reltol=1e-4 rshunt=1e12
