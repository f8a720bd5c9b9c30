* timing: precharge windows, release margins and DAC edges of clkgen and the tamps of stages four and five
.include levels.spice
.param c0=0 c1=128 c2=192 c3=231 c4=255

* SUPPLIES AND INPUT
VDD supply 0 {vdd}
VREFP refp_source 0 {vrefp_level}
RREFP refp_source vrefp {rreference}
VREFN refn_source 0 {vrefn_level}
RREFN refn_source vrefn {rreference}
VCLK clk_source 0 pulse(0 {vdd} {tperiod/2} {tedge} {tedge} {tperiod/2-tedge} {tperiod})
RCLK clk_source clk {rsource}
VINP input_p 0 {vcm_in+0.02}
RINP input_p vinp {rsource}
VINN input_n 0 {vcm_in-0.02}
RINN input_n vinn {rsource}

* GAIN CODES
* Stages four and five both take code cN in period N, which starts with the sampling edge at 2 ns + N periods, and
* each changes it in the middle of its own idle phase. The other tamps stay at code 128.
.func bit(code, position) {vdd*(floor(code/2**position)-2*floor(code/2**(position+1)))}
VTG4_0 tg4_0 0 pwl(0 {bit(c0, 0)} 7n {bit(c0, 0)} 7.05n {bit(c1, 0)} 11n {bit(c1, 0)} 11.05n {bit(c2, 0)} 15n
+ {bit(c2, 0)} 15.05n {bit(c3, 0)} 19n {bit(c3, 0)} 19.05n {bit(c4, 0)})
VTG4_1 tg4_1 0 pwl(0 {bit(c0, 1)} 7n {bit(c0, 1)} 7.05n {bit(c1, 1)} 11n {bit(c1, 1)} 11.05n {bit(c2, 1)} 15n
+ {bit(c2, 1)} 15.05n {bit(c3, 1)} 19n {bit(c3, 1)} 19.05n {bit(c4, 1)})
VTG4_2 tg4_2 0 pwl(0 {bit(c0, 2)} 7n {bit(c0, 2)} 7.05n {bit(c1, 2)} 11n {bit(c1, 2)} 11.05n {bit(c2, 2)} 15n
+ {bit(c2, 2)} 15.05n {bit(c3, 2)} 19n {bit(c3, 2)} 19.05n {bit(c4, 2)})
VTG4_3 tg4_3 0 pwl(0 {bit(c0, 3)} 7n {bit(c0, 3)} 7.05n {bit(c1, 3)} 11n {bit(c1, 3)} 11.05n {bit(c2, 3)} 15n
+ {bit(c2, 3)} 15.05n {bit(c3, 3)} 19n {bit(c3, 3)} 19.05n {bit(c4, 3)})
VTG4_4 tg4_4 0 pwl(0 {bit(c0, 4)} 7n {bit(c0, 4)} 7.05n {bit(c1, 4)} 11n {bit(c1, 4)} 11.05n {bit(c2, 4)} 15n
+ {bit(c2, 4)} 15.05n {bit(c3, 4)} 19n {bit(c3, 4)} 19.05n {bit(c4, 4)})
VTG4_5 tg4_5 0 pwl(0 {bit(c0, 5)} 7n {bit(c0, 5)} 7.05n {bit(c1, 5)} 11n {bit(c1, 5)} 11.05n {bit(c2, 5)} 15n
+ {bit(c2, 5)} 15.05n {bit(c3, 5)} 19n {bit(c3, 5)} 19.05n {bit(c4, 5)})
VTG4_6 tg4_6 0 pwl(0 {bit(c0, 6)} 7n {bit(c0, 6)} 7.05n {bit(c1, 6)} 11n {bit(c1, 6)} 11.05n {bit(c2, 6)} 15n
+ {bit(c2, 6)} 15.05n {bit(c3, 6)} 19n {bit(c3, 6)} 19.05n {bit(c4, 6)})
VTG4_7 tg4_7 0 pwl(0 {bit(c0, 7)} 7n {bit(c0, 7)} 7.05n {bit(c1, 7)} 11n {bit(c1, 7)} 11.05n {bit(c2, 7)} 15n
+ {bit(c2, 7)} 15.05n {bit(c3, 7)} 19n {bit(c3, 7)} 19.05n {bit(c4, 7)})
VTG5_0 tg5_0 0 pwl(0 {bit(c0, 0)} 5n {bit(c0, 0)} 5.05n {bit(c1, 0)} 9n {bit(c1, 0)} 9.05n {bit(c2, 0)} 13n {bit(c2,
+ 0)} 13.05n {bit(c3, 0)} 17n {bit(c3, 0)} 17.05n {bit(c4, 0)})
VTG5_1 tg5_1 0 pwl(0 {bit(c0, 1)} 5n {bit(c0, 1)} 5.05n {bit(c1, 1)} 9n {bit(c1, 1)} 9.05n {bit(c2, 1)} 13n {bit(c2,
+ 1)} 13.05n {bit(c3, 1)} 17n {bit(c3, 1)} 17.05n {bit(c4, 1)})
VTG5_2 tg5_2 0 pwl(0 {bit(c0, 2)} 5n {bit(c0, 2)} 5.05n {bit(c1, 2)} 9n {bit(c1, 2)} 9.05n {bit(c2, 2)} 13n {bit(c2,
+ 2)} 13.05n {bit(c3, 2)} 17n {bit(c3, 2)} 17.05n {bit(c4, 2)})
VTG5_3 tg5_3 0 pwl(0 {bit(c0, 3)} 5n {bit(c0, 3)} 5.05n {bit(c1, 3)} 9n {bit(c1, 3)} 9.05n {bit(c2, 3)} 13n {bit(c2,
+ 3)} 13.05n {bit(c3, 3)} 17n {bit(c3, 3)} 17.05n {bit(c4, 3)})
VTG5_4 tg5_4 0 pwl(0 {bit(c0, 4)} 5n {bit(c0, 4)} 5.05n {bit(c1, 4)} 9n {bit(c1, 4)} 9.05n {bit(c2, 4)} 13n {bit(c2,
+ 4)} 13.05n {bit(c3, 4)} 17n {bit(c3, 4)} 17.05n {bit(c4, 4)})
VTG5_5 tg5_5 0 pwl(0 {bit(c0, 5)} 5n {bit(c0, 5)} 5.05n {bit(c1, 5)} 9n {bit(c1, 5)} 9.05n {bit(c2, 5)} 13n {bit(c2,
+ 5)} 13.05n {bit(c3, 5)} 17n {bit(c3, 5)} 17.05n {bit(c4, 5)})
VTG5_6 tg5_6 0 pwl(0 {bit(c0, 6)} 5n {bit(c0, 6)} 5.05n {bit(c1, 6)} 9n {bit(c1, 6)} 9.05n {bit(c2, 6)} 13n {bit(c2,
+ 6)} 13.05n {bit(c3, 6)} 17n {bit(c3, 6)} 17.05n {bit(c4, 6)})
VTG5_7 tg5_7 0 pwl(0 {bit(c0, 7)} 5n {bit(c0, 7)} 5.05n {bit(c1, 7)} 9n {bit(c1, 7)} 9.05n {bit(c2, 7)} 13n {bit(c2,
+ 7)} 13.05n {bit(c3, 7)} 17n {bit(c3, 7)} 17.05n {bit(c4, 7)})

* CLOCKS
XCLK clk clks pa pb edgea edgeb pre6b supply 0 clkgen

* STAGE FOUR
XT4 pb pa tg4_0 tg4_1 tg4_2 tg4_3 tg4_4 tg4_5 tg4_6 tg4_7 clka4 preb4 clkx4 clkxb4 vrefp supply 0 tamp
XA4 v4p v4n v5n v5p clka4 preb5 0 0 0 0 0 supply vrefp supply 0 amp
XD4 v5p v5n supply 0 edgeb preb5 supply 0 0 0 vrefp vrefn supply 0 res_dac

* STAGE FIVE
XT5 pa pb tg5_0 tg5_1 tg5_2 tg5_3 tg5_4 tg5_5 tg5_6 tg5_7 clka5 preb5 clkx5 clkxb5 vrefp supply 0 tamp
XA5 v5p v5n v6n v6p clka5 pre6b 0 0 0 0 0 supply vrefp supply 0 amp
XD5 v6p v6n supply 0 edgea pre6b supply 0 0 0 vrefp vrefn supply 0 res_dac
XA6 v6p v6n supply supply 0 supply supply supply supply supply supply supply vrefp supply 0 amp

* STAGE THREE
* Amplifier three integrates the bench level onto CS(4), so that PREB4 is released against its CLKA.
XT3 pa pb 0 0 0 0 0 0 0 supply clka3 preb3 clkx3 clkxb3 vrefp supply 0 tamp
XA3 vinp vinn v4n v4p clka3 preb4 0 0 0 0 0 supply vrefp supply 0 amp
XD3 v4p v4n supply 0 edgea preb4 supply 0 0 0 vrefp vrefn supply 0 res_dac

* OTHER PHASE AND EDGE LOADS
* The other inputs on the phases and edges are kit devices of the same gate sizes: those of the tamps of stages one
* and two, the six comparators, DACs one and two, align's flip-flops and the sampler. The edge
* gates of the comparators have source and drain on VSS and each comparator adds 4 fF of edge wiring, which puts
* the phases and edges within 2 ps of two extracted comparators at every corner; with the full extracted wiring they
* came up to 17 ps late. Every DAC holds one decision.
XLSA1 0 pa 0 0 sg13_lv_nmos w=0.5u l=0.13u $ START inverter of tamp one
XLSA2 supply pa supply supply sg13_lv_pmos w=1u l=0.13u $ START inverter
XLSA3 0 pa 0 0 sg13_lv_nmos w=0.15u l=2.7u $ trip pull-down
XLSA4 0 pa 0 0 sg13_lv_nmos w=3u l=0.13u $ CLKXB NAND
XLSA5 supply pa supply supply sg13_lv_pmos w=3u l=0.13u $ CLKXB NAND
XLSB1 0 pb 0 0 sg13_lv_nmos w=0.5u l=0.13u $ START inverter of tamp two
XLSB2 supply pb supply supply sg13_lv_pmos w=1u l=0.13u $ START inverter
XLSB3 0 pb 0 0 sg13_lv_nmos w=0.15u l=2.7u $ trip pull-down
XLSB4 0 pb 0 0 sg13_lv_nmos w=3u l=0.13u $ CLKXB NAND
XLSB5 supply pb supply supply sg13_lv_pmos w=3u l=0.13u $ CLKXB NAND
XLRA1 0 pa 0 0 sg13_lv_nmos w=8u l=0.13u $ release inverter of tamp two
XLRA2 supply pa supply supply sg13_lv_pmos w=0.5u l=0.13u $ release inverter
XLRA3 0 pa 0 0 sg13_lv_nmos w=1u l=0.13u $ RAN clear
XLRB1 0 pb 0 0 sg13_lv_nmos w=8u l=0.13u $ release inverter of tamp one
XLRB2 supply pb supply supply sg13_lv_pmos w=0.5u l=0.13u $ release inverter
XLRB3 0 pb 0 0 sg13_lv_nmos w=1u l=0.13u $ RAN clear
XLTA 0 pa 0 0 sg13_lv_nmos w=2u l=0.13u m=12 $ tails of comparators one, three and five
XLTB 0 pb 0 0 sg13_lv_nmos w=2u l=0.13u m=12 $ tails of comparators two, four and six
XLOA supply pa supply supply sg13_lv_pmos w=0.4u l=0.13u m=6 $ output resets
XLOB supply pb supply supply sg13_lv_pmos w=0.4u l=0.13u m=6 $ output resets
XLIA supply pa supply supply sg13_lv_pmos w=0.5u l=0.13u m=6 $ integrator resets
XLIB supply pb supply supply sg13_lv_pmos w=0.5u l=0.13u m=6 $ integrator resets
XLGA 0 edgea 0 supply sg13_lv_pmos w=1.8u l=0.13u m=6 $ output latch gates of three comparators
XLGB 0 edgeb 0 supply sg13_lv_pmos w=1.8u l=0.13u m=6 $ output latch gates of three comparators
XLCA 0 edgea 0 0 sg13_lv_nmos w=0.3u l=0.13u m=6 $ output latch clears of three comparators
XLCB 0 edgeb 0 0 sg13_lv_nmos w=0.3u l=0.13u m=6 $ output latch clears of three comparators
XLWEA edgea 0 cparasitic c=12f $ wiring of three EDGE nets
XLWEB edgeb 0 cparasitic c=12f $ wiring of three EDGE nets
XLDA1 0 edgea 0 0 sg13_lv_nmos w=1u l=0.13u $ enable latch of DAC one
XLDA2 supply edgea supply supply sg13_lv_pmos w=2u l=0.13u $ enable latch of DAC one
XLDB1 0 edgeb 0 0 sg13_lv_nmos w=1u l=0.13u $ enable latch of DAC two
XLDB2 supply edgeb supply supply sg13_lv_pmos w=2u l=0.13u $ enable latch of DAC two
XLFA1 0 pa 0 0 sg13_lv_nmos w=0.74u l=0.13u m=9 $ clock inverters of nine flip-flops
XLFA2 supply pa supply supply sg13_lv_pmos w=1.12u l=0.13u m=9 $ clock inverters of nine flip-flops
XLFB1 0 pb 0 0 sg13_lv_nmos w=0.74u l=0.13u m=6 $ clock inverters of six flip-flops
XLFB2 supply pb supply supply sg13_lv_pmos w=1.12u l=0.13u m=6 $ clock inverters of six flip-flops
XLWFA pa 0 cparasitic c=4f $ clock routing across the register
XLWFB pb 0 cparasitic c=3f $ clock routing across the register
XLS1 0 clks 0 0 sg13_lv_nmos w=2.5u l=0.13u $ sampler NAND and inverter
XLS2 supply clks supply supply sg13_lv_pmos w=1.75u l=0.13u $ sampler NAND and inverter
XLWS clks 0 cparasitic c=4.8f $ extracted CLKS net

* Edges move by under 2 ps against reltol 1e-4, at two thirds of the cost.
.option reltol=1e-3
.tran 10p 23n
.control
save v(supply) v(pa) v(pb) v(edgea) v(edgeb) v(pre6b) v(clka3) v(clka4) v(clka5) v(preb4) v(preb5)
run
let half = v(supply)[0] / 2
let high = 0.9 * v(supply)[0]
set half = "$&half"
set high = "$&high"

* PERIOD BY PERIOD
* Stage five converts in phase A of period N and releases PREB5 against CLKA4 in phase B. Stage four converts in
* phase B and releases PREB4 against CLKA3 in phase A of period N + 1. PRE6B precharges CS(6) after EDGEB and is
* released against CLKA5. Every measure starts at -999 and keeps it if it finds no event. PREB5 and PREB4 must stay
* above 90 % of VDD from the clock edge before their phase until their CLKA starts to fall, and PRE6B through phase A.
set missing = 0
set names = ( pa_rise edge_a clka5_rise clka5_leave clka5_fall preb5_fall preb5_held pb_rise edge_b clka4_rise )
set names = ( $names preb5_rise clka4_leave clka4_fall preb4_fall preb4_held pre6_fall pre6_held pre6_rise )
set names = ( $names preb4_rise clka3_next clka5_next )
let window_min = 1
let margin_min = 1
let delay_min = 1
let delay_max = -1
let last_window_min = 1
let last_margin_min = 1
let edge_a_min = 1
let edge_b_min = 1
let n = 0
foreach code 0 128 192 231 255
  foreach name $names
    let $name = -999
  end
  let t0 = 2n + n * 4n
  let t04 = t0 + 0.4n
  let t15 = t0 + 1.5n
  let t2 = t0 + 2n
  let t24 = t0 + 2.4n
  let t25 = t0 + 2.5n
  let t35 = t0 + 3.5n
  let t4 = t0 + 4n
  let t45 = t0 + 4.5n
  let t55 = t0 + 5.5n
  meas tran pa_rise when v(pa)=$half rise=1 from=$&t0 to=$&t15
  meas tran edge_a when v(edgea)=$half rise=1 from=$&t0 to=$&t2
  meas tran clka5_rise when v(clka5)=$half rise=1 from=$&t0 to=$&t15
  meas tran clka5_leave when v(clka5)=$high fall=1 from=$&t04 to=$&t25
  meas tran clka5_fall when v(clka5)=$half fall=1 from=$&t04 to=$&t25
  meas tran preb5_fall when v(preb5)=$half fall=1 from=$&t04 to=$&t25
  meas tran preb5_held min v(preb5) from=$&t0 to=$&clka5_leave
  meas tran pb_rise when v(pb)=$half rise=1 from=$&t2 to=$&t35
  meas tran edge_b when v(edgeb)=$half rise=1 from=$&t2 to=$&t4
  meas tran clka4_rise when v(clka4)=$half rise=1 from=$&t2 to=$&t35
  meas tran preb5_rise when v(preb5)=$half rise=1 from=$&preb5_fall to=$&t35
  meas tran clka4_leave when v(clka4)=$high fall=1 from=$&t24 to=$&t45
  meas tran clka4_fall when v(clka4)=$half fall=1 from=$&t24 to=$&t45
  meas tran preb4_fall when v(preb4)=$half fall=1 from=$&t24 to=$&t45
  meas tran preb4_held min v(preb4) from=$&t2 to=$&clka4_leave
  meas tran pre6_fall when v(pre6b)=$half fall=1 from=$&t2 to=$&t4
  meas tran pre6_held min v(pre6b) from=$&clka5_rise to=$&pb_rise
  meas tran pre6_rise when v(pre6b)=$half rise=1 from=$&pre6_fall to=$&t55
  meas tran preb4_rise when v(preb4)=$half rise=1 from=$&preb4_fall to=$&t55
  meas tran clka3_next when v(clka3)=$half rise=1 from=$&t4 to=$&t55
  meas tran clka5_next when v(clka5)=$half rise=1 from=$&t4 to=$&t55
  foreach name $names
    if $name = -999
      echo "timing: measure $name found no event at code $code"
      set missing = 1
    end
  end
  foreach name preb5_held preb4_held pre6_held
    if $name < $high
      echo "timing: $name fell below 90 % of VDD while its stage held its input, code $code"
      set missing = 1
    end
  end

  let window = preb5_rise - preb5_fall
  if preb4_rise - preb4_fall < window
    let window = preb4_rise - preb4_fall
  end
  let margin = clka4_rise - preb5_rise
  if clka3_next - preb4_rise < margin
    let margin = clka3_next - preb4_rise
  end
  let delay = preb5_fall - clka5_fall
  let other = preb4_fall - clka4_fall
  if other < delay
    let delay = other
  end
  if window < window_min
    let window_min = window
  end
  if margin < margin_min
    let margin_min = margin
  end
  if delay < delay_min
    let delay_min = delay
  end
  if preb5_fall - clka5_fall > delay_max
    let delay_max = preb5_fall - clka5_fall
  end
  if other > delay_max
    let delay_max = other
  end
  if pre6_rise - pre6_fall < last_window_min
    let last_window_min = pre6_rise - pre6_fall
  end
  if clka5_next - pre6_rise < last_margin_min
    let last_margin_min = clka5_next - pre6_rise
  end
  if edge_a - pa_rise < edge_a_min
    let edge_a_min = edge_a - pa_rise
  end
  if edge_b - pb_rise < edge_b_min
    let edge_b_min = edge_b - pb_rise
  end
  let window_$code = window / 1n
  let n = n + 1
end

* FIGURES
if $missing = 0
  foreach code 0 128 192 231 255
    let value = window_$code
    echo "precharge_window_{$code}_ns = $&value"
  end
  let figure = window_min / 1n
  echo "precharge_window_min_ns = $&figure"
  let figure = margin_min / 1n
  echo "release_margin_min_ns = $&figure"
  let figure = delay_min / 1n
  echo "precharge_delay_min_ns = $&figure"
  let figure = delay_max / 1n
  echo "precharge_delay_max_ns = $&figure"
  let figure = last_window_min / 1n
  echo "last_window_min_ns = $&figure"
  let figure = last_margin_min / 1n
  echo "last_release_margin_ns = $&figure"
  let figure = edge_a_min / 1n
  echo "edge_delay_a_ns = $&figure"
  let figure = edge_b_min / 1n
  echo "edge_delay_b_ns = $&figure"
else
  echo "ERROR: timing bench left measures without an event or a precharge in a held input, so it prints no figure"
end
.endc
.end
