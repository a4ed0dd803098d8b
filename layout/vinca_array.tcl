set netlist_path spice/vinca_array.spice
set out_dir build/layout
set cell vinca_array

# NETLIST
# Every unit, dummy and switch pair is placed as scripts/gen_array.py typed it into the netlist.
# A unit is strapped to the common node that its cascode drain names there.

proc size_of {line key} {
    regexp "$key=(\[0-9.\]+)" $line -> value
    return $value
}

proc frame_index {text} {
    scan $text %d value
    return $value
}

set ports {}
set units {}
set dummies {}
set pairs {}
set stream [open $netlist_path]
foreach line [split [read $stream] "\n"] {
    if {[regexp {^\.subckt vinca_array (.*)$} $line -> names]} {
        set ports $names
    } elseif {[regexp {^xswitch_(outp|outn)_([a-z0-9]+) (\S+) (\S+) (\S+) } $line -> side owner drain gate source]} {
        if {$side eq "outp"} {
            lappend pairs $owner
            set pair_gate($owner,outp) $gate
        } else {
            set pair_gate($owner,outn) $gate
        }
        set pair_common($owner) $source
        set pair_width($owner) [size_of $line w]
        set pair_length($owner) [size_of $line l]
    } elseif {[regexp {^xsource_([a-z0-9]+)_r(\d+)_c(\d+) } $line -> owner row column]} {
        set source_size [list [size_of $line w] [size_of $line l]]
    } elseif {[regexp {^xcascode_([a-z0-9]+)_r(\d+)_c(\d+) (\S+) } $line -> owner row column drain]} {
        lappend units [list [frame_index $row] [frame_index $column] $owner $drain]
        set cascode_size [list [size_of $line w] [size_of $line l]]
    } elseif {[regexp {^xdummy_source_r(\d+)_c(\d+) } $line -> row column]} {
        lappend dummies [list [frame_index $row] [frame_index $column]]
    }
}
close $stream
if {[llength $ports] == 0 || [llength $units] == 0 || [llength $pairs] == 0 || [llength $dummies] == 0} {
    puts stderr "vinca_array: no ports, units, dummies or switch pairs in $netlist_path"
    exit 1
}
lassign $source_size unit_width source_length
lassign $cascode_size cascode_width cascode_length
if {$unit_width != $cascode_width} {
    puts stderr "vinca_array: source and cascode widths differ, so they cannot share one strip"
    exit 1
}

set frame 0
foreach position [concat $units $dummies] {
    set frame [expr {max($frame, [lindex $position 0] + 1, [lindex $position 1] + 1)}]
}

# UNIT GEOMETRY
# One diffusion strip a unit: vss contact, source gate, bare drain node, cascode gate, common contact.
set contact_end 0.3
set bare_drain 0.3
set source_gate_bottom $contact_end
set source_gate_top [expr {$source_gate_bottom + $source_length}]
set cascode_gate_bottom [expr {$source_gate_top + $bare_drain}]
set cascode_gate_top [expr {$cascode_gate_bottom + $cascode_length}]
set strip_top [expr {$cascode_gate_top + $contact_end}]
set source_gate_middle [expr {($source_gate_bottom + $source_gate_top) / 2}]
set cascode_gate_middle [expr {($cascode_gate_bottom + $cascode_gate_top) / 2}]

set column_gap 1.0
set column_pitch [expr {$unit_width + $column_gap}]
set row_pitch [expr {$strip_top + 0.6}]
set frame_width [expr {($frame - 1) * $column_pitch + $unit_width}]
set frame_height [expr {($frame - 1) * $row_pitch + $strip_top}]

# Rail of each frame row, under the vss contacts
set rail_bottom -0.35
set rail_top 0.3

# Common tracks on metal2 over the source gates, one a switch pair
set track_first 0.85
set track_pitch 0.44
set track_width 0.3
set stub_left 0.15
set stub_right 0.41
set spine_left 0.8
set spine_right 1.14
set track_index 0
foreach owner $pairs {
    set track($pair_common($owner)) $track_index
    incr track_index
}
if {$track_first + ($track_index - 1) * $track_pitch + $track_width > $strip_top - 0.2} {
    puts stderr "vinca_array: $track_index common tracks do not fit over one unit"
    exit 1
}

proc track_bottom {index} {
    global track_first track_pitch
    return [expr {$track_first + $index * $track_pitch}]
}

proc column_x {column} {
    global column_pitch
    return [expr {$column * $column_pitch}]
}

proc row_y {row} {
    global frame row_pitch
    return [expr {($frame - 1 - $row) * $row_pitch}]
}

# DRAWING
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc port_label {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

drc off
cellname rename (UNNAMED) $cell
load $cell

# UNIT STRIPS
foreach position [concat $units $dummies] {
    lassign $position row column
    set x [column_x $column]
    set y [row_y $row]
    rect ndiff $x $y [expr {$x + $unit_width}] [expr {$y + $strip_top}]
    rect ndiffc [expr {$x + 0.06}] [expr {$y + 0.065}] [expr {$x + $unit_width - 0.06}] [expr {$y + 0.235}]
    rect mcon [expr {$x + 0.1}] [expr {$y + 0.065}] [expr {$x + $unit_width - 0.1}] [expr {$y + 0.235}]
    rect ndiffc [expr {$x + 0.06}] [expr {$y + $strip_top - 0.235}] \
        [expr {$x + $unit_width - 0.06}] [expr {$y + $strip_top - 0.065}]
    foreach low [list 0.065 [expr {$strip_top - 0.235}]] {
        rect locali [expr {$x - 0.02}] [expr {$y + $low}] [expr {$x + $unit_width + 0.02}] [expr {$y + $low + 0.17}]
    }
}

# UNIT STRAPS
# A drain net with no switch pair gets no track, and its unit is left open.
foreach position $units {
    lassign $position row column owner drain
    set x [column_x $column]
    set y [row_y $row]
    set top [expr {$y + $strip_top}]
    rect mcon [expr {$x + 0.195}] [expr {$top - 0.235}] [expr {$x + 0.365}] [expr {$top - 0.065}]
    if {![info exists track($drain)]} {
        puts "vinca_array: unit r$row c$column drains to $drain, which has no switch pair, and is left open"
        rect metal1 [expr {$x + $stub_left}] [expr {$top - 0.295}] [expr {$x + $stub_right}] [expr {$top - 0.005}]
        continue
    }
    set bottom [expr {$y + [track_bottom $track($drain)]}]
    rect metal1 [expr {$x + $stub_left}] [expr {$bottom - 0.03}] [expr {$x + $stub_right}] [expr {$top - 0.005}]
    rect via1 [expr {$x + $stub_left}] $bottom [expr {$x + $stub_right}] [expr {$bottom + $track_width}]
    lappend strapped($drain,$row) [expr {$x + $stub_left}] [expr {$x + $stub_right}]
}

# DUMMY TIES
# A dummy ties its gates, bare drain node and common contact to vss in the gap on its outer side.
proc dummy_tie {x y side} {
    global unit_width strip_top source_gate_bottom source_gate_top cascode_gate_bottom cascode_gate_top
    global source_gate_middle cascode_gate_middle
    if {$side eq "left"} {
        set gap [expr {$x - 0.5}]
        set near [expr {$x + 0.1}]
        set poly_left [expr {$gap - 0.135}]
        set poly_right [expr {$x + $unit_width + 0.13}]
    } else {
        set gap [expr {$x + $unit_width + 0.5}]
        set near [expr {$x + $unit_width - 0.1}]
        set poly_left [expr {$x - 0.13}]
        set poly_right [expr {$gap + 0.135}]
    }
    rect poly $poly_left [expr {$y + $source_gate_bottom}] $poly_right [expr {$y + $source_gate_top}]
    rect poly $poly_left [expr {$y + $cascode_gate_bottom}] $poly_right [expr {$y + $cascode_gate_top}]
    rect ndiffc [expr {$x + 0.06}] [expr {$y + $source_gate_top + 0.065}] \
        [expr {$x + $unit_width - 0.06}] [expr {$y + $cascode_gate_bottom - 0.065}]
    rect locali [expr {$x - 0.02}] [expr {$y + $source_gate_top + 0.065}] \
        [expr {$x + $unit_width + 0.02}] [expr {$y + $cascode_gate_bottom - 0.065}]
    foreach middle [list $source_gate_middle $cascode_gate_middle] {
        rect pc [expr {$gap - 0.085}] [expr {$y + $middle - 0.085}] [expr {$gap + 0.085}] [expr {$y + $middle + 0.085}]
    }
    rect locali [expr {$gap - 0.135}] [expr {$y + 0.065}] [expr {$gap + 0.135}] [expr {$y + $strip_top - 0.065}]
    foreach {low high} [list 0.065 0.235 [expr {$source_gate_top + 0.065}] [expr {$cascode_gate_bottom - 0.065}] \
                            [expr {$strip_top - 0.235}] [expr {$strip_top - 0.065}]] {
        rect locali $gap [expr {$y + $low}] $near [expr {$y + $high}]
    }
}

foreach position $dummies {
    lassign $position row column
    dummy_tie [column_x $column] [row_y $row] [expr {$column == $frame - 1 ? "right" : "left"}]
}

# GATE LINES
# Each run of units in a row shares one poly line for vbn and one for vbc, contacted in the end gaps
# next to the dummy columns. The vbc line is the inner metal2 spine there, vbn the outer one.
foreach position $units {
    lassign $position row column
    set active($row,$column) 1
}
set left_gap [expr {[column_x 1] - 0.5}]
set right_gap [expr {[column_x [expr {$frame - 2}]] + $unit_width + 0.5}]
set bias_spine(vbc,left) $left_gap
set bias_spine(vbc,right) $right_gap
set bias_spine(vbn,left) [expr {$left_gap - 1.05}]
set bias_spine(vbn,right) [expr {$right_gap + 1.05}]
set bias_rows {}

proc bias_contact {gap y middle spine} {
    rect pc [expr {$gap - 0.085}] [expr {$y + $middle - 0.085}] [expr {$gap + 0.085}] [expr {$y + $middle + 0.085}]
    rect locali [expr {$gap - 0.085}] [expr {$y + $middle - 0.165}] [expr {$gap + 0.085}] [expr {$y + $middle + 0.165}]
    rect mcon [expr {$gap - 0.085}] [expr {$y + $middle - 0.085}] [expr {$gap + 0.085}] [expr {$y + $middle + 0.085}]
    rect metal1 [expr {min($gap, $spine) - 0.16}] [expr {$y + $middle - 0.16}] \
        [expr {max($gap, $spine) + 0.16}] [expr {$y + $middle + 0.16}]
    rect metal1 [expr {$gap - 0.13}] [expr {$y + $middle - 0.215}] [expr {$gap + 0.13}] [expr {$y + $middle + 0.215}]
    rect via1 [expr {$spine - 0.13}] [expr {$y + $middle - 0.13}] [expr {$spine + 0.13}] [expr {$y + $middle + 0.13}]
}

for {set row 0} {$row < $frame} {incr row} {
    set y [row_y $row]
    set column 0
    while {$column < $frame} {
        if {![info exists active($row,$column)]} {
            incr column
            continue
        }
        set first $column
        while {[info exists active($row,$column)]} {
            incr column
        }
        set last [expr {$column - 1}]
        set left [expr {[column_x $first] - 0.13}]
        set right [expr {[column_x $last] + $unit_width + 0.13}]
        set contacted 0
        if {$first == 1} {
            set left [expr {$left_gap - 0.135}]
            bias_contact $left_gap $y $source_gate_middle $bias_spine(vbn,left)
            bias_contact $left_gap $y $cascode_gate_middle $bias_spine(vbc,left)
            set contacted 1
        }
        if {$last == $frame - 2} {
            set right [expr {$right_gap + 0.135}]
            bias_contact $right_gap $y $source_gate_middle $bias_spine(vbn,right)
            bias_contact $right_gap $y $cascode_gate_middle $bias_spine(vbc,right)
            set contacted 1
        }
        if {!$contacted} {
            puts stderr "vinca_array: units c$first to c$last of row r$row reach neither end gap"
            exit 1
        }
        rect poly $left [expr {$y + $source_gate_bottom}] $right [expr {$y + $source_gate_top}]
        rect poly $left [expr {$y + $cascode_gate_bottom}] $right [expr {$y + $cascode_gate_top}]
        lappend bias_rows $row
    }
}

# VSS RAILS, RING AND STRAPS
# Every gap but the two that carry the bias spines has a via stack from the rail to a metal4 strap.
# The straps end on a metal4 bar above and below the frame, which are the vss pins. Every gap also
# holds a substrate tap, because the ring alone leaves the middle columns over 15 um from a tap (LU.2).
set ring_left -2.2
set ring_right [expr {$frame_width + 1.6}]
set ring_width 0.6
set ring_top [expr {$frame_height + 0.6}]
set middle_band_top -1.0
set rail_height [expr {$rail_top - $rail_bottom}]
set strap_width 1.6
set bar_height 2.0
set top_bar_bottom [expr {$ring_top + $ring_width + 0.4}]
set bottom_bar_top -2.0
set stack_gaps {}
for {set column 0} {$column <= $frame} {incr column} {
    if {$column == 1 || $column == $frame - 1} {
        continue
    }
    lappend stack_gaps [expr {[column_x $column] - 0.5}]
}

proc tap_band {x1 y1 x2 y2 metal} {
    rect psubdiff $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect locali $x1 $y1 $x2 $y2
    if {$metal} {
        rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
        rect metal1 $x1 $y1 $x2 $y2
    }
}

for {set row 0} {$row < $frame} {incr row} {
    set y [row_y $row]
    rect metal1 $ring_left [expr {$y + $rail_bottom}] [expr {$ring_right + $ring_width}] [expr {$y + $rail_top}]
    set middle [expr {$y + ($rail_bottom + $rail_top) / 2}]
    for {set column 0} {$column <= $frame} {incr column} {
        set gap [expr {[column_x $column] - 0.5}]
        rect psubdiff [expr {$gap - 0.2}] [expr {$y - 0.3}] [expr {$gap + 0.2}] [expr {$y + 0.2}]
        rect psc [expr {$gap - 0.085}] [expr {$y - 0.14}] [expr {$gap + 0.085}] [expr {$y + 0.03}]
        rect locali [expr {$gap - 0.085}] [expr {$y - 0.22}] [expr {$gap + 0.085}] [expr {$y + 0.11}]
        rect mcon [expr {$gap - 0.085}] [expr {$y - 0.14}] [expr {$gap + 0.085}] [expr {$y + 0.03}]
    }
    foreach gap $stack_gaps {
        rect via1 [expr {$gap - 0.29}] [expr {$middle - 0.29}] [expr {$gap + 0.29}] [expr {$middle + 0.29}]
        rect metal2 [expr {$gap - 0.39}] [expr {$middle - 0.36}] [expr {$gap + 0.39}] [expr {$middle + 0.36}]
        rect via2 [expr {$gap - 0.34}] [expr {$middle - 0.34}] [expr {$gap + 0.34}] [expr {$middle + 0.34}]
        rect metal3 [expr {$gap - 0.39}] [expr {$middle - 0.39}] [expr {$gap + 0.39}] [expr {$middle + 0.39}]
        rect via3 [expr {$gap - 0.36}] [expr {$middle - 0.36}] [expr {$gap + 0.36}] [expr {$middle + 0.36}]
    }
}
foreach gap $stack_gaps {
    rect metal4 [expr {$gap - $strap_width / 2}] [expr {$bottom_bar_top - $bar_height}] \
        [expr {$gap + $strap_width / 2}] [expr {$top_bar_bottom + $bar_height}]
}
set bar_left [expr {[lindex $stack_gaps 0] - $strap_width / 2}]
set bar_right [expr {[lindex $stack_gaps end] + $strap_width / 2}]
rect metal4 $bar_left $top_bar_bottom $bar_right [expr {$top_bar_bottom + $bar_height}]
rect metal4 $bar_left [expr {$bottom_bar_top - $bar_height}] $bar_right $bottom_bar_top

tap_band $ring_left [expr {$middle_band_top - $ring_width}] [expr {$ring_right + $ring_width}] $middle_band_top 1
tap_band $ring_left $ring_top [expr {$ring_right + $ring_width}] [expr {$ring_top + $ring_width}] 1

# COMMON TRACKS AND SPINES
# Each spine takes the free column nearest its switch pair, so it jogs little on its way down.
set pair_pitch 3.4
set pair_span 1.2
set pair_outp_offset 0.15
set pair_common_offset 0.6
set pair_outn_offset 1.05
set pair_gates {0.3 0.75}
set pair_count [llength $pairs]
set pairs_left [expr {($frame_width - ($pair_count - 1) * $pair_pitch - $pair_span) / 2}]
set next_column 1
set index 0
foreach owner $pairs {
    set pair_x($owner) [expr {$pairs_left + $index * $pair_pitch}]
    set target [expr {$pair_x($owner) + $pair_common_offset}]
    set best $next_column
    set last_free [expr {$frame - 2 - ($pair_count - 1 - $index)}]
    for {set column $next_column} {$column <= $last_free} {incr column} {
        set offset [expr {abs([column_x $column] + ($spine_left + $spine_right) / 2 - $target)}]
        set best_offset [expr {abs([column_x $best] + ($spine_left + $spine_right) / 2 - $target)}]
        if {$offset < $best_offset} {
            set best $column
        }
    }
    set spine_column($owner) $best
    set next_column [expr {$best + 1}]
    incr index
}

foreach owner $pairs {
    set common $pair_common($owner)
    set spine_x [column_x $spine_column($owner)]
    set top_row ""
    for {set row 0} {$row < $frame} {incr row} {
        if {![info exists strapped($common,$row)]} {
            continue
        }
        if {$top_row eq ""} {
            set top_row $row
        }
        set y [expr {[row_y $row] + [track_bottom $track($common)]}]
        set xs [concat $strapped($common,$row) [expr {$spine_x + $spine_left}] [expr {$spine_x + $spine_right}]]
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.05}] $y [expr {[tcl::mathfunc::max {*}$xs] + 0.05}] [expr {$y + $track_width}]
        rect via2 [expr {$spine_x + $spine_left}] $y [expr {$spine_x + $spine_right}] [expr {$y + $track_width}]
    }
    set spine_center($owner) [expr {$spine_x + ($spine_left + $spine_right) / 2}]
    if {$top_row eq ""} {
        puts "vinca_array: no unit drains to $common, so its spine stops at the channel"
        continue
    }
    set spine_top($owner) [expr {[row_y $top_row] + [track_bottom $track($common)] + $track_width + 0.1}]
}

# BIAS SPINES
set bias_low [row_y [tcl::mathfunc::max {*}$bias_rows]]
set vbc_bar [expr {$top_bar_bottom + $bar_height + 0.6}]
set vbn_bar [expr {$vbc_bar + 1.2}]
foreach {net bar} [list vbc $vbc_bar vbn $vbn_bar] {
    foreach side {left right} {
        set x $bias_spine($net,$side)
        rect metal2 [expr {$x - 0.15}] [expr {$bias_low + $source_gate_middle - 0.2}] [expr {$x + 0.15}] [expr {$bar + 0.6}]
    }
    rect metal2 [expr {$bias_spine($net,left) - 0.15}] $bar [expr {$bias_spine($net,right) + 0.15}] [expr {$bar + 0.6}]
}

# SWITCH PAIRS
# Each pair is one strip of minimum contacted width: outp contact, gate of the outp switch, common
# contact, gate of the outn switch, outn contact. The strips stand on one base line. Their gates run
# down past the output buses to staggered contacts, so no gate wire crosses an output.
set channel_top [expr {$bottom_bar_top - $bar_height - 0.6}]
foreach owner $pairs {
    if {![info exists spine_top($owner)]} {
        set spine_top($owner) $channel_top
    }
}
set left_movers {}
set right_movers {}
foreach owner $pairs {
    set pair_center($owner) [expr {$pair_x($owner) + $pair_common_offset}]
    if {$pair_center($owner) < $spine_center($owner) - 0.01} {
        lappend left_movers $owner
    } elseif {$pair_center($owner) > $spine_center($owner) + 0.01} {
        set right_movers [linsert $right_movers 0 $owner]
    }
}
# Jogs to the left step down from left to right, and jogs to the right from right to left, so no two cross
set levels [expr {max([llength $left_movers], [llength $right_movers], 1)}]
set index 0
foreach owner $left_movers {
    set jog($owner) [expr {$channel_top - 0.5 - 0.7 * $index}]
    incr index
}
set index 0
foreach owner $right_movers {
    set jog($owner) [expr {$channel_top - 0.5 - 0.7 * $index}]
    incr index
}
set channel_bottom [expr {$channel_top - 0.5 - 0.7 * ($levels - 1) - 0.6}]
set switch_band_top $channel_bottom
set widest 0
foreach owner $pairs {
    set widest [expr {max($widest, $pair_width($owner))}]
}
set strip_base [expr {$switch_band_top - $ring_width - 1.6 - $widest}]
set outp_bus [list [expr {$strip_base - 1.6}] [expr {$strip_base - 0.6}]]
set outn_bus [list [expr {$strip_base - 3.0}] [expr {$strip_base - 2.0}]]
set gate_contacts [list [expr {$strip_base - 3.5}] [expr {$strip_base - 4.1}]]
set bottom_band_top [expr {[lindex $gate_contacts end] - 0.8}]
set pin_row [expr {$bottom_band_top - $ring_width - 1.0}]

proc contact_column {x low high} {
    rect ndiffc [expr {$x - 0.085}] [expr {$low + 0.06}] [expr {$x + 0.085}] [expr {$high - 0.06}]
    rect locali [expr {$x - 0.085}] [expr {$low - 0.02}] [expr {$x + 0.085}] [expr {$high + 0.02}]
    rect mcon [expr {$x - 0.085}] [expr {$low + 0.06}] [expr {$x + 0.085}] [expr {$high - 0.06}]
}

foreach owner $pairs {
    set x $pair_x($owner)
    set length $pair_length($owner)
    set bottom $strip_base
    set top [expr {$bottom + $pair_width($owner)}]
    set outp_x [expr {$x + $pair_outp_offset}]
    set common_x [expr {$x + $pair_common_offset}]
    set outn_x [expr {$x + $pair_outn_offset}]
    rect ndiff $x $bottom [expr {$x + $pair_span}] $top
    foreach contact [list $outp_x $common_x $outn_x] {
        contact_column $contact $bottom $top
    }

    # Gates down past the buses, then to their pins
    foreach offset $pair_gates net [list $pair_gate($owner,outp) $pair_gate($owner,outn)] contact $gate_contacts {
        set middle [expr {$x + $offset + $length / 2}]
        rect poly [expr {$x + $offset}] [expr {$contact - 0.165}] [expr {$x + $offset + $length}] [expr {$top + 0.13}]
        rect poly [expr {$middle - 0.135}] [expr {$contact - 0.165}] [expr {$middle + 0.135}] [expr {$contact + 0.165}]
        rect pc [expr {$middle - 0.085}] [expr {$contact - 0.085}] [expr {$middle + 0.085}] [expr {$contact + 0.085}]
        rect locali [expr {$middle - 0.085}] [expr {$contact - 0.165}] [expr {$middle + 0.085}] [expr {$contact + 0.165}]
        rect mcon [expr {$middle - 0.085}] [expr {$contact - 0.085}] [expr {$middle + 0.085}] [expr {$contact + 0.085}]
        rect metal1 [expr {$middle - 0.115}] $pin_row [expr {$middle + 0.115}] [expr {$contact + 0.145}]
        lappend gate_pins $net [expr {$middle - 0.115}] [expr {$middle + 0.115}]
    }

    # Outputs down to their buses
    foreach x_bus [list $outp_x $outn_x] bus [list $outp_bus $outn_bus] {
        rect metal1 [expr {$x_bus - 0.115}] [lindex $bus 0] [expr {$x_bus + 0.115}] $top
        rect metal1 [expr {$x_bus - 0.13}] [lindex $bus 0] [expr {$x_bus + 0.13}] [lindex $bus 1]
        rect via1 [expr {$x_bus - 0.13}] [expr {[lindex $bus 0] + 0.05}] [expr {$x_bus + 0.13}] [expr {[lindex $bus 1] - 0.05}]
    }

    # Common node up to its spine
    rect metal1 [expr {$common_x - 0.13}] $bottom [expr {$common_x + 0.13}] [expr {$top + 0.59}]
    rect via1 [expr {$common_x - 0.13}] [expr {$top + 0.3}] [expr {$common_x + 0.13}] [expr {$top + 0.56}]
    rect metal2 [expr {$common_x - 0.215}] [expr {$top + 0.3}] [expr {$common_x + 0.215}] [expr {$top + 1.04}]
    rect via2 [expr {$common_x - 0.17}] [expr {$top + 0.7}] [expr {$common_x + 0.17}] [expr {$top + 1.04}]

    # Spine, with its jog in the channel
    set spine $spine_center($owner)
    if {[info exists jog($owner)]} {
        rect metal3 [expr {$spine - 0.195}] [expr {$jog($owner) - 0.195}] [expr {$spine + 0.195}] $spine_top($owner)
        rect metal3 [expr {min($spine, $common_x) - 0.195}] [expr {$jog($owner) - 0.195}] \
            [expr {max($spine, $common_x) + 0.195}] [expr {$jog($owner) + 0.195}]
        rect metal3 [expr {$common_x - 0.195}] [expr {$top + 0.675}] [expr {$common_x + 0.195}] [expr {$jog($owner) + 0.195}]
    } else {
        rect metal3 [expr {$spine - 0.195}] [expr {$top + 0.675}] [expr {$spine + 0.195}] $spine_top($owner)
    }
}

# Output buses, equal in length and layer
set bus_left [expr {$pairs_left - 0.5}]
set bus_right [expr {$ring_right + $ring_width + 1.0}]
rect metal2 $bus_left [lindex $outp_bus 0] $bus_right [lindex $outp_bus 1]
rect metal2 $bus_left [lindex $outn_bus 0] $bus_right [lindex $outn_bus 1]

# Switch ring
# The bottom band carries no metal1, because the gate pins cross it.
tap_band $ring_left [expr {$bottom_band_top - $ring_width}] [expr {$ring_right + $ring_width}] $bottom_band_top 0
tap_band $ring_left [expr {$switch_band_top - $ring_width}] [expr {$ring_right + $ring_width}] $switch_band_top 1
foreach x [list $ring_left $ring_right] {
    tap_band $x [expr {$bottom_band_top - $ring_width}] [expr {$x + $ring_width}] [expr {$ring_top + $ring_width}] 1
}

# PORTS
# Numbered in the order of the schematic's port list.
set bus_pin_left [expr {$bus_right - 0.6}]
set pin(outp) [list metal2 $bus_pin_left [lindex $outp_bus 0] $bus_right [lindex $outp_bus 1]]
set pin(outn) [list metal2 $bus_pin_left [lindex $outn_bus 0] $bus_right [lindex $outn_bus 1]]
foreach {net low high} $gate_pins {
    set pin($net) [list metal1 $low $pin_row $high [expr {$pin_row + 0.4}]]
}
foreach {net bar} [list vbn $vbn_bar vbc $vbc_bar] {
    set x $bias_spine($net,left)
    set pin($net) [list metal2 [expr {$x - 0.15}] $bar [expr {$x + 0.45}] [expr {$bar + 0.6}]]
}
set pin(vss) [list metal4 $bar_left $top_bar_bottom [expr {$bar_left + 2.0}] [expr {$top_bar_bottom + $bar_height}]]
set port_index 1
foreach net $ports {
    if {![info exists pin($net)]} {
        puts stderr "vinca_array: port $net of the schematic has no pin in the layout"
        exit 1
    }
    port_label $net {*}$pin($net) $port_index
    incr port_index
}

# WRITE
file mkdir $out_dir
cd $out_dir
save $cell
gds write $cell
puts [format "vinca_array: %d units, %d dummies, %d switch pairs, frame %d x %d" \
    [llength $units] [llength $dummies] $pair_count $frame $frame]

# VSS DROP
# Extraction is capacitance only, so the vss grid is checked here: every unit sinks its share of 1 mA
# into the rail under it, and each metal4 pin bar is held at 0 V along its length. Sheet and via
# resistances are those of the extract section of the kit's Magic technology (sky130A), typical and
# high corner, in ohm. The contact of each unit to its rail is the same for all and adds no difference.
set unit_current [expr {1e-3 / 256}]
set sheet(typical) {metal1 0.125 metal4 0.047 via1 4.5 via2 3.41 via3 3.41}
set sheet(high) {metal1 0.145 metal4 0.056 via1 15.0 via2 8.0 via3 8.0}

proc cuts {size border cut space} {
    return [expr {int(floor(($size - 2 * $border + $space) / ($cut + $space) + 1e-9))}]
}

proc solve {count edges currents} {
    # Conjugate gradients with a diagonal preconditioner; node -1 is the pin.
    set diagonal [lrepeat $count 0.0]
    foreach {a b conductance} $edges {
        if {$a >= 0} { lset diagonal $a [expr {[lindex $diagonal $a] + $conductance}] }
        if {$b >= 0} { lset diagonal $b [expr {[lindex $diagonal $b] + $conductance}] }
    }
    set voltage [lrepeat $count 0.0]
    set residual $currents
    set direction {}
    set rz 0.0
    foreach r $residual d $diagonal {
        lappend direction [expr {$r / $d}]
        set rz [expr {$rz + $r * $r / $d}]
    }
    set limit [expr {1e-24 * [tcl::mathop::+ {*}[lmap r $currents {expr {$r * $r}}]]}]
    for {set iteration 0} {$iteration < 20 * $count} {incr iteration} {
        set product [lrepeat $count 0.0]
        foreach {a b conductance} $edges {
            set pa [expr {$a >= 0 ? [lindex $direction $a] : 0.0}]
            set pb [expr {$b >= 0 ? [lindex $direction $b] : 0.0}]
            set flow [expr {$conductance * ($pa - $pb)}]
            if {$a >= 0} { lset product $a [expr {[lindex $product $a] + $flow}] }
            if {$b >= 0} { lset product $b [expr {[lindex $product $b] - $flow}] }
        }
        set curvature 0.0
        foreach p $direction q $product {
            set curvature [expr {$curvature + $p * $q}]
        }
        set alpha [expr {$rz / $curvature}]
        set voltage [lmap v $voltage p $direction {expr {$v + $alpha * $p}}]
        set residual [lmap r $residual q $product {expr {$r - $alpha * $q}}]
        set norm [tcl::mathop::+ {*}[lmap r $residual {expr {$r * $r}}]]
        if {$norm < $limit} {
            return $voltage
        }
        set next 0.0
        foreach r $residual d $diagonal {
            set next [expr {$next + $r * $r / $d}]
        }
        set beta [expr {$next / $rz}]
        set rz $next
        set direction [lmap r $residual d $diagonal p $direction {expr {$r / $d + $beta * $p}}]
    }
    puts stderr "vinca_array: the vss solve did not converge"
    exit 1
}

set ring_centers [list [expr {$ring_left + $ring_width / 2}] [expr {$ring_right + $ring_width / 2}]]
set worst_difference 0.0
foreach corner {typical high} {
    array set resistance $sheet($corner)
    set stack_ohm [expr {$resistance(via1) / [cuts 0.58 0.055 0.15 0.17] ** 2 \
        + $resistance(via2) / [cuts 0.68 0.04 0.2 0.2] ** 2 + $resistance(via3) / [cuts 0.72 0.06 0.2 0.2] ** 2}]
    set nodes 0
    set edges {}
    array unset rail
    array unset strap
    for {set row 0} {$row < $frame} {incr row} {
        set points {}
        for {set column 0} {$column < $frame} {incr column} {
            lappend points [list [expr {[column_x $column] + $unit_width / 2}] unit $column]
        }
        foreach gap $stack_gaps {
            lappend points [list $gap stack $gap]
        }
        foreach ring $ring_centers {
            lappend points [list $ring ring $ring]
        }
        set previous ""
        foreach point [lsort -real -index 0 $points] {
            lassign $point x kind key
            set rail($row,$kind,$key) $nodes
            if {$previous ne ""} {
                lappend edges [expr {$nodes - 1}] $nodes [expr {$rail_height / ($resistance(metal1) * ($x - $previous))}]
            }
            set previous $x
            incr nodes
        }
    }
    foreach gap $stack_gaps {
        for {set row 0} {$row < $frame} {incr row} {
            set strap($row,$gap) $nodes
            lappend edges $rail($row,stack,$gap) $nodes [expr {1.0 / $stack_ohm}]
            if {$row > 0} {
                lappend edges $strap([expr {$row - 1}],$gap) $nodes [expr {$strap_width / ($resistance(metal4) * $row_pitch)}]
            }
            incr nodes
        }
        set middle [expr {($rail_bottom + $rail_top) / 2}]
        set above [expr {$top_bar_bottom - ([row_y 0] + $middle)}]
        set below [expr {[row_y [expr {$frame - 1}]] + $middle - $bottom_bar_top}]
        lappend edges $strap(0,$gap) -1 [expr {$strap_width / ($resistance(metal4) * $above)}]
        lappend edges $strap([expr {$frame - 1}],$gap) -1 [expr {$strap_width / ($resistance(metal4) * $below)}]
    }
    foreach ring $ring_centers {
        for {set row 1} {$row < $frame} {incr row} {
            lappend edges $rail([expr {$row - 1}],ring,$ring) $rail($row,ring,$ring) \
                [expr {$ring_width / ($resistance(metal1) * $row_pitch)}]
        }
    }
    set currents [lrepeat $nodes 0.0]
    foreach position $units {
        lassign $position row column
        lset currents $rail($row,unit,$column) $unit_current
    }
    set voltage [solve $nodes $edges $currents]
    set sources [lmap position $units {lindex $voltage $rail([lindex $position 0],unit,[lindex $position 1])}]
    set difference [expr {([tcl::mathfunc::max {*}$sources] - [tcl::mathfunc::min {*}$sources]) * 1e3}]
    set rise [expr {[tcl::mathfunc::max {*}$sources] * 1e3}]
    puts [format "vinca_array: vss at full scale, %s resistance: worst difference between unit sources %.4f mV, highest source %.4f mV above the pins" \
        $corner $difference $rise]
    set worst_difference [expr {max($worst_difference, $difference)}]
}
if {$worst_difference > 0.15} {
    puts stderr [format "vinca_array: vss difference %.4f mV is over the 0.15 mV budget" $worst_difference]
    exit 1
}
puts "vinca_array: done"
quit -noprompt
