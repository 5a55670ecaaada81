gumsigma noise: input-referred density of both transconductors with the reconstruction filter

.include ../ip/core.spice
.include ../ip/dac_filter.spice
.include ../ip/bias.spice
.include ../ip/cint.spice

.param gain_b=12.5

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias ibias 0 10u
xbias ibias ibc ibi ibq vcms vcmx vdd 0 bias
vibi ibi vdd 0
vibq ibq vdd 0

* BRIDGE
* its resistors are noiseless, so that the figure excludes the bridge
vcm bcm 0 {vcm}
vin vin 0 dc 0 ac 1
ebp bridgep bcm vin 0 0.5
ebn bridgen bcm vin 0 -0.5
rbp bridgep inp 2.5k noisy=0
rbn bridgen inn 2.5k noisy=0

* DC SERVO AT THE REFERENCE
* X1/B sets REFP-REFN through a 0.16 Hz noiseless RC, ahead of the filter, so the filter's
* own noise reaches the replica gates as it does in the loop. With 1 Gohm and 1 uF the
* operating point was ill-conditioned, and one mismatch sample ended 11 mV off its servo.
eservo servo 0 x1p x1n {1/gain_b}
rservo servo servof 1meg noisy=0
cservo servof 0 1m
erefp refsp bcm servof 0 0.5
erefn refsn bcm servof 0 -0.5
rrefp refsp refp 2
rrefn refsn refn 2

* CORE, CINT AND FILTER
* BS held high: the P leg sits on REFP and the N leg on REFN
xdut inp inn fbp fbn dp dn dn dp dp dn sump sumn x1p x1n vdd 0 0 vdd 0 vdd vdd 0 ibc vcms vcmx vdd 0 core
xcint sump sumn x1p x1n 0 cint
xdac refp refn vdd 0 fbp fbn vdd 0 dac_filter

.options sparse

.control
set wr_singlescale
set wr_vecnames
op
let x1_mv = 1000*(v(x1p)-v(x1n))
let sum_mv = 1000*(v(sump)-v(sumn))
print x1_mv sum_mv
print x1_mv > op.txt
print sum_mv >> op.txt

noise v(x1p,x1n) vin dec 20 10 100k 1
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum onoise_n.xdac.xr1p.nr1 onoise_n.xdac.xr1n.nr1 onoise_n.xdac.xr2p.nr1 onoise_n.xdac.xr2n.nr1

* every contribution, for the chopped and unchopped split; wrdata can't carry names with spaces
set filetype=ascii
write noise.raw all
.endc

.end
