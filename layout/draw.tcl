# magic's internal unit with the sky130A rc file, in um
set grid 0.005

proc internal {value} {
    return [expr {int(round($value / $::grid))}]
}

# painting
proc paint_box {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

proc paint_via {type x y} {
    set half [dict get {viali 0.085 via1 0.16 via2 0.19 via3 0.2} $type]
    paint_box $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    if {$type eq "viali"} {
        paint_box metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    }
}

proc hwire {layer x1 x2 y {width 0.32}} {
    set half [expr {$width / 2.0}]
    paint_box $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.32}} {
    set half [expr {$width / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# rectangles of one layer in a saved cell, in um
proc rects {cell layer} {
    set file [open $cell.mag]
    set text [read $file]
    close $file
    set current ""
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> current]} continue
        if {$current eq $layer && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend found [list [expr {$x1 * $::grid}] [expr {$y1 * $::grid}] [expr {$x2 * $::grid}] [expr {$y2 * $::grid}]]
        }
    }
    return $found
}

proc bounds {boxes} {
    lassign [lindex $boxes 0] x1 y1 x2 y2
    foreach item $boxes {
        lassign $item left bottom right top
        set x1 [expr {min($x1, $left)}]
        set y1 [expr {min($y1, $bottom)}]
        set x2 [expr {max($x2, $right)}]
        set y2 [expr {max($y2, $top)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# one cell per device size, drawn by the kit's generator; a size is {w l} with the total w of a
# transistor, and a third number gives a transistor's fingers or a resistor's count of pieces
proc device {role} {
    global size kind frame terminal
    set cell ${::top}_$role
    lassign $size($role) w l count
    load $cell -silent
    set generator $kind($role)
    switch -glob $generator {
        *cap_mim* {set parameters [list w $w l $l]}
        *res_high_po* {set parameters [list w $w l $l nx $count snake 1]}
        default {
            if {$count eq ""} {set count 1}
            set parameters [list w [expr {$w / $count}] l $l nf $count]
        }
    }
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
    save $cell
    set frame($role) [lmap value [property FIXED_BBOX] {expr {$value * $::grid}}]

    # capacitor: top plate, its contact, the bottom plate and the bottom plate's via3 strip
    if {[string match *cap_mim* $generator]} {
        set terminal($role,capm) [bounds [rects $cell mimcap]]
        set terminal($role,contact) [bounds [rects $cell mimcapcontact]]
        set terminal($role,plate) [bounds [rects $cell metal3]]
        set terminal($role,strip) [bounds [rects $cell via3]]
        return
    }

    # resistor: one snake of count pieces, its two poly contacts left to right
    if {[string match *res_high_po* $generator]} {
        set terminal($role,ends) {}
        foreach r [lsort -real -index 0 [rects $cell xpolycontact]] {
            lassign $r x1 y1 x2 y2
            lappend terminal($role,ends) [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
        }
        if {[llength $terminal($role,ends)] != 2} {
            error "$cell: [llength $terminal($role,ends)] poly contacts where a snake has two"
        }
        return
    }

    # contact rows: source and drain strips (L, M for a middle one, R), and gate pieces at both ends
    set strips {}
    set upper {}
    set lower {}
    foreach r [lsort -real -index 0 [rects $cell viali]] {
        lassign $r x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2.0}]
        set yc [expr {($y1 + $y2) / 2.0}]
        if {$y2 - $y1 > $x2 - $x1} {
            lappend strips [list $xc $y1 $y2]
        } elseif {$yc > 0} {
            lappend upper [list $yc $x1 $x2]
        } else {
            lappend lower [list $yc $x1 $x2]
        }
    }
    set terminal($role,L) [lindex $strips 0]
    set terminal($role,R) [lindex $strips end]
    if {[llength $strips] == 3} {
        set terminal($role,M) [lindex $strips 1]
    }
    set terminal($role,T) [lindex $upper 0]
    set terminal($role,B) [lindex $lower 0]
    set terminal($role,Tlast) [lindex $upper end]
    set terminal($role,Blast) [lindex $lower end]
}

# every device cell drawn afresh, because load would read a stale cell from disk
proc draw_devices {roles} {
    foreach file [glob -nocomplain ${::top}*.mag scratch.mag] {
        file delete $file
    }
    foreach role $roles {
        device $role
    }
}

# instances, each placed by the lower left corner of its frame (the guard ring's centre line)
proc place {name role x y {row -1}} {
    global frame origin roleof rowof
    lassign $frame($role) fx1 fy1 fx2 fy2
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    getcell ${::top}_$role
    set origin($name) [list [expr {$x - $fx1}] [expr {$y - $fy1}]]
    set roleof($name) $role
    set rowof($name) $row
}

# sizes of a box {x1 y1 x2 y2}
proc box_width {box} {
    lassign $box x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc box_height {box} {
    lassign $box x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

proc frame_width {role} {
    return [box_width $::frame($role)]
}

proc frame_height {role} {
    return [box_height $::frame($role)]
}

# a row of abutted devices, where a number is a gap; guard rings of neighbours overlap
proc row_width {items} {
    set width 0
    foreach item $items {
        if {[string is double $item]} {
            set width [expr {$width + $item}]
        } else {
            set width [expr {$width + [frame_width [lindex $item 1]]}]
        }
    }
    return $width
}

proc row_height {items} {
    set height 0
    foreach item $items {
        if {![string is double $item]} {
            set height [expr {max($height, [frame_height [lindex $item 1]])}]
        }
    }
    return $height
}

proc place_row {row x y align items} {
    set height [row_height $items]
    foreach item $items {
        if {[string is double $item]} {
            set x [expr {$x + $item}]
            continue
        }
        lassign $item name role
        set offset [dict get [list bottom 0 top [expr {$height - [frame_height $role]}] \
            centre [expr {($height - [frame_height $role]) / 2.0}]] $align]
        place $name $role $x [expr {$y + $offset}] $row
        set x [expr {$x + [frame_width $role]}]
    }
}

# native cascode units in a row, each a native gap from the next
proc natives {names} {
    set items {}
    foreach name $names {
        if {[llength $items]} {lappend items $::native_gap}
        lappend items [list $name cascode]
    }
    return $items
}

# terminal positions in the layout: strips as {x y1 y2}, gate rows as {y x1 x2}
proc strip {name side} {
    lassign $::origin($name) ox oy
    lassign $::terminal($::roleof($name),$side) x y1 y2
    return [list [expr {$ox + $x}] [expr {$oy + $y1}] [expr {$oy + $y2}]]
}

proc gate {name side} {
    lassign $::origin($name) ox oy
    lassign $::terminal($::roleof($name),$side) y x1 x2
    return [list [expr {$oy + $y}] [expr {$ox + $x1}] [expr {$ox + $x2}]]
}

# the point where a terminal is reached from one end of the device
proc contact {name side end} {
    if {$side eq "G"} {
        lassign [gate $name [expr {$end eq "top" ? "T" : "B"}]] y x1 x2
        return [list [expr {($x1 + $x2) / 2.0}] $y]
    }
    lassign [strip $name $side] x y1 y2
    return [list $x [expr {$end eq "top" ? $y2 - 0.16 : $y1 + 0.16}]]
}

# a drop: via1 on the terminal, metal2 to the net's track in the channel above or below
# a jog moves the via sideways in metal1, where a short gate leaves no room beside the gate's own via
proc drop {name side end net {jog 0} {jog_width 0.32}} {
    global rowof
    set channel [expr {$end eq "top" ? $rowof($name) + 1 : $rowof($name)}]
    lassign [contact $name $side $end] x y
    if {$jog != 0} {
        hwire metal1 $x [expr {$x + $jog}] $y $jog_width
        set x [expr {$x + $jog}]
    }
    drop_at $x $y $channel $net
}

proc drop_at {x y channel net {start via1}} {
    global track reach
    set ty $track($channel,$net)
    if {$start eq "via1"} {
        paint_via via1 $x $y
    }
    vwire metal2 $x $y $ty
    paint_via via1 $x $ty
    lappend reach($channel,$net) $x
    lappend ::runs [list $x [expr {min($y, $ty)}] [expr {max($y, $ty)}] $net]
}

# a metal2 riser joining one net's tracks in several channels, and reaching further by above and below
proc riser {x net keys {above 0} {below 0}} {
    global track reach
    set ys {}
    foreach channel $keys {
        set y $track($channel,$net)
        paint_via via1 $x $y
        lappend reach($channel,$net) $x
        lappend ys $y
    }
    set ys [lsort -real $ys]
    set y1 [expr {[lindex $ys 0] - $below}]
    set y2 [expr {[lindex $ys end] + $above}]
    vwire metal2 $x $y1 $y2
    lappend ::runs [list $x $y1 $y2 $net]
}

# metal1 across the shared guard ring between two neighbouring strips
proc jumper {first first_side second second_side} {
    lassign [strip $first $first_side] x1 a1 b1
    lassign [strip $second $second_side] x2 a2 b2
    set y [expr {(max($a1, $a2) + min($b1, $b2)) / 2.0}]
    hwire metal1 $x1 $x2 $y
}

# metal1 joining a gate row to one strip at that end, for a diode
proc diode {name side end} {
    lassign [gate $name [expr {$end eq "top" ? "T" : "B"}]] gy gx1 gx2
    lassign [strip $name $side] sx sy1 sy2
    set gx [dict get [list L [expr {$gx1 + 0.1}] M [expr {$sx + 0.115}] R [expr {$gx2 - 0.1}]] $side]
    set sy [expr {$end eq "top" ? $sy2 - 0.3 : $sy1 + 0.3}]
    paint_box metal1 [expr {$sx - 0.115}] $sy $gx [expr {$gy + ($end eq "top" ? 0.115 : -0.115)}]
    paint_box metal1 [expr {$sx - 0.115}] $sy [expr {$sx + 0.115}] $gy
}

# metal1 over a device's strips and gate at one end, for a device with every terminal on one net
proc tie {name end} {
    lassign [strip $name L] xl yl1 yl2
    lassign [strip $name R] xr
    lassign [gate $name [expr {$end eq "top" ? "T" : "B"}]] gy
    if {$end eq "top"} {
        paint_box metal1 [expr {$xl - 0.115}] [expr {$yl2 - 0.3}] [expr {$xr + 0.115}] [expr {$gy + 0.115}]
    } else {
        paint_box metal1 [expr {$xl - 0.115}] [expr {$gy - 0.115}] [expr {$xr + 0.115}] [expr {$yl1 + 0.3}]
    }
}

# a row's guard ring to a riser, at the lower left corner of its first device
proc ring {name x net} {
    lassign $::origin($name) ox oy
    set rx [expr {$ox + [lindex $::frame($::roleof($name)) 0]}]
    set ry [expr {$oy + [lindex $::frame($::roleof($name)) 1]}]
    hwire metal1 $x $rx $ry
    paint_via via1 $x $ry
    paint_via viali $rx $ry
    lappend ::runs [list $x $ry $ry $net]
}

# channel tracks, numbered from the row below; nets listed together share one track's height
proc channel {index base nets} {
    global track
    set y [expr {$base + $::margin}]
    foreach entry $nets {
        foreach net $entry {
            set track($index,$net) $y
        }
        set y [expr {$y + $::pitch}]
    }
    return [expr {$y - $::pitch + $::margin}]
}

# tracks run between their farthest reaches; a track in edges (channel,net to left, right or both)
# runs on to that edge of the cell and gives the net's port there
proc finish_tracks {{edges {}}} {
    global reach track extent port
    foreach key [array names reach] {
        lassign [split $key ,] channel net
        set xs [lsort -real $reach($key)]
        set x1 [lindex $xs 0]
        set x2 [lindex $xs end]
        set side [expr {[dict exists $edges $key] ? [dict get $edges $key] : "none"}]
        if {$side in {left both}} {set x1 0.2}
        if {$side in {right both}} {set x2 [expr {$::width - 0.2}]}
        hwire metal1 $x1 $x2 $track($channel,$net)
        set extent($key) [list $x1 $x2]

        # drops of one net that meet a track from above and below too close for metal2 spacing are merged
        foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
            if {$right - $left > 0 && $right - $left < 0.46} {
                hwire metal2 $left $right $track($channel,$net)
            }
        }
        if {$side ne "none"} {
            set port($net) [list [expr {$side eq "right" ? $x2 : $x1}] $track($channel,$net)]
        }
    }

    # nets that share a track's height must stay apart along it
    foreach first [array names extent] {
        foreach second [array names extent] {
            lassign [split $first ,] channel1 net1
            lassign [split $second ,] channel2 net2
            if {$channel1 ne $channel2 || $net1 >= $net2 || $track($channel1,$net1) != $track($channel2,$net2)} continue
            lassign $extent($first) a1 b1
            lassign $extent($second) a2 b2
            if {$a1 < $b2 + 1.0 && $a2 < $b1 + 1.0} {
                error "tracks of $net1 and $net2 in channel $channel1 overlap"
            }
        }
    }
}

# metal2 runs of two nets closer than the metal2 spacing, printed and counted
proc clashes {} {
    set count 0
    foreach first $::runs {
        foreach second $::runs {
            lassign $first x1 a1 b1 net1
            lassign $second x2 a2 b2 net2
            if {$net1 ne $net2 && $x1 <= $x2 && abs($x1 - $x2) < 0.46 && $a1 < $b2 + 0.46 && $a2 < $b1 + 0.46} {
                puts "$::top: metal2 of $net1 and $net2 meet near x = $x1, y = $a1 to $b1"
                incr count
            }
        }
    }
    return $count
}
