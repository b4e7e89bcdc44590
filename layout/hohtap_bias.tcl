source [file join [file dirname [info script]] draw.tcl]

# device sizes of both blocks (w l in um, and the line's count of pieces)
array set size {
    unit        {7.66 10}
    replica     {7.31 10}
    dummy       {7.66 4}
    cascode     {0.6 12}
    sink        {1 4}
    follow      {4 8}
    zero1       {8 16}
    reset       {0.42 4}
    mirror      {4 16}
    pdummy      {4 4}
    selfcascode {4 0.5}
    zero8       {5.7 16}
    start       {0.42 8}
    comp1       {44 44}
    comp8       {40 40}
    hold        {10 10}
    line        {0.35 57.5 32}
    qsink       {1.5 10}
    qlong       {0.42 20}
    qbias       {0.42 10}
    qdrop       {0.42 2}
    qswitch     {0.42 1}
    qdriver     {0.42 16}
    plong       {0.42 20}
    psource     {0.42 4}
    pkeep       {0.42 10}
    pswitch     {0.42 1}
}

# the tilt line is a row of nine snakes of 32 pieces of 57.5 um: the seven l = 1840 segments in series
# and a dummy segment at each end
set segments 7

array set kind {
    unit        sky130_fd_pr__nfet_01v8_lvt
    replica     sky130_fd_pr__nfet_01v8_lvt
    dummy       sky130_fd_pr__nfet_01v8_lvt
    cascode     sky130_fd_pr__nfet_05v0_nvt
    sink        sky130_fd_pr__nfet_01v8_lvt
    follow      sky130_fd_pr__nfet_01v8_lvt
    zero1       sky130_fd_pr__nfet_01v8_lvt
    reset       sky130_fd_pr__nfet_01v8
    mirror      sky130_fd_pr__pfet_01v8
    pdummy      sky130_fd_pr__pfet_01v8
    selfcascode sky130_fd_pr__pfet_01v8
    zero8       sky130_fd_pr__pfet_01v8
    start       sky130_fd_pr__pfet_01v8
    comp1       sky130_fd_pr__cap_mim_m3_1
    comp8       sky130_fd_pr__cap_mim_m3_1
    hold        sky130_fd_pr__cap_mim_m3_1
    line        sky130_fd_pr__res_high_po_0p35
    qsink       sky130_fd_pr__nfet_01v8_lvt
    qlong       sky130_fd_pr__nfet_01v8_lvt
    qbias       sky130_fd_pr__nfet_01v8_lvt
    qdrop       sky130_fd_pr__nfet_01v8
    qswitch     sky130_fd_pr__nfet_01v8
    qdriver     sky130_fd_pr__nfet_01v8
    plong       sky130_fd_pr__pfet_01v8
    psource     sky130_fd_pr__pfet_01v8
    pkeep       sky130_fd_pr__pfet_01v8
    pswitch     sky130_fd_pr__pfet_01v8
}

set blocks {
    hohtap_bias {unit replica dummy cascode sink follow zero1 reset mirror pdummy selfcascode zero8 start comp1 comp8 hold line}
    hohtap_qmode {qsink qlong qbias qdrop qswitch qdriver plong psource pkeep pswitch}
}
if {![info exists env(HOHTAP_BLOCK)] || ![dict exists $blocks $env(HOHTAP_BLOCK)]} {
    error "set HOHTAP_BLOCK to one of [dict keys $blocks]"
}
set top $env(HOHTAP_BLOCK)

# rules used by the wiring
set pitch 0.6
set margin 0.6
set row_gap 1.0
set group_gap 2.0
set native_gap 0.1
set port_width 0.5

# rows and channels stacked upwards from y; a row is {index align items ?offset?}, a channel
# {index nets}, a number a gap
proc stack {x_centre y parts} {
    foreach part $parts {
        if {[string is double $part]} {
            set y [expr {$y + $part}]
        } elseif {[llength $part] == 2} {
            lassign $part index nets
            set y [channel $index $y $nets]
        } else {
            lassign $part index align items offset
            if {$offset eq ""} {set offset 0}
            place_row $index [expr {$x_centre - [row_width $items] / 2.0 + $offset}] $y $align $items
            set ::row_bottom($index) $y
            set y [expr {$y + [row_height $items]}]
            set ::row_top($index) $y
        }
    }
    return $y
}

# every device's terminals: left strip, gate, right strip, and the end it is reached from
proc wire_devices {nets} {
    foreach {name left gate right end} $nets {
        if {$left eq "tie"} {
            tie $name $end
            drop $name G $end $gate
            continue
        }
        if {$gate eq $right} {
            diode $name R $end
        } elseif {$gate eq $left} {
            diode $name L $end
        }
        set role $::roleof($name)
        lassign [expr {[dict exists $::jogs $role] ? [dict get $::jogs $role] : {0 0}}] left_jog right_jog
        drop $name L $end $left $left_jog
        if {$gate ne $left && $gate ne $right} {
            drop $name G $end $gate
        }
        drop $name R $end $right $right_jog
    }
}

# a port: a metal2 stub of port width from a point on the net to the top or bottom edge, labelled at the edge
proc edge_port {net x y edge} {
    set y2 [expr {$edge eq "top" ? $::height : 0}]
    set inner [expr {$edge eq "top" ? $y2 - 0.2 : $y2 + 0.2}]
    set half [expr {$::port_width / 2.0}]
    set reach [expr {$edge eq "top" ? $y - $half : $y + $half}]
    paint_box metal2 [expr {$x - $half}] $reach [expr {$x + $half}] $y2
    box values [internal [expr {$x - $half}]] [internal [expr {min($y2, $inner)}]] \
        [internal [expr {$x + $half}]] [internal [expr {max($y2, $inner)}]]
    label $net c metal2
    port make
}

# a riser for each net of the columns, joining all of the net's tracks
proc join_risers {columns} {
    global track riser_x
    foreach {net step} $columns {
        if {$net eq "end"} continue
        set keys {}
        foreach key [array names track *,$net] {
            lappend keys [lindex [split $key ,] 0]
        }
        riser $riser_x($net) $net $keys
    }
}

draw_devices [dict get $blocks $top]
load scratch -silent
set runs {}

# bias block
if {$top eq "hohtap_bias"} {

# line-end replicas in two rows, xcopy and xend1 point-symmetric about the centre of both rows and the
# xend8 units around them, their native cascodes in two abutted rows between
set replicas_lower {{dummy_0l dummy} {end8_1 unit} {copy replica} {end8_2 unit} {end8_3 unit} {dummy_0r dummy}}
set replicas_upper {{dummy_3l dummy} {end8_4 unit} {end8_5 unit} {end1 replica} {end8_6 unit} {dummy_3r dummy}}
set loop_devices [list $group_gap {zero1 zero1} {follow1 follow}]
set cascodes_lower [natives {cascode8_1 cascode_copy cascode8_2 cascode8_3}]
set cascodes_upper [natives {cascode8_4 cascode8_5 cascode_end1 cascode8_6}]
set sink_row {{sinkdiode sink} {sink1 sink} {sink2 sink} {sink3 sink} {sink4 sink} {reset reset}}

# mirror units three by three about xmirror_ref, then the self-cascodes with xmirror_refc in the middle
set mirror_lower {{invert8 mirror} {mirror1 mirror} {mirror2 mirror} {mirror3 mirror} {start_sense mirror}}
set mirror_middle {{pdummy_6l pdummy} {mirror4 mirror} {mirror_ref mirror} {mirror5 mirror} {pdummy_6r pdummy}}
set mirror_upper {{pdummy_7l pdummy} {mirror6 mirror} {mirror7 mirror} {mirror8 mirror} {pdummy_7r pdummy}}
set self_row {{self1 selfcascode} {self2 selfcascode} {self3 selfcascode} {self4 selfcascode} {self_ref selfcascode}
    {self5 selfcascode} {self6 selfcascode} {self7 selfcascode} {self8 selfcascode} 2.0 {zero8 zero8} {start start}}

# each device: left strip, gate, right strip and the end it is reached from; tie puts every terminal on the gate's net
set nets {
    dummy_0l tie vss - top      end8_1 vss vtau8 drain8 top    copy vss vtau8 copy top
    end8_2 vss vtau8 drain8 top end8_3 vss vtau8 drain8 top    dummy_0r tie vss - top
    cascode8_1 drain8 vtau8 ibias bottom  cascode_copy copy vtau8 mirror bottom
    cascode8_2 drain8 vtau8 ibias bottom  cascode8_3 drain8 vtau8 ibias bottom
    cascode8_4 drain8 vtau8 ibias top     cascode8_5 drain8 vtau8 ibias top
    cascode_end1 end1 vtau1 sense1 top    cascode8_6 drain8 vtau8 ibias top
    dummy_3l tie vss - bottom   end8_4 vss vtau8 drain8 bottom end8_5 vss vtau8 drain8 bottom
    end1 vss vtau1 end1 bottom  end8_6 vss vtau8 drain8 bottom dummy_3r tie vss - bottom
    sinkdiode vss sink sink top sink1 vss sink vtau8 top       sink2 vss sink vtau8 top
    sink3 vss sink vtau8 top    sink4 vss sink vtau8 top       reset vss vss kick top
    zero1 vss vtau8 comp1 bottom        follow1 vtau1 sense1 vdd bottom
    invert8 vdd ibias sink bottom       mirror1 vdd mirror mirror_y bottom
    mirror2 vdd mirror mirror_y bottom  mirror3 vdd mirror mirror_y bottom
    start_sense vdd mirror kick bottom
    pdummy_6l tie vdd - top     mirror4 vdd mirror mirror_y top mirror_ref vdd mirror mirror_x top
    mirror5 vdd mirror mirror_y top     pdummy_6r tie vdd - top
    pdummy_7l tie vdd - bottom  mirror6 vdd mirror mirror_y bottom mirror7 vdd mirror mirror_y bottom
    mirror8 vdd mirror mirror_y bottom  pdummy_7r tie vdd - bottom
    self1 mirror_y mirror sense1 top    self2 mirror_y mirror sense1 top
    self3 mirror_y mirror sense1 top    self4 mirror_y mirror sense1 top
    self_ref mirror_x mirror mirror top self5 mirror_y mirror sense1 top
    self6 mirror_y mirror sense1 top    self7 mirror_y mirror sense1 top
    self8 mirror_y mirror sense1 top    zero8 vdd mirror comp8 top
    start vdd kick sense1 top
}

# the self-cascodes' strips stand too close to their gate for three drops, so they jog outwards in metal1
set jogs {selfcascode {-0.3 0.3}}

set caps {comp1 comp8 hold}
set cap_gap 1.5
proc plate_width {name} {
    lassign $::terminal($name,plate) x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}
set column_width [expr {max([row_width $mirror_lower], [row_width [concat $replicas_upper $loop_devices]],
    [plate_width comp1] + [plate_width comp8] + [plate_width hold] + 2 * $cap_gap)}]

# tilt line on the left, risers, then the device column
set y0 0.4
set line_left 0.6
set line_row {}
for {set k 0} {$k <= $segments + 1} {incr k} {
    lappend line_row [list line_$k line]
}
place_row line $line_left $y0 bottom $line_row
set line_right [expr {$line_left + [row_width $line_row]}]
set riser_nets {vss 2.0 ibias 2.0 vdd 1.0 vtau1 0.6 vtau8 0.6 drain8 0.6 mirror 0.6 mirror_y 0.6 mirror_x 0.6
    sense1 0.6 kick 0.6 comp1 0.6 comp8 0.6 end 1.0}
set x [expr {$line_right + 1.0}]
foreach {net step} $riser_nets {
    set riser_x($net) $x
    set x [expr {$x + $step}]
}
set column_left $x
set column_centre [expr {$column_left + $column_width / 2.0}]
set width [expr {$column_left + $column_width + 1.0}]

# the replica rows' columns line up, with xzero1 and xfollow1 after the upper one
set shift [expr {-[row_width $loop_devices] / 2.0}]
set track(0,vss) $y0
set column_top [stack $column_centre $y0 [list \
    [list 0 centre $replicas_lower $shift] \
    {1 {vss copy drain8 vtau8 ibias mirror}} \
    [list 1 bottom $cascodes_lower $shift] \
    [list 2 bottom $cascodes_upper [expr {$shift + ([frame_width cascode] + $native_gap) / 2.0}]] \
    {3 {ibias sense1 end1 drain8 vtau8 vtau1 comp1 vdd vss}} \
    [list 3 centre [concat $replicas_upper $loop_devices]] \
    $row_gap \
    [list 4 bottom $sink_row] \
    {5 {vss vtau8 sink kick vdd ibias mirror mirror_y}} \
    [list 5 centre $mirror_lower] \
    [list 6 centre $mirror_middle] \
    {7 {mirror_x vdd mirror mirror_y}} \
    [list 7 centre $mirror_upper] \
    [list 8 bottom $self_row] \
    {9 {mirror_y mirror mirror_x sense1 vdd comp8 kick comp1 ibias vss}}]]

# capacitors over the mirrors, their plates' edges just under the top channel
set x $column_left
foreach name $caps {
    lassign $frame($name) fx1 fy1 fx2 fy2
    lassign $terminal($name,plate) px1 py1 px2 py2
    place $name $name [expr {$x - $px1 + $fx1}] [expr {$row_top(8) - 0.2 - $py2 + $fy1}]
    set x [expr {$x + $px2 - $px1 + $cap_gap}]
}

set line_top [expr {$y0 + [frame_height line]}]
set line_channel_top [channel line $line_top {vtau1 vtau8}]
set height [expr {max($column_top, $line_channel_top)}]

flatten $top
load $top
cellname delete scratch

wire_devices $nets

# tilt line: each snake's two contacts come out at its bottom corners; a segment's right contact joins
# the next one's left across their shared guard ring, and the dummies' contacts go to that ring (vss)
proc line_contact {k side} {
    lassign $::origin(line_$k) ox oy
    lassign [lindex $::terminal(line,ends) [expr {$side eq "L" ? 0 : 1}]] x y1 y2
    set x [expr {$ox + $x}]
    foreach y [list [expr {$y1 + 0.3}] [expr {($y1 + $y2) / 2.0}] [expr {$y2 - 0.3}]] {
        paint_via viali $x [expr {$oy + $y}]
    }
    vwire metal1 $x [expr {$oy + $y1 + 0.3}] [expr {$oy + $y2 - 0.3}] 0.29
    return [list $x [expr {$oy + ($y1 + $y2) / 2.0}]]
}
set ring_bottom [expr {[lindex $origin(line_0) 1] + [lindex $frame(line) 1]}]
foreach k [list 0 [expr {$segments + 1}]] {
    foreach side {L R} {
        lassign [line_contact $k $side] x y
        vwire metal1 $x $y $ring_bottom 0.29
        paint_via viali $x $ring_bottom
    }
}
for {set k 1} {$k <= $segments + 1} {incr k} {
    if {$k <= $segments} {
        lassign [line_contact $k L] xl y
    }
    if {$k == 1} {
        set joint $xl
    } else {
        lassign [line_contact [expr {$k - 1}] R] xr y
        set joint [expr {$k <= $segments ? ($xr + $xl) / 2.0 : $xr}]
        if {$k <= $segments} {
            hwire metal1 $xr $xl $y 0.29
        }
    }
    paint_via via1 $joint $y
    set tap(vtau$k) [list $joint $y]
}
foreach net {vtau1 vtau8} {
    lassign $tap($net) x y
    paint_via via1 $x $track(line,$net)
    lappend reach(line,$net) $x
}

# capacitor plates up to the top channel: xcomp1 sense1 over comp1, xcomp8 comp8 over ibias, xstart_hold kick over vss
foreach {name upper lower} {comp1 sense1 comp1 comp8 comp8 ibias hold kick vss} {
    lassign $origin($name) ox oy
    lassign $terminal($name,capm) cx1 cy1 cx2 cy2
    lassign $terminal($name,plate) px1 py1 px2 py2
    set xt [expr {$ox + $cx1 + 1.5}]
    set xb [expr {$ox + $cx2 - 1.5}]
    set yt $track(9,$upper)
    set yb $track(9,$lower)
    vwire metal4 $xt [expr {$oy + $cy2 - 0.5}] $yt 0.6
    paint_via via3 $xt $yt
    paint_box metal3 [expr {$xt - 0.3}] [expr {$yt - 0.3}] [expr {$xt + 0.3}] [expr {$yt + 0.3}]
    paint_via via2 $xt $yt
    drop_at $xt $yt 9 $upper via2
    paint_box metal3 [expr {$xb - 0.3}] [expr {$oy + $py2 - 0.1}] [expr {$xb + 0.3}] [expr {$yb + 0.3}]
    paint_via via2 $xb $yb
    drop_at $xb $yb 9 $lower via2
}

# risers join each net's tracks; vss, ibias and vdd run on to the bottom edge
join_risers $riser_nets

# guard rings: the n rows to vss and the p rows to vdd, each at its first device
foreach {name net} {dummy_0l vss cascode8_1 vss dummy_3l vss sinkdiode vss invert8 vdd pdummy_7l vdd} {
    ring $name $riser_x($net) $net
}

# vss rail on the lower guard rings, tied to them along the tilt line
hwire metal1 0.16 [expr {$width - 0.16}] $y0
for {set x [expr {$line_left + 2.0}]} {$x < $line_right - 1.0} {set x [expr {$x + 10.0}]} {
    paint_via viali $x $y0
}

finish_tracks

# ports
foreach net {vss ibias vdd} {
    set low [lindex [lsort -real [lmap key [array names track *,$net] {set track($key)}]] 0]
    edge_port $net $riser_x($net) $low bottom
}
for {set k 1} {$k <= 8} {incr k} {
    lassign $tap(vtau$k) x y
    edge_port vtau$k $x $y top
}
}

# q-mode input
if {$top eq "hohtap_qmode"} {

# the sinks on vtau in one row, the switches and the pull-down leg's drops above them, then the pull-up
# leg's four long pfets and the mirror row with the sources and drivers
set sink_row {{pulldown qlong} {reference qlong} {sink qsink} {keepsink qbias} {highsink qbias} {lowsink qbias}}
set switch_row {{drop qdrop} {inn qdrop} {keepn qswitch} {lown qswitch} {highn qdriver}}
set stack_row {{inp_1 plong} {inp_2 plong} {inp_3 plong} {inp_4 plong}}
set source_row {{mirror plong} {source_1 psource} {source_2 psource} {source_3 psource} {keepsource pkeep}
    {keepp pswitch} {highsource psource} {highp plong} {lowsource psource} {lowp pswitch}}

set nets {
    pulldown vss vtau qmode top      reference vss vtau mirror top   sink vss vtau sinkn top
    keepsink vss vtau keepn top      highsink vss vtau highn top     lowsink vss vtau lown top
    drop sinkn drop drop bottom      inn drop qmode sense bottom     keepn keepn qhigh sense bottom
    lown lown qhigh qlow bottom      highn highn sense qhigh bottom
    inp_1 sourcep qmode stack1 bottom inp_2 stack1 qmode stack2 bottom
    inp_3 stack2 qmode stack3 bottom inp_4 stack3 qmode sense bottom
    mirror vdd mirror mirror top     source_1 vdd mirror sourcep top source_2 vdd mirror sourcep top
    source_3 vdd mirror sourcep top  keepsource vdd mirror keepp top keepp keepp qhigh sense top
    highsource vdd mirror highp top  highp highp sense qhigh top     lowsource vdd mirror lowp top
    lowp lowp qhigh qlow top
}
set jogs {}

set riser_nets {vss 2.0 qmode 2.0 vdd 2.0 vtau 2.0 qhigh 2.0 qlow 1.0 mirror 0.6 sense 0.6 sourcep 0.6 end 1.0}
set x 0.6
foreach {net step} $riser_nets {
    set riser_x($net) $x
    set x [expr {$x + $step}]
}
set column_left $x
set column_width [expr {max([row_width $sink_row], [row_width $switch_row], [row_width $stack_row], [row_width $source_row])}]
set column_centre [expr {$column_left + $column_width / 2.0}]
set width [expr {$column_left + $column_width + 1.0}]

set y0 0.4
set track(0,vss) $y0
set height [stack $column_centre $y0 [list \
    [list 0 centre $sink_row] \
    {1 {vss sense vtau mirror qmode sinkn keepn highn lown drop qhigh qlow}} \
    [list 1 centre $switch_row] \
    {2 {stack1 stack2 stack3 sourcep qmode sense}} \
    [list 2 bottom $stack_row] \
    [list 3 bottom $source_row] \
    {4 {sense vdd mirror sourcep keepp highp qhigh lowp qlow}}]]

flatten $top
load $top
cellname delete scratch

wire_devices $nets

join_risers $riser_nets
foreach {name net} {pulldown vss drop vss inp_1 vdd} {
    ring $name $riser_x($net) $net
}
hwire metal1 0.16 [expr {$width - 0.16}] $y0

finish_tracks

foreach {net edge} {vss bottom qmode bottom vdd bottom vtau top qhigh top qlow top} {
    set ys [lsort -real [lmap key [array names track *,$net] {set track($key)}]]
    edge_port $net $riser_x($net) [expr {$edge eq "top" ? [lindex $ys end] : [lindex $ys 0]}] $edge
}
}

# metal2 runs of two nets closer than the metal2 spacing stop the script
set count [clashes]
if {$count} {
    error "$count metal2 clashes"
}

select top cell
puts "$top: [format %.2f $width] x [format %.2f $height] um"
save $top
gds write $top
quit -noprompt
