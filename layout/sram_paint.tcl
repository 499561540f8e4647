# Painting helpers for the block scripts

# paint one rectangle in um
proc paint_rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# paint one cut centred on a point
# A Cont is drawn at its own 0.16 um size. A via is drawn 0.20 um square, which
# Magic writes as a 0.19 um cut.
proc paint_cut {type x y} {
    if {[string match via* $type]} {
        set half 0.10
    } else {
        set half 0.08
    }
    paint_rect $type [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# fill a row of contacts at y, centred between two cut edges
proc paint_cut_row {type y x1 x2} {
    set count [expr {int(($x2 - $x1 + 0.18) / 0.34 + 1e-6)}]
    set start [expr {($x1 + $x2 - ($count * 0.34 - 0.18)) / 2 + 0.08}]
    for {set index 0} {$index < $count} {incr index} {
        paint_cut $type [expr {$start + $index * 0.34}] $y
    }
}

# fill a column of contacts at x, centred between two cut edges
proc paint_cut_column {type x y1 y2} {
    set count [expr {int(($y2 - $y1 + 0.18) / 0.34 + 1e-6)}]
    set start [expr {($y1 + $y2 - ($count * 0.34 - 0.18)) / 2 + 0.08}]
    for {set index 0} {$index < $count} {incr index} {
        paint_cut $type $x [expr {$start + $index * 0.34}]
    }
}
