.subckt adc_top VDD VSS VINP VINN CLK VREFP VREFN
+ D0 D1 D2 D3 D4 D5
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
+ DRAW1 DRAW2 DRAW3 DRAW4 DRAW5 DRAW6

XPIPE VDD VSS VINP VINN CLK VREFP VREFN TC1_0 TC1_1 TC1_2 TC1_3 TC1_4 TC1_5 TC2_0 TC2_1 TC2_2 TC2_3 TC2_4 TC2_5 TC3_0 TC3_1 TC3_2 TC3_3 TC3_4 TC3_5 TC4_0 TC4_1 TC4_2 TC4_3 TC4_4 TC4_5 TC5_0 TC5_1 TC5_2 TC5_3 TC5_4 TC5_5 TC6_0 TC6_1 TC6_2 TC6_3 TC6_4 TC6_5 TA1_0 TA1_1 TA1_2 TA1_3 TA1_4 TA1_5 TA2_0 TA2_1 TA2_2 TA2_3 TA2_4 TA2_5 TA3_0 TA3_1 TA3_2 TA3_3 TA3_4 TA3_5 TA4_0 TA4_1 TA4_2 TA4_3 TA4_4 TA4_5 TA5_0 TA5_1 TA5_2 TA5_3 TA5_4 TA5_5 TG1_0 TG1_1 TG1_2 TG1_3 TG1_4 TG1_5 TG1_6 TG1_7 TG2_0 TG2_1 TG2_2 TG2_3 TG2_4 TG2_5 TG2_6 TG2_7 TG3_0 TG3_1 TG3_2 TG3_3 TG3_4 TG3_5 TG3_6 TG3_7 TG4_0 TG4_1 TG4_2 TG4_3 TG4_4 TG4_5 TG4_6 TG4_7 TG5_0 TG5_1 TG5_2 TG5_3 TG5_4 TG5_5 TG5_6 TG5_7 CAL_ZERO1 CAL_ZERO2 CAL_ZERO3 CAL_ZERO4 CAL_ZERO5 CAL_ZERO6 CAL_TEST1 CAL_TEST2 CAL_TEST3 CAL_TEST4 CAL_TEST5 CAL_HOLD1 CAL_HOLD2 CAL_HOLD3 CAL_HOLD4 CAL_HOLD5 CAL_POL DRAW1 DRAW2 DRAW3 DRAW4 DRAW5 DRAW6 PA PB pipeline
XAL DRAW1 DRAW2 DRAW3 DRAW4 DRAW5 DRAW6 PA PB D0 D1 D2 D3 D4 D5 VDD VSS align
.ends adc_top
