source [file join [file dirname [info script]] draw.tcl]

# the macro: the eight sections in a row from vin to tap 8, the bias block and the q-mode input
# under them, a channel of vtau and q-mode lines between, and a vdd and vss ring with straps
set top hohtap_cascade
set sections {s12 s12 s34 s34 s58 s58 s58 s58}
set below {hohtap_bias hohtap_qmode}

# wiring rules
set pitch 1.2
set margin 1.5
set ring_width 2.0
set ring_gap 1.5
set strap_width 0.8
set track_width 0.5
set block_gap 12.0
set bias_left 8.0

# coordinates in internal units of 5 nm, as the device generators leave them in the blocks' scripts
units internal
snap internal

# a drawn block's bounding box as getcell places it, and its port labels read from its .mag, in um
proc read_block {cell} {
    global bound pin
    load $cell -silent
    select top cell
    set bound($cell) [lmap value [box values] {expr {$value * $::grid}}]
    set file [open $cell.mag]
    set text [read $file]
    close $file
    foreach line [split $text \n] {
        if {[regexp {^[rf]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> layer a b c d name]} {
            set pin($cell,$name) [list $layer [expr {($a + $c) * $::grid / 2.0}] [expr {($b + $d) * $::grid / 2.0}]]
        }
    }
}

proc block_width {cell} {
    return [box_width $::bound($cell)]
}

proc block_height {cell} {
    return [box_height $::bound($cell)]
}

# a port of a placed instance, in the macro's um
proc port_of {name net} {
    global cellof at pin bound
    set cell $cellof($name)
    if {![info exists pin($cell,$net)]} {error "$cell has no port $net"}
    lassign $pin($cell,$net) layer x y
    lassign $at($name) ox oy
    lassign $bound($cell) bx by
    return [list $layer [expr {$ox - $bx + $x}] [expr {$oy - $by + $y}]]
}

proc place_block {name cell x y} {
    global cellof at bound
    lassign $bound($cell) bx by
    box values [internal [expr {$x - $bx}]] [internal [expr {$y - $by}]] [internal [expr {$x - $bx}]] [internal [expr {$y - $by}]]
    getcell $cell
    set cellof($name) $cell
    set at($name) [list $x $y]
}

foreach variant [lsort -unique $sections] {
    read_block hohtap_section_$variant
}
foreach cell $below {
    read_block $cell
}

# columns in the gap before each section and after the last; a section's left ports meet the gap before it and its right
# ports the gap after it
proc gap_columns {index} {
    set columns {}
    if {$index > 0} {
        lappend columns iout$index vtap$index qhigh qlow
    } else {
        lappend columns vin
    }
    lappend columns vss vdd
    if {$index < 8} {
        lappend columns vtau[expr {$index + 1}]
    }
    return $columns
}

proc gap_width {index} {
    return [expr {2 * $::margin + $::pitch * ([llength [gap_columns $index]] - 1)}]
}

# heights: rings, the blocks below, the channel, then the row
set ring_inner [expr {$ring_width + $ring_gap}]
set ring_span [expr {2 * $ring_width + $ring_gap}]
set block_bottom [expr {$ring_span + 3.0}]
set block_top $block_bottom
foreach cell $below {
    set block_top [expr {max($block_top, $block_bottom + [block_height $cell])}]
}
set channel_nets {qlow qhigh vtau8 vtau7 vtau6 vtau5 vtau4 vtau3 vtau2 vtau1}
set y [expr {$block_top + 3.0}]
foreach net $channel_nets {
    set track($net) $y
    set y [expr {$y + $pitch}]
}
set row_bottom [expr {$y - $pitch + 3.0}]
set row_height 0
foreach variant $sections {
    set row_height [expr {max($row_height, [block_height hohtap_section_$variant])}]
}
set ring_top [expr {$row_bottom + $row_height + 3.0}]
set height [expr {$ring_top + $ring_span}]

# widths: rings, then gaps and sections in turn
set x [expr {$ring_span + 1.0}]
for {set k 0} {$k <= 8} {incr k} {
    set index 0
    foreach net [gap_columns $k] {
        set column($k,$net) [expr {$x + $margin + $index * $pitch}]
        incr index
    }
    set x [expr {$x + [gap_width $k]}]
    if {$k < 8} {
        set section_x([expr {$k + 1}]) $x
        set x [expr {$x + [block_width hohtap_section_[lindex $sections $k]]}]
    }
}
set width [expr {$x + 1.0 + $ring_span}]

# placement
foreach file [glob -nocomplain ${top}.mag scratch.mag] {
    file delete $file
}
load scratch -silent
for {set k 1} {$k <= 8} {incr k} {
    place_block xs$k hohtap_section_[lindex $sections [expr {$k - 1}]] $section_x($k) $row_bottom
}
set x $bias_left
foreach cell $below {
    set x [expr {max($x, $column(0,vdd) + 2.0)}]
    place_block $cell $cell $x $block_bottom
    set x [expr {$x + [block_width $cell] + $block_gap}]
}
flatten -nolabels $top
load $top
cellname delete scratch

# metal1 stubs from the sections' edge ports to their gap's columns, checked against each other below
set stubs {}
# a supply's track crosses the whole section, labelled on its left end
proc stub {name net column_x {side label}} {
    lassign [port_of $name $net] layer x y
    if {$layer ne "metal1"} {error "port $net of $name is on $layer, not metal1"}
    if {$side eq "right"} {
        set x [expr {[lindex $::at($name) 0] + [block_width $::cellof($name)] - 0.2}]
    }
    hwire metal1 $x $column_x $y
    paint_via via1 $column_x $y
    lappend ::stubs [list $y [expr {min($x, $column_x)}] [expr {max($x, $column_x)}] $net $name]
    return $y
}

# each column's reach, its lowest and highest point
proc reach {key y} {
    global low high
    if {![info exists low($key)]} {
        set low($key) $y
        set high($key) $y
    }
    set low($key) [expr {min($low($key), $y)}]
    set high($key) [expr {max($high($key), $y)}]
}

for {set k 1} {$k <= 8} {incr k} {
    set before [expr {$k - 1}]
    set input [expr {$k == 1 ? "vin" : "vtap$before"}]
    reach $before,vtau$k [stub xs$k vtau $column($before,vtau$k)]
    reach $before,$input [stub xs$k vin $column($before,$input)]
    reach $before,vss [stub xs$k vss $column($before,vss)]
    reach $before,vdd [stub xs$k vdd $column($before,vdd)]
    foreach {port net} [list vout vtap$k iout iout$k qhigh qhigh qlow qlow vss vss vdd vdd] {
        reach $k,$net [stub xs$k $port $column($k,$net) right]
    }
}

# the channel: each vtau and q-mode column down to its track, then the tracks
for {set k 0} {$k <= 8} {incr k} {
    foreach net [gap_columns $k] {
        if {[info exists track($net)]} {
            reach $k,$net $track($net)
            paint_via via2 $column($k,$net) $track($net)
            lappend span($net) $column($k,$net)
        }
    }
}
set block_drops {}
for {set k 1} {$k <= 8} {incr k} {
    lappend block_drops hohtap_bias vtau$k vtau$k
}
lappend block_drops hohtap_qmode vtau vtau1 hohtap_qmode qhigh qhigh hohtap_qmode qlow qlow
foreach {name net channel} $block_drops {
    lassign [port_of $name $net] layer x y
    if {$layer ne "metal2"} {error "port $net of $name is on $layer, not metal2"}
    vwire metal2 $x $y $track($channel)
    paint_via via2 $x $track($channel)
    lappend span($channel) $x
    lappend drops [list $x $y $track($channel) $channel]
}
foreach net $channel_nets {
    set xs [lsort -real $span($net)]
    hwire metal3 [lindex $xs 0] [lindex $xs end] $track($net) $track_width
}

# ring: vdd outside, vss inside, metal3 along the top and bottom and metal2 up the sides
proc supply_ring {inset} {
    global width height ring_width
    set a $inset
    set b [expr {$inset + $ring_width}]
    paint_box metal3 $a $a [expr {$width - $a}] $b
    paint_box metal3 $a [expr {$height - $b}] [expr {$width - $a}] [expr {$height - $a}]
    paint_box metal2 $a $a $b [expr {$height - $a}]
    paint_box metal2 [expr {$width - $b}] $a [expr {$width - $a}] [expr {$height - $a}]
    foreach x [list [expr {$a + $ring_width / 2.0}] [expr {$width - $a - $ring_width / 2.0}]] {
        foreach y [list [expr {$a + $ring_width / 2.0}] [expr {$height - $a - $ring_width / 2.0}]] {
            via_array $x $y
        }
    }
}

# a two by two array of via2 where a strap meets a ring
proc via_array {x y} {
    paint_box metal2 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    paint_box metal3 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    foreach dx {-0.4 0.4} {
        foreach dy {-0.4 0.4} {
            paint_via via2 [expr {$x + $dx}] [expr {$y + $dy}]
        }
    }
}
supply_ring 0
supply_ring $ring_inner
set ring_centre(vdd) [expr {$ring_width / 2.0}]
set ring_centre(vss) [expr {$ring_inner + $ring_width / 2.0}]

# straps: every gap's vdd and vss column reaches the top ring, and the bottom ring where no block lies below
proc clear_below {x} {
    foreach cell $::below {
        lassign $::at($cell) bx
        if {$x > $bx - 2.0 && $x < $bx + [block_width $cell] + 2.0} {
            return 0
        }
    }
    return 1
}
for {set k 0} {$k <= 8} {incr k} {
    foreach net {vss vdd} {
        set x $column($k,$net)
        set upper [expr {$height - $ring_centre($net)}]
        via_array $x $upper
        reach $k,$net $upper
        if {[clear_below $x]} {
            via_array $x $ring_centre($net)
            reach $k,$net $ring_centre($net)
        }
        vwire metal2 $x $low($k,$net) $high($k,$net) $strap_width
    }
}

# the blocks' supplies down to the ring, their inputs down to the macro's edge
foreach {name net target} {hohtap_bias vdd vdd hohtap_bias vss vss hohtap_qmode vdd vdd hohtap_qmode vss vss
        hohtap_bias ibias edge hohtap_qmode qmode edge} {
    lassign [port_of $name $net] layer x y
    if {$target eq "edge"} {
        vwire metal2 $x $y 0.2
        set edge_port($net) [list metal2 $x 0.2]
    } else {
        vwire metal2 $x $y $ring_centre($target)
        via_array $x $ring_centre($target)
    }
}

# signal columns: vin down to the bottom edge, taps up to the top edge, the rest between their stubs and tracks
for {set k 0} {$k <= 8} {incr k} {
    foreach net [gap_columns $k] {
        if {$net in {vss vdd}} continue
        if {$net eq "vin"} {
            reach $k,$net 0.2
            set edge_port(vin) [list metal2 $column($k,$net) 0.2]
        } elseif {[regexp {^(vtap|iout)} $net]} {
            reach $k,$net [expr {$height - 0.2}]
            set edge_port($net) [list metal2 $column($k,$net) [expr {$height - 0.2}]]
        }
        vwire metal2 $column($k,$net) $low($k,$net) $high($k,$net)
    }
}

# metal1 stubs of two nets that run side by side too close
foreach first $stubs {
    foreach second $stubs {
        lassign $first y1 a1 b1 net1 name1
        lassign $second y2 a2 b2 net2 name2
        if {$net1 < $net2 && abs($y1 - $y2) < 0.5 && $a1 < $b2 + 0.5 && $a2 < $b1 + 0.5} {
            error "stubs of $name1 $net1 and $name2 $net2 meet at y = $y1"
        }
    }
}

# a block's metal2 drop that crosses a gap column
foreach drop $drops {
    lassign $drop x y1 y2 net
    for {set k 0} {$k <= 8} {incr k} {
        foreach other [gap_columns $k] {
            if {$other ne $net && abs($column($k,$other) - $x) < 1.0 && $low($k,$other) < $y2 + 0.5} {
                error "drop of $net at x = $x crosses the $other column of gap $k"
            }
        }
    }
}

# ports: supplies on their ring at the left edge
set edge_port(vdd) [list metal2 0.2 [expr {$height / 2.0}]]
set edge_port(vss) [list metal3 0.2 $ring_centre(vss)]
paint_box metal3 0 [expr {$ring_centre(vss) - $ring_width / 2.0}] $ring_inner [expr {$ring_centre(vss) + $ring_width / 2.0}]
set order {vin qmode ibias vtap1 vtap2 vtap3 vtap4 vtap5 vtap6 vtap7 vtap8
    iout1 iout2 iout3 iout4 iout5 iout6 iout7 iout8 vdd vss}
foreach net $order {
    lassign $edge_port($net) layer x y
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    label $net c $layer
    port make
    switch -regexp $net {
        {^vdd$} {port use power; port class inout}
        {^vss$} {port use ground; port class inout}
        {^(vin|qmode|ibias)$} {port use signal; port class input}
        default {port use signal; port class output}
    }
}

select top cell
puts "$top: [format %.2f $width] x [format %.2f $height] um"
save $top
gds write $top
quit -noprompt
