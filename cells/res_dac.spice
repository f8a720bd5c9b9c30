.subckt res_dac TOPP TOPN DP DN EDGE PRE_B HOLD ZERO TEST POL VREFP VREFN VDD VSS
* RESET PHASE
* PRE follows PRE_B inverted, and PRL is PRE_B again through its own inverter, with the drive for the PMOS gates.
* Every switched plate returns and the top plates are equalized as soon as the precharge starts, so that the return
* kicks have settled before it ends. Through the enable latch alone the halves returned 0.3 to 0.5 ns late, after the
* precharge had brought the top plates to VDD, and were still moving when it ended.
XIR1 PRE PRE_B VSS VSS sg13_lv_nmos w=2u l=0.13u $ releases the return NMOS
XIR2 PRE PRE_B VDD VDD sg13_lv_pmos w=8u l=0.13u $ rises 40 ps after PRE_B falls at ss_cold, into 25 fF
XIR3 PRA PRE_B VSS VSS sg13_lv_nmos w=1u l=0.13u $ keeps the PRL driver off PRE
XIR4 PRA PRE_B VDD VDD sg13_lv_pmos w=2u l=0.13u $ keeps the PRL driver off PRE
XIR5 PRL PRA VSS VSS sg13_lv_nmos w=4u l=0.13u $ drives 30 fF of PMOS gates and series NMOS
XIR6 PRL PRA VDD VDD sg13_lv_pmos w=4u l=0.13u $ turns the return and equalizer PMOS off before the next integration

* ENABLE LATCH
* A NOR latch set by EDGE and cleared by PRE. ENB falls one gate after EDGE and drives the common-mode units, EN
* rises one gate later and drives the halves.
XLA1 ENB EDGE VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ ENB falls 55 ps after EDGE at ss_cold
XLA2 ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ holds ENB low once set
XLA3 LA1 EDGE VDD VDD sg13_lv_pmos w=2u l=0.13u $ series stack, only in the clear
XLA4 ENB EN LA1 VDD sg13_lv_pmos w=2u l=0.13u $ series stack, only in the clear
XLB1 EN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ holds EN low once cleared
XLB2 EN PRE VSS VSS sg13_lv_nmos w=4u l=0.13u $ clears EN 65 ps after PRE at ss_cold
XLB3 LB1 PRE VDD VDD sg13_lv_pmos w=4u l=0.13u $ series stack, EN rises 0.17 ns after ENB at ss_cold
XLB4 EN ENB LB1 VDD sg13_lv_pmos w=4u l=0.13u $ series stack, as XLB3

* SELECTION
* Settled before the edge, so that each half waits for one gate only. DEC enables the decision. HOLD, TEST and ZERO
* each keep the decision off the halves, and ZERO keeps the test level off too.
XIT1 TESTN TEST VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static, minimum
XIT2 TESTN TEST VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ static, minimum
XIP1 POLN POL VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static, minimum
XIP2 POLN POL VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ static, minimum
XSD1 DEC HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static NOR of HOLD, TEST and ZERO
XSD2 DEC TEST VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static NOR of HOLD, TEST and ZERO
XSD3 DEC ZERO VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static NOR of HOLD, TEST and ZERO
XSD4 SD1 ZERO VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ static NOR series stack
XSD5 SD2 TEST SD1 VDD sg13_lv_pmos w=0.6u l=0.13u $ static NOR series stack
XSD6 DEC HOLD SD2 VDD sg13_lv_pmos w=0.6u l=0.13u $ static NOR series stack
XID1 DECN DEC VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static, minimum
XID2 DECN DEC VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ static, minimum
XSA1 ADD DP VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ NOR of DP and DECN, settles within 0.1 ns of DP
XSA2 ADD DECN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ NOR of DP and DECN
XSA3 SA1 DECN VDD VDD sg13_lv_pmos w=1u l=0.13u $ series stack
XSA4 ADD DP SA1 VDD sg13_lv_pmos w=1u l=0.13u $ series stack
XSS1 SUB DN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ NOR of DN and DECN, settles within 0.1 ns of DN
XSS2 SUB DECN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ NOR of DN and DECN
XSS3 SS1 DECN VDD VDD sg13_lv_pmos w=1u l=0.13u $ series stack
XSS4 SUB DN SS1 VDD sg13_lv_pmos w=1u l=0.13u $ series stack
XSZ1 TZ TESTN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static NOR of TESTN and ZERO
XSZ2 TZ ZERO VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static NOR of TESTN and ZERO
XSZ3 SZ1 ZERO VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ static NOR series stack
XSZ4 TZ TESTN SZ1 VDD sg13_lv_pmos w=0.6u l=0.13u $ static NOR series stack
XIZT1 TZN TZ VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static, minimum
XIZT2 TZN TZ VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ static, minimum
XSP1 TP TZN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static NOR of TZN and POL
XSP2 TP POL VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static NOR of TZN and POL
XSP3 SP1 POL VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ static NOR series stack
XSP4 TP TZN SP1 VDD sg13_lv_pmos w=0.6u l=0.13u $ static NOR series stack
XSN1 TN TZN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static NOR of TZN and POLN
XSN2 TN POLN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static NOR of TZN and POLN
XSN3 SN1 POLN VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ static NOR series stack
XSN4 TN TZN SN1 VDD sg13_lv_pmos w=0.6u l=0.13u $ static NOR series stack
XSC1 CMAN DEC VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static NOR of DEC and TZ
XSC2 CMAN TZ VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static NOR of DEC and TZ
XSC3 SC1 TZ VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ static NOR series stack
XSC4 CMAN DEC SC1 VDD sg13_lv_pmos w=0.6u l=0.13u $ static NOR series stack

* RISING HALVES
* Each side has two halves of two units that rest at VREFN. A subtraction (DP high) raises both N halves, an addition
* both P halves, and the test level one half, on P for POL low and on N for POL high. Gate: NAND of EN and the
* selection, then an inverter between the references. An NMOS on PRE returns them before the latch has cleared.
XGAP1 XAP EN AP1 VSS sg13_lv_nmos w=2u l=0.13u $ OAI21, EN in series, pulls 15.5 um of driver gates to mid-rail 0.15 ns after EN at ss_cold
XGAP2 AP1 ADD VSS VSS sg13_lv_nmos w=2u l=0.13u $ OAI21, either selection
XGAP3 AP1 TP VSS VSS sg13_lv_nmos w=2u l=0.13u $ OAI21, either selection
XGAP4 XAP EN VDD VDD sg13_lv_pmos w=4u l=0.13u $ release, sized for 15.5 um of driver gates
XGAP5 AP2 ADD VDD VDD sg13_lv_pmos w=1u l=0.13u $ release, series stack
XGAP6 XAP TP AP2 VDD sg13_lv_pmos w=1u l=0.13u $ release, series stack
XGBP1 XBP EN BP1 VSS sg13_lv_nmos w=2u l=0.13u $ series stack, pulls 15.5 um of driver gates to mid-rail 0.15 ns after EN at ss_cold
XGBP2 BP1 ADD VSS VSS sg13_lv_nmos w=2u l=0.13u $ series stack
XGBP3 XBP EN VDD VDD sg13_lv_pmos w=4u l=0.13u $ release, sized for 15.5 um of driver gates
XGBP4 XBP ADD VDD VDD sg13_lv_pmos w=1u l=0.13u $ release
XGAN1 XAN EN AN1 VSS sg13_lv_nmos w=2u l=0.13u $ OAI21, EN in series, pulls 15.5 um of driver gates to mid-rail 0.15 ns after EN at ss_cold
XGAN2 AN1 SUB VSS VSS sg13_lv_nmos w=2u l=0.13u $ OAI21, either selection
XGAN3 AN1 TN VSS VSS sg13_lv_nmos w=2u l=0.13u $ OAI21, either selection
XGAN4 XAN EN VDD VDD sg13_lv_pmos w=4u l=0.13u $ release, sized for 15.5 um of driver gates
XGAN5 AN2 SUB VDD VDD sg13_lv_pmos w=1u l=0.13u $ release, series stack
XGAN6 XAN TN AN2 VDD sg13_lv_pmos w=1u l=0.13u $ release, series stack
XGBN1 XBN EN BN1 VSS sg13_lv_nmos w=2u l=0.13u $ series stack, pulls 15.5 um of driver gates to mid-rail 0.15 ns after EN at ss_cold
XGBN2 BN1 SUB VSS VSS sg13_lv_nmos w=2u l=0.13u $ series stack
XGBN3 XBN EN VDD VDD sg13_lv_pmos w=4u l=0.13u $ release, sized for 15.5 um of driver gates
XGBN4 XBN SUB VDD VDD sg13_lv_pmos w=1u l=0.13u $ release
XDAP1 BAP XAP VREFN VSS sg13_lv_nmos w=2.5u l=0.13u $ holds the rest level against the top plates' kicks
XDAP2 BAP XAP VREFP VDD sg13_lv_pmos w=13u l=0.13u $ only 0.8 V of drive, the step settles within 1 mV 0.70 ns after EDGE at ss_cold
XRAP BAP PRE VREFN VSS sg13_lv_nmos w=5u l=0.13u $ return, overrides the driver PMOS until EN falls
XDBP1 BBP XBP VREFN VSS sg13_lv_nmos w=2.5u l=0.13u $ holds the rest level against the top plates' kicks
XDBP2 BBP XBP VREFP VDD sg13_lv_pmos w=13u l=0.13u $ only 0.8 V of drive, the step settles within 1 mV 0.70 ns after EDGE at ss_cold
XRBP BBP PRE VREFN VSS sg13_lv_nmos w=5u l=0.13u $ return, overrides the driver PMOS until EN falls
XDAN1 BAN XAN VREFN VSS sg13_lv_nmos w=2.5u l=0.13u $ holds the rest level against the top plates' kicks
XDAN2 BAN XAN VREFP VDD sg13_lv_pmos w=13u l=0.13u $ only 0.8 V of drive, the step settles within 1 mV 0.70 ns after EDGE at ss_cold
XRAN BAN PRE VREFN VSS sg13_lv_nmos w=5u l=0.13u $ return, overrides the driver PMOS until EN falls
XDBN1 BBN XBN VREFN VSS sg13_lv_nmos w=2.5u l=0.13u $ holds the rest level against the top plates' kicks
XDBN2 BBN XBN VREFP VDD sg13_lv_pmos w=13u l=0.13u $ only 0.8 V of drive, the step settles within 1 mV 0.70 ns after EDGE at ss_cold
XRBN BBN PRE VREFN VSS sg13_lv_nmos w=5u l=0.13u $ return, overrides the driver PMOS until EN falls

* COMMON-MODE UNITS
* Two pairs of units, one unit on each side, that rest at VREFP and fall together, so that the halves' step keeps the
* common mode. Every decision drops both pairs, the test level pair A. Their return to VREFP is the slow edge, and
* being the same on both sides and in every conversion, whatever of it is left when the precharge ends is common mode
* only. Falling halves of one side each took 0.5 ns to return at ss_cold and left up to 15 mV of differential memory.
XGCA1 XCA ENB VSS VSS sg13_lv_nmos w=1u l=0.13u $ release
XGCA2 XCA CMAN VSS VSS sg13_lv_nmos w=1u l=0.13u $ release
XGCA3 CA1 CMAN VDD VDD sg13_lv_pmos w=3u l=0.13u $ series stack, raises 9 fF in 40 ps
XGCA4 XCA ENB CA1 VDD sg13_lv_pmos w=3u l=0.13u $ series stack, raises 9 fF in 40 ps
XGCB1 XCB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u $ release
XGCB2 XCB DECN VSS VSS sg13_lv_nmos w=1u l=0.13u $ release
XGCB3 CB1 DECN VDD VDD sg13_lv_pmos w=3u l=0.13u $ series stack, raises 9 fF in 40 ps
XGCB4 XCB ENB CB1 VDD sg13_lv_pmos w=3u l=0.13u $ series stack, raises 9 fF in 40 ps
XDCA1 BCA XCA DCA1 VSS sg13_lv_nmos w=1u l=0.13u $ series stack, falls about as fast as a half rises
XDCA2 DCA1 PRL VREFN VSS sg13_lv_nmos w=1u l=0.13u $ series stack, opens as the precharge starts
XDCA3 BCA XCA VREFP VDD sg13_lv_pmos w=4u l=0.13u $ holds the rest level against the top plates' 0.4 V fall
XDCA4 BCA PRL VREFP VDD sg13_lv_pmos w=3u l=0.13u $ return
XRCA BCA PRE VREFP VSS sg13_lv_nmos w=2u l=0.13u $ return, full gate drive up to 0.5 V
XDCB1 BCB XCB DCB1 VSS sg13_lv_nmos w=1u l=0.13u $ series stack, falls about as fast as a half rises
XDCB2 DCB1 PRL VREFN VSS sg13_lv_nmos w=1u l=0.13u $ series stack, opens as the precharge starts
XDCB3 BCB XCB VREFP VDD sg13_lv_pmos w=4u l=0.13u $ holds the rest level against the top plates' 0.4 V fall
XDCB4 BCB PRL VREFP VDD sg13_lv_pmos w=3u l=0.13u $ return
XRCB BCB PRE VREFP VSS sg13_lv_nmos w=2u l=0.13u $ return, full gate drive up to 0.5 V

* INPUT SHORT AND EQUALIZER
* ZERO shorts the next stage's input through a transmission gate, because the short must hold anywhere from 0.6 V
* to VDD. The equalizer joins the top plates while they precharge, which removes the differential part of the return
* kicks twice as fast as the precharge alone.
XIZ1 ZERON ZERO VSS VSS sg13_lv_nmos w=1u l=0.13u $ closes the short within 30 ps
XIZ2 ZERON ZERO VDD VDD sg13_lv_pmos w=1u l=0.13u $ closes the short within 30 ps
XIZ3 ZEROB ZERON VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ opening is not timed
XIZ4 ZEROB ZERON VDD VDD sg13_lv_pmos w=1u l=0.13u $ closes the short within 30 ps
XZSP TOPP ZERON TOPN VDD sg13_lv_pmos w=4u l=0.13u $ carries the short above mid-rail
XZSN TOPP ZEROB TOPN VSS sg13_lv_nmos w=2u l=0.13u $ carries the short near 0.6 V, tau under 0.25 ns at ss_cold
XEQ TOPP PRL TOPN VDD sg13_lv_pmos w=8u l=0.13u $ works near VDD only, 8 um leaves 0.1 mV of the kick at ss_cold

* REPLICA OF THE LEVEL SHIFT
* A copy of amp_lin's level shift as it stands while amplifier two waits: switches closed, plate on VREFP. That load
* hangs on CS(2) behind 2 um switches whose resistance follows the corner and the plate voltage, so CS(3) to CS(6)
* carry the same, and a change to amp_lin's level shift must be copied here. With the copy one size behind amp_lin
* (2.1 um capacitors, 2 um auxiliary gates), D1 against D2 moved from +0.4 % at tt to +0.8 % at ss_cold.
XLSP1 TOPP VSS GLP VDD sg13_lv_pmos w=2u l=0.13u $ as XTP1 of amp_lin
XLSP2 TOPP VDD GLP VSS sg13_lv_nmos w=2u l=0.13u $ as XTN1
XLSP3 GLP PLR cap_cmim w=2.62u l=2.62u $ as XCS1
XLSP4 VSS GLP VSS VSS sg13_lv_nmos w=3.25u l=0.13u $ as the auxiliary gate XMA1
XLSN1 TOPN VSS GLN VDD sg13_lv_pmos w=2u l=0.13u $ as XLSP1
XLSN2 TOPN VDD GLN VSS sg13_lv_nmos w=2u l=0.13u $ as XLSP2
XLSN3 GLN PLR cap_cmim w=2.62u l=2.62u $ as XLSP3
XLSN4 VSS GLN VSS VSS sg13_lv_nmos w=3.25u l=0.13u $ as XLSP4
XLSD1 PLR VSS VREFP VDD sg13_lv_pmos w=0.5u l=0.13u $ as the plate driver XPD, on while the amplifier waits
XLSD2 PLR VSS VREFN VSS sg13_lv_nmos w=0.5u l=0.13u $ as XND, off
XLSW PLR VSS cparasitic c=0.6f $ as XPP1

* CAPACITORS
* One unit makes every switched part: two a half and one each side of a common-mode pair, so that the test level is
* half the DAC step by construction. The gate, junction and wiring loads make up the rest of about 200 fF a side,
* with no fixed capacitor. The unit sets the step near 314 mV at tt, so that the converter spans 0.63 V of the
* 0.64 V full scale. A larger unit lengthens stage two's integration at ss_cold beyond its precharge. The sampler's
* test level no longer follows the step (signoff/pending).
XCAP1 TOPP BAP cap_cmim w=3.8u l=3.8u $ unit, 22 fF for a 314 mV step at tt with the wider amplifiers and their 12 um precharge devices
XCAP2 TOPP BAP cap_cmim w=3.8u l=3.8u $ unit
XCBP1 TOPP BBP cap_cmim w=3.8u l=3.8u $ unit
XCBP2 TOPP BBP cap_cmim w=3.8u l=3.8u $ unit
XCCAP TOPP BCA cap_cmim w=3.8u l=3.8u $ unit
XCCBP TOPP BCB cap_cmim w=3.8u l=3.8u $ unit
XCAN1 TOPN BAN cap_cmim w=3.8u l=3.8u $ unit
XCAN2 TOPN BAN cap_cmim w=3.8u l=3.8u $ unit
XCBN1 TOPN BBN cap_cmim w=3.8u l=3.8u $ unit
XCBN2 TOPN BBN cap_cmim w=3.8u l=3.8u $ unit
XCCAN TOPN BCA cap_cmim w=3.8u l=3.8u $ unit
XCCBN TOPN BCB cap_cmim w=3.8u l=3.8u $ unit
XPBAP BAP VSS cparasitic c=1.7f $ bottom plate to substrate, 5 %
XPBBP BBP VSS cparasitic c=1.7f $ bottom plate to substrate, 5 %
XPBAN BAN VSS cparasitic c=1.7f $ bottom plate to substrate, 5 %
XPBBN BBN VSS cparasitic c=1.7f $ bottom plate to substrate, 5 %
XPBCA BCA VSS cparasitic c=1.7f $ bottom plates to substrate, 5 %
XPBCB BCB VSS cparasitic c=1.7f $ bottom plates to substrate, 5 %
XPTP TOPP VSS cparasitic c=1.5f $ top plates and wiring
XPTN TOPN VSS cparasitic c=1.5f $ top plates and wiring

* REFERENCE DECOUPLING
XDEC VREFP VREFN cap_cmim w=18.2u l=18.2u $ 0.5 pF beside the switches
* The references come through 10 ohm each, and every stage's steps and returns draw on them. Without a large
* capacitor VREFP - VREFN recovers during the next stage's integration and shifts the residue that it integrates,
* with the sign of this DAC's decision. A gate capacitor, denser than cap_cmim, holds them through the cycle.
XDECM VREFN VREFP VREFN VSS sg13_lv_nmos w=10u l=1u m=154 $ 19 pF at 0.8 V, inverted; 1 um channels for a short RC
.ends res_dac
