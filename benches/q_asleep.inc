* Q preset for the wake bench: typed out by benches/typeout.py, do not edit
* The output latches hold 3CA5, the complement of word 9.
.ic v(xmacro.xcolumn0.xlatch_store)={vdd} v(xmacro.xcolumn1.xlatch_store)=0 v(xmacro.xcolumn2.xlatch_store)={vdd} v(xmacro.xcolumn3.xlatch_store)=0 v(xmacro.xcolumn4.xlatch_store)=0 v(xmacro.xcolumn5.xlatch_store)={vdd}
+ v(xmacro.xcolumn6.xlatch_store)=0 v(xmacro.xcolumn7.xlatch_store)={vdd} v(xmacro.xcolumn8.xlatch_store)=0 v(xmacro.xcolumn9.xlatch_store)=0 v(xmacro.xcolumn10.xlatch_store)={vdd} v(xmacro.xcolumn11.xlatch_store)={vdd}
+ v(xmacro.xcolumn12.xlatch_store)={vdd} v(xmacro.xcolumn13.xlatch_store)={vdd} v(xmacro.xcolumn14.xlatch_store)=0 v(xmacro.xcolumn15.xlatch_store)=0
