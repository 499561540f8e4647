# Output latch

source [file join [file dirname [file normalize [info script]]] sram_paint.tcl]

proc draw_sram_out_latch {} {
    load sram_out_latch -silent
    box 0 0 3.0 7.65
    erase *

    # draw the well
    paint_rect nwell 0 1.84 3.0 4.75

    # tie the substrate under the VSS rail
    paint_rect psd 0.35 0.40 2.25 0.70
    paint_cut_row psc 0.55 0.42 2.18
    paint_rect metal1 0.35 0.40 2.25 0.70

    # tie the well under the VDD rail
    paint_rect nsd 0.85 3.48 2.65 3.78
    paint_cut_row nsc 3.63 0.92 2.18
    paint_rect metal1 0.85 3.48 2.25 3.78

    # draw XQN and XQP on one gate
    paint_rect ndiff 1.85 1.03 2.66 1.53
    paint_rect pdiff 1.85 2.15 2.66 3.15
    paint_rect poly 2.19 0.85 2.32 3.33
    paint_cut ndc 2.00 1.28
    paint_cut ndc 2.51 1.28
    paint_cut_column pdc 2.00 2.22 3.08
    paint_cut_column pdc 2.51 2.22 3.08
    paint_rect poly 1.86 1.65 2.32 1.95
    paint_cut pc 2.01 1.80

    # draw the pull-ups XLP2 and XLP1
    # They are only 0.15 um wide, so the diffusion widens to 0.30 um at each contact.
    paint_rect pdiff 0.41 4.115 2.59 4.265
    paint_rect pdiff 0.41 4.04 0.71 4.34
    paint_rect pdiff 1.35 4.04 1.65 4.34
    paint_rect pdiff 2.29 4.04 2.59 4.34
    paint_cut pdc 0.56 4.19
    paint_cut pdc 1.50 4.19
    paint_cut pdc 2.44 4.19

    # draw the pull-downs XLN2 and XLN1
    paint_rect ndiff 0.44 5.21 2.56 5.51
    paint_cut ndc 0.59 5.36
    paint_cut ndc 1.50 5.36
    paint_cut ndc 2.41 5.36

    # run the latch gates, STORE left and STOREB right
    paint_rect poly 0.78 3.935 0.91 5.69
    paint_rect poly 2.09 3.935 2.22 5.69
    paint_rect poly 0.78 4.82 1.08 5.12
    paint_cut pc 0.93 4.97
    paint_rect poly 1.92 4.43 2.22 4.73
    paint_cut pc 2.07 4.58

    # draw the stacks XMS1, XMS2, XMR2 and XMR1
    paint_rect ndiff 0.44 6.05 2.56 6.65
    paint_cut ndc 0.59 6.35
    paint_cut ndc 1.50 6.35
    paint_cut ndc 2.41 6.35
    paint_rect poly 1.18 5.68 1.31 6.83
    paint_rect poly 1.095 5.68 1.395 5.98
    paint_cut pc 1.245 5.83
    paint_rect poly 1.69 5.68 1.82 6.83
    paint_rect poly 1.605 5.68 1.905 5.98
    paint_cut pc 1.755 5.83

    # join the LE gates above the stacks
    paint_rect poly 0.78 5.87 0.91 7.01
    paint_rect poly 2.09 5.87 2.22 7.01
    paint_rect poly 0.78 7.01 2.22 7.31
    paint_cut pc 1.50 7.16

    # route STOREB
    paint_rect metal1 0.48 1.72 0.67 6.48
    paint_rect metal1 0.48 4.50 2.15 4.66
    paint_rect metal1 1.99 4.45 2.15 4.71
    paint_rect metal1 0.48 1.72 2.09 1.88
    paint_rect metal1 1.93 1.67 2.09 1.93

    # route STORE
    paint_rect metal1 2.33 4.06 2.52 6.48
    paint_rect metal1 0.85 4.89 2.52 5.05
    paint_rect metal1 0.85 4.84 1.01 5.10

    # connect the pull-up sources
    paint_rect metal1 1.42 3.48 1.58 4.32
    paint_rect metal1 1.92 2.18 2.08 3.78

    # connect the XQN source
    paint_rect metal1 1.92 0.70 2.08 1.41

    # take Q down to its lane
    paint_rect metal1 2.43 1.23 2.59 3.12
    paint_rect metal1 2.395 1.135 2.605 1.425
    paint_cut via1 2.50 1.28
    paint_rect metal2 2.40 0 2.60 1.425

    # strap VSS down to the rail
    paint_rect metal1 1.27 6.245 1.73 6.455
    paint_rect metal1 1.27 5.255 1.73 5.465
    paint_cut via1 1.50 6.35
    paint_cut via1 1.50 5.36
    paint_cut via1 1.50 0.55
    paint_rect metal2 1.40 0.40 1.60 6.495
    paint_cut via2 1.50 0.80
    paint_rect metal2 0.70 0.405 1.19 0.945
    paint_cut via1 1.045 0.55
    paint_cut via2 0.80 0.80

    # bring SO and SOB to the data gates
    paint_rect metal1 0.855 5.725 1.375 5.935
    paint_cut via1 1.00 5.83
    paint_rect metal2 0.40 5.725 0.60 7.65
    paint_rect metal2 0.40 5.725 1.145 5.935
    paint_rect metal1 1.625 5.725 2.145 5.935
    paint_cut via1 2.00 5.83
    paint_rect metal2 2.40 5.725 2.60 7.65
    paint_rect metal2 1.855 5.725 2.60 5.935

    # take LE up to its line
    paint_rect metal1 1.27 7.015 1.73 7.305
    paint_cut via1 1.50 7.16
    paint_rect metal2 1.05 7.015 1.65 7.305
    paint_cut via2 1.20 7.16

    # take the well tie up to the VDD rail
    paint_rect metal2 0.70 3.44 1.19 3.82
    paint_cut via1 1.045 3.63
    paint_cut via2 0.80 3.63
    paint_rect metal2 1.81 3.44 2.30 3.82
    paint_cut via1 1.955 3.63
    paint_cut via2 2.20 3.63

    # lay the Metal3 rails
    paint_rect metal3 0 0.35 3.0 0.95
    paint_rect metal3 0 3.38 3.0 3.88
    paint_rect metal3 0 7.01 3.0 7.31
}

proc label_sram_out_latch {} {
    foreach {name layer x y} {
        SO  metal2 0.50 7.50
        SOB metal2 2.50 7.50
        Q   metal2 2.50 0.20
        LE  metal3 0.20 7.16
        VDD metal3 0.20 3.63
        VSS metal3 0.20 0.65
    } {
        box $x $y $x $y
        label $name c $layer
    }
}
