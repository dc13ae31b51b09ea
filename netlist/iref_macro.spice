* IREF100N macro: core, comparator and the drivers between logic and analog (instances only)
.subckt iref_macro vdd vss iout itest code0 code1 code2 code3 code4 code5 cmp_en az rnd cmp

* logic drivers
xb0 c0 code0 vdd vss sg13g2_buf_1
xb1 c1 code1 vdd vss sg13g2_buf_1
xb2 c2 code2 vdd vss sg13g2_buf_1
xb3 c3 code3 vdd vss sg13g2_buf_1
xb4 c4 code4 vdd vss sg13g2_buf_1
xb5 c5 code5 vdd vss sg13g2_buf_1
xben en cmp_en vdd vss sg13g2_buf_1
xbaz azb az vdd vss sg13g2_buf_1
xbrn rndb rnd vdd vss sg13g2_buf_1
xbcm cmp cmpa vdd vss sg13g2_buf_1

xcore vdd vss c0 c1 c2 c3 c4 c5 en rndb iout itrim itest iref_core
xcmp vdd vss itest itrim en azb cmpa icomp

.ends iref_macro
