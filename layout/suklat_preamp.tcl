# Suklat preamplifier layout
source layout/suklat_primitives.tcl

# Stack vias from one metal level up to another
# The levels between get 0.4 um pads, because a 0.3 um pad on its own is under the 0.144 um2
# minimum area of Metal2 to Metal4.
proc suklat_preamp_stack {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        suklat_via via$level m$level m[expr {$level + 1}] $x $y
    }
    for {set level [expr {$low + 1}]} {$level < $high} {incr level} {
        suklat_rect m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# Place an rppd bar lying along x, centred on (x, y)
proc suklat_preamp_bar {name l x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::rppd $name w 1 l $l bar 0 guard 0 vias 0 doports 0
    set def [instance list celldef $name]
    select cell $name
    delete
    set use [getcell $def 90 child 0 0 parent [suklat_snap $x] [suklat_snap $y]]
    select cell $use
    identify $name
    select clear
}

# Paint a substrate or well tie
# Magic cuts contacts right to the edge of a contact area, so it is drawn inside the diffusion.
proc suklat_preamp_tie {diffusion contact x1 y1 x2 y2} {
    suklat_rect $diffusion $x1 $y1 $x2 $y2
    suklat_rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    suklat_rect m1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
}

# Place a device as two rows of fingers w wide, joined into columns centred on (x, y)
# The rows stand 0.3 um apart, so the poly end caps of each column's two gates overlap, and the
# strips are bridged on Metal1 here. Gate contacts go on the outer edges only.
proc suklat_preamp_stacked {name type x y w l nf conn_gates topc botc} {
    set offset [expr {$w / 2.0 + 0.15}]
    suklat_device ${name}_lower $type $x [expr {$y - $offset}] \
        w $w l $l nf $nf conn_gates $conn_gates topc 0 botc $botc
    suklat_device ${name}_upper $type $x [expr {$y + $offset}] \
        w $w l $l nf $nf conn_gates $conn_gates topc $topc botc 0
    set pitch [expr {$l + 0.38}]
    for {set k 0} {$k <= $nf} {incr k} {
        set strip [expr {$x + $pitch * ($k - $nf / 2.0)}]
        suklat_rect m1 [expr {$strip - 0.13}] [expr {$y - 0.3}] [expr {$strip + 0.13}] [expr {$y + 0.3}]
    }
}

proc draw_suklat_preamp {} {
    drc off
    suklat_begin suklat_preamp_draw

    # Collect EXTBlock rectangles for the resistor bars
    # Magic writes rppd without EXTBlock and the kit finds no resistor without it, so the
    # rectangles go onto the finished cell as mask hints.
    set extblock {}

    # Set the rows, bottom up, of a block mirrored about x = 0
    # A row of 2 um fingers reaches its gate contacts 2.37 um from its centre.
    set y_degen 1.3
    set y_tail 4.75
    set y_short 10.05
    set y_pair 15.75
    set y_eq 20.65
    set y_pmos 25.95
    set y_ntap [expr {$y_pmos + 2.85}]
    set y_res {39.5 37.9 36.3 34.7 33.1 31.5}
    set x_rail 7.6
    set y_plate [expr {[lindex $y_res 5] + 3.0}]

    # Tie the substrate along the bottom and run vss up both sides
    suklat_preamp_tie psd psc -7.75 -0.18 7.75 0.18
    suklat_pair m1 -7.75 -0.15 -7.45 [expr {$y_plate + 0.15}]

    # Place the degeneration resistor under the tail
    suklat_preamp_bar degen 6.9 0.5 $y_degen
    lappend extblock -3.56 [expr {$y_degen - 0.68}] 4.56 [expr {$y_degen + 0.68}]
    suklat_rect m1 -3.31 -0.15 -3.15 $y_degen
    suklat_via via1 m1 m2 4.23 $y_degen

    # Place the tail, with the fast-range switch sharing its last source strip
    # The tail keeps the 2 um fingers of the bias block's replica, which sets its current.
    suklat_preamp_stacked tail sg13_lv_nmos 0 $y_tail 2 0.4 8 1 1 0
    suklat_preamp_stacked fast sg13_lv_nmos 4.395 $y_tail 2 0.13 5 1 0 1

    # Bus tail and vss above the middle of the row, ts below
    set y_tail_bus [expr {$y_tail + 1.0}]
    set y_ts_bus [expr {$y_tail - 1.0}]
    suklat_hwire m2 -2.34 2.34 $y_tail_bus
    suklat_hwire m2 3.63 $x_rail $y_tail_bus
    suklat_hwire m2 -3.12 5.16 $y_ts_bus
    for {set k 0} {$k <= 8} {incr k} {
        suklat_via via1 m1 m2 [expr {-3.12 + 0.78 * $k}] [expr {$k % 2 ? $y_tail_bus : $y_ts_bus}]
    }
    foreach x [list 3.63 4.65 5.67 $x_rail] {
        suklat_via via1 m1 m2 $x $y_tail_bus
    }
    foreach x {4.14 5.16} {
        suklat_via via1 m1 m2 $x $y_ts_bus
    }
    suklat_vwire m2 4.23 $y_degen $y_ts_bus

    # Place the short and slow inverters left of the tail, pMOS over nMOS
    suklat_device short_inv_n sg13_lv_nmos -5.0 3.0 w 1 l 0.13 nf 1 conn_gates 1 topc 1 botc 0
    suklat_device short_inv_p sg13_lv_pmos -5.0 5.3 w 2 l 0.13 nf 1 conn_gates 1 topc 0 botc 1
    suklat_device slow_inv_n sg13_lv_nmos -6.5 3.0 w 0.5 l 0.13 nf 1 conn_gates 1 topc 1 botc 0
    suklat_device slow_inv_p sg13_lv_pmos -6.5 5.3 w 1 l 0.13 nf 1 conn_gates 1 topc 0 botc 1
    suklat_rect nwell -7.25 3.85 -4.25 [expr {$y_short - 2.46}]
    suklat_preamp_tie nsd nsc -7.0 6.58 -5.1 6.94

    # Join each inverter's gates and take its sources to the ties
    suklat_rect m1 -5.255 3.64 -4.745 4.16
    suklat_rect poly -5.15 3.72 -4.85 4.08
    suklat_rect m1 -6.755 3.39 -6.245 4.64
    foreach x {-5.255 -6.755} {
        suklat_rect m1 [expr {$x - 0.13}] -0.15 [expr {$x + 0.13}] 2.9
        suklat_rect m1 [expr {$x - 0.13}] 5.6 [expr {$x + 0.13}] 6.7
    }

    # Take short_b up to the pMOS switch gates
    suklat_via via1 m1 m2 -4.745 3.0
    suklat_via via1 m1 m2 -4.745 5.6
    suklat_vwire m2 -4.745 3.0 7.1
    suklat_rect m1 -4.895 6.95 -4.595 [expr {$y_short - 2.29}]
    suklat_via via1 m1 m2 -4.745 7.1

    # Join slowb's drains and feed it under the tail to the fast switch
    set y_feed [expr {$y_tail - 2.56}]
    suklat_via via1 m1 m2 -6.245 3.0
    suklat_via via1 m1 m2 -6.245 5.3
    suklat_vwire m2 -6.245 3.0 5.3
    suklat_vwire m2 -6.245 $y_feed 3.0
    suklat_hwire m2 -6.245 3.4 $y_feed
    suklat_via via1 m1 m2 3.4 $y_feed

    # Place the input short switches: a pMOS group each side of a well tie, an nMOS at each end
    # Odd column counts make each group the mirror image of the other with inp and inn swapped.
    foreach side {-1 1} {
        suklat_preamp_stacked short_p_$side sg13_lv_pmos [expr {$side * 2.945}] $y_short 2 0.13 9 1 0 1
        suklat_preamp_stacked short_n_$side sg13_lv_nmos [expr {$side * 6.45}] $y_short 2 0.13 1 1 1 0
    }
    suklat_rect nwell -5.7 [expr {$y_short - 2.46}] 5.7 [expr {$y_short + 2.46}]
    suklat_preamp_tie nsd nsc -0.18 [expr {$y_short - 1.85}] 0.18 [expr {$y_short + 1.85}]

    # Join short_b's gates under the row and short's over it
    suklat_rect m1 -0.65 [expr {$y_short - 2.45}] 0.65 [expr {$y_short - 2.29}]
    suklat_rect m1 -6.705 [expr {$y_short + 2.29}] 6.705 [expr {$y_short + 2.45}]

    # Bus the switch strips, inp on the upper bus at the left and on the lower bus at the right
    set y_upper [expr {$y_short + 0.7}]
    set y_lower [expr {$y_short - 0.1}]
    set y_vdd_short [expr {$y_short - 1.0}]
    suklat_pair m2 -6.855 [expr {$y_upper - 0.15}] -1.01 [expr {$y_upper + 0.15}]
    suklat_pair m2 -6.345 [expr {$y_lower - 0.15}] -0.50 [expr {$y_lower + 0.15}]
    for {set k 0} {$k <= 9} {incr k} {
        suklat_via_pair via1 m1 m2 [expr {-0.65 - 0.51 * $k}] [expr {$k % 2 ? $y_upper : $y_lower}]
    }
    suklat_via_pair via1 m1 m2 -6.705 $y_upper
    suklat_via_pair via1 m1 m2 -6.195 $y_lower
    suklat_hwire m2 -6.45 6.45 $y_vdd_short
    suklat_via via1 m1 m2 0 $y_vdd_short

    # Run vdd up both sides from the inverters' tie
    suklat_preamp_stack -6.45 6.76 1 3
    suklat_vwire m3 -6.45 6.76 $y_vdd_short
    suklat_pair m3 -6.6 $y_vdd_short -6.3 [expr {[lindex $y_res 0] + 0.15}]
    suklat_via_pair via2 m2 m3 -6.45 $y_vdd_short

    # Take short on Metal4 from the inverter input to the nMOS switch gates
    suklat_rect m1 -5.8 3.82 -5.0 3.98
    suklat_preamp_stack -5.65 3.9 1 4
    suklat_vwire m4 -5.65 3.9 [expr {$y_short + 2.37}]
    suklat_preamp_stack -5.65 [expr {$y_short + 2.37}] 1 4

    # Place the input pair: ABBA BAAB units of two columns between end dummies
    # A units are Xin_p (gate inp, drain outn), B units Xin_n (gate inn, drain outp). The
    # dummies' gates, sources and drains are all tail, so LVS drops them.
    suklat_preamp_stacked pair sg13_lv_nmos 0 $y_pair 2 0.3 18 0 0 1
    set y_gate [expr {$y_pair - 2.37}]
    set y_gate_via [expr {$y_pair - 2.85}]
    set y_g1 [expr {$y_pair - 3.45}]
    set y_g2 [expr {$y_pair - 4.05}]
    set y_t1 [expr {$y_pair + 1.0}]
    set y_t2 [expr {$y_pair + 0.3}]
    set y_tail_track [expr {$y_pair - 1.0}]

    # Strap each unit's gates and drop them to the gate tracks
    # inp takes the upper gate track (G1) on the left and the lower one (G2) on the right, and
    # inn the other way round. outn takes the upper drain track (T1) on the left and the lower
    # one (T2) on the right, and outp the other way round.
    set units {a b b a b a a b}
    for {set u 0} {$u < 8} {incr u} {
        set x [expr {-4.76 + 1.36 * $u}]
        set upper [expr {([lindex $units $u] eq "a") == ($u < 4)}]
        suklat_rect m1 [expr {$x - 0.47}] [expr {$y_gate - 0.08}] [expr {$x + 0.47}] [expr {$y_gate + 0.08}]
        suklat_rect m1 [expr {$x - 0.15}] [expr {$y_gate_via - 0.15}] [expr {$x + 0.15}] [expr {$y_gate + 0.08}]
        suklat_via via1 m1 m2 $x $y_gate_via
        set y_g [expr {$upper ? $y_g1 : $y_g2}]
        suklat_vwire m2 $x $y_gate_via $y_g
        suklat_via via2 m2 m3 $x $y_g
        suklat_via via1 m1 m2 $x [expr {$upper ? $y_t1 : $y_t2}]
    }

    # Tie the dummies' gates to their outer strips
    suklat_pair m1 -6.25 [expr {$y_gate - 0.08}] -5.65 [expr {$y_gate + 0.08}]
    suklat_pair m1 -6.25 [expr {$y_gate - 0.08}] -5.99 [expr {$y_pair - 2.0}]

    # Bus the sources
    foreach k {0 1 3 5 7 9 11 13 15 17 18} {
        suklat_via via1 m1 m2 [expr {0.68 * ($k - 9)}] $y_tail_track
    }
    suklat_hwire m2 -6.12 6.12 $y_tail_track

    # Run the gate tracks, crossing inp on Metal3 and inn on Metal4 at the axis
    suklat_rect m3 -4.91 [expr {$y_g1 - 0.15}] 0.15 [expr {$y_g1 + 0.15}]
    suklat_rect m3 0.53 [expr {$y_g1 - 0.15}] 4.91 [expr {$y_g1 + 0.15}]
    suklat_rect m3 -3.55 [expr {$y_g2 - 0.15}] -0.53 [expr {$y_g2 + 0.15}]
    suklat_rect m3 -0.15 [expr {$y_g2 - 0.15}] 3.55 [expr {$y_g2 + 0.15}]
    suklat_rect m3 -0.15 [expr {$y_g2 - 0.15}] 0.15 [expr {$y_g1 + 0.15}]
    suklat_via via3 m3 m4 -0.68 $y_g2
    suklat_via via3 m3 m4 0.68 $y_g1
    suklat_rect m4 -0.83 [expr {$y_g2 - 0.15}] 0.15 [expr {$y_g2 + 0.15}]
    suklat_rect m4 -0.15 [expr {$y_g2 - 0.15}] 0.15 [expr {$y_g1 + 0.15}]
    suklat_rect m4 -0.15 [expr {$y_g1 - 0.15}] 0.83 [expr {$y_g1 + 0.15}]

    # Join the gate tracks to the switch buses
    suklat_pair m2 -4.91 $y_upper -4.61 $y_g1
    suklat_via_pair via2 m2 m3 -3.4 $y_lower
    suklat_pair m3 -3.55 $y_lower -3.25 $y_g2

    # Run the drain tracks, crossing outp on Metal2 and outn on Metal3 at the axis
    suklat_rect m2 -4.91 [expr {$y_t1 - 0.15}] -0.53 [expr {$y_t1 + 0.15}]
    suklat_rect m2 -0.15 [expr {$y_t1 - 0.15}] 4.91 [expr {$y_t1 + 0.15}]
    suklat_rect m2 -3.55 [expr {$y_t2 - 0.15}] 0.15 [expr {$y_t2 + 0.15}]
    suklat_rect m2 0.53 [expr {$y_t2 - 0.15}] 3.55 [expr {$y_t2 + 0.15}]
    suklat_rect m2 -0.15 [expr {$y_t2 - 0.15}] 0.15 [expr {$y_t1 + 0.15}]
    suklat_via via2 m2 m3 -0.68 $y_t1
    suklat_via via2 m2 m3 0.68 $y_t2
    suklat_rect m3 -0.83 [expr {$y_t1 - 0.15}] 0.15 [expr {$y_t1 + 0.15}]
    suklat_rect m3 -0.15 [expr {$y_t2 - 0.15}] 0.15 [expr {$y_t1 + 0.15}]
    suklat_rect m3 -0.15 [expr {$y_t2 - 0.15}] 0.83 [expr {$y_t2 + 0.15}]

    # Take the tail down to the tail device on Metal4
    foreach x {-1.36 1.36} {
        suklat_preamp_stack $x $y_tail_track 2 4
        suklat_vwire m4 $x $y_tail_bus $y_tail_track
        suklat_preamp_stack $x $y_tail_bus 2 4
    }

    # Take outn and outp up to the loads on Metal3
    foreach x {-4.31 4.31} {
        suklat_via via2 m2 m3 $x $y_t1
        suklat_vwire m3 $x $y_t1 [lindex $y_res 5]
    }

    # Place the nMOS equaliser and the eq inverter's nMOS
    set y_eq_gate [expr {$y_eq + 2.37}]
    set y_inv_n [expr {$y_eq_gate - 0.72}]
    suklat_preamp_stacked eq_n sg13_lv_nmos 0 $y_eq 2 0.13 1 1 1 0
    suklat_device eq_inv_n sg13_lv_nmos -2.0 $y_inv_n w 1 l 0.13 nf 1 conn_gates 1 topc 1 botc 0
    suklat_rect m1 -2.255 [expr {$y_eq_gate - 0.08}] 0.255 [expr {$y_eq_gate + 0.08}]

    # Join the nMOS equaliser to the drain tracks
    set y_jog [expr {$y_eq - 1.5}]
    suklat_pair m2 -0.75 [expr {$y_t1 - 0.15}] -0.45 [expr {$y_jog + 0.15}]
    suklat_pair m2 -0.75 [expr {$y_jog - 0.15}] -0.105 [expr {$y_jog + 0.15}]
    suklat_via_pair via1 m1 m2 -0.255 $y_jog

    # Tie the substrate beside the equaliser
    set y_sub [expr {$y_eq + 0.4}]
    suklat_preamp_tie psd psc -7.75 [expr {$y_sub - 0.18}] -3.0 [expr {$y_sub + 0.18}]
    suklat_preamp_tie psd psc 3.0 [expr {$y_sub - 0.18}] 7.75 [expr {$y_sub + 0.18}]
    suklat_rect m1 -3.1 [expr {$y_sub - 0.15}] -2.125 [expr {$y_sub + 0.15}]
    suklat_rect m1 -2.385 [expr {$y_sub - 0.15}] -2.125 [expr {$y_inv_n - 0.4}]

    # Place the pMOS row: bypass switches, pMOS equaliser and the eq inverter's pMOS
    # The equaliser's three columns put outp and outn each side of the axis.
    set y_pmos_gate [expr {$y_pmos - 2.37}]
    set y_inv_p [expr {$y_pmos - 1.15}]
    suklat_preamp_stacked eq_p sg13_lv_pmos 0 $y_pmos 2 0.13 3 1 0 1
    suklat_device eq_inv_p sg13_lv_pmos -2.0 $y_inv_p w 2 l 0.13 nf 1 conn_gates 1 topc 0 botc 1
    foreach side {-1 1} {
        suklat_preamp_stacked bypass_$side sg13_lv_pmos [expr {$side * 4.8}] $y_pmos 2 0.13 6 1 0 1
    }
    suklat_rect nwell -6.8 [expr {$y_pmos - 2.46}] 6.8 [expr {$y_ntap + 0.42}]
    suklat_preamp_tie nsd nsc -6.5 [expr {$y_ntap - 0.18}] 6.5 [expr {$y_ntap + 0.18}]

    # Join the equalisers' strips
    set y_eq_join [expr {$y_eq + 1.5}]
    set y_pmos_join [expr {$y_pmos - 1.5}]
    suklat_via_pair via1 m1 m2 -0.255 $y_eq_join
    suklat_via_pair via1 m1 m2 -0.255 $y_pmos_join
    suklat_pair m2 -0.405 [expr {$y_eq_join - 0.15}] -0.105 [expr {$y_pmos_join + 0.15}]
    set y_cross1 [expr {$y_pmos + 0.9}]
    set y_cross2 [expr {$y_pmos + 0.2}]
    suklat_hwire m2 -0.765 0.255 $y_cross1
    suklat_via via1 m1 m2 -0.765 $y_cross1
    suklat_via via1 m1 m2 0.255 $y_cross1
    suklat_hwire m2 -0.255 0.765 $y_cross2
    suklat_via via1 m1 m2 -0.255 $y_cross2
    suklat_via via1 m1 m2 0.765 $y_cross2

    # Wire the eq inverter: eq up to its gates, eq_b from its drains to the pMOS equaliser
    suklat_rect m1 -2.13 [expr {$y_eq_gate - 0.08}] -1.87 [expr {$y_pmos_gate + 0.08}]
    suklat_rect m1 -1.35 [expr {$y_pmos_gate - 0.08}] -0.765 [expr {$y_pmos_gate + 0.08}]
    suklat_via via1 m1 m2 -1.2 $y_pmos_gate
    suklat_via via1 m1 m2 -1.745 $y_inv_n
    suklat_via via1 m1 m2 -1.745 $y_inv_p
    suklat_vwire m2 -1.745 $y_inv_n $y_inv_p
    suklat_hwire m2 -1.745 -1.2 $y_pmos_gate
    suklat_rect m1 -2.385 [expr {$y_inv_p + 0.9}] -2.125 $y_ntap

    # Bus the bypass switches: vdd strips up to the tie, mid on Metal2 up to the loads
    foreach side {-1 1} {
        for {set k 0} {$k <= 6} {incr k} {
            set x [expr {$side * (6.33 - 0.51 * $k)}]
            if {$k % 2} {
                suklat_via via1 m1 m2 $x [expr {$y_pmos + 1.0}]
            } else {
                suklat_rect m1 [expr {$x - 0.13}] [expr {$y_pmos + 1.9}] [expr {$x + 0.13}] $y_ntap
            }
        }
    }
    suklat_pair m2 -5.97 [expr {$y_pmos + 0.85}] -3.63 [expr {$y_pmos + 1.15}]
    suklat_pair m2 -5.15 [expr {$y_pmos + 0.85}] -4.85 [expr {[lindex $y_res 4] + 0.15}]

    # Take slow up the left side and across to both bypass gates
    suklat_rect m1 -7.2 3.75 -6.5 4.05
    suklat_preamp_stack -7.05 3.9 1 3
    set y_slow [expr {$y_eq + 0.7}]
    suklat_vwire m3 -7.05 3.9 $y_slow
    suklat_via via2 m2 m3 -7.05 $y_slow
    suklat_hwire m2 -7.05 6.75 $y_slow
    suklat_pair m2 -6.9 $y_slow -6.6 $y_pmos_gate
    suklat_via_pair via1 m1 m2 -6.75 $y_pmos_gate
    suklat_pair m1 -6.9 [expr {$y_pmos_gate - 0.08}] -6.33 [expr {$y_pmos_gate + 0.08}]

    # Place the loads in cross-coupled rows, each row one bar of either side
    # Each side runs vdd, four series bars, mid, two load bars and its output, and crosses the
    # axis between rows 1 and 2, 3 and 4, 5 and 6. The p side starts on the left in row 1.
    set row 0
    foreach l {5.275 5.275 5.275 5.275 3.25 3.25} {
        set x [expr {0.35 + $l / 2.0 + 0.43}]
        suklat_preamp_bar load_${row}_left $l -$x [lindex $y_res $row]
        suklat_preamp_bar load_${row}_right $l $x [lindex $y_res $row]
        incr row
    }
    lappend extblock -6.7 [expr {[lindex $y_res 5] - 0.7}] 6.7 [expr {[lindex $y_res 0] + 0.7}]

    # Cross the inner ends, one side on Metal1 and the other on Metal2
    foreach {upper lower} {0 1 2 3 4 5} {
        set y1 [lindex $y_res $upper]
        set y2 [lindex $y_res $lower]
        set y_mid [expr {($y1 + $y2) / 2.0}]
        suklat_rect m1 -0.6 [expr {$y_mid - 0.1}] -0.4 $y1
        suklat_rect m1 -0.6 [expr {$y_mid - 0.1}] 0.6 [expr {$y_mid + 0.1}]
        suklat_rect m1 0.4 $y2 0.6 [expr {$y_mid + 0.1}]
        suklat_via via1 m1 m2 0.5 $y1
        suklat_via via1 m1 m2 -0.5 $y2
        suklat_vwire m2 0.5 $y1 $y_mid
        suklat_hwire m2 -0.5 0.5 $y_mid
        suklat_vwire m2 -0.5 $y_mid $y2
    }

    # Join the outer ends of rows 2 and 3, and of rows 4 and 5 for mid
    suklat_pair m1 -6.435 [lindex $y_res 2] -6.235 [lindex $y_res 1]
    suklat_pair m1 -6.435 [lindex $y_res 4] -6.235 [lindex $y_res 3]
    suklat_pair m1 -6.435 [expr {[lindex $y_res 4] - 0.1}] -4.21 [expr {[lindex $y_res 4] + 0.1}]
    suklat_via_pair via1 m1 m2 -5.0 [lindex $y_res 4]

    # Feed vdd to the top row and the tie
    foreach x {-6.4 6.4} {
        suklat_preamp_stack $x [lindex $y_res 0] 1 3
    }
    foreach x {-6.45 6.45} {
        suklat_preamp_stack $x $y_ntap 1 3
    }

    # Place the MIM capacitors over the loads, top plates tabbed down to the outputs
    # The top plate reaches Metal5 through a TopMetal1 tab beside the plate, because the bottom
    # plate covers the Metal5 under the capacitor.
    set y_cap [expr {[lindex $y_res 5] + 1.5}]
    foreach side {-1 1} {
        suklat_passive cap_$side cap_cmim [expr {$side > 0 ? 0.81 : -6.01}] $y_cap w 4 l 4
        set x [expr {$side * 4.31}]
        suklat_preamp_stack $x [lindex $y_res 5] 1 5
        suklat_rect m6 [expr {$x - 0.82}] [expr {$y_cap - 1.8}] [expr {$x + 0.82}] [expr {$y_cap + 1.6}]
        suklat_rect m5 [expr {$x - 0.31}] [expr {$y_cap - 1.71}] [expr {$x + 0.31}] [expr {$y_cap - 0.59}]
        suklat_rect via5 [expr {$x - 0.31}] [expr {$y_cap - 1.21}] [expr {$x + 0.31}] [expr {$y_cap - 0.59}]
    }

    # Tie the bottom plates to the vss rails
    suklat_pair m5 -7.75 [expr {$y_plate - 0.5}] -5.9 [expr {$y_plate + 0.5}]
    foreach x [list -$x_rail $x_rail] {
        suklat_preamp_stack $x $y_plate 1 5
    }

    # Label the ports and write the block
    set ports [list \
        vdd metal1 2.5 $y_ntap \
        vss metal1 0 0 \
        inp metal3 -2.5 $y_g1 \
        inn metal3 2.5 $y_g1 \
        short metal1 0 [expr {$y_short + 2.37}] \
        eq metal1 -1.0 $y_eq_gate \
        outp metal3 4.31 $y_eq \
        outn metal3 -4.31 $y_eq \
        vtail metal1 0 [expr {$y_tail + 2.37}] \
        slow metal2 3.0 $y_slow]
    suklat_finish suklat_preamp $ports [list MASKHINTS_EXTBLOCK $extblock]
}


# Draw the block and write its GDS
draw_suklat_preamp
quit -noprompt
