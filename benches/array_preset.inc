* array preset: typed out by benches/typeout.py, do not edit
* Every cell and the dummy row start in a stored state, because balanced cells
* from the operating point draw crowbar current. Only one node of each cell
* or latch is set: ngspice holds every .ic node through each iteration of the
* operating point, at a cost that grows with their number, and the other node
* follows through the cross-coupled pair.
.ic v(xmacro.xdummy_c0.q)=0 v(xmacro.xdummy_c1.q)=0 v(xmacro.xdummy_c2.q)=0 v(xmacro.xdummy_c3.q)=0 v(xmacro.xdummy_c4.q)=0 v(xmacro.xdummy_c5.q)=0
+ v(xmacro.xdummy_c6.q)=0 v(xmacro.xdummy_c7.q)=0 v(xmacro.xdummy_c8.q)=0 v(xmacro.xdummy_c9.q)=0 v(xmacro.xdummy_c10.q)=0 v(xmacro.xdummy_c11.q)=0
+ v(xmacro.xdummy_c12.q)=0 v(xmacro.xdummy_c13.q)=0 v(xmacro.xdummy_c14.q)=0 v(xmacro.xdummy_c15.q)=0 v(xmacro.xcolumn0.xcell0_q)={vdd} v(xmacro.xcolumn1.xcell0_q)=0
+ v(xmacro.xcolumn2.xcell0_q)={vdd} v(xmacro.xcolumn3.xcell0_q)=0 v(xmacro.xcolumn4.xcell0_q)={vdd} v(xmacro.xcolumn5.xcell0_q)=0 v(xmacro.xcolumn6.xcell0_q)={vdd} v(xmacro.xcolumn7.xcell0_q)=0
+ v(xmacro.xcolumn8.xcell0_q)={vdd} v(xmacro.xcolumn9.xcell0_q)={vdd} v(xmacro.xcolumn10.xcell0_q)=0 v(xmacro.xcolumn11.xcell0_q)=0 v(xmacro.xcolumn12.xcell0_q)={vdd} v(xmacro.xcolumn13.xcell0_q)={vdd}
+ v(xmacro.xcolumn14.xcell0_q)=0 v(xmacro.xcolumn15.xcell0_q)=0 v(xmacro.xcolumn0.xcell1_q)=0 v(xmacro.xcolumn1.xcell1_q)={vdd} v(xmacro.xcolumn2.xcell1_q)=0 v(xmacro.xcolumn3.xcell1_q)={vdd}
+ v(xmacro.xcolumn4.xcell1_q)=0 v(xmacro.xcolumn5.xcell1_q)={vdd} v(xmacro.xcolumn6.xcell1_q)=0 v(xmacro.xcolumn7.xcell1_q)={vdd} v(xmacro.xcolumn8.xcell1_q)=0 v(xmacro.xcolumn9.xcell1_q)={vdd}
+ v(xmacro.xcolumn10.xcell1_q)={vdd} v(xmacro.xcolumn11.xcell1_q)=0 v(xmacro.xcolumn12.xcell1_q)=0 v(xmacro.xcolumn13.xcell1_q)={vdd} v(xmacro.xcolumn14.xcell1_q)={vdd} v(xmacro.xcolumn15.xcell1_q)=0
+ v(xmacro.xcolumn0.xcell2_q)=0 v(xmacro.xcolumn1.xcell2_q)={vdd} v(xmacro.xcolumn2.xcell2_q)=0 v(xmacro.xcolumn3.xcell2_q)=0 v(xmacro.xcolumn4.xcell2_q)={vdd} v(xmacro.xcolumn5.xcell2_q)={vdd}
+ v(xmacro.xcolumn6.xcell2_q)=0 v(xmacro.xcolumn7.xcell2_q)=0 v(xmacro.xcolumn8.xcell2_q)={vdd} v(xmacro.xcolumn9.xcell2_q)=0 v(xmacro.xcolumn10.xcell2_q)=0 v(xmacro.xcolumn11.xcell2_q)={vdd}
+ v(xmacro.xcolumn12.xcell2_q)=0 v(xmacro.xcolumn13.xcell2_q)=0 v(xmacro.xcolumn14.xcell2_q)=0 v(xmacro.xcolumn15.xcell2_q)={vdd} v(xmacro.xcolumn0.xcell3_q)={vdd} v(xmacro.xcolumn1.xcell3_q)=0
+ v(xmacro.xcolumn2.xcell3_q)={vdd} v(xmacro.xcolumn3.xcell3_q)=0 v(xmacro.xcolumn4.xcell3_q)={vdd} v(xmacro.xcolumn5.xcell3_q)=0 v(xmacro.xcolumn6.xcell3_q)={vdd} v(xmacro.xcolumn7.xcell3_q)=0
+ v(xmacro.xcolumn8.xcell3_q)={vdd} v(xmacro.xcolumn9.xcell3_q)=0 v(xmacro.xcolumn10.xcell3_q)={vdd} v(xmacro.xcolumn11.xcell3_q)=0 v(xmacro.xcolumn12.xcell3_q)={vdd} v(xmacro.xcolumn13.xcell3_q)=0
+ v(xmacro.xcolumn14.xcell3_q)={vdd} v(xmacro.xcolumn15.xcell3_q)=0 v(xmacro.xcolumn0.xcell4_q)={vdd} v(xmacro.xcolumn1.xcell4_q)=0 v(xmacro.xcolumn2.xcell4_q)={vdd} v(xmacro.xcolumn3.xcell4_q)=0
+ v(xmacro.xcolumn4.xcell4_q)={vdd} v(xmacro.xcolumn5.xcell4_q)=0 v(xmacro.xcolumn6.xcell4_q)={vdd} v(xmacro.xcolumn7.xcell4_q)=0 v(xmacro.xcolumn8.xcell4_q)={vdd} v(xmacro.xcolumn9.xcell4_q)=0
+ v(xmacro.xcolumn10.xcell4_q)={vdd} v(xmacro.xcolumn11.xcell4_q)=0 v(xmacro.xcolumn12.xcell4_q)={vdd} v(xmacro.xcolumn13.xcell4_q)=0 v(xmacro.xcolumn14.xcell4_q)={vdd} v(xmacro.xcolumn15.xcell4_q)=0
+ v(xmacro.xcolumn0.xcell5_q)=0 v(xmacro.xcolumn1.xcell5_q)={vdd} v(xmacro.xcolumn2.xcell5_q)=0 v(xmacro.xcolumn3.xcell5_q)=0 v(xmacro.xcolumn4.xcell5_q)=0 v(xmacro.xcolumn5.xcell5_q)=0
+ v(xmacro.xcolumn6.xcell5_q)=0 v(xmacro.xcolumn7.xcell5_q)=0 v(xmacro.xcolumn8.xcell5_q)=0 v(xmacro.xcolumn9.xcell5_q)=0 v(xmacro.xcolumn10.xcell5_q)={vdd} v(xmacro.xcolumn11.xcell5_q)=0
+ v(xmacro.xcolumn12.xcell5_q)={vdd} v(xmacro.xcolumn13.xcell5_q)={vdd} v(xmacro.xcolumn14.xcell5_q)={vdd} v(xmacro.xcolumn15.xcell5_q)=0 v(xmacro.xcolumn0.xcell6_q)={vdd} v(xmacro.xcolumn1.xcell6_q)=0
+ v(xmacro.xcolumn2.xcell6_q)={vdd} v(xmacro.xcolumn3.xcell6_q)=0 v(xmacro.xcolumn4.xcell6_q)={vdd} v(xmacro.xcolumn5.xcell6_q)=0 v(xmacro.xcolumn6.xcell6_q)={vdd} v(xmacro.xcolumn7.xcell6_q)=0
+ v(xmacro.xcolumn8.xcell6_q)={vdd} v(xmacro.xcolumn9.xcell6_q)=0 v(xmacro.xcolumn10.xcell6_q)={vdd} v(xmacro.xcolumn11.xcell6_q)=0 v(xmacro.xcolumn12.xcell6_q)={vdd} v(xmacro.xcolumn13.xcell6_q)=0
+ v(xmacro.xcolumn14.xcell6_q)={vdd} v(xmacro.xcolumn15.xcell6_q)=0 v(xmacro.xcolumn0.xcell7_q)={vdd} v(xmacro.xcolumn1.xcell7_q)=0 v(xmacro.xcolumn2.xcell7_q)={vdd} v(xmacro.xcolumn3.xcell7_q)=0
+ v(xmacro.xcolumn4.xcell7_q)=0 v(xmacro.xcolumn5.xcell7_q)={vdd} v(xmacro.xcolumn6.xcell7_q)=0 v(xmacro.xcolumn7.xcell7_q)={vdd} v(xmacro.xcolumn8.xcell7_q)=0 v(xmacro.xcolumn9.xcell7_q)=0
+ v(xmacro.xcolumn10.xcell7_q)={vdd} v(xmacro.xcolumn11.xcell7_q)={vdd} v(xmacro.xcolumn12.xcell7_q)={vdd} v(xmacro.xcolumn13.xcell7_q)={vdd} v(xmacro.xcolumn14.xcell7_q)=0 v(xmacro.xcolumn15.xcell7_q)=0
+ v(xmacro.xcolumn0.xcell8_q)=0 v(xmacro.xcolumn1.xcell8_q)={vdd} v(xmacro.xcolumn2.xcell8_q)=0 v(xmacro.xcolumn3.xcell8_q)={vdd} v(xmacro.xcolumn4.xcell8_q)={vdd} v(xmacro.xcolumn5.xcell8_q)=0
+ v(xmacro.xcolumn6.xcell8_q)={vdd} v(xmacro.xcolumn7.xcell8_q)=0 v(xmacro.xcolumn8.xcell8_q)={vdd} v(xmacro.xcolumn9.xcell8_q)={vdd} v(xmacro.xcolumn10.xcell8_q)=0 v(xmacro.xcolumn11.xcell8_q)=0
+ v(xmacro.xcolumn12.xcell8_q)=0 v(xmacro.xcolumn13.xcell8_q)=0 v(xmacro.xcolumn14.xcell8_q)={vdd} v(xmacro.xcolumn15.xcell8_q)={vdd} v(xmacro.xcolumn0.xcell9_q)=0 v(xmacro.xcolumn1.xcell9_q)={vdd}
+ v(xmacro.xcolumn2.xcell9_q)=0 v(xmacro.xcolumn3.xcell9_q)={vdd} v(xmacro.xcolumn4.xcell9_q)={vdd} v(xmacro.xcolumn5.xcell9_q)=0 v(xmacro.xcolumn6.xcell9_q)={vdd} v(xmacro.xcolumn7.xcell9_q)=0
+ v(xmacro.xcolumn8.xcell9_q)={vdd} v(xmacro.xcolumn9.xcell9_q)={vdd} v(xmacro.xcolumn10.xcell9_q)=0 v(xmacro.xcolumn11.xcell9_q)=0 v(xmacro.xcolumn12.xcell9_q)=0 v(xmacro.xcolumn13.xcell9_q)=0
+ v(xmacro.xcolumn14.xcell9_q)={vdd} v(xmacro.xcolumn15.xcell9_q)={vdd} v(xmacro.xcolumn0.xcell10_q)=0 v(xmacro.xcolumn1.xcell10_q)={vdd} v(xmacro.xcolumn2.xcell10_q)=0 v(xmacro.xcolumn3.xcell10_q)=0
+ v(xmacro.xcolumn4.xcell10_q)=0 v(xmacro.xcolumn5.xcell10_q)={vdd} v(xmacro.xcolumn6.xcell10_q)={vdd} v(xmacro.xcolumn7.xcell10_q)={vdd} v(xmacro.xcolumn8.xcell10_q)={vdd} v(xmacro.xcolumn9.xcell10_q)={vdd}
+ v(xmacro.xcolumn10.xcell10_q)=0 v(xmacro.xcolumn11.xcell10_q)={vdd} v(xmacro.xcolumn12.xcell10_q)=0 v(xmacro.xcolumn13.xcell10_q)={vdd} v(xmacro.xcolumn14.xcell10_q)=0 v(xmacro.xcolumn15.xcell10_q)={vdd}
+ v(xmacro.xcolumn0.xcell11_q)=0 v(xmacro.xcolumn1.xcell11_q)=0 v(xmacro.xcolumn2.xcell11_q)=0 v(xmacro.xcolumn3.xcell11_q)=0 v(xmacro.xcolumn4.xcell11_q)=0 v(xmacro.xcolumn5.xcell11_q)=0
+ v(xmacro.xcolumn6.xcell11_q)={vdd} v(xmacro.xcolumn7.xcell11_q)=0 v(xmacro.xcolumn8.xcell11_q)=0 v(xmacro.xcolumn9.xcell11_q)=0 v(xmacro.xcolumn10.xcell11_q)={vdd} v(xmacro.xcolumn11.xcell11_q)={vdd}
+ v(xmacro.xcolumn12.xcell11_q)=0 v(xmacro.xcolumn13.xcell11_q)={vdd} v(xmacro.xcolumn14.xcell11_q)=0 v(xmacro.xcolumn15.xcell11_q)={vdd} v(xmacro.xcolumn0.xcell12_q)={vdd} v(xmacro.xcolumn1.xcell12_q)=0
+ v(xmacro.xcolumn2.xcell12_q)={vdd} v(xmacro.xcolumn3.xcell12_q)={vdd} v(xmacro.xcolumn4.xcell12_q)={vdd} v(xmacro.xcolumn5.xcell12_q)=0 v(xmacro.xcolumn6.xcell12_q)=0 v(xmacro.xcolumn7.xcell12_q)={vdd}
+ v(xmacro.xcolumn8.xcell12_q)={vdd} v(xmacro.xcolumn9.xcell12_q)={vdd} v(xmacro.xcolumn10.xcell12_q)={vdd} v(xmacro.xcolumn11.xcell12_q)={vdd} v(xmacro.xcolumn12.xcell12_q)={vdd} v(xmacro.xcolumn13.xcell12_q)=0
+ v(xmacro.xcolumn14.xcell12_q)=0 v(xmacro.xcolumn15.xcell12_q)=0 v(xmacro.xcolumn0.xcell13_q)=0 v(xmacro.xcolumn1.xcell13_q)={vdd} v(xmacro.xcolumn2.xcell13_q)=0 v(xmacro.xcolumn3.xcell13_q)=0
+ v(xmacro.xcolumn4.xcell13_q)={vdd} v(xmacro.xcolumn5.xcell13_q)={vdd} v(xmacro.xcolumn6.xcell13_q)={vdd} v(xmacro.xcolumn7.xcell13_q)={vdd} v(xmacro.xcolumn8.xcell13_q)=0 v(xmacro.xcolumn9.xcell13_q)={vdd}
+ v(xmacro.xcolumn10.xcell13_q)=0 v(xmacro.xcolumn11.xcell13_q)=0 v(xmacro.xcolumn12.xcell13_q)={vdd} v(xmacro.xcolumn13.xcell13_q)=0 v(xmacro.xcolumn14.xcell13_q)={vdd} v(xmacro.xcolumn15.xcell13_q)=0
+ v(xmacro.xcolumn0.xcell14_q)=0 v(xmacro.xcolumn1.xcell14_q)={vdd} v(xmacro.xcolumn2.xcell14_q)=0 v(xmacro.xcolumn3.xcell14_q)={vdd} v(xmacro.xcolumn4.xcell14_q)={vdd} v(xmacro.xcolumn5.xcell14_q)={vdd}
+ v(xmacro.xcolumn6.xcell14_q)={vdd} v(xmacro.xcolumn7.xcell14_q)=0 v(xmacro.xcolumn8.xcell14_q)={vdd} v(xmacro.xcolumn9.xcell14_q)=0 v(xmacro.xcolumn10.xcell14_q)={vdd} v(xmacro.xcolumn11.xcell14_q)=0
+ v(xmacro.xcolumn12.xcell14_q)={vdd} v(xmacro.xcolumn13.xcell14_q)={vdd} v(xmacro.xcolumn14.xcell14_q)=0 v(xmacro.xcolumn15.xcell14_q)={vdd} v(xmacro.xcolumn0.xcell15_q)=0 v(xmacro.xcolumn1.xcell15_q)=0
+ v(xmacro.xcolumn2.xcell15_q)=0 v(xmacro.xcolumn3.xcell15_q)={vdd} v(xmacro.xcolumn4.xcell15_q)={vdd} v(xmacro.xcolumn5.xcell15_q)=0 v(xmacro.xcolumn6.xcell15_q)={vdd} v(xmacro.xcolumn7.xcell15_q)={vdd}
+ v(xmacro.xcolumn8.xcell15_q)={vdd} v(xmacro.xcolumn9.xcell15_q)=0 v(xmacro.xcolumn10.xcell15_q)={vdd} v(xmacro.xcolumn11.xcell15_q)={vdd} v(xmacro.xcolumn12.xcell15_q)={vdd} v(xmacro.xcolumn13.xcell15_q)={vdd}
+ v(xmacro.xcolumn14.xcell15_q)=0 v(xmacro.xcolumn15.xcell15_q)={vdd}

* preset words, for the decks' checks
.csparam preset_w0 = 13141
.csparam preset_w1 = 26282
.csparam preset_w2 = 35122
.csparam preset_w3 = 21845
.csparam preset_w4 = 21845
.csparam preset_w5 = 29698
.csparam preset_w6 = 21845
.csparam preset_w7 = 15525
.csparam preset_w8 = 50010
.csparam preset_w9 = 50010
.csparam preset_w10 = 44002
.csparam preset_w11 = 44096
.csparam preset_w12 = 8093
.csparam preset_w13 = 21234
.csparam preset_w14 = 46458
.csparam preset_w15 = 48600
