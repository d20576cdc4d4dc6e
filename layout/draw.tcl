# ----------------------------------------------------------------------------
# draw.tcl   drawing primitives shared by the layout scripts
# ----------------------------------------------------------------------------

# A script sets top_cell to the cell it draws, then sources this file. Sizes
# are in um, snapped to the kit's 5 nm grid.

# via sizes
set via_pad          0.4
set top_pad          1.64
set top_via          0.62

# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# Manhattan path through x y pairs
proc path {layer width args} {
    set half [expr {$width / 2.0}]
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x1 y1 x2 y2
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ----------------------------------------------------------------------------
# Vias and ports
# ----------------------------------------------------------------------------

# Every via gets a 0.4 um pad on both metals, because the kit's deck asks
# for a 0.05 um end cap around each cut (M2.c1, V2.c1) and a pad alone in a
# stack must still meet the minimum metal area (M2.d).
proc via_stack {x y from to} {
    global via_pad top_pad top_via
    set metals {metal1 metal2 metal3 metal4 metal5 metal6}
    set cuts   {via1 via2 via3 via4 via5}
    for {set level $from} {$level < $to} {incr level} {
        set cut [lindex $cuts [expr {$level - 1}]]
        if {$cut eq "via5"} {
            square metal5 $x $y 0.82
            square metal6 $x $y $top_pad
            square via5 $x $y $top_via
        } else {
            square [lindex $metals [expr {$level - 1}]] $x $y $via_pad
            square [lindex $metals $level] $x $y $via_pad
            square $cut $x $y 0.2
        }
    }
}

proc port_label {name layer x y index} {
    box values [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] \
        [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $name c $layer
    select area label
    port make $index
    select clear
}

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------
# Each device is one cell of the kit's generator, placed with its origin on
# x y. Its pins are read from the generator's own labels.
# Magic names a generated cell by a hash of its parameters, and two sets can
# share a name, the second then drawn into the first one's cell (a 3 um,
# 2-finger PMOS and a 4 um, 6-finger one did). A set whose name is taken is
# given again with its width written with one more digit, which changes the
# name and nothing else.

proc device {name type x y orient args} {
    global placed top_cell generated
    set parameters [dict create {*}$args]
    while 1 {
        set full [magic::gencell_defaults $type sg13g2 $parameters]
        set cell ${type}_[magic::get_gencell_hash $full]
        if {![info exists generated($cell)] || $generated($cell) eq $full} break
        set w [dict get $parameters w]
        if {[string first . $w] < 0} {append w .}
        dict set parameters w ${w}0
    }
    set generated($cell) $full
    set cell [magic::gencell_makecell sg13g2::$type {*}$parameters]
    load $top_cell
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [snap $x] [snap $y]
    identify $name
    select clear
    set placed($name) [list $cell [snap $x] [snap $y] $orient]
    return $name
}

proc label_offset {cell label} {
    global label_cache top_cell
    if {![info exists label_cache($cell,$label)]} {
        # The box must be reset in the child, or findlabel leaves it where
        # it was in the top cell.
        load $cell
        box values -1000 -1000 -1000 -1000
        findlabel $label
        set b [box values]
        if {[lindex $b 0] == -1000} {error "no label $label in $cell"}
        set label_cache($cell,$label) [list [lindex $b 0] [lindex $b 1]]
        load $top_cell
    }
    return $label_cache($cell,$label)
}

# a pin of a placed device in the top cell's coordinates
proc pin {name label} {
    global placed
    lassign $placed($name) cell x y orient
    lassign [label_offset $cell $label] u v
    switch $orient {
        0   {set p [list $u $v]}
        90  {set p [list $v [expr {-$u}]]}
        180 {set p [list [expr {-$u}] [expr {-$v}]]}
        270 {set p [list [expr {-$v}] $u]}
        h   {set p [list [expr {-$u}] $v]}
        v   {set p [list $u [expr {-$v}]]}
    }
    return [list [snap [expr {$x + [lindex $p 0]}]] [snap [expr {$y + [lindex $p 1]}]]]
}

proc px {name label} {return [lindex [pin $name $label] 0]}
proc py {name label} {return [lindex [pin $name $label] 1]}
