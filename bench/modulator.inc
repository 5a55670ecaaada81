.include ../ip/gumsigma.spice

.param tramp=5u

* SUPPLY AND BIAS
* the reference current ramps with the supply so that nothing is forced while VDD is low,
* and IBIAS carries 1 pF of pad and wiring
vdd vdd 0 pwl(0 0 {tramp} {vdd})
ibias ibias 0 pwl(0 0 {tramp} 10u)
cibias ibias 0 1p

* BRIDGE
* 5 kohm arms, so 2.5 kohm a side at the bridge common mode
vbp bridgep 0 {vcm+vin/2}
vbn bridgen 0 {vcm-vin/2}
rbp bridgep inp 2.5k
rbn bridgen inn 2.5k

* REFERENCE PAIR
* 50 mV about vcm, each from 2 ohm including wiring
vrp refsp 0 {vcm+0.025}
vrn refsn 0 {vcm-0.025}
rrp refsp refp 2
rrn refsn refn 2

* CLOCK
* first rising edge at the end of the ramp, 2 ns edges through 200 ohm
vclk clks 0 pulse(0 {vdd} {tramp} 2n 2n 498n 1u)
rclk clks clk 200

xdut inp inn refp refn ibias clk bs vdd 0 gumsigma

* The time step is held to 10 ns and every node has a 1 Tohm shunt: with 20 ns steps the
* transient stopped at clock edges with 'timestep too small' in about one run of three.
.options method=trap reltol=1e-4 rshunt=1e12
