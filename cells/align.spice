.subckt align DEC1 DEC2 DEC3 DEC4 DEC5 DEC6 PA PB D0 D1 D2 D3 D4 D5 VDD VSS
* DELAY LINES
* Each decision is first taken in the middle of its valid window (about 1.5 ns after its DAC edge), then shifted on
* the phase edges until the output register takes all six on the rising edge of PA, three cycles after sampling.
XF1A Q1A PB DEC1 VDD VDD VSS sg13g2_dfrbpq_1
XF1B Q1B PB Q1A VDD VDD VSS sg13g2_dfrbpq_1
XF1C Q1C PB Q1B VDD VDD VSS sg13g2_dfrbpq_1
XF2A Q2A PA DEC2 VDD VDD VSS sg13g2_dfrbpq_1
XF2B Q2B PA Q2A VDD VDD VSS sg13g2_dfrbpq_1
XF3A Q3A PB DEC3 VDD VDD VSS sg13g2_dfrbpq_1
XF3B Q3B PB Q3A VDD VDD VSS sg13g2_dfrbpq_1
XF4A Q4A PA DEC4 VDD VDD VSS sg13g2_dfrbpq_1
XF5A Q5A PB DEC5 VDD VDD VSS sg13g2_dfrbpq_1

* OUTPUT REGISTER
XO5 D5 PA Q1C VDD VDD VSS sg13g2_dfrbpq_1
XO4 D4 PA Q2B VDD VDD VSS sg13g2_dfrbpq_1
XO3 D3 PA Q3B VDD VDD VSS sg13g2_dfrbpq_1
XO2 D2 PA Q4A VDD VDD VSS sg13g2_dfrbpq_1
XO1 D1 PA Q5A VDD VDD VSS sg13g2_dfrbpq_1
XO0 D0 PA DEC6 VDD VDD VSS sg13g2_dfrbpq_1

* WIRING
XWA PA VSS cparasitic c=4f $ clock routing across the register
XWB PB VSS cparasitic c=3f $ clock routing across the register
.ends align
