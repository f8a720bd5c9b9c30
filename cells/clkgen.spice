.subckt clkgen CLK CLKS PA PB EDGEA EDGEB PRE6B VDD VSS

* PHASE A
XN1 clk_n CLK VSS VSS sg13_lv_nmos w=3u l=0.13u $ drives the phase-B NAND, PB falls three gates after CLK
XP1 clk_n CLK VDD VDD sg13_lv_pmos w=6u l=0.13u $ twice the NMOS for equal edges
XN2 pa_b CLK pa_mid VSS sg13_lv_nmos w=4u l=0.13u $ stack for the PA rise
XN3 pa_mid pb_late VSS VSS sg13_lv_nmos w=4u l=0.13u $ stack for the PA rise
XP2 pa_b CLK VDD VDD sg13_lv_pmos w=8u l=0.13u $ PA falls two gates after CLK
XP3 pa_b pb_late VDD VDD sg13_lv_pmos w=8u l=0.13u $ matched to the CLK device
XN4 PA pa_b VSS VSS sg13_lv_nmos w=6u l=0.13u $ 45 fF load plus the sampler-clock and delay gates
XP4 PA pa_b VDD VDD sg13_lv_pmos w=12u l=0.13u $ rise under 70 ps into the load
XW1 pa_b VSS cparasitic c=2f $ wire to six gates

* PHASE B
XN5 pb_b clk_n pb_mid VSS sg13_lv_nmos w=4u l=0.13u $ mirror of phase A
XN6 pb_mid pa_late VSS VSS sg13_lv_nmos w=4u l=0.13u $ mirror of phase A
XP5 pb_b clk_n VDD VDD sg13_lv_pmos w=8u l=0.13u $ mirror of phase A
XP6 pb_b pa_late VDD VDD sg13_lv_pmos w=8u l=0.13u $ mirror of phase A
XN7 PB pb_b VSS VSS sg13_lv_nmos w=6u l=0.13u $ 40 fF load plus the delay gates
XP7 PB pb_b VDD VDD sg13_lv_pmos w=12u l=0.13u $ rise under 70 ps into the load
XW2 pb_b VSS cparasitic c=2f $ wire to six gates
XW3 clk_n VSS cparasitic c=1f $ wire

* NON-OVERLAP
* One phase may rise only after the other has fallen and its inverter has answered. The three gates in
* that loop give the 0.1 ns gap at ff_hot, so the inverters are skewed for a fast rise only. PB's loop has
* one gate fewer than PA's, and PB rose 27 to 37 ps early, which the precharge windows of the phase-A stages
* lost. XP9 is kept narrower than XP8 to put the phases 2.0 ns apart both ways.
XP8 pb_late PB VDD VDD sg13_lv_pmos w=3.5u l=0.13u $ fast release of phase A, drives the 12 um NAND input
XN8 pb_late PB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ blocking edge is not timed
XP9 pa_late PA VDD VDD sg13_lv_pmos w=1.9u l=0.13u $ release of phase B, drives the 12 um NAND input
XN9 pa_late PA VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ blocking edge is not timed

* SAMPLER CLOCK
XN10 CLKS CLK VSS VSS sg13_lv_nmos w=3.5u l=0.13u $ sampling edge, fall under 40 ps into 20 fF at every corner
XN11 CLKS PA VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ holds CLKS low until PA falls
XP10 clks_mid PA VDD VDD sg13_lv_pmos w=2u l=0.13u $ track edge is not timed
XP11 CLKS CLK clks_mid VDD sg13_lv_pmos w=2u l=0.13u $ track edge is not timed

* DAC EDGE A
* The 0.5 ns delay is a long NMOS discharging its own node. Its channel charge first lifts the node
* above VDD, and the NOR trips when the long-channel current has pulled the node near Vtn. Both effects
* shrink at a slow corner, which cancels most of the slower logic. This delay sets the edge at tt and
* ff_hot, and the hold latch below sets it at ss_cold.
XN12 edge_drive_a pa_b VSS VSS sg13_lv_nmos w=4u l=0.13u $ separate driver keeps the large delay gate off PA
XP12 edge_drive_a pa_b VDD VDD sg13_lv_pmos w=8u l=0.13u $ separate driver keeps the large delay gate off PA
XN13 slow_a edge_drive_a VSS VSS sg13_lv_nmos w=1.8u l=3.25u $ sets the edge 0.49 ns after PA at tt
XP13 slow_a PA VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ restores the node within the low phase
XN14 sense_a pa_b VSS VSS sg13_lv_nmos w=2u l=0.13u $ ends the edge as PA falls
XN15 sense_a slow_a VSS VSS sg13_lv_nmos w=4u l=0.13u $ strong against the PMOS stack, trips near Vtn
XP14 sense_a_mid pa_b VDD VDD sg13_lv_pmos w=3u l=0.13u $ stack for a sharp rise
XP15 sense_a slow_a sense_a_mid VDD sg13_lv_pmos w=3u l=0.13u $ stack for a sharp rise
XN16 edge_a_b sense_a edge_a_mid VSS sg13_lv_nmos w=2u l=0.13u $ NAND with the slow-corner hold
XN24 edge_a_mid settled_a VSS VSS sg13_lv_nmos w=2u l=0.13u $ NAND with the slow-corner hold
XP16 edge_a_b sense_a VDD VDD sg13_lv_pmos w=2u l=0.13u $ ends the edge as PA falls
XP24 edge_a_b settled_a VDD VDD sg13_lv_pmos w=1u l=0.13u $ NAND pull-up, not timed
XN17 EDGEA edge_a_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ 20 fF load
XP17 EDGEA edge_a_b VDD VDD sg13_lv_pmos w=3u l=0.13u $ rise near 60 ps into 20 fF
XW4 slow_a VSS cparasitic c=0.5f $ wire
XW5 sense_a VSS cparasitic c=0.5f $ wire

* DAC EDGE B AND LAST-STAGE PRECHARGE
* PRE6B is the B edge inverted one stage early. It equals NAND(PB, EDGEB) except that it releases
* 25 to 60 ps after PB falls, well inside the non-overlap. The B delay device is wider to make up for
* the PRE6B load.
XN18 edge_drive_b pb_b VSS VSS sg13_lv_nmos w=4u l=0.13u $ separate driver keeps the large delay gate off PB
XP18 edge_drive_b pb_b VDD VDD sg13_lv_pmos w=8u l=0.13u $ separate driver keeps the large delay gate off PB
XN19 slow_b edge_drive_b VSS VSS sg13_lv_nmos w=4u l=3.15u $ sets the edge 0.50 ns after PB at tt, through PRE6B
XP19 slow_b PB VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ restores the node within the low phase
XN20 sense_b pb_b VSS VSS sg13_lv_nmos w=3u l=0.13u $ ends the edge as PB falls, drives the PRE6B load
XN21 sense_b slow_b VSS VSS sg13_lv_nmos w=5u l=0.13u $ strong against the PMOS stack, trips near Vtn
XP20 sense_b_mid pb_b VDD VDD sg13_lv_pmos w=4u l=0.13u $ stack for a sharp rise into the PRE6B driver
XP21 sense_b slow_b sense_b_mid VDD sg13_lv_pmos w=4u l=0.13u $ stack for a sharp rise into the PRE6B driver
XN22 PRE6B sense_b pre6_mid VSS sg13_lv_nmos w=5u l=0.13u $ NAND with the slow-corner hold, 20 fF load plus the EDGEB inverter
XN25 pre6_mid settled_b VSS VSS sg13_lv_nmos w=5u l=0.13u $ NAND with the slow-corner hold
XP22 PRE6B sense_b VDD VDD sg13_lv_pmos w=5u l=0.13u $ releases PRE6B as PB falls
XP25 PRE6B settled_b VDD VDD sg13_lv_pmos w=1u l=0.13u $ NAND pull-up, not timed
XN23 EDGEB PRE6B VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ 20 fF load
XP23 EDGEB PRE6B VDD VDD sg13_lv_pmos w=3u l=0.13u $ rise near 60 ps into 20 fF
XW6 slow_b VSS cparasitic c=0.5f $ wire
XW7 sense_b VSS cparasitic c=0.5f $ wire

* SLOW-CORNER HOLD
* Each DAC edge also waits for a small latch released with its phase. The main tail's gate is charged through a
* PMOS diode, so its current follows VDD - Vtn - |Vtp|, as the regeneration of the comparator's latch does near
* threshold, and the decision takes about 0.28 ns at tt and 0.64 ns at ss_cold. The weak plain tail bounds it at
* the slow corner. The wider NMOS tips the latch by far more than device mismatch would, and gives the operating
* point one solution.
XP30 hold_ap PA VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ resets the node within the low phase
XP31 hold_an PA VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ matched to XP30
XN30 hold_ap hold_an hold_at VSS sg13_lv_nmos w=1.3u l=0.13u $ 30 % wider, tips the latch
XN31 hold_an hold_ap hold_at VSS sg13_lv_nmos w=1u l=0.13u $ cross-coupled pair
XP32 hold_ap hold_an VDD VDD sg13_lv_pmos w=1u l=0.13u $ cross-coupled pair
XP33 hold_an hold_ap VDD VDD sg13_lv_pmos w=1u l=0.13u $ cross-coupled pair
XN32 hold_at starve_a VSS VSS sg13_lv_nmos w=1u l=0.13u $ main tail, sets the decision time at tt and ff_hot
XN44 hold_at PA VSS VSS sg13_lv_nmos w=0.22u l=0.13u $ plain tail, sets the decision time at ss_cold
XP44 starve_a_top pa_b VDD VDD sg13_lv_pmos w=1u l=0.13u $ feeds the diode only while PA is high
XP42 starve_a starve_a starve_a_top VDD sg13_lv_pmos w=1u l=0.13u $ diode, one PMOS threshold below VDD
XN42 starve_a pa_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ turns the main tail off while PA is low
XC30 hold_ap VSS cap_cmim w=2.3u l=2.3u $ sets the decision time
XC31 hold_an VSS cap_cmim w=2.3u l=2.3u $ matched to XC30
XN33 settled_a hold_ap settled_a_mid VSS sg13_lv_nmos w=0.5u l=0.13u $ NAND, rises once either side falls
XN34 settled_a_mid hold_an VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ NAND, rises once either side falls
XP34 settled_a hold_ap VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ NAND, rises once either side falls
XP35 settled_a hold_an VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ NAND, rises once either side falls
XP36 hold_bp PB VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ mirror of phase A
XP37 hold_bn PB VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ mirror of phase A
XN36 hold_bp hold_bn hold_bt VSS sg13_lv_nmos w=1.3u l=0.13u $ mirror of phase A
XN37 hold_bn hold_bp hold_bt VSS sg13_lv_nmos w=1u l=0.13u $ mirror of phase A
XP38 hold_bp hold_bn VDD VDD sg13_lv_pmos w=1u l=0.13u $ mirror of phase A
XP39 hold_bn hold_bp VDD VDD sg13_lv_pmos w=1u l=0.13u $ mirror of phase A
XN38 hold_bt starve_b VSS VSS sg13_lv_nmos w=1u l=0.13u $ mirror of phase A
XN45 hold_bt PB VSS VSS sg13_lv_nmos w=0.22u l=0.13u $ mirror of phase A
XP45 starve_b_top pb_b VDD VDD sg13_lv_pmos w=1u l=0.13u $ mirror of phase A
XP43 starve_b starve_b starve_b_top VDD sg13_lv_pmos w=1u l=0.13u $ mirror of phase A
XN43 starve_b pb_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ mirror of phase A
XC32 hold_bp VSS cap_cmim w=2.05u l=2.05u $ smaller than XC30, the B edge has the PRE6B stage after it
XC33 hold_bn VSS cap_cmim w=2.05u l=2.05u $ matched to XC32
XN39 settled_b hold_bp settled_b_mid VSS sg13_lv_nmos w=0.5u l=0.13u $ mirror of phase A
XN40 settled_b_mid hold_bn VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ mirror of phase A
XP40 settled_b hold_bp VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ mirror of phase A
XP41 settled_b hold_bn VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ mirror of phase A
.ends clkgen
