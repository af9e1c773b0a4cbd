# Suklat trim DAC layout
source layout/suklat_primitives.tcl

# Space the unit rows to leave room for the vbn vias
set dac_row_pitch 1.32

# Interleave the bits about the array's centre, by column and in the two mixed columns by row
set dac_columns {tail7 tail6 tail7 tail5 tail7 tail6 tail7 mixed mixed tail7 tail6 tail7 tail5 tail7 tail6 tail7}
set dac_mixed_left {tail4 tail3 tail4 tail2 tail1 tail4 tail3 tail4}
set dac_mixed_right {tail4 tail3 tail4 spare tail2 tail4 tail3 tail4}

# Take bit 0 from the top row's left end
set dac_corner_tail tail0

# Place the mixed columns' tracks
set dac_tracks {tail1 -3.45 tail3 -2.41 tail4 0 tail2 2.41}

# Stack the tail buses above the array
set dac_buses {tail7 13.0 tail6 13.52 tail5 14.04 tail4 14.56 tail3 15.08 tail2 15.6 tail1 16.12 tail0 16.64}

# Set the heights of the bit cascodes, tracks, switches and drivers
set dac_row_a_top 19.6
set dac_steer_y 20.82
set dac_dump_y 20.3
set dac_sum_y 21.34
set dac_row_b_bottom 21.9
set dac_vss_rail 25.45
set dac_n_top 27.05
set dac_p_bottom 29.25
set dac_vdd_rail 30.9
set dac_track_dbdg 27.55
set dac_track_sg 28.05
set dac_track_d 28.75
set dac_slice_pitch 4.6
set dac_slices {7 5 3 1 side 0 2 4 6}

# Set the heights of the bias
set dac_pmos_y -2.2
set dac_bias_vdd -3.15
set dac_vcn_bus -4.0
set dac_vcb_bus -4.55
set dac_bref_x -21.0
set dac_bref_y -7.5

# Run the bias, supply and dump lines up the edges on Metal4
set dac_edge_vcb -27.0
set dac_edge_vcn 26.4
set dac_edge_vdd -27.6
set dac_edge_dump 27.0

# Drop a via from Metal1 up to the given metal, with pads large enough for each metal's minimum area
proc dac_stack {x y top} {
    suklat_via via1 metal1 metal2 $x $y
    if {$top >= 2} {
        suklat_rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
    if {$top >= 3} {
        suklat_via via2 metal2 metal3 $x $y
        suklat_rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
    if {$top >= 4} {
        suklat_via via3 metal3 metal4 $x $y
    }
}

# Place a generated device with its diffusion centred on (x, y)
proc dac_mos {name type x y w l nf args} {
    suklat_device $name $type $x $y w $w l $l nf $nf {*}$args
}

# Find contact i of a device centred on x
proc dac_contact {x l nf i} {
    return [expr {$x + ($i - $nf / 2.0) * ($l + 0.38)}]
}

# Tie the substrate under a Metal1 strip
proc dac_ptap {x1 y1 x2 y2} {
    suklat_rect psd $x1 $y1 $x2 $y2
    suklat_rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    suklat_rect metal1 $x1 $y1 $x2 $y2
}

# Tie the well under a Metal1 strip
proc dac_ntap {x1 y1 x2 y2} {
    suklat_rect nsd $x1 $y1 $x2 $y2
    suklat_rect nsc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    suklat_rect metal1 $x1 $y1 $x2 $y2
}

# Label an inner net on metal
proc dac_label {name layer x y} {
    box values [suklat_snap $x] [suklat_snap $y] [suklat_snap $x] [suklat_snap $y]
    label $name c $layer
}

# Draw one row of 34 unit fingers
# kind is active (bleeds at the ends, pairs between), bottom (all dummies) or top (bit 0 and the
# dump bleed at the ends, dummies between). Drains of active rows go up on Metal2.
proc dac_unit_row {name y kind} {
    dac_mos $name sg13_lv_nmos 0 $y 0.3 1 34 topc 1 botc 0
    set x0 [dac_contact 0 1 34 0]
    set x34 [dac_contact 0 1 34 34]

    # Strap the sources and the gates
    suklat_rect metal1 -25.9 [expr {$y - 0.60}] 25.9 [expr {$y - 0.42}]
    if {$kind eq "active"} {
        suklat_rect metal1 -25.15 [expr {$y + 0.29}] 25.15 [expr {$y + 0.45}]
        foreach side {-1 1} {
            suklat_via via1 metal1 metal2 [expr {$side * 25.0}] [expr {$y + 0.37}]
        }
    } else {
        set inset [expr {$kind eq "top" ? 1.59 : -0.13}]
        suklat_rect metal1 [expr {$x0 + $inset}] [expr {$y + 0.29}] [expr {$x34 - $inset}] [expr {$y + 0.45}]
    }

    for {set i 0} {$i <= 34} {incr i} {
        set x [dac_contact 0 1 34 $i]
        if {$kind eq "active" && $i % 2 == 0} {
            suklat_rect metal1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.1}]
            suklat_rect via1 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.05}]
            continue
        }
        if {$kind eq "top" && ($i == 0 || $i == 34)} {
            continue
        }
        # Keep the contacts beside bit 0 and the dump bleed off their gates' Metal1
        set up [expr {$kind ne "active" && !($kind eq "top" && ($i == 1 || $i == 33))}]
        suklat_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.60}] [expr {$x + 0.13}] [expr {$up ? $y + 0.45 : $y + 0.08}]
    }

    # Bring bit 0 and the dump bleed out to their own columns, and their gates to vbn
    if {$kind eq "top"} {
        foreach side {-1 1} x [list $x0 $x34] {
            suklat_rect metal1 [expr {$x - $side * 0.16}] [expr {$y - 0.2}] [expr {$side * 24.35}] [expr {$y + 0.1}]
            suklat_rect metal1 [expr {$side * 25.15}] [expr {$y + 0.29}] [expr {$x - $side * 0.6}] [expr {$y + 0.45}]
            suklat_via via1 metal1 metal2 [expr {$side * 25.0}] [expr {$y + 0.37}]
        }
    }
}

# Draw the unit array: eight active rows between dummy rows, with its columns, tracks and spines
proc dac_array {} {
    global dac_row_pitch dac_columns dac_mixed_left dac_mixed_right dac_tracks dac_buses dac_corner_tail
    set top_row [expr {9 * $dac_row_pitch}]
    dac_unit_row urow0 0 bottom
    for {set k 1} {$k <= 8} {incr k} {
        dac_unit_row urow$k [expr {$k * $dac_row_pitch}] active
    }
    dac_unit_row urow9 $top_row top

    # Run the whole bit columns up to their buses
    set row1 $dac_row_pitch
    for {set j 0} {$j < 16} {incr j} {
        set net [lindex $dac_columns $j]
        if {$net eq "mixed"} continue
        set x [dac_contact 0 1 34 [expr {2 * $j + 2}]]
        set top [dict get $dac_buses $net]
        suklat_vwire metal2 $x [expr {$row1 - 0.05}] $top
        suklat_via via2 metal2 metal3 $x $top
    }

    # Jog each mixed drain to its track, the left column low and the right column high
    for {set r 0} {$r < 8} {incr r} {
        set y [expr {($r + 1) * $dac_row_pitch}]
        foreach net [list [lindex $dac_mixed_left $r] [lindex $dac_mixed_right $r]] x {-1.38 1.38} lift {0 0.52} {
            # Tie the spare pair's drain to its sources
            if {$net eq "spare"} {
                suklat_rect metal2 [expr {$x - 0.15}] [expr {$y - 0.35}] [expr {$x + 0.15}] [expr {$y + 0.15}]
                suklat_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.6}] [expr {$x + 0.13}] [expr {$y - 0.2}]
                continue
            }
            set track [dict get $dac_tracks $net]
            set jog [expr {$y - 0.05 + $lift}]
            suklat_rect metal2 [expr {$x - 0.15}] [expr {$y - 0.35}] [expr {$x + 0.15}] [expr {max($jog + 0.15, $y + 0.15)}]
            suklat_via via2 metal2 metal3 $x $jog
            suklat_hwire metal3 $x $track $jog
            suklat_via via2 metal2 metal3 $track $jog
            dict lappend reach $net $jog
        }
    }

    # Run the tracks up to their buses
    foreach {net x} $dac_tracks {
        set levels [lsort -real [dict get $reach $net]]
        set top [dict get $dac_buses $net]
        suklat_vwire metal2 $x [lindex $levels 0] $top
        suklat_via via2 metal2 metal3 $x $top
    }

    # Run the bleed columns up to their cascodes, and bit 0 to its bus
    foreach side {-1 1} {
        suklat_vwire metal2 [expr {$side * 23.46}] [expr {$row1 - 0.05}] 18.6
    }
    suklat_via via1 metal1 metal2 -24.2 [expr {$top_row - 0.05}]
    suklat_vwire metal2 -24.2 [expr {$top_row - 0.05}] [dict get $dac_buses $dac_corner_tail]
    suklat_via via2 metal2 metal3 -24.2 [dict get $dac_buses $dac_corner_tail]

    # Carry the dump bleed over to the dump line on the right edge
    dac_stack 24.2 [expr {$top_row - 0.05}] 3
    suklat_hwire metal3 24.2 27.0 [expr {$top_row - 0.05}]
    suklat_via via3 metal3 metal4 27.0 [expr {$top_row - 0.05}]

    # Tie every gate strap to a vbn spine on each side
    foreach side {-1 1} {
        suklat_rect metal2 [expr {$side * 24.85}] [expr {$row1 + 0.1}] [expr {$side * 25.15}] [expr {$top_row + 0.6}]
    }
}

# Draw one bit's cascode, with its sources dropped on Metal4 to the tail bus and its drains up
# to the steer node. Returns the drain contacts, their via height and the drop's x.
proc dac_bit_cascode {bit x0} {
    global dac_row_a_top dac_buses
    set sizes {7 {2.5 0.3 8 2.84} 6 {2.5 0.3 4 2.84} 5 {2.5 0.3 2 3.5} 4 {2.5 0.3 1 1.82}
        3 {1.25 0.3 1 1.82} 2 {0.62 0.3 1 1.82} 1 {0.32 0.3 1 1.82} 0 {0.3 0.58 1 1.68}}
    lassign [dict get $sizes $bit] w l nf offset
    set x [expr {$x0 + $offset}]
    set y [expr {$dac_row_a_top - $w / 2.0}]
    dac_mos cbit$bit sg13_lv_nmos $x $y $w $l $nf topc 1 botc 0 conn_gates 1

    # Small devices reach their vias below the diffusion, clear of the vcb strap
    set ysource [expr {$w >= 1.0 ? $dac_row_a_top - $w + 0.3 : $dac_row_a_top - $w - 0.4}]
    set ydrain [expr {$w >= 0.6 ? $dac_row_a_top - 0.25 : $dac_row_a_top - $w - 0.4}]
    set sources {}
    set drains {}
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [dac_contact $x $l $nf $i]
        set yv [expr {$i % 2 ? $ydrain : $ysource}]
        if {$yv < $dac_row_a_top - $w} {
            suklat_rect metal1 [expr {$cx - 0.13}] [expr {$yv - 0.15}] [expr {$cx + 0.13}] [expr {$dac_row_a_top - $w / 2.0}]
        }
        if {$i % 2} {
            suklat_via via1 metal1 metal2 $cx $yv
            lappend drains $cx
        } else {
            dac_stack $cx $yv 3
            lappend sources $cx
        }
    }

    # Join the sources on Metal3 and drop to the bus
    set bus [dict get $dac_buses tail$bit]
    suklat_hwire metal3 [lindex $sources 0] [lindex $sources end] $ysource
    set drop [lindex $sources 0]
    suklat_via via3 metal3 metal4 $drop $ysource
    suklat_vwire metal4 $drop $ysource $bus
    suklat_via via3 metal3 metal4 $drop $bus
    return [list $drains $ydrain $drop]
}

# Draw one bit's switch pair and join it to its cascode
proc dac_bit_switch {bit x0 drains ydrain} {
    global dac_row_b_bottom dac_steer_y dac_dump_y dac_sum_y
    set w [dict get {7 2.56 6 1.28 5 0.64 4 0.3 3 0.3 2 0.3 1 0.3 0 0.3} $bit]
    set x [expr {$x0 + 2.16}]
    dac_mos sw$bit sg13_lv_nmos $x [expr {$dac_row_b_bottom + $w / 2.0}] $w 0.13 2 topc 1 botc 0
    set top [expr {$dac_row_b_bottom + $w}]
    set direct [expr {[llength $drains] == 1 && abs([lindex $drains 0] - $x) < 0.01}]

    # Take the sum, steer and dump contacts down to their tracks
    foreach i {0 1 2} track [list $dac_sum_y $dac_steer_y $dac_dump_y] {
        set cx [dac_contact $x 0.13 2 $i]
        suklat_rect metal1 [expr {$cx - 0.13}] [expr {$dac_row_b_bottom - 0.43}] [expr {$cx + 0.13}] [expr {$dac_row_b_bottom + $w / 2.0}]
        suklat_via via1 metal1 metal2 $cx [expr {$dac_row_b_bottom - 0.28}]
        if {$i == 1 && $direct} {
            suklat_vwire metal2 $cx $ydrain [expr {$dac_row_b_bottom - 0.28}]
            continue
        }
        suklat_vwire metal2 $cx $track [expr {$dac_row_b_bottom - 0.28}]
        suklat_via via2 metal2 metal3 $cx $track
    }

    # Gather the drains on a Metal3 steer segment unless one lies straight below
    if {!$direct} {
        foreach dx $drains {
            suklat_vwire metal2 $dx $ydrain $dac_steer_y
            suklat_via via2 metal2 metal3 $dx $dac_steer_y
        }
        set all [concat $drains [list $x]]
        suklat_hwire metal3 [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all] $dac_steer_y
    }

    # Reach the gates from the driver lines above
    set yg [expr {$top + 0.5}]
    suklat_rect metal1 [expr {$x0 + 1.17}] [expr {$top + 0.14}] [expr {$x - 0.125}] [expr {$yg + 0.15}]
    suklat_rect metal1 [expr {$x + 0.125}] [expr {$top + 0.14}] [expr {$x0 + 3.15}] [expr {$yg + 0.15}]
    suklat_via via1 metal1 metal2 [expr {$x0 + 1.32}] $yg
    suklat_via via1 metal1 metal2 [expr {$x0 + 3.0}] $yg
    return $yg
}

# Draw one switch driver: an inverter and two cross-coupled NAND gates
# Gate columns are poly from the nMOS to the pMOS row, with their contacts between the rows.
# mirror flips the cell about its centre line, so that the side driver's outputs leave on opposite sides.
proc dac_driver {x0 wn wp ybottom mirror} {
    global dac_n_top dac_p_bottom dac_vss_rail dac_vdd_rail dac_track_dbdg dac_track_sg dac_track_d
    set s [expr {$mirror ? -1 : 1}]

    # Shift a mirrored cell 0.3 um left, clear of its right neighbour's inverter
    dac_driver_frame [expr {$x0 + ($mirror ? 2.0 : 2.3)}] $s

    # Place the devices
    incr ::dac_count
    dac_mos invn$::dac_count sg13_lv_nmos [dac_dx 0.405] [expr {$dac_n_top - 0.15}] 0.3 0.13 1 topc 0 botc 0
    dac_mos nsg$::dac_count sg13_lv_nmos [dac_dx 1.83] [expr {$dac_n_top - $wn / 2.0}] $wn 0.13 2 topc 0 botc 0
    dac_mos ndg$::dac_count sg13_lv_nmos [dac_dx 3.51] [expr {$dac_n_top - $wn / 2.0}] $wn 0.13 2 topc 0 botc 0
    dac_mos invp$::dac_count sg13_lv_pmos [dac_dx 0.405] [expr {$dac_p_bottom + 0.3}] 0.6 0.13 1 topc 0 botc 0
    dac_mos psg$::dac_count sg13_lv_pmos [dac_dx 1.83] [expr {$dac_p_bottom + $wp / 2.0}] $wp 0.13 2 topc 0 botc 0
    dac_mos pdg$::dac_count sg13_lv_pmos [dac_dx 3.51] [expr {$dac_p_bottom + $wp / 2.0}] $wp 0.13 2 topc 0 botc 0

    # Run the gate columns with their contacts
    foreach gx {0.405 1.575 2.085 3.255 3.765} ty [list $dac_track_d $dac_track_dbdg $dac_track_dbdg $dac_track_d $dac_track_sg] {
        set x [dac_dx $gx]
        suklat_rect poly [expr {$x - 0.065}] $dac_n_top [expr {$x + 0.065}] $dac_p_bottom
        suklat_rect poly [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
        suklat_rect pc [expr {$x - 0.08}] [expr {$ty - 0.08}] [expr {$x + 0.08}] [expr {$ty + 0.08}]
        suklat_rect metal1 [expr {$x - 0.13}] [expr {$ty - 0.1}] [expr {$x + 0.13}] [expr {$ty + 0.1}]
    }

    # Draw the d, sg, db and dg tracks
    suklat_rect metal1 [dac_dx 0.275] [expr {$dac_track_d - 0.1}] [dac_dx 3.385] [expr {$dac_track_d + 0.1}]
    suklat_rect metal1 [dac_dx 1.17] [expr {$dac_track_sg - 0.1}] [dac_dx 3.895] [expr {$dac_track_sg + 0.1}]
    suklat_rect metal1 [dac_dx 0.51] [expr {$dac_track_dbdg - 0.1}] [dac_dx 1.705] [expr {$dac_track_dbdg + 0.1}]
    suklat_rect metal1 [dac_dx 1.955] [expr {$dac_track_dbdg - 0.1}] [dac_dx 3.66] [expr {$dac_track_dbdg + 0.1}]

    # Tie the sources to the rails
    foreach gx {0.15 2.34 4.02} {
        set x [dac_dx $gx]
        suklat_rect metal1 [expr {$x - 0.13}] [expr {$dac_vss_rail - 0.15}] [expr {$x + 0.13}] [expr {$dac_n_top - 0.1}]
    }
    foreach gx {0.15 1.32 2.34 3.0 4.02} {
        set x [dac_dx $gx]
        suklat_rect metal1 [expr {$x - 0.13}] [expr {$dac_p_bottom + 0.1}] [expr {$x + 0.13}] [expr {$dac_vdd_rail + 0.15}]
    }

    # Join db straight across, and sg and dg from each row to their tracks
    set yn [expr {$dac_n_top - 0.15}]
    set yp [expr {$dac_p_bottom + 0.3}]
    suklat_via via1 metal1 metal2 [dac_dx 0.66] $yn
    suklat_via via1 metal1 metal2 [dac_dx 0.66] $yp
    suklat_vwire metal2 [dac_dx 0.66] $yn $yp
    suklat_via via1 metal1 metal2 [dac_dx 0.66] $dac_track_dbdg
    suklat_via via1 metal1 metal2 [dac_dx 1.32] $yn
    suklat_vwire metal2 [dac_dx 1.32] $ybottom $dac_track_sg
    suklat_via via1 metal1 metal2 [dac_dx 1.32] $dac_track_sg
    suklat_via via1 metal1 metal2 [dac_dx 1.83] $yp
    suklat_vwire metal2 [dac_dx 1.83] $dac_track_sg $yp
    suklat_via via1 metal1 metal2 [dac_dx 1.83] $dac_track_sg
    suklat_via via1 metal1 metal2 [dac_dx 3.0] $yn
    suklat_vwire metal2 [dac_dx 3.0] $ybottom $dac_track_dbdg
    suklat_via via1 metal1 metal2 [dac_dx 3.0] $dac_track_dbdg
    suklat_via via1 metal1 metal2 [dac_dx 3.51] $yp
    suklat_vwire metal2 [dac_dx 3.51] $dac_track_dbdg $yp
    suklat_via via1 metal1 metal2 [dac_dx 3.51] $dac_track_dbdg

    # Bring the input down from the top
    suklat_via via1 metal1 metal2 [dac_dx 2.6] $dac_track_d
    suklat_vwire metal2 [dac_dx 2.6] $dac_track_d [expr {$dac_vdd_rail + 0.7}]
    return [dac_dx 2.6]
}

# Map a driver's own x to the block, flipped when mirrored
proc dac_driver_frame {c s} {
    global dac_dx_centre dac_dx_sign
    set dac_dx_centre $c
    set dac_dx_sign $s
}

proc dac_dx {x} {
    global dac_dx_centre dac_dx_sign
    return [expr {$dac_dx_centre + $dac_dx_sign * ($x - 2.3)}]
}

# Draw one flank: bleed cascode, port switch and output cascode, mirrored for side = 1
proc dac_flank {side} {
    global dac_row_a_top dac_row_b_bottom dac_sum_y dac_edge_vcn
    set p [expr {$side < 0 ? "p" : "n"}]
    set s $side
    set ydrain [expr {$dac_row_a_top - 0.25}]
    set yb $dac_row_b_bottom

    # Place the bleed cascode, its source on the bleed column and its drain to the cascode source
    dac_mos cbleed$p sg13_lv_nmos [expr {$s * 23.12}] [expr {$dac_row_a_top - 0.64}] 1.28 0.3 1 topc 1 botc 0
    suklat_via via1 metal1 metal2 [expr {$s * 23.46}] [expr {$dac_row_a_top - 1.0}]
    suklat_via via1 metal1 metal2 [expr {$s * 22.78}] $ydrain

    # Place the port switch, sum in the middle and the cascode source on both sides
    dac_mos port$p sg13_lv_nmos [expr {$s * 22.27}] [expr {$yb + 1.0}] 2 0.13 2 topc 1 botc 0 conn_gates 1
    foreach x {22.78 21.76} {
        suklat_rect metal1 [expr {$s * $x - 0.13}] [expr {$yb - 0.35}] [expr {$s * $x + 0.13}] [expr {$yb + 0.6}]
    }
    suklat_rect metal1 [expr {$s * 22.91}] [expr {$yb - 0.35}] [expr {$s * 21.63}] [expr {$yb - 0.15}]
    suklat_via via1 metal1 metal2 [expr {$s * 22.78}] [expr {$yb + 1.0}]
    suklat_via via1 metal1 metal2 [expr {$s * 22.27}] [expr {$yb + 0.3}]
    suklat_vwire metal2 [expr {$s * 22.27}] $dac_sum_y [expr {$yb + 0.3}]
    suklat_via via2 metal2 metal3 [expr {$s * 22.27}] $dac_sum_y

    # Lift the port gate to its Metal4 line
    suklat_rect metal1 [expr {$s * 22.27 - 0.13}] [expr {$yb + 2.14}] [expr {$s * 22.27 + 0.13}] 24.7
    dac_stack [expr {$s * 22.27}] 24.55 4

    # Place the output cascode, with the output alone on the middle contact
    dac_mos casc$p sg13_lv_nmos [expr {$s * 22.5}] 27.9 4 0.3 2 topc 1 botc 0 conn_gates 1
    foreach x {23.18 21.82} {
        suklat_via via1 metal1 metal2 [expr {$s * $x}] 26.2
    }
    suklat_hwire metal2 [expr {$s * 23.18}] [expr {$s * 21.82}] 26.2
    suklat_vwire metal2 [expr {$s * 22.78}] $ydrain 26.2

    # Carry the cascode gate over to the vcn line
    suklat_rect metal1 [expr {$s * 24.15}] 30.04 [expr {$s * 23.18}] 30.2
    dac_stack [expr {$s * 24.0}] 30.12 4
    suklat_hwire metal4 [expr {$s * 24.0}] [expr {$s * $dac_edge_vcn}] 30.12
    suklat_via via3 metal3 metal4 [expr {$s * $dac_edge_vcn}] 30.12
    suklat_rect metal3 [expr {$s * $dac_edge_vcn - 0.15}] 29.87 [expr {$s * $dac_edge_vcn + 0.15}] 30.37
}

# Draw the bias: pMOS mirror strip, reference, both stacks, both decaps and the dump cascode
proc dac_bias {} {
    global dac_pmos_y dac_bias_vdd dac_vcn_bus dac_vcb_bus dac_edge_vcn dac_edge_vcb dac_edge_vdd dac_edge_dump
    global dac_bref_x dac_bref_y

    # Draw one pMOS strip: drains vcn vcn vcn pgate vcb vcn vcn vcn between vdd sources, every gate on pgate
    dac_mos pmirror sg13_lv_pmos 0 $dac_pmos_y 0.5 2 16 topc 1 botc 0
    suklat_rect metal1 -19.0 [expr {$dac_pmos_y + 0.39}] 19.0 [expr {$dac_pmos_y + 0.55}]
    suklat_rect nwell -19.6 -3.75 19.6 -1.3
    dac_ntap -19.2 [expr {$dac_bias_vdd - 0.15}] 19.2 [expr {$dac_bias_vdd + 0.15}]
    set drains {1 vcn 3 vcn 5 vcn 7 pgate 9 vcb 11 vcn 13 vcn 15 vcn}
    for {set i 0} {$i <= 16} {incr i} {
        set x [dac_contact 0 2 16 $i]
        if {$i % 2 == 0} {
            suklat_rect metal1 [expr {$x - 0.13}] $dac_bias_vdd [expr {$x + 0.13}] [expr {$dac_pmos_y + 0.1}]
            continue
        }
        set net [dict get $drains $i]
        if {$net eq "pgate"} {
            suklat_rect metal1 [expr {$x - 0.13}] [expr {$dac_pmos_y - 0.1}] [expr {$x + 0.13}] [expr {$dac_pmos_y + 0.5}]
            continue
        }
        set bus [expr {$net eq "vcn" ? $dac_vcn_bus : $dac_vcb_bus}]
        suklat_via via1 metal1 metal2 $x $dac_pmos_y
        suklat_vwire metal2 $x $dac_pmos_y $bus
        suklat_via via2 metal2 metal3 $x $bus
    }

    # Run the vdd rail from the left edge to the dump cascode
    suklat_rect metal1 $dac_edge_vdd [expr {$dac_bias_vdd - 0.15}] 19.6 [expr {$dac_bias_vdd + 0.15}]
    dac_stack $dac_edge_vdd $dac_bias_vdd 4

    # Place the decaps, two 5u fingers each with sources and drains on vss
    foreach name {decapb decap} x {-6.5 6.5} bus [list $dac_vcb_bus $dac_vcn_bus] {
        dac_mos $name sg13_lv_nmos $x -7.6 5 5 2 topc 1 botc 0 conn_gates 1
        foreach i {0 1 2} {
            set cx [dac_contact $x 5 2 $i]
            suklat_rect metal1 [expr {$cx - 0.13}] -10.8 [expr {$cx + 0.13}] -5.3
        }
        suklat_rect metal1 [expr {$x - 0.13}] -4.96 [expr {$x + 0.13}] -4.55
        suklat_via via1 metal1 metal2 $x -4.7
        suklat_vwire metal2 $x -4.75 $bus
        suklat_via via2 metal2 metal3 $x $bus
    }

    # Place the stacks, seven short nMOS in series with the drain end and every gate on the bias
    foreach name {hstack stack} x {-14.5 14.5} w {0.3 0.35} bus [list $dac_vcb_bus $dac_vcn_bus] {
        dac_mos $name sg13_lv_nmos $x -6.0 $w 0.13 7 topc 1 botc 0 conn_gates 1
        for {set i 1} {$i < 7} {incr i} {
            set cx [dac_contact $x 0.13 7 $i]
            suklat_rect metal1 [expr {$cx - 0.13}] -6.4 [expr {$cx + 0.13}] -5.92
        }
        set top [dac_contact $x 0.13 7 0]
        set bottom [dac_contact $x 0.13 7 7]
        suklat_rect metal1 [expr {$top - 0.13}] -6.0 [expr {$top + 0.13}] [expr {-6.0 + $w / 2.0 + 0.45}]
        suklat_rect metal1 [expr {$bottom - 0.13}] -10.8 [expr {$bottom + 0.13}] -6.0
        set yv [expr {-6.0 + $w / 2.0 + 0.42}]
        suklat_rect metal1 [expr {$x - 0.13}] [expr {$yv - 0.2}] [expr {$x + 0.13}] $yv
        suklat_via via1 metal1 metal2 $x $yv
        suklat_vwire metal2 $x $yv $bus
        suklat_via via2 metal2 metal3 $x $bus
    }

    # Place the dump cascode, drain to vdd and sources to the dump line
    dac_mos cascd sg13_lv_nmos 19.0 -7.5 4 0.3 2 topc 1 botc 0 conn_gates 1
    suklat_via via1 metal1 metal2 19.0 -6.0
    suklat_vwire metal2 19.0 -6.0 $dac_bias_vdd
    suklat_via via1 metal1 metal2 19.0 $dac_bias_vdd
    foreach x {18.32 19.68} {
        dac_stack $x -8.8 3
    }
    suklat_hwire metal3 18.32 $dac_edge_dump -8.8
    suklat_via via3 metal3 metal4 $dac_edge_dump -8.8
    suklat_rect metal1 19.68 -5.36 20.35 -5.2
    dac_stack 20.2 -5.28 3
    suklat_vwire metal3 20.2 -5.28 $dac_vcn_bus

    # Carry the bias buses out to the edges
    suklat_hwire metal3 [expr {-$dac_edge_vcn}] $dac_edge_vcn $dac_vcn_bus
    suklat_hwire metal3 $dac_edge_vcb 2.38 $dac_vcb_bus
    foreach x [list [expr {-$dac_edge_vcn}] $dac_edge_vcn] {
        suklat_via via3 metal3 metal4 $x $dac_vcn_bus
    }
    suklat_via via3 metal3 metal4 $dac_edge_vcb $dac_vcb_bus

    # Place the bias reference, two unit fingers on vbf, sources down to the vss bar
    set x $dac_bref_x
    set y $dac_bref_y
    dac_mos bref sg13_lv_nmos $x $y 0.3 1 2 topc 1 botc 0 conn_gates 1
    foreach side {-1 1} {
        set cx [expr {$x + $side * 1.38}]
        suklat_rect metal1 [expr {$cx - 0.13}] -10.8 [expr {$cx + 0.13}] [expr {$y + 0.08}]
    }

    # Take its drain up to the pMOS diode's gate strap
    suklat_rect metal1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.1}]
    suklat_via via1 metal1 metal2 $x [expr {$y - 0.05}]
    suklat_vwire metal2 $x [expr {$y - 0.05}] [expr {$dac_pmos_y + 0.47}]
    suklat_hwire metal2 $x -17.9 [expr {$dac_pmos_y + 0.47}]
    suklat_via via1 metal1 metal2 -17.9 [expr {$dac_pmos_y + 0.47}]

    # Strap its gates out to the vbf pin
    suklat_rect metal1 [expr {$x - 2.15}] [expr {$y + 0.29}] [expr {$x + 1.0}] [expr {$y + 0.45}]
    suklat_via via1 metal1 metal2 [expr {$x - 2.0}] [expr {$y + 0.37}]
    suklat_rect metal2 [expr {$x - 2.15}] [expr {$y + 0.22}] [expr {$x - 1.85}] [expr {$y + 0.72}]

    # Tie the substrate along the bottom under the vss bar
    dac_ptap -25.95 -11.1 25.95 -10.6
}

proc draw_suklat_dac {} {
    global dac_buses dac_tracks dac_columns dac_slices dac_slice_pitch dac_row_a_top dac_sum_y dac_dump_y
    global dac_vss_rail dac_vdd_rail dac_edge_vcn dac_edge_vcb dac_edge_vdd dac_edge_dump dac_vcn_bus
    global dac_vcb_bus dac_bias_vdd dac_row_pitch dac_p_bottom dac_corner_tail dac_bref_x dac_bref_y
    set ::dac_count 0
    suklat_begin suklat_dac_drawing
    dac_array

    # Collect each bus's reach from the array below
    set reach {}
    for {set j 0} {$j < 16} {incr j} {
        set net [lindex $dac_columns $j]
        if {$net ne "mixed"} {
            dict lappend reach $net [dac_contact 0 1 34 [expr {2 * $j + 2}]]
        }
    }
    foreach {net x} $dac_tracks {
        dict lappend reach $net $x
    }
    dict lappend reach $dac_corner_tail -24.2

    # Draw each slice: bit cascode, switch pair and driver
    set inputs {}
    for {set k 0} {$k < 9} {incr k} {
        set bit [lindex $dac_slices $k]
        set x0 [expr {-20.7 + $k * $dac_slice_pitch}]
        if {$bit eq "side"} {
            dict set inputs side [dac_driver $x0 1 1 24.55 1]
            continue
        }
        lassign [dac_bit_cascode $bit $x0] drains ydrain drop
        dict lappend reach tail$bit $drop
        set yg [dac_bit_switch $bit $x0 $drains $ydrain]
        set width [expr {$bit >= 6 ? 1 : 0.6}]
        dict set inputs d$bit [dac_driver $x0 $width $width $yg 0]
    }

    # Draw the tail buses
    foreach {net y} $dac_buses {
        set xs [dict get $reach $net]
        suklat_hwire metal3 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
        dac_label $net metal3 [lindex $xs 0] $y
    }

    # Run the port gates on Metal4 from the side driver out to both flanks
    foreach x {-1.0 0.68} edge {-22.27 22.27} {
        dac_stack $x 24.55 4
        suklat_hwire metal4 $x $edge 24.55
    }

    # Draw the sum and dump tracks, and the bit cascodes' gate strap
    suklat_hwire metal3 -22.27 22.27 $dac_sum_y
    suklat_hwire metal3 -18.03 $dac_edge_dump $dac_dump_y
    suklat_via via3 metal3 metal4 $dac_edge_dump $dac_dump_y
    suklat_rect metal1 [expr {$dac_edge_vcb - 0.15}] [expr {$dac_row_a_top + 0.14}] 23.45 [expr {$dac_row_a_top + 0.30}]
    dac_stack $dac_edge_vcb [expr {$dac_row_a_top + 0.22}] 4

    # Draw the driver rails with their ties, and the pMOS well
    suklat_rect metal1 -25.95 [expr {$dac_vss_rail - 0.15}] 25.95 [expr {$dac_vss_rail + 0.15}]
    dac_ptap -20.9 [expr {$dac_vss_rail - 0.15}] 20.9 [expr {$dac_vss_rail + 0.15}]
    suklat_rect metal1 $dac_edge_vdd [expr {$dac_vdd_rail - 0.15}] [expr {-$dac_edge_vdd}] [expr {$dac_vdd_rail + 0.15}]
    dac_ntap -20.7 [expr {$dac_vdd_rail - 0.15}] 20.7 [expr {$dac_vdd_rail + 0.15}]
    dac_stack $dac_edge_vdd $dac_vdd_rail 4
    suklat_rect nwell -21.05 [expr {$dac_p_bottom - 0.31}] 21.05 [expr {$dac_vdd_rail + 0.45}]

    # Draw the flanks and the bias
    dac_flank -1
    dac_flank 1
    dac_bias

    # Run the edge lines on Metal4
    foreach x [list [expr {-$dac_edge_vcn}] $dac_edge_vcn] {
        suklat_vwire metal4 $x $dac_vcn_bus 30.12
    }
    suklat_vwire metal4 $dac_edge_vcb $dac_vcb_bus [expr {$dac_row_a_top + 0.22}]
    suklat_vwire metal4 $dac_edge_vdd $dac_bias_vdd $dac_vdd_rail
    suklat_vwire metal4 $dac_edge_dump -8.8 $dac_dump_y

    # Lay vss spines over substrate ties; the left one stops under the vcb strap
    dac_ptap -25.95 -0.75 -25.45 [expr {9 * $dac_row_pitch + 0.6}]
    dac_ptap 25.45 -11.1 25.95 [expr {$dac_vss_rail + 0.15}]

    # Name the inner nets
    dac_label sum metal3 0 $dac_sum_y
    dac_label dump metal3 0 $dac_dump_y
    dac_label vcn metal3 0 $dac_vcn_bus
    dac_label vcb metal1 -25.0 [expr {$dac_row_a_top + 0.22}]
    dac_label pgate metal1 0 -1.73
    dac_label srcp metal2 -22.78 24.8
    dac_label srcn metal2 22.78 24.8
    dac_label bleedp metal2 -23.46 16.5
    dac_label bleedn metal2 23.46 16.5

    # Label the ports in subcircuit order
    set ports [list vdd metal1 0 $dac_vdd_rail vss metal1 0 -10.85 vbn metal2 -25.0 6.0 \
        vbf metal2 [expr {$dac_bref_x - 2.0}] [expr {$dac_bref_y + 0.37}] \
        side metal2 [dict get $inputs side] [expr {$dac_vdd_rail + 0.7}]]
    foreach bit {7 6 5 4 3 2 1 0} {
        lappend ports d$bit metal2 [dict get $inputs d$bit] [expr {$dac_vdd_rail + 0.7}]
    }
    lappend ports outp metal1 -22.5 27.9 outn metal1 22.5 27.9
    suklat_finish suklat_dac $ports
}

# Draw the block and write its GDS
draw_suklat_dac
quit -noprompt
