.subckt fixture VINP VINN PA PB EDGEA EDGEB CLKS LOAD LOADB PRE6B VREFP VREFN
+ TC_0 TC_1 TC_2 TC_3 TC_4 TC_5 TA_0 TA_1 TA_2 TA_3 TA_4 TA_5
+ TG_0 TG_1 TG_2 TG_3 TG_4 TG_5 TG_6 TG_7
+ ZERO TEST HOLD POL DP VDD VSS

* BENCH LOAD SWITCH
* Kit transmission gates put the bench level on CS(k) in the phase before the stage converts.
XLNP VINP LOAD HP VSS sg13_lv_nmos w=2u l=0.13u
XLPP VINP LOADB HP VDD sg13_lv_pmos w=4u l=0.13u
XLNN VINN LOAD HN VSS sg13_lv_nmos w=2u l=0.13u
XLPN VINN LOADB HN VDD sg13_lv_pmos w=4u l=0.13u

* INPUT CAPACITORS
* CS(k) is the previous residue DAC with its halves held, and the previous amplifier, idle, on its top plates.
XDP HP HN VSS VSS VSS PREB VDD ZERO TEST POL VREFP VREFN VDD VSS res_dac
XAP VDD VDD HN HP VSS VSS VDD PREB VSS VSS VSS VSS VSS VSS VREFP VREFN VDD VSS amp_lin

* STAGE
XC HP HN PA EDGEA DP DN TC_0 TC_1 TC_2 TC_3 TC_4 TC_5 VDD VSS comparator
XT PA PB TG_0 TG_1 TG_2 TG_3 TG_4 TG_5 TG_6 TG_7 CLKA PREB CLKX CLKXB VREFP VDD VSS tamp
XA HP HN RN RP CLKA PREB_NEXT TA_0 TA_1 TA_2 TA_3 TA_4 TA_5 VREFP VDD VSS amp
XD RP RN DP DN EDGEA PREB_NEXT HOLD VSS VSS POL VREFP VREFN VDD VSS res_dac

* NEXT STAGE AS LOAD
* It converts and amplifies into outputs held at VDD, and its tamp precharges CS(k+1) as in the pipeline.
XCN RP RN PB EDGEB DPN DNN VSS VSS VSS VSS VSS VSS VDD VSS comparator
XTN PB PA VSS VSS VSS VSS VSS VSS VSS VDD CLKAN PREB_NEXT CLKXN CLKXBN VREFP VDD VSS tamp
XAN RP RN VDD VDD CLKAN VDD VSS VSS VSS VSS VSS VSS VREFP VDD VSS amp
.ends fixture
