* stored bits: typed out by benches/typeout.py, do not edit
* bit_wW_bB is 1 V while cell W, B stores a one and 0 V while it stores a zero.
bbit_w0_b0 bit_w0_b0 0 v={u(v(xmacro.xcolumn0.xcell0_q)-v(xmacro.xcolumn0.xcell0_qb))}
bbit_w0_b1 bit_w0_b1 0 v={u(v(xmacro.xcolumn1.xcell0_q)-v(xmacro.xcolumn1.xcell0_qb))}
bbit_w0_b2 bit_w0_b2 0 v={u(v(xmacro.xcolumn2.xcell0_q)-v(xmacro.xcolumn2.xcell0_qb))}
bbit_w0_b3 bit_w0_b3 0 v={u(v(xmacro.xcolumn3.xcell0_q)-v(xmacro.xcolumn3.xcell0_qb))}
bbit_w0_b4 bit_w0_b4 0 v={u(v(xmacro.xcolumn4.xcell0_q)-v(xmacro.xcolumn4.xcell0_qb))}
bbit_w0_b5 bit_w0_b5 0 v={u(v(xmacro.xcolumn5.xcell0_q)-v(xmacro.xcolumn5.xcell0_qb))}
bbit_w0_b6 bit_w0_b6 0 v={u(v(xmacro.xcolumn6.xcell0_q)-v(xmacro.xcolumn6.xcell0_qb))}
bbit_w0_b7 bit_w0_b7 0 v={u(v(xmacro.xcolumn7.xcell0_q)-v(xmacro.xcolumn7.xcell0_qb))}
bbit_w0_b8 bit_w0_b8 0 v={u(v(xmacro.xcolumn8.xcell0_q)-v(xmacro.xcolumn8.xcell0_qb))}
bbit_w0_b9 bit_w0_b9 0 v={u(v(xmacro.xcolumn9.xcell0_q)-v(xmacro.xcolumn9.xcell0_qb))}
bbit_w0_b10 bit_w0_b10 0 v={u(v(xmacro.xcolumn10.xcell0_q)-v(xmacro.xcolumn10.xcell0_qb))}
bbit_w0_b11 bit_w0_b11 0 v={u(v(xmacro.xcolumn11.xcell0_q)-v(xmacro.xcolumn11.xcell0_qb))}
bbit_w0_b12 bit_w0_b12 0 v={u(v(xmacro.xcolumn12.xcell0_q)-v(xmacro.xcolumn12.xcell0_qb))}
bbit_w0_b13 bit_w0_b13 0 v={u(v(xmacro.xcolumn13.xcell0_q)-v(xmacro.xcolumn13.xcell0_qb))}
bbit_w0_b14 bit_w0_b14 0 v={u(v(xmacro.xcolumn14.xcell0_q)-v(xmacro.xcolumn14.xcell0_qb))}
bbit_w0_b15 bit_w0_b15 0 v={u(v(xmacro.xcolumn15.xcell0_q)-v(xmacro.xcolumn15.xcell0_qb))}
bbit_w1_b0 bit_w1_b0 0 v={u(v(xmacro.xcolumn0.xcell1_q)-v(xmacro.xcolumn0.xcell1_qb))}
bbit_w1_b1 bit_w1_b1 0 v={u(v(xmacro.xcolumn1.xcell1_q)-v(xmacro.xcolumn1.xcell1_qb))}
bbit_w1_b2 bit_w1_b2 0 v={u(v(xmacro.xcolumn2.xcell1_q)-v(xmacro.xcolumn2.xcell1_qb))}
bbit_w1_b3 bit_w1_b3 0 v={u(v(xmacro.xcolumn3.xcell1_q)-v(xmacro.xcolumn3.xcell1_qb))}
bbit_w1_b4 bit_w1_b4 0 v={u(v(xmacro.xcolumn4.xcell1_q)-v(xmacro.xcolumn4.xcell1_qb))}
bbit_w1_b5 bit_w1_b5 0 v={u(v(xmacro.xcolumn5.xcell1_q)-v(xmacro.xcolumn5.xcell1_qb))}
bbit_w1_b6 bit_w1_b6 0 v={u(v(xmacro.xcolumn6.xcell1_q)-v(xmacro.xcolumn6.xcell1_qb))}
bbit_w1_b7 bit_w1_b7 0 v={u(v(xmacro.xcolumn7.xcell1_q)-v(xmacro.xcolumn7.xcell1_qb))}
bbit_w1_b8 bit_w1_b8 0 v={u(v(xmacro.xcolumn8.xcell1_q)-v(xmacro.xcolumn8.xcell1_qb))}
bbit_w1_b9 bit_w1_b9 0 v={u(v(xmacro.xcolumn9.xcell1_q)-v(xmacro.xcolumn9.xcell1_qb))}
bbit_w1_b10 bit_w1_b10 0 v={u(v(xmacro.xcolumn10.xcell1_q)-v(xmacro.xcolumn10.xcell1_qb))}
bbit_w1_b11 bit_w1_b11 0 v={u(v(xmacro.xcolumn11.xcell1_q)-v(xmacro.xcolumn11.xcell1_qb))}
bbit_w1_b12 bit_w1_b12 0 v={u(v(xmacro.xcolumn12.xcell1_q)-v(xmacro.xcolumn12.xcell1_qb))}
bbit_w1_b13 bit_w1_b13 0 v={u(v(xmacro.xcolumn13.xcell1_q)-v(xmacro.xcolumn13.xcell1_qb))}
bbit_w1_b14 bit_w1_b14 0 v={u(v(xmacro.xcolumn14.xcell1_q)-v(xmacro.xcolumn14.xcell1_qb))}
bbit_w1_b15 bit_w1_b15 0 v={u(v(xmacro.xcolumn15.xcell1_q)-v(xmacro.xcolumn15.xcell1_qb))}
bbit_w2_b0 bit_w2_b0 0 v={u(v(xmacro.xcolumn0.xcell2_q)-v(xmacro.xcolumn0.xcell2_qb))}
bbit_w2_b1 bit_w2_b1 0 v={u(v(xmacro.xcolumn1.xcell2_q)-v(xmacro.xcolumn1.xcell2_qb))}
bbit_w2_b2 bit_w2_b2 0 v={u(v(xmacro.xcolumn2.xcell2_q)-v(xmacro.xcolumn2.xcell2_qb))}
bbit_w2_b3 bit_w2_b3 0 v={u(v(xmacro.xcolumn3.xcell2_q)-v(xmacro.xcolumn3.xcell2_qb))}
bbit_w2_b4 bit_w2_b4 0 v={u(v(xmacro.xcolumn4.xcell2_q)-v(xmacro.xcolumn4.xcell2_qb))}
bbit_w2_b5 bit_w2_b5 0 v={u(v(xmacro.xcolumn5.xcell2_q)-v(xmacro.xcolumn5.xcell2_qb))}
bbit_w2_b6 bit_w2_b6 0 v={u(v(xmacro.xcolumn6.xcell2_q)-v(xmacro.xcolumn6.xcell2_qb))}
bbit_w2_b7 bit_w2_b7 0 v={u(v(xmacro.xcolumn7.xcell2_q)-v(xmacro.xcolumn7.xcell2_qb))}
bbit_w2_b8 bit_w2_b8 0 v={u(v(xmacro.xcolumn8.xcell2_q)-v(xmacro.xcolumn8.xcell2_qb))}
bbit_w2_b9 bit_w2_b9 0 v={u(v(xmacro.xcolumn9.xcell2_q)-v(xmacro.xcolumn9.xcell2_qb))}
bbit_w2_b10 bit_w2_b10 0 v={u(v(xmacro.xcolumn10.xcell2_q)-v(xmacro.xcolumn10.xcell2_qb))}
bbit_w2_b11 bit_w2_b11 0 v={u(v(xmacro.xcolumn11.xcell2_q)-v(xmacro.xcolumn11.xcell2_qb))}
bbit_w2_b12 bit_w2_b12 0 v={u(v(xmacro.xcolumn12.xcell2_q)-v(xmacro.xcolumn12.xcell2_qb))}
bbit_w2_b13 bit_w2_b13 0 v={u(v(xmacro.xcolumn13.xcell2_q)-v(xmacro.xcolumn13.xcell2_qb))}
bbit_w2_b14 bit_w2_b14 0 v={u(v(xmacro.xcolumn14.xcell2_q)-v(xmacro.xcolumn14.xcell2_qb))}
bbit_w2_b15 bit_w2_b15 0 v={u(v(xmacro.xcolumn15.xcell2_q)-v(xmacro.xcolumn15.xcell2_qb))}
bbit_w3_b0 bit_w3_b0 0 v={u(v(xmacro.xcolumn0.xcell3_q)-v(xmacro.xcolumn0.xcell3_qb))}
bbit_w3_b1 bit_w3_b1 0 v={u(v(xmacro.xcolumn1.xcell3_q)-v(xmacro.xcolumn1.xcell3_qb))}
bbit_w3_b2 bit_w3_b2 0 v={u(v(xmacro.xcolumn2.xcell3_q)-v(xmacro.xcolumn2.xcell3_qb))}
bbit_w3_b3 bit_w3_b3 0 v={u(v(xmacro.xcolumn3.xcell3_q)-v(xmacro.xcolumn3.xcell3_qb))}
bbit_w3_b4 bit_w3_b4 0 v={u(v(xmacro.xcolumn4.xcell3_q)-v(xmacro.xcolumn4.xcell3_qb))}
bbit_w3_b5 bit_w3_b5 0 v={u(v(xmacro.xcolumn5.xcell3_q)-v(xmacro.xcolumn5.xcell3_qb))}
bbit_w3_b6 bit_w3_b6 0 v={u(v(xmacro.xcolumn6.xcell3_q)-v(xmacro.xcolumn6.xcell3_qb))}
bbit_w3_b7 bit_w3_b7 0 v={u(v(xmacro.xcolumn7.xcell3_q)-v(xmacro.xcolumn7.xcell3_qb))}
bbit_w3_b8 bit_w3_b8 0 v={u(v(xmacro.xcolumn8.xcell3_q)-v(xmacro.xcolumn8.xcell3_qb))}
bbit_w3_b9 bit_w3_b9 0 v={u(v(xmacro.xcolumn9.xcell3_q)-v(xmacro.xcolumn9.xcell3_qb))}
bbit_w3_b10 bit_w3_b10 0 v={u(v(xmacro.xcolumn10.xcell3_q)-v(xmacro.xcolumn10.xcell3_qb))}
bbit_w3_b11 bit_w3_b11 0 v={u(v(xmacro.xcolumn11.xcell3_q)-v(xmacro.xcolumn11.xcell3_qb))}
bbit_w3_b12 bit_w3_b12 0 v={u(v(xmacro.xcolumn12.xcell3_q)-v(xmacro.xcolumn12.xcell3_qb))}
bbit_w3_b13 bit_w3_b13 0 v={u(v(xmacro.xcolumn13.xcell3_q)-v(xmacro.xcolumn13.xcell3_qb))}
bbit_w3_b14 bit_w3_b14 0 v={u(v(xmacro.xcolumn14.xcell3_q)-v(xmacro.xcolumn14.xcell3_qb))}
bbit_w3_b15 bit_w3_b15 0 v={u(v(xmacro.xcolumn15.xcell3_q)-v(xmacro.xcolumn15.xcell3_qb))}
bbit_w4_b0 bit_w4_b0 0 v={u(v(xmacro.xcolumn0.xcell4_q)-v(xmacro.xcolumn0.xcell4_qb))}
bbit_w4_b1 bit_w4_b1 0 v={u(v(xmacro.xcolumn1.xcell4_q)-v(xmacro.xcolumn1.xcell4_qb))}
bbit_w4_b2 bit_w4_b2 0 v={u(v(xmacro.xcolumn2.xcell4_q)-v(xmacro.xcolumn2.xcell4_qb))}
bbit_w4_b3 bit_w4_b3 0 v={u(v(xmacro.xcolumn3.xcell4_q)-v(xmacro.xcolumn3.xcell4_qb))}
bbit_w4_b4 bit_w4_b4 0 v={u(v(xmacro.xcolumn4.xcell4_q)-v(xmacro.xcolumn4.xcell4_qb))}
bbit_w4_b5 bit_w4_b5 0 v={u(v(xmacro.xcolumn5.xcell4_q)-v(xmacro.xcolumn5.xcell4_qb))}
bbit_w4_b6 bit_w4_b6 0 v={u(v(xmacro.xcolumn6.xcell4_q)-v(xmacro.xcolumn6.xcell4_qb))}
bbit_w4_b7 bit_w4_b7 0 v={u(v(xmacro.xcolumn7.xcell4_q)-v(xmacro.xcolumn7.xcell4_qb))}
bbit_w4_b8 bit_w4_b8 0 v={u(v(xmacro.xcolumn8.xcell4_q)-v(xmacro.xcolumn8.xcell4_qb))}
bbit_w4_b9 bit_w4_b9 0 v={u(v(xmacro.xcolumn9.xcell4_q)-v(xmacro.xcolumn9.xcell4_qb))}
bbit_w4_b10 bit_w4_b10 0 v={u(v(xmacro.xcolumn10.xcell4_q)-v(xmacro.xcolumn10.xcell4_qb))}
bbit_w4_b11 bit_w4_b11 0 v={u(v(xmacro.xcolumn11.xcell4_q)-v(xmacro.xcolumn11.xcell4_qb))}
bbit_w4_b12 bit_w4_b12 0 v={u(v(xmacro.xcolumn12.xcell4_q)-v(xmacro.xcolumn12.xcell4_qb))}
bbit_w4_b13 bit_w4_b13 0 v={u(v(xmacro.xcolumn13.xcell4_q)-v(xmacro.xcolumn13.xcell4_qb))}
bbit_w4_b14 bit_w4_b14 0 v={u(v(xmacro.xcolumn14.xcell4_q)-v(xmacro.xcolumn14.xcell4_qb))}
bbit_w4_b15 bit_w4_b15 0 v={u(v(xmacro.xcolumn15.xcell4_q)-v(xmacro.xcolumn15.xcell4_qb))}
bbit_w5_b0 bit_w5_b0 0 v={u(v(xmacro.xcolumn0.xcell5_q)-v(xmacro.xcolumn0.xcell5_qb))}
bbit_w5_b1 bit_w5_b1 0 v={u(v(xmacro.xcolumn1.xcell5_q)-v(xmacro.xcolumn1.xcell5_qb))}
bbit_w5_b2 bit_w5_b2 0 v={u(v(xmacro.xcolumn2.xcell5_q)-v(xmacro.xcolumn2.xcell5_qb))}
bbit_w5_b3 bit_w5_b3 0 v={u(v(xmacro.xcolumn3.xcell5_q)-v(xmacro.xcolumn3.xcell5_qb))}
bbit_w5_b4 bit_w5_b4 0 v={u(v(xmacro.xcolumn4.xcell5_q)-v(xmacro.xcolumn4.xcell5_qb))}
bbit_w5_b5 bit_w5_b5 0 v={u(v(xmacro.xcolumn5.xcell5_q)-v(xmacro.xcolumn5.xcell5_qb))}
bbit_w5_b6 bit_w5_b6 0 v={u(v(xmacro.xcolumn6.xcell5_q)-v(xmacro.xcolumn6.xcell5_qb))}
bbit_w5_b7 bit_w5_b7 0 v={u(v(xmacro.xcolumn7.xcell5_q)-v(xmacro.xcolumn7.xcell5_qb))}
bbit_w5_b8 bit_w5_b8 0 v={u(v(xmacro.xcolumn8.xcell5_q)-v(xmacro.xcolumn8.xcell5_qb))}
bbit_w5_b9 bit_w5_b9 0 v={u(v(xmacro.xcolumn9.xcell5_q)-v(xmacro.xcolumn9.xcell5_qb))}
bbit_w5_b10 bit_w5_b10 0 v={u(v(xmacro.xcolumn10.xcell5_q)-v(xmacro.xcolumn10.xcell5_qb))}
bbit_w5_b11 bit_w5_b11 0 v={u(v(xmacro.xcolumn11.xcell5_q)-v(xmacro.xcolumn11.xcell5_qb))}
bbit_w5_b12 bit_w5_b12 0 v={u(v(xmacro.xcolumn12.xcell5_q)-v(xmacro.xcolumn12.xcell5_qb))}
bbit_w5_b13 bit_w5_b13 0 v={u(v(xmacro.xcolumn13.xcell5_q)-v(xmacro.xcolumn13.xcell5_qb))}
bbit_w5_b14 bit_w5_b14 0 v={u(v(xmacro.xcolumn14.xcell5_q)-v(xmacro.xcolumn14.xcell5_qb))}
bbit_w5_b15 bit_w5_b15 0 v={u(v(xmacro.xcolumn15.xcell5_q)-v(xmacro.xcolumn15.xcell5_qb))}
bbit_w6_b0 bit_w6_b0 0 v={u(v(xmacro.xcolumn0.xcell6_q)-v(xmacro.xcolumn0.xcell6_qb))}
bbit_w6_b1 bit_w6_b1 0 v={u(v(xmacro.xcolumn1.xcell6_q)-v(xmacro.xcolumn1.xcell6_qb))}
bbit_w6_b2 bit_w6_b2 0 v={u(v(xmacro.xcolumn2.xcell6_q)-v(xmacro.xcolumn2.xcell6_qb))}
bbit_w6_b3 bit_w6_b3 0 v={u(v(xmacro.xcolumn3.xcell6_q)-v(xmacro.xcolumn3.xcell6_qb))}
bbit_w6_b4 bit_w6_b4 0 v={u(v(xmacro.xcolumn4.xcell6_q)-v(xmacro.xcolumn4.xcell6_qb))}
bbit_w6_b5 bit_w6_b5 0 v={u(v(xmacro.xcolumn5.xcell6_q)-v(xmacro.xcolumn5.xcell6_qb))}
bbit_w6_b6 bit_w6_b6 0 v={u(v(xmacro.xcolumn6.xcell6_q)-v(xmacro.xcolumn6.xcell6_qb))}
bbit_w6_b7 bit_w6_b7 0 v={u(v(xmacro.xcolumn7.xcell6_q)-v(xmacro.xcolumn7.xcell6_qb))}
bbit_w6_b8 bit_w6_b8 0 v={u(v(xmacro.xcolumn8.xcell6_q)-v(xmacro.xcolumn8.xcell6_qb))}
bbit_w6_b9 bit_w6_b9 0 v={u(v(xmacro.xcolumn9.xcell6_q)-v(xmacro.xcolumn9.xcell6_qb))}
bbit_w6_b10 bit_w6_b10 0 v={u(v(xmacro.xcolumn10.xcell6_q)-v(xmacro.xcolumn10.xcell6_qb))}
bbit_w6_b11 bit_w6_b11 0 v={u(v(xmacro.xcolumn11.xcell6_q)-v(xmacro.xcolumn11.xcell6_qb))}
bbit_w6_b12 bit_w6_b12 0 v={u(v(xmacro.xcolumn12.xcell6_q)-v(xmacro.xcolumn12.xcell6_qb))}
bbit_w6_b13 bit_w6_b13 0 v={u(v(xmacro.xcolumn13.xcell6_q)-v(xmacro.xcolumn13.xcell6_qb))}
bbit_w6_b14 bit_w6_b14 0 v={u(v(xmacro.xcolumn14.xcell6_q)-v(xmacro.xcolumn14.xcell6_qb))}
bbit_w6_b15 bit_w6_b15 0 v={u(v(xmacro.xcolumn15.xcell6_q)-v(xmacro.xcolumn15.xcell6_qb))}
bbit_w7_b0 bit_w7_b0 0 v={u(v(xmacro.xcolumn0.xcell7_q)-v(xmacro.xcolumn0.xcell7_qb))}
bbit_w7_b1 bit_w7_b1 0 v={u(v(xmacro.xcolumn1.xcell7_q)-v(xmacro.xcolumn1.xcell7_qb))}
bbit_w7_b2 bit_w7_b2 0 v={u(v(xmacro.xcolumn2.xcell7_q)-v(xmacro.xcolumn2.xcell7_qb))}
bbit_w7_b3 bit_w7_b3 0 v={u(v(xmacro.xcolumn3.xcell7_q)-v(xmacro.xcolumn3.xcell7_qb))}
bbit_w7_b4 bit_w7_b4 0 v={u(v(xmacro.xcolumn4.xcell7_q)-v(xmacro.xcolumn4.xcell7_qb))}
bbit_w7_b5 bit_w7_b5 0 v={u(v(xmacro.xcolumn5.xcell7_q)-v(xmacro.xcolumn5.xcell7_qb))}
bbit_w7_b6 bit_w7_b6 0 v={u(v(xmacro.xcolumn6.xcell7_q)-v(xmacro.xcolumn6.xcell7_qb))}
bbit_w7_b7 bit_w7_b7 0 v={u(v(xmacro.xcolumn7.xcell7_q)-v(xmacro.xcolumn7.xcell7_qb))}
bbit_w7_b8 bit_w7_b8 0 v={u(v(xmacro.xcolumn8.xcell7_q)-v(xmacro.xcolumn8.xcell7_qb))}
bbit_w7_b9 bit_w7_b9 0 v={u(v(xmacro.xcolumn9.xcell7_q)-v(xmacro.xcolumn9.xcell7_qb))}
bbit_w7_b10 bit_w7_b10 0 v={u(v(xmacro.xcolumn10.xcell7_q)-v(xmacro.xcolumn10.xcell7_qb))}
bbit_w7_b11 bit_w7_b11 0 v={u(v(xmacro.xcolumn11.xcell7_q)-v(xmacro.xcolumn11.xcell7_qb))}
bbit_w7_b12 bit_w7_b12 0 v={u(v(xmacro.xcolumn12.xcell7_q)-v(xmacro.xcolumn12.xcell7_qb))}
bbit_w7_b13 bit_w7_b13 0 v={u(v(xmacro.xcolumn13.xcell7_q)-v(xmacro.xcolumn13.xcell7_qb))}
bbit_w7_b14 bit_w7_b14 0 v={u(v(xmacro.xcolumn14.xcell7_q)-v(xmacro.xcolumn14.xcell7_qb))}
bbit_w7_b15 bit_w7_b15 0 v={u(v(xmacro.xcolumn15.xcell7_q)-v(xmacro.xcolumn15.xcell7_qb))}
bbit_w8_b0 bit_w8_b0 0 v={u(v(xmacro.xcolumn0.xcell8_q)-v(xmacro.xcolumn0.xcell8_qb))}
bbit_w8_b1 bit_w8_b1 0 v={u(v(xmacro.xcolumn1.xcell8_q)-v(xmacro.xcolumn1.xcell8_qb))}
bbit_w8_b2 bit_w8_b2 0 v={u(v(xmacro.xcolumn2.xcell8_q)-v(xmacro.xcolumn2.xcell8_qb))}
bbit_w8_b3 bit_w8_b3 0 v={u(v(xmacro.xcolumn3.xcell8_q)-v(xmacro.xcolumn3.xcell8_qb))}
bbit_w8_b4 bit_w8_b4 0 v={u(v(xmacro.xcolumn4.xcell8_q)-v(xmacro.xcolumn4.xcell8_qb))}
bbit_w8_b5 bit_w8_b5 0 v={u(v(xmacro.xcolumn5.xcell8_q)-v(xmacro.xcolumn5.xcell8_qb))}
bbit_w8_b6 bit_w8_b6 0 v={u(v(xmacro.xcolumn6.xcell8_q)-v(xmacro.xcolumn6.xcell8_qb))}
bbit_w8_b7 bit_w8_b7 0 v={u(v(xmacro.xcolumn7.xcell8_q)-v(xmacro.xcolumn7.xcell8_qb))}
bbit_w8_b8 bit_w8_b8 0 v={u(v(xmacro.xcolumn8.xcell8_q)-v(xmacro.xcolumn8.xcell8_qb))}
bbit_w8_b9 bit_w8_b9 0 v={u(v(xmacro.xcolumn9.xcell8_q)-v(xmacro.xcolumn9.xcell8_qb))}
bbit_w8_b10 bit_w8_b10 0 v={u(v(xmacro.xcolumn10.xcell8_q)-v(xmacro.xcolumn10.xcell8_qb))}
bbit_w8_b11 bit_w8_b11 0 v={u(v(xmacro.xcolumn11.xcell8_q)-v(xmacro.xcolumn11.xcell8_qb))}
bbit_w8_b12 bit_w8_b12 0 v={u(v(xmacro.xcolumn12.xcell8_q)-v(xmacro.xcolumn12.xcell8_qb))}
bbit_w8_b13 bit_w8_b13 0 v={u(v(xmacro.xcolumn13.xcell8_q)-v(xmacro.xcolumn13.xcell8_qb))}
bbit_w8_b14 bit_w8_b14 0 v={u(v(xmacro.xcolumn14.xcell8_q)-v(xmacro.xcolumn14.xcell8_qb))}
bbit_w8_b15 bit_w8_b15 0 v={u(v(xmacro.xcolumn15.xcell8_q)-v(xmacro.xcolumn15.xcell8_qb))}
bbit_w9_b0 bit_w9_b0 0 v={u(v(xmacro.xcolumn0.xcell9_q)-v(xmacro.xcolumn0.xcell9_qb))}
bbit_w9_b1 bit_w9_b1 0 v={u(v(xmacro.xcolumn1.xcell9_q)-v(xmacro.xcolumn1.xcell9_qb))}
bbit_w9_b2 bit_w9_b2 0 v={u(v(xmacro.xcolumn2.xcell9_q)-v(xmacro.xcolumn2.xcell9_qb))}
bbit_w9_b3 bit_w9_b3 0 v={u(v(xmacro.xcolumn3.xcell9_q)-v(xmacro.xcolumn3.xcell9_qb))}
bbit_w9_b4 bit_w9_b4 0 v={u(v(xmacro.xcolumn4.xcell9_q)-v(xmacro.xcolumn4.xcell9_qb))}
bbit_w9_b5 bit_w9_b5 0 v={u(v(xmacro.xcolumn5.xcell9_q)-v(xmacro.xcolumn5.xcell9_qb))}
bbit_w9_b6 bit_w9_b6 0 v={u(v(xmacro.xcolumn6.xcell9_q)-v(xmacro.xcolumn6.xcell9_qb))}
bbit_w9_b7 bit_w9_b7 0 v={u(v(xmacro.xcolumn7.xcell9_q)-v(xmacro.xcolumn7.xcell9_qb))}
bbit_w9_b8 bit_w9_b8 0 v={u(v(xmacro.xcolumn8.xcell9_q)-v(xmacro.xcolumn8.xcell9_qb))}
bbit_w9_b9 bit_w9_b9 0 v={u(v(xmacro.xcolumn9.xcell9_q)-v(xmacro.xcolumn9.xcell9_qb))}
bbit_w9_b10 bit_w9_b10 0 v={u(v(xmacro.xcolumn10.xcell9_q)-v(xmacro.xcolumn10.xcell9_qb))}
bbit_w9_b11 bit_w9_b11 0 v={u(v(xmacro.xcolumn11.xcell9_q)-v(xmacro.xcolumn11.xcell9_qb))}
bbit_w9_b12 bit_w9_b12 0 v={u(v(xmacro.xcolumn12.xcell9_q)-v(xmacro.xcolumn12.xcell9_qb))}
bbit_w9_b13 bit_w9_b13 0 v={u(v(xmacro.xcolumn13.xcell9_q)-v(xmacro.xcolumn13.xcell9_qb))}
bbit_w9_b14 bit_w9_b14 0 v={u(v(xmacro.xcolumn14.xcell9_q)-v(xmacro.xcolumn14.xcell9_qb))}
bbit_w9_b15 bit_w9_b15 0 v={u(v(xmacro.xcolumn15.xcell9_q)-v(xmacro.xcolumn15.xcell9_qb))}
bbit_w10_b0 bit_w10_b0 0 v={u(v(xmacro.xcolumn0.xcell10_q)-v(xmacro.xcolumn0.xcell10_qb))}
bbit_w10_b1 bit_w10_b1 0 v={u(v(xmacro.xcolumn1.xcell10_q)-v(xmacro.xcolumn1.xcell10_qb))}
bbit_w10_b2 bit_w10_b2 0 v={u(v(xmacro.xcolumn2.xcell10_q)-v(xmacro.xcolumn2.xcell10_qb))}
bbit_w10_b3 bit_w10_b3 0 v={u(v(xmacro.xcolumn3.xcell10_q)-v(xmacro.xcolumn3.xcell10_qb))}
bbit_w10_b4 bit_w10_b4 0 v={u(v(xmacro.xcolumn4.xcell10_q)-v(xmacro.xcolumn4.xcell10_qb))}
bbit_w10_b5 bit_w10_b5 0 v={u(v(xmacro.xcolumn5.xcell10_q)-v(xmacro.xcolumn5.xcell10_qb))}
bbit_w10_b6 bit_w10_b6 0 v={u(v(xmacro.xcolumn6.xcell10_q)-v(xmacro.xcolumn6.xcell10_qb))}
bbit_w10_b7 bit_w10_b7 0 v={u(v(xmacro.xcolumn7.xcell10_q)-v(xmacro.xcolumn7.xcell10_qb))}
bbit_w10_b8 bit_w10_b8 0 v={u(v(xmacro.xcolumn8.xcell10_q)-v(xmacro.xcolumn8.xcell10_qb))}
bbit_w10_b9 bit_w10_b9 0 v={u(v(xmacro.xcolumn9.xcell10_q)-v(xmacro.xcolumn9.xcell10_qb))}
bbit_w10_b10 bit_w10_b10 0 v={u(v(xmacro.xcolumn10.xcell10_q)-v(xmacro.xcolumn10.xcell10_qb))}
bbit_w10_b11 bit_w10_b11 0 v={u(v(xmacro.xcolumn11.xcell10_q)-v(xmacro.xcolumn11.xcell10_qb))}
bbit_w10_b12 bit_w10_b12 0 v={u(v(xmacro.xcolumn12.xcell10_q)-v(xmacro.xcolumn12.xcell10_qb))}
bbit_w10_b13 bit_w10_b13 0 v={u(v(xmacro.xcolumn13.xcell10_q)-v(xmacro.xcolumn13.xcell10_qb))}
bbit_w10_b14 bit_w10_b14 0 v={u(v(xmacro.xcolumn14.xcell10_q)-v(xmacro.xcolumn14.xcell10_qb))}
bbit_w10_b15 bit_w10_b15 0 v={u(v(xmacro.xcolumn15.xcell10_q)-v(xmacro.xcolumn15.xcell10_qb))}
bbit_w11_b0 bit_w11_b0 0 v={u(v(xmacro.xcolumn0.xcell11_q)-v(xmacro.xcolumn0.xcell11_qb))}
bbit_w11_b1 bit_w11_b1 0 v={u(v(xmacro.xcolumn1.xcell11_q)-v(xmacro.xcolumn1.xcell11_qb))}
bbit_w11_b2 bit_w11_b2 0 v={u(v(xmacro.xcolumn2.xcell11_q)-v(xmacro.xcolumn2.xcell11_qb))}
bbit_w11_b3 bit_w11_b3 0 v={u(v(xmacro.xcolumn3.xcell11_q)-v(xmacro.xcolumn3.xcell11_qb))}
bbit_w11_b4 bit_w11_b4 0 v={u(v(xmacro.xcolumn4.xcell11_q)-v(xmacro.xcolumn4.xcell11_qb))}
bbit_w11_b5 bit_w11_b5 0 v={u(v(xmacro.xcolumn5.xcell11_q)-v(xmacro.xcolumn5.xcell11_qb))}
bbit_w11_b6 bit_w11_b6 0 v={u(v(xmacro.xcolumn6.xcell11_q)-v(xmacro.xcolumn6.xcell11_qb))}
bbit_w11_b7 bit_w11_b7 0 v={u(v(xmacro.xcolumn7.xcell11_q)-v(xmacro.xcolumn7.xcell11_qb))}
bbit_w11_b8 bit_w11_b8 0 v={u(v(xmacro.xcolumn8.xcell11_q)-v(xmacro.xcolumn8.xcell11_qb))}
bbit_w11_b9 bit_w11_b9 0 v={u(v(xmacro.xcolumn9.xcell11_q)-v(xmacro.xcolumn9.xcell11_qb))}
bbit_w11_b10 bit_w11_b10 0 v={u(v(xmacro.xcolumn10.xcell11_q)-v(xmacro.xcolumn10.xcell11_qb))}
bbit_w11_b11 bit_w11_b11 0 v={u(v(xmacro.xcolumn11.xcell11_q)-v(xmacro.xcolumn11.xcell11_qb))}
bbit_w11_b12 bit_w11_b12 0 v={u(v(xmacro.xcolumn12.xcell11_q)-v(xmacro.xcolumn12.xcell11_qb))}
bbit_w11_b13 bit_w11_b13 0 v={u(v(xmacro.xcolumn13.xcell11_q)-v(xmacro.xcolumn13.xcell11_qb))}
bbit_w11_b14 bit_w11_b14 0 v={u(v(xmacro.xcolumn14.xcell11_q)-v(xmacro.xcolumn14.xcell11_qb))}
bbit_w11_b15 bit_w11_b15 0 v={u(v(xmacro.xcolumn15.xcell11_q)-v(xmacro.xcolumn15.xcell11_qb))}
bbit_w12_b0 bit_w12_b0 0 v={u(v(xmacro.xcolumn0.xcell12_q)-v(xmacro.xcolumn0.xcell12_qb))}
bbit_w12_b1 bit_w12_b1 0 v={u(v(xmacro.xcolumn1.xcell12_q)-v(xmacro.xcolumn1.xcell12_qb))}
bbit_w12_b2 bit_w12_b2 0 v={u(v(xmacro.xcolumn2.xcell12_q)-v(xmacro.xcolumn2.xcell12_qb))}
bbit_w12_b3 bit_w12_b3 0 v={u(v(xmacro.xcolumn3.xcell12_q)-v(xmacro.xcolumn3.xcell12_qb))}
bbit_w12_b4 bit_w12_b4 0 v={u(v(xmacro.xcolumn4.xcell12_q)-v(xmacro.xcolumn4.xcell12_qb))}
bbit_w12_b5 bit_w12_b5 0 v={u(v(xmacro.xcolumn5.xcell12_q)-v(xmacro.xcolumn5.xcell12_qb))}
bbit_w12_b6 bit_w12_b6 0 v={u(v(xmacro.xcolumn6.xcell12_q)-v(xmacro.xcolumn6.xcell12_qb))}
bbit_w12_b7 bit_w12_b7 0 v={u(v(xmacro.xcolumn7.xcell12_q)-v(xmacro.xcolumn7.xcell12_qb))}
bbit_w12_b8 bit_w12_b8 0 v={u(v(xmacro.xcolumn8.xcell12_q)-v(xmacro.xcolumn8.xcell12_qb))}
bbit_w12_b9 bit_w12_b9 0 v={u(v(xmacro.xcolumn9.xcell12_q)-v(xmacro.xcolumn9.xcell12_qb))}
bbit_w12_b10 bit_w12_b10 0 v={u(v(xmacro.xcolumn10.xcell12_q)-v(xmacro.xcolumn10.xcell12_qb))}
bbit_w12_b11 bit_w12_b11 0 v={u(v(xmacro.xcolumn11.xcell12_q)-v(xmacro.xcolumn11.xcell12_qb))}
bbit_w12_b12 bit_w12_b12 0 v={u(v(xmacro.xcolumn12.xcell12_q)-v(xmacro.xcolumn12.xcell12_qb))}
bbit_w12_b13 bit_w12_b13 0 v={u(v(xmacro.xcolumn13.xcell12_q)-v(xmacro.xcolumn13.xcell12_qb))}
bbit_w12_b14 bit_w12_b14 0 v={u(v(xmacro.xcolumn14.xcell12_q)-v(xmacro.xcolumn14.xcell12_qb))}
bbit_w12_b15 bit_w12_b15 0 v={u(v(xmacro.xcolumn15.xcell12_q)-v(xmacro.xcolumn15.xcell12_qb))}
bbit_w13_b0 bit_w13_b0 0 v={u(v(xmacro.xcolumn0.xcell13_q)-v(xmacro.xcolumn0.xcell13_qb))}
bbit_w13_b1 bit_w13_b1 0 v={u(v(xmacro.xcolumn1.xcell13_q)-v(xmacro.xcolumn1.xcell13_qb))}
bbit_w13_b2 bit_w13_b2 0 v={u(v(xmacro.xcolumn2.xcell13_q)-v(xmacro.xcolumn2.xcell13_qb))}
bbit_w13_b3 bit_w13_b3 0 v={u(v(xmacro.xcolumn3.xcell13_q)-v(xmacro.xcolumn3.xcell13_qb))}
bbit_w13_b4 bit_w13_b4 0 v={u(v(xmacro.xcolumn4.xcell13_q)-v(xmacro.xcolumn4.xcell13_qb))}
bbit_w13_b5 bit_w13_b5 0 v={u(v(xmacro.xcolumn5.xcell13_q)-v(xmacro.xcolumn5.xcell13_qb))}
bbit_w13_b6 bit_w13_b6 0 v={u(v(xmacro.xcolumn6.xcell13_q)-v(xmacro.xcolumn6.xcell13_qb))}
bbit_w13_b7 bit_w13_b7 0 v={u(v(xmacro.xcolumn7.xcell13_q)-v(xmacro.xcolumn7.xcell13_qb))}
bbit_w13_b8 bit_w13_b8 0 v={u(v(xmacro.xcolumn8.xcell13_q)-v(xmacro.xcolumn8.xcell13_qb))}
bbit_w13_b9 bit_w13_b9 0 v={u(v(xmacro.xcolumn9.xcell13_q)-v(xmacro.xcolumn9.xcell13_qb))}
bbit_w13_b10 bit_w13_b10 0 v={u(v(xmacro.xcolumn10.xcell13_q)-v(xmacro.xcolumn10.xcell13_qb))}
bbit_w13_b11 bit_w13_b11 0 v={u(v(xmacro.xcolumn11.xcell13_q)-v(xmacro.xcolumn11.xcell13_qb))}
bbit_w13_b12 bit_w13_b12 0 v={u(v(xmacro.xcolumn12.xcell13_q)-v(xmacro.xcolumn12.xcell13_qb))}
bbit_w13_b13 bit_w13_b13 0 v={u(v(xmacro.xcolumn13.xcell13_q)-v(xmacro.xcolumn13.xcell13_qb))}
bbit_w13_b14 bit_w13_b14 0 v={u(v(xmacro.xcolumn14.xcell13_q)-v(xmacro.xcolumn14.xcell13_qb))}
bbit_w13_b15 bit_w13_b15 0 v={u(v(xmacro.xcolumn15.xcell13_q)-v(xmacro.xcolumn15.xcell13_qb))}
bbit_w14_b0 bit_w14_b0 0 v={u(v(xmacro.xcolumn0.xcell14_q)-v(xmacro.xcolumn0.xcell14_qb))}
bbit_w14_b1 bit_w14_b1 0 v={u(v(xmacro.xcolumn1.xcell14_q)-v(xmacro.xcolumn1.xcell14_qb))}
bbit_w14_b2 bit_w14_b2 0 v={u(v(xmacro.xcolumn2.xcell14_q)-v(xmacro.xcolumn2.xcell14_qb))}
bbit_w14_b3 bit_w14_b3 0 v={u(v(xmacro.xcolumn3.xcell14_q)-v(xmacro.xcolumn3.xcell14_qb))}
bbit_w14_b4 bit_w14_b4 0 v={u(v(xmacro.xcolumn4.xcell14_q)-v(xmacro.xcolumn4.xcell14_qb))}
bbit_w14_b5 bit_w14_b5 0 v={u(v(xmacro.xcolumn5.xcell14_q)-v(xmacro.xcolumn5.xcell14_qb))}
bbit_w14_b6 bit_w14_b6 0 v={u(v(xmacro.xcolumn6.xcell14_q)-v(xmacro.xcolumn6.xcell14_qb))}
bbit_w14_b7 bit_w14_b7 0 v={u(v(xmacro.xcolumn7.xcell14_q)-v(xmacro.xcolumn7.xcell14_qb))}
bbit_w14_b8 bit_w14_b8 0 v={u(v(xmacro.xcolumn8.xcell14_q)-v(xmacro.xcolumn8.xcell14_qb))}
bbit_w14_b9 bit_w14_b9 0 v={u(v(xmacro.xcolumn9.xcell14_q)-v(xmacro.xcolumn9.xcell14_qb))}
bbit_w14_b10 bit_w14_b10 0 v={u(v(xmacro.xcolumn10.xcell14_q)-v(xmacro.xcolumn10.xcell14_qb))}
bbit_w14_b11 bit_w14_b11 0 v={u(v(xmacro.xcolumn11.xcell14_q)-v(xmacro.xcolumn11.xcell14_qb))}
bbit_w14_b12 bit_w14_b12 0 v={u(v(xmacro.xcolumn12.xcell14_q)-v(xmacro.xcolumn12.xcell14_qb))}
bbit_w14_b13 bit_w14_b13 0 v={u(v(xmacro.xcolumn13.xcell14_q)-v(xmacro.xcolumn13.xcell14_qb))}
bbit_w14_b14 bit_w14_b14 0 v={u(v(xmacro.xcolumn14.xcell14_q)-v(xmacro.xcolumn14.xcell14_qb))}
bbit_w14_b15 bit_w14_b15 0 v={u(v(xmacro.xcolumn15.xcell14_q)-v(xmacro.xcolumn15.xcell14_qb))}
bbit_w15_b0 bit_w15_b0 0 v={u(v(xmacro.xcolumn0.xcell15_q)-v(xmacro.xcolumn0.xcell15_qb))}
bbit_w15_b1 bit_w15_b1 0 v={u(v(xmacro.xcolumn1.xcell15_q)-v(xmacro.xcolumn1.xcell15_qb))}
bbit_w15_b2 bit_w15_b2 0 v={u(v(xmacro.xcolumn2.xcell15_q)-v(xmacro.xcolumn2.xcell15_qb))}
bbit_w15_b3 bit_w15_b3 0 v={u(v(xmacro.xcolumn3.xcell15_q)-v(xmacro.xcolumn3.xcell15_qb))}
bbit_w15_b4 bit_w15_b4 0 v={u(v(xmacro.xcolumn4.xcell15_q)-v(xmacro.xcolumn4.xcell15_qb))}
bbit_w15_b5 bit_w15_b5 0 v={u(v(xmacro.xcolumn5.xcell15_q)-v(xmacro.xcolumn5.xcell15_qb))}
bbit_w15_b6 bit_w15_b6 0 v={u(v(xmacro.xcolumn6.xcell15_q)-v(xmacro.xcolumn6.xcell15_qb))}
bbit_w15_b7 bit_w15_b7 0 v={u(v(xmacro.xcolumn7.xcell15_q)-v(xmacro.xcolumn7.xcell15_qb))}
bbit_w15_b8 bit_w15_b8 0 v={u(v(xmacro.xcolumn8.xcell15_q)-v(xmacro.xcolumn8.xcell15_qb))}
bbit_w15_b9 bit_w15_b9 0 v={u(v(xmacro.xcolumn9.xcell15_q)-v(xmacro.xcolumn9.xcell15_qb))}
bbit_w15_b10 bit_w15_b10 0 v={u(v(xmacro.xcolumn10.xcell15_q)-v(xmacro.xcolumn10.xcell15_qb))}
bbit_w15_b11 bit_w15_b11 0 v={u(v(xmacro.xcolumn11.xcell15_q)-v(xmacro.xcolumn11.xcell15_qb))}
bbit_w15_b12 bit_w15_b12 0 v={u(v(xmacro.xcolumn12.xcell15_q)-v(xmacro.xcolumn12.xcell15_qb))}
bbit_w15_b13 bit_w15_b13 0 v={u(v(xmacro.xcolumn13.xcell15_q)-v(xmacro.xcolumn13.xcell15_qb))}
bbit_w15_b14 bit_w15_b14 0 v={u(v(xmacro.xcolumn14.xcell15_q)-v(xmacro.xcolumn14.xcell15_qb))}
bbit_w15_b15 bit_w15_b15 0 v={u(v(xmacro.xcolumn15.xcell15_q)-v(xmacro.xcolumn15.xcell15_qb))}
