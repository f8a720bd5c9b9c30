* steps: residue DAC steps, test steps and input-short time constants with their real loads
.include levels.spice

* SUPPLIES AND REFERENCES
VDD supply 0 {vdd}
VREFP refp_source 0 {vrefp_level}
RREFP refp_source vrefp {rreference}
VREFN refn_source 0 {vrefn_level}
RREFN refn_source vrefn {rreference}

* STAGE CLOCKS
* Every cycle lasts 3 ns. The DAC's own amplifier precharges its outputs for 0.35 ns, the shortest window in the
* plan (from the operating point in the first cycle), integrates once to bring them to their working common mode,
* and is idle when the DAC edge comes, except in the fifth cycle, where the edge falls inside the integration as in
* conversion. amp_lin integrates 1.0 ns, a 0.38 V drop at tt, near its drop at gain 2. The plain amplifiers integrate
* 0.82 ns, which brings their top plates to within 30 mV of amp_lin's at every corner, because at ss_cold the steps
* move by about 1.8 % for 0.1 V of common mode. The sixth cycle only precharges.
VPRE pre_source 0 pulse(0 {vdd} 0.4n {tedge} {tedge} 2.55n 3n)
RPRE pre_source pre_b 50
VCLKA clka_source 0 pulse(0 {vdd} 0.5n {tedge} {tedge} 1.0n 3n)
RCLKA clka_source clka 50
VCLKXB clkxb_source 0 pulse({vdd} 0 0.5n {tedge} {tedge} 1.0n 3n)
RCLKXB clkxb_source clkxb 50
VCLKP clkp_source 0 pulse(0 {vdd} 0.5n {tedge} {tedge} 0.82n 3n)
RCLKP clkp_source clkp 50
VEDGE edge_source 0 pwl(0 0 1.95n 0 2.0n {vdd} 2.6n {vdd} 2.65n 0 4.95n 0 5.0n {vdd} 5.6n {vdd} 5.65n 0
+ 7.95n 0 8.0n {vdd} 8.6n {vdd} 8.65n 0 10.95n 0 11.0n {vdd} 11.6n {vdd} 11.65n 0 13.0n 0 13.05n {vdd} 14.6n {vdd}
+ 14.65n 0)
REDGE edge_source edge 100

* STAGE CONTROLS
* Cycle 1 subtracts, 2 and 3 inject the test level in both polarities with the decision held, 4 charges the top
* plates apart and then shorts them, 5 converts an input just beyond full scale.
VDP dp_source 0 {vdd}
RDP dp_source dp 100
VDN dn_source 0 0
RDN dn_source dn 100
VHOLD hold_source 0 pwl(0 0 3.5n 0 3.55n {vdd} 12.5n {vdd} 12.55n 0)
RHOLD hold_source hold 100
VTEST test_source 0 pwl(0 0 3.5n 0 3.55n {vdd} 9.5n {vdd} 9.55n 0)
RTEST test_source test 100
VPOL pol_source 0 pwl(0 0 6.5n 0 6.55n {vdd} 9.5n {vdd} 9.55n 0)
RPOL pol_source pol 100
VZERO zero_source 0 pwl(0 0 10.95n 0 11.0n {vdd} 12.0n {vdd} 12.05n 0)
RZERO zero_source zero 100

* STAGE INPUTS
* Every amplifier input sits at the bench common mode, which is also near the output common mode of stage one.
VA1P a1p_source 0 pwl(0 {vcm_in} 9.0n {vcm_in} 9.05n {vcm_in+0.05} 12.0n {vcm_in+0.05} 12.05n {vcm_in+0.165})
RA1P a1p_source a1p {rsource}
VA1N a1n_source 0 pwl(0 {vcm_in} 9.0n {vcm_in} 9.05n {vcm_in-0.05} 12.0n {vcm_in-0.05} 12.05n {vcm_in-0.165})
RA1N a1n_source a1n {rsource}
VAKP akp_source 0 pwl(0 {vcm_in} 9.0n {vcm_in} 9.05n {vcm_in+0.05} 12.0n {vcm_in+0.05}
+ 12.05n {vcm_in+0.165})
RAKP akp_source akp {rsource}
VAKN akn_source 0 pwl(0 {vcm_in} 9.0n {vcm_in} 9.05n {vcm_in-0.05} 12.0n {vcm_in-0.05}
+ 12.05n {vcm_in-0.165})
RAKN akn_source akn {rsource}

* SAMPLER CLOCK AND CONTROLS
* Cycle 1 is the reference, 2 and 3 inject the test level in both polarities, 4 samples 0.2 V, and ZERO, raised
* during its hold, shorts the held sample when cycle 5 starts to track. The sampler tracks in the first half of
* every cycle.
VCLKS clks_source 0 pulse(0 {vdd} 0 {tedge} {tedge} 1.5n 3n)
RCLKS clks_source clks 50
VTESTS tests_source 0 pwl(0 0 3.5n 0 3.55n {vdd} 9.5n {vdd} 9.55n 0)
RTESTS tests_source test_s 100
VPOLS pols_source 0 pwl(0 0 6.5n 0 6.55n {vdd} 9.5n {vdd} 9.55n 0)
RPOLS pols_source pol_s 100
VZEROS zeros_source 0 pwl(0 0 10.85n 0 10.9n {vdd})
RZEROS zeros_source zero_s 100
VINP inp_source 0 pwl(0 {vcm_in} 9.5n {vcm_in} 9.55n {vcm_in+0.1} 12.5n {vcm_in+0.1} 12.55n {vcm_in})
RINP inp_source vinp {rsource}
VINN inn_source 0 pwl(0 {vcm_in} 9.5n {vcm_in} 9.55n {vcm_in-0.1} 12.5n {vcm_in-0.1} 12.55n {vcm_in})
RINN inn_source vinn {rsource}

* SAMPLER AND STAGE-ONE INPUTS
XS vinp vinn v1p v1n clks zero_s test_s pol_s vrefp vrefn supply 0 sampler
XC1 v1p v1n 0 0 c1p c1n 0 0 0 0 0 0 supply 0 comparator
XL1 v1p v1n supply supply 0 0 supply supply 0 0 0 0 0 supply vrefp vrefn supply 0 amp_lin

* DAC 1 INTO CS(2)
XA1 a1p a1n v2n v2p clka clka clkxb pre_b 0 0 0 0 0 supply vrefp vrefn supply 0 amp_lin
XD1 v2p v2n dp dn edge pre_b hold zero test pol vrefp vrefn supply 0 res_dac1
XC2 v2p v2n 0 0 c2p c2n 0 0 0 0 0 0 supply 0 comparator
XL2 v2p v2n supply supply 0 0 supply supply 0 0 0 0 0 supply vrefp vrefn supply 0 amp_lin

* DAC 2 INTO CS(3)
XA2 akp akn v3n v3p clka clka clkxb pre_b 0 0 0 0 0 supply vrefp vrefn supply 0 amp_lin
XD2 v3p v3n dp dn edge pre_b hold zero test pol vrefp vrefn supply 0 res_dac
XC3 v3p v3n 0 0 c3p c3n 0 0 0 0 0 0 supply 0 comparator
XL3 v3p v3n supply supply 0 supply 0 0 0 0 0 supply vrefp supply 0 amp

* DAC 3 INTO CS(4)
XA3 akp akn v4n v4p clkp pre_b 0 0 0 0 0 supply vrefp supply 0 amp
XD3 v4p v4n dp dn edge pre_b hold zero test pol vrefp vrefn supply 0 res_dac
XC4 v4p v4n 0 0 c4p c4n 0 0 0 0 0 0 supply 0 comparator
XL4 v4p v4n supply supply 0 supply 0 0 0 0 0 supply vrefp supply 0 amp

* DAC 4 INTO CS(5)
XA4 akp akn v5n v5p clkp pre_b 0 0 0 0 0 supply vrefp supply 0 amp
XD4 v5p v5n dp dn edge pre_b hold zero test pol vrefp vrefn supply 0 res_dac
XC5 v5p v5n 0 0 c5p c5n 0 0 0 0 0 0 supply 0 comparator
XL5 v5p v5n supply supply 0 supply 0 0 0 0 0 supply vrefp supply 0 amp

* DAC 5 INTO CS(6)
* Its TEST pin is grounded as in the pipeline, and the dummy amplifier is wired as there.
XA5 akp akn v6n v6p clkp pre_b 0 0 0 0 0 supply vrefp supply 0 amp
XD5 v6p v6n dp dn edge pre_b hold zero 0 pol vrefp vrefn supply 0 res_dac
XC6 v6p v6n 0 0 c6p c6n 0 0 0 0 0 0 supply 0 comparator
XL6 v6p v6n supply supply 0 supply supply supply supply supply supply supply vrefp supply 0 amp

.tran 50p 15.8n
.control
set num_threads=1
save v(v1p) v(v1n) v(v2p) v(v2n) v(v3p) v(v3n) v(v4p) v(v4n) v(v5p) v(v5n) v(v6p) v(v6n)
run
* Every measure starts from -999, which it keeps if it finds no event.
set missing = 0

* SAMPLER TEST STEP AND SHORT
let diff1 = v(v1p) - v(v1n)
let mode1 = (v(v1p) + v(v1n)) / 2
let m_ref = -999
let m_pos = -999
let m_neg = -999
let c_ref = -999
let c_pos = -999
let c_neg = -999
let m_start = -999
let m_e2 = -999
let m_e3 = -999
meas tran m_ref find diff1 at=2.9n
meas tran m_pos find diff1 at=5.9n
meas tran m_neg find diff1 at=8.9n
meas tran c_ref find mode1 at=2.9n
meas tran c_pos find mode1 at=5.9n
meas tran c_neg find mode1 at=8.9n
meas tran m_start find diff1 at=11.95n
let target2 = m_start * exp(-2)
let target3 = m_start * exp(-3)
meas tran m_e2 when diff1=$&target2 fall=1 from=11.95n
meas tran m_e3 when diff1=$&target3 fall=1 from=11.95n
foreach name m_ref m_pos m_neg c_ref c_pos c_neg m_start m_e2 m_e3
  if $name = -999
    echo "steps: measure $name of the sampler found no event"
    set missing = 1
  end
end
let test_1 = 1000 * (m_pos - m_neg) / 2
let shift_1 = 1000 * (abs(c_pos - c_ref) + abs(c_neg - c_ref) + abs(abs(c_pos - c_ref) - abs(c_neg - c_ref))) / 2
let tau_1 = (m_e3 - m_e2) / 1n
if m_start < 0.1
  echo "steps: the sampler held $&m_start V before its short, too little to time it"
  set missing = 1
end

* DAC STEPS, TEST STEPS AND SHORTS
* Memory is the idle level of the second cycle, after the subtraction, against that of the first.
let top_max = 0
let index = 1
while index < 6
  set stage = "$&index"
  let next = index + 1
  set node = "$&next"
  let diff = v(v{$node}p) - v(v{$node}n)
  let mode = (v(v{$node}p) + v(v{$node}n)) / 2
  foreach name d_sb d_sa t_pb t_pa t_nb t_na c_pb c_pa c_nb c_na z_start z_e2 z_e3 top_p top_n
    let $name = -999
  end
  meas tran d_sb find diff at=1.9n
  meas tran d_sa find diff at=2.95n
  meas tran t_pb find diff at=4.9n
  meas tran t_pa find diff at=5.95n
  meas tran t_nb find diff at=7.9n
  meas tran t_na find diff at=8.95n
  meas tran c_pb find mode at=4.9n
  meas tran c_pa find mode at=5.95n
  meas tran c_nb find mode at=7.9n
  meas tran c_na find mode at=8.95n
  meas tran z_start find diff at=10.9n
  let target2 = z_start * exp(-2)
  let target3 = z_start * exp(-3)
  meas tran z_e2 when diff=$&target2 fall=1 from=10.9n
  meas tran z_e3 when diff=$&target3 fall=1 from=10.9n
  meas tran top_p max v(v{$node}p)
  meas tran top_n max v(v{$node}n)
  foreach name d_sb d_sa t_pb t_pa t_nb t_na c_pb c_pa c_nb c_na z_start z_e2 z_e3 top_p top_n
    if $name = -999
      echo "steps: measure $name of DAC $stage found no event"
      set missing = 1
    end
  end
  if z_start < 0.1
    echo "steps: CS($node) held $&z_start V before its short, too little to time it"
    set missing = 1
  end
  let dac_$stage = 1000 * (d_sb - d_sa)
  let memory_$stage = 1000 * (t_pb - d_sb)
  let test_$node = 1000 * ((t_pa - t_pb) + (t_nb - t_na)) / 2
  let shift_$node = 1000 * (abs(c_pa - c_pb) + abs(c_na - c_nb) + abs(abs(c_pa - c_pb) - abs(c_na - c_nb))) / 2
  let tau_$node = (z_e3 - z_e2) / 1n
  let top_max = (top_max + top_p + abs(top_max - top_p)) / 2
  let top_max = (top_max + top_n + abs(top_max - top_n)) / 2
  let index = index + 1
end

* FIGURES
if $missing = 0
  let largest = dac_1
  let smallest = dac_1
  foreach stage 2 3 4 5
    let largest = (largest + dac_$stage + abs(largest - dac_$stage)) / 2
    let smallest = (smallest + dac_$stage - abs(smallest - dac_$stage)) / 2
  end
  let spread = 100 * (largest / smallest - 1)
  echo "dac_step_1_mv = $&dac_1"
  echo "dac_step_2_mv = $&dac_2"
  echo "dac_step_3_mv = $&dac_3"
  echo "dac_step_4_mv = $&dac_4"
  echo "dac_step_5_mv = $&dac_5"
  echo "dac_step_spread_pct = $&spread"
  echo "dac_memory_1_mv = $&memory_1"
  echo "dac_memory_2_mv = $&memory_2"
  echo "dac_memory_3_mv = $&memory_3"
  echo "dac_memory_4_mv = $&memory_4"
  echo "dac_memory_5_mv = $&memory_5"
  echo "test_step_1_mv = $&test_1"
  echo "test_step_2_mv = $&test_2"
  echo "test_step_3_mv = $&test_3"
  echo "test_step_4_mv = $&test_4"
  echo "test_step_5_mv = $&test_5"
  echo "test_cm_shift_1_mv = $&shift_1"
  echo "test_cm_shift_2_mv = $&shift_2"
  echo "test_cm_shift_3_mv = $&shift_3"
  echo "test_cm_shift_4_mv = $&shift_4"
  echo "test_cm_shift_5_mv = $&shift_5"
  echo "zero_tau_1_ns = $&tau_1"
  echo "zero_tau_2_ns = $&tau_2"
  echo "zero_tau_3_ns = $&tau_3"
  echo "zero_tau_4_ns = $&tau_4"
  echo "zero_tau_5_ns = $&tau_5"
  echo "zero_tau_6_ns = $&tau_6"
  echo "top_plate_max_v = $&top_max"
else
  echo "ERROR: steps bench left measures without an event, so it prints no figure"
end
.endc
.end
