# ----------------------------------------------------------------------------
# dco.tcl   three-stage ring oscillator, drawn in Magic
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

# Magic runs in batch from the project root with the kit's rcfile, which
# loads the kit's device generators. Sizes are in um.

drc off
units microns
snap internal

set top_cell dco
source [file join [file dirname [info script]] draw.tcl]

# rails, wires and spacings
set rail_width       1.0
set strap_width      0.3      ;# Metal2 and Metal3, each via inside with its end caps
set m1_space         0.22     ;# wide Metal1 lines over 1 um of run (M1.e)
set tie_clearance    0.5      ;# device diffusion to a rail's tie
set bar_drop         0.45     ;# Metal1 node bar centre below a bank row's centre
set bar_width        0.26

# floorplan
set column_pitch     13.2
set spine_x          0.45     ;# node spine, from each column's left edge
set device_left      1.0      ;# first diffusion edge in a column
set pair_pitch       2.4      ;# two fine rows about their shared node bar, poly bars 0.18 apart
set pair_rows        0.9      ;# row centre to row centre in a pair
set fine_fingers     8        ;# fine units in a row
set track_pitch      0.6
set line_pitch_n     0.8
set line_pitch_p     0.7
set input_pitch      0.6

# code bit into each line driver, the drivers in the schematic's order
#   driver        xlb0   xlb1   xlb2   xlf0   xlf1   xlf2   xlf3   xlf4   xlf5
set code_bits   { band0  band1  band2  fine0  fine1  fine2  fine3  fine4  fine5 }

#   driver  lines  wn
set drivers {
    xlb0    b0     4
    xlb1    b1     8
    xlb2    b2     16
    xlf0    f0     1
    xlf1    f1     1
    xlf2    f2     1
    xlf3    f3     1
    xlf4    f4     2
    xlf5    f5     4
}

# Columns from the left, each a stage with its node's banks and buffer.
# n0 and n2 cross one pitch and n1 two, and every node track runs the
# whole row, so each node carries the same wire.
#   stage  input  output  enable   buffer output
set columns {
    xs1    n0     n1      en_late  dummy1
    xs3    n2     n0      en       ck_dco
    xs2    n1     n2      en       dummy2
}

# middle tracks on Metal3, bottom up, each node between two vss shields
set tracks {en_late en vss n0 vss n1 vss n2 vss}

# ----------------------------------------------------------------------------
# Heights
# ----------------------------------------------------------------------------
# Bottom up: vss rail, fine NMOS rows, band NMOS row, vss rail, stage NMOS
# row, middle tracks, stage PMOS row, vdd rail, band PMOS row, fine PMOS
# rows, vdd rail. Each height follows from the one below it and the Metal1
# spacing, because a bank row's node bar and its gate pad lie outside its
# diffusion.

set gate_reach       0.22     ;# diffusion edge to a generator's gate bar
set pad_reach        0.44     ;# diffusion edge to the far side of a via pad on that bar
set fine_pad_top     0.59     ;# fine row centre to its gate pad's far side
set band_n_width     8.1
set band_p_width     6.2
set stage_n_width    2.0
set stage_p_width    3.5

set y(vss_low)       0.0
set fine_n_bottom    [expr {$y(vss_low) + $rail_width + $m1_space + $fine_pad_top}]
set band_n_bottom    [expr {$fine_n_bottom + 3 * $pair_pitch + $pair_rows + $fine_pad_top + $m1_space + $bar_drop + $bar_width / 2.0}]
set band_n_top       [expr {$band_n_bottom + $band_n_width}]
set y(vss_mid)       [expr {$band_n_top + $pad_reach + $m1_space}]
set stage_n_bottom   [expr {$y(vss_mid) + $rail_width + $tie_clearance}]
set track_bottom     [expr {$stage_n_bottom + $stage_n_width + $pad_reach + 0.3}]
set track_top        [expr {$track_bottom + ([llength $tracks] - 1) * $track_pitch}]
set stage_p_bottom   [expr {$track_top + 0.3 + $gate_reach}]
set y(vdd_mid)       [expr {$stage_p_bottom + $stage_p_width + $tie_clearance}]
set band_p_bottom    [expr {$y(vdd_mid) + $rail_width + $m1_space + $bar_drop + $bar_width / 2.0}]
set band_p_top       [expr {$band_p_bottom + $band_p_width}]
set fine_p_bottom    [expr {$band_p_top + $pad_reach + $m1_space + $fine_pad_top}]
set y(vdd_top)       [expr {$fine_p_bottom + 3 * $pair_pitch + $pair_rows + $fine_pad_top + $m1_space}]
set block_height     [expr {$y(vdd_top) + $rail_width}]
set well_bottom      [expr {($stage_n_bottom + $stage_n_width + $stage_p_bottom) / 2.0}]

# A line driver's devices stand two to a half, each against a rail, so the
# narrower half sets their widest finger.
set lower_gap        [expr {$y(vss_mid) - $y(vss_low) - $rail_width}]
set upper_gap        [expr {$y(vdd_top) - $y(vdd_mid) - $rail_width}]
set finger_limit     [expr {floor((min($lower_gap, $upper_gap) - 2 * ($tie_clearance + $pad_reach) - $m1_space) * 5) / 10.0}]

proc track_y {name {k 0}} {
    global tracks track_bottom track_pitch
    set hits [lsearch -all -exact $tracks $name]
    return [expr {$track_bottom + [lindex $hits $k] * $track_pitch}]
}

# code lines on Metal3 over the band rows, in the drivers' order
proc line_y {line} {
    global drivers band_n_bottom band_p_bottom line_pitch_n line_pitch_p
    set k [lsearch -exact [lmap {d l w} $drivers {set l}] [string range $line 1 end]]
    if {$k < 0} {error "no code line $line"}
    if {[string index $line 0] eq "n"} {
        return [expr {$band_n_bottom + 0.5 + $k * $line_pitch_n}]
    }
    return [expr {$band_p_bottom + 0.4 + $k * $line_pitch_p}]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# mos places one device of the kit's generator by its diffusion: left edge
# x, bottom edge y, finger width w, with its gate contacts on the top or the
# bottom side. Generator gate contacts are used from 0.3 um up. Narrower
# devices come bare, and their gates are joined by a poly bar with one
# contact, because the generator's dogbone contacts stand 0.16 um from its
# gate bar (M1.b). A device's columns are counted from the left from 0.

set contact_gap      0.19     ;# gate edge to a source or drain contact centre
set dogbone_gap      0.22
set end_overhang     0.15     ;# end contact centre to the diffusion edge

proc pitch_of {w l} {
    global contact_gap dogbone_gap
    set gap [expr {$w < 0.3 ? $dogbone_gap : $contact_gap}]
    return [expr {$l + 2 * $gap}]
}

proc width_of {w l nf} {
    global end_overhang
    return [expr {$nf * [pitch_of $w $l] + 2 * $end_overhang}]
}

proc mos {name type w l nf x y side} {
    global geometry end_overhang
    set width [width_of $w $l $nf]
    set cx [expr {$x + $width / 2.0}]
    set cy [expr {$y + $w / 2.0}]
    dict set geometry $name [dict create x $x y $y w $w l $l nf $nf side $side width $width]
    if {$w < 0.3} {
        device $name $type $cx $cy 0 w $w l $l nf $nf guard 0 topc 0 botc 0 \
            viasrc 0 viadrn 0 viagate 0
        poly_bar $name
    } else {
        # The generator centres a device with its gate contacts on the
        # origin, so contacts on one side move the diffusion by 0.095 um.
        set top [expr {$side eq "top"}]
        set offset [expr {$top ? 0.095 : -0.095}]
        device $name $type $cx [expr {$cy + $offset}] 0 w $w l $l nf $nf guard 0 \
            topc $top botc [expr {!$top}] conn_gates 1 viasrc 0 viadrn 0 viagate 0
    }

    # the generator's own label on column 0 must agree with column_x
    set label [expr {$nf == 1 ? "D" : "D0"}]
    if {abs([px $name $label] - [column_x $name 0]) > 0.01} {
        error "$name: column 0 drawn at [px $name $label], computed [column_x $name 0]"
    }
}

proc geo {name key} {
    global geometry
    return [dict get $geometry $name $key]
}

proc column_x {name i} {
    global end_overhang
    return [expr {[geo $name x] + $end_overhang + $i * [pitch_of [geo $name w] [geo $name l]]}]
}

proc gate_x {name j} {
    return [expr {([column_x $name $j] + [column_x $name [expr {$j + 1}]]) / 2.0}]
}

proc top_of {name} {return [expr {[geo $name y] + [geo $name w]}]}
proc mid_of {name} {return [expr {[geo $name y] + [geo $name w] / 2.0}]}

# an inverter's drains joined over Metal2, returning the strap's x and top
proc drain_strap {nmos pmos} {
    global strap_width
    set x [column_x $nmos 1]
    set n [mid_of $nmos]
    set p [mid_of $pmos]
    square via1 $x $n 0.2
    square via1 $x $p 0.2
    path metal2 $strap_width $x $n $x $p
    return [list $x $p]
}

# centre of the Metal1 bar on the gate contacts
proc gate_y {name} {
    global gate_reach
    set sign [expr {[geo $name side] eq "top" ? 1 : -1}]
    if {[geo $name w] < 0.3} {return [expr {[mid_of $name] + $sign * 0.43}]}
    if {[geo $name side] eq "top"} {return [expr {[top_of $name] + $gate_reach}]}
    return [expr {[geo $name y] - $gate_reach}]
}

# Poly bar over the finger ends on the gate side of a bare device. It keeps
# 0.07 um from the dogbones.
proc poly_bar {name} {
    set sign [expr {[geo $name side] eq "top" ? 1 : -1}]
    set half [expr {[geo $name l] / 2.0}]
    set cy [mid_of $name]
    rect poly [expr {[gate_x $name 0] - $half}] [expr {$cy + $sign * 0.22}] \
        [expr {[gate_x $name [expr {[geo $name nf] - 1}]] + $half}] [expr {$cy + $sign * 0.62}]
}

# Gate contact with a via pad on the poly bar or the generator's gate bar,
# at x. The pad stands off the diffusion, so the source and drain straps keep
# their Metal1 spacing.
proc gate_pad {name x} {
    set g [gate_y $name]
    if {[geo $name w] < 0.3} {
        rect pc [expr {$x - 0.08}] [expr {$g - 0.08}] [expr {$x + 0.08}] [expr {$g + 0.08}]
        rect metal1 [expr {$x - 0.15}] [expr {$g - 0.16}] [expr {$x + 0.15}] [expr {$g + 0.16}]
        square via1 $x $g 0.2
        return $g
    }
    set sign [expr {[geo $name side] eq "top" ? 1 : -1}]
    set v [expr {$g + $sign * 0.07}]
    rect metal1 [expr {$x - 0.15}] [expr {$g - $sign * 0.08}] [expr {$x + 0.15}] [expr {$g + $sign * 0.22}]
    square via1 $x $v 0.2
    return $v
}

# Metal1 from the gate bar sideways to a strap at x, a via there
proc gate_to {name x} {
    set g [gate_y $name]
    set sign [expr {[geo $name side] eq "top" ? 1 : -1}]
    set edge [expr {$x < [geo $name x] ? [geo $name x] + 0.3 : [geo $name x] + [geo $name width] - 0.3}]
    if {[geo $name w] < 0.3} {
        set edge [gate_x $name 0]
        rect pc [expr {$edge - 0.08}] [expr {$g - 0.08}] [expr {$edge + 0.08}] [expr {$g + 0.08}]
        rect metal1 [expr {$edge - 0.15}] [expr {$g - 0.16}] [expr {$edge + 0.15}] [expr {$g + 0.16}]
        path metal1 0.16 $edge $g $x $g
        via_stack $x $g 1 2
        return
    }
    path metal1 0.16 $edge $g $x $g
    via_stack $x [expr {$g + $sign * 0.07}] 1 2
}

# Metal1 from the chosen columns straight to y (a rail or a node bar)
proc columns_to {name columns y} {
    foreach i $columns {
        set x [column_x $name $i]
        rect metal1 [expr {$x - 0.13}] [mid_of $name] [expr {$x + 0.13}] $y
    }
}

# y of a device's drain bar. On a device under 0.5 um the via sits off its
# contact, away from the gate, on a Metal1 pad that gives it its end caps.
proc drain_y {name} {
    set sign [expr {[geo $name side] eq "top" ? 1 : -1}]
    if {[geo $name w] < 0.5} {return [expr {[mid_of $name] - $sign * 0.12}]}
    return [mid_of $name]
}

# Metal2 bar at y over the chosen columns, with a via on each, on to x
proc columns_bar {name columns y x} {
    global strap_width
    set xs [list $x]
    foreach i $columns {
        set cx [column_x $name $i]
        if {[geo $name w] < 0.5} {
            set sign [expr {$y < [mid_of $name] ? -1 : 1}]
            rect metal1 [expr {$cx - 0.13}] [expr {$y + $sign * 0.15}] [expr {$cx + 0.13}] [mid_of $name]
        }
        square via1 $cx $y 0.2
        lappend xs $cx
    }
    path metal2 $strap_width [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
}

proc evens {nf} {
    set list {}
    for {set i 0} {$i <= $nf} {incr i 2} {lappend list $i}
    return $list
}

proc odds {nf} {
    set list {}
    for {set i 1} {$i <= $nf} {incr i 2} {lappend list $i}
    return $list
}

proc all_columns {nf} {
    set list {}
    for {set i 0} {$i <= $nf} {incr i} {lappend list $i}
    return $list
}

# ----------------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------------

# Metal1 rail with its substrate or well tie under it
proc rail {x1 x2 bottom kind} {
    global rail_width
    set top [expr {$bottom + $rail_width}]
    rect metal1 $x1 $bottom $x2 $top
    if {$kind eq "vss"} {
        rect psd [expr {$x1 + 0.3}] [expr {$bottom + 0.26}] [expr {$x2 - 0.3}] [expr {$top - 0.26}]
        rect psc [expr {$x1 + 0.37}] [expr {$bottom + 0.33}] [expr {$x2 - 0.37}] [expr {$top - 0.33}]
    } else {
        rect nsd [expr {$x1 + 0.3}] [expr {$bottom + 0.26}] [expr {$x2 - 0.3}] [expr {$top - 0.26}]
        rect nsc [expr {$x1 + 0.37}] [expr {$bottom + 0.33}] [expr {$x2 - 0.37}] [expr {$top - 0.33}]
    }
}

# ----------------------------------------------------------------------------
# Column
# ----------------------------------------------------------------------------
# One stage with its node's banks and its buffer, from the column's left
# edge x0. Every column is drawn alike, and only the tracks it takes its
# input, output and enable from differ.

# fine rows of each half, from the band row outwards: units of each bit
set fine_rows {
    {0 1 2}  3  4  4  5  5  5  5
}

# jog x of each bit in a column, each inside its device's gate bar
#   bit  x
set jog_x {
    f0   1.55
    b0   2.15
    f5   3.085
    f1   3.9
    b1   4.7
    f4   5.665
    f2   7.3
    f3   8.245
    b2   9.5
}

# stage and buffer x from the column's edge
set x_in             2.43     ;# input strap
set x_en             7.3      ;# enable strap
set x_buffer_in      8.4
set x_buffer_mid     10.05
set buffer_1         8.8      ;# left diffusion edges of the buffer's inverters
set buffer_2         10.395

proc bank_units {bit} {
    return [expr {1 << [string range $bit 1 end]}]
}

# one fine row at centre y, its gate on side and its node bar at bar_y:
# its devices from left to right
proc fine_row {prefix type w units_list cy side bar_y x0} {
    global device_left fine_fingers
    set x [expr {$x0 + $device_left}]
    set names {}
    foreach bit $units_list {
        set nf [expr {[llength $units_list] > 1 ? (1 << $bit) : $fine_fingers}]
        set name ${prefix}_f$bit
        mos $name $type $w 0.85 $nf $x [expr {$cy - $w / 2.0}] $side
        columns_to $name [all_columns $nf] $bar_y
        set x [expr {$x + [width_of $w 0.85 $nf] + 0.6}]
        lappend names $name f$bit
    }
    return $names
}

# a bank half: fine rows and the band row, each row's node bar to the spine
proc bank {half c x0} {
    global fine_rows jog_x bar_drop bar_width spine_x device_left strap_width
    global fine_n_bottom fine_p_bottom band_n_bottom band_p_bottom band_n_width band_p_width
    global pair_pitch pair_rows
    if {$half eq "n"} {
        set type sg13_lv_nmos
        set fine_w 0.2
        set band_w $band_n_width
        set band_bottom $band_n_bottom
    } else {
        set type sg13_lv_pmos
        set fine_w 0.15
        set band_w $band_p_width
        set band_bottom $band_p_bottom
    }
    set spine [expr {$x0 + $spine_x}]
    set gates {}
    set bars {}

    # Fine rows in pairs about a shared node bar, the gates outside. The n
    # half's pairs count down from the band, the p half's up, and the row
    # of each pair nearer the band comes first in the table.
    for {set pair 0} {$pair < 4} {incr pair} {
        if {$half eq "n"} {
            set low [expr {$fine_n_bottom + (3 - $pair) * $pair_pitch}]
            set rows [list [expr {2 * $pair}] top [expr {$low + $pair_rows}] [expr {2 * $pair + 1}] bottom $low]
        } else {
            set low [expr {$fine_p_bottom + $pair * $pair_pitch}]
            set rows [list [expr {2 * $pair}] bottom $low [expr {2 * $pair + 1}] top [expr {$low + $pair_rows}]]
        }
        set bar [expr {$low + $pair_rows / 2.0}]
        foreach {k side cy} $rows {
            set units [lindex $fine_rows $k]
            foreach {name bit} [fine_row x${half}_${c}_$k $type $fine_w $units $cy $side $bar $x0] {
                lappend gates $name $bit
            }
        }
        lappend bars $bar
    }

    # band row: b0, b1 and b2 side by side
    set x [expr {$x0 + $device_left}]
    foreach bit {b0 b1 b2} {
        set nf [bank_units $bit]
        set name x${half}_${c}_$bit
        mos $name $type $band_w 1.0 $nf $x $band_bottom top
        columns_to $name [all_columns $nf] [expr {$band_bottom - $bar_drop}]
        lappend gates $name $bit
        set x [expr {$x + [width_of $band_w 1.0 $nf] + 0.6}]
    }
    lappend bars [expr {$band_bottom - $bar_drop}]

    # node bars to the spine
    set bar_end [expr {$x0 + $::column_pitch - 0.6}]
    foreach bar $bars {
        rect metal1 [expr {$spine - 0.15}] [expr {$bar - $bar_width / 2.0}] \
            $bar_end [expr {$bar + $bar_width / 2.0}]
        square via1 $spine $bar 0.2
    }

    # gate jogs on Metal2 to the code lines
    foreach {name bit} $gates {
        set x [expr {$x0 + [dict get $jog_x $bit]}]
        set from [gate_pad $name $x]
        if {$half eq "n"} {set to [line_y n$bit]} else {set to [line_y p$bit]}
        path metal2 $strap_width $x $from $x $to
        via_stack $x $to 2 3
    }
    set bar_length [expr {[llength $bars] * ($bar_end - $spine + 0.15)}]
    return [list [tcl::mathfunc::min {*}$bars] [tcl::mathfunc::max {*}$bars] $bar_length]
}

proc stage_column {c x0 input output enable buffer_out} {
    global spine_x device_left strap_width stage_n_bottom stage_p_bottom
    global y rail_width x_in x_en x_buffer_in x_buffer_mid buffer_1 buffer_2 block_height
    global ring_wire
    set spine [expr {$x0 + $spine_x}]
    set vss_top [expr {$y(vss_mid) + $rail_width}]
    set vdd_bottom $y(vdd_mid)

    lassign [bank n $c $x0] n_low n_high n_bars
    lassign [bank p $c $x0] p_low p_high p_bars

    # stage NMOS: input pair then the enable switch, mid between them
    set left [expr {$x0 + $device_left}]
    mos xni_$c sg13_lv_nmos 2.0 0.26 4 $left $stage_n_bottom top
    mos xne_$c sg13_lv_nmos 2.0 0.13 6 [expr {$left + [geo xni_$c width] + 0.6}] $stage_n_bottom top
    columns_to xne_$c [evens 6] $vss_top
    columns_bar xni_$c [odds 4] [expr {$stage_n_bottom + 1.5}] $spine
    columns_bar xni_$c [evens 4] [expr {$stage_n_bottom + 0.5}] [column_x xne_$c 5]
    columns_bar xne_$c [odds 6] [expr {$stage_n_bottom + 0.5}] [column_x xni_$c 0]

    # stage PMOS: input device then the enable pull-up, drains to the spine
    mos xpi_$c sg13_lv_pmos 3.5 0.26 8 $left $stage_p_bottom bottom
    mos xpe_$c sg13_lv_pmos 1.0 0.13 1 [expr {$x0 + $x_en - [width_of 1.0 0.13 1] / 2.0}] $stage_p_bottom bottom
    columns_to xpi_$c [evens 8] $vdd_bottom
    columns_to xpe_$c {1} $vdd_bottom
    set p_drains [expr {$stage_p_bottom + 0.5}]
    columns_bar xpi_$c [odds 8] $p_drains $spine
    columns_bar xpe_$c {0} $p_drains $spine

    # input and enable straps across the tracks
    set x [expr {$x0 + $x_in}]
    path metal2 $strap_width $x [gate_pad xni_$c $x] $x [gate_pad xpi_$c $x]
    via_stack $x [track_y $input] 2 3
    set x [expr {$x0 + $x_en}]
    path metal2 $strap_width $x [gate_pad xne_$c $x] $x [gate_pad xpe_$c $x]
    via_stack $x [track_y $enable] 2 3

    # node spine from the lowest bank bar to the highest
    path metal2 $strap_width $spine $n_low $spine $p_high
    via_stack $spine [track_y $output] 2 3

    # buffer: two inverters, sources on the left, drains on the right
    set b1 [expr {$x0 + $buffer_1}]
    set b2 [expr {$x0 + $buffer_2}]
    mos xbn1_$c sg13_lv_nmos 0.6  0.13 1 $b1 $stage_n_bottom top
    mos xbp1_$c sg13_lv_pmos 0.9  0.13 1 $b1 $stage_p_bottom bottom
    mos xbn2_$c sg13_lv_nmos 1.5  0.13 1 $b2 $stage_n_bottom top
    mos xbp2_$c sg13_lv_pmos 2.25 0.13 1 $b2 $stage_p_bottom bottom
    foreach name [list xbn1_$c xbn2_$c] {columns_to $name {0} $vss_top}
    foreach name [list xbp1_$c xbp2_$c] {columns_to $name {0} $vdd_bottom}

    set x [expr {$x0 + $x_buffer_in}]
    gate_to xbn1_$c $x
    gate_to xbp1_$c $x
    path metal2 $strap_width $x [expr {[gate_y xbn1_$c] + 0.07}] $x [expr {[gate_y xbp1_$c] - 0.07}]
    via_stack $x [track_y $output] 2 3

    lassign [drain_strap xbn1_$c xbp1_$c] mid_x
    set x [expr {$x0 + $x_buffer_mid}]
    gate_to xbn2_$c $x
    gate_to xbp2_$c $x
    path metal2 $strap_width $x [expr {[gate_y xbn2_$c] + 0.07}] $x [expr {[gate_y xbp2_$c] - 0.07}]

    # the first output to the second inverter's gates, on Metal1 under the tracks
    set jumper [track_y vss 0]
    path metal1 $strap_width $mid_x $jumper $x $jumper
    square via1 $mid_x $jumper 0.2
    square via1 $x $jumper 0.2

    # output to the top edge on Metal4
    lassign [drain_strap xbn2_$c xbp2_$c] out_x p_out
    via_stack $out_x $p_out 2 4
    path metal4 $strap_width $out_x $p_out $out_x [expr {$block_height - 0.15}]
    if {$buffer_out eq "ck_dco"} {
        port_label ck_dco metal4 $out_x [expr {$block_height - 0.2}] 14
    }

    # ring wire of this column's node, for the log
    dict set ring_wire $output spine [expr {$p_high - $n_low}]
    dict set ring_wire $output bars [expr {$n_bars + $p_bars}]
    dict set ring_wire $output buffer [expr {[gate_y xbp1_$c] - [gate_y xbn1_$c] - 0.14}]
    dict set ring_wire $input strap [expr {[gate_y xpi_$c] - [gate_y xni_$c] - 0.14}]
}

# ----------------------------------------------------------------------------
# Line drivers and enable delay
# ----------------------------------------------------------------------------
# Each driver is a slice: the input strap and the gn strap on its left, the
# gp strap on its right, and its four devices between them, each against a
# rail. Each device reaches its straps in Metal1 from its gate bar and in
# Metal2 from its drains, so no strap crosses another.

# fingers of a width, none wider than the finger limit and each on the
# 10 nm grid
proc fingers {w} {
    global finger_limit
    set nf [expr {int(ceil($w / $finger_limit - 1e-9))}]
    while {abs(round(double($w) / $nf * 100) - double($w) / $nf * 100) > 1e-6} {incr nf}
    return $nf
}

# one device of a slice against a rail: at bottom y, or with its top at y
proc slice_device {device left y from side rail} {
    global rail_width
    lassign $device name type w l
    set nf [fingers $w]
    set wf [expr {double($w) / $nf}]
    if {$from eq "top"} {set y [expr {$y - $wf}]}
    mos $name $type $wf $l $nf $left $y $side
    columns_to $name [evens $nf] [expr {$rail + $rail_width / 2.0}]
    return $name
}

# One slice from x0. The devices are {name type w l}: the NMOS and PMOS of
# the first inverter (input to first output), those of the second (first
# output to second output), and an optional NMOS gate load on the first
# output. Returns the slice's right edge and its three straps' x.
proc slice {x0 n1 p1 n2 p2 load first_y second_y} {
    global strap_width y rail_width tie_clearance
    set in_x [expr {$x0 + 0.3}]
    set first_x [expr {$x0 + 0.9}]
    set left [expr {$x0 + 1.3}]
    set widest 0
    foreach device [list $n1 $n2 $p2 $p1] {
        lassign $device name type w l
        set nf [fingers $w]
        set widest [expr {max($widest, [width_of [expr {double($w) / $nf}] $l $nf])}]
    }
    if {$load ne ""} {
        lassign $n2 name type w l
        set widest [expr {max($widest, [width_of $w $l 1] + 0.5 + [width_of [lindex $load 2] [lindex $load 3] 1])}]
    }
    set second_x [expr {$left + $widest + 0.3}]
    set low_top [expr {$y(vss_low) + $rail_width + $tie_clearance}]
    set mid_bottom [expr {$y(vss_mid) - $tie_clearance}]
    set vdd_top [expr {$y(vdd_mid) + $rail_width + $tie_clearance}]
    set top_bottom [expr {$y(vdd_top) - $tie_clearance}]

    # first inverter: NMOS on the low rail, PMOS under the top rail
    set name [slice_device $n1 $left $low_top bottom top $y(vss_low)]
    gate_to $name $in_x
    set in_low [gate_y $name]
    set first_low [drain_y $name]
    columns_bar $name [odds [geo $name nf]] $first_low $first_x
    set name [slice_device $p1 $left $top_bottom top bottom $y(vdd_top)]
    gate_to $name $in_x
    set in_high [gate_y $name]
    set first_high [drain_y $name]
    columns_bar $name [odds [geo $name nf]] $first_high $first_x

    # second inverter: NMOS under the middle vss rail, PMOS on the middle vdd rail
    set name [slice_device $n2 $left $mid_bottom top bottom $y(vss_mid)]
    gate_to $name $first_x
    set second_low [drain_y $name]
    columns_bar $name [odds [geo $name nf]] $second_low $second_x
    set name [slice_device $p2 $left $vdd_top bottom top $y(vdd_mid)]
    gate_to $name $first_x
    set second_high [drain_y $name]
    columns_bar $name [odds [geo $name nf]] $second_high $second_x

    # gate load beside the second NMOS, all its columns on the rail
    if {$load ne ""} {
        set x [expr {$left + [geo [lindex $n2 0] width] + 0.5}]
        lassign $load name type w l
        mos $name $type $w $l 1 $x [expr {$mid_bottom - $w}] bottom
        columns_to $name {0 1} [expr {$y(vss_mid) + $rail_width / 2.0}]
        gate_to $name $first_x
        foreach layer {metal1 metal2} {
            path $layer 0.4 $first_x [gate_y $name] $first_x [gate_y [lindex $n2 0]]
        }
    }

    # the input strap from the low rail's side, where the input lines enter
    path metal2 $strap_width $in_x $low_top $in_x $in_high
    path metal2 $strap_width $first_x [expr {min($first_low, $first_y)}] $first_x [expr {max($first_high, $first_y)}]
    path metal2 $strap_width $second_x [expr {min($second_low, $second_y)}] $second_x [expr {max($second_high, $second_y)}]
    return [list [expr {$second_x + 0.45}] $in_x $first_x $second_x]
}

# input port on Metal4 from the left edge to an input strap
proc input_line {port x} {
    global left_edge input_y strap_width
    set y [dict get $input_y $port]
    path metal4 $strap_width [expr {$left_edge + 0.15}] $y $x $y
    via_stack $x $y 2 4
}

# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

set ports {en band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 n0 n1 n2 ck_dco vdd vss}
set input_y [dict create]
set k 0
foreach port [lrange $ports 0 9] {
    dict set input_y $port [expr {$fine_n_bottom + 4.0 + $k * $input_pitch}]
    incr k
}

set geometry [dict create]
load dco
set ring_wire [dict create]
set x 0.0
set left_edge $x

# enable delay: a slow inverter, its gate load, then an output inverter
lassign [slice $x \
    {xden1 sg13_lv_nmos 0.15 1.2} {xdep1 sg13_lv_pmos 0.3 1.0} \
    {xden2 sg13_lv_nmos 0.5 0.13} {xdep2 sg13_lv_pmos 0.75 0.13} \
    {xdec sg13_lv_nmos 1.0 1.0} [track_y en_late] [track_y en_late]] x in_x slow_x out_x
input_line en $in_x
via_stack $in_x [track_y en] 2 3
via_stack $out_x [track_y en_late] 2 3
set en_start $in_x
set en_late_start $out_x

# line drivers, each input from the table above
foreach {driver bit wn} $drivers port $code_bits {
    set wp [expr {1.5 * $wn}]
    lassign [slice $x \
        [list ${driver}_n1 sg13_lv_nmos $wn 0.13] [list ${driver}_p1 sg13_lv_pmos $wp 0.13] \
        [list ${driver}_n2 sg13_lv_nmos $wn 0.13] [list ${driver}_p2 sg13_lv_pmos $wp 0.13] \
        {} [line_y n$bit] [line_y p$bit]] x in_x gn_x gp_x
    input_line $port $in_x
    set line_start(n$bit) $gn_x
    set line_start(p$bit) $gp_x
    via_stack $gn_x [line_y n$bit] 2 3
    via_stack $gp_x [line_y p$bit] 2 3
}

# Columns. The first stands 1 um clear of the last driver's gp strap, which
# beside its spine added 1.3 fF to n1.
set columns_left [expr {$x + 1.0}]
set k 0
foreach {stage input output enable buffer_out} $columns {
    stage_column c$k [expr {$columns_left + $k * $column_pitch}] $input $output $enable $buffer_out
    incr k
}
set columns_right [expr {$columns_left + 3 * $column_pitch}]
set right_edge [expr {$columns_right + 1.8}]

# code lines from their drivers across the three columns
foreach {driver bit wn} $drivers {
    foreach half {n p} {
        set line_at [line_y $half$bit]
        path metal3 $strap_width $line_start($half$bit) $line_at [expr {$columns_right - 3.0}] $line_at
    }
}

# enable lines to the last column each drives
set last_late [expr {$columns_left + $x_en}]
set last_en [expr {$columns_left + 2 * $column_pitch + $x_en}]
path metal3 $strap_width $en_late_start [track_y en_late] $last_late [track_y en_late]
path metal3 $strap_width $en_start [track_y en] $last_en [track_y en]

# node tracks and shields, all from the first column to the right edge
set track_left [expr {$columns_left + 0.2}]
foreach name {n0 n1 n2} {
    path metal3 $strap_width $track_left [track_y $name] [expr {$right_edge - 0.15}] [track_y $name]
}
for {set k 0} {$k < 4} {incr k} {
    path metal3 $strap_width $track_left [track_y vss $k] [expr {$right_edge - 0.15}] [track_y vss $k]
}

# rails, wells and the straps that join them at the right edge
foreach {name kind} {vss_low vss vss_mid vss vdd_mid vdd vdd_top vdd} {
    rail $left_edge $right_edge $y($name) $kind
}
rect nwell $left_edge $well_bottom $right_edge $block_height

set vss_x [expr {$columns_right + 0.5}]
path metal2 $strap_width $vss_x [expr {$rail_width / 2.0}] $vss_x [track_y vss 3]
via_stack $vss_x [expr {$rail_width / 2.0}] 1 2
via_stack $vss_x [expr {$y(vss_mid) + $rail_width / 2.0}] 1 2
for {set k 0} {$k < 4} {incr k} {via_stack $vss_x [track_y vss $k] 2 3}
set vdd_x [expr {$columns_right + 1.2}]
path metal2 $strap_width $vdd_x [expr {$y(vdd_mid) + $rail_width / 2.0}] $vdd_x [expr {$y(vdd_top) + $rail_width / 2.0}]
via_stack $vdd_x [expr {$y(vdd_mid) + $rail_width / 2.0}] 1 2
via_stack $vdd_x [expr {$y(vdd_top) + $rail_width / 2.0}] 1 2

# ports in the subcircuit's order
set k 1
foreach port [lrange $ports 0 9] {
    port_label $port metal4 [expr {$left_edge + 0.2}] [dict get $input_y $port] $k
    incr k
}
foreach name {n0 n1 n2} {
    port_label $name metal3 [expr {$right_edge - 0.3}] [track_y $name] $k
    incr k
}
port_label vdd metal1 [expr {$left_edge + 0.5}] [expr {$y(vdd_top) + $rail_width / 2.0}] 15
port_label vss metal1 [expr {$left_edge + 0.5}] [expr {$rail_width / 2.0}] 16

# ----------------------------------------------------------------------------
# Ring wire
# ----------------------------------------------------------------------------

set track_length [expr {$right_edge - 0.15 - $track_left}]
puts "ring wire of each node in um: Metal3 track, Metal2 spine and straps, Metal1 bank bars"
foreach name {n0 n1 n2} {
    set w [dict get $ring_wire $name]
    set routed [expr {$track_length + [dict get $w spine] + [dict get $w strap] + [dict get $w buffer]}]
    puts [format "  %s  track %.2f  spine %.2f  input strap %.2f  buffer strap %.2f  routed %.2f  bars %.2f" \
        $name $track_length [dict get $w spine] [dict get $w strap] [dict get $w buffer] $routed [dict get $w bars]]
}
puts [format "dco: %.2f by %.2f um" [expr {$right_edge - $left_edge}] $block_height]

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

file mkdir build/layout
load dco
gds write build/layout/dco.gds
quit -noprompt
