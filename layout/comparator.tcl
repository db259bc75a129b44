# Comparator slice and flash column

# Devices, one a line: name, generator, total width, length, fingers, centre x, row,
# then the source and drain nets from left to right, the gate nets, and the gates that get
# a via ("all" for every gate). The trim row's gates share a Metal1 bar on each side.
# The four input devices and their two dummies share one common-centroid row,
# refp inn inp refn | refn inp inn refp, with a dummy at each end.
# The balance capacitor xmf0 is drawn in three parts so that the dl loads mirror the dr trim bits.
set devices {
    quad  sg13_lv_pmos 10.0 0.4  10 11.0  pmos {tail tail dl tail dr tail dr tail dl tail tail} {tail refp inn inp refn refn inp inn refp tail} all
    xm5   sg13_lv_pmos 1.0  0.13 1  5.94  pmos {ol dl} {or} all
    xm6   sg13_lv_pmos 1.0  0.13 1  16.06 pmos {dr or} {ol} all
    xmtl  sg13_lv_pmos 1.5  0.13 1  4.53  pmos {vdd tail} {clkb} all
    xmtr  sg13_lv_pmos 1.5  0.13 1  17.47 pmos {tail vdd} {clkb} all
    nrow  sg13_lv_nmos 3.0  0.13 6  11.0  nmos {dl vss ol vss or vss dr} {clkb clkb or ol clkb clkb} all
    xmf0c sg13_lv_nmos 0.3  0.2  1  0.77  trim {vss vss} {dl} {}
    xmf0b sg13_lv_nmos 0.6  0.2  2  2.16  trim {vss vss vss} {dl dl} {}
    xmf0a sg13_lv_nmos 1.2  0.2  4  4.42  trim {vss vss vss vss vss} {dl dl dl dl} {}
    xmf1  sg13_lv_nmos 2.4  0.2  8  8.42  trim {vdd vdd vdd vdd vdd vdd vdd vdd vdd} {dl dl dl dl dl dl dl dl} {3}
    xmt3  sg13_lv_nmos 2.4  0.2  8  13.58 trim {trim3 trim3 trim3 trim3 trim3 trim3 trim3 trim3 trim3} {dr dr dr dr dr dr dr dr} {4}
    xmt2  sg13_lv_nmos 1.2  0.2  4  17.58 trim {trim2 trim2 trim2 trim2 trim2} {dr dr dr dr} {}
    xmt1  sg13_lv_nmos 0.6  0.2  2  19.84 trim {trim1 trim1 trim1} {dr dr} {}
    xmt0  sg13_lv_nmos 0.3  0.2  1  21.23 trim {trim0 trim0} {dr} {}
}

# Set-reset latch from the kit: name, cell, origin x, and the nets on A, B and Y
set latches {
    xsr1 sg13g2_nor2_1 18.6  or outb out
    xsr2 sg13g2_nor2_1 20.52 ol out outb
}

# Rows: diffusion bottom, channel below (sources and drains), channel above (gates)
array set rows {
    trim {2.25 ch0 ch1}
    nmos {4.9 ch1 ch2}
    pmos {9.4 ch2 ch4}
}

# Metal3 tracks: channel, net, y; vss in ch0 is the supply rail itself.
# Each pair of mirrored nets sees the same neighbours, and tail tracks close both ends.
set tracks {
    ch0 trim0 0.32  ch0 trim1 0.74  ch0 trim2 1.16  ch0 trim3 1.58  ch0 vdd 1.16
    ch1 dl 3.3  ch1 dr 3.3  ch1 vss 3.72  ch1 ol 4.14  ch1 or 4.14
    ch2 clkb 6.15  ch2 tail.b 6.57  ch2 dl 6.99  ch2 ol 7.41  ch2 or 7.83  ch2 dr 8.25  ch2 tail 8.67  ch2 vdd 8.67
    ch4 clkb 11.65  ch4 tail 12.07  ch4 refp 12.49  ch4 inn 12.91  ch4 inp 13.33  ch4 refn 13.75  ch4 tail.c 14.17  ch4 or 14.59  ch4 ol 15.01  ch4 tail.d 15.43
    nor out 10.0  nor outb 10.42
}

# Paired nets: their stubs share one length, and their tracks span mirror images about the axis
# or the same stretch, whichever is shorter; a lone net spans its own mirror image
set axis 11.0
set pairs {
    ch1 vss vss mirror  ch2 clkb clkb mirror  ch2 dl dr mirror  ch2 ol or mirror
    ch4 or ol same  ch4 refp refn same  ch4 inn inp same
}

# Shield tracks: channel, name, net, x from, x to
set shields {
    ch2 tail.b tail 5.9 16.1
    ch4 tail.c tail 5.79 21.19
    ch4 tail.d tail 5.79 21.19
}

# Slice outline, n-well bottom, the latch row origin and the right tail switch's supply tie
set width 23.6
set height 15.74
set well_bottom 7.5
set latch_y [expr {$height - 0.39 - 3.78}]
set vdd_tie 18.3

# Metal4 lines through the column: net, x, width
set columns {
    vss 0.4 0.5  clk 1.0 0.2  clkb 1.45 0.2  vdd 2.05 0.5  inn 2.7 0.2  inp 3.15 0.2  vdd 3.8 0.5
}

# Metal4 jumpers between channels: net, x
set jumpers {
    tail 6.8  dl 8.2  ol 8.8  or 13.2  dr 13.8
}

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
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}
    lassign [dict get $metals $via] below above
    foreach {metal dir} [list $below $lower $above $upper] {
        if {$dir eq "v"} {
            rect $metal [fmt [expr {$x - 0.1}]] [fmt [expr {$y - 0.15}]] [fmt [expr {$x + 0.1}]] [fmt [expr {$y + 0.15}]]
        } else {
            rect $metal [fmt [expr {$x - 0.15}]] [fmt [expr {$y - 0.1}]] [fmt [expr {$x + 0.15}]] [fmt [expr {$y + 0.1}]]
        }
    }
    rect $via [fmt [expr {$x - 0.1}]] [fmt [expr {$y - 0.1}]] [fmt [expr {$x + 0.1}]] [fmt [expr {$y + 0.1}]]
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
        rect $metal [fmt [expr {$x - 0.2}]] [fmt [expr {$y - 0.2}]] [fmt [expr {$x + 0.2}]] [fmt [expr {$y + 0.2}]]
    }
    cut via1 $x $y v v
    cut via2 $x $y v h
    cut via3 $x $y h v
}

proc column_x {net} {
    global columns
    foreach {name x w} $columns {
        if {$name eq $net} {return $x}
    }
}

proc label_port {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}

# Where each net's track needs to reach, filled while drawing
array set reach {}
proc reach {channel net x} {
    global reach
    lappend reach($channel,$net) $x
}

# The track of a net's mirror partner, where the net has one in that channel
proc partner_y {channel net} {
    global pairs
    foreach {ch a b mode} $pairs {
        if {$ch ne $channel} continue
        if {$a eq $net} {return [track_y $ch $b]}
        if {$b eq $net} {return [track_y $ch $a]}
    }
    return [track_y $channel $net]
}

proc track_y {channel net} {
    global tracks
    foreach {ch name y} $tracks {
        if {$ch eq $channel && $name eq $net} {return $y}
    }
    error "no track for $net in $channel"
}

# Generate each device once, before the slice is opened
set made {}
set well_edges {}
foreach {name generator w l nf x row sd gates taps} $devices {
    set finger [expr {$w / $nf}]
    dict set made $name [magic::gencell_makecell sg13g2::$generator \
        w $finger l $l nf $nf topc 1 botc 0 doports 0 guard 0 \
        conn_gates [expr {$row eq "trim"}] viasrc 0 viadrn 0 viagate 0]
}

# Read the kit's latch gate, keeping its layers as drawn
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

cellname create comparator
load comparator
select top cell
edit
box values 0 0 0 0

# Place the devices and draw their stubs
foreach {name generator w l nf x row sd gates taps} $devices {
    set finger [expr {$w / $nf}]
    lassign $rows($row) bottom below above
    set centre [expr {$bottom + ($finger + 0.55)/2 - 0.18}]
    box position ${x}um ${centre}um
    getcell [dict get $made $name] child 0 0
    set pitch [expr {$l + 0.38}]
    set top [expr {$bottom + $finger}]
    if {$row eq "pmos"} {
        lappend well_edges [expr {$x - $nf * $pitch / 2 - 0.15}] [expr {$x + $nf * $pitch / 2 + 0.15}]
    }
    set gate_y [expr {$top + 0.22}]

    # Take each source and drain down through a via1 below the diffusion
    set y_via [expr {$bottom - 0.3}]
    for {set i 0} {$i <= $nf} {incr i} {
        set net [lindex $sd $i]
        set xs [expr {$x + ($i - $nf/2.0) * $pitch}]
        if {$below eq "ch0" && $net eq "vss"} {
            vwire metal1 $xs 0.25 [expr {$bottom + 0.1}] 0.26
            continue
        }
        vwire metal1 $xs [expr {$y_via - 0.15}] [expr {$bottom + 0.1}] 0.26
        cut via1 $xs $y_via v v
        stub $xs $y_via [track_y $below $net] [partner_y $below $net]
        reach $below $net $xs
    }

    # Collect the trim gates for their bars
    if {$row eq "trim"} {
        for {set j 0} {$j < $nf} {incr j} {
            lappend bars([lindex $gates $j]) [expr {$x + ($j + 0.5 - $nf/2.0) * $pitch}]
        }
        set bar_y $gate_y
    }

    # Take the gates up through a via1 above each gate contact
    if {$taps eq "all"} {
        set taps {}
        for {set j 0} {$j < $nf} {incr j} {lappend taps $j}
    }
    foreach j $taps {
        set net [lindex $gates $j]
        set xg [expr {$x + ($j + 0.5 - $nf/2.0) * $pitch}]
        rect metal1 [fmt [expr {$xg - 0.13}]] [fmt [expr {$gate_y - 0.08}]] [fmt [expr {$xg + 0.13}]] [fmt [expr {$gate_y + 0.28}]]
        cut via1 $xg [expr {$gate_y + 0.1}] v v
        stub $xg [expr {$gate_y + 0.1}] [track_y $above $net] [partner_y $above $net]
        reach $above $net $xg
    }
}

# Join each side's trim gates with a Metal1 bar
foreach net [array names bars] {
    set xs [lsort -real $bars($net)]
    hwire metal1 $bar_y [lindex $xs 0] [lindex $xs end] 0.16
}

# Place the latch gates on the supply rail and take their pins to tracks
foreach {name cell x a b y} $latches {
    box position ${x}um ${latch_y}um
    getcell $cell child 0 0
    set pin_y [expr {$latch_y + 1.685}]
    cut via1 [expr {$x + 0.515}] $pin_y v v
    stub [expr {$x + 0.515}] $pin_y [track_y ch4 $a] [partner_y ch4 $a]
    reach ch4 $a [expr {$x + 0.515}]
    cut via1 [expr {$x + 1.47}] $pin_y v v
    stub [expr {$x + 1.47}] $pin_y [track_y nor $b]
    reach nor $b [expr {$x + 1.47}]
    set y_pin [expr {$latch_y + 0.9}]
    cut via1 [expr {$x + 1.02}] $y_pin v v
    stub [expr {$x + 1.02}] $y_pin [track_y nor $y]
    reach nor $y [expr {$x + 1.02}]
}

# Supply rails with their substrate and well ties
rect metal1 0 0 $width 0.5
rect ptap 0.3 0 [expr {$width - 0.3}] 0.42
rect ptapc 0.4 0.16 [expr {$width - 0.4}] 0.34
rect metal1 0 [expr {$height - 0.6}] $width $height
set well_left [expr {[tcl::mathfunc::min {*}$well_edges] - 0.31}]
set well_right [expr {[tcl::mathfunc::max {*}$well_edges] + 0.31}]
rect nwell [fmt $well_left] $well_bottom [fmt $well_right] $height
rect nwell [fmt $well_right] [fmt [expr {$latch_y + 1.75}]] [fmt [expr {[lindex $latches 2] - 0.2}]] $height
rect ntap [fmt [expr {$well_left + 0.4}]] [expr {$height - 0.54}] [fmt [expr {$well_right - 0.4}]] [expr {$height - 0.24}]
rect ntapc [fmt [expr {$well_left + 0.5}]] [expr {$height - 0.47}] [fmt [expr {$well_right - 0.5}]] [expr {$height - 0.31}]

# Tie the latch's ground rail to the lower rail along the right edge
set strap [expr {$width - 0.45}]
rect metal1 [fmt [expr {[lindex $latches end-3] + 1.9}]] [fmt [expr {$latch_y - 0.22}]] [fmt [expr {$strap + 0.15}]] [fmt [expr {$latch_y + 0.22}]]
rect metal1 [fmt [expr {$strap - 0.15}]] 0 [fmt [expr {$strap + 0.15}]] [fmt [expr {$latch_y + 0.22}]]

# Tie the right tail switch source to the upper rail
vwire metal2 $vdd_tie [track_y ch2 vdd] [expr {$height - 0.3}]
cut via1 $vdd_tie [expr {$height - 0.3}] v v
cut via2 $vdd_tie [track_y ch2 vdd] v h
reach ch2 vdd $vdd_tie

# Column lines and their drops onto rails and tracks
foreach {net x w} $columns {
    vwire metal4 $x 0 $height $w
    label_port $net metal4 [fmt [expr {$x - $w/2}]] [expr {$height - 0.4}] [fmt [expr {$x + $w/2}]] [expr {$height - 0.2}]
}

# Drop the supply lines onto the rails; the landings reach the slice edge so that they merge with the flipped neighbour's
foreach {net x w} $columns {
    switch $net {
        vss {set y 0.25; set low 0; set high 0.45}
        vdd {set y [expr {$height - 0.25}]; set low [expr {$height - 0.45}]; set high $height}
        default continue
    }
    stack $x $y
    foreach metal {metal2 metal3} {rect $metal [fmt [expr {$x - 0.2}]] [fmt $low] [fmt [expr {$x + 0.2}]] [fmt $high]}
}
foreach {channel net} {ch0 vdd  ch1 vss  ch2 clkb  ch2 vdd  ch4 clkb  ch4 inn  ch4 inp} {
    set x [column_x $net]
    reach $channel $net $x
    cut via3 $x [track_y $channel $net] h v
}

# Join each net's tracks and shields with its Metal4 jumper
foreach {net x} $jumpers {
    set ys {}
    foreach {channel name y} $tracks {
        if {$name eq $net && [info exists reach($channel,$net)]} {
            lappend ys $y
            reach $channel $net $x
            cut via3 $x $y h v
        }
    }
    foreach {channel name shielded x1 x2} $shields {
        if {$shielded eq $net} {
            set y [track_y $channel $name]
            lappend ys $y
            hwire metal3 $y $x1 $x2
            cut via3 $x $y h v
        }
    }
    vwire metal4 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

# Run the port tracks to the slice edges
foreach {channel net} {ch4 refp ch4 refn} {reach $channel $net 0.15}
foreach {channel net} {ch0 trim0 ch0 trim1 ch0 trim2 ch0 trim3 nor out nor outb} {reach $channel $net [expr {$width - 0.15}]}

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

# Tracks, each from its leftmost to its rightmost connection; vdd in ch2 has one piece each side of tail
foreach key [lsort [array names reach]] {
    lassign [split $key ,] channel net
    set y [track_y $channel $net]
    set xs [lsort -real $reach($key)]
    if {$channel eq "ch2" && $net eq "vdd"} {
        foreach piece [list [lmap v $xs {if {$v < $axis} {set v} else continue}] [lmap v $xs {if {$v > $axis} {set v} else continue}]] {
            if {[llength $piece]} {hwire metal3 $y [expr {[lindex $piece 0] - 0.15}] [expr {[lindex $piece end] + 0.15}]}
        }
        continue
    }
    hwire metal3 $y [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}]
}
foreach {channel net} {ch4 refp ch4 refn} {
    set y [track_y $channel $net]
    label_port $net metal3 0 [fmt [expr {$y - 0.1}]] 0.3 [fmt [expr {$y + 0.1}]]
}
foreach {channel net} {ch0 trim0 ch0 trim1 ch0 trim2 ch0 trim3 nor out nor outb} {
    set y [track_y $channel $net]
    label_port $net metal3 [expr {$width - 0.3}] [fmt [expr {$y - 0.1}]] $width [fmt [expr {$y + 0.1}]]
}

# Write the slice
select top cell
gds write build/layout/comparator.gds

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
    foreach {channel net name} [list ch0 trim0 trim[expr {4*$k}] ch0 trim1 trim[expr {4*$k + 1}] \
            ch0 trim2 trim[expr {4*$k + 2}] ch0 trim3 trim[expr {4*$k + 3}] nor out d$k nor outb db$k] {
        set y [column_y $k [track_y $channel $net]]
        hwire metal3 $y [expr {$width - 0.3}] [expr {$width + 0.6}]
        label_port $name metal3 [fmt [expr {$width + 0.3}]] [fmt [expr {$y - 0.1}]] [fmt [expr {$width + 0.6}]] [fmt [expr {$y + 0.1}]]
    }
}

# Column lines leave at the foot of the column
foreach {net x w} $columns {
    vwire metal4 $x -0.6 0.3 $w
    label_port $net metal4 [fmt [expr {$x - $w/2}]] -0.6 [fmt [expr {$x + $w/2}]] -0.3
}

select top cell
gds write build/layout/comparator_array.gds
quit -noprompt
