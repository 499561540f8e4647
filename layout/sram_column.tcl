# sram16x16 column

set layout_dir [file dirname [file normalize [info script]]]
foreach block {bitcell precharge write_driver sense_amp out_latch} {
    source [file join $layout_dir sram_$block.tcl]
}

# Space between blocks. VDD and VDDP wells alternate down the column and need
# 1.8 um between them (NW.b1), so every block keeps its bounding box 2 um apart.
set column_gap 2.0
set column_width 3.0

# Metal3 rails of each block that take a Via3 from a strap, as centres in the
# block's own um (net, centre)
set column_rails [dict create \
    sram_array        {} \
    sram_precharge    {{VSS 2.20} {VDDP 6.20}} \
    sram_write_driver {{VSS 1.30} {DL 5.99} {VDDP 7.70}} \
    sram_sense_amp    {{VSS 0.60} {VDD 3.145} {VSS 5.865} {VSS 17.20} {VDD 37.27}} \
    sram_out_latch    {{VSS 0.65} {VDD 3.63}}]

# The array's VSS rails sit on every second cell edge and its VDD rails between them.
set cell_height 2.76
for {set edge 0} {$edge <= 16} {incr edge} {
    set net [expr {$edge % 2 ? "VDD" : "VSS"}]
    dict lappend column_rails sram_array [list $net [expr {$edge * $cell_height}]]
}

# SAE line of the sense amplifier, in its own um
set sense_sae 28.11

# Metal4 straps (net, left, right)
set column_straps {
    {VDDP 0.10 0.50}
    {VSS  0.75 1.15}
    {DL   1.40 1.60}
    {VDD  1.85 2.25}
}

# place a block with the top of its bounding box at y, and return the bottom
proc column_place {cell id top} {
    box 0 0 0 0
    getcell $cell
    identify $id
    set bbox [box values]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    move to 0 [expr {$top - $height}]
    return [expr {$top - $height}]
}

# bottom of a cell's bounding box in its own um
proc column_cell_bottom {cell} {
    load $cell
    select top cell
    return [lindex [box values] 1]
}

# draw the leaves
draw_sram_bitcell
label_sram_bitcell
draw_sram_array
label_sram_array
foreach block {precharge write_driver sense_amp out_latch} {
    draw_sram_$block
    label_sram_$block
}

# write the sense amplifier alone for its own sign-off
load sram_sense_amp
select top cell
gds write build/layout/sram_sense_amp.gds

set cell_bottoms {}
foreach cell {sram_array sram_precharge sram_write_driver sram_sense_amp sram_out_latch} {
    dict set cell_bottoms $cell [column_cell_bottom $cell]
}

load sram_column -silent
box 0 -1000 $column_width 1000
erase *

# stack the blocks from the array down, recording where each one's origin lands
set top 0.0
set bottoms {}
set origins {}
foreach {cell id} {sram_array xarray sram_precharge xpre sram_write_driver xwrite
                   sram_sense_amp xsense sram_out_latch xlatch} {
    set bottom [column_place $cell $id $top]
    lappend bottoms $bottom
    dict set origins $cell [expr {$bottom - [dict get $cell_bottoms $cell]}]
    set column_top_$id $top
    set top [expr {$bottom - $column_gap}]
}

# bridge the Metal2 lanes between blocks
# BL and BLB run from the array to the sense amplifier, SO and SOB on the same lanes
# from the sense amplifier to the latch.
set upper_bottom [lindex $bottoms 0]
foreach bottom [lrange $bottoms 1 end] {
    set lower_top [expr {$upper_bottom - $column_gap}]
    paint_rect metal2 0.40 $lower_top 0.60 $upper_bottom
    paint_rect metal2 2.40 $lower_top 2.60 $upper_bottom
    set upper_bottom $bottom
}

# run the straps
# DL enters at the foot and serves only the write driver, so its strap ends at the
# driver's DL rail instead of running on over the array.
set column_top $column_top_xarray
set column_bottom [lindex $bottoms end]
set dl_top [expr {[dict get $origins sram_write_driver] + 5.99 + 0.15}]
foreach strap $column_straps {
    lassign $strap net left right
    set top [expr {$net eq "DL" ? $dl_top : $column_top}]
    paint_rect metal4 $left $column_bottom $right $top
}

# drop a Via3 where a strap crosses a rail of its own net
# A via is drawn 0.20 um square, which Magic writes as a 0.19 um cut. The 0.20 um DL
# strap cannot enclose it, so it widens to 0.23 um by 0.30 um there.
dict for {cell rails} $column_rails {
    set origin [dict get $origins $cell]
    foreach rail $rails {
        lassign $rail net centre
        set y [expr {$origin + $centre}]
        foreach strap $column_straps {
            lassign $strap strap_net left right
            if {$strap_net ne $net} continue
            set x [expr {($left + $right) / 2.0}]
            paint_rect metal4 [expr {$x - 0.115}] [expr {$y - 0.15}] [expr {$x + 0.115}] [expr {$y + 0.15}]
            paint_rect via3 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
        }
    }
}

# label a port on a patch of the metal that carries it
proc column_label {name layer x y} {
    paint_rect $layer [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    box $x $y $x $y
    label $name c $layer
    port make
}

# label the word lines, the controls and the supplies in the top cell
set array_origin [dict get $origins sram_array]
for {set row 0} {$row < 16} {incr row} {
    column_label WL$row metal3 1.50 [expr {$array_origin + (15.5 - $row) * $cell_height}]
}
column_label PRE_N metal3 1.50 [expr {[dict get $origins sram_precharge] + 7.25}]
column_label WE metal3 1.50 [expr {[dict get $origins sram_write_driver] + 3.15}]
column_label DL metal4 1.50 [expr {[dict get $origins sram_write_driver] + 5.99}]
column_label SAE metal3 1.50 [expr {[dict get $origins sram_sense_amp] + $sense_sae}]
column_label LE metal3 1.50 [expr {[dict get $origins sram_out_latch] + 7.16}]
column_label Q metal2 2.50 [expr {[dict get $origins sram_out_latch] + 0.50}]
set middle [expr {($column_top + $column_bottom) / 2.0}]
column_label VDD metal4 2.05 $middle
column_label VDDP metal4 0.30 $middle
column_label VSS metal4 0.95 $middle

# write the column
select top cell
puts "sram_column: [box values]"
gds write build/layout/sram_column.gds
quit -noprompt
