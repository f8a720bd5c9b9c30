* tamp: CLKA's width at half VDD against the gain code, four copies of the cell taking a quarter of the codes each
.include levels.spice
.param code=0

* SOURCES
VDD supply 0 {vdd}
VREFP refp_source 0 {vrefp_level}
RREFP refp_source vrefp {rreference}
VSTART start_source 0 pulse(0 {vdd} 0.3n {tedge} {tedge} {tperiod/2-tedge} {tperiod})
* Each copy has its own 100 ohm driver, so that one copy's output edges do not kick the START of another. RELEASE
* stays low, because the run ends before START falls.
.func bit(value, position) {vdd*(floor(value/2**position)-2*floor(value/2**(position+1)))}

* COPY 0, CODES 0 TO 63
VTG0_0 tg0_0 0 {bit(code+0, 0)}
VTG0_1 tg0_1 0 {bit(code+0, 1)}
VTG0_2 tg0_2 0 {bit(code+0, 2)}
VTG0_3 tg0_3 0 {bit(code+0, 3)}
VTG0_4 tg0_4 0 {bit(code+0, 4)}
VTG0_5 tg0_5 0 {bit(code+0, 5)}
VTG0_6 tg0_6 0 {bit(code+0, 6)}
VTG0_7 tg0_7 0 {bit(code+0, 7)}
RSTART0 start_source start0 100
XT0 start0 0 tg0_0 tg0_1 tg0_2 tg0_3 tg0_4 tg0_5 tg0_6 tg0_7 clka0 preb0 clkx0 clkxb0 vrefp supply 0 tamp
* Two output switches of 4 um and the PRE_B gates of an amplifier
CA0 clka0 0 15f
CP0 preb0 0 20f

* COPY 1, CODES 64 TO 127
VTG1_0 tg1_0 0 {bit(code+64, 0)}
VTG1_1 tg1_1 0 {bit(code+64, 1)}
VTG1_2 tg1_2 0 {bit(code+64, 2)}
VTG1_3 tg1_3 0 {bit(code+64, 3)}
VTG1_4 tg1_4 0 {bit(code+64, 4)}
VTG1_5 tg1_5 0 {bit(code+64, 5)}
VTG1_6 tg1_6 0 {bit(code+64, 6)}
VTG1_7 tg1_7 0 {bit(code+64, 7)}
RSTART1 start_source start1 100
XT1 start1 0 tg1_0 tg1_1 tg1_2 tg1_3 tg1_4 tg1_5 tg1_6 tg1_7 clka1 preb1 clkx1 clkxb1 vrefp supply 0 tamp
* Two output switches of 4 um and the PRE_B gates of an amplifier
CA1 clka1 0 15f
CP1 preb1 0 20f

* COPY 2, CODES 128 TO 191
VTG2_0 tg2_0 0 {bit(code+128, 0)}
VTG2_1 tg2_1 0 {bit(code+128, 1)}
VTG2_2 tg2_2 0 {bit(code+128, 2)}
VTG2_3 tg2_3 0 {bit(code+128, 3)}
VTG2_4 tg2_4 0 {bit(code+128, 4)}
VTG2_5 tg2_5 0 {bit(code+128, 5)}
VTG2_6 tg2_6 0 {bit(code+128, 6)}
VTG2_7 tg2_7 0 {bit(code+128, 7)}
RSTART2 start_source start2 100
XT2 start2 0 tg2_0 tg2_1 tg2_2 tg2_3 tg2_4 tg2_5 tg2_6 tg2_7 clka2 preb2 clkx2 clkxb2 vrefp supply 0 tamp
* Two output switches of 4 um and the PRE_B gates of an amplifier
CA2 clka2 0 15f
CP2 preb2 0 20f

* COPY 3, CODES 192 TO 255
VTG3_0 tg3_0 0 {bit(code+192, 0)}
VTG3_1 tg3_1 0 {bit(code+192, 1)}
VTG3_2 tg3_2 0 {bit(code+192, 2)}
VTG3_3 tg3_3 0 {bit(code+192, 3)}
VTG3_4 tg3_4 0 {bit(code+192, 4)}
VTG3_5 tg3_5 0 {bit(code+192, 5)}
VTG3_6 tg3_6 0 {bit(code+192, 6)}
VTG3_7 tg3_7 0 {bit(code+192, 7)}
RSTART3 start_source start3 100
XT3 start3 0 tg3_0 tg3_1 tg3_2 tg3_3 tg3_4 tg3_5 tg3_6 tg3_7 clka3 preb3 clkx3 clkxb3 vrefp supply 0 tamp
* Two output switches of 4 um and the PRE_B gates of an amplifier
CA3 clka3 0 15f
CP3 preb3 0 20f

* One code step is about 2.5 ps, so the time step is held to 10 ps. At 50 ps the interpolated edges of
* different copies disagreed by about one step.
.tran 10p 2.2n
.control
let count = 0
while count < 64
  alterparam code = $&count
  reset
  run
  let half = vecmax(v(start0)) / 2
  set half = "$&half"
  let width0 = -1
  meas tran width0 trig v(clka0) val=$half rise=1 targ v(clka0) val=$half fall=1
  let code0 = count + 0
  echo "tamp $&code0 $&width0"
  let width1 = -1
  meas tran width1 trig v(clka1) val=$half rise=1 targ v(clka1) val=$half fall=1
  let code1 = count + 64
  echo "tamp $&code1 $&width1"
  let width2 = -1
  meas tran width2 trig v(clka2) val=$half rise=1 targ v(clka2) val=$half fall=1
  let code2 = count + 128
  echo "tamp $&code2 $&width2"
  let width3 = -1
  meas tran width3 trig v(clka3) val=$half rise=1 targ v(clka3) val=$half fall=1
  let code3 = count + 192
  echo "tamp $&code3 $&width3"
  let count = count + 1
end
.endc
.end
