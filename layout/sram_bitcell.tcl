# 6T bitcell and its 16-row array

source [file join [file dirname [file normalize [info script]]] sram_paint.tcl]

# row pitch of the array
proc sram_bitcell_height {} {
    return 2.76
}

# paint a rectangle and its copy turned 180 degrees about the cell centre
# The cell is point symmetric: the BL half turned over is the BLB half.
proc bitcell_pair {layer x1 y1 x2 y2} {
    set h [sram_bitcell_height]
    paint_rect $layer $x1 $y1 $x2 $y2
    paint_rect $layer [expr {3.0 - $x2}] [expr {$h - $y2}] \
        [expr {3.0 - $x1}] [expr {$h - $y1}]
}

proc draw_sram_bitcell {} {
    load sram_bitcell -silent
    set h [sram_bitcell_height]
    set mid [expr {$h / 2.0}]
    set top [expr {$h + 0.15}]
    box -1 -1 4 [expr {$h + 1}]
    erase *
    erase labels

    # keep the NWell strip in the middle, merged with the neighbours above and below
    paint_rect nwell 0.83 -0.46 2.17 [expr {$h + 0.46}]

    # left NMOS column: BL contact, access AX1, Q contact, pull-down PD1
    bitcell_pair ndiff 0.22 -0.15 0.52 0.15
    bitcell_pair ndiff 0.37 0.15 0.52 1.79
    bitcell_pair ndiff 0.22 1.79 0.52 [expr {$h - 0.17}]

    # butt the substrate tie against the PD1 source on the top edge
    # The tie is 0.34 tall so that its contact sits 0.09 inside pSD on both butted sides.
    bitcell_pair psd 0.22 [expr {$h - 0.17}] 0.52 [expr {$h + 0.17}]

    # left PMOS column: Q drain, pull-up PU1, VDD source on the top edge
    bitcell_pair pdiff 1.14 0.83 1.44 1.13
    bitcell_pair pdiff 1.14 1.13 1.29 [expr {$h - 0.15}]
    bitcell_pair pdiff 1.14 [expr {$h - 0.15}] 1.48 $top

    # butt the NWell tie against the PU1 source
    bitcell_pair nsd 1.48 [expr {$h - 0.15}] 1.82 $top

    # draw the access gate with its word-line pad on the cell edge
    bitcell_pair poly 0.19 0.37 0.70 1.57
    bitcell_pair poly 0.00 [expr {$mid - 0.15}] 0.30 [expr {$mid + 0.15}]

    # draw the QB gate (PD1, PU1) and reach over PU2 to its contact
    bitcell_pair poly 0.04 2.13 0.96 2.26
    bitcell_pair poly 0.96 [expr {$h - 1.22}] 1.47 [expr {$h - 0.22}]
    bitcell_pair poly 1.47 [expr {$h - 0.76}] 1.86 [expr {$h - 0.46}]

    # open the contacts
    bitcell_pair ndc 0.29 -0.08 0.45 0.08
    bitcell_pair ndc 0.29 1.86 0.45 2.02
    bitcell_pair psc 0.29 [expr {$h - 0.08}] 0.45 [expr {$h + 0.08}]
    bitcell_pair pdc 1.21 0.90 1.37 1.06
    bitcell_pair pdc 1.21 [expr {$h - 0.08}] 1.37 [expr {$h + 0.08}]
    bitcell_pair nsc 1.59 [expr {$h - 0.08}] 1.75 [expr {$h + 0.08}]
    bitcell_pair pc 0.07 [expr {$mid - 0.08}] 0.23 [expr {$mid + 0.08}]
    bitcell_pair pc 1.21 0.53 1.37 0.69

    # join the Q node: diffusion contact, PU1 drain, PD2/PU2 gate
    bitcell_pair m1 0.24 1.86 1.37 2.02
    bitcell_pair m1 1.21 0.48 1.37 2.02

    # land BL on its lane
    bitcell_pair m1 0.29 -0.145 0.625 0.145

    # take the substrate tie down below the VDD contact to the VSS track
    bitcell_pair m1 0.29 2.225 0.45 [expr {$h + 0.145}]
    bitcell_pair m1 0.29 2.225 1.035 2.515

    # join the PU1 source and the NWell tie
    bitcell_pair m1 1.21 [expr {$h - 0.145}] 1.75 [expr {$h + 0.145}]

    # land the word-line pad
    bitcell_pair m1 0.00 [expr {$mid - 0.16}] 0.30 [expr {$mid + 0.16}]

    # run the bit lines, the supply tracks and the word-line pads on Metal2
    # The bit lines sit 15 nm inward of the column lanes to keep 0.21 um from
    # the word-line pads on the cell edges; the array steps them back at its ends.
    foreach x {0.415 0.825 1.40 1.975 2.385} {
        paint_rect m2 $x -0.15 [expr {$x + 0.20}] $top
    }
    bitcell_pair m2 0.00 [expr {$mid - 0.355}] 0.205 [expr {$mid + 0.355}]

    # lay the VDD rail (bottom edge), the word line and the VSS rail (top edge)
    paint_rect m3 0 -0.20 3.0 0.20
    paint_rect m3 0 [expr {$mid - 0.15}] 3.0 [expr {$mid + 0.15}]
    paint_rect m3 0 [expr {$h - 0.20}] 3.0 [expr {$h + 0.20}]

    # drop the vias
    bitcell_pair via1 0.415 -0.10 0.615 0.10
    bitcell_pair via1 0.825 2.27 1.025 2.47
    bitcell_pair via1 1.40 [expr {$h - 0.10}] 1.60 [expr {$h + 0.10}]
    bitcell_pair via1 0.005 [expr {$mid - 0.10}] 0.205 [expr {$mid + 0.10}]
    bitcell_pair via2 0.005 [expr {$mid - 0.10}] 0.205 [expr {$mid + 0.10}]
    paint_rect via2 1.40 -0.10 1.60 0.10
    foreach x {0.825 1.975} {
        paint_rect via2 $x [expr {$h - 0.10}] [expr {$x + 0.20}] [expr {$h + 0.10}]
    }
}

proc label_sram_bitcell {} {
    set h [sram_bitcell_height]
    foreach {name layer x y} [list \
        BL  metal2 0.515 [expr {$h / 2.0}] \
        BLB metal2 2.485 [expr {$h / 2.0}] \
        WL  metal3 1.50 [expr {$h / 2.0}] \
        VDD metal3 1.50 0 \
        VSS metal3 1.50 $h \
        Q   metal1 1.29 1.50 \
        QB  metal1 1.71 [expr {$h - 1.50}] \
    ] {
        box $x $y $x $y
        label $name c $layer
    }
}

# array of 16 cells, xcell0 at the top, every second cell upside down
proc draw_sram_array {} {
    draw_sram_bitcell
    set h [sram_bitcell_height]
    set top [expr {16 * $h}]

    load sram_array -silent
    box -1 -1 4 [expr {$top + 1}]
    select area
    delete
    erase *
    erase labels

    # place the cells by their bounding box, which is symmetric in y
    for {set n 0} {$n < 16} {incr n} {
        set y [expr {(15 - $n) * $h - 0.46}]
        box 0 $y 0 $y
        if {$n % 2} {
            getcell sram_bitcell v
        } else {
            getcell sram_bitcell
        }
        identify xcell$n
    }

    # bring the bit lines back to the contract lanes at both ends
    foreach x {0.40 2.40} {
        paint_rect m2 $x -0.46 [expr {$x + 0.20}] 0.15
        paint_rect m2 $x [expr {$top - 0.15}] [expr {$x + 0.20}] [expr {$top + 0.46}]
    }

    # repeat the word lines and two rails in the top cell to carry the port labels
    for {set n 0} {$n < 16} {incr n} {
        set y [expr {(15.5 - $n) * $h}]
        paint_rect m3 1.30 [expr {$y - 0.15}] 1.70 [expr {$y + 0.15}]
    }
    paint_rect m3 1.30 -0.20 1.70 0.20
    paint_rect m3 1.30 [expr {$h - 0.20}] 1.70 [expr {$h + 0.20}]
}

# label the ports on the top-cell shapes; WLn is the word line of xcelln
proc label_sram_array {} {
    set h [sram_bitcell_height]
    set labels [list BL metal2 0.50 -0.30 BLB metal2 2.50 -0.30 \
        VSS metal3 1.50 0 VDD metal3 1.50 $h]
    for {set n 0} {$n < 16} {incr n} {
        lappend labels WL$n metal3 1.50 [expr {(15.5 - $n) * $h}]
    }
    foreach {name layer x y} $labels {
        box $x $y $x $y
        label $name c $layer
    }
}
