# ----------------------------------------------------------------------------
# fine_line.tcl   fine line with tap arbiters, drawn in Magic
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Tap cell
# ----------------------------------------------------------------------------

# fine_line_tap is a row of eleven gate columns, each a pmos over an nmos on
# one poly gate. A channel of four Metal2 tracks runs between the two rows,
# and each gate is contacted in the gap beside its column. Sizes are in um
# from the cell's lower left corner, and the ports below are its interface.

set tap_width        19.2
set tap_height       7.5
set tap_rail         0.6
set tap_port_width   0.2
set tap_port_layer   metal2

#   port       x        edge
set tap_ports {
    tap        0.8      bottom
    stop       10.4     top
    strobe_n   13.6     top
    strobe     15.2     top
    t          17.345   top
}

# column grid
set tap_pitch        1.6
set tap_sd           0.255
set tap_length       0.13
set tap_n_top        1.9
set tap_p_bottom     4.55
set tap_well_bottom  4.2

# channel tracks, top down
set tap_row(0)       4.05
set tap_row(1)       3.5
set tap_row(2)       2.95
set tap_row(3)       2.4

proc tap_coordinate {value} {
    return [format %.3f $value]
}

proc tap_box {layer x1 y1 x2 y2} {
    box values [tap_coordinate $x1] [tap_coordinate $y1] \
        [tap_coordinate $x2] [tap_coordinate $y2]
    paint $layer
}

proc tap_column_x {column} {
    global tap_pitch
    return [expr {$column * $tap_pitch}]
}

# a device of the kit's generator, its gate centred on x y
proc tap_device {name type w x y} {
    global tap_length
    set cell [magic::gencell_makecell sg13g2::$type w $w l $tap_length \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0]
    load fine_line_tap
    box values 0 0 0 0
    getcell $cell child 0 0 parent [tap_coordinate $x] [tap_coordinate $y]
    identify $name
}

# pmos over nmos on one poly gate
proc tap_column {column pmos p_width nmos n_width} {
    global tap_n_top tap_p_bottom tap_length
    set x [tap_column_x $column]
    tap_device $pmos sg13_lv_pmos $p_width $x [expr {$tap_p_bottom + $p_width / 2.0}]
    tap_device $nmos sg13_lv_nmos $n_width $x [expr {$tap_n_top - $n_width / 2.0}]
    set half [expr {$tap_length / 2.0}]
    tap_box poly [expr {$x - $half}] [expr {$tap_n_top + 0.1}] \
        [expr {$x + $half}] [expr {$tap_p_bottom - 0.1}]
}

# gate contact in the gap beside a column, on a channel row
proc tap_gate {column side row {via 0}} {
    global tap_pitch tap_row tap_length
    set x [tap_column_x $column]
    set y $tap_row($row)
    set gap [expr {$x + $side * $tap_pitch / 2.0}]
    set half [expr {$tap_length / 2.0}]
    tap_box poly [expr {min($x, $gap)}] [expr {$y - $half}] \
        [expr {max($x, $gap)}] [expr {$y + $half}]
    tap_box poly [expr {$gap - 0.15}] [expr {$y - 0.15}] [expr {$gap + 0.15}] [expr {$y + 0.15}]
    tap_box metal1 [expr {$gap - 0.13}] [expr {$y - 0.185}] [expr {$gap + 0.13}] [expr {$y + 0.185}]
    tap_box pc [expr {$gap - 0.08}] [expr {$y - 0.08}] [expr {$gap + 0.08}] [expr {$y + 0.08}]
    if {$via} {tap_via $gap $y}
    return $gap
}

proc tap_source_x {column side} {
    global tap_sd
    return [expr {[tap_column_x $column] + $side * $tap_sd}]
}

proc tap_via {x y} {
    tap_box metal1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.145}]
    tap_box via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc tap_stub {x y1 y2} {
    tap_box metal1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}

# contact of a pmos or an nmos down or up to a channel row
proc tap_p_to_row {column side row} {
    global tap_p_bottom tap_row
    set x [tap_source_x $column $side]
    tap_stub $x [expr {$tap_p_bottom + 0.2}] [expr {$tap_row($row) - 0.145}]
    tap_via $x $tap_row($row)
    return $x
}

proc tap_n_to_row {column side row} {
    global tap_n_top tap_row
    set x [tap_source_x $column $side]
    tap_stub $x [expr {$tap_n_top - 0.2}] [expr {$tap_row($row) + 0.145}]
    tap_via $x $tap_row($row)
    return $x
}

# drains of both devices joined, optionally to a channel row
proc tap_drains {column side {row ""}} {
    global tap_n_top tap_p_bottom tap_row
    set x [tap_source_x $column $side]
    tap_stub $x [expr {$tap_n_top - 0.2}] [expr {$tap_p_bottom + 0.2}]
    if {$row ne ""} {tap_via $x $tap_row($row)}
    return $x
}

# sources to the rails
proc tap_p_to_vdd {column side} {
    global tap_p_bottom tap_height tap_rail
    set x [tap_source_x $column $side]
    tap_stub $x [expr {$tap_p_bottom + 0.07}] [expr {$tap_height - $tap_rail / 2.0}]
}

proc tap_n_to_vss {column side} {
    global tap_n_top tap_rail
    set x [tap_source_x $column $side]
    tap_stub $x [expr {$tap_n_top - 0.07}] [expr {$tap_rail / 2.0}]
}

# neighbouring contacts joined across a gap, within the narrower device
proc tap_p_join {column p_width} {
    global tap_p_bottom
    tap_box metal1 [expr {[tap_source_x $column 1] - 0.13}] [expr {$tap_p_bottom + 0.07}] \
        [expr {[tap_source_x [expr {$column + 1}] -1] + 0.13}] [expr {$tap_p_bottom + $p_width - 0.07}]
}

proc tap_n_join {column n_width} {
    global tap_n_top
    tap_box metal1 [expr {[tap_source_x $column 1] - 0.13}] [expr {$tap_n_top - $n_width + 0.07}] \
        [expr {[tap_source_x [expr {$column + 1}] -1] + 0.13}] [expr {$tap_n_top - 0.07}]
}

# Metal1 jumper on a channel row, from a contact to a gate
proc tap_jumper {row x1 x2} {
    global tap_row
    set y $tap_row($row)
    tap_box metal1 [expr {min($x1, $x2) - 0.13}] [expr {$y - 0.13}] [expr {max($x1, $x2) + 0.13}] [expr {$y + 0.13}]
}

# Metal2 track between two via centres
proc tap_track {row x1 x2} {
    global tap_row
    set y $tap_row($row)
    tap_box metal2 [expr {min($x1, $x2) - 0.145}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.145}] [expr {$y + 0.1}]
}

# rails with the well and substrate ties under them
proc tap_rails {} {
    global tap_width tap_height tap_rail tap_well_bottom
    set w $tap_width
    set h $tap_height
    tap_box nwell 0 $tap_well_bottom $w $h
    tap_box metal1 0 0 $w $tap_rail
    tap_box metal1 0 [expr {$h - $tap_rail}] $w $h
    tap_box psd 0.3 0.26 [expr {$w - 0.3}] 0.56
    tap_box psc 0.37 0.33 [expr {$w - 0.37}] 0.49
    tap_box nsd 0.3 [expr {$h - 0.56}] [expr {$w - 0.3}] [expr {$h - 0.26}]
    tap_box nsc 0.37 [expr {$h - 0.49}] [expr {$w - 0.37}] [expr {$h - 0.33}]
}

proc tap_label {name index layer x1 y1 x2 y2} {
    box values [tap_coordinate $x1] [tap_coordinate $y1] [tap_coordinate $x2] [tap_coordinate $y2]
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Metal2 port from a via to the cell's edge, where the interface puts it
proc tap_port {name index x y} {
    global tap_ports tap_height tap_port_width tap_port_layer
    set half [expr {$tap_port_width / 2.0}]
    foreach {port published edge} $tap_ports {
        if {$port ne $name} continue
        if {abs($x - $published) > 0.001} {
            error "port $name drawn at x $x, not at its published $published"
        }
        if {$edge eq "top"} {
            tap_box $tap_port_layer [expr {$x - $half}] [expr {$y - 0.145}] [expr {$x + $half}] $tap_height
            set label_y [expr {$tap_height - 0.2}]
        } else {
            tap_box $tap_port_layer [expr {$x - $half}] 0 [expr {$x + $half}] [expr {$y + 0.145}]
            set label_y 0
        }
        tap_label $name $index $tap_port_layer [expr {$x - $half}] $label_y \
            [expr {$x + $half}] [expr {$label_y + 0.2}]
    }
}

proc tap_cell {} {
    global tap_row tap_p_bottom tap_width tap_height tap_rail
    set saved_units [units]
    units microns
    load fine_line_tap
    tap_rails

    # tap buffer
    tap_column 1 xpb1 2.0 xnb1 1.0
    tap_column 2 xpb2 1.0 xnb2 0.5
    set tap_gate_x [tap_gate 1 -1 3 1]
    tap_p_to_vdd 1 -1
    tap_n_to_vss 1 -1
    set tap_n [tap_drains 1 1]
    set gate [tap_gate 2 -1 2]
    tap_jumper 2 $tap_n $gate
    tap_p_to_vdd 2 -1
    tap_n_to_vss 2 -1
    set request [tap_drains 2 1]

    # MUTEX, the y half drawn as the mirror image of the x half
    tap_column 3 xpx1 0.6 xnx1 0.6
    tap_column 4 xpx2 0.6 xnx2 0.6
    tap_column 5 xpy2 0.6 xny2 0.6
    tap_column 6 xpy1 0.6 xny1 0.6
    set gate [tap_gate 3 -1 2]
    tap_jumper 2 $request $gate
    set y_gate_x [tap_gate 4 -1 1 1]
    set x_gate_y [tap_gate 5 1 3 1]
    set stop [tap_gate 6 1 0 1]
    tap_p_to_vdd 3 -1
    tap_p_to_vdd 4 1
    tap_p_to_vdd 5 -1
    tap_p_to_vdd 6 1
    tap_n_to_vss 4 1
    tap_n_to_vss 5 -1
    tap_p_join 3 0.6
    tap_p_join 5 0.6
    tap_n_join 3 0.6
    tap_n_join 5 0.6
    set x_n [tap_n_to_row 3 -1 3]
    set x_p [tap_p_to_row 3 1 3]
    set y_p [tap_p_to_row 6 -1 1]
    set y_n [tap_n_to_row 6 1 1]

    # metastability filter
    tap_column 7 xpg 0.5 xng 0.3
    set y_gate_g [tap_gate 7 1 1 1]
    set x_g [tap_p_to_row 7 -1 3]
    tap_n_to_vss 7 -1
    set grant [tap_drains 7 1 2]

    # latch and keeper
    tap_column 8 xpl1 0.5 xnk2 0.3
    tap_column 9 xpk2 0.3 xnl1 0.5
    tap_column 10 xpk1 0.3 xnk1 0.3
    tap_column 11 xpl2 1.0 xnl2 0.5
    set strobe_n [tap_gate 8 1 0 1]
    set strobe [tap_gate 9 1 0 1]
    set gate [tap_gate 10 1 2]
    set hold_gate [tap_gate 11 1 1 1]
    set grant_p [tap_p_to_row 8 -1 2]
    set keep_n_k2 [tap_n_to_row 8 -1 3]
    set hold_a [tap_drains 8 1 1]
    set hold_b [tap_drains 9 -1 1]
    set grant_n [tap_n_to_row 9 1 2]
    tap_p_join 9 0.3
    set keep_n_k1 [tap_n_to_row 10 -1 3]
    tap_p_to_vdd 10 1
    tap_n_to_vss 10 1
    set t [tap_drains 11 -1]
    tap_jumper 2 $gate $t
    tap_p_to_vdd 11 1
    tap_n_to_vss 11 1

    # channel tracks
    tap_track 3 $x_n $x_g
    tap_track 1 $y_gate_x $y_gate_g
    tap_track 2 $grant $grant_n
    tap_track 1 $hold_a $hold_gate
    tap_track 3 $keep_n_k2 $keep_n_k1

    # output through a via on the latch's pmos drain, above the channel
    set t_y [expr {$tap_p_bottom + 0.5}]
    tap_via $t $t_y

    # ports
    tap_port tap      1 $tap_gate_x $tap_row(3)
    tap_port stop     2 $stop       $tap_row(0)
    tap_port strobe   3 $strobe     $tap_row(0)
    tap_port strobe_n 4 $strobe_n   $tap_row(0)
    tap_port t        5 $t          $t_y
    tap_label vdd 6 metal1 0 [expr {$tap_height - $tap_rail}] $tap_width $tap_height
    tap_label vss 7 metal1 0 0 $tap_width $tap_rail
    units {*}$saved_units
}

tap_cell

# ----------------------------------------------------------------------------
# Line, stop tree and strobe
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Top cell and ports
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------
