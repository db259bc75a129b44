# Comparator slice and flash column

# The four input devices and their two dummies share one common-centroid device,
# refp inn inp refn | refn inp inn refp, with a dummy at each end
set centroid_sd {tail tail dl tail dr tail dr tail dl tail tail}
set centroid_gates {tail refp inn inp refn refn inp inn refp tail}

# Devices, one a line: name, generator, total width, length, fingers, row,
# then the source and drain nets from left to right and the gate nets.
# Trim row devices have their gates joined, with one via at the finger nearest the axis.
# The balance device xtb is drawn in four parts so that the dr loads mirror the dl trim bits.
# Pairs of the netlist share one line: xm78 holds xm7 and xm8, xs12 holds xs1 and xs2, and so on, and xmtl and
# xmtr are the two halves of xmt. The input row is 20 um: two 2 um fingers for each of the four 4 um input
# devices (xm1 to xm4) and a dummy finger at each end.
set devices [subst -nocommands {
    xt3   sg13_lv_nmos 2.88 0.6  2  trim {dl dl dl} {trim3}
    xt2   sg13_lv_nmos 1.44 0.6  2  trim {dl dl dl} {trim2}
    xt1   sg13_lv_nmos 0.72 0.6  1  trim {dl dl} {trim1}
    xt0   sg13_lv_nmos 0.36 0.6  1  trim {dl dl} {trim0}
    xtb0  sg13_lv_nmos 0.36 0.32 1  trim {dr dr} {vdd}
    xtb1  sg13_lv_nmos 0.72 0.32 1  trim {dr dr} {vdd}
    xtb2  sg13_lv_nmos 1.44 0.32 2  trim {dr dr dr} {vdd}
    xtb3  sg13_lv_nmos 2.88 0.32 2  trim {dr dr dr} {vdd}
    xm11  sg13_lv_nmos 1.0  0.5  1  nmos {dl vss} {rst}
    xm9   sg13_lv_nmos 0.3  0.13 1  nmos {vss ol} {rst}
    xm78  sg13_lv_nmos 2.0  0.26 2  nmos {ol vss or} {or ol}
    xm10  sg13_lv_nmos 0.3  0.13 1  nmos {or vss} {rst}
    xm12  sg13_lv_nmos 1.0  0.5  1  nmos {vss dr} {rst}
    xs12  sg13_lv_nmos 1.0  0.13 2  nmos {outb vss out} {ol or}
    xs34  sg13_lv_nmos 0.6  0.13 2  nmos {out vss outb} {outb out}
    xmtl  sg13_lv_pmos 0.5  0.13 1  pmos {vdd tail} {clkb}
    xm5   sg13_lv_pmos 2.0  0.26 1  pmos {ol dl} {or}
    quad  sg13_lv_pmos 20.0 0.4  10 pmos {$centroid_sd} {$centroid_gates}
    xm6   sg13_lv_pmos 2.0  0.26 1  pmos {dr or} {ol}
    xmtr  sg13_lv_pmos 0.5  0.13 1  pmos {tail vdd} {clkb}
    xs56  sg13_lv_pmos 0.6  0.5  2  pmos {out vdd outb} {outb out}
}]

# Row order: the devices left of the axis from the axis outward, the one centred on it, and those to the right
set order {
    trim {{xt0 xt1 xt2 xt3} {} {xtb0 xtb1 xtb2 xtb3}}
    nmos {{xm9 xm11} xm78 {xm10 xm12 xs12 xs34}}
    pmos {{xm5 xmtl} quad {xm6 xmtr xs56}}
}

# Capacitors: name, top plate net, width, length and x from the net's jumper; bottom plates are vss
set capacitors {
    xcl dl   3.5 3.5 0.3
    xcr dr   3.5 3.5 -0.3
    xct tail 1.5 1.5 0
}

# Reset delay line from clkb to rst, two segments in series: width and total length
set delay_line {xrd 0.5 40.0}

# Channels from the bottom up, one Metal3 track a slot; nets in one slot share it, a number adds space.
# In ch2 the dl, dr, ol and or tracks keep 1 um from all neighbours but their partners,
# and tail runs next to the pmos row so that its stubs beside the dl and dr stubs are short.
set channels {
    ch0 {trim0 trim1 trim2 trim3 vdd}
    ch1 {vss {ol or out} outb}
    ch2 {{rst out} 0.8 ol or 0.8 {dl outb} 0.8 dr 0.8 vdd tail}
    ch4 {clkb tail {refp outb} {inn out} inp refn tail.s {or ol}}
}

# Paired nets: their stubs share one length, and their tracks span mirror images about the axis
# or the same stretch; a lone net spans its own mirror image
set pairs {
    bar dl dr mirror  ch1 ol or mirror  ch2 dl dr mirror  ch2 ol or mirror
    ch4 or ol mirror  ch4 refp refn same  ch4 inn inp same
}

# Metal4 jumpers: net, x (from the axis, or a device's source/drain s<i> or gate g<i>), channels joined
set jumpers {
    dl   xm5.s1  {bar ch2}
    dr   xm6.s0  {bar ch2}
    tail 0       {ch2 ch4}
    ol   xm9.s1  {ch1 ch2}
    or   xm10.s0 {ch1 ch2}
    or   -5.5    {ch2 ch4}
    ol   5.5     {ch2 ch4}
    out  xs56.s0 {ch1 ch2 ch4}
    outb xs56.g0 {ch1 ch2 ch4}
    rst  -9.4    {delay ch2}
}

# Shield tracks: channel, name, net, x from and to (from the axis)
set shields {
    ch4 tail.s tail -6.0 6.0
}

# Supply tie from the ch2 vdd track to the upper rail, x from the axis
set vdd_tie -6.7

# Metal4 lines through the column: net, x, width
set columns {
    vss 0.4 0.5  clk 1.0 0.2  clkb 1.45 0.2  vdd 2.05 0.5  inn 2.7 0.2  inp 3.15 0.2  vdd 3.8 0.5
}

# Column drops onto tracks: channel and net
set drops {ch0 vdd  ch1 vss  ch4 clkb  ch4 inn  ch4 inp  delay clkb}

# Ports on Metal3 at the left and right slice edges: channel and net
set left_ports {ch4 refp ch4 refn}
set right_ports {ch0 trim0 ch0 trim1 ch0 trim2 ch0 trim3 ch1 out ch1 outb}

# Slice axis, which leaves room for the column lines and the delay line's jumper
set axis 14.0

# Array: slice count and the tap bus pitch left of the slices
set slices 18
set tap_pitch 0.45
set tap_first 10

# Drawing helpers, in microns
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc fmt {value} {
    return [format %.3f $value]
}

proc box_at {layer x y half_w half_h} {
    rect $layer [fmt [expr {$x - $half_w}]] [fmt [expr {$y - $half_h}]] [fmt [expr {$x + $half_w}]] [fmt [expr {$y + $half_h}]]
}

proc hwire {layer y x1 x2 {w 0.2}} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    rect $layer [fmt $x1] [fmt [expr {$y - $w/2}]] [fmt $x2] [fmt [expr {$y + $w/2}]]
}

proc vwire {layer x y1 y2 {w 0.2}} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect $layer [fmt [expr {$x - $w/2}]] [fmt $y1] [fmt [expr {$x + $w/2}]] [fmt $y2]
}

# Cut with a 0.05 um end cap on its lower metal (vertical) and upper metal (horizontal or vertical)
proc cut {via x y {lower v} {upper h}} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    lassign [dict get $metals $via] below above
    foreach {metal dir} [list $below $lower $above $upper] {
        if {$dir eq "v"} {
            box_at $metal $x $y 0.1 0.15
        } else {
            box_at $metal $x $y 0.15 0.1
        }
    }
    box_at $via $x $y 0.1 0.1
}

# Metal2 stub between a via1 and a Metal3 track, kept to Metal2's minimum area
proc stub {x y_via y_track {y_far ""}} {
    if {$y_far eq ""} {set y_far $y_track}
    set low [expr {min($y_via, $y_track, $y_far) - 0.15}]
    set high [expr {max($y_via, $y_track, $y_far) + 0.15}]
    if {$high - $low < 0.75} {
        if {$y_track < $y_via} {set low [expr {$high - 0.75}]} else {set high [expr {$low + 0.75}]}
    }
    vwire metal2 $x $low $high
    cut via2 $x $y_track v h
}

# Via stack from Metal1 to Metal4 with square landings on Metal2 and Metal3
proc stack {x y} {
    foreach metal {metal2 metal3} {
        box_at $metal $x $y 0.2 0.2
    }
    cut via1 $x $y v v
    cut via2 $x $y v h
    cut via3 $x $y h v
}

proc label_port {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}

proc column_x {net} {
    global columns
    foreach {name x w} $columns {
        if {$name eq $net} {return $x}
    }
}

# GDS records, eight-byte reals and padded names
proc gds_record {type {data ""}} {
    return [binary format SS [expr {4 + [string length $data]}] $type]$data
}

proc real8 {value} {
    set exponent 64
    while {$value >= 1.0} {set value [expr {$value / 16.0}]; incr exponent}
    while {$value < 0.0625} {set value [expr {$value * 16.0}]; incr exponent -1}
    return [binary format W [expr {($exponent << 56) | wide(round($value * 2.0**56))}]]
}

proc gds_name {text} {
    if {[string length $text] % 2} {append text \0}
    return $text
}

# Write a GDS file of one cell holding boxes on raw layers: layer, datatype, x1 y1 x2 y2 in microns
proc write_marks {path cell boxes} {
    set date [binary format S12 {0 1 1 0 0 0 0 1 1 0 0 0}]
    set data [gds_record 0x0002 [binary format S 600]][gds_record 0x0102 $date][gds_record 0x0206 [gds_name marks]]
    append data [gds_record 0x0305 [real8 1e-3][real8 1e-9]][gds_record 0x0502 $date][gds_record 0x0606 [gds_name $cell]]
    foreach {layer type x1 y1 x2 y2} $boxes {
        set points [lmap v [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {expr {round($v * 1000)}}]
        append data [gds_record 0x0800][gds_record 0x0D02 [binary format S $layer]][gds_record 0x0E02 [binary format S $type]]
        append data [gds_record 0x1003 [binary format I* $points]][gds_record 0x1100]
    }
    append data [gds_record 0x0700][gds_record 0x0400]
    set file [open $path wb]
    puts -nonewline $file $data
    close $file
}

# Device geometry: the generator's finger pitch and diffusion width
proc pitch {l} {
    return [expr {$l + 0.38}]
}

proc device_width {l nf} {
    return [expr {$nf * [pitch $l] + 0.3}]
}

# Device sizes by name
foreach {name generator w l nf row sd gates} $devices {
    dict set size $name [list $w $l $nf]
}

# Place each row outward from the axis with 0.3 um between diffusions, 1.2 um at the axis when it is free
foreach {row sides} $order {
    lassign $sides left centre right
    set reach_left -0.6
    set reach_right 0.6
    if {$centre ne ""} {
        lassign [dict get $size $centre] w l nf
        set half [expr {[device_width $l $nf] / 2.0}]
        dict set place $centre 0.0
        set reach_left [expr {-$half - 0.3}]
        set reach_right [expr {$half + 0.3}]
    }
    foreach name $left {
        lassign [dict get $size $name] w l nf
        set device_w [device_width $l $nf]
        dict set place $name [expr {$reach_left - $device_w / 2.0}]
        set reach_left [expr {$reach_left - $device_w - 0.3}]
    }
    foreach name $right {
        lassign [dict get $size $name] w l nf
        set device_w [device_width $l $nf]
        dict set place $name [expr {$reach_right + $device_w / 2.0}]
        set reach_right [expr {$reach_right + $device_w + 0.3}]
    }
    set reach_max($row) [expr {max(-$reach_left, $reach_right)}]
}

# x of a source or drain (s<i>) or gate (g<i>) of a device, from the axis
proc terminal_x {name kind index} {
    global size place
    lassign [dict get $size $name] w l nf
    set start [expr {[dict get $place $name] - $nf * [pitch $l] / 2.0}]
    if {$kind eq "s"} {return [expr {$start + $index * [pitch $l]}]}
    return [expr {$start + ($index + 0.5) * [pitch $l]}]
}

# The slice ends 0.24 um beyond the widest row on either side of the axis
set width 0
foreach {row sides} $order {
    set width [expr {max($width, $reach_max($row))}]
}
set width [fmt [expr {$axis + $width + 0.24}]]

proc anchor_x {token} {
    global axis
    if {[regexp {^(\w+)\.([sg])(\d+)$} $token -> name kind index]} {
        return [expr {$axis + [terminal_x $name $kind $index]}]
    }
    return [expr {$axis + $token}]
}

# Largest finger of each row
foreach {row sides} $order {
    set largest($row) 0
    foreach name [concat {*}$sides] {
        lassign [dict get $size $name] w l nf
        set largest($row) [expr {max($largest($row), $w / $nf)}]
    }
}

# Stack the rows and channels from the lower rail up; each track gets its y
array set track {}
proc lay_channel {channel y} {
    global channels track
    foreach slot [dict get $channels $channel] {
        if {[string is double -strict $slot]} {
            set y [expr {$y + $slot}]
            continue
        }
        foreach net $slot {set track($channel,$net) $y}
        set y [expr {$y + 0.42}]
    }
    return [expr {$y - 0.42}]
}
# The delay line and the ch0 tracks share the band above the lower rail; the trim gates clear its salicide block by 0.6 um
set delay_y 1.75
set top [lay_channel ch0 1.05]
set bottom(trim) 3.7
set bar_y [expr {$bottom(trim) + $largest(trim) + 0.33}]
set top [lay_channel ch1 [expr {$bar_y + 0.7}]]
set bottom(nmos) [expr {$top + 0.61}]
set top [lay_channel ch2 [expr {$bottom(nmos) + $largest(nmos) + 0.8}]]
set bottom(pmos) [expr {$top + 0.61}]
set well_bottom [expr {$bottom(pmos) - 0.45}]
set top [lay_channel ch4 [expr {$bottom(pmos) + $largest(pmos) + 0.75}]]
set height [fmt [expr {$top + 0.77}]]

# Where sources and drains and gates go: channel below, channel above
array set route {trim {bar ch0} nmos {ch1 ch2} pmos {ch2 ch4}}

# Where each net's track needs to reach, filled while drawing
array set reach {}
proc reach {channel net x} {
    global reach
    lappend reach($channel,$net) $x
}

proc track_y {channel net} {
    global track bar_y
    if {$channel eq "bar"} {return $bar_y}
    if {![info exists track($channel,$net)]} {error "no track for $net in $channel"}
    return $track($channel,$net)
}

# The track of a net's pair partner, where the net has one in that channel
proc partner_y {channel net} {
    global pairs
    foreach {ch a b mode} $pairs {
        if {$ch ne $channel} continue
        if {$a eq $net} {return [track_y $ch $b]}
        if {$b eq $net} {return [track_y $ch $a]}
    }
    return [track_y $channel $net]
}

# Generate each device once, before the slice is opened
set made {}
foreach {name generator w l nf row sd gates} $devices {
    set trim [expr {$row eq "trim"}]
    dict set made $name [magic::gencell_makecell sg13g2::$generator \
        w [expr {$w / $nf}] l $l nf $nf topc [expr {!$trim}] botc $trim doports 0 guard 0 \
        conn_gates $trim viasrc 0 viadrn 0 viagate 0]
}
# The kit's 0.2 um contact surround leaves a MIM under 1.54 um without a Vmim, so capacitors get 0.18 um
foreach {name net w l offset} $capacitors {
    dict set made $name [magic::gencell_makecell sg13g2::cap_cmim w $w l $l cap_surround 0.18 doports 0]
}
lassign $delay_line delay_name delay_w delay_l
set segment_l [expr {$delay_l / 2.0}]
dict set made $delay_name [magic::gencell_makecell sg13g2::rhigh \
    w $delay_w l $segment_l nx 2 bar 0 guard 0 doports 0]

# The delay line lies on its side below the trim row, its ends at the clkb column.
# The kit's folded rhigh leaves a gap in the poly at one end, so the two segments are drawn apart and joined here.
set delay_x [expr {[column_x clkb] + $segment_l / 2.0 + 0.24}]
set pad_offset [expr {($delay_w + 0.48) / 2.0}]
set track(delay,clkb) [expr {$delay_y - $pad_offset}]
set track(delay,rst) [expr {$delay_y + $pad_offset}]

# Magic writes rhigh without the EXTBlock and nSD layers that the kit's rules need, so they come from a cell of raw layers
set implant [list [expr {$delay_x - $segment_l / 2.0 - 0.61}] [expr {$delay_y - $delay_w - 0.42}] \
                  [expr {$delay_x + $segment_l / 2.0 + 0.61}] [expr {$delay_y + $delay_w + 0.42}]]
write_marks build/layout/rhigh_marks.gds rhigh_marks [list 7 0 {*}$implant 111 0 {*}$implant]
gds readonly true
gds read build/layout/rhigh_marks.gds

cellname create comparator
load comparator
select top cell
edit
box values 0 0 0 0
getcell rhigh_marks child 0 0
box position [fmt $delay_x]um [fmt $delay_y]um
getcell [dict get $made $delay_name] child 0 0 90
foreach net {clkb rst} {
    foreach metal {metal2 metal3} {box_at $metal [column_x clkb] $track(delay,$net) 0.2 0.2}
    cut via2 [column_x clkb] $track(delay,$net) v h
    reach delay $net [column_x clkb]
}
vwire metal2 [expr {$delay_x + $segment_l / 2.0 + 0.24}] $track(delay,clkb) $track(delay,rst) 0.37

# Nets on the Metal1 bars over the trim row
set bar_nets {}
foreach {name generator w l nf row sd gates} $devices {
    if {$row eq "trim"} {lappend bar_nets {*}$sd}
}
set bar_nets [lsort -unique $bar_nets]

# Place the devices and draw their stubs
set well_edges {}
foreach {name generator w l nf row sd gates} $devices {
    set finger [expr {$w / $nf}]
    set x [expr {$axis + [dict get $place $name]}]
    set low $bottom($row)
    set high [expr {$low + $finger}]
    lassign $route($row) below above
    if {$row eq "trim"} {
        set centre [expr {$low + ($finger - 0.19) / 2.0}]
        set gate_y [expr {$low - 0.22}]
    } else {
        set centre [expr {$low + ($finger + 0.19) / 2.0}]
        set gate_y [expr {$high + 0.22}]
    }
    box position [fmt $x]um [fmt $centre]um
    getcell [dict get $made $name] child 0 0
    set half [expr {[device_width $l $nf] / 2.0}]
    if {$row eq "pmos"} {
        lappend well_edges [expr {$x - $half}] [expr {$x + $half}]
    }

    # Sources and drains: up or down to a bar in Metal1, or down through a via1 to a track
    for {set i 0} {$i <= $nf} {incr i} {
        set net [lindex $sd $i]
        set xs [expr {$x + ($i - $nf / 2.0) * [pitch $l]}]
        if {$net in $bar_nets && $row ne "pmos"} {
            vwire metal1 $xs [expr {$row eq "trim" ? $high - 0.1 : $low + 0.1}] $bar_y 0.26
            reach bar $net $xs
            continue
        }
        set y_via [expr {$low - 0.3}]
        vwire metal1 $xs [expr {$y_via - 0.15}] [expr {$low + 0.1}] 0.26
        cut via1 $xs $y_via v v
        stub $xs $y_via [track_y $below $net] [partner_y $below $net]
        reach $below $net $xs
    }

    # Joined trim gates: one via at the finger nearest the axis
    if {$row eq "trim"} {
        set j [expr {$x < $axis ? $nf - 1 : 0}]
        set xg [expr {$x + ($j + 0.5 - $nf / 2.0) * [pitch $l]}]
        set net [lindex $gates 0]
        rect metal1 [fmt [expr {$xg - 0.13}]] [fmt [expr {$gate_y - 0.22}]] [fmt [expr {$xg + 0.13}]] [fmt [expr {$gate_y + 0.08}]]
        cut via1 $xg [expr {$gate_y - 0.07}] v v
        stub $xg [expr {$gate_y - 0.07}] [track_y $above $net]
        reach $above $net $xg
        continue
    }

    # Other gates: a via1 above each gate contact
    for {set j 0} {$j < $nf} {incr j} {
        set net [lindex $gates $j]
        set xg [expr {$x + ($j + 0.5 - $nf / 2.0) * [pitch $l]}]
        rect metal1 [fmt [expr {$xg - 0.13}]] [fmt [expr {$gate_y - 0.08}]] [fmt [expr {$xg + 0.13}]] [fmt [expr {$gate_y + 0.28}]]
        cut via1 $xg [expr {$gate_y + 0.1}] v v
        stub $xg [expr {$gate_y + 0.1}] [track_y $above $net] [partner_y $above $net]
        reach $above $net $xg
    }
}

# Shields span their own stretch
foreach {channel name net x1 x2} $shields {
    reach $channel $name [expr {$axis + $x1}]
    reach $channel $name [expr {$axis + $x2}]
}

# Capacitors: bottom plate on the lower rail's Metal5, top plate up through a Metal5 island to its net's jumper
set islands {}
foreach {name net w l offset} $capacitors {
    set index [lsearch -exact $jumpers $net]
    set x_jumper [anchor_x [lindex $jumpers [expr {$index + 1}]]]
    set x_cap [expr {$x_jumper + $offset}]
    # TopMetal1 keeps 0.85 um from the slice edge, so 1.7 um from the flipped neighbour's
    set y_cap [expr {max($l / 2.0 + 0.6, max($l / 2.0 - 0.2, 0.82) + 0.85)}]
    box position [fmt $x_cap]um [fmt $y_cap]um
    getcell [dict get $made $name] child 0 0
    lappend plate_edges [expr {$x_cap + $w / 2.0 + 0.6}]

    # Keep the island's via4 clear of the jumper's via3s
    set y_via [expr {$y_cap + $l / 2.0 + 1.2}]
    foreach {jnet token list} $jumpers {
        if {$jnet ne $net || [anchor_x $token] != $x_jumper} continue
        foreach channel $list {
            set y [track_y $channel $net]
            if {abs($y - $y_via) < 0.5} {set y_via [expr {$y + 0.55}]}
        }
    }
    box_at metal5 $x_jumper [expr {$y_via + 0.36}] 0.31 0.51
    cut via4 $x_jumper $y_via h h
    box_at via5 $x_jumper [expr {$y_via + 0.56}] 0.31 0.31
    rect metal6 [fmt [expr {$x_jumper - 0.82}]] [fmt $y_cap] [fmt [expr {$x_jumper + 0.82}]] [fmt [expr {$y_via + 1.19}]]
    dict lappend islands $net $x_jumper $y_via
}

# Metal5 strap for the bottom plates, on the column's vss line
rect metal5 0.1 0 [fmt [tcl::mathfunc::max {*}$plate_edges]] 0.6
rect metal5 0.1 0 0.7 1.4
cut via4 [column_x vss] 1.0 h h

# Jumpers join a net's tracks, bar and island in Metal4
foreach {net token list} $jumpers {
    set x [anchor_x $token]
    set ys {}
    foreach channel $list {
        set y [track_y $channel $net]
        lappend ys $y
        if {$channel eq "bar"} {stack $x $y} else {cut via3 $x $y h v}
        reach $channel $net $x
    }
    foreach {shield_channel name shielded x1 x2} $shields {
        if {$shielded eq $net && $shield_channel in $list} {
            set y [track_y $shield_channel $name]
            lappend ys $y
            cut via3 $x $y h v
        }
    }
    if {[dict exists $islands $net]} {
        foreach {x_island y_island} [dict get $islands $net] {
            if {$x_island == $x} {lappend ys $y_island}
        }
    }
    vwire metal4 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

# Tie the ch2 vdd track to the upper rail
set x [expr {$axis + $vdd_tie}]
cut via2 $x [track_y ch2 vdd] v h
reach ch2 vdd $x
vwire metal2 $x [expr {[track_y ch2 vdd] - 0.15}] [expr {$height - 0.15}]
cut via1 $x [expr {$height - 0.3}] v v

# Column lines and their drops onto rails and tracks
foreach {net x w} $columns {
    vwire metal4 $x 0 $height $w
    label_port $net metal4 [fmt [expr {$x - $w / 2}]] [expr {$height - 0.4}] [fmt [expr {$x + $w / 2}]] [expr {$height - 0.2}]
}
foreach {net x w} $columns {
    switch $net {
        vss {set y 0.25; set low 0; set high 0.45}
        vdd {set y [expr {$height - 0.25}]; set low [expr {$height - 0.45}]; set high $height}
        default continue
    }
    stack $x $y
    foreach metal {metal2 metal3} {rect $metal [fmt [expr {$x - 0.2}]] [fmt $low] [fmt [expr {$x + 0.2}]] [fmt $high]}
}
foreach {channel net} $drops {
    set x [column_x $net]
    reach $channel $net $x
    cut via3 $x [track_y $channel $net] h v
}

# Run the port tracks to the slice edges
foreach {channel net} $left_ports {reach $channel $net 0.15}
foreach {channel net} $right_ports {reach $channel $net [expr {$width - 0.15}]}

# Give paired nets equal spans
foreach {channel a b mode} $pairs {
    set xs_a $reach($channel,$a)
    set xs_b $reach($channel,$b)
    foreach x $xs_a {
        reach $channel $b [expr {$mode eq "mirror" ? 2 * $axis - $x : $x}]
    }
    foreach x $xs_b {
        reach $channel $a [expr {$mode eq "mirror" ? 2 * $axis - $x : $x}]
    }
}

# Tracks, each from its leftmost to its rightmost connection; the bars are Metal1
set spans {}
foreach key [lsort [array names reach]] {
    lassign [split $key ,] channel net
    set y [track_y $channel $net]
    set xs [lsort -real $reach($key)]
    set x1 [expr {[lindex $xs 0] - 0.15}]
    set x2 [expr {[lindex $xs end] + 0.15}]
    if {$x2 - $x1 < 0.72} {
        set middle [expr {($x1 + $x2) / 2.0}]
        set x1 [expr {$middle - 0.36}]
        set x2 [expr {$middle + 0.36}]
    }
    foreach {other y_other o1 o2} $spans {
        if {$y_other == $y && $x1 < $o2 + 0.21 && $o1 < $x2 + 0.21} {
            error "tracks $other and $key overlap: $reach($key) / $o1 $o2"
        }
    }
    lappend spans $key $y $x1 $x2
    if {$channel eq "bar"} {
        hwire metal1 $y $x1 $x2 0.32
    } else {
        hwire metal3 $y $x1 $x2
    }
}
foreach {channel net} $left_ports {
    set y [track_y $channel $net]
    label_port $net metal3 0 [fmt [expr {$y - 0.1}]] 0.3 [fmt [expr {$y + 0.1}]]
}
foreach {channel net} $right_ports {
    set y [track_y $channel $net]
    label_port $net metal3 [expr {$width - 0.3}] [fmt [expr {$y - 0.1}]] $width [fmt [expr {$y + 0.1}]]
}

# Supply rails with their substrate and well ties
rect metal1 0 0 $width 0.5
rect ptap 0.3 0 [expr {$width - 0.3}] 0.42
rect ptapc 0.4 0.16 [expr {$width - 0.4}] 0.34
rect metal1 0 [expr {$height - 0.6}] $width $height
set well_left [fmt [expr {[tcl::mathfunc::min {*}$well_edges] - 0.31}]]
set well_right [fmt [expr {[tcl::mathfunc::max {*}$well_edges] + 0.31}]]
rect nwell $well_left [fmt $well_bottom] $well_right $height
rect ntap [fmt [expr {$well_left + 0.4}]] [expr {$height - 0.54}] [fmt [expr {$well_right - 0.4}]] [expr {$height - 0.24}]
rect ntapc [fmt [expr {$well_left + 0.5}]] [expr {$height - 0.47}] [fmt [expr {$well_right - 0.5}]] [expr {$height - 0.31}]

# Write the slice, or go on to the column.
# A second GDS write in one Magic session drops the rhigh's pSD, so each file is drawn in its own run.
if {![info exists env(DRAW)] || $env(DRAW) ne "array"} {
    select top cell
    gds write build/layout/comparator.gds
    quit -noprompt
}

# Stack the slices, every other one flipped so that like rails meet
cellname create comparator_array
load comparator_array
select top cell
edit
box values 0 0 0 0
for {set k 0} {$k < $slices} {incr k} {
    if {$k % 2 == 0} {
        box position 0um [fmt [expr {$k * $height}]]um
        getcell comparator child 0 0
    } else {
        box position 0um [fmt [expr {($k + 1) * $height}]]um
        getcell comparator child 0 0 v
    }
}

# Slice-local y in column coordinates
proc column_y {k y} {
    global height
    if {$k % 2 == 0} {return [expr {$k * $height + $y}]}
    return [expr {($k + 1) * $height - $y}]
}

# Tap bus: one Metal4 line a tap, t10 nearest the slices
set top [expr {$slices * $height}]
for {set j 0} {$j < $slices} {incr j} {
    set x [expr {-0.6 - $j * $tap_pitch}]
    vwire metal4 $x -0.6 $top
    label_port t[expr {$tap_first + $j}] metal4 [fmt [expr {$x - 0.1}]] -0.6 [fmt [expr {$x + 0.1}]] -0.3
}

# Join each slice's taps to the bus: refp to t(k+10), refn to t(27-k)
for {set k 0} {$k < $slices} {incr k} {
    foreach {net j} [list refp $k refn [expr {$slices - 1 - $k}]] {
        set y [column_y $k [track_y ch4 $net]]
        set x [expr {-0.6 - $j * $tap_pitch}]
        hwire metal3 $y [expr {$x - 0.15}] 0.3
        cut via3 $x $y h v
    }
}

# Bring the trim bits and decisions out on the right, each slice in its own row
for {set k 0} {$k < $slices} {incr k} {
    foreach {channel net} $right_ports {
        switch -glob $net {
            trim* {set name trim[expr {4 * $k + [string index $net end]}]}
            out {set name d$k}
            outb {set name db$k}
        }
        set y [column_y $k [track_y $channel $net]]
        hwire metal3 $y [expr {$width - 0.3}] [expr {$width + 0.6}]
        label_port $name metal3 [fmt [expr {$width + 0.3}]] [fmt [expr {$y - 0.1}]] [fmt [expr {$width + 0.6}]] [fmt [expr {$y + 0.1}]]
    }
}

# Column lines leave at the foot of the column
foreach {net x w} $columns {
    vwire metal4 $x -0.6 0.3 $w
    label_port $net metal4 [fmt [expr {$x - $w / 2}]] -0.6 [fmt [expr {$x + $w / 2}]] -0.3
}

select top cell
gds write build/layout/comparator_array.gds
quit -noprompt
