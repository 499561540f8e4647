* model bench: word line 9 and SAE to Q in the extracted columns

vsupply vsup 0 {vdd}
rsupply vsup vdd 1
vground vss 0 0
vload vdd_load 0 {vdd}

xheader pd clk act clkpn pdc vdd vddp vss sram_header

* decoder, wires and columns of the macro, Q loaded as in the macro benches
xdecoder al0 al1 al2 al3 wlen wlon pdc wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp vss sram_decoder
.include columns.inc
.include q_loads.inc

* SAE and LE drivers as in the timing block
xsae_driver sae saen vddp vss sg13g2_inv_8
xle_driver le lei vddp vss sg13g2_buf_8

* header awake, address 9 latched, no write
vlow low_s 0 0
vhigh high_s 0 {vdd}
rpd low_s pd 100
rclk low_s clk 100
ract low_s act 100
rclkpn high_s clkpn 100
ral0 high_s al0 100
ral1 low_s al1 100
ral2 low_s al2 100
ral3 high_s al3 100
rwe low_s we 100
.include data_low.inc

* WLEN, WLON, PRE_N, SAEN and LEI as the slice gave them, through 100 ohm
* They are behavioural sources, because the corners of PWL sources set breakpoints
* that cut the time steps of the whole deck. With them the deck stepped about five
* times as finely as the whole macro, whose steps are held at 50 ps, and read
* 18 ps faster than the macro from the macro's own edges at ff_hot.
.include replay.inc
rwlen wlen_s wlen 100
rwlon wlon_s wlon 100
rpre pre_s pre_n 100
rsaen saen_s saen 100
rlei lei_s lei 100

* array preset of the macro benches, Q at 3CA5 so that reading word 9 moves every bit
.ic v(xheader.slp)=0 v(xheader.pdci)=0
.include array_ic.inc
.include q_ic.inc

* replay.inc sets stop 0.8 ns after LE has closed

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p $&stop
wrdata drivers.txt v(wlen) v(wl9_c15) v(wlon) v(saen) v(sae_c15)
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  wrdata column{$column}.txt v(xcolumn{$column}.so) v(xcolumn{$column}.sob) v(q{$column})
end
.endc
.end
