.subckt amp_lin INP INN OUTP OUTN CLKA CLKX CLKXB PRE_B TA0 TA1 TA2 TA3 TA4 TA5 VREFP VREFN VDD VSS
* INPUT PAIR
XM1 D1 INP S1 VSS sg13_lv_nmos w=2.47u l=0.2u $ gm/Id near 10 at 0.9 V input; 1.3 times the 1.9 um pair, so that stage two reaches gain 2 at ss_cold
XM2 D2 INN S2 VSS sg13_lv_nmos w=2.47u l=0.2u $ matched to XM1
XR1 S1 X VSS rppd w=1.3u l=2.5u $ about 550 ohm, keeps gm*R near 0.4 with the wider pair
XR2 S2 X VSS rppd w=1.3u l=2.5u $ matched to XR1

* OUTPUT SWITCHES
* They open the drains while the tail is off, so that a precharged input cannot join the two sides of the held output.
XMC1 D1 CLKA OUTP VSS sg13_lv_nmos w=16u l=0.13u ng=2 $ cascode while on, keeps the input device saturated at full scale; the inner diffusion of two fingers faces D1
XMC2 D2 CLKA OUTN VSS sg13_lv_nmos w=16u l=0.13u ng=2 $ matched to XMC1

* TAIL
* Always on, with its gate on VREFP so that it stays saturated and the drop depends little on the input common mode.
* The output switches alone start and stop the integration, so the internal nodes discharge to VSS between
* integrations and every integration starts from the same state.
XMT X VREFP VSS VSS sg13_lv_nmos w=2.34u l=0.3u $ most of the current, scaled with the pair to keep the 0.40 V drop at gain 2

* AUXILIARY PAIR
XMA1 X G1 VSS VSS sg13_lv_nmos w=3.25u l=0.13u $ square-law current that cancels the pair's compression, scaled with the pair
XMA2 X G2 VSS VSS sg13_lv_nmos w=3.25u l=0.13u $ matched to XMA1

* LEVEL SHIFT
* The gates follow the inputs through the switches while the amplifier waits, and drop by about 0.4 V when the plate
* steps from VREFP to VREFN at the start of the integration.
XTN1 INP CLKXB G1 VSS sg13_lv_nmos w=2u l=0.13u $ low half of the input range; 0.5 um left the load on CS(2) moving with its voltage at ss_cold
XTP1 INP CLKX G1 VDD sg13_lv_pmos w=2u l=0.13u $ passes the precharge level
XTN2 INN CLKXB G2 VSS sg13_lv_nmos w=2u l=0.13u $ matched to XTN1
XTP2 INN CLKX G2 VDD sg13_lv_pmos w=2u l=0.13u $ matched to XTP1
XCS1 G1 PLATE cap_cmim w=2.62u l=2.62u $ 10.7 fF, 1.3 times the area with the auxiliary gate, so the shift stays
XCS2 G2 PLATE cap_cmim w=2.62u l=2.62u $ matched to XCS1
XPP1 PLATE VSS cparasitic c=0.6f $ plate and wiring to substrate
XPD PLATE CLKX VREFP VDD sg13_lv_pmos w=0.5u l=0.13u $ plate driver, 15 fF load
XND PLATE CLKX VREFN VSS sg13_lv_nmos w=0.5u l=0.13u $ plate driver, 15 fF load

* PRECHARGE
XP1 OUTP PRE_B VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2 $ 200 ohm at tt; CS(k+1) reaches VDD within its 0.35 ns window at ss_cold; the inner diffusion faces OUTP
XP2 OUTN PRE_B VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2 $ matched to XP1

* OFFSET TRIM
* Offset-binary load trim on OUTP. A varactor is inverted, and loads OUTP, while its bit is low. Long and narrow
* devices keep the overlap capacitance, which no code removes, to about 6 fF.
XV0 TA0 OUTP TA0 VSS sg13_lv_nmos w=0.15u l=0.25u $ LSB, 0.32 fF on to off, 0.2 % of the load
XV1 TA1 OUTP TA1 VSS sg13_lv_nmos w=0.3u l=0.25u $ 2 LSB
XV2 TA2 OUTP TA2 VSS sg13_lv_nmos w=0.3u l=0.44u $ 4 LSB
XV3 TA3 OUTP TA3 VSS sg13_lv_nmos w=0.45u l=0.57u $ 8 LSB
XV4 TA4 OUTP TA4 VSS sg13_lv_nmos w=0.6u l=0.82u $ 16 LSB
XV5 TA5 OUTP TA5 VSS sg13_lv_nmos w=1u l=0.97u $ 32 LSB
XVB VSS OUTN VSS VSS sg13_lv_nmos w=1u l=1.33u $ balance, equals OUTP's bank at mid code

* WIRING
XW1 OUTP VSS cparasitic c=2f $ output routing to the next stage
XW2 OUTN VSS cparasitic c=2f $ matched to XW1
XW3 X VSS cparasitic c=0.5f $ tail node
.ends amp_lin
