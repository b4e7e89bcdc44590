# device sizes (w l in um, total w as in the section's schematic, then fingers)
array set size {
    pair        {20 2 2}
    diode       {20 2 2}
    equaliser   {10 4}
    mirror      {5 16}
    selfcascode {5 0.5}
    narrow      {10 2}
    start       {0.5 4}
    tap         {1.25 16}
    tau1        {7.07 20}
    tau2        {7.07 10}
    q           {7.88 10}
    dummy       {7.88 10}
    cascode     {10 4}
    cap         {57.6 57.6}
}

set kind(pair)        sky130_fd_pr__nfet_01v8_lvt
set kind(diode)       sky130_fd_pr__nfet_01v8_lvt
set kind(narrow)      sky130_fd_pr__nfet_01v8_lvt
set kind(start)       sky130_fd_pr__nfet_01v8_lvt
set kind(tau1)        sky130_fd_pr__nfet_01v8_lvt
set kind(tau2)        sky130_fd_pr__nfet_01v8_lvt
set kind(q)           sky130_fd_pr__nfet_01v8_lvt
set kind(dummy)       sky130_fd_pr__nfet_01v8_lvt
set kind(equaliser)   sky130_fd_pr__nfet_05v0_nvt
set kind(cascode)     sky130_fd_pr__nfet_05v0_nvt
set kind(mirror)      sky130_fd_pr__pfet_01v8_lvt
set kind(selfcascode) sky130_fd_pr__pfet_01v8_lvt
set kind(tap)         sky130_fd_pr__pfet_01v8_lvt
set kind(cap)         sky130_fd_pr__cap_mim_m3_1

set top hohtap_section

# rules used by the wiring
set grid 0.005
set pitch 0.6
set margin 0.6
set group_gap 2.0
set cap_gap 4.5

# the n tip implants of neighbouring natives must be 0.7 um apart
set native_gap 0.1

proc internal {value} {
    return [expr {int(round($value / $::grid))}]
}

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

# one cell per device size, drawn by the kit's generator
proc device {role} {
    global size kind frame terminal
    set cell ${::top}_$role
    lassign $size($role) w l fingers
    if {$fingers eq ""} {set fingers 1}
    load $cell -silent
    set generator $kind($role)
    set parameters [dict merge [sky130::${generator}_defaults] [list w [expr {$w / $fingers}] l $l nf $fingers]]
    sky130::${generator}_draw $parameters
    save $cell
    set frame($role) [lmap value [property FIXED_BBOX] {expr {$value * $::grid}}]
    if {$role eq "cap"} {
        set terminal(cap,plate) [bounds [rects $cell mimcapcontact]]
        set terminal(cap,capm) [bounds [rects $cell mimcap]]
        set terminal(cap,strip) [bounds [rects $cell via3]]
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

proc frame_width {role} {
    lassign $::frame($role) x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc frame_height {role} {
    lassign $::frame($role) x1 y1 x2 y2
    return [expr {$y2 - $y1}]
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

proc place_row {row centre y items} {
    set x [expr {$centre - [row_width $items] / 2.0}]
    foreach item $items {
        if {[string is double $item]} {
            set x [expr {$x + $item}]
            continue
        }
        lassign $item name role
        place $name $role $x $y $row
        set x [expr {$x + [frame_width $role]}]
    }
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
proc drop {name side end net} {
    global rowof
    set channel [expr {$end eq "top" ? $rowof($name) + 1 : $rowof($name)}]
    lassign [contact $name $side $end] x y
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
    set gx [expr {$side eq "L" ? $gx1 + 0.1 : $gx2 - 0.1}]
    set sy [expr {$end eq "top" ? $sy2 - 0.3 : $sy1 + 0.3}]
    paint_box metal1 [expr {$sx - 0.115}] $sy $gx [expr {$gy + ($end eq "top" ? 0.115 : -0.115)}]
    paint_box metal1 [expr {$sx - 0.115}] $sy [expr {$sx + 0.115}] $gy
}

# two fingers: the gate pieces joined at each end, the outer strips joined in metal2
proc fingers {name} {
    foreach end {T B} {
        lassign [gate $name $end] y x1 x2
        lassign [gate $name ${end}last] y last1 last2
        paint_box metal1 [expr {$x2 - 0.05}] [expr {$y - 0.115}] [expr {$last1 + 0.05}] [expr {$y + 0.115}]
    }
    lassign [strip $name L] xl y1 y2
    lassign [strip $name R] xr
    set y [expr {($y1 + $y2) / 2.0}]
    paint_via via1 $xl $y
    paint_via via1 $xr $y
    hwire metal2 $xl $xr $y
}

# channel tracks, numbered from the row below
proc channel {index base nets} {
    global track
    set y [expr {$base + $::margin}]
    foreach net $nets {
        set track($index,$net) $y
        set y [expr {$y + $::pitch}]
    }
    return [expr {$y - $::pitch + $::margin}]
}

# devices, drawn afresh because load would read a stale cell from disk
foreach file [glob -nocomplain ${top}*.mag scratch.mag] {
    file delete $file
}
foreach role [array names size] {
    device $role
}

# placement
load scratch -silent

set bias_row {
    {dummy_left dummy} {qa q} {tau2a tau2} {tau1a tau1} {tau1b tau1} {tau2b tau2} {qb q} {dummy_right dummy}
}
set amplifier_row [list \
    {dp1 diode} {mp1 pair} {mn1 pair} {dn1 diode} {mp3 narrow} {mn3 narrow} {start1 start} {start2 start} $group_gap \
    {ep1 equaliser} $native_gap {en1 equaliser} $native_gap {cas1 cascode} $native_gap {casq cascode} $native_gap \
    {cas2 cascode} $native_gap {en2 equaliser} $native_gap {ep2 equaliser} \
    $group_gap {dp2 diode} {mp2 pair} {mn2 pair} {dn2 diode}]
set mirror_row [list \
    {mdc1 selfcascode} {md1 mirror} {mo1 mirror} {moc1 selfcascode} $group_gap \
    {mdc2 selfcascode} {md2 mirror} {mo2 mirror} {moc2 selfcascode} {tap tap}]

set cap_height [frame_height cap]
set cap_reach [expr {-[lindex $frame(cap) 0]}]
set width [expr {4 * $cap_reach + $cap_gap}]
set centre [expr {$width / 2.0}]

set lower_tracks {vq stackq stack2}
set y0 [expr {$margin + $pitch * [llength $lower_tracks]}]
channel 0 [expr {$y0 - $margin - $pitch * [llength $lower_tracks]}] $lower_tracks
set track(0,vss) $y0
place_row 0 $centre $y0 $bias_row
set y1 [channel 1 [expr {$y0 + [row_height $bias_row]}] {bias1 bias2 biasq vtau vin tail1 tailq tail2}]
place_row 1 $centre $y1 $amplifier_row
set y2 [channel 2 [expr {$y1 + [row_height $amplifier_row]}] {d1p d1n d2p d2n v1 vout mir1 mir2 vdd}]
place_row 2 $centre $y2 $mirror_row
set y3 [expr {$y2 + [row_height $mirror_row]}]
set track(3,vdd) $y3
set height [expr {max([channel 3 $y3 {mir1 mir2 iout}], $cap_height)}]

# capacitors over the amplifiers, top plates facing the gap between them
set cap_bottom [expr {$height - $cap_height}]
place c1 cap 0 $cap_bottom
select cell ${top}_cap_0
sideways
place c2 cap [expr {$width - 2 * $cap_reach}] $cap_bottom

flatten $top
load $top
cellname delete scratch

# bias row: tau and q pairs in common centroid, a dummy at each end
foreach name {dummy_left dummy_right} {
    lassign [strip $name L] xl yl1 yl2
    lassign [strip $name R] xr yr1 yr2
    paint_box metal1 [expr {$xl - 0.115}] [expr {$y0 - 0.16}] [expr {$xr + 0.115}] [expr {$yl1 + 0.3}]
}
jumper tau1a R tau1b L
foreach {name side end net} {
    qa L top biasq     qa G top vtau     qa R bottom stackq
    tau2a L top bias2  tau2a G top vtau  tau2a R bottom stack2
    tau1a L bottom vss tau1a G top vtau  tau1a R top bias1
    tau1b L top bias1  tau1b G top vtau  tau1b R bottom vss
    tau2b L bottom stack2 tau2b G top vtau tau2b R bottom vss
    qb L bottom stackq qb G top vtau     qb R bottom vq
} {
    drop $name $side $end $net
}

# amplifier row, pairs and diodes in two fingers with the outer strips on the source diode's net
foreach name {dp1 mp1 mn1 dn1 dp2 mp2 mn2 dn2} {
    fingers $name
}
diode dp1 L top
diode dn1 L top
diode dp2 L top
diode dn2 L top
diode en1 R top
diode en2 L top
jumper dp1 R mp1 L
jumper mn1 R dn1 L
jumper mp3 R mn3 L
jumper start1 R start2 L
jumper dp2 R mp2 L
jumper mn2 R dn2 L
foreach {name side end net} {
    dp1 M bottom tail1  dn1 M bottom tail1  mp1 G bottom vin
    mp1 M top d1p       mn1 M top d1n       mn1 G top v1
    mp3 L top d1p       mp3 G top v1        mp3 R bottom tailq
    mn3 G top vout      mn3 R top d1n
    start1 L top v1     start1 G bottom vin start1 R top vdd
    start2 L top vdd    start2 G top v1     start2 R top vout
    ep1 L top d1p       ep1 G top v1        ep1 R top mir1
    en1 L top d1n       en1 G top v1
    cas1 L bottom bias1 cas1 G bottom vtau  cas1 R bottom tail1
    casq L bottom biasq casq G bottom vtau  casq R bottom tailq
    cas2 L bottom bias2 cas2 G bottom vtau  cas2 R bottom tail2
    en2 G top vout      en2 R top d2n
    ep2 L top mir2      ep2 G top vout      ep2 R top d2p
    dp2 M bottom tail2  dn2 M bottom tail2
    mp2 M top d2p       mp2 G top v1
    mn2 M top d2n       mn2 G top vout
} {
    drop $name $side $end $net
}

# mirror row
diode mdc1 L top
diode mdc2 L top
jumper mdc1 R md1 L
jumper md1 R mo1 L
jumper mo1 R moc1 L
jumper mdc2 R md2 L
jumper md2 R mo2 L
jumper mo2 R moc2 L
foreach {name side end net} {
    mdc1 L bottom mir1  mdc1 G top mir1
    md1 G top mir1      md1 R top vdd
    mo1 G top mir1      mo1 L top vdd
    moc1 G top mir1     moc1 R bottom v1
    mdc2 L bottom mir2  mdc2 G top mir2
    md2 G top mir2      md2 R top vdd
    mo2 G top mir2      mo2 L top vdd
    moc2 G top mir2     moc2 R bottom vout
    tap G top mir2      tap L top vdd      tap R top iout
} {
    drop $name $side $end $net
}

# supply to the amplifier row, through the gap between the mirrors
set x [expr {[lindex $origin(moc1) 0] + [lindex $frame(selfcascode) 2] + $group_gap / 2.0}]
drop_at $x $track(2,vdd) 3 vdd
lappend reach(2,vdd) $x

# capacitor plates: top plates through a via stack in the gap, bottom plates at the outer edge
foreach {name net flip} {c1 v1 -1 c2 vout 1} {
    lassign $origin($name) ox oy
    lassign $terminal(cap,plate) px1 py1 px2 py2
    lassign $terminal(cap,capm) mx1 my1 mx2 my2
    lassign $terminal(cap,strip) sx1 sy1 sx2 sy2
    set edge [expr {$ox + $flip * $px1}]
    set x [expr {$centre + $flip * 0.7}]
    set ty $track(2,$net)
    hwire metal4 $edge $x [expr {$ty + 1.2}] 0.5
    paint_via via3 $x [expr {$ty + 1.2}]
    vwire metal3 $x [expr {$ty + 0.6}] [expr {$ty + 1.2}] 0.5
    paint_via via2 $x [expr {$ty + 0.6}]
    drop_at $x [expr {$ty + 0.6}] 2 $net via2
    set xs [expr {$ox + $flip * ($mx2 + $sx1) / 2.0}]
    set ys [expr {$oy + $py1 + 0.5}]
    paint_via via2 $xs $ys
    drop_at $xs $ys 0 vss via2
}

# tracks and rails, the ports' tracks run to the edge
set edges {1,vin left 1,vtau left 0,vq right 2,vout right 3,iout right 0,vss both 3,vdd both}
foreach key [array names reach] {
    lassign [split $key ,] channel net
    set xs [lsort -real $reach($key)]
    set x1 [lindex $xs 0]
    set x2 [lindex $xs end]
    set side [expr {[dict exists $edges $key] ? [dict get $edges $key] : "none"}]
    if {$side in {left both}} {set x1 0.2}
    if {$side in {right both}} {set x2 [expr {$width - 0.2}]}
    hwire metal1 $x1 $x2 $track($channel,$net)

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

# guard rings to the rails
foreach name {dummy_left qa tau2a tau1a tau1b tau2b qb dummy_right} {
    paint_via viali [lindex $origin($name) 0] $y0
}
foreach name {mdc1 md1 mo1 moc1 mdc2 md2 mo2 moc2} {
    lassign $origin($name) x y
    if {abs($y + [lindex $frame($roleof($name)) 3] - $y3) < $grid} {
        paint_via viali $x $y3
    }
}

# ports
foreach net {vin vout iout vtau vq vdd vss} {
    lassign $port($net) x y
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    label $net c metal1
    port make
}

select top cell
puts "hohtap_section: [format %.2f $width] x [format %.2f $height] um"
save $top
gds write $top
quit -noprompt
