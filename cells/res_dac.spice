.subckt res_dac TOPP TOPN DP DN EDGE PRE_B HOLD ZERO TEST POL VREFP VREFN VDD VSS
* ENABLE LATCH
* Set on the fixed DAC edge and cleared by the precharge of TOPP and TOPN, so that the halves return to rest while the
* top plates are held at VDD.
XIE1 EDGEN EDGE VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ edge inverter
XIE2 EDGEN EDGE VDD VDD sg13_lv_pmos w=0.75u l=0.13u $ edge inverter
XLA1 EN EDGEN N1 VSS sg13_lv_nmos w=0.5u l=0.13u $ set side of the NAND latch
XLA2 N1 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ set side of the NAND latch
XLA3 EN EDGEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ set side of the NAND latch
XLA4 EN ENB VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ set side of the NAND latch
XLB1 ENB PRE_B N2 VSS sg13_lv_nmos w=0.5u l=0.13u $ clear side of the NAND latch
XLB2 N2 EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ clear side of the NAND latch
XLB3 ENB PRE_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ clear side of the NAND latch
XLB4 ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ clear side of the NAND latch

* STATIC CONTROLS
XIH1 HOLDN HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static, minimum
XIH2 HOLDN HOLD VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ static, minimum
XIP1 POLN POL VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static, minimum
XIP2 POLN POL VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ static, minimum
XIZ1 ZERON ZERO VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static, minimum
XIZ2 ZERON ZERO VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ static, minimum

* HALF SELECTION
* A subtraction (DP high) lowers the P side and raises the N side; an addition does the opposite. HOLD keeps the
* decision off the halves but leaves the test step free.
XGPU1 XPU EN PU1 VSS sg13_lv_nmos w=0.75u l=0.13u $ series stack, NAND3
XGPU2 PU1 DN PU2 VSS sg13_lv_nmos w=0.75u l=0.13u $ series stack, NAND3
XGPU3 PU2 HOLDN VSS VSS sg13_lv_nmos w=0.75u l=0.13u $ series stack, NAND3
XGPU4 XPU EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ NAND3 pull-up
XGPU5 XPU DN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ NAND3 pull-up
XGPU6 XPU HOLDN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ NAND3 pull-up
XGNU1 XNU EN NU1 VSS sg13_lv_nmos w=0.75u l=0.13u $ series stack, NAND3
XGNU2 NU1 DP NU2 VSS sg13_lv_nmos w=0.75u l=0.13u $ series stack, NAND3
XGNU3 NU2 HOLDN VSS VSS sg13_lv_nmos w=0.75u l=0.13u $ series stack, NAND3
XGNU4 XNU EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ NAND3 pull-up
XGNU5 XNU DP VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ NAND3 pull-up
XGNU6 XNU HOLDN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ NAND3 pull-up
XGPD1 XPD ENB VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ NOR3 pull-down
XGPD2 XPD DN VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ NOR3 pull-down
XGPD3 XPD HOLD VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ NOR3 pull-down
XGPD4 PD1 ENB VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ series stack, NOR3
XGPD5 PD2 DN PD1 VDD sg13_lv_pmos w=1.2u l=0.13u $ series stack, NOR3
XGPD6 XPD HOLD PD2 VDD sg13_lv_pmos w=1.2u l=0.13u $ series stack, NOR3
XGND1 XND ENB VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ NOR3 pull-down
XGND2 XND DP VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ NOR3 pull-down
XGND3 XND HOLD VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ NOR3 pull-down
XGND4 ND1 ENB VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ series stack, NOR3
XGND5 ND2 DP ND1 VDD sg13_lv_pmos w=1.2u l=0.13u $ series stack, NOR3
XGND6 XND HOLD ND2 VDD sg13_lv_pmos w=1.2u l=0.13u $ series stack, NOR3
XGPT1 XPT EN PT1 VSS sg13_lv_nmos w=0.75u l=0.13u $ series stack, NAND3
XGPT2 PT1 TEST PT2 VSS sg13_lv_nmos w=0.75u l=0.13u $ series stack, NAND3
XGPT3 PT2 POLN VSS VSS sg13_lv_nmos w=0.75u l=0.13u $ series stack, NAND3
XGPT4 XPT EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ NAND3 pull-up
XGPT5 XPT TEST VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ NAND3 pull-up
XGPT6 XPT POLN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ NAND3 pull-up
XGNT1 XNT EN NT1 VSS sg13_lv_nmos w=0.75u l=0.13u $ series stack, NAND3
XGNT2 NT1 TEST NT2 VSS sg13_lv_nmos w=0.75u l=0.13u $ series stack, NAND3
XGNT3 NT2 POL VSS VSS sg13_lv_nmos w=0.75u l=0.13u $ series stack, NAND3
XGNT4 XNT EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ NAND3 pull-up
XGNT5 XNT TEST VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ NAND3 pull-up
XGNT6 XNT POL VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ NAND3 pull-up

* PLATE DRIVERS
* Inverters between the references. The up halves and the test caps rest at VREFN, the down halves at VREFP.
XDPU1 BPU XPU VREFN VSS sg13_lv_nmos w=1u l=0.13u $ pulls 34 fF to VREFN in 0.1 ns
XDPU2 BPU XPU VREFP VDD sg13_lv_pmos w=4u l=0.13u $ only 0.8 V of drive, so four times wider
XDPD1 BPD XPD VREFN VSS sg13_lv_nmos w=1u l=0.13u $ pulls 34 fF to VREFN in 0.1 ns
XDPD2 BPD XPD VREFP VDD sg13_lv_pmos w=4u l=0.13u $ only 0.8 V of drive, so four times wider
XDPT1 BPT XPT VREFN VSS sg13_lv_nmos w=1u l=0.13u $ pulls 34 fF to VREFN in 0.1 ns
XDPT2 BPT XPT VREFP VDD sg13_lv_pmos w=4u l=0.13u $ only 0.8 V of drive, so four times wider
XDNU1 BNU XNU VREFN VSS sg13_lv_nmos w=1u l=0.13u $ pulls 34 fF to VREFN in 0.1 ns
XDNU2 BNU XNU VREFP VDD sg13_lv_pmos w=4u l=0.13u $ only 0.8 V of drive, so four times wider
XDND1 BND XND VREFN VSS sg13_lv_nmos w=1u l=0.13u $ pulls 34 fF to VREFN in 0.1 ns
XDND2 BND XND VREFP VDD sg13_lv_pmos w=4u l=0.13u $ only 0.8 V of drive, so four times wider
XDNT1 BNT XNT VREFN VSS sg13_lv_nmos w=1u l=0.13u $ pulls 34 fF to VREFN in 0.1 ns
XDNT2 BNT XNT VREFP VDD sg13_lv_pmos w=4u l=0.13u $ only 0.8 V of drive, so four times wider

* CAPACITORS
* Every half is 0.2 of the 160 fF a side, so that one half steps its side by 0.16 V.
XCPU TOPP BPU cap_cmim w=4.56u l=4.56u $ up half, 32 fF
XCPD TOPP BPD cap_cmim w=4.56u l=4.56u $ down half, 32 fF
XCPT TOPP BPT cap_cmim w=4.56u l=4.56u $ test half, 32 fF
XCPF TOPP VSS cap_cmim w=3.65u l=3.65u $ fixed part, 20.5 fF, the rest of the 160 fF is gate, junction and wiring load
XCNU TOPN BNU cap_cmim w=4.56u l=4.56u $ up half, 32 fF
XCND TOPN BND cap_cmim w=4.56u l=4.56u $ down half, 32 fF
XCNT TOPN BNT cap_cmim w=4.56u l=4.56u $ test half, 32 fF
XCNF TOPN VSS cap_cmim w=3.65u l=3.65u $ fixed part, 20.5 fF, the rest of the 160 fF is gate, junction and wiring load
XPBPU BPU VSS cparasitic c=1.6f $ bottom plate to substrate, 5 %
XPBPD BPD VSS cparasitic c=1.6f $ bottom plate to substrate, 5 %
XPBPT BPT VSS cparasitic c=1.6f $ bottom plate to substrate, 5 %
XPBNU BNU VSS cparasitic c=1.6f $ bottom plate to substrate, 5 %
XPBND BND VSS cparasitic c=1.6f $ bottom plate to substrate, 5 %
XPBNT BNT VSS cparasitic c=1.6f $ bottom plate to substrate, 5 %
XPTP TOPP VSS cparasitic c=1.5f $ top plates and wiring
XPTN TOPN VSS cparasitic c=1.5f $ top plates and wiring

* INPUT SHORT
XZS TOPP ZERON TOPN VDD sg13_lv_pmos w=1u l=0.13u $ equalizes the next stage's input anywhere in 0.6 to 1.2 V

* REFERENCE DECOUPLING
XDEC VREFP VREFN cap_cmim w=18.2u l=18.2u $ 0.5 pF, holds each step's reference charge to a few mV
.ends res_dac
