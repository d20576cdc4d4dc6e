# ----------------------------------------------------------------------------
# fine_line.tcl   fine line with tap arbiters, drawn in Magic
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

# Magic runs in batch from the project root with the kit's rcfile, which
# loads the kit's device generators. Sizes are in um.

drc off
units microns
snap internal

set top_cell fine_line
source [file join [file dirname [info script]] draw.tcl]

# rails and wires
set rail_width       1.0
set wire_width       0.2

# floorplan
set tap_pitch_x      28.0
set tap_count        8
set line_rows        5
set line_row_pitch   2.6
set line_row_bottom  2.9
set tap_row_y        15.0
set block_height     31.0

# channel tracks on Metal4 above the tap row, the latch clocks kept apart
set track(strobe_n)  23.3
set track(start_n)   24.3
set track(leaf)      25.3
set track(branch)    26.3
set track(split)     27.3
set track(stop1)     28.3
set track(strobe)    29.3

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
    tap_p_to_row 6 -1 1
    tap_n_to_row 6 1 1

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

# The line runs left to right under the tap row, with tap k's node at
# node_x k. Segments R1 to R5 are one rsil each. R6 and R7 are longer than
# the tap pitch, so each is split into rsil pieces of equal length (to the
# 5 nm grid) in series, folded down the line's rows. LVS merges the pieces
# of a segment back into one resistor of the schematic's length. The pieces have no guard ring of their own, because
# the generator's ring sits too close to the resistor's EXTBlock (EXTB.c).
# The substrate is tied along both vss rails instead, and bar contacts are
# off (CntB.h1).

#   segment  piece lengths
set segments {
    R1       {21.1}
    R2       {14.6}
    R3       {15.2}
    R4       {18.1}
    R5       {24.4}
    R6       {12.83 12.83 12.84}
    R7       {16.6 16.6 16.6 16.6 16.6}
}

set line_width       0.5
set piece_reach      1.06
set piece_gap        0.74
set cap_side         7.3
set cap_offset       7.0
set cap_y            8.1

proc tap_x {k} {
    global tap_pitch_x
    return [expr {$k * $tap_pitch_x}]
}

proc node_x {k} {
    return [expr {[tap_x $k] + [tap_ports_x tap]}]
}

proc line_y {row} {
    global line_rows line_row_pitch line_row_bottom
    return [expr {$line_row_bottom + ($line_rows - $row) * $line_row_pitch}]
}

# a port's x in the tap cell, from the cell's published interface
proc tap_ports_x {port} {
    global tap_ports
    foreach {name x edge} $tap_ports {
        if {$name eq $port} {return $x}
    }
    error "tap cell has no port $port"
}

# ----------------------------------------------------------------------------
# RC line
# ----------------------------------------------------------------------------

# one segment, its pieces folded down the rows from the left node
proc line_segment {k name pieces} {
    global line_width piece_reach piece_gap wire_width rail_width tap_row_y
    set left [node_x [expr {$k - 1}]]
    set right [node_x $k]
    set longest [tcl::mathfunc::max {*}$pieces]
    if {[llength $pieces] == 1} {
        set center [expr {($left + $right) / 2.0}]
    } else {
        set center [expr {$left + $piece_gap + $longest / 2.0 + $piece_reach}]
    }

    set row 1
    foreach l $pieces {
        set piece ${name}_$row
        device $piece rsil $center [line_y $row] 90 w $line_width l $l guard 0 bar 0
        if {$row % 2} {
            set entry [pin $piece R2]
            set exit [pin $piece R1]
        } else {
            set entry [pin $piece R1]
            set exit [pin $piece R2]
        }
        if {$row == 1} {
            path metal2 $wire_width $left [line_y 1] {*}$entry
        } else {
            set mid [expr {([line_y $row] + [line_y [expr {$row - 1}]]) / 2.0}]
            path metal2 $wire_width {*}$last_exit [lindex $last_exit 0] $mid \
                [lindex $entry 0] $mid {*}$entry
        }
        set last_exit $exit
        incr row
    }
    path metal2 $wire_width {*}$last_exit $right [lindex $last_exit 1]

    # vss rails joined across the line
    path metal1 0.3 $center [expr {$rail_width / 2.0}] $center [expr {$tap_row_y + 0.3}]
    return [lindex $last_exit 1]
}

# a MIM unit at its node, top plate through a via stack to the node
proc line_cap {k} {
    global cap_side cap_offset cap_y top_pad rail_width
    set node [node_x $k]
    set x [expr {$node - $cap_offset}]
    device C$k cap_cmim $x $cap_y 0 w $cap_side l $cap_side
    path metal6 $top_pad $x $cap_y $node $cap_y
    via_stack $node $cap_y 2 6

    # bottom plate down to the vss rail, kept 0.81 um from the MIM (MIM.i)
    rect metal5 [expr {$x - 0.5}] [expr {$rail_width / 2.0 - 0.41}] \
        [expr {$x + 0.5}] [expr {$cap_y - $cap_side / 2.0}]
    via_stack $x [expr {$rail_width / 2.0}] 1 5
}

proc line {} {
    global segments tap_row_y cap_y wire_width
    set k 1
    foreach {name pieces} $segments {
        set low [line_segment $k $name $pieces]
        set bottom [expr {min($low, $cap_y)}]
        path metal2 $wire_width [node_x $k] $bottom [node_x $k] $tap_row_y
        line_cap $k
        incr k
    }
    path metal2 $wire_width [node_x 0] [line_y 1] [node_x 0] $tap_row_y
}

# ----------------------------------------------------------------------------
# Inverter stages
# ----------------------------------------------------------------------------
# Every stage outside the tap cells is drawn in the tap cell's style: an
# nmos near the vss rail and a pmos near the vdd rail on one short poly
# gate, the substrate and well tied under the rails. The gate is contacted
# beside the column on the side away from the output, and the drains are
# joined by a Metal1 wire on the output side. The generator's own gate and
# drain vias are left out, because on a 0.5 um device they fall within
# Metal2 spacing of each other (M2.b).

set stage_pitch      2.6
set gate_offset      0.9
set stub_width       0.26

# Stages stand in the tap row (upper) or in its mirror image below the
# shared vss rail (lower), at these heights from the tap row's bottom edge.
set row_rail         0.3
set row_n_edge       1.9
set row_drain_bar    2.5
set row_gate         3.2
set row_rise         4.0
set row_p_edge       4.55
set row_well         4.2
set row_vdd          7.2

proc row_y {row offset} {
    global tap_row_y
    if {$row eq "upper"} {
        return [expr {$tap_row_y + $offset}]
    }
    return [expr {$tap_row_y - $offset}]
}

# a bare device of the kit's generator, its channel centred on x y
proc bare {name type w l x y} {
    device $name $type $x $y 0 w $w l $l topc 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0
}

proc contact_x {x l side} {
    return [expr {$x + $side * ($l / 2.0 + 0.19)}]
}

# poly contact with a via up to Metal2
proc gate_contact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    square via1 $x $y 0.2
    square metal2 $x $y $::via_pad
}

# One inverter column at x: nmos of width wn centred on yn, pmos of width
# wp on yp, output on side (+1 right, -1 left), sources to the rails at
# vss_y and vdd_y. Returns the x of the joined drains and of the gate
# contact.
proc column {name x side wn wp l yn yp vss_y vdd_y gate_y} {
    global gate_offset stub_width
    bare x${name}n sg13_lv_nmos $wn $l $x $yn
    bare x${name}p sg13_lv_pmos $wp $l $x $yp

    # gate
    set gate_x [expr {$x - $side * $gate_offset}]
    set sign [expr {$yp > $yn ? 1 : -1}]
    rect poly [expr {$x - $l / 2.0}] [expr {$yn + $sign * $wn / 2.0}] \
        [expr {$x + $l / 2.0}] [expr {$yp - $sign * $wp / 2.0}]
    path poly 0.2 $x $gate_y $gate_x $gate_y
    gate_contact $gate_x $gate_y

    # sources to the rails, drains joined
    set source [contact_x $x $l [expr {-$side}]]
    set drain [contact_x $x $l $side]
    path metal1 $stub_width $source $yn $source $vss_y
    path metal1 $stub_width $source $yp $source $vdd_y
    path metal1 $stub_width $drain $yn $drain $yp
    return [list $drain $gate_x]
}

# A stage of count equal columns from x rightwards, sharing the stage's
# widths. Their gates and drains are joined over Metal2. Returns the x of
# the last column's drain and of the first column's gate contact.
proc row_stage {name row x side wn wp l {count 1}} {
    global stage_pitch row_n_edge row_p_edge row_rail row_vdd row_gate row_drain_bar wire_width
    set wn [expr {$wn / $count}]
    set wp [expr {$wp / $count}]
    set yn [row_y $row [expr {$row_n_edge - $wn / 2.0}]]
    set yp [row_y $row [expr {$row_p_edge + $wp / 2.0}]]
    set last [expr {$count - 1}]
    for {set i 0} {$i < $count} {incr i} {
        set column_name [expr {$count > 1 ? "$name$i" : $name}]
        lassign [column $column_name [expr {$x + $i * $stage_pitch}] $side $wn $wp $l $yn $yp \
            [row_y $row $row_rail] [row_y $row $row_vdd] [row_y $row $row_gate]] drain($i) gate($i)
    }
    if {$count > 1} {
        path metal2 $wire_width $gate(0) [row_y $row $row_gate] $gate($last) [row_y $row $row_gate]
        set bar [row_y $row $row_drain_bar]
        for {set i 0} {$i < $count} {incr i} {
            via_stack $drain($i) $bar 1 2
        }
        path metal2 $wire_width $drain(0) $bar $drain($last) $bar
    }
    return [list $drain($last) $gate(0)]
}

# an output into the gate contact of the stage next to it
proc next_stage {row drain gate_x} {
    global row_gate wire_width
    set y [row_y $row $row_gate]
    via_stack $drain $y 1 2
    path metal2 $wire_width $drain $y $gate_x $y
}

# an output to a gate contact further along, over Metal4 at y
proc far_stage {row drain from_y gate_x y} {
    global row_gate wire_width
    via_stack $drain $from_y 1 4
    path metal4 $wire_width $drain $y $gate_x $y
    via_stack $gate_x $y 3 4
    path metal3 $wire_width $gate_x $y $gate_x [row_y $row $row_gate]
    via_stack $gate_x [row_y $row $row_gate] 2 3
}

# ----------------------------------------------------------------------------
# Input stages and strobe
# ----------------------------------------------------------------------------
# start and stop enter through equal inverters in the tap row, left of the
# line, and the stop path (stop inverter, stop1) is drawn as a copy of the
# start path (start inverter, line driver). The line driver is eight
# columns in parallel. The strobe runs in the lower row, from stop1 towards
# the taps, and its outputs rise to the channel. The strobe drivers are two
# columns each, because a 4 um pmos is taller than the row, and the lower
# row starts further left to make room for them.

#   stage  row    x        side  wn    wp    l     columns
set stages {
    i2     upper  -32.5    1     1.5   3.0   0.13  2
    s1     upper  -27.3    1     1.0   2.0   0.13  1
    i1     upper  -24.7    1     1.5   3.0   0.13  2
    d      upper  -19.5    1     4.0   16.0  0.13  8
    d1     lower  -39.0    1     0.3   0.5   0.35  1
    d2     lower  -36.4    1     0.3   0.5   0.35  1
    d3     lower  -33.8    1     0.3   0.5   0.13  1
    w1     lower  -31.2    1     0.3   0.5   0.5   1
    w2     lower  -28.6    1     0.3   0.5   0.5   1
    w3     lower  -26.0    1     0.3   0.5   0.5   1
    e1     lower  -18.2    1     2.0   4.0   0.13  2
    e2     lower  -13.0    1     2.0   4.0   0.13  2
}

set nor_a            -23.4
set nor_b            -20.8
set left_edge        -41.2
set lower_end        -8.0
set local(start)     20.0
set local(stop)      20.7
set local(stop1)     19.0
set local(early)     12.5
set local(late)      11.0

# Pulse while early is low and late is not yet high: the pmos of the two
# columns in series through pull_up, the nmos in parallel onto pulse.
proc nor_gate {} {
    global nor_a nor_b row_n_edge row_p_edge row_rail row_vdd row_gate
    global stub_width wire_width gate_offset local
    set yn [row_y lower [expr {$row_n_edge - 0.15}]]
    set yp [row_y lower [expr {$row_p_edge + 0.5}]]
    set gate_y [row_y lower $row_gate]
    foreach {col x} [list 1 $nor_a 2 $nor_b] {
        bare xn${col}n sg13_lv_nmos 0.3 0.13 $x $yn
        bare xn${col}p sg13_lv_pmos 1.0 0.13 $x $yp
        rect poly [expr {$x - 0.065}] [expr {$yp + 0.5}] [expr {$x + 0.065}] [expr {$yn - 0.15}]
        set gate($col) [expr {$x - $gate_offset}]
        path poly 0.2 $x $gate_y $gate($col) $gate_y
        gate_contact $gate($col) $gate_y
        set left($col) [contact_x $x 0.13 -1]
        set right($col) [contact_x $x 0.13 1]
        path metal1 $stub_width $left($col) $yn $left($col) [row_y lower $row_rail]
    }
    path metal1 $stub_width $left(1) $yp $left(1) [row_y lower $row_vdd]

    # pull_up, then pulse joined over Metal2
    path metal1 $stub_width $right(1) $yp $left(2) $yp
    path metal1 $stub_width $right(2) $yn $right(2) $yp
    set jog $local(early)
    path metal1 $stub_width $right(1) $yn $right(1) $jog
    via_stack $right(1) $jog 1 2
    via_stack $right(2) $jog 1 2
    path metal2 $wire_width $right(1) $jog $right(2) $jog
    return [list $gate(1) $gate(2) $right(2)]
}

proc input_stages {} {
    global stages local left_edge wire_width track row_gate row_rise
    foreach {name row x side wn wp l count} $stages {
        lassign [row_stage $name $row $x $side $wn $wp $l $count] drain($name) gate($name)
    }
    lassign [nor_gate] gate(n1) gate(n2) drain(n2)

    # start path and stop path
    next_stage upper $drain(i1) $gate(d)
    next_stage upper $drain(i2) $gate(s1)

    # strobe chain
    set stop1_y [row_y upper $row_rise]
    far_stage lower $drain(s1) $stop1_y $gate(d1) $local(stop1)
    next_stage lower $drain(d1) $gate(d2)
    next_stage lower $drain(d2) $gate(d3)
    next_stage lower $drain(d3) $gate(w1)
    next_stage lower $drain(w1) $gate(w2)
    next_stage lower $drain(w2) $gate(w3)
    far_stage lower $drain(d3) $local(early) $gate(n1) $local(early)
    far_stage lower $drain(w3) $local(late) $gate(n2) $local(late)
    next_stage lower $drain(n2) $gate(e1)
    next_stage lower $drain(e1) $gate(e2)

    # line driver into the line's first node
    set bar [row_y upper $::row_drain_bar]
    path metal2 $wire_width $drain(d) $bar $drain(d) [line_y 1] [node_x 0] [line_y 1]

    # inputs from the block's left edge
    foreach {port stage} {start i1 stop i2} {
        set y $local($port)
        set x $gate($stage)
        path metal4 $wire_width $left_edge $y $x $y
        via_stack $x $y 3 4
        path metal3 $wire_width $x $y $x [row_y upper $row_gate]
        via_stack $x [row_y upper $row_gate] 2 3
    }

    # outputs up to the channel
    foreach {stage row net} {e1 lower strobe_n e2 lower strobe s1 upper stop1 i1 upper start_n} {
        set x $drain($stage)
        set y [row_y $row $row_rise]
        via_stack $x $y 1 3
        path metal3 $wire_width $x $y $x $track($net)
        via_stack $x $track($net) 3 4
    }
    return [list s1 $drain(s1) e1 $drain(e1) e2 $drain(e2) i1 $drain(i1)]
}

# ----------------------------------------------------------------------------
# Stop tree
# ----------------------------------------------------------------------------
# stop1 splits at the middle of the row into two equal Metal4 runs, one to
# each branch's inverters in the gap between taps 1 and 2 or taps 5 and 6.
# Each branch then fans out as an H-tree over its four taps, so every stop
# port sees the same length of wire from its branch driver.

set gap_s2           21.0
set gap_root         24.4

proc branch {name gap} {
    global gap_s2 gap_root row_gate row_rise wire_width track tap_pitch_x
    set x0 [tap_x $gap]
    set mid [row_y upper $row_gate]
    set root [expr {$x0 + $gap_root}]
    lassign [row_stage s2$name upper [expr {$x0 + $gap_s2}] 1 0.5 1.0 0.13] mid_x in_x
    lassign [row_stage s3$name upper [expr {$root - [contact_x 0 0.13 1]}] 1 1.0 2.0 0.13] root mid_in

    # split run into the first inverter, stop_mid into the second
    via_stack $in_x $track(split) 3 4
    path metal3 $wire_width $in_x $track(split) $in_x $mid
    via_stack $in_x $mid 2 3
    via_stack $mid_x $mid 1 2
    path metal2 $wire_width $mid_x $mid $mid_in $mid

    # H-tree from the root over taps gap-1 to gap+2
    set rise [row_y upper $row_rise]
    via_stack $root $rise 1 3
    path metal3 $wire_width $root $rise $root $track(branch)
    via_stack $root $track(branch) 3 4
    set left [expr {$root - $tap_pitch_x}]
    set right [expr {$root + $tap_pitch_x}]
    path metal4 $wire_width $left $track(branch) $right $track(branch)
    foreach fork [list $left $right] {
        via_stack $fork $track(branch) 3 4
        path metal3 $wire_width $fork $track(branch) $fork $track(leaf)
        via_stack $fork $track(leaf) 3 4
        set half [expr {$tap_pitch_x / 2.0}]
        path metal4 $wire_width [expr {$fork - $half}] $track(leaf) [expr {$fork + $half}] $track(leaf)
        foreach leaf [list [expr {$fork - $half}] [expr {$fork + $half}]] {
            drop_to_port $leaf $track(leaf)
        }
    }
}

# Metal2 from a tap port on the row's top edge up to a Metal4 track
proc drop_to_port {x y} {
    global tap_row_y tap_height wire_width
    path metal2 $wire_width $x [expr {$tap_row_y + $tap_height}] $x $y
    via_stack $x $y 2 4
}

proc stop_tree {stop1_x} {
    global track wire_width
    set a [expr {[tap_x 1] + $::gap_s2 - $::gate_offset}]
    set b [expr {[tap_x 5] + $::gap_s2 - $::gate_offset}]
    set center [expr {($a + $b) / 2.0}]
    path metal4 $wire_width $stop1_x $track(stop1) $center $track(stop1)
    via_stack $center $track(stop1) 3 4
    path metal3 $wire_width $center $track(stop1) $center $track(split)
    via_stack $center $track(split) 3 4
    path metal4 $wire_width $a $track(split) $b $track(split)
    branch a 1
    branch b 5
}

# ----------------------------------------------------------------------------
# Latch clocks and far-end reset
# ----------------------------------------------------------------------------

proc strobe_lines {strobe_x strobe_n_x} {
    global track wire_width tap_count
    set last [expr {$tap_count - 1}]
    path metal4 $wire_width $strobe_x $track(strobe) \
        [expr {[tap_x $last] + [tap_ports_x strobe]}] $track(strobe)
    path metal4 $wire_width $strobe_n_x $track(strobe_n) \
        [expr {[tap_x $last] + [tap_ports_x strobe_n]}] $track(strobe_n)
    for {set k 0} {$k < $tap_count} {incr k} {
        drop_to_port [expr {[tap_x $k] + [tap_ports_x strobe]}] $track(strobe)
        drop_to_port [expr {[tap_x $k] + [tap_ports_x strobe_n]}] $track(strobe_n)
    }
}

# The far end is emptied through its own nmos, gated by start_n from the
# start inverter along the channel.
set reset_offset     3.0
set reset_y          5.0
set reset_gate_y     10.0
set reset_drop       20.5

proc far_end_reset {start_n_x} {
    global tap_count reset_offset reset_y reset_gate_y reset_drop track wire_width rail_width
    set last [expr {$tap_count - 1}]
    set node [node_x $last]
    set x [expr {$node + $reset_offset}]
    device xnr sg13_lv_nmos $x $reset_y 0 w 1.0 l 0.13 guard 1 viasrc 0
    path metal1 0.3 $x [expr {$rail_width / 2.0}] $x [expr {[py xnr B] - 0.15}]
    lassign [pin xnr S] sx sy
    path metal1 0.26 $sx $sy [expr {$sx + 0.51}] $sy
    lassign [pin xnr D] dx dy
    path metal2 $wire_width $dx $dy $node $dy

    # the unused lower gate contact made up to the minimum Metal2 area (M2.d)
    rect metal2 [expr {$x - 0.1}] [expr {$reset_y - 0.575}] [expr {$x + 0.1}] [expr {$reset_y - 1.4}]

    set drop [expr {[tap_x $last] + $reset_drop}]
    path metal4 $wire_width $start_n_x $track(start_n) $drop $track(start_n)
    via_stack $drop $track(start_n) 3 4
    path metal3 $wire_width $drop $track(start_n) $drop $reset_gate_y
    via_stack $drop $reset_gate_y 2 3
    path metal2 $wire_width $drop $reset_gate_y $x $reset_gate_y $x [py xnr G]
}

# ----------------------------------------------------------------------------
# Top cell and ports
# ----------------------------------------------------------------------------

# Rails run the block's full length on both edges, vss at the bottom and vdd
# at the top, so that neighbouring lanes abut on them. The tap row carries
# its own pair of rails, tied to the edges.

proc rails {} {
    global left_edge rail_width block_height tap_row_y tap_height tap_count tap_width
    global right_edge lower_end row_vdd
    rect metal1 $left_edge 0 $right_edge $rail_width
    rect psd [expr {$left_edge + 0.3}] 0.26 [expr {$right_edge - 0.3}] [expr {$rail_width - 0.26}]
    rect psc [expr {$left_edge + 0.37}] 0.33 [expr {$right_edge - 0.37}] [expr {$rail_width - 0.33}]
    rect metal1 $left_edge [expr {$block_height - $rail_width}] $right_edge $block_height

    # tap row rails, wells and ties through the gaps between taps
    set end [expr {[tap_x [expr {$tap_count - 1}]] + $tap_width}]
    set top [expr {$tap_row_y + $tap_height}]
    rect metal1 0 $tap_row_y $end [expr {$tap_row_y + 0.6}]
    rect metal1 0 [expr {$top - 0.6}] $end $top
    for {set k 0} {$k < $tap_count - 1} {incr k} {
        set x1 [expr {[tap_x $k] + $tap_width}]
        set x2 [tap_x [expr {$k + 1}]]
        row_ties upper $x1 $x2
        path metal1 0.6 [expr {$x2 - 1.0}] [expr {$top - 0.3}] [expr {$x2 - 1.0}] \
            [expr {$block_height - $rail_width / 2.0}]
    }

    # the tap row's rails, well and ties carried on through the input stages
    rect metal1 $left_edge $tap_row_y 0 [expr {$tap_row_y + 0.6}]
    rect metal1 $left_edge [expr {$top - 0.6}] 0 $top
    row_ties upper $left_edge 0

    # the lower row of the strobe, its vdd strapped over Metal2 to the top
    set lower_top [row_y lower 7.5]
    rect metal1 $left_edge [row_y lower 0.6] $lower_end $tap_row_y
    rect metal1 $left_edge $lower_top $lower_end [row_y lower 6.9]
    row_ties lower $left_edge $lower_end
    set strap [expr {$left_edge + 0.4}]
    via_stack $strap [row_y lower $row_vdd] 1 2
    path metal2 0.4 $strap [row_y lower $row_vdd] $strap [expr {$block_height - $rail_width / 2.0}]
    via_stack $strap [expr {$block_height - $rail_width / 2.0}] 1 2
}

# substrate and well ties under a row's rails, and the row's well
proc row_ties {row x1 x2} {
    set y1 [row_y $row 4.2]
    set y2 [row_y $row 7.5]
    rect nwell $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
    foreach {type inset low high} {psd 0.3 0.26 0.56 psc 0.37 0.33 0.49 nsd 0.3 6.94 7.24 nsc 0.37 7.01 7.17} {
        set y1 [row_y $row $low]
        set y2 [row_y $row $high]
        rect $type [expr {$x1 + $inset}] [expr {min($y1, $y2)}] [expr {$x2 - $inset}] [expr {max($y1, $y2)}]
    }
}

proc taps {} {
    global tap_count tap_row_y
    for {set k 0} {$k < $tap_count} {incr k} {
        load fine_line
        box values 0 0 0 0
        getcell fine_line_tap child 0 0 parent [snap [tap_x $k]] [snap $tap_row_y]
        identify xk$k
        select clear
    }
}

# t rises from each tap to the block's top edge
proc tap_outputs {} {
    global tap_count tap_row_y tap_height block_height wire_width
    for {set k 0} {$k < $tap_count} {incr k} {
        set x [expr {[tap_x $k] + [tap_ports_x t]}]
        path metal2 $wire_width $x [expr {$tap_row_y + $tap_height}] $x [expr {$block_height - 0.1}]
        port_label t$k metal2 $x [expr {$block_height - 0.2}] [expr {$k + 3}]
    }
}

set right_edge       [expr {[tap_x [expr {$tap_count - 1}]] + 22.0}]

load fine_line
taps
rails
line
set drains [input_stages]
stop_tree [dict get $drains s1]
strobe_lines [dict get $drains e2] [dict get $drains e1]
far_end_reset [dict get $drains i1]
tap_outputs

port_label start metal4 [expr {$left_edge + 0.2}] $local(start) 1
port_label stop  metal4 [expr {$left_edge + 0.2}] $local(stop)  2
port_label vdd   metal1 [expr {$left_edge + 0.5}] [expr {$block_height - $rail_width / 2.0}] 11
port_label vss   metal1 [expr {$left_edge + 0.5}] [expr {$rail_width / 2.0}] 12

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

file mkdir build/layout
load fine_line
gds write build/layout/fine_line.gds
quit -noprompt
