* comparator: offset before and after trim and the trim bank's reach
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

* UNTRIMMED OFFSET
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

* TRIM SEARCH
* Bisection on the signed trim at zero input, once the end of the bank that raises the decision is known.
alterparam vdiff = 0
alterparam tsign = 0
alterparam tmag = 31
reset
run
meas tran outp find v(xdut.outp) at=6.2n
meas tran outn find v(xdut.outn) at=6.2n
let decision = outn - outp
set rising = 0
if decision > 0
  set rising = 1
end
set low = -31
set high = 31
let gap = $high - $low
while gap > 1
  let middle = floor(($low + $high) / 2)
  let magnitude = abs(middle)
  let sign = 0
  if middle < 0
    let sign = 1
  end
  set middle = "$&middle"
  set magnitude = "$&magnitude"
  set sign = "$&sign"
  alterparam tsign = $sign
  alterparam tmag = $magnitude
  reset
  run
  meas tran outp find v(xdut.outp) at=6.2n
  meas tran outn find v(xdut.outn) at=6.2n
  let decision = outn - outp
  let up = 0
  if decision > 0
    let up = 1
  end
  if up = $rising
    set high = $middle
  else
    set low = $middle
  end
  let gap = $high - $low
end

* RESIDUAL OFFSETS AND REACH
* Offsets at the two codes on either side of the threshold, then at the two ends of the bank. The codes beside the
* threshold leave a few millivolts at most, so their bisection starts from +-10 mV with the same 39 uV resolution; an
* offset beyond that ends on the bracket and fails the trimmed row as it should.
set index = 0
foreach code $low $high -31 31
  let magnitude = abs($code)
  let sign = 0
  if $code < 0
    let sign = 1
  end
  set magnitude = "$&magnitude"
  set sign = "$&sign"
  alterparam tsign = $sign
  alterparam tmag = $magnitude
  set lo = -0.08
  set hi = 0.08
  set count = 0
  if $index < 2
    set lo = -0.01
    set hi = 0.01
    set count = 3
  end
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
  let found = ($lo + $hi) / 2
  set offset$index = "$&found"
  let index = $index + 1
  set index = "$&index"
end

* FIGURES
let below = abs($offset0)
let above = abs($offset1)
let trimmed = below
let trim_code = $low
if above < below
  let trimmed = above
  let trim_code = $high
end

let reach_down = abs($offset2 - $untrimmed)
let reach_up = abs($offset3 - $untrimmed)
let reach = reach_up
if reach_down < reach_up
  let reach = reach_down
end
let offset_untrimmed_mv = 1000 * abs($untrimmed)
let offset_trimmed_mv = 1000 * trimmed
let trim_range_mv = 1000 * reach
echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
echo "offset_trimmed_mv = $&offset_trimmed_mv"
echo "trim_range_mv = $&trim_range_mv"
echo "trim_code = $&trim_code"

.endc
.end
