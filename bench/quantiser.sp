quantiser decision delay, polarity, retiming and supply current
.include ../ip/quantiser.spice
.options method=gear reltol=1e-4

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibq 10u

* CLOCK
* Rising edges cross mid-rail at 1, 2, 3 ... us and falling edges half a period later.
Vclock clocksource 0 pulse(0 {vdd} 0.999u 2n 2n 498n 1u)
Rclock clocksource clk 200

* X2 INPUT
* Each value holds from 0.1 us after one rising edge to 0.1 us after the next, so it has
* settled to a few microvolts by the decision it is meant for.
Vdiff diff 0 pwl(0 1m 1.1u 1m 1.101u -1m 2.1u -1m 2.101u 0.5 3.1u 0.5 3.101u -1m 4.1u -1m
+ 4.101u -0.5 5.1u -0.5 5.101u 1m 6.1u 1m 6.101u 0.5 7.1u 0.5 7.101u -0.5 8.1u -0.5
+ 8.101u 1m 9.1u 1m 9.101u -1m 10.1u -1m 10.101u 0)
Esourcep sourcep 0 vol = '{vdd}/2 + v(diff)/2'
Esourcen sourcen 0 vol = '{vdd}/2 - v(diff)/2'
Rsourcep sourcep x2p 1k
Rsourcen sourcen x2n 1k
Cx2 x2p x2n 38p
Cx2p x2p 0 4p
Cx2n x2n 0 4p

* REPLICA OF THE INPUT NETWORK WITHOUT THE QUANTISER
Rreplicap sourcep replicap 1k
Rreplican sourcen replican 1k
Creplica replicap replican 38p
Creplicap replicap 0 4p
Creplican replican 0 4p

* DAC SWITCHES AND WIRING ON BS AND BSB
Cbs bs 0 0.3p
Cbsb bsb 0 0.3p

Xquantiser x2p x2n clk bs bsb ibq vdd 0 quantiser

.control
save v(clk) v(bs) v(bsb) v(x2p) v(x2n) v(replicap) v(replican) v(xquantiser.decidep) v(xquantiser.decidedn) i(vdd) v(vdd)
tran 0.2n 11u 0 1n

let half = v(vdd)[0]/2
* A decision is taken when the latch nodes are half the supply apart, not when the first
* one passes mid-rail, because both fall together before they regenerate.
let split = abs(v(xquantiser.decidep)-v(xquantiser.decidedn))
let kick = abs(v(x2p)-v(x2n)-v(replicap)+v(replican))
compose expected values 1 0 1 0 0 1 1 0 1 0
compose small values 1 1 0 1 0 1 0 0 1 1
compose changed values 0 1 1 1 0 1 0 1 1 1

let errors = 0
let early = 0
let delay_small = 0
let delay_large = 0
let bs_delay = 0
let skew = 0
let kickback = 0
let k = 1
dowhile k le 10
  let index = k - 1
  let tdecide = 1
  meas tran tdecide trig v(clk) val=$&half rise=$&k targ split val=$&half rise=$&k > /dev/null
  if small[index] eq 1
    let delay_small = (tdecide + delay_small + abs(tdecide - delay_small))/2
  else
    let delay_large = (tdecide + delay_large + abs(tdecide - delay_large))/2
  end

  let tlate = (k + 0.9)*1u
  meas tran bsnow find v(bs) at=$&tlate > /dev/null
  meas tran bsbnow find v(bsb) at=$&tlate > /dev/null
  let bit = bsnow gt half
  let bitb = bsbnow lt half
  if (bit ne expected[index]) or (bitb ne expected[index])
    let errors = errors + 1
  end

  if k gt 1
    let tbefore = (k + 0.45)*1u
    meas tran bsbefore find v(bs) at=$&tbefore > /dev/null
    let previous = bsbefore gt half
    if previous ne expected[index-1]
      let early = early + 1
    end
  end

  if (k gt 1) and (changed[index] eq 1)
    let tfall = (k + 0.45)*1u
    let tedge = 0
    let tbs = 1
    let tbsb = 1
    meas tran tedge when v(clk)=$&half td=$&tfall cross=1 > /dev/null
    meas tran tbs when v(bs)=$&half td=$&tfall cross=1 > /dev/null
    meas tran tbsb when v(bsb)=$&half td=$&tfall cross=1 > /dev/null
    let bs_delay = (tbs - tedge + bs_delay + abs(tbs - tedge - bs_delay))/2
    let skew = (abs(tbs - tbsb) + skew + abs(abs(tbs - tbsb) - skew))/2
  end

  let trise0 = (k - 0.005)*1u
  let trise1 = (k + 0.08)*1u
  let tfall0 = (k + 0.495)*1u
  let tfall1 = (k + 0.58)*1u
  meas tran kickrise max kick from=$&trise0 to=$&trise1 > /dev/null
  meas tran kickfall max kick from=$&tfall0 to=$&tfall1 > /dev/null
  let kickback = (kickrise + kickback + abs(kickrise - kickback))/2
  let kickback = (kickfall + kickback + abs(kickfall - kickback))/2
  let k = k + 1
end

meas tran supply avg i(vdd) from=2u to=10u > /dev/null
let decision_delay_1mv_ns = 1e9*delay_small
let decision_delay_500mv_ns = 1e9*delay_large
let bs_delay_ns = 1e9*bs_delay
let bs_skew_ps = 1e12*skew
let kickback_uv = 1e6*kickback
let supply_ua = -1e6*supply
let polarity_errors = errors
let early_changes = early
print decision_delay_1mv_ns decision_delay_500mv_ns bs_delay_ns bs_skew_ps kickback_uv supply_ua polarity_errors early_changes
.endc
.end
