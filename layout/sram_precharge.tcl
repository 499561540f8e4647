# Precharge and bit-line load

source [file join [file dirname [file normalize [info script]]] sram_paint.tcl]

proc draw_sram_precharge {} {
    load sram_precharge -silent
    box 0 0 3.0 7.55
    erase *

    # run the bit lines
    paint_rect metal2 0.40 0 0.60 7.55
    paint_rect metal2 2.40 0 2.60 7.55

    # tie the substrate
    paint_rect psd 0.30 0.30 2.70 0.60
    foreach x {0.48 0.82 1.16 1.50 1.84 2.18 2.52} {
        paint_cut psc $x 0.45
    }
    paint_rect metal1 0.35 0.35 2.65 0.55

    # draw the load capacitors, BL below BLB
    paint_rect ndiff 0.675 0.90 2.325 4.96
    paint_rect poly 0.15 1.24 2.505 2.74
    paint_rect poly 0.495 3.12 2.85 4.62
    foreach y {1.05 2.93 4.81} {
        foreach x {0.99 1.33 1.67 2.01} {
            paint_cut ndc $x $y
        }
        paint_rect metal1 0.86 [expr {$y - 0.10}] 2.14 [expr {$y + 0.10}]
    }

    # connect the gates to the bit lines
    paint_cut pc 0.30 1.99
    paint_rect metal1 0.17 1.845 0.645 2.135
    paint_cut via1 0.50 1.99
    paint_cut pc 2.70 3.87
    paint_rect metal1 2.355 3.725 2.83 4.015
    paint_cut via1 2.50 3.87

    # join the VSS rows and tie
    paint_rect metal1 1.38 0.35 1.62 4.91
    paint_cut via1 1.50 1.70
    paint_rect metal2 1.40 1.555 1.60 2.345
    paint_cut via2 1.50 2.20

    # draw the well and its tie
    paint_rect nwell 0 5.27 3.0 7.25
    paint_rect nsd 0.30 5.51 2.70 5.81
    foreach x {0.48 0.82 1.16 1.50 1.84 2.18 2.52} {
        paint_cut nsc $x 5.66
    }
    paint_rect metal1 0.35 5.52 2.65 5.80

    # draw XMPC1, XMEQ and XMPC2 on one gate
    # The row sits 0.47 um inside each cell edge because nearer the edge its pSD
    # would come within 0.31 um (pSD.b) of the next column's.
    paint_rect pdiff 0.47 6.13 1.07 6.94
    paint_rect pdiff 1.35 6.13 1.65 6.94
    paint_rect pdiff 1.93 6.13 2.53 6.94
    paint_rect poly 0.29 6.47 2.71 6.60
    foreach x {0.77 1.50 2.23} {
        paint_cut pdc $x 6.28
        paint_cut pdc $x 6.79
    }

    # take PRE_N up to its line
    # The gate contact sits above the row on a stub between XMPC1 and XMEQ,
    # because a pad between them would not clear both diffusions.
    paint_rect poly 1.14 6.47 1.27 7.10
    paint_rect poly 1.055 7.10 1.355 7.40
    paint_cut pc 1.205 7.25
    paint_rect metal1 1.055 7.10 1.60 7.40
    paint_cut via1 1.205 7.25
    paint_rect metal2 1.055 7.10 1.60 7.40
    paint_cut via2 1.45 7.25

    # connect BL above the gate
    paint_rect metal1 0.355 6.68 1.63 6.90
    paint_cut via1 0.50 6.79

    # connect BLB below the gate
    paint_rect metal1 1.37 6.17 2.645 6.39
    paint_cut via1 2.50 6.28

    # connect the VDDP sources
    paint_rect metal1 0.69 5.52 0.85 6.41
    paint_rect metal1 1.835 6.645 2.36 6.935
    paint_cut via1 1.98 6.79
    paint_cut via1 1.98 5.66
    paint_rect metal2 1.88 5.515 2.08 6.935
    paint_cut via2 1.98 6.20

    # lay the Metal3 rails
    paint_rect metal3 0 2.00 3.0 2.40
    paint_rect metal3 0 6.00 3.0 6.40
    paint_rect metal3 0 7.10 3.0 7.40
}

proc label_sram_precharge {} {
    foreach {name layer x y} {
        BL    metal2 0.50 3.00
        BLB   metal2 2.50 3.00
        PRE_N metal3 2.70 7.25
        VDDP  metal3 2.70 6.20
        VSS   metal3 2.70 2.20
    } {
        box $x $y $x $y
        label $name c $layer
    }
}
