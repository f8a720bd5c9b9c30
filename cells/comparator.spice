.subckt comparator INP INN CLKC EDGE DP DN TC0 TC1 TC2 TC3 TC4 TC5 VDD VSS

* STRONGARM
XMT TAIL CLKC VSS VSS sg13_lv_nmos w=8u l=0.13u $ fast start of integration at ss_cold
XMIP DIP INP TAIL VSS sg13_lv_nmos w=5u l=0.2u $ 1 um2 for about 5 mV pair mismatch, L above minimum for lower Vth
XMIN DIN INN TAIL VSS sg13_lv_nmos w=5u l=0.2u $ as XMIP
XMNP OUTP OUTN DIP VSS sg13_lv_nmos w=2u l=0.22u $ near the best gm per area at 1.08 V and -20 C
XMNN OUTN OUTP DIN VSS sg13_lv_nmos w=2u l=0.22u $ as XMNP
XMPP OUTP OUTN VDD VDD sg13_lv_pmos w=1.8u l=0.13u $ shortest L has the best gm per area for PMOS
XMPN OUTN OUTP VDD VDD sg13_lv_pmos w=1.8u l=0.13u $ as XMPP
XMRP OUTP CLKC VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ resets the output in the low phase
XMRN OUTN CLKC VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ as XMRP
XMRDP DIP CLKC VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ resets DIP with the trim bank attached
XMRDN DIN CLKC VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XMRDP

* FRONT GATES
* While the StrongARM is still unresolved both outputs sit near mid-rail. The long NMOS keeps SP and SN
* low there at every corner, so an undecided comparison never disturbs the latch. When EDGE rises the
* EDGE NMOS clears a set that is still in progress, and the latch settles to whichever state it is
* nearer. The EDGE PMOS sits next to SP so that a decision arriving later cannot charge it.
XFPPA FPX OUTP VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ pulls SP up once OUTP falls
XFPPE SP EDGE FPX VDD sg13_lv_pmos w=1.8u l=0.13u $ wider than XFPPA to keep the series stack fast
XFPNA SP OUTP VSS VSS sg13_lv_nmos w=0.6u l=0.18u $ ratioed against the PMOS stack, threshold below mid-rail
XFPNE SP EDGE VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ clears SP once EDGE rises
XFNPA FNX OUTN VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ as XFPPA
XFNPE SN EDGE FNX VDD sg13_lv_pmos w=1.8u l=0.13u $ as XFPPE
XFNNA SN OUTN VSS VSS sg13_lv_nmos w=0.6u l=0.18u $ as XFPNA
XFNNE SN EDGE VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ as XFPNE

* OUTPUT LATCH
XQPP DN DP VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ raises DN after DP falls, 8 fF load
XQPNS DN SP VSS VSS sg13_lv_nmos w=2u l=0.13u $ set device, overpowers XQPP
XQPNO DN DP VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ holds DN low and helps a latch caught by EDGE settle
XQNP DP DN VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ as XQPP
XQNNS DP SN VSS VSS sg13_lv_nmos w=2u l=0.13u $ as XQPNS
XQNNO DP DN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ as XQPNO

* OFFSET TRIM
* Each unit is a MOS capacitor on TRIM whose channel island is grounded by its bit switch. An open switch
* leaves the island floating and the unit nearly off. FIXED carries a copy of every bit with its switch
* open, so TRIM and FIXED are equal at code 0 and TC5 only decides which integrating node gets which.
* TC5 low puts TRIM on DIP, which raises the threshold.
XMC0 U0 TRIM U0 VSS sg13_lv_nmos w=0.3u l=0.45u $ unit, 0.3 um wide because the drawn wiring on DIP, DIN, TRIM and FIXED halved the reach of 0.15 um units
XMB0 U0 TC0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ bit switch, 10 ps with its unit
XMC1 U1 TRIM U1 VSS sg13_lv_nmos w=0.6u l=0.45u $ 2 units as one finger
XMB1 U1 TC1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ scaled with its units
XMC2 U2 TRIM U2 VSS sg13_lv_nmos w=1.2u l=0.45u $ 4 units as one finger
XMB2 U2 TC2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ scaled with its units
XMC3 U3 TRIM U3 VSS sg13_lv_nmos w=2.4u l=0.45u $ 8 units as one finger
XMB3 U3 TC3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ scaled with its units
XMC4 U4 TRIM U4 VSS sg13_lv_nmos w=4.8u l=0.45u $ 16 units as one finger, reach above 30 mV at ss_cold
XMB4 U4 TC4 VSS VSS sg13_lv_nmos w=2.4u l=0.13u $ scaled with its units
XMC0F U0F FIXED U0F VSS sg13_lv_nmos w=0.3u l=0.45u $ replica of bit 0 with its switch open
XMB0F U0F VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ open switch of the replica
XMC1F U1F FIXED U1F VSS sg13_lv_nmos w=0.6u l=0.45u $ as XMC0F
XMB1F U1F VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ as XMB0F
XMC2F U2F FIXED U2F VSS sg13_lv_nmos w=1.2u l=0.45u $ as XMC0F
XMB2F U2F VSS VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMB0F
XMC3F U3F FIXED U3F VSS sg13_lv_nmos w=2.4u l=0.45u $ as XMC0F
XMB3F U3F VSS VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ as XMB0F
XMC4F U4F FIXED U4F VSS sg13_lv_nmos w=4.8u l=0.45u $ as XMC0F
XMB4F U4F VSS VSS VSS sg13_lv_nmos w=2.4u l=0.13u $ as XMB0F
XMI5N TC5B TC5 VSS VSS sg13_lv_nmos w=1u l=0.13u $ stiff against the switch gate kick
XMI5P TC5B TC5 VDD VDD sg13_lv_pmos w=1u l=0.13u $ as XMI5N
XMSYP TRIM TC5 DIP VDD sg13_lv_pmos w=3u l=0.13u $ low resistance while DIP falls to 0.5 V
XMSYN TRIM TC5B DIN VDD sg13_lv_pmos w=3u l=0.13u $ as XMSYP
XMSFP FIXED TC5B DIP VDD sg13_lv_pmos w=3u l=0.13u $ as XMSYP
XMSFN FIXED TC5 DIN VDD sg13_lv_pmos w=3u l=0.13u $ as XMSYP
.ends comparator
