# Suklat StrongARM latch layout
source layout/suklat_primitives.tcl

# List every second source/drain strip of a row
proc suklat_latch_strips {x0 pitch first last} {
    set xs {}
    for {set k $first} {$k <= $last} {incr k 2} {
        lappend xs [expr {$x0 + $k * $pitch}]
    }
    return $xs
}

# Strap the listed strips to a Metal2 bus, and its mirror image if asked
proc suklat_latch_bus {xs y {mirror 0}} {
    set xs [lsort -real $xs]
    set xa [expr {[lindex $xs 0] - 0.13}]
    set xb [expr {[lindex $xs end] + 0.13}]
    if {$mirror} {
        suklat_pair m2 $xa [expr {$y - 0.2}] $xb [expr {$y + 0.2}]
    } else {
        suklat_rect m2 $xa [expr {$y - 0.2}] $xb [expr {$y + 0.2}]
    }
    foreach x $xs {
        if {$mirror} {
            suklat_via_pair via1 m1 m2 $x $y
        } else {
            suklat_via via1 m1 m2 $x $y
        }
    }
}

# Draw the latch mirrored about x = 0
proc draw_suklat_latch {} {
    suklat_begin suklat_latch_draw

    # Set the row heights of the tail, input pair, cross nMOS, pMOS and n-tap
    set y_tail 2.0
    set y_pair 4.6
    set y_cross 7.4
    set y_pmos 12.0
    set y_ntap [expr {$y_pmos + 1.8}]

    # Place the tail switch on the axis
    suklat_device xtail sg13_lv_nmos 0 $y_tail \
        w 2 l 0.13 nf 16 conn_gates 1 topc 0 botc 1

    # Place the input pair with end dummies
    suklat_device xin_p sg13_lv_nmos -4.73 $y_pair \
        w 2 l 0.35 nf 12 conn_gates 1 topc 1 botc 0
    suklat_device xin_n sg13_lv_nmos 4.73 $y_pair \
        w 2 l 0.35 nf 12 conn_gates 1 topc 1 botc 0
    suklat_device xdummy_p sg13_lv_nmos -10.075 $y_pair \
        w 2 l 0.35 nf 1 topc 1 botc 0
    suklat_device xdummy_n sg13_lv_nmos 10.075 $y_pair \
        w 2 l 0.35 nf 1 topc 1 botc 0

    # Place the cross-coupled nMOS
    suklat_device xcross_np sg13_lv_nmos -1.61 $y_cross \
        w 2 l 0.25 nf 4 conn_gates 1 topc 1 botc 0
    suklat_device xcross_nn sg13_lv_nmos 1.61 $y_cross \
        w 2 l 0.25 nf 4 conn_gates 1 topc 1 botc 0

    # Place the cross-coupled and precharge pMOS
    suklat_device xcross_pp sg13_lv_pmos -1.115 $y_pmos \
        w 2 l 0.13 nf 3 conn_gates 1 topc 0 botc 1
    suklat_device xcross_pn sg13_lv_pmos 1.115 $y_pmos \
        w 2 l 0.13 nf 3 conn_gates 1 topc 0 botc 1
    suklat_device xpre_left sg13_lv_pmos -2.99 $y_pmos \
        w 2 l 0.13 nf 2 conn_gates 1 topc 0 botc 1
    suklat_device xpre_right sg13_lv_pmos 2.99 $y_pmos \
        w 2 l 0.13 nf 2 conn_gates 1 topc 0 botc 1

    # Tie the substrate along the bottom and both sides
    suklat_rect psd -11.30 -0.18 11.30 0.18
    suklat_rect psc -11.20 -0.08 11.20 0.08
    suklat_rect m1 -11.27 -0.15 11.27 0.15
    suklat_pair psd -11.30 -0.18 -10.94 8.0
    suklat_pair psc -11.20 -0.08 -11.04 7.9
    suklat_pair m1 -11.27 -0.15 -10.97 7.95

    # Tie the well along the top
    suklat_rect nwell -4.30 [expr {$y_pmos - 1.35}] 4.30 [expr {$y_ntap + 0.5}]
    suklat_rect nsd -4.0 [expr {$y_ntap - 0.18}] 4.0 [expr {$y_ntap + 0.18}]
    suklat_rect nsc -3.9 [expr {$y_ntap - 0.08}] 3.9 [expr {$y_ntap + 0.08}]
    suklat_rect m1 -3.95 [expr {$y_ntap - 0.15}] 3.95 [expr {$y_ntap + 0.15}]

    # Bus the tail switch: drains up, sources down to the tap
    suklat_latch_bus [suklat_latch_strips -4.08 0.51 0 16] [expr {$y_tail + 0.53}]
    suklat_latch_bus [suklat_latch_strips -4.08 0.51 1 15] [expr {$y_tail - 0.53}]
    foreach x {-3.57 -0.51} {
        suklat_pair m2 [expr {$x - 0.15}] -0.15 [expr {$x + 0.15}] $y_tail
        suklat_via_pair via1 m1 m2 $x 0
    }

    # Bus the input pair: drains to pair_p and pair_n, sources to the tail
    suklat_latch_bus [suklat_latch_strips -9.11 0.73 0 12] [expr {$y_pair + 0.53}] 1
    suklat_latch_bus [suklat_latch_strips -9.11 0.73 1 11] [expr {$y_pair - 0.53}] 1
    suklat_rect m2 -1.0 [expr {$y_pair - 0.73}] 1.0 [expr {$y_pair - 0.33}]
    suklat_rect m2 -4.23 [expr {$y_tail + 0.33}] 4.23 [expr {$y_pair - 0.33}]

    # Short the dummies to the side taps
    suklat_pair m1 -10.57 [expr {$y_pair + 0.83}] -9.58 [expr {$y_pair + 1.30}]
    suklat_pair m1 -11.27 [expr {$y_pair - 0.2}] -10.44 [expr {$y_pair + 0.2}]

    # Bus the cross-coupled nMOS: sources to the pair drains, drains up
    suklat_latch_bus [suklat_latch_strips -2.87 0.63 0 4] [expr {$y_cross + 0.53}] 1
    suklat_latch_bus [suklat_latch_strips -2.87 0.63 1 3] [expr {$y_cross - 0.53}] 1
    suklat_pair m2 -2.37 [expr {$y_pair + 0.33}] -0.85 [expr {$y_cross - 0.33}]

    # Bus the pMOS: drains to lp and ln, sources to vdd
    suklat_latch_bus {-2.48 -1.88 -0.86} [expr {$y_pmos - 0.53}] 1
    suklat_latch_bus {-2.99 -1.37 -0.35 0.35 1.37 2.99} [expr {$y_pmos + 0.53}]
    foreach x {-2.99 0} {
        suklat_pair m2 [expr {$x - 0.15}] [expr {$y_pmos + 0.33}] \
            [expr {$x + 0.15}] $y_ntap
        suklat_via_pair via1 m1 m2 $x $y_ntap
    }

    # Link each output from the nMOS drains to the pMOS drains
    suklat_pair m2 -2.50 [expr {$y_cross + 0.33}] -2.10 [expr {$y_pmos - 0.33}]

    # Bring the pair drains up to the precharge devices
    set y_pad [expr {$y_pmos - 0.53}]
    set y_bus [expr {$y_pair + 0.53}]
    suklat_pair m2 -3.70 [expr {$y_pad - 0.2}] -3.30 [expr {$y_pad + 0.2}]
    suklat_via_pair via1 m1 m2 -3.50 $y_pad
    suklat_via_pair via2 m2 m3 -3.50 $y_pad
    suklat_via_pair via2 m2 m3 -3.50 $y_bus
    suklat_pair m3 -3.65 $y_bus -3.35 $y_pad

    # Cross the outputs to the opposite gates
    set y_gate_n [expr {$y_cross + 1.14}]
    set y_gate_p [expr {$y_pmos - 1.14}]
    set y_mid [expr {($y_gate_n + $y_gate_p) / 2.0}]
    set y_low [expr {$y_mid - 0.275}]
    set y_high [expr {$y_mid + 0.275}]
    suklat_pair m1 -1.20 $y_gate_n -0.90 $y_gate_p
    suklat_rect m2 -1.20 [expr {$y_low - 0.15}] 2.50 [expr {$y_low + 0.15}]
    suklat_via via1 m1 m2 -1.05 $y_low
    suklat_rect m2 -2.50 [expr {$y_high - 0.15}] 1.20 [expr {$y_high + 0.15}]
    suklat_via via1 m1 m2 1.05 $y_high

    # Shield both crossings with vdd
    # Without the shields the upper crossing faces the pMOS sources and gives lp about 0.03 fF
    # more than ln, enough to move the threshold by 0.4 mV.
    foreach y [list [expr {$y_mid - 0.825}] [expr {$y_mid + 0.825}]] {
        suklat_rect m2 -1.20 [expr {$y - 0.15}] 1.20 [expr {$y + 0.15}]
        suklat_via via2 m2 m3 0 $y
    }
    suklat_via via2 m2 m3 0 [expr {$y_pmos + 0.53}]
    suklat_rect m3 -0.15 [expr {$y_mid - 0.825}] 0.15 [expr {$y_pmos + 0.53}]

    # Run the clock from the tail gates to the precharge gates
    set y_clk_tail [expr {$y_tail - 1.22}]
    set y_clk_pre [expr {$y_pmos - 1.22}]
    suklat_pair m1 -4.75 [expr {$y_clk_tail - 0.08}] -4.08 [expr {$y_clk_tail + 0.08}]
    suklat_via_pair via1 m1 m2 -4.75 $y_clk_tail
    suklat_pair m1 -4.05 [expr {$y_clk_pre - 0.08}] -3.50 [expr {$y_clk_pre + 0.08}]
    suklat_via_pair via1 m1 m2 -4.05 $y_clk_pre
    suklat_pair m2 -11.65 [expr {$y_clk_tail - 0.15}] -4.75 [expr {$y_clk_tail + 0.15}]
    suklat_pair m2 -11.65 [expr {$y_clk_pre - 0.15}] -4.05 [expr {$y_clk_pre + 0.15}]
    suklat_via_pair via2 m2 m3 -11.50 $y_clk_tail
    suklat_via_pair via2 m2 m3 -11.50 $y_clk_pre
    suklat_pair m3 -11.65 $y_clk_tail -11.35 $y_clk_pre

    # Label the ports in subcircuit order
    set ports [list \
        vdd metal2 -2.2 [expr {$y_pmos + 0.53}] \
        vss metal1 -10.7 $y_pair \
        clk metal2 -8.0 $y_clk_tail \
        outp metal1 -4.73 [expr {$y_pair + 1.22}] \
        outn metal1 4.73 [expr {$y_pair + 1.22}] \
        lp metal2 -2.30 $y_mid \
        ln metal2 2.30 $y_mid]
    suklat_finish suklat_latch $ports
}

# Draw the block and write its GDS
draw_suklat_latch
quit -noprompt
