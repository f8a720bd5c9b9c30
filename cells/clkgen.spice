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
* that loop give the 0.1 ns gap at ff_hot, so the inverters are skewed for a fast rise only.
XP8 pb_late PB VDD VDD sg13_lv_pmos w=3.5u l=0.13u $ fast release of phase A, drives the 12 um NAND input
XN8 pb_late PB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ blocking edge is not timed
XP9 pa_late PA VDD VDD sg13_lv_pmos w=3.5u l=0.13u $ fast release of phase B, drives the 12 um NAND input
XN9 pa_late PA VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ blocking edge is not timed

* SAMPLER CLOCK
XN10 CLKS CLK VSS VSS sg13_lv_nmos w=3.5u l=0.13u $ sampling edge, fall under 40 ps into 20 fF at every corner
XN11 CLKS PA VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ holds CLKS low until PA falls
XP10 clks_mid PA VDD VDD sg13_lv_pmos w=2u l=0.13u $ track edge is not timed
XP11 CLKS CLK clks_mid VDD sg13_lv_pmos w=2u l=0.13u $ track edge is not timed

* DAC EDGE A
* The 0.5 ns delay is a long NMOS discharging its own node. Its channel charge first lifts the node
* above VDD, and the NOR trips when the long-channel current has pulled the node near Vtn. Both effects
* shrink at a slow corner, which cancels most of the slower logic.
XN12 edge_drive_a pa_b VSS VSS sg13_lv_nmos w=4u l=0.13u $ separate driver keeps the large delay gate off PA
XP12 edge_drive_a pa_b VDD VDD sg13_lv_pmos w=8u l=0.13u $ separate driver keeps the large delay gate off PA
XN13 slow_a edge_drive_a VSS VSS sg13_lv_nmos w=1.8u l=3u $ sets the 0.5 ns delay
XP13 slow_a PA VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ restores the node within the low phase
XN14 sense_a pa_b VSS VSS sg13_lv_nmos w=2u l=0.13u $ ends the edge as PA falls
XN15 sense_a slow_a VSS VSS sg13_lv_nmos w=4u l=0.13u $ strong against the PMOS stack, trips near Vtn
XP14 sense_a_mid pa_b VDD VDD sg13_lv_pmos w=3u l=0.13u $ stack for a sharp rise
XP15 sense_a slow_a sense_a_mid VDD sg13_lv_pmos w=3u l=0.13u $ stack for a sharp rise
XN16 edge_a_b sense_a VSS VSS sg13_lv_nmos w=1u l=0.13u $ buffer
XP16 edge_a_b sense_a VDD VDD sg13_lv_pmos w=2u l=0.13u $ buffer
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
XN19 slow_b edge_drive_b VSS VSS sg13_lv_nmos w=4u l=3u $ sets the 0.5 ns delay through PRE6B
XP19 slow_b PB VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ restores the node within the low phase
XN20 sense_b pb_b VSS VSS sg13_lv_nmos w=3u l=0.13u $ ends the edge as PB falls, drives the PRE6B load
XN21 sense_b slow_b VSS VSS sg13_lv_nmos w=5u l=0.13u $ strong against the PMOS stack, trips near Vtn
XP20 sense_b_mid pb_b VDD VDD sg13_lv_pmos w=4u l=0.13u $ stack for a sharp rise into the PRE6B driver
XP21 sense_b slow_b sense_b_mid VDD sg13_lv_pmos w=4u l=0.13u $ stack for a sharp rise into the PRE6B driver
XN22 PRE6B sense_b VSS VSS sg13_lv_nmos w=2.5u l=0.13u $ 20 fF load plus the EDGEB inverter
XP22 PRE6B sense_b VDD VDD sg13_lv_pmos w=5u l=0.13u $ 20 fF load plus the EDGEB inverter
XN23 EDGEB PRE6B VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ 20 fF load
XP23 EDGEB PRE6B VDD VDD sg13_lv_pmos w=3u l=0.13u $ rise near 60 ps into 20 fF
XW6 slow_b VSS cparasitic c=0.5f $ wire
XW7 sense_b VSS cparasitic c=0.5f $ wire
.ends clkgen
