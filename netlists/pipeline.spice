.subckt pipeline VDD VSS VINP VINN CLK VREFP VREFN
+ TC1_0 TC1_1 TC1_2 TC1_3 TC1_4 TC1_5
+ TC2_0 TC2_1 TC2_2 TC2_3 TC2_4 TC2_5
+ TC3_0 TC3_1 TC3_2 TC3_3 TC3_4 TC3_5
+ TC4_0 TC4_1 TC4_2 TC4_3 TC4_4 TC4_5
+ TC5_0 TC5_1 TC5_2 TC5_3 TC5_4 TC5_5
+ TC6_0 TC6_1 TC6_2 TC6_3 TC6_4 TC6_5
+ TA1_0 TA1_1 TA1_2 TA1_3 TA1_4 TA1_5
+ TA2_0 TA2_1 TA2_2 TA2_3 TA2_4 TA2_5
+ TA3_0 TA3_1 TA3_2 TA3_3 TA3_4 TA3_5
+ TA4_0 TA4_1 TA4_2 TA4_3 TA4_4 TA4_5
+ TA5_0 TA5_1 TA5_2 TA5_3 TA5_4 TA5_5
+ TG1_0 TG1_1 TG1_2 TG1_3 TG1_4 TG1_5 TG1_6 TG1_7
+ TG2_0 TG2_1 TG2_2 TG2_3 TG2_4 TG2_5 TG2_6 TG2_7
+ TG3_0 TG3_1 TG3_2 TG3_3 TG3_4 TG3_5 TG3_6 TG3_7
+ TG4_0 TG4_1 TG4_2 TG4_3 TG4_4 TG4_5 TG4_6 TG4_7
+ TG5_0 TG5_1 TG5_2 TG5_3 TG5_4 TG5_5 TG5_6 TG5_7
+ CAL_ZERO1 CAL_ZERO2 CAL_ZERO3 CAL_ZERO4 CAL_ZERO5 CAL_ZERO6
+ CAL_TEST1 CAL_TEST2 CAL_TEST3 CAL_TEST4 CAL_TEST5
+ CAL_HOLD1 CAL_HOLD2 CAL_HOLD3 CAL_HOLD4 CAL_HOLD5
+ CAL_POL
+ DRAW1 DRAW2 DRAW3 DRAW4 DRAW5 DRAW6 PA PB

* CLOCKS
XCLK CLK CLKS PA PB EDGEA EDGEB PRE6B VDD VSS clkgen

* SAMPLER
XS VINP VINN V1P V1N CLKS CAL_ZERO1 CAL_TEST1 CAL_POL VREFP VREFN VDD VSS sampler

* STAGE 1
XC1 V1P V1N PA EDGEA DRAW1 DN1 TC1_0 TC1_1 TC1_2 TC1_3 TC1_4 TC1_5 VDD VSS comparator
XT1 PA PB TG1_0 TG1_1 TG1_2 TG1_3 TG1_4 TG1_5 TG1_6 TG1_7 CLKA1 PREB1 CLKX1 CLKXB1 VREFP VDD VSS tamp
XA1 V1P V1N V2N V2P CLKA1 CLKX1 CLKXB1 PREB2 TA1_0 TA1_1 TA1_2 TA1_3 TA1_4 TA1_5 VREFP VREFN VDD VSS amp_lin
XD1 V2P V2N DRAW1 DN1 EDGEA PREB2 CAL_HOLD1 CAL_ZERO2 CAL_TEST2 CAL_POL VREFP VREFN VDD VSS res_dac1

* STAGE 2
XC2 V2P V2N PB EDGEB DRAW2 DN2 TC2_0 TC2_1 TC2_2 TC2_3 TC2_4 TC2_5 VDD VSS comparator
XT2 PB PA TG2_0 TG2_1 TG2_2 TG2_3 TG2_4 TG2_5 TG2_6 TG2_7 CLKA2 PREB2 CLKX2 CLKXB2 VREFP VDD VSS tamp
XA2 V2P V2N V3N V3P CLKA2 CLKX2 CLKXB2 PREB3 TA2_0 TA2_1 TA2_2 TA2_3 TA2_4 TA2_5 VREFP VREFN VDD VSS amp_lin
XD2 V3P V3N DRAW2 DN2 EDGEB PREB3 CAL_HOLD2 CAL_ZERO3 CAL_TEST3 CAL_POL VREFP VREFN VDD VSS res_dac

* STAGE 3
XC3 V3P V3N PA EDGEA DRAW3 DN3 TC3_0 TC3_1 TC3_2 TC3_3 TC3_4 TC3_5 VDD VSS comparator
XT3 PA PB TG3_0 TG3_1 TG3_2 TG3_3 TG3_4 TG3_5 TG3_6 TG3_7 CLKA3 PREB3 CLKX3 CLKXB3 VREFP VDD VSS tamp
XA3 V3P V3N V4N V4P CLKA3 PREB4 TA3_0 TA3_1 TA3_2 TA3_3 TA3_4 TA3_5 VREFP VDD VSS amp
XD3 V4P V4N DRAW3 DN3 EDGEA PREB4 CAL_HOLD3 CAL_ZERO4 CAL_TEST4 CAL_POL VREFP VREFN VDD VSS res_dac

* STAGE 4
XC4 V4P V4N PB EDGEB DRAW4 DN4 TC4_0 TC4_1 TC4_2 TC4_3 TC4_4 TC4_5 VDD VSS comparator
XT4 PB PA TG4_0 TG4_1 TG4_2 TG4_3 TG4_4 TG4_5 TG4_6 TG4_7 CLKA4 PREB4 CLKX4 CLKXB4 VREFP VDD VSS tamp
XA4 V4P V4N V5N V5P CLKA4 PREB5 TA4_0 TA4_1 TA4_2 TA4_3 TA4_4 TA4_5 VREFP VDD VSS amp
XD4 V5P V5N DRAW4 DN4 EDGEB PREB5 CAL_HOLD4 CAL_ZERO5 CAL_TEST5 CAL_POL VREFP VREFN VDD VSS res_dac

* STAGE 5
XC5 V5P V5N PA EDGEA DRAW5 DN5 TC5_0 TC5_1 TC5_2 TC5_3 TC5_4 TC5_5 VDD VSS comparator
XT5 PA PB TG5_0 TG5_1 TG5_2 TG5_3 TG5_4 TG5_5 TG5_6 TG5_7 CLKA5 PREB5 CLKX5 CLKXB5 VREFP VDD VSS tamp
XA5 V5P V5N V6N V6P CLKA5 PRE6B TA5_0 TA5_1 TA5_2 TA5_3 TA5_4 TA5_5 VREFP VDD VSS amp
XD5 V6P V6N DRAW5 DN5 EDGEA PRE6B CAL_HOLD5 CAL_ZERO6 VSS CAL_POL VREFP VREFN VDD VSS res_dac

* STAGE 6
XC6 V6P V6N PB EDGEB DRAW6 DN6 TC6_0 TC6_1 TC6_2 TC6_3 TC6_4 TC6_5 VDD VSS comparator
* A dummy amplifier, never clocked, gives the last capacitors the same input load as the others.
XA6 V6P V6N VDD VDD VSS VDD VDD VDD VDD VDD VDD VDD VREFP VDD VSS amp
.ends pipeline
