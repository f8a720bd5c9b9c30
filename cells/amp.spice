.subckt amp INP INN OUTP OUTN CLKA PRE_B TA0 TA1 TA2 TA3 TA4 TA5 VREFP VDD VSS
* INPUT PAIR
XM1 D1 INP S1 VSS sg13_lv_nmos w=5.85u l=0.13u $ 1.3 times the 4.5 um pair, as in amp_lin, so that stage four reaches gain 2 at ss_cold
XM2 D2 INN S2 VSS sg13_lv_nmos w=5.85u l=0.13u $ matched to XM1
XR1 S1 X VSS rppd w=2.6u l=8.5u $ about 870 ohm, keeps gm*R near 1 with the wider pair
XR2 S2 X VSS rppd w=2.6u l=8.5u $ matched to XR1

* OUTPUT SWITCHES
* They open the drains while the tail is off, so that a precharged input cannot join the two sides of the held output.
XMC1 D1 CLKA OUTP VSS sg13_lv_nmos w=16u l=0.13u ng=2 $ cascode while on, keeps the input device saturated at full scale; the inner diffusion of two fingers faces D1
XMC2 D2 CLKA OUTN VSS sg13_lv_nmos w=16u l=0.13u ng=2 $ matched to XMC1

* TAIL
* Always on, with its gate on VREFP so that it stays saturated and the drop depends little on the input common mode.
* The output switches alone start and stop the integration, so the internal nodes discharge to VSS between
* integrations and every integration starts from the same state.
XMT X VREFP VSS VSS sg13_lv_nmos w=2.99u l=0.2u $ 234 uA, scaled with the pair to keep a 0.45 V drop at gain 2 and tt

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
XW3 X VSS cparasitic c=0.3f $ tail node
.ends amp
