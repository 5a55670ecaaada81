gumsigma loop: +32 mV and -30 mV DC inputs, each from its own supply ramp

.include ../ip/gumsigma.spice

.param vin=0.032
.param tramp=5u

* SUPPLY AND BIAS
* the reference current ramps with the supply so that nothing is forced while VDD is low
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

.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(vdd) v(clk) v(bs) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.sump) v(xdut.sumn)

* ONE RUN FOR EACH INPUT
set runs = ( p32 m30 )
foreach vin 0.032 -0.030
  alterparam vin=$vin
  reset
  tran 10n 256.5u uic

  if $vin > 0
    let pdd = -v(vdd)*i(vdd)
    meas tran pdd_avg avg pdd from=55u to=255u
    let power_mw = 1000*pdd_avg
    print power_mw
  end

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
  wrdata loop_$runs[1].dat vdd clk bs outp outn x2p x2n sump sumn
  shift runs
  destroy all
end
.endc

.end
