source [file join [file dirname [info script]] draw.tcl]

# device sizes common to every variant (w l in um, total w as in the schematic, then fingers)
array set size {
    pair        {20 2 2}
    equaliser   {10 4}
    mirror      {10 16}
    selfcascode {20 2 2}
    narrow      {10 2}
    start       {0.5 4}
    tap         {2.5 16}
    dummy       {7.1 4}
    switch      {1 0.5}
    cascode     {0.6 12}
}

# the dummies only give the end devices a neighbour's edge, so their gate is short to save row width

# variants by cascade position: bias units, spare slot, the wide amplifiers' source diodes, capacitors,
# then the bias rows and cascode rows
# the spare fills an empty slot of the bias group at the units' length, with all terminals on vss
set variants {
    s12 {
        size {
            tau1  {13.72 20}
            tau2  {18.3 20}
            qc    {12.76 20}
            qa    {12.76 20}
            qb    {13.99 20}
            spare {13.72 20}
            diode {12 2 2}
            cap   {44.7 44.7}
        }
        bias {
            {tau1 qc tau1}
            {qa tau2 qb}
            {tau1 spare tau1}
        }
        cascode {
            {cas1 cas1 cas1 cas1}
            {casq casq cas2}
        }
    }
    s34 {
        size {
            tau1  {8.18 10}
            tau2  {8.18 10}
            qc    {8.03 10}
            qa    {8.03 10}
            qb    {9.18 10}
            diode {20 2 2}
            cap   {58.4 58.4}
        }
        bias {
            {tau1 qc tau2 tau1}
            {tau1 qa qb tau1}
            {tau1 tau2 qc tau1}
        }
        cascode {
            {cas1 cas1 cas1 cas1 cas1 cas1}
            {casq casq casq cas2 cas2}
        }
    }
    s58 {
        size {
            tau1  {8.45 10}
            tau2  {7.51 10}
            qc    {8.45 10}
            qa    {8.03 10}
            qb    {9.64 10}
            spare {8.45 10}
            diode {20 2 2}
            cap   {69.0 69.0}
        }
        bias {
            {tau1 tau2 tau1 spare qc tau1}
            {tau1 qc qa qb tau2 tau1}
            {tau1 qc spare tau1 tau2 tau1}
        }
        cascode {
            {cas1 cas1 cas1 cas1 cas1 cas1 cas1 cas1}
            {casq casq casq casq cas2 cas2 cas2}
        }
    }
}

if {![info exists env(HOHTAP_VARIANT)] || ![dict exists $variants $env(HOHTAP_VARIANT)]} {
    error "set HOHTAP_VARIANT to one of [dict keys $variants]"
}
set variant $env(HOHTAP_VARIANT)
array set size [dict get $variants $variant size]
set top hohtap_section_$variant

set kind(pair)        sky130_fd_pr__nfet_01v8_lvt
set kind(diode)       sky130_fd_pr__nfet_01v8_lvt
set kind(narrow)      sky130_fd_pr__nfet_01v8_lvt
set kind(start)       sky130_fd_pr__nfet_01v8_lvt
set kind(tau1)        sky130_fd_pr__nfet_01v8_lvt
set kind(tau2)        sky130_fd_pr__nfet_01v8_lvt
set kind(qc)          sky130_fd_pr__nfet_01v8_lvt
set kind(qa)          sky130_fd_pr__nfet_01v8_lvt
set kind(qb)          sky130_fd_pr__nfet_01v8_lvt
set kind(dummy)       sky130_fd_pr__nfet_01v8_lvt
set kind(spare)       sky130_fd_pr__nfet_01v8_lvt
set kind(switch)      sky130_fd_pr__nfet_01v8
set kind(equaliser)   sky130_fd_pr__nfet_05v0_nvt
set kind(cascode)     sky130_fd_pr__nfet_05v0_nvt
set kind(mirror)      sky130_fd_pr__pfet_01v8_lvt
set kind(selfcascode) sky130_fd_pr__pfet_01v8_lvt
set kind(tap)         sky130_fd_pr__pfet_01v8_lvt
set kind(cap)         sky130_fd_pr__cap_mim_m3_1

# rules used by the wiring
set pitch 0.6
set margin 0.6
set group_gap 2.0
set cap_gap 4.5

# the n tip implants of neighbouring natives must be 0.7 um apart
set native_gap 0.1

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

proc channel_height {nets} {
    return [expr {2 * $::margin + $::pitch * ([llength $nets] - 1)}]
}

draw_devices [array names size]

# placement
load scratch -silent
set runs {}

# instance names in order of placement, one count for each role
proc unit_name {role} {
    global unit_count
    if {![info exists unit_count($role)]} {set unit_count($role) 0}
    return ${role}_[incr unit_count($role)]
}

# bias group near common centroid, dummies at the row ends
# rows 1 and 2 both drop into channel 2, whose track order keeps their drops apart only where their
# columns line up, so every row holds one count of units of one length
set bias_rows {}
foreach roles [dict get $variants $variant bias] {
    if {[llength $roles] != [llength [lindex [dict get $variants $variant bias] 0]]} {
        error "bias rows of $variant differ in length"
    }
    set row [llength $bias_rows]
    set items [list [list dummy_${row}l dummy]]
    foreach role $roles {
        lappend items [list [unit_name $role] $role]
    }
    lappend items [list dummy_${row}r dummy]
    lappend bias_rows $items
}
set mode_group [list {switcha switch} 1.0 {switchb switch}]
set amplifier_row [list \
    {dp1 diode} {mp1 pair} {mn1 pair} {dn1 diode} {mp3 narrow} {mn3 narrow} {start1 start} {start2 start} $group_gap \
    {ep1 equaliser} $native_gap {en1 equaliser} $native_gap {en2 equaliser} $native_gap {ep2 equaliser} \
    $group_gap {dp2 diode} {mp2 pair} {mn2 pair} {dn2 diode}]

# cascode units in two abutted rows, the upper one set in by half a unit
lassign [dict get $variants $variant cascode] lower upper
set cascode_lower [natives [lmap role $lower {unit_name $role}]]
set cascode_upper [natives [lmap role $upper {unit_name $role}]]
set mirror_row [list \
    {mdc1 selfcascode} {md1 mirror} {mo1 mirror} {moc1 selfcascode} $group_gap \
    {mdc2 selfcascode} {md2 mirror} {mo2 mirror} {moc2 selfcascode} {tap tap}]

set cap_height [frame_height cap]
set cap_reach [expr {-[lindex $frame(cap) 0]}]

# the capacitors' bottom plates are reached on their outer edges, between the top plate and the plate's own contact strip
lassign $terminal(cap,capm) mx1 my1 mx2 my2
lassign $terminal(cap,strip) sx1 sy1 sx2 sy2
set plate_edge [expr {$cap_reach - ($mx2 + $sx1) / 2.0}]

# risers on the left, then the bias group; the q mode switches follow it in row 1,
# short of the vss riser on the right
set riser_nets {bias1 bias2 biasq vtau}
set bias_left [expr {$plate_edge + $pitch * ([llength $riser_nets] + 1)}]
set row1 [concat [lindex $bias_rows 1] 1.0 $mode_group]
set width [expr {max(4 * $cap_reach + $cap_gap, $bias_left + [row_width $row1] + $plate_edge + 3 * $pitch,
    [row_width $amplifier_row] + 2 * ($plate_edge + 3 * $pitch), [row_width $mirror_row] + 2 * ($plate_edge + 3 * $pitch),
    [row_width $cascode_lower] + 2 * ($plate_edge + ([llength $riser_nets] + 2) * $pitch))}]
set centre [expr {$width / 2.0}]

# channels 1 and 2 are made equal, so the three bias rows lie at one pitch
set lower_tracks {vss bias1 biasq bias2 vtau}
set middle_tracks {sourcea sourceb biasq {bias1 qlow} {vtau qhigh} bias2 vss}
set bias_channel [expr {max([channel_height $lower_tracks], [channel_height $middle_tracks])}]

set y0 0.4
set track(0,vss) $y0
place_row 0 $bias_left $y0 centre [lindex $bias_rows 0]
set base [expr {$y0 + [row_height [lindex $bias_rows 0]]}]
channel 1 $base $lower_tracks
set y1 [expr {$base + $bias_channel}]
place_row 1 $bias_left $y1 centre $row1
set base [expr {$y1 + [row_height $row1]}]
channel 2 $base $middle_tracks
set y2 [expr {$base + $bias_channel}]
place_row 2 $bias_left $y2 centre [lindex $bias_rows 2]
set y3 [channel 3 [expr {$y2 + [row_height [lindex $bias_rows 2]]}] {bias1 vtau tail1}]
set cascode_left [expr {$centre - [row_width $cascode_lower] / 2.0}]
place_row 3 $cascode_left $y3 bottom $cascode_lower
set y4 [expr {$y3 + [row_height $cascode_lower]}]
place_row 4 [expr {$cascode_left + ([frame_width cascode] + $native_gap) / 2.0}] $y4 bottom $cascode_upper
set y5 [channel 5 [expr {$y4 + [row_height $cascode_upper]}] {bias2 biasq vtau tail2 tailq tail1 vin}]
place_row 5 [expr {$centre - [row_width $amplifier_row] / 2.0}] $y5 bottom $amplifier_row
set y6 [channel 6 [expr {$y5 + [row_height $amplifier_row]}] {d1p d1n d2p d2n v1 vout mir1 mir2 vdd}]
place_row 6 [expr {$centre - [row_width $mirror_row] / 2.0}] $y6 bottom $mirror_row
set y7 [expr {$y6 + [row_height $mirror_row]}]
set track(7,vdd) $y7
set height [expr {max([channel 7 $y7 {mir1 mir2 iout}], $cap_height)}]

# capacitors over the amplifiers, top plates facing the gap between them
set cap_bottom [expr {$height - $cap_height}]
place c1 cap 0 $cap_bottom
select cell ${top}_cap_0
sideways
place c2 cap [expr {$width - 2 * $cap_reach}] $cap_bottom

flatten $top
load $top
cellname delete scratch

# bias rows: drains on the right strip, sources on the left; rows 0 and 1 drop up and row 2 down
foreach {row end} {0 top 1 top 2 bottom} {
    foreach item [lindex $bias_rows $row] {
        lassign $item name role
        if {$role in {dummy spare}} {
            tie $name $end
            drop $name G $end vss
            continue
        }
        set drain [dict get {tau1 bias1 tau2 bias2 qc biasq qa biasq qb biasq} $role]
        set source [dict get {tau1 vss tau2 vss qc vss qa sourcea qb sourceb} $role]
        set bias_drops($name) [list L $end $source G $end vtau R $end $drain]
    }
}
foreach name [lsort [array names bias_drops]] {
    foreach {side end net} $bias_drops($name) {
        drop $name $side $end $net
    }
}

# q mode switches, xqa's on qlow and xqb's on qhigh
foreach {name side end net jog} {
    switcha L top sourcea -0.45  switcha G top qlow 0   switcha R top vss 0.45
    switchb L top sourceb -0.45  switchb G top qhigh 0  switchb R top vss 0.45
} {
    drop $name $side $end $net $jog 0.23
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
    en2 G top vout      en2 R top d2n
    ep2 L top mir2      ep2 G top vout      ep2 R top d2p
    dp2 M bottom tail2  dn2 M bottom tail2
    mp2 M top d2p       mp2 G top v1
    mn2 M top d2n       mn2 G top vout
} {
    drop $name $side $end $net
}

# cascode units, the lower row dropping down and the upper row up
foreach {units end} [list $cascode_lower bottom $cascode_upper top] {
    foreach item $units {
        if {[string is double $item]} continue
        set name [lindex $item 0]
        set stack [dict get {cas1 1 cas2 2 casq q} [lindex [split $name _] 0]]
        drop $name L $end bias$stack
        drop $name G $end vtau
        drop $name R $end tail$stack
    }
}
# a1's tail up to the amplifiers' channel
set x [expr {$cascode_left - $pitch}]
riser $x tail1 {3 5}

# mirror row, self-cascodes in two fingers with the outer strips on the source's net
foreach name {mdc1 moc1 mdc2 moc2} {
    fingers $name
}
diode mdc1 M top
diode mdc2 M top
jumper mdc1 R md1 L
jumper md1 R mo1 L
jumper mo1 R moc1 L
jumper mdc2 R md2 L
jumper md2 R mo2 L
jumper mo2 R moc2 L
foreach {name side end net} {
    mdc1 M bottom mir1  mdc1 G top mir1
    md1 G top mir1      md1 R top vdd
    mo1 G top mir1      mo1 L top vdd
    moc1 G top mir1     moc1 M bottom v1
    mdc2 M bottom mir2  mdc2 G top mir2
    md2 G top mir2      md2 R top vdd
    mo2 G top mir2      mo2 L top vdd
    moc2 G top mir2     moc2 M bottom vout
    tap G top mir2      tap L top vdd      tap R top iout
} {
    drop $name $side $end $net
}

# supply to the amplifier row, through the gap between the mirrors
set x [expr {[lindex $origin(moc1) 0] + [lindex $frame(selfcascode) 2] + $group_gap / 2.0}]
drop_at $x $track(6,vdd) 7 vdd
lappend reach(6,vdd) $x

# risers: the bias nets on the left, vss on both outer edges where the capacitors' bottom plates
# come down
set x [expr {$plate_edge + $pitch}]
foreach net $riser_nets {
    riser $x $net [dict get {bias1 {1 2 3} bias2 {1 2 5} biasq {1 2 5} vtau {1 2 3 5}} $net]
    set x [expr {$x + $pitch}]
}
set plate_right [expr {$width - $plate_edge}]
set ring_top [expr {[lindex $origin(dummy_2l) 1] + [lindex $frame(dummy) 1]}]
# the bottom plates' vss vias just inside the capacitors' lower edge
set plate_via [expr {max($track(2,vss) + 0.7, $cap_bottom + 1.0)}]
riser $plate_edge vss {0 1 2} [expr {max($ring_top, $plate_via) - $track(2,vss)}]
riser $plate_right vss {0 2} [expr {$plate_via - $track(2,vss)}]
foreach x [list $plate_edge $plate_right] {
    paint_via via2 $x $plate_via
}

# the bias rows' guard rings reach the vss riser at their left dummies
foreach name {dummy_0l dummy_1l dummy_2l} {
    ring $name $plate_edge vss
}

# capacitor top plates through a via stack in the gap
foreach {name net flip} {c1 v1 -1 c2 vout 1} {
    lassign $origin($name) ox oy
    lassign $terminal(cap,contact) px1 py1 px2 py2
    set edge [expr {$ox + $flip * $px1}]
    set x [expr {$centre + $flip * 0.7}]
    set ty $track(6,$net)
    hwire metal4 $edge $x [expr {$ty + 1.2}] 0.5
    paint_via via3 $x [expr {$ty + 1.2}]
    vwire metal3 $x [expr {$ty + 0.6}] [expr {$ty + 1.2}] 0.5
    paint_via via2 $x [expr {$ty + 0.6}]
    drop_at $x [expr {$ty + 0.6}] 6 $net via2
}

# tracks and rails, the ports' tracks run to the edge; metal2 that comes too close is printed for the designer
finish_tracks {5,vin left 5,vtau left 2,qhigh right 2,qlow right 6,vout right 7,iout right 0,vss both 7,vdd both}
clashes

# guard rings to the rails
foreach name {mdc1 md1 mo1 moc1 mdc2 md2 mo2 moc2} {
    lassign $origin($name) x y
    if {abs($y + [lindex $frame($roleof($name)) 3] - $y7) < $grid} {
        paint_via viali $x $y7
    }
}

# ports
foreach net {vin vout iout vtau qhigh qlow vdd vss} {
    lassign $port($net) x y
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    label $net c metal1
    port make
}

select top cell
puts "$top: [format %.2f $width] x [format %.2f $height] um"
save $top
gds write $top
quit -noprompt
