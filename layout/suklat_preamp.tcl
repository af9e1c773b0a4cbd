# Suklat preamplifier layout
source layout/suklat_primitives.tcl

proc suklat_preamp_rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc suklat_preamp_via {layer x y {half 0.1}} {
    suklat_preamp_rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# record a pin for the row router
proc suklat_preamp_pin {net x y side {stack m2}} {
    global suklat_preamp_pins
    lappend suklat_preamp_pins [list $net $x $y $side $stack]
}

# place one transistor and record its pins
# The generator's own vias leave Metal1 and Metal2 under their minimum areas,
# so its via options are off and the gate straps and vias are drawn here.
proc suklat_preamp_mos {name type x y w l nf contacts gates body {connect 1}} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 1 \
        conn_gates $connect topc 1 botc 1 viasrc 0 viadrn 0 viagate 0 \
        full_metal 1 doports 0
    set pitch [expr {$l + 0.38}]

    # tap the source and drain contacts at their top ends
    set i 0
    foreach net $contacts {
        set cx [expr {$x + 0.51 + $i * $pitch}]
        set cy [expr {$y + $w + 0.37}]
        suklat_preamp_via via1 $cx $cy
        suklat_preamp_pin $net $cx $cy up
        incr i
    }

    # group neighbouring fingers that share a gate net
    if {$connect} {
        set gates [lrepeat $nf [lindex $gates 0]]
    }
    set runs {}
    for {set j 0} {$j < $nf} {incr j} {
        set net [lindex $gates $j]
        if {$j > 0 && $net eq [lindex $gates [expr {$j - 1}]]} {
            lset runs end 2 $j
        } else {
            lappend runs [list $net $j $j]
        }
    }

    # strap each group on Metal1 at both ends, tap it at the bottom
    set gy [expr {$y + 0.37}]
    foreach run $runs {
        lassign $run net first last
        set reach [expr {$first == $last ? 0.22 : 0.2}]
        set x1 [expr {$x + 0.51 + ($first + 0.5) * $pitch}]
        set x2 [expr {$x + 0.51 + ($last + 0.5) * $pitch}]
        foreach sy [list $gy [expr {$y + $w + 0.81}]] {
            suklat_preamp_rect m1 [expr {$x1 - $reach}] [expr {$sy - 0.105}] \
                [expr {$x2 + $reach}] [expr {$sy + 0.105}]
        }
        set gx [expr {$x + 0.51 + (($first + $last) / 2 + 0.5) * $pitch}]
        suklat_preamp_via via1 $gx $gy
        suklat_preamp_pin $net $gx $gy down
    }

    # tie the guard ring at its top right corner
    set rx [expr {$x + 1.02 + $nf * $pitch}]
    set ry [expr {$y + $w + 1.18}]
    suklat_preamp_rect m1 [expr {$rx - 0.13}] [expr {$ry - 0.15}] \
        [expr {$rx + 0.13}] [expr {$ry + 0.15}]
    suklat_preamp_via via1 $rx $ry
    suklat_preamp_pin $body $rx $ry up
    return [list $rx $ry]
}

# place one straight rppd bar, bottom end first
proc suklat_preamp_res {name x y l bottom top} {
    global suklat_preamp_blocks
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::rppd $name w 1 l $l bar 0 guard 1 doports 0

    # keep an EXTBlock rectangle over the bar
    # Magic writes rppd without EXTBlock (111/0), and the kit's LVS finds no
    # resistor without it, so the rectangle goes out as a mask hint.
    foreach value [list [expr {$x + 0.38}] [expr {$y + 0.38}] \
            [expr {$x + 1.74}] [expr {$y + $l + 1.60}]] {
        lappend suklat_preamp_blocks [format %.3f $value]
    }
    set cx [expr {$x + 1.06}]
    suklat_preamp_via via1 $cx [expr {$y + 0.75}]
    suklat_preamp_pin $bottom $cx [expr {$y + 0.75}] down
    suklat_preamp_via via1 $cx [expr {$y + $l + 1.23}]
    suklat_preamp_pin $top $cx [expr {$y + $l + 1.23}] up

    # tie the guard ring to vss
    set rx [expr {$x + 2.12}]
    set ry [expr {$y + $l + 1.98}]
    suklat_preamp_rect m1 [expr {$rx - 0.13}] [expr {$ry - 0.15}] \
        [expr {$rx + 0.13}] [expr {$ry + 0.15}]
    suklat_preamp_via via1 $rx $ry
    suklat_preamp_pin vss $rx $ry up
    return [list $rx $ry]
}

# place one MIM capacitor with both plates brought down on Metal5 tabs
# The top plate reaches Metal5 through a TopMetal1 tab beside the plate,
# because the bottom plate covers the Metal5 under the capacitor.
proc suklat_preamp_cap {name x y top bottom mirror} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    set side 4
    magic::gencell sg13g2::cap_cmim $name w $side l $side doports 0
    if {$mirror} {
        set tx [expr {$x + 1.7}]
        set bx [expr {$x + $side + 0.2}]
    } else {
        set tx [expr {$x + $side - 0.5}]
        set bx [expr {$x + 1.0}]
    }
    suklat_preamp_rect m6 [expr {$tx - 0.82}] [expr {$y - 1.8}] \
        [expr {$tx + 0.82}] [expr {$y + 1.6}]
    suklat_preamp_rect m5 [expr {$tx - 0.31}] [expr {$y - 1.71}] \
        [expr {$tx + 0.31}] [expr {$y - 0.59}]
    suklat_preamp_via via5 $tx [expr {$y - 0.9}] 0.31
    suklat_preamp_via via4 $tx [expr {$y - 1.5}]
    suklat_preamp_pin $top $tx [expr {$y - 1.5}] down m4
    suklat_preamp_rect m5 [expr {$bx - 0.5}] [expr {$y - 1.3}] [expr {$bx + 0.5}] [expr {$y + 0.1}]
    suklat_preamp_via via4 $bx [expr {$y - 0.9}]
    suklat_preamp_pin $bottom $bx [expr {$y - 0.9}] down m4
    return [list [expr {$x + 9.2}] [expr {$y + 9.2}]]
}

# route the recorded pins of one row onto its tracks
# Metal2 only runs vertically, Metal3 only horizontally and Metal4 only in
# the trunks, so wires of different nets never meet on one layer. A net
# listed twice gets a second, pinless track as a shield.
proc suklat_preamp_route {bottom top order} {
    global suklat_preamp_pins suklat_preamp_buses
    set pairs {{outp outn} {inp inn} {mid_p mid_n}}
    set row_left 1e9
    foreach pin $suklat_preamp_pins {
        set row_left [expr {min($row_left, [lindex $pin 1])}]
    }
    foreach side {up down} {
        set tracks [dict get $order $side]
        foreach pin $suklat_preamp_pins {
            lassign $pin net x y pside
            if {$pside eq $side && [lsearch $tracks $net] < 0} {
                error "suklat_preamp: no $side track for $net"
            }
        }
        set buses {}
        set k 0
        foreach net $tracks {
            incr k
            if {$side eq "up"} {
                set ty [expr {$top + 0.6 * $k}]
            } else {
                set ty [expr {$bottom - 0.6 * $k}]
            }
            set left 1e9
            set right -1e9
            if {[lsearch $tracks $net] == $k - 1} {
                foreach pin $suklat_preamp_pins {
                    lassign $pin pnet x y pside stack
                    if {$pnet ne $net || $pside ne $side} continue

                    # end 0.145 past the pin via, so that a narrow device's
                    # gate and drain stubs keep the 0.21 um Metal2 space
                    if {$y < $ty} {
                        set y1 [expr {$y - 0.145}]
                        set y2 [expr {$ty + 0.15}]
                    } else {
                        set y1 [expr {$ty - 0.15}]
                        set y2 [expr {$y + 0.145}]
                    }
                    if {$stack eq "m2"} {
                        suklat_preamp_rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
                        suklat_preamp_via via2 $x $ty
                    } else {
                        suklat_preamp_rect m4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
                        suklat_preamp_via via3 $x $ty
                    }
                    set left [expr {min($left, $x)}]
                    set right [expr {max($right, $x)}]
                }
            }
            # run supply tracks the whole row, as shields
            if {$left > $right} {
                set left $row_left
                set right $row_left
            }
            if {$net in {vss vdd}} {
                set left $row_left
            }
            dict set buses $net,$k [list $net $left $right $ty]
        }

        # start both nets of a differential pair at the same x
        foreach pair $pairs {
            lassign $pair first second
            set keys [concat [dict keys $buses $first,*] [dict keys $buses $second,*]]
            if {[llength $keys] < 2} continue
            set left 1e9
            foreach key $keys {
                set left [expr {min($left, [lindex [dict get $buses $key] 1])}]
            }
            foreach key $keys {
                dict set buses $key [lreplace [dict get $buses $key] 1 1 $left]
            }
        }
        foreach key [dict keys $buses] {
            lappend suklat_preamp_buses [dict get $buses $key]
        }
    }
    set suklat_preamp_pins {}
}

proc draw_suklat_preamp {} {
    global suklat_preamp_pins suklat_preamp_buses suklat_preamp_blocks
    set suklat_preamp_pins {}
    set suklat_preamp_buses {}
    set suklat_preamp_blocks {}

    drc off
    load suklat_preamp_devices -quiet

    # build the input pair's contacts and gates in ABBA units
    # The end fingers are dummies with gate, source and drain on tail, so
    # that they share the pair's diffusion and LVS drops them.
    set contacts {tail tail}
    set gates {tail}
    foreach unit {a b b a a b b a a b b a a b b a} {
        if {$unit eq "a"} {
            lappend contacts outn tail
            lappend gates inp inp
        } else {
            lappend contacts outp tail
            lappend gates inn inn
        }
    }
    lappend contacts tail
    lappend gates tail

    # alternate source and drain along the other fingered devices
    foreach {count first second} {2 outn outp 4 inn inp 6 outn outp 10 vss ts \
            12 vdd mid_p 12 vdd mid_n 16 ts tail 36 inn inp} {
        set list {}
        for {set i 0} {$i <= $count} {incr i} {
            lappend list [expr {$i % 2 ? $second : $first}]
        }
        set alternate($second$count) $list
    }

    # list the rows bottom up: tracks up and down, then devices
    set rows [list \
        [list \
            {up {vss ts tail slowb vdd} down {slowb vtail ts slow}} \
            [list mos fast 0 nmos 2 0.13 10 $alternate(ts10) slowb vss] \
            [list mos tail 1.0 nmos 2 0.4 16 $alternate(tail16) vtail vss] \
            [list res degen 1.0 6.9 ts vss] \
            [list mos slow_inv_n 1.0 nmos 0.5 0.13 1 {slowb vss} slow vss] \
            [list mos slow_inv_p 2.0 pmos 1 0.13 1 {slowb vdd} slow vdd]] \
        [list \
            {up {vss outn tail outp vss} down {vss inp tail inn vss}} \
            [list mos in 0 nmos 2 0.3 34 $contacts $gates vss 0]] \
        [list \
            {up {eq_b vss outn vdd outp vss} down {eq eq_b}} \
            [list mos eq_n 0 nmos 2 0.13 2 $alternate(outp2) eq vss] \
            [list mos eq_inv_n 1.0 nmos 1 0.13 1 {eq_b vss} eq vss] \
            [list mos eq_inv_p 2.0 pmos 2 0.13 1 {eq_b vdd} eq vdd] \
            [list mos eq_p 0.6 pmos 2 0.13 6 $alternate(outp6) eq_b vdd]] \
        [list \
            {up {short_b vss inp vdd inn vss} down {short short_b}} \
            [list mos short_inv_n 0 nmos 1 0.13 1 {short_b vss} short vss] \
            [list mos short_n 1.0 nmos 2 0.13 4 $alternate(inp4) short vss] \
            [list mos short_inv_p 2.0 pmos 2 0.13 1 {short_b vdd} short vdd] \
            [list mos short_p 0.6 pmos 2 0.13 36 $alternate(inp36) short_b vdd]] \
        [list \
            {up {mid_p vdd mid_n} down {slow}} \
            [list mos bypass_p 0 pmos 2 0.13 12 $alternate(mid_p12) slow vdd] \
            [list mos bypass_n 0.6 pmos 2 0.13 12 $alternate(mid_n12) slow vdd]] \
        [list \
            {up {vss series_p series_n load_p load_n} down {mid_n outn vdd outp mid_p}} \
            [list res series_p_1 0 10.55 mid_p series_p] \
            [list res load_p_1 1.0 3.25 outp load_p] \
            [list res series_n_1 1.0 10.55 mid_n series_n] \
            [list res load_n_1 1.0 3.25 outn load_n] \
            [list res load_n_2 1.0 3.25 mid_n load_n] \
            [list res series_n_2 1.0 10.55 vdd series_n] \
            [list res load_p_2 1.0 3.25 mid_p load_p] \
            [list res series_p_2 1.0 10.55 vdd series_p]] \
        [list \
            {up {} down {vss outn vss outp vss}} \
            [list cap cap_p 0 outp vss 0] \
            [list cap cap_n 3.0 outn vss 1]] \
    ]

    # place and route the rows bottom up
    set base 0.0
    set width 0.0
    foreach row $rows {
        set order [lindex $row 0]
        set y [expr {$base + 0.6 * [llength [dict get $order down]] + 0.23}]
        set x 0.0
        set top $y
        foreach device [lrange $row 1 end] {
            set args [lassign $device kind name gap]
            set x [expr {$x + $gap}]
            switch $kind {
                mos {
                    lassign $args type w l nf contacts gates body
                    set connect [expr {[llength $args] > 7 ? [lindex $args 7] : 1}]
                    set corner [suklat_preamp_mos $name $type $x $y $w $l $nf \
                        $contacts $gates $body $connect]
                }
                res {
                    lassign $args l bottom top_net
                    set corner [suklat_preamp_res $name $x $y $l $bottom $top_net]
                }
                cap {
                    lassign $args top_net bottom mirror
                    set corner [suklat_preamp_cap $name $x $y $top_net $bottom $mirror]
                }
            }
            lassign $corner x ry
            set top [expr {max($top, $ry + 0.08)}]
        }
        set width [expr {max($width, $x)}]
        suklat_preamp_route [expr {$y - 0.08}] $top $order
        set base [expr {$top + 0.6 * [llength [dict get $order up]] + 0.75}]
    }

    # lay the trunks out with each input and output between matching neighbours
    set trunks {vtail slow slowb ts short short_b eq eq_b tail \
        vdd inp vss inn vdd mid_p vss outp vss outn vss mid_n}
    set channel [expr {$width + 1.5}]
    set index 0
    foreach net $trunks {
        dict lappend columns $net [expr {$channel + 0.6 * $index}]
        incr index
    }

    # draw the tracks out to their trunks
    foreach bus $suklat_preamp_buses {
        lassign $bus net left right ty
        if {[dict exists $columns $net]} {
            foreach tx [dict get $columns $net] {
                suklat_preamp_via via3 $tx $ty
                set right [expr {max($right, $tx)}]
                dict lappend levels $net $ty
            }
        }
        suklat_preamp_rect m3 [expr {$left - 0.15}] [expr {$ty - 0.15}] \
            [expr {$right + 0.15}] [expr {$ty + 0.15}]
    }

    # draw the trunks, both nets of a pair over the same span
    foreach net [dict keys $columns] {
        set span($net) [list [tcl::mathfunc::min {*}[dict get $levels $net]] \
            [tcl::mathfunc::max {*}[dict get $levels $net]]]
    }
    foreach {first second} {outp outn inp inn mid_p mid_n} {
        set low [expr {min([lindex $span($first) 0], [lindex $span($second) 0])}]
        set high [expr {max([lindex $span($first) 1], [lindex $span($second) 1])}]
        set span($first) [list $low $high]
        set span($second) [list $low $high]
    }
    foreach net [dict keys $columns] {
        lassign $span($net) low high
        foreach tx [dict get $columns $net] {
            suklat_preamp_rect m4 [expr {$tx - 0.15}] [expr {$low - 0.3}] \
                [expr {$tx + 0.15}] [expr {$high + 0.3}]
        }
    }

    # flatten the generated devices into one cell
    select top cell
    expand
    flatten suklat_preamp
    load suklat_preamp
    property MASKHINTS_EXTBLOCK $suklat_preamp_blocks

    # label the ports on their first trunks
    set number 1
    foreach port {vdd vss inp inn short eq outp outn vtail slow} {
        set tx [lindex [dict get $columns $port] 0]
        set ty [expr {[tcl::mathfunc::min {*}[dict get $levels $port]] - 0.15}]
        box [format %.3fum $tx] [format %.3fum $ty] [format %.3fum $tx] [format %.3fum $ty]
        label $port c metal4
        port make $number
        incr number
    }
}


# Draw the block and write its GDS
draw_suklat_preamp
file mkdir build/layout
gds write build/layout/suklat_preamp.gds
quit -noprompt
