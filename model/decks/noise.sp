gumsigma characterisation: input-referred noise of both transconductors with the reconstruction filter

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

.param gain_b=12.5

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias ibias 0 10u
xbias ibias ibc ibi ibq vcms vcmx vdd 0 bias
vibi ibi vdd 0
vibq ibq vdd 0

* BRIDGE
* noiseless, so that the density excludes the bridge
vcm bcm 0 {vcm}
vin vin 0 dc 0 ac 1
ebp bridgep bcm vin 0 0.5
ebn bridgen bcm vin 0 -0.5
rbp bridgep inp 2.5k noisy=0
rbn bridgen inn 2.5k noisy=0

* DC SERVO AT THE REFERENCE
* X1/B sets REFP - REFN through a 0.16 Hz noiseless RC ahead of the filter, as in the noise
* bench. vshift moves the replica with the input for the run at full scale, so X1 stays balanced.
* With 1 Gohm and 1 uF the operating point was ill-conditioned, and one mismatch sample ended
* 11 mV off its servo.
eservo servo 0 x1p x1n {1/gain_b}
rservo servo servof 1meg noisy=0
cservo servof 0 1m
vshift servoshift servof dc 0
erefp refsp bcm servoshift 0 0.5
erefn refsn bcm servoshift 0 -0.5
rrefp refsp refp 2
rrefn refsn refn 2

* CORE, CINT AND FILTER
* BS held high
xdut inp inn fbp fbn dp dn dn dp dp dn sump sumn x1p x1n vdd 0 0 vdd 0 vdd vdd 0 ibc vcms vcmx vdd 0 core
xcint sump sumn x1p x1n 0 cint
xdac refp refn vdd 0 fbp fbn vdd 0 dac_filter

* KLU breaks .noise
.options sparse

.control
set wr_singlescale
set wr_vecnames
set filetype=ascii
op
let x1_mv = 1000*(v(x1p)-v(x1n))
echo "x1_mv = $&x1_mv" > noise_op.txt
noise v(x1p,x1n) vin dec 10 10 10k 1
setplot noise1
wrdata noise.dat inoise_spectrum
write noise.raw all

* FULL SCALE
* The tails' flicker reaches X1 only in proportion to the input, so it is read at 40 mV.
* destroy all lets the next noise plot be noise1 again.
destroy all
alter vin dc=0.04
alter vshift dc=0.04
op
let x1_mv = 1000*(v(x1p)-v(x1n))
echo "x1_mv = $&x1_mv" > noise_full_op.txt
noise v(x1p,x1n) vin dec 10 10 10k 1
setplot noise1
write noise_full.raw all
.endc

.end
