* Bench clocks, staircase input and trim pins of the stage fixtures

* SUPPLIES AND REFERENCES
VDD supply 0 {vdd}
VREFP refp_source 0 {vrefp_level}
RREFP refp_source vrefp {rreference}
VREFN refn_source 0 {vrefn_level}
RREFN refn_source vrefn {rreference}

* CLOCKS
* Edges placed as clkgen gives them at tt in the whole converter, each from a 100 ohm driver with 50 ps edges. Times
* are from the clock edge that samples, 2 ns into the run and every period after it. The bench level is put on
* CS(k) only after the stage's own tamp has released its precharge early in phase B.
.func rise_at(offset) {2n+offset-tedge/2}
VPA pa_source 0 pulse(0 {vdd} {rise_at(0.367n)} {tedge} {tedge} {1.756n-tedge} {tperiod})
RPA pa_source pa 100
VPB pb_source 0 pulse(0 {vdd} {rise_at(2.369n-tperiod)} {tedge} {tedge} {1.783n-tedge} {tperiod})
RPB pb_source pb 100
VEA edgea_source 0 pulse(0 {vdd} {rise_at(0.857n)} {tedge} {tedge} {1.337n-tedge} {tperiod})
REA edgea_source edgea 100
VEB edgeb_source 0 pulse(0 {vdd} {rise_at(2.876n-tperiod)} {tedge} {tedge} {1.384n-tedge} {tperiod})
REB edgeb_source edgeb 100
VCS clks_source 0 pulse(0 {vdd} {rise_at(2.209n-tperiod)} {tedge} {tedge} {1.811n-tedge} {tperiod})
RCS clks_source clks 100
VP6 pre6b_source 0 pulse({vdd} 0 {rise_at(2.789n-tperiod)} {tedge} {tedge} {1.387n-tedge} {tperiod})
RP6 pre6b_source pre6b 100
VLD load_source 0 pulse(0 {vdd} {rise_at(2.55n-tperiod)} {tedge} {tedge} {1.4n-tedge} {tperiod})
RLD load_source load 100
VLB loadb_source 0 pulse({vdd} 0 {rise_at(2.55n-tperiod)} {tedge} {tedge} {1.4n-tedge} {tperiod})
RLB loadb_source loadb 100

* INPUT
* The staircase file holds time, positive and negative level; each step takes 50 ps.
AIN %v([input_p input_n]) staircase
.model staircase filesource (file="staircase.txt" amploffset=[0 0] amplscale=[1 1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false)
RINP input_p vinp {rsource}
RINN input_n vinn {rsource}

* TRIM AND CALIBRATION PINS
* TA switches from ta to ta_late halfway through the staircase, so that one run gives the offset at two codes.
.func bit(code, position) {vdd*(floor(code/2**position)-2*floor(code/2**(position+1)))}
VTC0 tc_0 0 {bit(tc, 0)}
VTC1 tc_1 0 {bit(tc, 1)}
VTC2 tc_2 0 {bit(tc, 2)}
VTC3 tc_3 0 {bit(tc, 3)}
VTC4 tc_4 0 {bit(tc, 4)}
VTC5 tc_5 0 {bit(tc, 5)}
VTA0 ta_0 0 pwl(0 {bit(ta, 0)} {tswitch} {bit(ta, 0)} {tswitch+tedge} {bit(ta_late, 0)})
VTA1 ta_1 0 pwl(0 {bit(ta, 1)} {tswitch} {bit(ta, 1)} {tswitch+tedge} {bit(ta_late, 1)})
VTA2 ta_2 0 pwl(0 {bit(ta, 2)} {tswitch} {bit(ta, 2)} {tswitch+tedge} {bit(ta_late, 2)})
VTA3 ta_3 0 pwl(0 {bit(ta, 3)} {tswitch} {bit(ta, 3)} {tswitch+tedge} {bit(ta_late, 3)})
VTA4 ta_4 0 pwl(0 {bit(ta, 4)} {tswitch} {bit(ta, 4)} {tswitch+tedge} {bit(ta_late, 4)})
VTA5 ta_5 0 pwl(0 {bit(ta, 5)} {tswitch} {bit(ta, 5)} {tswitch+tedge} {bit(ta_late, 5)})
VTG0 tg_0 0 {bit(tg, 0)}
VTG1 tg_1 0 {bit(tg, 1)}
VTG2 tg_2 0 {bit(tg, 2)}
VTG3 tg_3 0 {bit(tg, 3)}
VTG4 tg_4 0 {bit(tg, 4)}
VTG5 tg_5 0 {bit(tg, 5)}
VTG6 tg_6 0 {bit(tg, 6)}
VTG7 tg_7 0 {bit(tg, 7)}
VZERO zero 0 {vdd*zero}
VTEST test 0 {vdd*test}
VHOLD hold 0 {vdd*hold}
VPOL pol 0 {vdd*pol}

* FIXTURE
XFIX vinp vinn pa pb edgea edgeb clks load loadb pre6b vrefp vrefn tc_0 tc_1 tc_2 tc_3 tc_4 tc_5
+ ta_0 ta_1 ta_2 ta_3 ta_4 ta_5 tg_0 tg_1 tg_2 tg_3 tg_4 tg_5 tg_6 tg_7 zero test hold pol dp supply 0 fixture
