# Sense amplifier

source [file join [file dirname [file normalize [info script]]] sram_paint.tcl]

namespace eval sense_amp {

    # tail current source and boost stack, from the bottom of the input pair down
    proc tail {top} {
        set tail_row [expr {$top - 0.22}]
        set sae_gate [expr {$top - 0.475}]
        set saeb_gate [expr {$top - 0.905}]
        set vss_row [expr {$top - 1.16}]

        # XMBST1 over XMBST2, BOOST left uncontacted between them
        paint_rect ndiff 0.90 [expr {$vss_row - 0.15}] 2.10 [expr {$tail_row + 0.15}]
        paint_cut_row ndc $tail_row 0.97 2.03
        paint_cut_row ndc $vss_row 0.97 2.03
        paint_rect m1 1.03 [expr {$tail_row - 0.13}] 1.97 [expr {$tail_row + 0.13}]
        paint_rect m1 1.03 [expr {$vss_row - 0.13}] 1.97 [expr {$vss_row + 0.13}]
        paint_cut via1 1.50 $tail_row

        # SAE gate from the left lane, SAEB gate from the right riser
        paint_rect poly 0.53 [expr {$sae_gate - 0.065}] 2.28 [expr {$sae_gate + 0.065}]
        paint_rect poly 0.53 [expr {$sae_gate - 0.15}] 0.83 [expr {$sae_gate + 0.15}]
        paint_cut pc 0.68 $sae_gate
        paint_rect m1 0.345 [expr {$sae_gate - 0.105}] 0.81 [expr {$sae_gate + 0.105}]
        paint_cut via1 0.50 $sae_gate
        paint_rect poly 0.72 [expr {$saeb_gate - 0.065}] 2.47 [expr {$saeb_gate + 0.065}]
        paint_rect poly 2.17 [expr {$saeb_gate - 0.15}] 2.47 [expr {$saeb_gate + 0.15}]
        paint_cut pc 2.32 $saeb_gate
        paint_rect m1 2.21 [expr {$saeb_gate - 0.13}] 2.655 [expr {$saeb_gate + 0.13}]

        # XMT, 2 um long, on its own diffusion with TAIL at the top
        set tail_pad [expr {$vss_row - 0.51}]
        set gate_top [expr {$tail_pad - 0.22}]
        set gate_bottom [expr {$gate_top - 2.0}]
        set vss_pad [expr {$gate_bottom - 0.22}]
        paint_rect ndiff 1.35 [expr {$tail_pad - 0.15}] 1.65 [expr {$tail_pad + 0.15}]
        paint_rect ndiff 1.425 [expr {$gate_bottom - 0.07}] 1.575 [expr {$gate_top + 0.07}]
        paint_rect ndiff 1.35 [expr {$vss_pad - 0.15}] 1.65 [expr {$vss_pad + 0.15}]
        paint_rect poly 1.245 $gate_bottom 1.755 $gate_top
        paint_cut ndc 1.50 $tail_pad
        paint_cut ndc 1.50 $vss_pad
        paint_rect m1 1.34 [expr {$tail_pad - 0.15}] 1.66 [expr {$tail_pad + 0.15}]
        paint_cut via1 1.50 $tail_pad
        set sae_tap [expr {$gate_top - 1.0}]
        paint_rect poly 1.05 [expr {$sae_tap - 0.15}] 1.35 [expr {$sae_tap + 0.15}]
        paint_cut pc 1.20 $sae_tap
        paint_rect m1 0.345 [expr {$sae_tap - 0.105}] 1.33 [expr {$sae_tap + 0.105}]

        # substrate tie and the VSS rail, short of the edge risers
        set tie [expr {$vss_pad - 0.60}]
        paint_rect psd 0.30 [expr {$tie - 0.15}] 2.70 [expr {$tie + 0.15}]
        paint_cut_row psc $tie 0.75 2.25
        paint_rect m1 0.685 [expr {$tie - 0.15}] 2.315 [expr {$tie + 0.15}]
        paint_rect m1 1.42 $tie 1.58 [expr {$vss_pad + 0.13}]
        paint_rect m1 1.86 $tie 2.02 [expr {$vss_row + 0.13}]
        paint_cut via1 1.50 $tie
        paint_rect m2 1.40 [expr {$tie - 0.155}] 1.60 [expr {$tie + 0.58}]
        paint_cut via2 1.50 [expr {$tie + 0.37}]
        paint_rect m3 0 [expr {$tie + 0.17}] 3.0 [expr {$tie + 0.57}]

        # tie the pair's dummy gates down to the substrate row
        # The contact sits inboard of the SAE riser on the left edge.
        paint_rect poly 0.20 [expr {$tie + 0.30}] 0.33 $top
        paint_rect poly 0.20 [expr {$tie + 0.30}] 0.95 [expr {$tie + 0.60}]
        paint_cut pc 0.80 [expr {$tie + 0.45}]
        paint_rect m1 0.72 $tie 0.88 [expr {$tie + 0.58}]

        variable mark
        set mark(saeb) $saeb_gate
        set mark(sae_gate) $sae_gate
        set mark(tail) $tail_pad
        set mark(tail_tie) [expr {$tie + 0.58}]
        return [expr {$tie - 0.15}]
    }

    # input pair XMIN1 and XMIN2, fingers AABBBBAAAABB from the bottom
    # TAIL takes every second row and both ends, so DIODE and OUT each get three
    # shared rows, and the order turned end for end swaps them with BL and BLB.
    proc input_pair {bottom} {
        set pitch 0.51
        set first [expr {$bottom + 0.35}]
        set last [expr {$first + 12 * $pitch}]
        paint_rect ndiff 1.00 [expr {$first - 0.15}] 2.00 [expr {$last + 0.15}]

        # node rows
        set nodes {TAIL DIODE TAIL OUT TAIL OUT TAIL DIODE TAIL DIODE TAIL OUT TAIL}
        array set track {DIODE 1.91 TAIL 1.50 OUT 1.09}
        for {set index 0} {$index <= 12} {incr index} {
            set y [expr {$first + $index * $pitch}]
            set node [lindex $nodes $index]
            set left 0.93
            set right 2.07
            set cuts {1.07 1.93}
            if {$index == 1} {
                set left 1.33
                set cuts {1.39 1.93}
            } elseif {$index == 11} {
                set right 1.67
                set cuts {1.07 1.61}
            }
            paint_cut_row ndc $y {*}$cuts
            paint_rect m1 $left [expr {$y - 0.13}] $right [expr {$y + 0.13}]
            if {$index < 12} {
                paint_cut via1 $track($node) $y
            }
        }

        # top TAIL rows joined on Metal1 around the last OUT row
        # The centre track cannot reach the top row, where SAE comes down to the
        # line. The link has a twin around the first DIODE row, so that DIODE and
        # OUT stay mirror images.
        set row10 [expr {$first + 10 * $pitch}]
        set row2 [expr {$first + 2 * $pitch}]
        paint_rect m1 1.85 [expr {$row10 - 0.13}] 2.07 [expr {$last + 0.13}]
        paint_rect m1 0.93 [expr {$first - 0.13}] 1.15 [expr {$row2 + 0.13}]

        # gates, BL pads on the left and BLB pads on the right
        set order {A A B B B B A A A A B B}
        for {set index 0} {$index < 12} {incr index} {
            set y [expr {$first + ($index + 0.5) * $pitch}]
            if {[lindex $order $index] eq "A"} {
                paint_rect poly 0.51 [expr {$y - 0.065}] 2.18 [expr {$y + 0.065}]
                paint_rect poly 0.51 [expr {$y - 0.15}] 0.81 [expr {$y + 0.15}]
                paint_cut pc 0.66 $y
            } else {
                paint_rect poly 0.82 [expr {$y - 0.065}] 2.49 [expr {$y + 0.065}]
                paint_rect poly 2.19 [expr {$y - 0.15}] 2.49 [expr {$y + 0.15}]
                paint_cut pc 2.34 $y
            }
        }

        # dummy gates beyond both ends, tied down along both edges
        # They are poly only. Diffusion dummies on TAIL made Magic put the whole TAIL
        # diffusion on the dummy a second time (3.1 um2), and the late tail fall left
        # the latch to decide at sf_cold.
        set top [expr {$last + 0.35}]
        paint_rect poly 0.20 $bottom 2.80 [expr {$bottom + 0.13}]
        paint_rect poly 0.20 [expr {$top - 0.13}] 2.80 $top
        paint_rect poly 0.20 $bottom 0.33 $top
        paint_rect poly 2.67 $bottom 2.80 $top

        # bit-line straps up to the lane jogs
        set low [expr {$first + 0.5 * $pitch - 0.13}]
        set jog [expr {$top + 0.27}]
        paint_rect m1 0.58 $low 0.74 [expr {$jog + 0.105}]
        paint_rect m1 2.26 $low 2.42 [expr {$jog + 0.105}]
        paint_rect m1 0.345 [expr {$jog - 0.105}] 0.74 [expr {$jog + 0.105}]
        paint_rect m1 2.26 [expr {$jog - 0.105}] 2.655 [expr {$jog + 0.105}]
        paint_cut via1 0.50 $jog
        paint_cut via1 2.50 $jog

        # SAE line above the pair, down both lanes and up the centre track
        # The right lane carries an open SAE stub that mirrors the left lane, so that
        # OUT and DIODE see the same SAE edge.
        set sae [expr {$top - 0.25}]
        paint_rect m3 0 [expr {$sae - 0.15}] 3.0 [expr {$sae + 0.15}]
        paint_cut via2 0.50 $sae
        paint_cut via2 1.50 $sae
        paint_cut via2 2.50 $sae
        variable mark
        set mark(first) $first
        set mark(sae) $sae
        set mark(jog) $jog
        return $top
    }

    # first-stage PMOS: precharge, mirror and balancing load in one well
    proc mirror_well {bottom} {
        set pad [expr {$bottom + 0.31}]

        # XPRE2 and XPRE1, OUT left, DIODE right, VDD shared
        foreach x {0.93 1.50 2.07} {
            paint_rect pdiff [expr {$x - 0.15}] $pad [expr {$x + 0.15}] [expr {$pad + 0.30}]
            paint_cut pdc $x [expr {$pad + 0.15}]
        }
        paint_rect pdiff 1.08 [expr {$pad + 0.075}] 1.92 [expr {$pad + 0.225}]
        paint_rect poly 1.15 [expr {$pad - 0.13}] 1.28 [expr {$pad + 0.405}]
        paint_rect poly 1.72 [expr {$pad - 0.13}] 1.85 [expr {$pad + 0.405}]
        paint_rect poly 1.15 [expr {$pad - 0.43}] 1.85 [expr {$pad - 0.13}]
        paint_cut pc 1.50 [expr {$pad - 0.28}]
        paint_rect m1 1.345 [expr {$pad - 0.47}] 1.655 [expr {$pad - 0.17}]
        paint_cut via1 1.50 [expr {$pad - 0.28}]
        paint_rect m1 0.80 [expr {$pad + 0.03}] 1.24 [expr {$pad + 0.27}]
        paint_cut via1 1.09 [expr {$pad + 0.15}]
        paint_rect m1 1.76 [expr {$pad + 0.03}] 2.20 [expr {$pad + 0.27}]
        paint_cut via1 1.91 [expr {$pad + 0.15}]

        # VDD bar under the mirror
        set vdd [expr {$pad + 0.60}]
        paint_rect m1 0 [expr {$vdd - 0.11}] 3.0 [expr {$vdd + 0.11}]
        paint_rect m1 1.42 [expr {$pad + 0.02}] 1.58 $vdd
        paint_cut via1 1.50 $vdd

        # mirror XMP2 XMP2 XMP1 XMP1, VDD at both ends and between the halves
        # OUT and DIODE each take one shared column, mirror images about the centre.
        set mirror [expr {$vdd + 0.25}]
        set mirror_top [expr {$mirror + 2.5}]
        paint_rect pdiff 0.33 $mirror 2.67 $mirror_top
        foreach x {0.48 0.99 1.50 2.01 2.52} {
            paint_cut_column pdc $x [expr {$mirror + 0.07}] [expr {$mirror_top - 0.07}]
        }
        foreach x {0.67 1.18 1.69 2.20} {
            paint_rect poly $x [expr {$mirror - 0.18}] [expr {$x + 0.13}] [expr {$mirror + 3.27}]
        }
        paint_rect poly 0.67 [expr {$mirror + 2.97}] 2.33 [expr {$mirror + 3.27}]
        paint_cut pc 1.245 [expr {$mirror + 3.12}]
        paint_cut pc 1.755 [expr {$mirror + 3.12}]

        # mirror dummy gates, tied to the VDD bar
        foreach {x pad_x} {0.13 0.15 2.74 2.55} {
            paint_rect poly $x [expr {$vdd - 0.15}] [expr {$x + 0.13}] [expr {$mirror_top + 0.18}]
            paint_rect poly $pad_x [expr {$vdd - 0.15}] [expr {$pad_x + 0.30}] [expr {$vdd + 0.15}]
            paint_cut pc [expr {$pad_x + 0.15}] $vdd
        }

        # mirror wiring, VDD down, OUT up to its track, DIODE onto the gates
        foreach x {0.48 1.50 2.52} {
            paint_rect m1 [expr {$x - 0.08}] $vdd [expr {$x + 0.08}] [expr {$mirror + 2.40}]
        }
        paint_rect m1 0.91 [expr {$mirror + 0.10}] 1.07 [expr {$mirror + 2.75}]
        paint_rect m1 0.91 [expr {$mirror + 2.45}] 1.22 [expr {$mirror + 2.75}]
        paint_cut via1 1.09 [expr {$mirror + 2.60}]
        paint_rect m1 1.93 [expr {$mirror + 0.10}] 2.09 [expr {$mirror + 3.23}]
        paint_rect m1 1.115 [expr {$mirror + 3.01}] 2.09 [expr {$mirror + 3.23}]
        paint_cut via1 1.91 [expr {$mirror + 3.12}]

        # XMBAL between dummy fingers, every diffusion on VDD
        set load [expr {$mirror + 3.90}]
        set load_top [expr {$load + 2.75}]
        paint_rect pdiff 0.33 $load 2.67 $load_top
        foreach x {0.48 0.99 1.50 2.01 2.52} {
            paint_cut_column pdc $x [expr {$load + 0.07}] [expr {$load_top - 0.07}]
            paint_rect m1 [expr {$x - 0.08}] [expr {$load + 0.055}] [expr {$x + 0.08}] [expr {$load_top + 0.20}]
        }
        paint_rect poly 1.18 [expr {$load - 0.45}] 1.31 [expr {$load_top + 0.18}]
        paint_rect poly 1.69 [expr {$load - 0.45}] 1.82 [expr {$load_top + 0.18}]
        paint_rect poly 1.18 [expr {$load - 0.45}] 1.82 [expr {$load - 0.15}]
        paint_cut pc 1.50 [expr {$load - 0.30}]
        paint_rect m1 0.935 [expr {$load - 0.41}] 1.63 [expr {$load - 0.19}]
        paint_cut via1 1.09 [expr {$load - 0.30}]
        foreach x {0.67 2.20} {
            paint_rect poly $x [expr {$load - 0.18}] [expr {$x + 0.13}] [expr {$load_top + 0.45}]
            paint_rect poly [expr {$x - 0.085}] [expr {$load_top + 0.15}] [expr {$x + 0.215}] [expr {$load_top + 0.45}]
            paint_cut pc [expr {$x + 0.065}] [expr {$load_top + 0.30}]
        }

        # well tie, VDD bar and rail
        # Ties are drawn as nsd and psd. Magic writes an nBuLay under every well that
        # holds an ntap.
        set tie [expr {$load_top + 0.80}]
        paint_rect nsd 0.30 [expr {$tie - 0.15}] 2.70 [expr {$tie + 0.15}]
        paint_cut_row nsc $tie 0.37 2.63
        paint_rect m1 0 [expr {$load_top + 0.15}] 3.0 [expr {$tie + 0.15}]
        paint_cut via1 1.50 [expr {$load_top + 0.35}]
        paint_rect m2 1.40 [expr {$vdd - 0.155}] 1.60 [expr {$tie + 0.155}]
        paint_cut via2 1.50 $tie
        paint_rect m3 0 [expr {$tie - 0.20}] 3.0 [expr {$tie + 0.20}]

        set top [expr {$tie + 0.40}]
        paint_rect nwell 0 $bottom 3.0 $top
        variable mark
        set mark(sae_up) [expr {$pad - 0.28}]
        set mark(out_top) [expr {$load - 0.30}]
        return $top
    }


    # SAE and SAEB inverters XMC1 and XMC2, NMOS over PMOS on shared gates
    proc control {top} {
        variable mark
        set sae [expr {$top - 0.31}]
        set nrow [expr {$sae - 0.415}]
        set middle [expr {$nrow - 0.50}]
        set prow [expr {$nrow - 0.80}]

        # SAE from the left riser onto the XMC1 gate
        paint_rect poly 1.635 [expr {$sae - 0.15}] 1.935 [expr {$sae + 0.15}]
        paint_cut pc 1.785 $sae
        paint_rect m1 0.345 [expr {$sae - 0.105}] 1.915 [expr {$sae + 0.105}]

        # XMC2N and XMC1N, LATCH left, VSS centre, SAEB right
        paint_rect ndiff 0.78 [expr {$nrow - 0.15}] 1.65 [expr {$nrow + 0.15}]
        paint_rect ndiff 1.65 [expr {$nrow - 0.075}] 2.03 [expr {$nrow + 0.075}]
        paint_rect ndiff 2.03 [expr {$nrow - 0.15}] 2.33 [expr {$nrow + 0.15}]
        foreach x {0.93 1.50 2.18} {
            paint_cut ndc $x $nrow
        }
        paint_rect m1 1.99 [expr {$nrow - 0.13}] 2.31 [expr {$nrow + 0.13}]

        # XMC1N drawn 0.24 um long, up to the SAE pad
        # A slower SAEB fall lengthens the boost and holds LATCH off until the first stage has moved.
        paint_rect poly 1.72 [expr {$nrow - 0.255}] 1.96 $sae
        paint_rect m1 1.345 [expr {$nrow - 0.19}] 1.655 [expr {$nrow + 0.105}]
        paint_cut via1 1.50 $nrow

        # XMC2P and XMC1P, the diffusion stepped to each width
        paint_rect pdiff 0.78 [expr {$prow - 0.30}] 1.35 $prow
        paint_rect pdiff 1.35 [expr {$prow - 0.45}] 2.22 $prow
        paint_cut pdc 0.93 [expr {$prow - 0.15}]
        paint_cut pdc 1.50 [expr {$prow - 0.30}]
        paint_cut pdc 2.07 [expr {$prow - 0.225}]

        # shared gates, SAEB fed back to XMC2 between the rows
        paint_rect poly 1.15 [expr {$prow - 1.08}] 1.28 [expr {$nrow + 0.33}]
        paint_rect poly 1.72 [expr {$prow - 0.63}] 1.85 $sae
        paint_rect poly 1.12 [expr {$middle - 0.15}] 1.42 [expr {$middle + 0.15}]
        paint_cut pc 1.27 $middle
        paint_rect m1 1.19 [expr {$middle - 0.13}] 2.655 [expr {$middle + 0.13}]
        paint_rect m1 1.99 [expr {$prow - 0.355}] 2.15 [expr {$nrow + 0.13}]

        # VDD down to the well tie and out to the right edge
        set tie [expr {$prow - 1.40}]
        paint_rect m1 1.42 $tie 1.58 [expr {$prow - 0.15}]
        paint_rect nsd 1.35 [expr {$tie - 0.15}] 2.40 [expr {$tie + 0.15}]
        paint_cut_row nsc $tie 1.42 2.33
        paint_rect m1 1.35 [expr {$tie - 0.13}] 3.0 [expr {$tie + 0.13}]

        # LATCH onto the poly line at the left edge
        paint_rect m1 0.85 [expr {$nrow + 0.13}] 1.01 [expr {$tie - 0.13}]
        paint_rect m1 0.34 [expr {$tie - 0.13}] 1.01 [expr {$tie + 0.13}]
        paint_rect poly 0.27 [expr {$tie - 0.15}] 0.57 [expr {$tie + 0.15}]
        paint_rect poly 0.09 [expr {$tie - 0.15}] 0.27 [expr {$tie + 0.15}]
        paint_cut pc 0.42 $tie

        set bottom [expr {$tie - 0.39}]
        paint_rect nwell 0 $bottom 3.0 [expr {$nrow - 0.46}]
        set mark(control_sae) $sae
        set mark(control_vss) $nrow
        set mark(control_saeb) $middle
        set mark(control_latch) $tie
        return $bottom
    }

    # latch tail XLT, VSS on top and LATCHTAIL below
    proc latch_tail {well} {
        variable mark
        set top [expr {$well - 0.31}]
        set vss [expr {$top - 0.15}]
        set gate [expr {$vss - 0.255}]
        set tail [expr {$gate - 0.255}]
        paint_rect ndiff 1.20 [expr {$tail - 0.15}] 1.80 $top
        paint_rect poly 0.09 [expr {$gate - 0.065}] 1.98 [expr {$gate + 0.065}]
        paint_cut ndc 1.50 $vss
        paint_cut ndc 1.50 $tail

        # VSS up the centre track and down the left lane, LATCHTAIL down the centre
        paint_rect m1 0.345 [expr {$vss - 0.105}] 1.655 [expr {$vss + 0.19}]
        paint_cut via1 1.50 $vss
        paint_cut via1 0.50 $vss
        paint_rect m1 1.345 [expr {$tail - 0.19}] 1.655 [expr {$tail + 0.105}]
        paint_cut via1 1.50 [expr {$tail - 0.04}]
        set mark(latch_tail) [expr {$tail - 0.04}]
        set mark(latch_vss) $vss
        return [expr {$tail - 0.15}]
    }

    # StrongARM latch XNCA XLA XLB XNCB on one diffusion, symmetric about x = 1.5
    proc latch {bottom} {
        variable mark
        set top [expr {$bottom + 3.0}]
        paint_rect ndiff 0.84 $bottom 2.16 $top
        paint_rect ndiff 0.27 $bottom 0.84 [expr {$bottom + 2.00}]
        paint_rect ndiff 2.16 $bottom 2.73 [expr {$bottom + 2.00}]
        foreach x {0.42 2.58} {
            foreach y {0.25 0.75 1.25 1.75} {
                paint_cut ndc $x [expr {$bottom + $y}]
            }
        }
        foreach x {0.99 1.50 2.01} {
            paint_cut_column ndc $x [expr {$bottom + 0.07}] [expr {$top - 0.07}]
            paint_rect m1 [expr {$x - 0.08}] [expr {$bottom + 0.18}] [expr {$x + 0.08}] [expr {$top - 0.18}]
        }

        # input gates, OUT and DIODE from their tracks above
        paint_rect poly 1.18 [expr {$bottom - 0.18}] 1.31 [expr {$top + 0.37}]
        paint_rect poly 1.69 [expr {$bottom - 0.18}] 1.82 [expr {$top + 0.37}]
        paint_rect poly 1.095 [expr {$top + 0.07}] 1.395 [expr {$top + 0.37}]
        paint_rect poly 1.605 [expr {$top + 0.07}] 1.905 [expr {$top + 0.37}]
        paint_cut pc 1.245 [expr {$top + 0.22}]
        paint_cut pc 1.755 [expr {$top + 0.22}]
        paint_rect m1 0.935 [expr {$top + 0.09}] 1.325 [expr {$top + 0.35}]
        paint_rect m1 1.675 [expr {$top + 0.09}] 2.065 [expr {$top + 0.35}]
        paint_cut via1 1.09 [expr {$top + 0.22}]
        paint_cut via1 1.91 [expr {$top + 0.22}]

        # FOOTA, LATCHTAIL and FOOTB onto their tracks
        set foot [expr {$bottom + 0.40}]
        paint_rect m1 0.985 [expr {$foot - 0.15}] 1.195 [expr {$foot + 0.15}]
        paint_cut via1 1.09 $foot
        paint_rect m1 1.805 [expr {$foot - 0.15}] 2.015 [expr {$foot + 0.15}]
        paint_cut via1 1.91 $foot
        paint_rect m1 1.395 [expr {$bottom + 2.45}] 1.605 [expr {$bottom + 2.75}]
        paint_cut via1 1.50 [expr {$bottom + 2.60}]
        paint_rect m1 0.34 [expr {$bottom - 0.35}] 0.53 [expr {$bottom + 1.88}]
        paint_rect m1 2.47 [expr {$bottom - 0.85}] 2.66 [expr {$bottom + 1.88}]

        # cross-coupled gates: DECA on Metal1, DECB on poly
        paint_rect poly 0.61 [expr {$bottom - 0.765}] 0.77 [expr {$bottom + 2.18}]
        paint_rect poly 2.23 [expr {$bottom - 0.37}] 2.39 [expr {$bottom + 2.18}]
        paint_rect poly 2.06 [expr {$bottom - 0.37}] 2.36 [expr {$bottom - 0.07}]
        paint_cut pc 2.21 [expr {$bottom - 0.22}]
        paint_rect m1 0.37 [expr {$bottom - 0.35}] 2.29 [expr {$bottom - 0.09}]
        paint_rect poly 0.64 [expr {$bottom - 0.765}] 2.70 [expr {$bottom - 0.635}]
        paint_rect poly 2.40 [expr {$bottom - 0.85}] 2.70 [expr {$bottom - 0.55}]
        paint_cut pc 2.55 [expr {$bottom - 0.70}]
        paint_rect m1 2.395 [expr {$bottom - 0.85}] 2.63 [expr {$bottom - 0.55}]
        paint_cut via1 2.50 [expr {$bottom - 0.70}]

        set mark(latch_top) $top
        set mark(latch_foot) $foot
        set mark(latch_decb) [expr {$bottom - 0.70}]
        set mark(latch_lt) [expr {$bottom + 2.60}]
    }

    # reset, cross-coupled and output PMOS, then the output NMOS and substrate tie
    proc outputs {latch_bottom} {
        variable mark
        set well_top [expr {$latch_bottom - 0.46}]
        set pads [expr {$latch_bottom - 1.07}]
        set latch [expr {$pads - 0.47}]
        set strip [expr {$latch - 0.52}]

        # XRA XRFA XRFB XRB on the LATCH gate, drains up, sources on the VDD strip
        foreach x {0.46 1.09 1.91 2.54} {
            paint_rect pdiff [expr {$x - 0.15}] [expr {$pads - 0.15}] [expr {$x + 0.15}] [expr {$pads + 0.15}]
            paint_rect pdiff [expr {$x - 0.075}] [expr {$latch - 0.22}] [expr {$x + 0.075}] [expr {$pads - 0.15}]
            paint_cut pdc $x $pads
        }
        paint_rect m1 0.38 [expr {$strip - 0.405}] 0.54 [expr {$latch_bottom - 0.35}]
        paint_rect m1 2.46 [expr {$pads - 0.13}] 2.62 [expr {$latch_bottom - 0.85}]
        paint_rect m1 0.96 [expr {$pads - 0.18}] 1.22 [expr {$pads + 0.18}]
        paint_cut via1 1.09 $pads
        paint_rect m1 1.78 [expr {$pads - 0.18}] 2.04 [expr {$pads + 0.18}]
        paint_cut via1 1.91 $pads
        paint_rect poly 0.09 [expr {$latch - 0.065}] 2.805 [expr {$latch + 0.065}]
        paint_rect pdiff 0.31 [expr {$strip}] 2.69 [expr {$latch - 0.22}]
        # The VDD bar stops short of the left edge to let DECA pass down to XPCB.
        paint_cut_row pdc [expr {$latch - 0.37}] 0.80 2.62
        paint_rect m1 0.72 [expr {$latch - 0.53}] 3.0 [expr {$latch - 0.29}]
        paint_cut via1 1.09 [expr {$latch - 0.41}]

        # XPCB left and XPCA right, hanging from the strip
        set cross [expr {$strip - 0.30}]
        set left_drain [expr {$cross - 0.45}]
        set right_drain [expr {$left_drain - 0.50}]
        paint_rect pdiff 0.92 [expr {$left_drain - 0.15}] 1.22 $strip
        paint_rect pdiff 1.78 [expr {$right_drain - 0.15}] 2.08 $strip

        # XPCB drain widened to the left
        # XPCA's drain hangs 0.5 um lower, so this pad gives XPCB the same drain area
        # and edge (0.31 um2) and DECA and DECB the same junctions.
        paint_rect pdiff 0.35 [expr {$left_drain - 0.15}] 0.92 [expr {$left_drain + 0.113}]

        # gates and drains of XPCB and XPCA
        paint_rect poly 0.55 [expr {$cross - 0.065}] 1.40 [expr {$cross + 0.065}]
        paint_rect poly 0.55 [expr {$cross - 0.15}] 0.85 [expr {$cross + 0.15}]
        paint_cut pc 0.70 $cross
        paint_rect m1 0.38 [expr {$cross - 0.105}] 1.655 [expr {$cross + 0.105}]
        paint_cut via1 1.50 $cross
        paint_rect poly 1.60 [expr {$cross - 0.065}] 2.45 [expr {$cross + 0.065}]
        paint_rect poly 2.15 [expr {$cross - 0.15}] 2.45 [expr {$cross + 0.15}]
        paint_cut pc 2.30 $cross
        paint_rect m1 2.17 [expr {$cross - 0.105}] 2.655 [expr {$cross + 0.105}]
        paint_cut via1 2.50 $cross
        paint_cut pdc 1.07 $left_drain
        paint_rect m1 0.94 [expr {$left_drain - 0.105}] 2.655 [expr {$left_drain + 0.105}]
        paint_cut via1 2.50 $left_drain
        paint_cut via2 0.50 $left_drain
        paint_cut via2 1.91 $left_drain
        paint_rect m3 0 [expr {$left_drain - 0.20}] 3.0 [expr {$left_drain + 0.20}]
        paint_cut pdc 1.93 $right_drain
        paint_rect m1 1.085 [expr {$right_drain - 0.105}] 2.06 [expr {$right_drain + 0.105}]
        paint_cut via1 1.50 $right_drain

        # XOAP and XOBP, gates shared with XOAN1 and XOBN1 below
        set decb [expr {$right_drain - 0.40}]
        set prow [expr {$decb - 0.22}]
        paint_rect poly 1.065 [expr {$right_drain - 0.15}] 1.365 [expr {$right_drain + 0.15}]
        paint_cut pc 1.215 $right_drain
        paint_rect poly 1.635 [expr {$decb - 0.15}] 1.935 [expr {$decb + 0.15}]
        paint_cut pc 1.785 $decb
        paint_rect m1 1.655 [expr {$decb - 0.105}] 2.655 [expr {$decb + 0.105}]
        paint_cut via1 2.50 $decb
        paint_rect pdiff 0.78 [expr {$prow - 0.75}] 2.22 $prow
        foreach x {0.93 1.50 2.07} {
            paint_cut_column pdc $x [expr {$prow - 0.68}] [expr {$prow - 0.07}]
        }

        # well tie between the rows, SO and SOB out to their lanes
        set well_tie [expr {$prow - 1.30}]
        paint_rect nsd 1.35 [expr {$well_tie - 0.22}] 1.65 [expr {$well_tie + 0.22}]
        paint_cut nsc 1.50 $well_tie
        paint_rect m1 1.42 $well_tie 1.58 [expr {$prow - 0.075}]
        paint_rect m1 1.345 [expr {$well_tie - 0.105}] 1.655 [expr {$well_tie + 0.105}]
        paint_cut via1 1.50 $well_tie
        paint_rect m2 1.40 [expr {$well_tie - 0.455}] 1.60 [expr {$well_tie + 0.265}]
        paint_cut via2 1.50 [expr {$well_tie - 0.30}]
        paint_cut via2 1.09 [expr {$well_tie - 0.30}]
        paint_rect m3 0 [expr {$well_tie - 0.50}] 3.0 [expr {$well_tie - 0.10}]
        paint_rect m1 0.345 [expr {$well_tie - 0.105}] 1.01 [expr {$well_tie + 0.105}]
        paint_cut via1 0.50 $well_tie
        paint_rect m1 1.99 [expr {$well_tie - 0.105}] 2.655 [expr {$well_tie + 0.105}]
        paint_cut via1 2.50 $well_tie
        set well_bottom [expr {$well_tie - 0.46}]
        paint_rect nwell 0 $well_bottom 3.0 $well_top

        # XOAN1 and XOBN1, 0.15 um with widened contact pads
        set first [expr {$well_bottom - 0.31 - 0.15}]
        foreach x {0.93 1.50 2.07} {
            paint_rect ndiff [expr {$x - 0.15}] [expr {$first - 0.15}] [expr {$x + 0.15}] [expr {$first + 0.15}]
            paint_cut ndc $x $first
        }
        paint_rect ndiff 1.08 [expr {$first - 0.075}] 1.92 [expr {$first + 0.075}]
        paint_rect poly 1.15 [expr {$first - 0.255}] 1.28 [expr {$right_drain + 0.15}]
        paint_rect poly 1.72 [expr {$first - 0.255}] 1.85 [expr {$decb + 0.15}]
        paint_rect m1 1.345 [expr {$first - 0.15}] 1.655 [expr {$first + 0.15}]
        paint_cut via1 1.50 $first

        # XOAN2 and XOBN2, SO gate fed on Metal1 between the rows
        set gate [expr {$first - 0.585}]
        set second [expr {$gate - 0.48}]
        paint_rect ndiff 0.78 [expr {$second - 0.15}] 2.22 [expr {$second + 0.15}]
        foreach x {0.93 1.50 2.07} {
            paint_cut ndc $x $second
        }
        paint_rect m1 1.345 [expr {$second - 0.15}] 1.655 [expr {$second + 0.15}]
        paint_cut via1 1.50 $second
        paint_rect poly 1.72 [expr {$second - 0.33}] 1.85 [expr {$gate + 0.15}]
        paint_rect poly 1.55 [expr {$gate - 0.15}] 1.85 [expr {$gate + 0.15}]
        paint_cut pc 1.70 $gate
        paint_rect m1 0.85 [expr {$gate - 0.13}] 1.78 [expr {$gate + 0.13}]

        # SOB gate of XOAN2 returned on poly below the row
        set under [expr {$second - 0.70}]
        paint_rect poly 1.15 [expr {$under - 0.065}] 1.28 [expr {$second + 0.33}]
        paint_rect poly 1.15 [expr {$under - 0.065}] 2.22 [expr {$under + 0.065}]
        paint_rect poly 1.92 [expr {$under - 0.15}] 2.22 [expr {$under + 0.15}]
        paint_cut pc 2.07 $under

        # drain columns through both NMOS rows
        paint_rect m1 0.85 $second 1.01 [expr {$prow - 0.075}]
        paint_rect m1 1.99 [expr {$under - 0.13}] 2.15 [expr {$prow - 0.075}]
        paint_rect m1 0.85 [expr {$second - 0.13}] 1.01 [expr {$second + 0.13}]

        # substrate tie and VSS rail at the bottom
        set tie [expr {$under - 0.46}]
        paint_rect psd 0.30 [expr {$tie - 0.15}] 2.70 [expr {$tie + 0.15}]
        paint_cut_row psc $tie 0.37 2.63
        paint_rect m1 0.34 [expr {$tie - 0.15}] 2.66 [expr {$tie + 0.15}]
        paint_cut via1 1.50 $tie
        paint_cut via1 1.91 $tie
        paint_cut via2 1.50 [expr {$tie + 0.30}]
        paint_rect m3 0 [expr {$tie + 0.10}] 3.0 [expr {$tie + 0.50}]

        set mark(out_foot) $pads
        set mark(out_latch) $latch
        set mark(out_hop) $left_drain
        set mark(out_vdd) [expr {$latch - 0.41}]
        set mark(out_deca) $right_drain
        set mark(out_cross) $cross
        set mark(out_decb) $decb
        set mark(out_tie) $well_tie
        set mark(out_first) $first
        set mark(bottom_tie) $tie
        return [expr {$tie - 0.30}]
    }

    # stack the sections from the input pair up and down, and return the bottom
    proc sections {pair_bottom} {
        variable mark
        set tail_bottom [tail $pair_bottom]
        set pair_top [input_pair $pair_bottom]
        set mark(top) [mirror_well [expr {$pair_top + 0.30}]]
        set well [control $tail_bottom]
        set latch_bottom [expr {[latch_tail $well] - 3.57}]
        latch $latch_bottom
        return [outputs $latch_bottom]
    }

    # run the Metal2 tracks between the sections
    proc tracks {} {
        variable mark
        set first $mark(first)

        # OUT and FOOTA on the left track, DIODE and FOOTB on the right one
        # DIODE runs on past its via as far as OUT, to match its length.
        set gates [expr {$mark(latch_top) + 0.22}]
        foreach {x upper} [list 1.09 $mark(out_top) 1.91 $mark(out_top)] {
            paint_rect m2 [expr {$x - 0.10}] [expr {$gates - 0.155}] [expr {$x + 0.10}] [expr {$upper + 0.155}]
            paint_rect m2 [expr {$x - 0.10}] [expr {$mark(out_foot) - 0.155}] [expr {$x + 0.10}] [expr {$mark(latch_foot) + 0.155}]
        }
        paint_rect m2 0.99 [expr {$mark(out_tie) - 0.455}] 1.19 [expr {$mark(out_vdd) + 0.155}]

        # LATCH on poly down the left edge to XLT and the reset gates
        # Every Metal2 track is taken through the latch, so LATCH runs on poly here.
        paint_rect poly 0.07 [expr {$mark(out_latch) - 0.065}] 0.20 [expr {$mark(control_latch) + 0.065}]

        # VSS from the substrate tie up the right track
        paint_rect m2 1.81 [expr {$mark(bottom_tie) - 0.155}] 2.01 [expr {$mark(out_hop) + 0.155}]

        # centre track: TAIL, SAE, VSS, LATCHTAIL, DECA and VSS again
        # DECA joins the track only below the foot tracks. Between FOOTA and FOOTB it
        # would take their fall when LATCH rises and tip the latch toward OUT.
        paint_rect m2 1.40 [expr {$mark(tail) - 0.155}] 1.60 [expr {$first + 10 * 0.51 + 0.155}]
        paint_rect m2 1.40 [expr {$mark(sae) - 0.155}] 1.60 [expr {$mark(sae_up) + 0.155}]
        paint_rect m2 1.40 [expr {$mark(latch_vss) - 0.155}] 1.60 $mark(tail_tie)
        paint_rect m2 1.40 [expr {$mark(latch_lt) - 0.155}] 1.60 [expr {$mark(latch_tail) + 0.155}]
        paint_rect m2 1.40 [expr {$mark(out_deca) - 0.155}] 1.60 [expr {$mark(out_cross) + 0.155}]
        paint_rect m2 1.40 [expr {$mark(bottom_tie) - 0.155}] 1.60 [expr {$mark(out_first) + 0.155}]

        # SAE and SAEB risers on Metal1 along the edges
        # Both run below the lanes instead of on them. On a lane beside the OUT or
        # DIODE track either one would kick that node alone when SAE switches.
        paint_rect m1 0.345 [expr {$mark(control_sae) - 0.105}] 0.505 [expr {$mark(sae_gate) + 0.105}]
        paint_rect m1 2.495 [expr {$mark(control_saeb) - 0.13}] 2.655 [expr {$mark(saeb) + 0.13}]

        # VDD strips on both edges join the three wells. They meet the next column's
        # strips edge to edge.
        paint_rect m1 0 0 0.16 $mark(top)
        paint_rect m1 2.84 0 3.0 $mark(top)

        # left lane: BL, SAE, VSS, SO
        paint_rect m2 0.40 [expr {$mark(jog) - 0.155}] 0.60 $mark(top)
        paint_rect m2 0.40 [expr {$mark(sae_gate) - 0.155}] 0.60 [expr {$mark(sae) + 0.155}]
        paint_rect m2 0.40 [expr {$mark(out_hop) - 0.155}] 0.60 [expr {$mark(latch_vss) + 0.155}]
        paint_rect m2 0.40 0 0.60 [expr {$mark(out_tie) + 0.155}]

        # right lane: BLB, SAE stub, DECB, SOB
        paint_rect m2 2.40 [expr {$mark(jog) - 0.155}] 2.60 $mark(top)
        paint_rect m2 2.40 [expr {$mark(sae_gate) - 0.155}] 2.60 [expr {$mark(sae) + 0.155}]
        paint_rect m2 2.40 [expr {$mark(out_decb) - 0.155}] 2.60 [expr {$mark(latch_decb) + 0.155}]
        paint_rect m2 2.40 0 2.60 [expr {$mark(out_tie) + 0.155}]
    }

    proc draw {} {
        load sram_sense_amp -silent
        select top cell
        erase *

        # draw once to find the bottom, then again with the bottom at y = 0
        set bottom [sections 0]
        select top cell
        erase *
        sections [expr {-$bottom}]
        tracks
    }
}

proc draw_sram_sense_amp {} {
    sense_amp::draw
}

proc label_sram_sense_amp {} {
    set top $sense_amp::mark(top)
    foreach {name layer x y} [list \
        BL  m2 0.50 [expr {$top - 0.20}] \
        BLB m2 2.50 [expr {$top - 0.20}] \
        SO  m2 0.50 0.20 \
        SOB m2 2.50 0.20 \
        SAE m3 2.70 $sense_amp::mark(sae) \
        VDD m3 2.70 [expr {$top - 0.60}] \
        VSS m3 2.70 [expr {$sense_amp::mark(bottom_tie) + 0.30}]] {
        box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        label $name c $layer
    }
}
