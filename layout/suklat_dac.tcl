# Suklat trim DAC layout
source layout/suklat_primitives.tcl

# Snap to the 5 nm grid
proc suklat_dac_um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc suklat_dac_rect {layer x1 y1 x2 y2} {
    box [suklat_dac_um $x1] [suklat_dac_um $y1] [suklat_dac_um $x2] [suklat_dac_um $y2]
    paint $layer
}

# Magic cuts one 0.19 um via from a 0.29 um square
proc suklat_dac_via {layer x y} {
    suklat_dac_rect $layer [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# Draw a tie 0.5 um wide
# Magic cuts contacts right to the edge of a contact type, so the diffusion and Metal1 are drawn around it.
proc suklat_dac_tie {kind x y1 y2} {
    set diffusion [expr {$kind eq "n" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "n" ? "psc" : "nsc"}]
    suklat_dac_rect $diffusion $x $y1 [expr {$x + 0.5}] $y2
    suklat_dac_rect $contact [expr {$x + 0.07}] [expr {$y1 + 0.07}] [expr {$x + 0.43}] [expr {$y2 - 0.07}]
    suklat_dac_rect metal1 [expr {$x + 0.02}] [expr {$y1 + 0.02}] [expr {$x + 0.48}] [expr {$y2 - 0.02}]
}

# Place one generator device with its lower left corner at x y
proc suklat_dac_gencell {name kind w l nf x y sdvias} {
    box [suklat_dac_um $x] [suklat_dac_um $y] [suklat_dac_um $x] [suklat_dac_um $y]
    magic::gencell sg13g2::sg13_lv_${kind}mos $name w $w l $l nf $nf topc 0 botc 1 guard 0 \
        conn_gates 1 doports 0 viagate 0 viasrc $sdvias viadrn $sdvias
}

# Plan a row, with stubs up from sources and drains and down from gates
proc suklat_dac_plan_row {kind items} {
    set x 0.0
    set placed {}
    set up {}
    set down {}
    set height 1.2
    foreach item $items {
        if {[lindex $item 0] eq "tap"} {
            set net [expr {$kind eq "n" ? "vss" : "vdd"}]
            lappend placed [list tap $x]
            lappend up [list [expr {$x + 0.25}] 0.62 $net]
            set x [expr {$x + 1.1}]
            continue
        }
        lassign $item name w l nf even odd gate
        set pitch [expr {$l + 0.38}]
        set inset [expr {$kind eq "p" ? 0.46 : 0.15}]
        for {set k 0} {$k <= $nf} {incr k} {
            lappend up [list [expr {$x + $inset + $k * $pitch}] 0.47 [expr {$k % 2 ? $odd : $even}]]
        }
        set gx [expr {$x + $inset + $pitch / 2.0}]
        lappend down [list $gx -0.1 $gate]
        lappend placed [list device $x $name $w $l $nf $gx $inset $pitch]
        set height [expr {max($height, 0.37 + $w + 0.45)}]
        set x [expr {$x + $nf * $pitch + 0.3 + ($kind eq "p" ? 0.62 : 0.0) + 0.6}]
    }
    return [dict create kind $kind placed $placed up $up down $down height $height width $x]
}

# Draw a planned row at base y and return its stubs at their drawn heights
proc suklat_dac_draw_row {plan y} {
    set kind [dict get $plan kind]
    foreach part [dict get $plan placed] {
        if {[lindex $part 0] eq "tap"} {
            set x [lindex $part 1]
            suklat_dac_tie $kind $x [expr {$y + 0.37}] [expr {$y + 0.87}]
            suklat_dac_via via1 [expr {$x + 0.25}] [expr {$y + 0.62}]
            continue
        }
        lassign $part - x name w l nf gx inset pitch
        suklat_dac_gencell $name $kind $w $l $nf $x $y 100

        # Widen narrow contacts to the Metal1 area
        if {$w < 0.5} {
            for {set k 0} {$k <= $nf} {incr k} {
                set cx [expr {$x + $inset + $k * $pitch}]
                suklat_dac_rect metal1 [expr {$cx - 0.15}] [expr {$y + 0.415}] [expr {$cx + 0.15}] [expr {$y + 0.37 + $w + 0.25}]
            }
        }

        # Put the gate via below the poly contact
        suklat_dac_rect metal1 [expr {$gx - 0.145}] [expr {$y - 0.25}] [expr {$gx + 0.145}] [expr {$y + 0.23}]
        suklat_dac_via via1 $gx [expr {$y - 0.105}]
    }
    if {$kind eq "p"} {
        suklat_dac_rect nwell -0.8 [expr {$y - 0.1}] [expr {[dict get $plan width] + 0.2}] \
            [expr {$y + [dict get $plan height] - 0.05}]
    }
    set result {}
    foreach side {up down} {
        set stubs {}
        foreach stub [dict get $plan $side] {
            lassign $stub x dy net
            lappend stubs [list $x [expr {$y + $dy}] $net]
        }
        lappend result $stubs
    }
    return $result
}

# Pack the tracks of one side of a channel
# Nets with a trunk run to it, so only local nets share a track.
proc suklat_dac_tracks {stubs} {
    global suklat_dac_trunk
    set spans {}
    foreach stub $stubs {
        lassign $stub x y net
        if {![dict exists $spans $net]} {
            dict set spans $net [list $x $x]
        }
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
    set order {}
    dict for {net span} $spans {
        lassign $span low high
        if {[dict exists $suklat_dac_trunk $net]} {
            set high [dict get $suklat_dac_trunk $net]
        }
        if {$high - $low < 0.4} {
            set high [expr {$low + 0.4}]
        }
        lappend order [list $low $high $net]
    }
    set ends {}
    set assigned {}
    foreach span [lsort -real -index 0 $order] {
        lassign $span low high net
        set track -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + 0.9 < $low} {
                set track $t
                break
            }
        }
        if {$track < 0} {
            set track [llength $ends]
            lappend ends $high
        } else {
            lset ends $track $high
        }
        dict set assigned $net [list $track $low $high]
    }
    return [list [llength $ends] $assigned]
}

# Draw the tracks of one side, with stubs from below (up 1) or from above (up 0)
proc suklat_dac_draw_tracks {stubs assigned ybase up} {
    global suklat_dac_trunk suklat_dac_taps
    dict for {net entry} $assigned {
        lassign $entry track low high
        set ty [expr {$ybase + $track * 0.5}]
        suklat_dac_rect metal3 [expr {$low - 0.145}] [expr {$ty - 0.12}] [expr {$high + 0.145}] [expr {$ty + 0.12}]
        if {[dict exists $suklat_dac_trunk $net]} {
            suklat_dac_via via3 $high $ty
            dict lappend suklat_dac_taps $net $ty
        }
    }
    foreach stub $stubs {
        lassign $stub x y net
        set ty [expr {$ybase + [lindex [dict get $assigned $net] 0] * 0.5}]
        if {$up} {
            suklat_dac_rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$ty + 0.145}]
        } else {
            suklat_dac_rect metal2 [expr {$x - 0.1}] [expr {$ty - 0.145}] [expr {$x + 0.1}] $y
        }
        suklat_dac_via via2 $x $ty
    }
}

# Size a channel, with the tracks of the row below under those of the row above
proc suklat_dac_channel_height {below above} {
    set lower [lindex [suklat_dac_tracks $below] 0]
    set upper [lindex [suklat_dac_tracks $above] 0]
    return [expr {1.5 + ($lower + $upper) * 0.5}]
}

# Draw a channel from its bottom edge up
proc suklat_dac_channel {ybottom below above} {
    lassign [suklat_dac_tracks $below] lower lowermap
    lassign [suklat_dac_tracks $above] upper uppermap
    set ylower [expr {$ybottom + 0.6}]
    set yupper [expr {$ylower + $lower * 0.5 + 0.3}]
    suklat_dac_draw_tracks $below $lowermap $ylower 1
    suklat_dac_draw_tracks $above $uppermap $yupper 0
}

# Look up a unit in the two mixed columns
# The right column mirrors the left one through the array centre, so bits 1 to 3 and the reference
# share its centroid. Bit 0 and the dump bleed take the two slots next to the centre.
proc suklat_dac_array_mixed {column row} {
    set left {0 pgate 1 tail3 3 tail2 5 tail3 6 srcp 7 tail1 8 tail0 10 tail3 12 tail2 14 tail3}
    set right {15 pgate 14 tail3 12 tail2 10 tail3 9 srcn 8 tail1 7 dump 5 tail3 3 tail2 1 tail3}
    set table [expr {$column < 9 ? $left : $right}]
    if {[dict exists $table $row]} {
        return [dict get $table $row]
    }
    return ""
}

# Draw the unit array and return its stubs, down to the channel below and up to the one above
# Bits 4 to 7 fill whole columns placed symmetrically about the centre column, inside a ring of dummies.
proc suklat_dac_draw_array {x0 y0} {
    global suklat_dac_taps suklat_dac_trunk
    set columns {dummy tail7 tail6 tail7 tail5 tail7 tail6 tail7 mixed tail4 mixed tail7 tail6 tail7 tail5 tail7 tail6 tail7 dummy}
    set rows 18
    set down {}
    set up {}
    set xstep 2.0
    set ystep 1.4
    set top [expr {$y0 + ($rows - 1) * $ystep}]
    for {set c 0} {$c < [llength $columns]} {incr c} {
        set kind [lindex $columns $c]
        set cx [expr {$x0 + $c * $xstep}]
        for {set r 0} {$r < $rows} {incr r} {
            set ry [expr {$y0 + $r * $ystep}]
            set net ""
            if {$kind ne "dummy" && $r > 0 && $r < $rows - 1} {
                set net [expr {$kind eq "mixed" ? [suklat_dac_array_mixed $c [expr {$r - 1}]] : $kind}]
            }
            if {$net eq ""} {
                # Tie the dummy's drain, gate and source to vss
                suklat_dac_gencell dummy_${c}_$r n 0.3 1 1 $cx $ry 0
                suklat_dac_rect metal1 [expr {$cx + 0.02}] [expr {$ry + 0.44}] [expr {$cx + 0.28}] [expr {$ry + 0.96}]
                suklat_dac_rect metal1 [expr {$cx + 0.02}] [expr {$ry + 0.76}] [expr {$cx + 1.68}] [expr {$ry + 0.96}]
                suklat_dac_rect metal1 [expr {$cx + 1.38}] [expr {$ry + 0.07}] [expr {$cx + 1.68}] [expr {$ry + 0.96}]
                suklat_dac_rect metal1 [expr {$cx + 0.36}] [expr {$ry + 0.07}] [expr {$cx + 1.68}] [expr {$ry + 0.23}]
                suklat_dac_via via1 [expr {$cx + 1.53}] [expr {$ry + 0.52}]
                continue
            }
            suklat_dac_gencell unit_${c}_$r n 0.3 1 1 $cx $ry 100
            suklat_dac_rect metal1 [expr {$cx}] [expr {$ry + 0.415}] [expr {$cx + 0.3}] [expr {$ry + 0.76}]
            suklat_dac_rect metal1 [expr {$cx + 1.38}] [expr {$ry + 0.415}] [expr {$cx + 1.68}] [expr {$ry + 0.76}]
            suklat_dac_via via1 [expr {$cx + 0.84}] [expr {$ry + 0.15}]
            if {$kind eq "mixed"} {
                # Run the drain on its own Metal3 track to the trunk
                set ty [expr {$ry + ($c < 9 ? 0.15 : 0.8)}]
                set dx [expr {$cx + 0.15}]
                suklat_dac_rect metal2 [expr {$dx - 0.13}] [expr {min($ty - 0.145, $ry + 0.375)}] [expr {$dx + 0.13}] [expr {max($ty + 0.145, $ry + 0.6)}]
                suklat_dac_via via2 $dx $ty
                set tx [dict get $suklat_dac_trunk $net]
                suklat_dac_rect metal3 [expr {$dx - 0.145}] [expr {$ty - 0.12}] [expr {$tx + 0.145}] [expr {$ty + 0.12}]
                suklat_dac_via via3 $tx $ty
                dict lappend suklat_dac_taps $net $ty
            }
        }

        # Add the column lines, the source on every column and the gate and drain on active ones
        lappend down [list [expr {$cx + 1.53}] [expr {$top + 0.6}] vss]
        if {$kind ne "dummy"} {
            lappend down [list [expr {$cx + 0.84}] [expr {$top - $ystep + 0.3}] vbn]
        }
        if {$kind ne "dummy" && $kind ne "mixed"} {
            lappend up [list [expr {$cx + 0.15}] [expr {$y0 + $ystep + 0.4}] $kind]
        }
    }

    # Tie the substrate on both sides
    foreach tx [list [expr {$x0 - 1.2}] [expr {$x0 + [llength $columns] * $xstep + 0.1}]] {
        suklat_dac_tie n $tx $y0 [expr {$top + 1.0}]
        suklat_dac_via via1 [expr {$tx + 0.25}] [expr {$y0 + 0.25}]
        lappend down [list [expr {$tx + 0.25}] [expr {$y0 + 0.3}] vss]
    }
    return [list $down $up]
}

# List the rows above the array, bottom first
proc suklat_dac_rows {} {
    # Pair each bit's sum and dump switches
    set switches {tap}
    foreach bit {7 6 5 4 3 2 1 0} w {1.28 1.28 1.28 1.28 0.64 0.32 0.3 0.3} nf {8 4 2 1 1 1 1 1} {
        lappend switches [list sum$bit $w 0.13 $nf tail$bit sum sg$bit]
        lappend switches [list dump$bit $w 0.13 $nf tail$bit dump dg$bit]
        if {$bit == 4} {
            lappend switches tap
        }
    }
    lappend switches tap

    # Give each output its own row, so that outp and outn never run side by side or cross
    set positive {tap {portp 2.0 0.13 8 sum srcp pp} {cascp 2.5 0.3 8 srcp outp vcn} tap}
    set negative {tap {portn 2.0 0.13 8 sum srcn pn} {cascn 2.5 0.3 8 srcn outn vcn} tap}

    # Chain the cascode bias stack beside the dump cascode and the vcn decap
    set bias {tap}
    set previous vcn
    foreach stage {1 2 3 4 5 6 7} {
        set next [expr {$stage < 7 ? "vcs$stage" : "vss"}]
        lappend bias [list stack$stage 0.35 0.13 1 $previous $next vcn]
        set previous $next
    }
    lappend bias {cascd 2.5 0.3 8 dump vdd vcn} {decap 10 5 1 vss vss vcn} tap

    # Group each bit's inverter and cross-coupled NAND gates
    set nmos_rows {}
    set pmos_rows {}
    foreach group {{7 6 5} {4 3 2} {1 0 side}} {
        set nrow {tap}
        set prow {tap}
        foreach bit $group {
            if {$bit eq "side"} {
                lappend nrow {sinvn 0.3 0.13 1 sideb vss side} {pnna 1 0.13 1 pn pnm sideb} {pnnb 1 0.13 1 pnm vss pp} \
                    {ppna 1 0.13 1 pp ppm side} {ppnb 1 0.13 1 ppm vss pn} tap
                lappend prow {sinvp 0.6 0.13 1 sideb vdd side} {pnpa 1 0.13 1 pn vdd sideb} {pnpb 1 0.13 1 pn vdd pp} \
                    {pppa 1 0.13 1 pp vdd side} {pppb 1 0.13 1 pp vdd pn} tap
                continue
            }
            set w [expr {$bit >= 6 ? 1 : 0.6}]
            lappend nrow [list invn$bit 0.3 0.13 1 db$bit vss d$bit] [list sgna$bit $w 0.13 1 sg$bit sgm$bit db$bit] \
                [list sgnb$bit $w 0.13 1 sgm$bit vss dg$bit] [list dgna$bit $w 0.13 1 dg$bit dgm$bit d$bit] \
                [list dgnb$bit $w 0.13 1 dgm$bit vss sg$bit] tap
            lappend prow [list invp$bit 0.6 0.13 1 db$bit vdd d$bit] [list sgpa$bit $w 0.13 1 sg$bit vdd db$bit] \
                [list sgpb$bit $w 0.13 1 sg$bit vdd dg$bit] [list dgpa$bit $w 0.13 1 dg$bit vdd d$bit] \
                [list dgpb$bit $w 0.13 1 dg$bit vdd sg$bit] tap
        }
        lappend nmos_rows $nrow
        lappend pmos_rows $prow
    }
    lappend prow {bdiode 0.5 2 2 vdd pgate pgate} {bmirror 0.5 2 2 vdd vcn pgate} tap
    lset pmos_rows end $prow

    set rows [list [list n $switches] [list n $positive] [list n $negative] [list n $bias]]
    foreach row $nmos_rows {
        lappend rows [list n $row]
    }
    foreach row $pmos_rows {
        lappend rows [list p $row]
    }
    return $rows
}

proc draw_suklat_dac {} {
    global suklat_dac_trunk suklat_dac_taps
    load suklat_dac_parts
    box 0 0 0 0

    set plans {}
    set width 40.0
    foreach row [suklat_dac_rows] {
        set plan [suklat_dac_plan_row {*}$row]
        lappend plans $plan
        set width [expr {max($width, [dict get $plan width])}]
    }

    # Place the Metal4 trunks right of the rows
    # The outputs take the nearest trunks to keep their tracks short.
    set ports {vdd vss vbn side d7 d6 d5 d4 d3 d2 d1 d0 outp outn}
    set nets {outp outn srcp srcn sum dump vcn tail7 tail6 tail5 tail4 tail3 tail2 tail1 tail0 pgate vbn vss vdd}
    foreach bit {7 6 5 4 3 2 1 0} {
        lappend nets sg$bit dg$bit db$bit d$bit
    }
    lappend nets side sideb pn pp
    set suklat_dac_trunk {}
    set suklat_dac_taps {}
    set x [expr {$width + 1.5}]
    foreach net $nets {
        dict set suklat_dac_trunk $net $x
        set x [expr {$x + 0.7}]
    }

    # Draw the array with its own channel below
    lassign [suklat_dac_draw_array 1.5 0.0] down below
    set height [suklat_dac_channel_height {} $down]
    suklat_dac_channel [expr {-0.3 - $height}] {} $down
    set y [expr {17 * 1.4 + 1.0}]

    # Stack the rows, each above its channel
    foreach plan $plans {
        set height [suklat_dac_channel_height $below [dict get $plan down]]
        set base [expr {$y + $height + 0.3}]
        lassign [suklat_dac_draw_row $plan $base] up above
        suklat_dac_channel $y $below $above
        set below $up
        set y [expr {$base + [dict get $plan height]}]
    }
    suklat_dac_channel $y $below {}

    # Draw the trunks and label the ports in .subckt order
    foreach net $nets {
        set x [dict get $suklat_dac_trunk $net]
        set levels [lsort -real [dict get $suklat_dac_taps $net]]
        set y1 [expr {[lindex $levels 0] - 0.3}]
        set y2 [expr {max([lindex $levels end] + 0.3, $y1 + 0.8)}]
        suklat_dac_rect metal4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
        set index [lsearch -exact $ports $net]
        if {$index >= 0} {
            box [suklat_dac_um $x] [suklat_dac_um $y1] [suklat_dac_um $x] [suklat_dac_um $y1]
            label $net c metal4
            port make [expr {$index + 1}]
        }
    }

    # Flatten the generator cells
    select top cell
    expand
    flatten suklat_dac
    load suklat_dac
}

# Draw the block and write its GDS
draw_suklat_dac
file mkdir build/layout
gds write build/layout/suklat_dac.gds
quit -noprompt
