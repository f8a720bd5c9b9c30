* deadband: the output latch's deadband, inputs near the threshold after a decision the other way
.include levels.spice
.param vdiff=0 tsign=0 tmag=0 vprev=0 prevon=0
.param vcm_comparator=0.9

* SOURCES
VDD supply 0 {vdd}
VCLK clk_source 0 pulse(0 {vdd} 0.5n {tedge} {tedge} 1.85n {tperiod})
RCLK clk_source clkc 100
VEDGE edge_source 0 pulse(0 {vdd} 1.0n {tedge} {tedge} 1.35n {tperiod})
REDGE edge_source edge 100
* With prevon set, the first conversion takes vprev, so that the second one follows a known decision.
VINP inp_source 0 pwl(0 {vcm_comparator+(prevon*vprev+(1-prevon)*vdiff)/2} 3n {vcm_comparator+(prevon*vprev+(1-prevon)*vdiff)/2} 3.05n {vcm_comparator+vdiff/2})
RINP inp_source inp 1k
VINN inn_source 0 pwl(0 {vcm_comparator-(prevon*vprev+(1-prevon)*vdiff)/2} 3n {vcm_comparator-(prevon*vprev+(1-prevon)*vdiff)/2} 3.05n {vcm_comparator-vdiff/2})
RINN inn_source inn 1k
CINP inp 0 160f
CINN inn 0 160f

* TRIM PINS
VTC0 tc0 0 {vdd*(tmag-2*floor(tmag/2))}
VTC1 tc1 0 {vdd*(floor(tmag/2)-2*floor(tmag/4))}
VTC2 tc2 0 {vdd*(floor(tmag/4)-2*floor(tmag/8))}
VTC3 tc3 0 {vdd*(floor(tmag/8)-2*floor(tmag/16))}
VTC4 tc4 0 {vdd*(floor(tmag/16)-2*floor(tmag/32))}
VTC5 tc5 0 {vdd*tsign}

* DEVICE UNDER TEST
* Each output carries the gates of a residue DAC and a flip-flop.
XDUT inp inn clkc edge dp dn tc0 tc1 tc2 tc3 tc4 tc5 supply 0 comparator
CDP dp 0 8f
CDN dn 0 8f

.tran 50p 6.3n
.control
* Values live in shell variables, because every run opens a new plot and hides the vectors of the last one.
* Every decision is read on the StrongARM outputs at the end of the second evaluation, because a slow corner may
* decide a small input after the DAC edge has closed the output latch.

* THRESHOLD
* Bisection on the differential input from -80 mV to +80 mV, with the trim at zero.
alterparam tsign = 0
alterparam tmag = 0
set lo = -0.08
set hi = 0.08
set count = 0
while $count < 12
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alterparam vdiff = $mid
  reset
  run
  meas tran outp find v(xdut.outp) at=6.2n
  meas tran outn find v(xdut.outn) at=6.2n
  let decision = outn - outp
  if decision > 0
    set hi = $mid
  else
    set lo = $mid
  end
  let count = $count + 1
  set count = "$&count"
end
let untrimmed = ($lo + $hi) / 2
set untrimmed = "$&untrimmed"

set threshold = $untrimmed

* DEADBAND
* At trim code 0, the output latch read after the DAC edge of a conversion that follows one driven 50 mV the
* other way. Bisection to 80 uV, up to 20 mV, on the distance from the threshold at which the latch takes the new
* decision, both ways.
alterparam prevon = 1
set index = 0
foreach direction 1 -1
  let previous = -0.05 * $direction
  set previous = "$&previous"
  alterparam vprev = $previous
  set lo = 0
  set hi = 0.02
  set count = 0
  while $count < 8
    let mid = ($lo + $hi) / 2
    let level = $threshold + $direction * mid
    set mid = "$&mid"
    set level = "$&level"
    alterparam vdiff = $level
    reset
    run
    meas tran latch_p find v(dp) at=6.2n
    meas tran latch_n find v(dn) at=6.2n
    let taken = $direction * (latch_p - latch_n)
    if taken > 0
      set hi = $mid
    else
      set lo = $mid
    end
    let count = $count + 1
    set count = "$&count"
  end
  set band$index = "$hi"
  let index = $index + 1
  set index = "$&index"
end
let deadband = $band0
if $band1 > $band0
  let deadband = $band1
end
let deadband_mv = 1000 * deadband
echo "deadband_mv = $&deadband_mv"

.endc
.end
