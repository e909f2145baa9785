# SEGMENT SIZE
set segment_w 5.4
set segment_l 20

# PLACEMENT, TOP ROW FIRST
# Digits are the cell (7 is the reference), "-" a dummy. Each cell has one segment in each
# row, placed point-symmetric about the array centre.
set placement {
    {- - - - - - - - - -}
    {- 7 6 5 4 3 2 1 0 -}
    {- 3 2 1 0 7 6 5 4 -}
    {- 4 5 6 7 0 1 2 3 -}
    {- 0 1 2 3 4 5 6 7 -}
    {- - - - - - - - - -}
}

# GENERATOR GEOMETRY
# The nfet_01v8 generator puts the source and drain strips 0.145 um outside the gate and the
# gate contact strips 0.275 um outside the diffusion, with its guard ring around them.
set source_x [expr {-($segment_l / 2.0 + 0.145)}]
set drain_x [expr {$segment_l / 2.0 + 0.145}]
set gate_strip_y [expr {$segment_w / 2.0 + 0.275}]
set ring_half_l [expr {$segment_l / 2.0 + 0.8}]
set ring_half_w [expr {$segment_w / 2.0 + 0.87}]

# TRACKS AND SPINES
set track_width 0.34
set track_pitch 0.66
set stub_width 0.3
set spine_width 0.4
set spine_pitch 0.8
set rail_width 1.0
set bus_width 2.0
set tap_gap 0.4

set drain_tracks 8
set shield_y [expr {max(($drain_tracks / 2.0 + 0.5) * $track_pitch, $gate_strip_y)}]
set gate_y [expr {$shield_y + $track_pitch}]
set drain_reach [expr {($drain_tracks / 2.0 - 0.5) * $track_pitch + $track_width / 2.0}]

set column_pitch [expr {2 * $ring_half_l + $tap_gap}]
set row_pitch [expr {max(2 * $ring_half_w + $tap_gap, $shield_y + $gate_y + $track_width + 0.32)}]
set rows [llength $placement]
set columns [llength [lindex $placement 0]]

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    paint $layer
}

# The generator's metal1 strips are narrower than a via1, so each via1 gets a metal1 pad
# that runs on past it along y.
proc via {layer x y} {
    set half [expr {$layer eq "via1" ? 0.13 : 0.14}]
    if {$layer eq "via1"} {
        rect metal1 [expr {$x - $half}] [expr {$y - $half - 0.1}] [expr {$x + $half}] [expr {$y + $half + 0.1}]
    }
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hline {layer y x1 x2 width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vline {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc pin {name layer x y} {
    box [on_grid [expr {$x - 0.15}]] [on_grid [expr {$y - 0.15}]] [on_grid [expr {$x + 0.15}]] [on_grid [expr {$y + 0.15}]]
    label $name FreeSans 0.3 0 0 0 center $layer
    port make
}

proc row_y {row} {
    global rows row_pitch
    return [expr {($rows - 1 - $row - ($rows - 1) / 2.0) * $row_pitch}]
}

proc column_x {column} {
    global columns column_pitch
    return [expr {($column - ($columns - 1) / 2.0) * $column_pitch}]
}

proc track_y {index} {
    global drain_tracks track_pitch
    return [expr {($index - ($drain_tracks - 1) / 2.0) * $track_pitch}]
}

# DEVICE
# A fixed seed keeps the generated cell name, so repeated builds give the same GDS.
random seed 1
units microns
cellname create dac_array
load dac_array
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 segment_template w $segment_w l $segment_l nf 1 m 1
set device [lindex [cellname list children dac_array] 0]
select cell segment_template
delete

set array_left [expr {[column_x 0] - $column_pitch / 2.0}]
set array_right [expr {[column_x [expr {$columns - 1}]] + $column_pitch / 2.0}]
set array_bottom [expr {[row_y [expr {$rows - 1}]] - $row_pitch / 2.0}]
set array_top [expr {[row_y 0] + $row_pitch / 2.0}]

# SEGMENTS
# Every segment has the same stubs, so each drain track crosses the same metal in every column.
# Dummies tie gate and drain to the source in metal1 and get no gate or drain via.
for {set row 0} {$row < $rows} {incr row} {
    set y [row_y $row]
    for {set column 0} {$column < $columns} {incr column} {
        set x [column_x $column]
        set cell [lindex $placement $row $column]
        getcell $device child 0 0 parent [on_grid $x] [on_grid $y]
        identify [expr {$cell eq "-" ? "dummy_r${row}_c${column}" : "cell${cell}_r${row}_c${column}"}]

        # source to its own guard ring, which is the body tie
        rect locali [expr {$x - $ring_half_l + 0.1}] [expr {$y - 0.4}] [expr {$x + $source_x}] [expr {$y + 0.4}]

        vline metal2 [expr {$x + $source_x}] [expr {$y - $shield_y - 0.2}] [expr {$y + $shield_y + 0.2}] $stub_width
        via via1 [expr {$x + $source_x}] $y
        via via2 [expr {$x + $source_x}] [expr {$y - $shield_y}]
        via via2 [expr {$x + $source_x}] [expr {$y + $shield_y}]

        vline metal2 [expr {$x + $drain_x}] [expr {$y - $drain_reach - 0.1}] [expr {$y + $drain_reach + 0.1}] $stub_width
        via via1 [expr {$x + $drain_x}] $y

        if {$cell eq "-"} {
            rect metal1 [expr {$x + $source_x - 0.115}] [expr {$y + $gate_strip_y - 0.4}] \
                [expr {$x + $source_x + 0.3}] [expr {$y + $gate_strip_y + 0.115}]
            rect metal1 [expr {$x + $drain_x - 0.3}] [expr {$y + $gate_strip_y - 0.4}] \
                [expr {$x + $drain_x + 0.115}] [expr {$y + $gate_strip_y + 0.115}]
        } else {
            via via2 [expr {$x + $drain_x}] [expr {$y + [track_y $cell]}]
            vline metal2 $x [expr {$y + $gate_strip_y - 0.2}] [expr {$y + $gate_y + 0.2}] $stub_width
            via via1 $x [expr {$y + $gate_strip_y}]
            via via2 $x [expr {$y + $gate_y}]
        }
    }
}

# SPINE POSITIONS
# vss rails sit next to the array on both sides. The drain spines lie between two vss
# shields on the right, so every drain spine has the same neighbours, and the gate line has
# a spine at each outer edge.
set left_rail [expr {$array_left - 1.0 - $rail_width / 2.0}]
set left_gate [expr {$left_rail - $rail_width / 2.0 - 1.0}]
set right_rail [expr {$array_right + 1.0 + $rail_width / 2.0}]
set left_shield [expr {$right_rail + $rail_width / 2.0 + $spine_pitch}]
set first_drain [expr {$left_shield + $spine_pitch}]
set right_shield [expr {$first_drain + $drain_tracks * $spine_pitch}]
set track_end [expr {$right_shield + $spine_width / 2.0 + 0.5}]
set right_gate [expr {$track_end + 1.0}]

# ROW TRACKS
set active_rows {}
for {set row 0} {$row < $rows} {incr row} {
    set y [row_y $row]
    hline metal3 [expr {$y - $shield_y}] [expr {$left_rail - $rail_width / 2.0}] $track_end $track_width
    hline metal3 [expr {$y + $shield_y}] [expr {$left_rail - $rail_width / 2.0}] $track_end $track_width
    foreach x [list $left_rail $right_rail $left_shield $right_shield] {
        via via2 $x [expr {$y - $shield_y}]
        via via2 $x [expr {$y + $shield_y}]
    }
    if {[string map {"-" "" " " ""} [lindex $placement $row]] eq ""} {
        continue
    }
    lappend active_rows $row
    for {set index 0} {$index < $drain_tracks} {incr index} {
        hline metal3 [expr {$y + [track_y $index]}] $array_left $track_end $track_width
        via via2 [expr {$first_drain + $index * $spine_pitch}] [expr {$y + [track_y $index]}]
    }
    hline metal3 [expr {$y + $gate_y}] [expr {$left_gate - $spine_width / 2.0}] [expr {$right_gate + $spine_width / 2.0}] $track_width
    via via2 $left_gate [expr {$y + $gate_y}]
    via via2 $right_gate [expr {$y + $gate_y}]
}

# SPINES
set top_track [expr {[row_y 0] + $shield_y + $track_width}]
set bottom_track [expr {[row_y [expr {$rows - 1}]] - $shield_y - $track_width}]
set vss_bus_y [expr {$array_bottom - 1.0 - $bus_width / 2.0}]
set vbn_bus_y [expr {$array_top + 1.0 + $bus_width / 2.0}]
set label_y [expr {$vbn_bus_y + $bus_width / 2.0 + 1.0}]

vline metal2 $left_rail [expr {$vss_bus_y - $bus_width / 2.0}] $top_track $rail_width
vline metal2 $right_rail [expr {$vss_bus_y - $bus_width / 2.0}] $top_track $rail_width
foreach x [list $left_shield $right_shield] {
    vline metal2 $x [expr {$vss_bus_y - $bus_width / 2.0}] [expr {$label_y + 0.5}] $spine_width
}
hline metal3 $vss_bus_y [expr {$left_rail - $rail_width / 2.0}] [expr {$right_shield + $spine_width / 2.0}] $bus_width
foreach x [list $left_rail $right_rail $left_shield $right_shield] {
    via via2 $x $vss_bus_y
}

for {set index 0} {$index < $drain_tracks} {incr index} {
    vline metal2 [expr {$first_drain + $index * $spine_pitch}] $bottom_track [expr {$label_y + 0.5}] $spine_width
}

set lowest_gate [expr {[row_y [lindex $active_rows end]] + $gate_y - $track_width}]
vline metal2 $left_gate $lowest_gate [expr {$vbn_bus_y + $bus_width / 2.0}] $spine_width
vline metal2 $right_gate $lowest_gate [expr {$vbn_bus_y + $bus_width / 2.0}] $spine_width
hline metal3 $vbn_bus_y [expr {$left_gate - $spine_width / 2.0}] [expr {$right_gate + $spine_width / 2.0}] $bus_width
via via2 $left_gate $vbn_bus_y
via via2 $right_gate $vbn_bus_y

# PORTS
for {set index 0} {$index < $drain_tracks} {incr index} {
    pin d$index metal2 [expr {$first_drain + $index * $spine_pitch}] $label_y
}
pin vbn metal3 [expr {($left_gate + $right_gate) / 2.0}] $vbn_bus_y
pin vss metal3 [expr {($left_rail + $right_shield) / 2.0}] $vss_bus_y

select top cell
gds write dac_array.gds
quit -noprompt
