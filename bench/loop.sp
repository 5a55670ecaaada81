gumsigma loop: +32 mV and -30 mV DC inputs, each from its own supply ramp

.include modulator.inc

.param vin=0.032

.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(vdd) v(clk) v(bs) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.sump) v(xdut.sumn)

* ONE RUN FOR EACH INPUT
set runs = ( p32 m30 )
foreach vin 0.032 -0.030
  alterparam vin=$vin
  reset
  tran 20n 256.5u uic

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
