# Write driver

source [file join [file dirname [file normalize [info script]]] sram_paint.tcl]

proc draw_sram_write_driver {} {
    load sram_write_driver -silent
    box 0 0 3.0 9.24
    erase *

    # run the bit lines
    paint_rect metal2 0.40 0 0.60 9.24
    paint_rect metal2 2.40 0 2.60 9.24

    # tie the substrate
    paint_rect psd 0.30 0.30 2.70 0.60
    foreach x {0.48 0.82 1.16 1.50 1.84 2.18 2.52} {
        paint_cut psc $x 0.45
    }
    paint_rect metal1 0.35 0.34 2.65 0.56

    # draw the NMOS diffusion
    # The cross-coupled pair sits below the pull-down stacks. Its shared VBOT runs up
    # as the channel of XMSN into the stacks' VSS source, so VBOT needs no contact.
    paint_rect ndiff 0.46 1.09 2.54 1.59
    paint_rect ndiff 1.00 1.59 2.00 2.34
    paint_rect ndiff 0.15 2.34 2.85 4.34

    # gate XMXN1 from above
    paint_rect poly 0.80 0.91 0.93 1.96
    paint_rect poly 0.63 1.66 0.93 1.96
    paint_cut pc 0.78 1.81

    # gate XMXN2 from below
    paint_rect poly 2.07 0.72 2.20 1.77
    paint_rect poly 2.07 0.72 2.37 1.02
    paint_cut pc 2.22 0.87

    # loop WE through XMPL2, XMSN and XMPR2
    paint_rect poly 0.80 2.14 2.20 2.27
    paint_rect poly 0.80 2.14 0.93 6.54
    paint_rect poly 2.07 2.14 2.20 4.52

    # gate XMPL1 from above
    paint_rect poly 0.49 2.16 0.62 4.71
    paint_rect poly 0.32 4.41 0.62 4.71
    paint_cut pc 0.47 4.56

    # run DL up from XMPR1
    paint_rect poly 2.38 2.16 2.51 5.60

    # connect BL below the pair, BLB above
    paint_cut ndc 0.61 1.34
    paint_cut ndc 2.39 1.34
    paint_rect metal1 0.355 0.75 2.35 0.97
    paint_rect metal1 0.53 0.75 0.69 1.47
    paint_cut via1 0.50 0.86
    paint_rect metal1 0.65 1.70 2.645 1.92
    paint_rect metal1 2.31 1.21 2.47 1.92
    paint_cut via1 2.50 1.81

    # connect the stacks to the bit lines
    foreach y {2.66 3.00 3.34 3.68 4.02} {
        paint_cut ndc 0.30 $y
        paint_cut ndc 2.70 $y
    }
    paint_rect metal1 0.17 2.53 0.645 4.15
    paint_cut via1 0.50 2.84
    paint_cut via1 0.50 3.84
    paint_rect metal1 2.355 2.53 2.83 4.15
    paint_cut via1 2.50 2.84
    paint_cut via1 2.50 3.84

    # connect the stack sources
    foreach y {2.66 3.00 3.34 3.68 4.02} {
        paint_cut ndc 1.32 $y
        paint_cut ndc 1.68 $y
    }
    paint_rect metal1 1.19 2.53 1.81 4.15
    paint_cut via1 1.55 2.84
    paint_cut via1 1.55 3.84

    # bring DLB down to XMPL1
    paint_rect metal1 0.34 4.46 2.83 4.66
    paint_rect metal1 2.65 4.46 2.83 6.04

    # draw XMEN and XMDN
    # XMDN is only 0.15 um wide, so its diffusion widens for the contacts 0.07 um
    # clear of the gate on each side.
    paint_rect ndiff 0.46 4.84 2.31 5.14
    paint_rect ndiff 2.31 4.915 2.58 5.065
    paint_rect ndiff 2.58 4.84 2.88 5.14
    paint_cut ndc 0.61 4.99
    paint_cut ndc 2.73 4.99
    foreach x {1.20 1.55 1.90} {
        paint_cut ndc $x 4.99
    }
    paint_rect metal1 1.07 4.88 2.03 5.10
    paint_cut via1 1.55 4.99

    # join VSS up to the inverters
    paint_cut via1 1.55 0.45
    paint_rect metal2 1.45 0.30 1.65 5.135
    paint_cut via2 1.55 1.30

    # contact the inverter gates
    # The DL gate steps left here so that XMDP keeps 0.31 um of well at the edge.
    paint_rect poly 0.80 5.30 1.10 5.60
    paint_cut pc 0.95 5.45
    paint_rect poly 2.20 5.30 2.51 5.60
    paint_rect poly 2.20 5.30 2.33 6.54
    paint_cut pc 2.355 5.45

    # take WE to its line
    paint_rect metal1 0.87 5.32 1.245 5.58
    paint_cut via1 1.10 5.45
    paint_rect metal2 1.00 3.005 1.20 5.595
    paint_cut via2 1.10 3.15

    # take DL to its pad
    paint_rect metal1 1.855 5.32 2.435 5.58
    paint_cut via1 2.00 5.45
    paint_rect metal2 1.90 5.305 2.10 6.135
    paint_rect metal2 1.425 5.845 2.10 6.135
    paint_cut via2 1.57 5.99

    # draw the well and its tie
    paint_rect nwell 0 5.45 3.0 8.94
    paint_rect nsd 0.30 8.40 2.70 8.70
    foreach x {0.48 0.82 1.16 1.50 1.84 2.18 2.52} {
        paint_cut nsc $x 8.55
    }
    paint_rect metal1 0.35 8.45 2.65 8.69

    # draw the PMOS diffusion
    # XMDP is 0.30 um against 0.60 um for XMEP, so the diffusion steps down
    # 0.07 um clear of the DL gate. VTOP needs no contact, like VBOT.
    paint_rect pdiff 0.46 5.76 2.13 6.36
    paint_rect pdiff 2.13 5.76 2.67 6.06
    paint_rect pdiff 1.10 6.36 2.10 7.44
    paint_rect pdiff 0.56 7.44 2.64 7.94

    # connect the inverter outputs
    paint_cut pdc 0.61 6.06
    paint_cut pdc 2.52 5.91
    paint_rect metal1 0.53 4.86 0.69 6.915
    paint_rect metal1 2.44 5.78 2.83 6.04

    # connect the inverter sources
    foreach x {1.12 1.46 1.80} {
        paint_cut pdc $x 6.06
    }
    paint_rect metal1 0.95 5.94 1.93 6.18
    paint_cut via1 1.10 6.06

    # gate XMSP from WEB
    paint_rect poly 0.32 6.72 2.28 6.85
    paint_rect poly 0.32 6.635 0.62 6.935
    paint_cut pc 0.47 6.785
    paint_rect metal1 0.39 6.655 0.69 6.915

    # gate XMXP1 from above
    paint_rect poly 0.90 7.26 1.03 8.31
    paint_rect poly 0.73 8.01 1.03 8.31
    paint_cut pc 0.88 8.16

    # gate XMXP2 from below
    paint_rect poly 2.17 7.07 2.30 8.12
    paint_rect poly 2.17 7.07 2.47 7.37
    paint_cut pc 2.32 7.22

    # connect BL below the pair, BLB above
    paint_cut pdc 0.71 7.69
    paint_cut pdc 2.49 7.69
    paint_rect metal1 0.355 7.10 2.45 7.32
    paint_rect metal1 0.63 7.10 0.79 7.82
    paint_cut via1 0.50 7.21
    paint_rect metal1 0.75 8.05 2.645 8.27
    paint_rect metal1 2.41 7.56 2.57 8.27
    paint_cut via1 2.50 8.16

    # join VDDP up to the well tie
    paint_cut via1 1.10 8.57
    paint_rect metal2 1.00 5.915 1.20 8.715
    paint_cut via2 1.10 7.70

    # lay the rails, WE line and DL pad
    paint_rect metal3 0 1.10 3.0 1.50
    paint_rect metal3 0 3.00 3.0 3.30
    paint_rect metal3 1.30 5.79 1.70 6.19
    paint_rect metal3 0 7.50 3.0 7.90
}

proc label_sram_write_driver {} {
    foreach {name layer x y} {
        BL   metal2 0.50 4.00
        BLB  metal2 2.50 4.00
        DL   metal3 1.38 5.99
        WE   metal3 2.70 3.15
        VDDP metal3 2.70 7.70
        VSS  metal3 2.70 1.30
    } {
        box $x $y $x $y
        label $name c $layer
    }
}
