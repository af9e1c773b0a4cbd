# Suklat drawn core

# Preamplifier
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

# StrongARM latch
# Place a generated device with its diffusion centred on (x, y)
proc suklat_latch_device {name type x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args guard 0 doports 0 \
        viasrc 0 viadrn 0 viagate 0
    set def [instance list celldef $name]
    select cell $name
    delete

    load $def
    box values -100 -100 100 100
    select area ndiff,pdiff,ndiffc,pdiffc,nfet,pfet
    lassign [select bbox] x1 y1 x2 y2
    select clear
    load suklat_latch_draw

    set child_x [expr {($x1 + $x2) / 2.0}]
    set child_y [expr {($y1 + $y2) / 2.0}]
    set use [getcell $def child $child_x $child_y parent $x $y]
    select cell $use
    identify $name
    select clear
}

# Paint one rectangle in microns
proc suklat_latch_rect {layer x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3f $value}]
    paint $layer
}

# Paint a rectangle and its mirror image about the vertical axis
proc suklat_latch_pair {layer x1 y1 x2 y2} {
    suklat_latch_rect $layer $x1 $y1 $x2 $y2
    suklat_latch_rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# Drop a via with metal pads on both sides
proc suklat_latch_via {via lower upper x y} {
    suklat_latch_rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] \
        [expr {$x + 0.15}] [expr {$y + 0.15}]
    suklat_latch_rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] \
        [expr {$x + 0.15}] [expr {$y + 0.15}]
    suklat_latch_rect $via [expr {$x - 0.1}] [expr {$y - 0.1}] \
        [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc suklat_latch_via_pair {via lower upper x y} {
    suklat_latch_via $via $lower $upper $x $y
    suklat_latch_via $via $lower $upper [expr {-$x}] $y
}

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
        suklat_latch_pair m2 $xa [expr {$y - 0.2}] $xb [expr {$y + 0.2}]
    } else {
        suklat_latch_rect m2 $xa [expr {$y - 0.2}] $xb [expr {$y + 0.2}]
    }
    foreach x $xs {
        if {$mirror} {
            suklat_latch_via_pair via1 m1 m2 $x $y
        } else {
            suklat_latch_via via1 m1 m2 $x $y
        }
    }
}

proc draw_suklat_latch {} {
    cellname create suklat_latch_draw
    load suklat_latch_draw
    units microns
    snap internal

    # Row heights: tap, tail, input pair, cross nMOS, pMOS, n-tap
    set y_tail 2.0
    set y_pair 4.6
    set y_cross 7.4
    set y_pmos 12.0
    set y_ntap [expr {$y_pmos + 1.8}]

    # Place the tail switch on the axis
    suklat_latch_device xtail sg13_lv_nmos 0 $y_tail \
        w 2 l 0.13 nf 16 conn_gates 1 topc 0 botc 1

    # Place the input pair with end dummies
    suklat_latch_device xin_p sg13_lv_nmos -4.73 $y_pair \
        w 2 l 0.35 nf 12 conn_gates 1 topc 1 botc 0
    suklat_latch_device xin_n sg13_lv_nmos 4.73 $y_pair \
        w 2 l 0.35 nf 12 conn_gates 1 topc 1 botc 0
    suklat_latch_device xdummy_p sg13_lv_nmos -10.075 $y_pair \
        w 2 l 0.35 nf 1 topc 1 botc 0
    suklat_latch_device xdummy_n sg13_lv_nmos 10.075 $y_pair \
        w 2 l 0.35 nf 1 topc 1 botc 0

    # Place the cross-coupled nMOS
    suklat_latch_device xcross_np sg13_lv_nmos -1.61 $y_cross \
        w 2 l 0.25 nf 4 conn_gates 1 topc 1 botc 0
    suklat_latch_device xcross_nn sg13_lv_nmos 1.61 $y_cross \
        w 2 l 0.25 nf 4 conn_gates 1 topc 1 botc 0

    # Place the cross-coupled and precharge pMOS
    suklat_latch_device xcross_pp sg13_lv_pmos -1.115 $y_pmos \
        w 2 l 0.13 nf 3 conn_gates 1 topc 0 botc 1
    suklat_latch_device xcross_pn sg13_lv_pmos 1.115 $y_pmos \
        w 2 l 0.13 nf 3 conn_gates 1 topc 0 botc 1
    suklat_latch_device xpre_left sg13_lv_pmos -2.99 $y_pmos \
        w 2 l 0.13 nf 2 conn_gates 1 topc 0 botc 1
    suklat_latch_device xpre_right sg13_lv_pmos 2.99 $y_pmos \
        w 2 l 0.13 nf 2 conn_gates 1 topc 0 botc 1

    # Tie the substrate along the bottom and both sides
    suklat_latch_rect psd -11.30 -0.18 11.30 0.18
    suklat_latch_rect psc -11.20 -0.08 11.20 0.08
    suklat_latch_rect m1 -11.27 -0.15 11.27 0.15
    suklat_latch_pair psd -11.30 -0.18 -10.94 8.0
    suklat_latch_pair psc -11.20 -0.08 -11.04 7.9
    suklat_latch_pair m1 -11.27 -0.15 -10.97 7.95

    # Tie the well along the top
    suklat_latch_rect nwell -4.30 [expr {$y_pmos - 1.35}] 4.30 [expr {$y_ntap + 0.5}]
    suklat_latch_rect nsd -4.0 [expr {$y_ntap - 0.18}] 4.0 [expr {$y_ntap + 0.18}]
    suklat_latch_rect nsc -3.9 [expr {$y_ntap - 0.08}] 3.9 [expr {$y_ntap + 0.08}]
    suklat_latch_rect m1 -3.95 [expr {$y_ntap - 0.15}] 3.95 [expr {$y_ntap + 0.15}]

    # Bus the tail switch: drains up, sources down to the tap
    suklat_latch_bus [suklat_latch_strips -4.08 0.51 0 16] [expr {$y_tail + 0.53}]
    suklat_latch_bus [suklat_latch_strips -4.08 0.51 1 15] [expr {$y_tail - 0.53}]
    foreach x {-3.57 -0.51} {
        suklat_latch_pair m2 [expr {$x - 0.15}] -0.15 [expr {$x + 0.15}] $y_tail
        suklat_latch_via_pair via1 m1 m2 $x 0
    }

    # Bus the input pair: drains to pair_p and pair_n, sources to the tail
    suklat_latch_bus [suklat_latch_strips -9.11 0.73 0 12] [expr {$y_pair + 0.53}] 1
    suklat_latch_bus [suklat_latch_strips -9.11 0.73 1 11] [expr {$y_pair - 0.53}] 1
    suklat_latch_rect m2 -1.0 [expr {$y_pair - 0.73}] 1.0 [expr {$y_pair - 0.33}]
    suklat_latch_rect m2 -4.23 [expr {$y_tail + 0.33}] 4.23 [expr {$y_pair - 0.33}]

    # Short the dummies to the side taps
    suklat_latch_pair m1 -10.57 [expr {$y_pair + 0.83}] -9.58 [expr {$y_pair + 1.30}]
    suklat_latch_pair m1 -11.27 [expr {$y_pair - 0.2}] -10.44 [expr {$y_pair + 0.2}]

    # Bus the cross-coupled nMOS: sources to the pair drains, drains up
    suklat_latch_bus [suklat_latch_strips -2.87 0.63 0 4] [expr {$y_cross + 0.53}] 1
    suklat_latch_bus [suklat_latch_strips -2.87 0.63 1 3] [expr {$y_cross - 0.53}] 1
    suklat_latch_pair m2 -2.37 [expr {$y_pair + 0.33}] -0.85 [expr {$y_cross - 0.33}]

    # Bus the pMOS: drains to lp and ln, sources to vdd
    suklat_latch_bus {-2.48 -1.88 -0.86} [expr {$y_pmos - 0.53}] 1
    suklat_latch_bus {-2.99 -1.37 -0.35 0.35 1.37 2.99} [expr {$y_pmos + 0.53}]
    foreach x {-2.99 0} {
        suklat_latch_pair m2 [expr {$x - 0.15}] [expr {$y_pmos + 0.33}] \
            [expr {$x + 0.15}] $y_ntap
        suklat_latch_via_pair via1 m1 m2 $x $y_ntap
    }

    # Link each output from the nMOS drains to the pMOS drains
    suklat_latch_pair m2 -2.50 [expr {$y_cross + 0.33}] -2.10 [expr {$y_pmos - 0.33}]

    # Bring the pair drains up to the precharge devices
    set y_pad [expr {$y_pmos - 0.53}]
    set y_bus [expr {$y_pair + 0.53}]
    suklat_latch_pair m2 -3.70 [expr {$y_pad - 0.2}] -3.30 [expr {$y_pad + 0.2}]
    suklat_latch_via_pair via1 m1 m2 -3.50 $y_pad
    suklat_latch_via_pair via2 m2 m3 -3.50 $y_pad
    suklat_latch_via_pair via2 m2 m3 -3.50 $y_bus
    suklat_latch_pair m3 -3.65 $y_bus -3.35 $y_pad

    # Cross the outputs to the opposite gates
    set y_gate_n [expr {$y_cross + 1.14}]
    set y_gate_p [expr {$y_pmos - 1.14}]
    set y_mid [expr {($y_gate_n + $y_gate_p) / 2.0}]
    set y_low [expr {$y_mid - 0.275}]
    set y_high [expr {$y_mid + 0.275}]
    suklat_latch_pair m1 -1.20 $y_gate_n -0.90 $y_gate_p
    suklat_latch_rect m2 -1.20 [expr {$y_low - 0.15}] 2.50 [expr {$y_low + 0.15}]
    suklat_latch_via via1 m1 m2 -1.05 $y_low
    suklat_latch_rect m2 -2.50 [expr {$y_high - 0.15}] 1.20 [expr {$y_high + 0.15}]
    suklat_latch_via via1 m1 m2 1.05 $y_high

    # Shield both crossings with vdd
    # Without the shields the upper crossing faces the pMOS sources and gives lp about 0.03 fF
    # more than ln, enough to move the threshold by 0.4 mV.
    foreach y [list [expr {$y_mid - 0.825}] [expr {$y_mid + 0.825}]] {
        suklat_latch_rect m2 -1.20 [expr {$y - 0.15}] 1.20 [expr {$y + 0.15}]
        suklat_latch_via via2 m2 m3 0 $y
    }
    suklat_latch_via via2 m2 m3 0 [expr {$y_pmos + 0.53}]
    suklat_latch_rect m3 -0.15 [expr {$y_mid - 0.825}] 0.15 [expr {$y_pmos + 0.53}]

    # Run the clock from the tail gates to the precharge gates
    set y_clk_tail [expr {$y_tail - 1.22}]
    set y_clk_pre [expr {$y_pmos - 1.22}]
    suklat_latch_pair m1 -4.75 [expr {$y_clk_tail - 0.08}] -4.08 [expr {$y_clk_tail + 0.08}]
    suklat_latch_via_pair via1 m1 m2 -4.75 $y_clk_tail
    suklat_latch_pair m1 -4.05 [expr {$y_clk_pre - 0.08}] -3.50 [expr {$y_clk_pre + 0.08}]
    suklat_latch_via_pair via1 m1 m2 -4.05 $y_clk_pre
    suklat_latch_pair m2 -11.65 [expr {$y_clk_tail - 0.15}] -4.75 [expr {$y_clk_tail + 0.15}]
    suklat_latch_pair m2 -11.65 [expr {$y_clk_pre - 0.15}] -4.05 [expr {$y_clk_pre + 0.15}]
    suklat_latch_via_pair via2 m2 m3 -11.50 $y_clk_tail
    suklat_latch_via_pair via2 m2 m3 -11.50 $y_clk_pre
    suklat_latch_pair m3 -11.65 $y_clk_tail -11.35 $y_clk_pre

    # Flatten into the block cell
    select top cell
    expand
    flatten suklat_latch
    load suklat_latch
    cellname delete suklat_latch_draw

    # Label the ports in subcircuit order
    set ports [list \
        vdd metal2 -2.2 [expr {$y_pmos + 0.53}] \
        vss metal1 -10.7 $y_pair \
        clk metal2 -8.0 $y_clk_tail \
        outp metal1 -4.73 [expr {$y_pair + 1.22}] \
        outn metal1 4.73 [expr {$y_pair + 1.22}] \
        lp metal2 -2.30 $y_mid \
        ln metal2 2.30 $y_mid]
    set index 1
    foreach {name layer x y} $ports {
        box values $x $y $x $y
        label $name c $layer
        port make $index
        incr index
    }
}

# Trim DAC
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

# Draw each block and write its GDS
file mkdir build/layout
foreach cell {suklat_preamp suklat_latch suklat_dac} {
    draw_$cell
    gds write build/layout/$cell.gds
}
quit -noprompt
