.subckt stage_plain VINP VINN CLK VREFP VREFN
+ TC_0 TC_1 TC_2 TC_3 TC_4 TC_5
+ TA_0 TA_1 TA_2 TA_3 TA_4 TA_5
+ TG_0 TG_1 TG_2 TG_3 TG_4 TG_5 TG_6 TG_7
+ DP PA PB VDD VSS

* CLOCKS
XCLK CLK CLKS PA PB EDGEA EDGEB PRE6B VDD VSS clkgen

* INPUT
XS VINP VINN V1P V1N CLKS VSS VSS VSS VREFP VREFN VDD VSS sampler

* STAGE WITH THE PLAIN AMPLIFIER
XC1 V1P V1N PA EDGEA DP DN TC_0 TC_1 TC_2 TC_3 TC_4 TC_5 VDD VSS comparator
XT1 PA TG_0 TG_1 TG_2 TG_3 TG_4 TG_5 TG_6 TG_7 CLKA1 PREB1 CLKX1 CLKXB1 VDD VSS tamp
XA1 V1P V1N V2N V2P CLKA1 PREB2 TA_0 TA_1 TA_2 TA_3 TA_4 TA_5 VREFP VDD VSS amp
XD1 V2P V2N DP DN EDGEA PREB2 VSS VSS VSS VSS VREFP VREFN VDD VSS res_dac

* NEXT STAGE AS LOAD
* It converts and amplifies as in the pipeline, into outputs held at VDD, so that it loads the residue as it would there.
XC2 V2P V2N PB EDGEB DP2 DN2 VSS VSS VSS VSS VSS VSS VDD VSS comparator
XT2 PB VSS VSS VSS VSS VSS VSS VSS VDD CLKA2 PREB2 CLKX2 CLKXB2 VDD VSS tamp
XA2 V2P V2N VDD VDD CLKA2 VDD VSS VSS VSS VSS VSS VDD VREFP VDD VSS amp
.ends stage_plain
