.subckt tamp START RELEASE TG0 TG1 TG2 TG3 TG4 TG5 TG6 TG7 CLKA PRE_B CLKX CLKXB VREFP VDD VSS

* RAMP CURRENT
* The ramp is charged from a copy of the amplifiers' tail current, so Tamp stretches where the tails and the
* amplifiers' transconductance are weak. A plain copy overshoots, because Gm moves less than the tail current over
* the corners. The trip near VDD - |Vtp| and the slow detector edge take back the excess.
XN1 bias VREFP VSS VSS sg13_lv_nmos w=0.15u l=1.5u $ 5.3 uA at tt, moves with amp_lin's tail within 1 % at ss_cold and ff_hot
XP1 bias bias VDD VDD sg13_lv_pmos w=0.5u l=0.5u $ mirror input, long for matching
XP2 source bias VDD VDD sg13_lv_pmos w=4.4u l=0.5u $ 8.8 times the replica, keeps Tamp at code 255 inside the precharge budget at ss_cold
XP3 ramp start_n source VDD sg13_lv_pmos w=1u l=0.13u $ passes the ramp current while START is high

* RAMP
XN2 start_n START VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ drives only the switch and the reset device
XP4 start_n START VDD VDD sg13_lv_pmos w=1u l=0.13u $ drives only the switch and the reset device
XN3 ramp start_n VSS VSS sg13_lv_nmos w=1u l=0.13u $ empties the largest ramp load well inside the low phase
XC1 ramp VSS cap_cmim w=1.495u l=1.495u $ sets Tamp at code 0
XW1 ramp VSS cparasitic c=2f $ ramp wiring and top plates

* GAIN TRIM, BITS 0 TO 3
* Each LSB is a minimum cmim in series with a bottom-plate cap, so its load step is Ca^2/(Ca+Cb).
* The switch only shorts the bottom plate, and its width keeps Ron*Cb far below the ramp time.
XN4 trim0 TG0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ keeps Ron*Cb near 10 ps
XC2 ramp trim0 cap_cmim w=1.14u l=1.15u $ minimum cmim
XC3 trim0 VSS cap_cmim w=4.04u l=4.04u $ step 1/32 of a unit
XW2 trim0 VSS cparasitic c=0.75f $ plates and wiring
XN5 trim1 TG1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ keeps Ron*Cb near 10 ps
XC4 ramp trim1 cap_cmim w=1.14u l=1.15u $ minimum cmim
XC5 trim1 VSS cap_cmim w=2.69u l=2.69u $ step 1/16 of a unit
XW3 trim1 VSS cparasitic c=0.47f $ plates and wiring
XN6 trim2 TG2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ keeps Ron*Cb near 10 ps
XC6 ramp trim2 cap_cmim w=1.14u l=1.15u $ minimum cmim
XC7 trim2 VSS cap_cmim w=1.655u l=1.655u $ step 1/8 of a unit
XW4 trim2 VSS cparasitic c=0.33f $ plates and wiring
XN7 trim3 TG3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ small Cb needs no width
XC8 ramp trim3 cap_cmim w=1.275u l=1.275u $ step 1/4 of a unit
XC9 trim3 VSS cap_cmim w=1.195u l=1.195u $ near minimum area
XW5 trim3 VSS cparasitic c=0.30f $ plates and wiring

* GAIN TRIM, BIT 4
XN8 trim4 TG4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum switch
XC10 ramp trim4 cap_cmim w=1.355u l=1.355u $ half a unit, trimmed for the junction of its switch
XW6 trim4 VSS cparasitic c=0.26f $ plates and wiring

* GAIN TRIM, BITS 5 TO 7
* Bits 5, 6 and 7 are 1, 2 and 4 copies of one unit cell (cap, switch finger, bottom-plate wire), so
* every parasitic scales with the bit weight and the mid-code steps depend only on the unit matching
* bits 0 to 4. A thermometer group would need a decoder of more devices than the whole delay line.
XN9 trim5 TG5 VSS VSS sg13_lv_nmos w=0.4u l=0.13u m=1 $ unit switch
XC11 ramp trim5 cap_cmim w=1.89u l=1.89u $ unit, 32 LSB
XW7 trim5 VSS cparasitic c=0.31f $ one unit of plate and wiring
XN10 trim6 TG6 VSS VSS sg13_lv_nmos w=0.4u l=0.13u m=2 $ two unit switches
XC12 ramp trim6 cap_cmim w=1.89u l=1.89u $ unit
XC13 ramp trim6 cap_cmim w=1.89u l=1.89u $ unit
XW8 trim6 VSS cparasitic c=0.63f $ two units of plate and wiring
XN11 trim7 TG7 VSS VSS sg13_lv_nmos w=0.4u l=0.13u m=4 $ four unit switches
XC14 ramp trim7 cap_cmim w=1.89u l=1.89u $ unit
XC15 ramp trim7 cap_cmim w=1.89u l=1.89u $ unit
XC16 ramp trim7 cap_cmim w=1.89u l=1.89u $ unit
XC17 ramp trim7 cap_cmim w=1.89u l=1.89u $ unit
XW9 trim7 VSS cparasitic c=1.25f $ four units of plate and wiring

* TRIP DETECTOR
* A ratioed stage that trips where its PMOS turns off. The weak pull-down then empties TRIP_B slowly, and that
* delay grows at the slow corner, which is part of the tracking above.
XP5 trip_b ramp VDD VDD sg13_lv_pmos w=0.7u l=0.13u $ outweighs the pull-down until the ramp nears VDD-|Vtp|
XN12 trip_b START VSS VSS sg13_lv_nmos w=0.15u l=2.7u $ weak pull-down, sets the detector's share of Tamp
XN13 trip trip_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ sharpens the slow detector edge
XP6 trip trip_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ sharpens the slow detector edge
XN14 stop_b trip VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ second sharpening stage
XP7 stop_b trip VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ second sharpening stage

* OUTPUTS
XN15 CLKXB START run_mid VSS sg13_lv_nmos w=3u l=0.13u $ CLKA rises two gates after START
XN16 run_mid stop_b VSS VSS sg13_lv_nmos w=3u l=0.13u $ stack matched to the START device
XP8 CLKXB START VDD VDD sg13_lv_pmos w=3u l=0.13u $ ends CLKA when START falls
XP9 CLKXB stop_b VDD VDD sg13_lv_pmos w=5u l=0.13u $ stop edge of CLKA, CLKX and PRE_B
XN17 CLKA CLKXB VSS VSS sg13_lv_nmos w=6.5u l=0.13u $ sized with the two 16 um output switches, so that CLKA keeps its lag behind CLKXB
XP10 CLKA CLKXB VDD VDD sg13_lv_pmos w=13u l=0.13u $ twice XN17
XN18 CLKX CLKXB VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ fall under 50 ps into 4 fF
XP11 CLKX CLKXB VDD VDD sg13_lv_pmos w=1.6u l=0.13u $ rise under 50 ps into 4 fF

* PRECHARGE
* PRE_B falls after CLKA and stays low through the rest of the phase and the non-overlap, until RELEASE, the phase
* of the stage before, rises just ahead of that stage's CLKA. RAN is set while CLKA is high and cleared by RELEASE,
* so PRE_B cannot fall in the non-overlap before the stage's own phase, and it still falls where the end of START cuts
* the integration short. PRE_B and CLKA both follow CLKXB, and CLKA's driver is sized with the output switches, which
* keeps PRE_B 18 to 39 ps behind CLKA over the corners.
XP12 ran CLKXB VDD VDD sg13_lv_pmos w=1u l=0.13u $ sets RAN while CLKA is high
XP19 ran start_n VDD VDD sg13_lv_pmos w=0.3u l=1u $ outweighs the keeper while START is high, which gives the operating point one solution
XN19 ran RELEASE VSS VSS sg13_lv_nmos w=1u l=0.13u $ clears RAN in the other phase
XN22 ran_b ran VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ keeper inverter
XP13 ran_b ran VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ keeper inverter
XN23 ran ran_b VSS VSS sg13_lv_nmos w=0.15u l=3u $ weak keeper, the set devices override it
XP15 ran ran_b VDD VDD sg13_lv_pmos w=0.15u l=0.5u $ weak keeper, the clear NMOS overrides it
XN24 release_b RELEASE VSS VSS sg13_lv_nmos w=12u l=0.13u $ switches early on the slow phase edge, drives 31.5 um of gates
XP16 release_b RELEASE VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ rise is not timed
XN20 PRE_B CLKXB pre_mid VSS sg13_lv_nmos w=9u l=0.13u $ fall stack, sets the lag behind CLKA
XN21 pre_mid release_b pre_low VSS sg13_lv_nmos w=7.5u l=0.13u $ opens the stack as the release PMOS turns on
XN25 pre_low ran VSS VSS sg13_lv_nmos w=9u l=0.13u $ fall stack
XP14 PRE_B release_b VDD VDD sg13_lv_pmos w=24u l=0.13u $ release ahead of the next CLKA into about 60 fF
XP17 PRE_B CLKXB VDD VDD sg13_lv_pmos w=1u l=0.13u $ holds PRE_B while CLKA is high
XP18 PRE_B ran VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ holds PRE_B before CLKA rises
.ends tamp
