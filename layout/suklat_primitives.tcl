# Suklat layout primitives

# Open an empty drawing cell in microns
proc suklat_begin {cell} {
    global suklat_drawing
    set suklat_drawing $cell
    cellname create $cell
    load $cell
    units microns
    snap internal
}

# Snap a coordinate to the 5 nm grid
proc suklat_snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Paint one rectangle in microns, its corners in either order
proc suklat_rect {layer x1 y1 x2 y2} {
    box values [suklat_snap [expr {min($x1, $x2)}]] [suklat_snap [expr {min($y1, $y2)}]] \
        [suklat_snap [expr {max($x1, $x2)}]] [suklat_snap [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint a wire 0.3 um wide between two via centres, horizontal or vertical
proc suklat_hwire {layer x1 x2 y} {
    suklat_rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] \
        [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

proc suklat_vwire {layer x y1 y2} {
    suklat_rect $layer [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] \
        [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# Paint a rectangle and its mirror image about x = 0
proc suklat_pair {layer x1 y1 x2 y2} {
    suklat_rect $layer $x1 $y1 $x2 $y2
    suklat_rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# Drop a via with 0.3 um metal pads on both sides
proc suklat_via {via lower upper x y} {
    suklat_rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    suklat_rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    suklat_rect $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Drop a via and its mirror image about x = 0
proc suklat_via_pair {via lower upper x y} {
    suklat_via $via $lower $upper $x $y
    suklat_via $via $lower $upper [expr {-$x}] $y
}

# Place a generated device with its diffusion centred on (x, y)
# The generator's own vias leave Metal1 and Metal2 under their minimum areas, so they are off by
# default and the caller draws the straps; options given here override the defaults.
proc suklat_device {name type x y args} {
    global suklat_drawing
    set options [dict merge {guard 0 doports 0 viasrc 0 viadrn 0 viagate 0} $args]
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$options
    set def [instance list celldef $name]
    select cell $name
    delete

    # centre the diffusion on the given point
    load $def
    box values -100 -100 100 100
    select area ndiff,pdiff,ndiffc,pdiffc,nfet,pfet
    lassign [select bbox] x1 y1 x2 y2
    select clear
    load $suklat_drawing
    set use [getcell $def child [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] parent $x $y]
    select cell $use
    identify $name
    select clear
}

# Place a generated passive with its lower left corner at (x, y)
proc suklat_passive {name type x y args} {
    box values [suklat_snap $x] [suklat_snap $y] [suklat_snap $x] [suklat_snap $y]
    magic::gencell sg13g2::$type $name {*}$args doports 0
}

# Flatten the drawing into the block, label its ports in subcircuit order and write its GDS
# ports holds name, layer, x and y for each port.
proc suklat_finish {cell ports {properties {}}} {
    global suklat_drawing
    set drawing $suklat_drawing
    load $drawing
    select top cell
    expand
    flatten $cell
    load $cell
    cellname delete $drawing
    foreach {key value} $properties {
        property $key $value
    }
    set index 1
    foreach {name layer x y} $ports {
        box values [suklat_snap $x] [suklat_snap $y] [suklat_snap $x] [suklat_snap $y]
        label $name c $layer
        port make $index
        incr index
    }
    file mkdir build/layout
    gds write build/layout/$cell.gds
}
