* deadband: the output latch's deadband, inputs near the threshold after a decision the other way
.include levels.spice
.param vdiff=0 tsign=0 tmag=0 vprev=0 prevon=0
.param vcm_comparator=0.9

* SOURCES
* The comparator takes its clock and DAC edge from clkgen, so that the edge falls where clkgen places it at each
* corner. The sampling edges come at 0.2 ns and 4.2 ns.
VDD supply 0 {vdd}
VCLK clk_source 0 pulse(0 {vdd} 0.2n {tedge} {tedge} {tperiod/2-tedge} {tperiod})
RCLK clk_source clk {rsource}
XCLK clk clks clkc pb edge edgeb pre6b supply 0 clkgen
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

* OTHER CLOCK LOADS
* Kit devices of the gate sizes of every other input on clkgen's outputs in the pipeline: two more comparators and
* three DACs on phase A, three comparators and two DACs on phase B, the tamps' START and RELEASE inputs, align's
* flip-flops, the sampler and the last precharge. The comparators' edge gates and wiring are as in the timing bench.
XLTA 0 clkc 0 0 sg13_lv_nmos w=2u l=0.13u m=8 $ tails of comparators three and five
XLTB 0 pb 0 0 sg13_lv_nmos w=2u l=0.13u m=12 $ tails of comparators two, four and six
XLOA supply clkc supply supply sg13_lv_pmos w=0.4u l=0.13u m=4 $ output resets
XLOB supply pb supply supply sg13_lv_pmos w=0.4u l=0.13u m=6 $ output resets
XLIA supply clkc supply supply sg13_lv_pmos w=0.5u l=0.13u m=4 $ integrator resets
XLIB supply pb supply supply sg13_lv_pmos w=0.5u l=0.13u m=6 $ integrator resets
XLGA 0 edge 0 supply sg13_lv_pmos w=1.8u l=0.13u m=4 $ output latch gates of two comparators
XLGB 0 edgeb 0 supply sg13_lv_pmos w=1.8u l=0.13u m=6 $ output latch gates of three comparators
XLCA 0 edge 0 0 sg13_lv_nmos w=0.3u l=0.13u m=4 $ output latch clears of two comparators
XLCB 0 edgeb 0 0 sg13_lv_nmos w=0.3u l=0.13u m=6 $ output latch clears of three comparators
XLWEA edge 0 cparasitic c=8f $ wiring of two EDGE nets
XLWEB edgeb 0 cparasitic c=12f $ wiring of three EDGE nets
XLDA1 0 edge 0 0 sg13_lv_nmos w=1u l=0.13u m=3 $ enable latches of DACs one, three and five
XLDA2 supply edge supply supply sg13_lv_pmos w=2u l=0.13u m=3 $ enable latches of DACs one, three and five
XLDB1 0 edgeb 0 0 sg13_lv_nmos w=1u l=0.13u m=2 $ enable latches of DACs two and four
XLDB2 supply edgeb supply supply sg13_lv_pmos w=2u l=0.13u m=2 $ enable latches of DACs two and four
XLSA1 0 clkc 0 0 sg13_lv_nmos w=0.5u l=0.13u m=3 $ START inverters of tamps one, three and five
XLSA2 supply clkc supply supply sg13_lv_pmos w=1u l=0.13u m=3 $ START inverters
XLSA3 0 clkc 0 0 sg13_lv_nmos w=0.15u l=2.7u m=3 $ trip pull-downs
XLSA4 0 clkc 0 0 sg13_lv_nmos w=3u l=0.13u m=3 $ CLKXB NANDs
XLSA5 supply clkc supply supply sg13_lv_pmos w=3u l=0.13u m=3 $ CLKXB NANDs
XLSB1 0 pb 0 0 sg13_lv_nmos w=0.5u l=0.13u m=2 $ START inverters of tamps two and four
XLSB2 supply pb supply supply sg13_lv_pmos w=1u l=0.13u m=2 $ START inverters
XLSB3 0 pb 0 0 sg13_lv_nmos w=0.15u l=2.7u m=2 $ trip pull-downs
XLSB4 0 pb 0 0 sg13_lv_nmos w=3u l=0.13u m=2 $ CLKXB NANDs
XLSB5 supply pb supply supply sg13_lv_pmos w=3u l=0.13u m=2 $ CLKXB NANDs
XLRA1 0 clkc 0 0 sg13_lv_nmos w=8u l=0.13u m=2 $ release inverters of tamps two and four
XLRA2 supply clkc supply supply sg13_lv_pmos w=0.5u l=0.13u m=2 $ release inverters
XLRA3 0 clkc 0 0 sg13_lv_nmos w=1u l=0.13u m=2 $ RAN clears
XLRB1 0 pb 0 0 sg13_lv_nmos w=8u l=0.13u m=3 $ release inverters of tamps one, three and five
XLRB2 supply pb supply supply sg13_lv_pmos w=0.5u l=0.13u m=3 $ release inverters
XLRB3 0 pb 0 0 sg13_lv_nmos w=1u l=0.13u m=3 $ RAN clears
XLFA1 0 clkc 0 0 sg13_lv_nmos w=0.74u l=0.13u m=9 $ clock inverters of nine flip-flops
XLFA2 supply clkc supply supply sg13_lv_pmos w=1.12u l=0.13u m=9 $ clock inverters of nine flip-flops
XLFB1 0 pb 0 0 sg13_lv_nmos w=0.74u l=0.13u m=6 $ clock inverters of six flip-flops
XLFB2 supply pb supply supply sg13_lv_pmos w=1.12u l=0.13u m=6 $ clock inverters of six flip-flops
XLWFA clkc 0 cparasitic c=4f $ clock routing across the register
XLWFB pb 0 cparasitic c=3f $ clock routing across the register
XLS1 0 clks 0 0 sg13_lv_nmos w=2.5u l=0.13u $ sampler NAND and inverter
XLS2 supply clks supply supply sg13_lv_pmos w=1.75u l=0.13u $ sampler NAND and inverter
XLWS clks 0 cparasitic c=4.8f $ extracted CLKS net
XLP1 supply pre6b supply supply sg13_lv_pmos w=6u l=0.13u m=2 $ precharge of amplifier five
XLP2 0 pre6b 0 0 sg13_lv_nmos w=2u l=0.13u $ reset inverters of DAC five
XLP3 supply pre6b supply supply sg13_lv_pmos w=8u l=0.13u $ reset inverters of DAC five
XLP4 0 pre6b 0 0 sg13_lv_nmos w=1u l=0.13u $ reset inverters of DAC five
XLP5 supply pre6b supply supply sg13_lv_pmos w=2u l=0.13u $ reset inverters of DAC five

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

* EDGE PLACEMENT
* The second conversion of the last run, for comparison with the timing bench.
let half = v(supply)[0] / 2
meas tran clock_rise when v(clkc)=half rise=2
meas tran edge_rise when v(edge)=half rise=2
let edge_delay_ns = (edge_rise - clock_rise) / 1n
echo "edge_delay_ns = $&edge_delay_ns"

.endc
.end
