.subckt sampler VINP VINN VSP VSN CLKS ZERO TEST POL VREFP VREFN VDD VSS
* SAMPLING PHASE
* PHB is low while tracking. ZERO keeps it high, so that the switches stay open while the input is shorted.
XIZ1 ZERON ZERO VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static, minimum
XIZ2 ZERON ZERO VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ static, minimum
XPH1 PHB CLKS PH1 VSS sg13_lv_nmos w=2u l=0.13u $ NAND series stack, sets the sampling edge
XPH2 PH1 ZERON VSS VSS sg13_lv_nmos w=2u l=0.13u $ NAND series stack, sets the sampling edge
XPH3 PHB CLKS VDD VDD sg13_lv_pmos w=1u l=0.13u $ NAND pull-up
XPH4 PHB ZERON VDD VDD sg13_lv_pmos w=1u l=0.13u $ NAND pull-up
XIC1 CLKSN CLKS VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ hold phase for the test step and the short
XIC2 CLKSN CLKS VDD VDD sg13_lv_pmos w=0.75u l=0.13u $ hold phase for the test step and the short
XIT1 PHT PHB VSS VSS sg13_lv_nmos w=1u l=0.13u $ tracking phase for the boost PMOS gate drive, 10 fF of drawn wiring
XIT2 PHT PHB VDD VDD sg13_lv_pmos w=2u l=0.13u $ releases LINK 0.1 ns sooner at ss_cold through 10 fF of wiring

* BOOTSTRAPPED SWITCHES
* The PMOS from the boost capacitor to the switch gate takes its own gate (LINK) from the bottom plate while
* tracking and from VDD in hold, so that it never sees more than VDD across its oxide.
XSWP VINP GP VSP VSS sg13_lv_nmos w=5u l=0.13u $ 110 ohm with the gate boosted, 50 ps with the source
XINP VINP GP BOTP VSS sg13_lv_nmos w=2u l=0.13u $ lifts the bottom plate to the input, ends its dip as tracking starts
XBTP BOTP PHB VSS VSS sg13_lv_nmos w=1u l=0.13u $ discharges the bottom plate during hold
XTPP TOPP GP VDD TOPP sg13_lv_pmos w=3u l=0.13u $ recharges the boost capacitor, and keeps the bottom plate dip small
XGTP TOPP LINKP GP TOPP sg13_lv_pmos w=2u l=0.13u $ connects the boost to the gate, sized for 7 fF of drawn wiring
XLUP LINKP PHT VDD VDD sg13_lv_pmos w=1u l=0.13u $ turns the boost PMOS off in hold
XLDP LINKP PHT BOTP VSS sg13_lv_nmos w=0.5u l=0.13u $ starts tracking from the discharged bottom plate
XLFP LINKP GP BOTP VSS sg13_lv_nmos w=0.5u l=0.13u $ keeps LINK on the input once the gate is boosted
XGCP GP VDD GMP VSS sg13_lv_nmos w=3u l=0.13u $ cascode, three times the pull-down to keep under 1.5 V at the edge
XGDP GMP PHB VSS VSS sg13_lv_nmos w=1u l=0.13u $ turns the switch off at the sampling edge
XCBP TOPP BOTP cap_cmim w=8u l=8u $ 98 fF, about three times the gate node with its drawn wiring
XSWN VINN GN VSN VSS sg13_lv_nmos w=5u l=0.13u $ 110 ohm with the gate boosted, 50 ps with the source
XINN VINN GN BOTN VSS sg13_lv_nmos w=2u l=0.13u $ lifts the bottom plate to the input, ends its dip as tracking starts
XBTN BOTN PHB VSS VSS sg13_lv_nmos w=1u l=0.13u $ discharges the bottom plate during hold
XTPN TOPN GN VDD TOPN sg13_lv_pmos w=3u l=0.13u $ recharges the boost capacitor, and keeps the bottom plate dip small
XGTN TOPN LINKN GN TOPN sg13_lv_pmos w=2u l=0.13u $ connects the boost to the gate, sized for 7 fF of drawn wiring
XLUN LINKN PHT VDD VDD sg13_lv_pmos w=1u l=0.13u $ turns the boost PMOS off in hold
XLDN LINKN PHT BOTN VSS sg13_lv_nmos w=0.5u l=0.13u $ starts tracking from the discharged bottom plate
XLFN LINKN GN BOTN VSS sg13_lv_nmos w=0.5u l=0.13u $ keeps LINK on the input once the gate is boosted
XGCN GN VDD GMN VSS sg13_lv_nmos w=3u l=0.13u $ cascode, three times the pull-down to keep under 1.5 V at the edge
XGDN GMN PHB VSS VSS sg13_lv_nmos w=1u l=0.13u $ turns the switch off at the sampling edge
XCBN TOPN BOTN cap_cmim w=8u l=8u $ 98 fF, about three times the gate node with its drawn wiring

* INPUT SHORT
* Shorts the held input during the tracking phase and opens at the sampling edge, before a test step. A transmission
* gate, with the PMOS doing most of the work at the 0.9 V input common mode. The rising edge of ZERON lifts the
* floating SH1 above VDD, so XSH3 is kept small and XSH4 wide.
XSH1 SHORT ZERON VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ NOR of ZERON and CLKSN
XSH2 SHORT CLKSN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ NOR of ZERON and CLKSN
XSH3 SH1 ZERON VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ NOR series stack, small against XSH4
XSH4 SHORT CLKSN SH1 VDD sg13_lv_pmos w=1u l=0.13u $ NOR series stack, keeps SH1 under 1.5 V after ZERO falls
XSH5 SHORTB SHORT VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ drives the PMOS gate
XSH6 SHORTB SHORT VDD VDD sg13_lv_pmos w=1u l=0.13u $ drives the PMOS gate
XZSP VSP SHORTB VSN VDD sg13_lv_pmos w=3u l=0.13u $ tau 0.19 ns at ss_cold on 200 fF a side
XZSN VSP SHORT VSN VSS sg13_lv_nmos w=1u l=0.13u $ helps only below mid-rail

* TEST STEP
* After the sampling edge one side rises and the other falls by half the test level: P rises for POL low, N for
* POL high. Each falling capacitor follows the inverse of the other side's rising one. CLKSN is at the foot of each
* NAND3 stack, so that the inner nodes sit near VDD while TEST and POL change during tracking. With CLKSN at the top
* they sat at VSS and were pulled 0.3 V below it, which put 1.61 V across the top device at ff_hot.
XIP1 POLN POL VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static, minimum
XIP2 POLN POL VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ static, minimum
XTP1 XPT TEST TP1 VSS sg13_lv_nmos w=0.75u l=0.13u $ series stack, NAND3
XTP2 TP1 POLN TP2 VSS sg13_lv_nmos w=0.75u l=0.13u $ series stack, NAND3
XTP3 TP2 CLKSN VSS VSS sg13_lv_nmos w=0.75u l=0.13u $ series stack, NAND3
XTP4 XPT CLKSN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ NAND3 pull-up
XTP5 XPT TEST VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ NAND3 pull-up
XTP6 XPT POLN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ NAND3 pull-up
XTN1 XNT TEST TN1 VSS sg13_lv_nmos w=0.75u l=0.13u $ series stack, NAND3
XTN2 TN1 POL TN2 VSS sg13_lv_nmos w=0.75u l=0.13u $ series stack, NAND3
XTN3 TN2 CLKSN VSS VSS sg13_lv_nmos w=0.75u l=0.13u $ series stack, NAND3
XTN4 XNT CLKSN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ NAND3 pull-up
XTN5 XNT TEST VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ NAND3 pull-up
XTN6 XNT POL VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ NAND3 pull-up
XTF1 XPF XNT VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ P falls with the N rise
XTF2 XPF XNT VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ P falls with the N rise
XTF3 XNF XPT VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ N falls with the P rise
XTF4 XNF XPT VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ N falls with the P rise
XDP1 BPT XPT VREFN VSS sg13_lv_nmos w=0.5u l=0.13u $ test plate driver, 21 fF
XDP2 BPT XPT VREFP VDD sg13_lv_pmos w=2u l=0.13u $ test plate driver, only 0.8 V of drive
XDP3 BPF XPF VREFN VSS sg13_lv_nmos w=0.5u l=0.13u $ test plate driver, 21 fF
XDP4 BPF XPF VREFP VDD sg13_lv_pmos w=2u l=0.13u $ test plate driver, only 0.8 V of drive
XDN1 BNT XNT VREFN VSS sg13_lv_nmos w=0.5u l=0.13u $ test plate driver, 21 fF
XDN2 BNT XNT VREFP VDD sg13_lv_pmos w=2u l=0.13u $ test plate driver, only 0.8 V of drive
XDN3 BNF XNF VREFN VSS sg13_lv_nmos w=0.5u l=0.13u $ test plate driver, 21 fF
XDN4 BNF XNF VREFP VDD sg13_lv_pmos w=2u l=0.13u $ test plate driver, only 0.8 V of drive

* CAPACITORS
* 200 fF a side in all, with each test capacitor near 0.1 of it for 80 mV a side. Part of the hold capacitance is
* a MOS gate, because CS(2) to CS(6) carry about a third of theirs as gate and junction load, which the kit's cmim
* corners (10 % either way) do not move. With the same share here the test level follows the DAC step over the
* corners, so that the gain search sets stage one to 2: with cmim alone the two parted by 4.7 % between ss_cold and
* ff_hot. The gate stays in strong inversion over the input range.
XCSP VSP VSS cap_cmim w=7.75u l=7.75u $ main, 91 fF
XMSP VSS VSP VSS VSS sg13_lv_nmos w=5u l=0.5u $ gate, about 35 fF
XCSN VSN VSS cap_cmim w=7.75u l=7.75u $ main, 91 fF
XMSN VSS VSN VSS VSS sg13_lv_nmos w=5u l=0.5u $ gate, about 35 fF
XCTP VSP BPT cap_cmim w=3.58u l=3.58u $ rising test capacitor, 20 fF, sets the test level to half of D1
XCFP VSP BPF cap_cmim w=3.58u l=3.58u $ falling test capacitor, 20 fF
XCTN VSN BNT cap_cmim w=3.58u l=3.58u $ rising test capacitor, 20 fF
XCFN VSN BNF cap_cmim w=3.58u l=3.58u $ falling test capacitor, 20 fF
.ends sampler
