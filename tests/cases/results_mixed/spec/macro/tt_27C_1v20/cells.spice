* The cells of bench macro
* bmul, extracted by Magic
.subckt bmul vdd vss
.ends
* sg13g2_buf_1
.subckt sg13g2_buf_1 X A VDD VSS
.ends
* startup
.subckt startup vdd vss
.ends
* trimdac, extracted by Magic
.subckt trimdac vdd vss
.ends
