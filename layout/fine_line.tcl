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
# and each gate is contacted in the gap beside its column, so that the
# source and drain straps pass it. Sizes are in um from the cell's lower left
# corner. The ports below are the cell's interface to the level above.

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
set tap_pitch        1.6      ;# two straps and a gate pad in each gap (M1.b)
set tap_length       0.13
set tap_sd           0.255    ;# gate centre to source or drain contact centre
set tap_n_top        1.9
set tap_p_bottom     4.55
set tap_well_bottom  4.2

# channel tracks, top down
set tap_row(0)       4.05
set tap_row(1)       3.5
set tap_row(2)       2.95
set tap_row(3)       2.4

# drawn sizes
set tap_strap_width  0.26     ;# Metal1 over a contact or under a via
set tap_cut          0.16
set tap_via_size     0.2      ;# Via1 with its Metal2 enclosure, as Magic draws it
set tap_via_end      0.145    ;# via centre to the end of its metal (V1.c1, M2.c1)
set tap_track_width  0.2
set tap_gate_pad     0.3      ;# poly around a gate contact (Cnt.d)
set tap_pad_length   0.37     ;# gate pad Metal1 long enough for M1.d
set tap_inset        0.07     ;# diffusion edge to its contact (Cnt.c)
set tap_reach        0.2      ;# strap into a device's contact
set tap_poly_reach   0.1      ;# gate poly into a device's poly end
set tap_tie_side     0.3      ;# ties in from the side edges
set tap_tie_edge     0.26     ;# ties in from the top and bottom edges (NW.e)
set tap_tie_height   0.3
set tap_label_length 0.2

proc tap_coordinate {value} {
    return [format %.3f $value]
}

proc tap_box {layer x1 y1 x2 y2} {
    box values [tap_coordinate [expr {min($x1, $x2)}]] [tap_coordinate [expr {min($y1, $y2)}]] \
        [tap_coordinate [expr {max($x1, $x2)}]] [tap_coordinate [expr {max($y1, $y2)}]]
    paint $layer
}

proc tap_square {layer x y size} {
    set half [expr {$size / 2.0}]
    tap_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc tap_column_x {column} {
    global tap_pitch
    return [expr {$column * $tap_pitch}]
}

proc tap_contact_x {column side} {
    global tap_sd
    return [expr {[tap_column_x $column] + $side * $tap_sd}]
}

# device of the kit's generator, gate centred on x y
proc tap_device {name type w x y} {
    global tap_length
    set cell [magic::gencell_makecell sg13g2::$type w $w l $tap_length \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0]
    getcell $cell child 0 0 parent [tap_coordinate $x] [tap_coordinate $y]
    identify $name
}

# pmos over nmos on one poly gate
proc tap_column {column pmos p_width nmos n_width} {
    global tap_n_top tap_p_bottom tap_length tap_poly_reach
    set x [tap_column_x $column]
    tap_device $pmos sg13_lv_pmos $p_width $x [expr {$tap_p_bottom + $p_width / 2.0}]
    tap_device $nmos sg13_lv_nmos $n_width $x [expr {$tap_n_top - $n_width / 2.0}]
    set half [expr {$tap_length / 2.0}]
    tap_box poly [expr {$x - $half}] [expr {$tap_n_top + $tap_poly_reach}] \
        [expr {$x + $half}] [expr {$tap_p_bottom - $tap_poly_reach}]
}

proc tap_via {x y} {
    global tap_strap_width tap_via_end tap_via_size
    set half [expr {$tap_strap_width / 2.0}]
    tap_box metal1 [expr {$x - $half}] [expr {$y - $tap_via_end}] [expr {$x + $half}] [expr {$y + $tap_via_end}]
    tap_square via1 $x $y $tap_via_size
}

# gate contact in the gap beside a column, on a channel row
proc tap_gate {column side row {via 0}} {
    global tap_pitch tap_row tap_length tap_gate_pad tap_strap_width tap_pad_length tap_cut
    set x [tap_column_x $column]
    set y $tap_row($row)
    set gap [expr {$x + $side * $tap_pitch / 2.0}]
    set half [expr {$tap_length / 2.0}]
    tap_box poly $x [expr {$y - $half}] $gap [expr {$y + $half}]
    tap_square poly $gap $y $tap_gate_pad
    tap_box metal1 [expr {$gap - $tap_strap_width / 2.0}] [expr {$y - $tap_pad_length / 2.0}] \
        [expr {$gap + $tap_strap_width / 2.0}] [expr {$y + $tap_pad_length / 2.0}]
    tap_square pc $gap $y $tap_cut
    if {$via} {tap_via $gap $y}
    return $gap
}

proc tap_strap {x y1 y2} {
    global tap_strap_width
    set half [expr {$tap_strap_width / 2.0}]
    tap_box metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# device contact to a via on a channel row
proc tap_p_to_row {column side row} {
    global tap_p_bottom tap_row tap_reach tap_via_end
    set x [tap_contact_x $column $side]
    tap_strap $x [expr {$tap_p_bottom + $tap_reach}] [expr {$tap_row($row) - $tap_via_end}]
    tap_via $x $tap_row($row)
    return $x
}

proc tap_n_to_row {column side row} {
    global tap_n_top tap_row tap_reach tap_via_end
    set x [tap_contact_x $column $side]
    tap_strap $x [expr {$tap_n_top - $tap_reach}] [expr {$tap_row($row) + $tap_via_end}]
    tap_via $x $tap_row($row)
    return $x
}

# drains of both devices joined, with a via where a track takes them
proc tap_drains {column side {row ""}} {
    global tap_n_top tap_p_bottom tap_row tap_reach
    set x [tap_contact_x $column $side]
    tap_strap $x [expr {$tap_n_top - $tap_reach}] [expr {$tap_p_bottom + $tap_reach}]
    if {$row ne ""} {tap_via $x $tap_row($row)}
    return $x
}

proc tap_p_to_vdd {column side} {
    global tap_p_bottom tap_height tap_rail tap_inset
    tap_strap [tap_contact_x $column $side] [expr {$tap_p_bottom + $tap_inset}] [expr {$tap_height - $tap_rail / 2.0}]
}

proc tap_n_to_vss {column side} {
    global tap_n_top tap_rail tap_inset
    tap_strap [tap_contact_x $column $side] [expr {$tap_n_top - $tap_inset}] [expr {$tap_rail / 2.0}]
}

# neighbouring contacts joined across a gap, within the narrower device
proc tap_p_join {column width} {
    global tap_p_bottom tap_strap_width tap_inset
    set half [expr {$tap_strap_width / 2.0}]
    tap_box metal1 [expr {[tap_contact_x $column 1] - $half}] [expr {$tap_p_bottom + $tap_inset}] \
        [expr {[tap_contact_x [expr {$column + 1}] -1] + $half}] [expr {$tap_p_bottom + $width - $tap_inset}]
}

proc tap_n_join {column width} {
    global tap_n_top tap_strap_width tap_inset
    set half [expr {$tap_strap_width / 2.0}]
    tap_box metal1 [expr {[tap_contact_x $column 1] - $half}] [expr {$tap_n_top - $width + $tap_inset}] \
        [expr {[tap_contact_x [expr {$column + 1}] -1] + $half}] [expr {$tap_n_top - $tap_inset}]
}

# Metal1 jumper on a channel row, from a drain to the next gate
proc tap_jumper {row x1 x2} {
    global tap_row tap_strap_width
    set half [expr {$tap_strap_width / 2.0}]
    set y $tap_row($row)
    tap_box metal1 [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# Metal2 track between two via centres
proc tap_track {row x1 x2} {
    global tap_row tap_via_end tap_track_width
    set half [expr {$tap_track_width / 2.0}]
    set y $tap_row($row)
    tap_box metal2 [expr {min($x1, $x2) - $tap_via_end}] [expr {$y - $half}] [expr {max($x1, $x2) + $tap_via_end}] [expr {$y + $half}]
}

# rails with the well and substrate ties under them
proc tap_rails {} {
    global tap_width tap_height tap_rail tap_well_bottom tap_tie_side tap_tie_edge tap_tie_height tap_inset
    set w $tap_width
    set h $tap_height
    set near [expr {$tap_tie_edge + $tap_tie_height}]
    tap_box nwell 0 $tap_well_bottom $w $h
    tap_box metal1 0 0 $w $tap_rail
    tap_box metal1 0 [expr {$h - $tap_rail}] $w $h
    tap_box psd $tap_tie_side $tap_tie_edge [expr {$w - $tap_tie_side}] $near
    tap_box psc [expr {$tap_tie_side + $tap_inset}] [expr {$tap_tie_edge + $tap_inset}] \
        [expr {$w - $tap_tie_side - $tap_inset}] [expr {$near - $tap_inset}]
    tap_box nsd $tap_tie_side [expr {$h - $near}] [expr {$w - $tap_tie_side}] [expr {$h - $tap_tie_edge}]
    tap_box nsc [expr {$tap_tie_side + $tap_inset}] [expr {$h - $near + $tap_inset}] \
        [expr {$w - $tap_tie_side - $tap_inset}] [expr {$h - $tap_tie_edge - $tap_inset}]
}

proc tap_label {name index layer x1 y1 x2 y2} {
    tap_box $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Metal2 port from a via to the cell's edge, where the interface puts it
proc tap_port {name index x y} {
    global tap_ports tap_height tap_port_width tap_port_layer tap_via_end tap_label_length
    set half [expr {$tap_port_width / 2.0}]
    foreach {port published edge} $tap_ports {
        if {$port ne $name} continue
        if {abs($x - $published) > 0.001} {
            error "port $name drawn at x $x, not at its published $published"
        }
        if {$edge eq "top"} {
            tap_box $tap_port_layer [expr {$x - $half}] [expr {$y - $tap_via_end}] [expr {$x + $half}] $tap_height
            set label_y [expr {$tap_height - $tap_label_length}]
        } else {
            tap_box $tap_port_layer [expr {$x - $half}] [expr {$y + $tap_via_end}] [expr {$x + $half}] 0
            set label_y 0
        }
        tap_label $name $index $tap_port_layer [expr {$x - $half}] $label_y \
            [expr {$x + $half}] [expr {$label_y + $tap_label_length}]
    }
}

proc tap_cell {} {
    global tap_row tap_p_bottom tap_width tap_height tap_rail
    set saved_units [units]
    units microns
    load fine_line_tap
    tap_rails

    # tap buffer, the only load on the line
    tap_column 1 xpb1 2.0 xnb1 1.0
    tap_column 2 xpb2 1.0 xnb2 0.5
    set tap [tap_gate 1 -1 3 1]
    tap_p_to_vdd 1 -1
    tap_n_to_vss 1 -1
    set tap_n [tap_drains 1 1]
    tap_jumper 2 $tap_n [tap_gate 2 -1 2]
    tap_p_to_vdd 2 -1
    tap_n_to_vss 2 -1
    set request [tap_drains 2 1]

    # MUTEX
    # The y half is the mirror image of the x half, because any difference
    # between the two halves is an offset of the arbiter.
    tap_column 3 xpx1 0.6 xnx1 0.6
    tap_column 4 xpx2 0.6 xnx2 0.6
    tap_column 5 xpy2 0.6 xny2 0.6
    tap_column 6 xpy1 0.6 xny1 0.6
    tap_jumper 2 $request [tap_gate 3 -1 2]
    set y_to_x_half [tap_gate 4 -1 1 1]
    set x_to_y_half [tap_gate 5 1 3 1]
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
    set x_start [tap_n_to_row 3 -1 3]
    tap_p_to_row 3 1 3
    set y_p [tap_p_to_row 6 -1 1]
    set y_n [tap_n_to_row 6 1 1]

    # metastability filter
    tap_column 7 xpg 0.5 xng 0.3
    set y_end [tap_gate 7 1 1 1]
    set x_end [tap_p_to_row 7 -1 3]
    tap_n_to_vss 7 -1
    set grant_start [tap_drains 7 1 2]

    # latch and keeper
    tap_column 8  xpl1 0.5 xnk2 0.3
    tap_column 9  xpk2 0.3 xnl1 0.5
    tap_column 10 xpk1 0.3 xnk1 0.3
    tap_column 11 xpl2 1.0 xnl2 0.5
    set strobe_n [tap_gate 8 1 0 1]
    set strobe [tap_gate 9 1 0 1]
    set t_gate [tap_gate 10 1 2]
    set hold_end [tap_gate 11 1 1 1]
    tap_p_to_row 8 -1 2
    set keep_n_start [tap_n_to_row 8 -1 3]
    set hold_start [tap_drains 8 1 1]
    tap_drains 9 -1 1
    set grant_end [tap_n_to_row 9 1 2]
    tap_p_join 9 0.3
    set keep_n_end [tap_n_to_row 10 -1 3]
    tap_p_to_vdd 10 1
    tap_n_to_vss 10 1
    set t [tap_drains 11 -1]
    tap_jumper 2 $t_gate $t
    tap_p_to_vdd 11 1
    tap_n_to_vss 11 1

    # channel tracks
    tap_track 3 $x_start $x_end
    tap_track 1 $y_to_x_half $y_end
    tap_track 2 $grant_start $grant_end
    tap_track 1 $hold_start $hold_end
    tap_track 3 $keep_n_start $keep_n_end

    # output at the middle of the latch's 1 um pmos drain, above the channel
    set t_y [expr {$tap_p_bottom + 0.5}]
    tap_via $t $t_y

    # ports
    tap_port tap      1 $tap      $tap_row(3)
    tap_port stop     2 $stop     $tap_row(0)
    tap_port strobe   3 $strobe   $tap_row(0)
    tap_port strobe_n 4 $strobe_n $tap_row(0)
    tap_port t        5 $t        $t_y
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
