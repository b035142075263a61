# make layout runs this in build/layout/cal_cmp, where it writes cal_cmp.gds

source [file join [file dirname [info script]] draw.tcl]

proc label_at {net layer x y} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    label $net c $layer
}

# enclosure along h or v
proc patch {layer x y along long short} {
    if {$along eq "h"} {
        rect $layer [expr {$x - $long}] [expr {$y - $short}] [expr {$x + $long}] [expr {$y + $short}]
    } else {
        rect $layer [expr {$x - $short}] [expr {$y - $long}] [expr {$x + $short}] [expr {$y + $long}]
    }
}

proc via1 {x y lower upper} {
    patch metal1 $x $y $lower 0.18 0.13
    patch metal2 $x $y $upper 0.18 0.13
    square via1 $x $y 0.13
}

proc via2 {x y lower} {
    patch metal2 $x $y $lower 0.19 0.14
    square metal3 $x $y 0.21
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.22
    square metal4 $x $y 0.2
    square via3 $x $y 0.16
}

# m2 to m4 stack, its m3 pad stretched to the minimum area
proc via2_4 {x y lower} {
    via2 $x $y $lower
    via3 $x $y
    rect metal3 [expr {$x - 0.22}] [expr {$y - 0.28}] [expr {$x + 0.22}] [expr {$y + 0.28}]
}

# tap strip, either direction
proc tap {kind x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    rect ${kind}subdiff $x0 $y0 $x1 $y1
    set xc [expr {($x0 + $x1) / 2.0}]
    set yc [expr {($y0 + $y1) / 2.0}]
    if {$x1 - $x0 > $y1 - $y0} {
        set area [list [expr {$x0 + 0.12}] [expr {$yc - 0.085}] [expr {$x1 - 0.12}] [expr {$yc + 0.085}]]
        rect locali [expr {$x0 + 0.04}] [expr {$yc - 0.085}] [expr {$x1 - 0.04}] [expr {$yc + 0.085}]
    } else {
        set area [list [expr {$xc - 0.085}] [expr {$y0 + 0.12}] [expr {$xc + 0.085}] [expr {$y1 - 0.12}]]
        rect locali [expr {$xc - 0.085}] [expr {$y0 + 0.04}] [expr {$xc + 0.085}] [expr {$y1 - 0.04}]
    }
    rect ${kind}subdiffcont {*}$area
    rect mcon {*}$area
    rect metal1 [expr {$x0 - 0.1}] [expr {$y0 - 0.1}] [expr {$x1 + 0.1}] [expr {$y1 + 0.1}]
}

# device cells, drawn once
set made {}
proc device {name generator params} {
    global made
    if {$name in $made} return
    cellname create $name
    load $name
    box values 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $params]
    lappend made $name
    load cal_cmp
}

cellname create cal_cmp
load cal_cmp
box values 0 0 0 0

# from the bottom: strip 1 (control, SR latch and output), the shared vdd rail, strip 2
# (isolation switches and StrongARM latch), then the preamp and its loads. Channel 2 puts strb
# between dp and dm, tl between xp and xm and a ground shield beside both groups, so that every
# coupling of a latch net is mirrored on the other net and the strb and tl edges add no offset.
set width 60.6
set track_pitch 0.8
set tracks {
    c1 {
        {qn qbn2} {clk_cal qbn1} {cal_busy cmp} {busy_b set_b qi} {strb_nor reset_b}
        {strb_b dpi q} {strb dmi} {strb_mid qb}
    }
    c2 {
        {shield gn} {dp inn} {strb cal_busy} {dm inp} {shield busy_b} {xp gp} {tl dpi dmi} {xm}
        {shield}
    }
}
proc track_count {channel} {
    global tracks
    llength [dict get $tracks $channel]
}

set y_v1 0.65
set y_n1 2.5
set y_c1 4.1
set y_p1 [expr {$y_c1 + ([track_count c1] - 1) * $track_pitch + 1.7}]
set y_r [expr {$y_p1 + 2.0}]
set y_p2 [expr {$y_r + 2.4}]
set y_c2 [expr {$y_p2 + 2.0}]
set y_n2 [expr {$y_c2 + ([track_count c2] - 1) * $track_pitch + 3.1}]
set y_v2 [expr {$y_n2 + 3.3}]
set y_lp [expr {$y_v2 + 1.0}]
set y_lm [expr {$y_v2 + 1.8}]
set y_tail [expr {$y_v2 + 3.0}]
set y_pair [expr {$y_tail + 8.5}]
set y_load1 [expr {$y_pair + 21.7}]
set y_load2 [expr {$y_load1 - 4.5}]
set y_top [expr {$y_load1 + 16.5}]

set rows [dict create \
    n1 [dict create y $y_n1 dir 1 rail $y_v1 channel c1] \
    p1 [dict create y $y_p1 dir -1 rail $y_r channel c1] \
    p2 [dict create y $y_p2 dir 1 rail $y_r channel c2] \
    n2 [dict create y $y_n2 dir -1 rail $y_v2 channel c2]]
dict set rows c1 [dict create y $y_c1]
dict set rows c2 [dict create y $y_c2]

proc track_y {channel net} {
    global tracks track_pitch rows
    set index 0
    foreach track [dict get $tracks $channel] {
        if {$net in $track} {
            return [expr {[dict get $rows $channel y] + $index * $track_pitch}]
        }
        incr index
    }
    error "no track for $net in $channel"
}

# pins {channel net x y} wait for their tracks, and links and edges add points to a track
set stubs {}
set points {}
proc stub {channel net x y} {
    global stubs
    lappend stubs [list $channel $net $x $y]
}
proc point {channel net x} {
    global points
    lappend points [list $channel $net $x]
}

# devices turned a quarter, stripes listed from the rail side as a net, "rail" (m1 to the row's
# rail) or "jump" (m2 over the others to the rail). Gate pads are taken on side l, r or both
# where the kit alternates them. A lone wired stripe takes its pin a quarter width right (p) or
# left (n) of centre unless the side adds +, - or 0, and a - reverses several pins.
set generators {n sky130_fd_pr__nfet_01v8 nl sky130_fd_pr__nfet_01v8_lvt p sky130_fd_pr__pfet_01v8 pl sky130_fd_pr__pfet_01v8_lvt}
proc turned {row type w l stripes gate side x {mirror 0}} {
    global rows generators
    set y [dict get $rows $row y]
    set dir [dict get $rows $row dir]
    set rail [dict get $rows $row rail]
    set channel [dict get $rows $row channel]
    set nf [expr {[llength $stripes] - 1}]
    set cell [string map {. p} "${type}_w${w}_l${l}_f$nf"]
    device $cell [dict get $generators $type] [list w $w l $l nf $nf guard 0]
    place $cell $x $y 90
    set sign [expr {$mirror ? -1 : 1}]
    set pitch [expr {$l + 0.29}]

    # stripe wiring
    set wired [lsearch -all -not -exact $stripes rail]
    set count [llength $wired]
    set offsets [dict get {1 {0} 2 {-0.25 0.25} 3 {-0.333 0 0.333}} $count]
    if {[string range $side 1 end] eq "-" && $count > 1} {set offsets [lreverse $offsets]}
    set lean [string range $side 1 end]
    set side [string index $side 0]
    if {$lean eq ""} {set lean [expr {[string index $type 0] eq "p" ? "+" : "-"}]}
    if {$count == 1 && $w >= 1} {set offsets [dict get {+ 0.25 - -0.25 0 0} $lean]}
    foreach j $wired offset $offsets {
        set ys [expr {$y + $dir * ($j - $nf / 2.0) * $pitch}]
        set xs [expr {$x + $sign * $offset * $w}]
        via1 $xs $ys h v
        set net [lindex $stripes $j]
        if {$net eq "jump"} {
            rect metal2 [expr {$xs - 0.07}] $ys [expr {$xs + 0.07}] $rail
            via1 $xs $rail h v
        } else {
            stub $channel $net $xs $ys
        }
    }
    foreach j [lsearch -all -exact $stripes rail] {
        set ys [expr {$y + $dir * ($j - $nf / 2.0) * $pitch}]
        rect metal1 [expr {$x - 0.15}] $ys [expr {$x + 0.15}] $rail
    }

    # gate pads
    set reach [expr {$w / 2.0 + ([string index $type 0] eq "n" ? 0.16 : 0.205) + 0.115}]
    for {set i 0} {$i < $nf} {incr i} {
        set offset [expr {$dir * ($i + 0.5 - $nf / 2.0) * $pitch}]
        if {$l < 0.3 && $nf > 1} {
            set xg [expr {$x + ($offset < 0 ? $reach : -$reach)}]
        } else {
            set xg [expr {$x + $sign * ($side eq "l" ? -$reach : $reach)}]
        }
        via1 $xg [expr {$y + $offset}] v v
        stub $channel $gate $xg [expr {$y + $offset}]
        if {$nf == 1 && $l < 0.3} {
            # the unused pad on the far end is below the m1 minimum area
            set xo [expr {2 * $x - $xg}]
            rect metal1 [expr {$xo - 0.115}] [expr {$y - 0.185}] [expr {$xo + 0.115}] [expr {$y + 0.185}]
        }
    }
}

# multi-finger devices of l = 0.5 left unturned: stripe k sits at x + (k - nf/2) pitch,
# finger f between stripes f and f + 1
proc stripe_x {x nf k} {expr {$x + ($k - $nf / 2.0) * 0.79}}
proc finger_x {x nf f} {expr {$x + ($f + 0.5 - $nf / 2.0) * 0.79}}

# the end fingers are dummies, each gate tied on m1 to the outer stripe beside it through the
# top or bottom contact, so that the whole dummy sits on that stripe's net
proc dummy_gates {x y nf w side} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    set edge [expr {$y + $sign * ($w / 2.0 - 0.2)}]
    set pad [expr {$y + $sign * ($w / 2.0 + 0.16)}]
    set outer [expr {$y + $sign * ($w / 2.0 + 0.39)}]
    foreach f [list 0 [expr {$nf - 1}]] k [list 0 $nf] {
        set xs [stripe_x $x $nf $k]
        set xf [finger_x $x $nf $f]
        rect metal1 [expr {$xs - 0.115}] $edge [expr {$xs + 0.115}] $outer
        rect metal1 $xs $pad $xf $outer
    }
}

# half the room a turned device takes in its row, to the edge of its gate contact's implant
proc outline {type w} {
    expr {$w / 2.0 + ([string index $type 0] eq "n" ? 0.16 : 0.205) + 0.3}
}

# strip 1 device groups
set groups {
    {{{p 2 0.15 {rail busy_b} cal_busy l}} {{n 1 0.15 {rail busy_b} cal_busy l}}}
    {{{p 4 0.15 {rail strb_mid} clk_cal l} {p 4 0.15 {strb_mid strb_nor} busy_b l}}
     {{n 1 0.15 {rail strb_nor} clk_cal l} {n 1 0.15 {rail strb_nor} busy_b l}}}
    {{{p 2 0.15 {rail strb_b} strb_nor l}} {{n 1 0.15 {rail strb_b} strb_nor l}}}
    {{{p 4 0.15 {rail strb} strb_b l}} {{n 2 0.15 {rail strb} strb_b l}}}
    {{{p 2 0.15 {rail set_b} dpi l}} {{n 1 0.15 {rail set_b} dpi l}}}
    {{{p 1 0.15 {rail q} set_b l} {p 1 0.15 {rail q} qb l}}
     {{n 1 0.15 {qn q} set_b l} {n 1 0.15 {rail qn} qb l}}}
    {{{p 1 0.15 {rail qb} reset_b l} {p 1 0.15 {rail qb} q l} {p 1 0.15 {rail qb} cal_busy l}}
     {{n 1.5 0.15 {qbn1 qb} reset_b l} {n 1.5 0.15 {qbn2 qbn1} q l} {n 1.5 0.15 {rail qbn2} cal_busy l}}}
    {{{p 2 0.15 {rail qi} q l}} {{n 1 0.15 {rail qi} q l}}}
    {{{p 4 0.15 {rail cmp} qi l}} {{n 2 0.15 {rail cmp} qi l}}}
    {{{p 2 0.15 {rail reset_b} dmi l}} {{n 1 0.15 {rail reset_b} dmi l}}}
}
set gap 0.6

proc centres {devices x0} {
    global gap
    set x $x0
    set list {}
    foreach device $devices {
        set half [outline [lindex $device 0] [lindex $device 1]]
        lappend list [expr {$x + $half}]
        set x [expr {$x + 2 * $half + $gap}]
    }
    return [list $list [expr {$x - $gap - $x0}]]
}

set x 1.8
foreach group $groups {
    lassign $group pdevices ndevices
    if {[llength $pdevices] == [llength $ndevices]} {
        set pxs {}
        set cursor $x
        foreach pdevice $pdevices ndevice $ndevices {
            set half [expr {max([outline {*}[lrange $pdevice 0 1]], [outline {*}[lrange $ndevice 0 1]])}]
            lappend pxs [expr {$cursor + $half}]
            set cursor [expr {$cursor + 2 * $half + $gap}]
        }
        set nxs $pxs
        set span [expr {$cursor - $gap - $x}]
    } else {
        lassign [centres $pdevices $x] pxs pwidth
        lassign [centres $ndevices $x] nxs nwidth
        set span [expr {max($pwidth, $nwidth)}]
        set pxs [lmap px $pxs {expr {$px + ($span - $pwidth) / 2.0}}]
        set nxs [lmap nx $nxs {expr {$nx + ($span - $nwidth) / 2.0}}]
    }
    foreach device $pdevices px $pxs {turned p1 {*}$device $px}
    foreach device $ndevices nx $nxs {turned n1 {*}$device $nx}
    set x [expr {$x + $span + $gap}]
}

# strip 2: isolation switches from the left, then the latch about its own axis. The switches
# are folded in two fingers each, which the kit draws with their gate contacts on alternate ends
set x 1.8
foreach device {
    {p 0.5 0.15 {rail gp} cal_busy r}
    {p 6 0.15 {inp gp inp} busy_b l}
    {p 6 0.15 {inn gn inn} busy_b l}
    {p 0.5 0.15 {rail gn} cal_busy l}
} {
    set half [outline [lindex $device 0] [lindex $device 1]]
    turned p2 {*}$device [expr {$x + $half}]
    set x [expr {$x + 2 * $half + $gap}]
}
set switches_end $x

# the latch: M side listed outward from the axis and the P side drawn as its mirror image.
# The pull-ups and the tie detectors' nfets are folded in two fingers round their drains, the
# second source jumped over to the rail, so that the n row clears the switches
set latch_p {
    {pl 6 0.5 {rail dm jump} dp r-} {p 2 0.15 {rail dm} strb l-} {p 1 0.15 {rail xm} strb r-}
    {p 0.42 2 {rail dmi} dm l}
}
set latch_n {
    {n 4 0.15 {rail tl} strb r} {n 4 0.5 {xm dm} dp l} {nl 2 0.15 {rail dmi jump} dm r}
}
proc mirrored {device} {
    string tolower [string map {dmi DPI dpi DMI dm DP dp DM xm XP xp XM} $device]
}
set input_half 4.22
set x_latch [expr {$switches_end + 19.36}]

set x [expr {$x_latch + $gap / 2.0}]
foreach device $latch_p {
    set half [outline [lindex $device 0] [lindex $device 1]]
    set xc [expr {$x + $half}]
    turned p2 {*}$device $xc
    turned p2 {*}[mirrored $device] [expr {2 * $x_latch - $xc}] 1
    set x [expr {$xc + $half + $gap}]
}
if {$x - $gap > $width - 1.2} {error "latch runs over the cell's edge"}

# latch devices outward from axis
set x [expr {$x_latch + $input_half + $gap}]
foreach device $latch_n {
    set half [outline [lindex $device 0] [lindex $device 1]]
    set xc [expr {$x + $half}]
    turned n2 {*}$device $xc
    turned n2 {*}[mirrored $device] [expr {2 * $x_latch - $xc}] 1
    set x [expr {$xc + $half + $gap}]
}
if {$x - $gap > $width - 1.2} {error "latch runs over the cell's edge"}

# input pair of the latch: units of two 2 um fingers round one drain in the order ABBA, mirrored
# about the axis, with a dummy at each end tied to the shared source. The gates leave upwards to
# the preamp
set up_stubs {}
device input_pair sky130_fd_pr__nfet_01v8 {w 2 l 0.5 nf 10 guard 0}
place input_pair $x_latch $y_n2
foreach net {tl tl xp tl xm tl xm tl xp tl tl} k {0 1 2 3 4 5 6 7 8 9 10} {
    set xs [stripe_x $x_latch 10 $k]
    via1 $xs [expr {$y_n2 - 0.6}] v v
    stub c2 $net $xs [expr {$y_n2 - 0.6}]
}
foreach net {dummy lp lp lm lm lm lm lp lp dummy} f {0 1 2 3 4 5 6 7 8 9} {
    set xf [finger_x $x_latch 10 $f]
    if {$net eq "dummy"} continue
    via1 $xf [expr {$y_n2 + 1.275}] h v
    lappend up_stubs [list $net $xf [expr {$y_n2 + 1.275}]]
}
dummy_gates $x_latch $y_n2 10 2 bottom

# preamp riser columns
set x_pair1 22.7
set x_pair2 53.6
set x_tail $x_latch
set x_s1p 44.4
set x_s1n 45.2
set x_t2 46.0
set x_lp 46.8
set x_lm 47.6
set x_gp 6.0
set x_gn 7.0
set x_vbn 57.4

# latch gates to lp, lm
foreach item $up_stubs {
    lassign $item net x y
    set line [expr {$net eq "lp" ? $y_lp : $y_lm}]
    rect metal2 [expr {$x - 0.07}] $y [expr {$x + 0.07}] $line
    via2 $x $line v
}
foreach net {lp lm} line [list $y_lp $y_lm] riser [list $x_lp $x_lm] {
    set xs [lmap item $up_stubs {if {[lindex $item 0] ne $net} continue; lindex $item 1}]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.21}] [expr {$line - 0.15}] [expr {$riser + 0.22}] [expr {$line + 0.15}]
    via3 $riser $line
}

# tail sources: six 50 uA units of 2/0.5 and a dummy at each end, t1 from four and t2 from two
device tail_row sky130_fd_pr__nfet_01v8 {w 2 l 0.5 nf 8 guard 0}
place tail_row $x_tail $y_tail
set tail_buses [dict create vss [expr {$y_tail - 0.55}] t1 $y_tail t2 [expr {$y_tail + 0.55}]]
foreach net {vss vss t1 vss t1 vss t2 vss vss} k {0 1 2 3 4 5 6 7 8} {
    via1 [stripe_x $x_tail 8 $k] [dict get $tail_buses $net] v h
}
set y_vbn [expr {$y_tail + 1.275}]
for {set f 0} {$f < 8} {incr f} {
    set xf [finger_x $x_tail 8 $f]
    if {$f == 0 || $f == 7} {
        rect metal1 [expr {$xf - 0.23}] $y_v2 [expr {$xf + 0.23}] [expr {$y_tail - 1.16}]
    } else {
        via1 $xf $y_vbn h h
    }
}
rect metal2 [expr {[stripe_x $x_tail 8 0] - 0.2}] [expr {$y_tail - 0.68}] [expr {[stripe_x $x_tail 8 8] + 0.2}] [expr {$y_tail - 0.42}]
rect metal2 [expr {[stripe_x $x_tail 8 2] - 0.2}] [expr {$y_tail - 0.13}] [expr {[stripe_x $x_tail 8 4] + 0.2}] [expr {$y_tail + 0.13}]
rect metal2 [expr {[stripe_x $x_tail 8 6] - 0.2}] [expr {$y_tail + 0.42}] [expr {$x_t2 + 0.2}] [expr {$y_tail + 0.68}]
rect metal2 [expr {[finger_x $x_tail 8 1] - 0.2}] [expr {$y_vbn - 0.15}] [expr {$x_vbn + 0.2}] [expr {$y_vbn + 0.15}]
via2 $x_vbn $y_vbn h
rect metal3 $x_vbn [expr {$y_vbn - 0.15}] $width [expr {$y_vbn + 0.15}]
label_at vbn_cmp metal3 $width $y_vbn
foreach x [list [stripe_x $x_tail 8 0] [stripe_x $x_tail 8 8]] {
    rect metal2 [expr {$x - 0.07}] $y_v2 [expr {$x + 0.07}] [expr {$y_tail - 0.55}]
    via1 $x $y_v2 h v
}

# preamp pairs: units of two fingers round one drain, in the order ABBA, with a dummy finger at
# each end. A gates come in on the top contacts, B gates on the bottom ones, and every finger
# crosses the same three buses
proc pair {cell x nf units buses gates bus_ends gate_ends} {
    global y_pair
    device $cell sky130_fd_pr__nfet_01v8 [list w 10 l 0.5 nf $nf guard 0]
    place $cell $x $y_pair
    lassign $buses source drain_a drain_b
    set bus_y [dict create $source [expr {$y_pair - 3.0}] $drain_a [expr {$y_pair - 1.0}] $drain_b [expr {$y_pair + 1.0}]]
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 1 || $k == 0 || $k == $nf} {
            set net $source
        } else {
            set net [expr {[lindex $units [expr {$k / 2 - 1}]] eq "A" ? $drain_a : $drain_b}]
        }
        via1 [stripe_x $x $nf $k] [dict get $bus_y $net] v h
    }
    lassign $gates gate_a gate_b
    set pads [dict create A {} B {}]
    for {set f 1} {$f < $nf - 1} {incr f} {
        set unit [lindex $units [expr {($f - 1) / 2}]]
        set xf [finger_x $x $nf $f]
        via1 $xf [expr {$y_pair + ($unit eq "A" ? 5.275 : -5.275)}] h h
        dict lappend pads $unit $xf
    }

    dummy_gates $x $y_pair $nf 10 top

    # pair buses
    set left [expr {[stripe_x $x $nf 0] - 0.2}]
    foreach net $buses {
        set y [dict get $bus_y $net]
        set right [expr {[stripe_x $x $nf $nf] + 0.2}]
        set from $left
        if {[dict exists $bus_ends $net]} {
            set end [dict get $bus_ends $net]
            if {$end < $left} {set from [expr {$end - 0.2}]} else {set right [expr {$end + 0.2}]}
        }
        rect metal2 $from [expr {$y - 0.2}] $right [expr {$y + 0.2}]
    }
    foreach unit {A B} net $gates y [list [expr {$y_pair + 5.275}] [expr {$y_pair - 5.275}]] {
        set xs [dict get $pads $unit]
        lappend xs [dict get $gate_ends $net]
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
    }
}

set abba {A B B A}
pair pair1 $x_pair1 50 [concat {*}[lrepeat 6 $abba]] {t1 s1p s1n} {gp gn} \
    [dict create s1p $x_s1p s1n $x_s1n] [dict create gp $x_gp gn $x_gn]
pair pair2 $x_pair2 10 $abba {t2 lm lp} {s1p s1n} \
    [dict create t2 $x_t2 lm $x_lm lp $x_lp] [dict create s1p $x_s1p s1n $x_s1n]

# risers to the tail
set y_top_pad [expr {$y_pair + 5.275}]
set y_bottom_pad [expr {$y_pair - 5.275}]
foreach x [list $x_s1p $x_s1n] from [list [expr {$y_pair - 1.0}] [expr {$y_pair + 1.0}]] to [list $y_top_pad $y_bottom_pad] {
    via2 $x $from h
    via2 $x $to h
    rect metal3 [expr {$x - 0.15}] $from [expr {$x + 0.15}] $to
}
set x_t1 [expr {$x_tail - 0.79}]
foreach x [list $x_t1 $x_t2] from [list $y_tail [expr {$y_tail + 0.55}]] to [list [expr {$y_pair - 3.0}] [expr {$y_pair - 3.0}]] {
    via2 $x $from h
    via2 $x $to h
    rect metal3 [expr {$x - 0.15}] $from [expr {$x + 0.15}] $to
}
foreach x [list $x_lp $x_lm] line [list $y_lp $y_lm] bus [list [expr {$y_pair + 1.0}] [expr {$y_pair - 1.0}]] {
    via2_4 $x $bus h
    rect metal4 [expr {$x - 0.15}] $line [expr {$x + 0.15}] $bus
}

# loads: six segments each, in the order dummy A B B A dummy, so that the two loads share one
# centroid. Each load is two segments of half the schematic's length in series: A takes vdd on
# the second segment and its output on the fifth, B vdd on the fourth and its output on the
# third. The second contact head adds 2 to 3% to each load.
proc loads {cell model w l x y outputs tap_left tap_right} {
    global y_top
    device $cell $model [list l $l nx 6 guard 0]
    place $cell $x $y
    set pitch [expr {$w + 0.48}]
    set head [expr {$l / 2.0 + 1.0}]
    set half [expr {$w / 2.0 - 0.02}]
    lassign $outputs out_a out_b
    set xs [lmap i {0 1 2 3 4 5} {expr {$x + ($i - 2.5) * $pitch}}]
    lassign $xs x0 x1 x2 x3 x4 x5
    set top [expr {$y + $head}]
    set bottom [expr {$y - $head}]

    # vdd on the first segments, outputs up to m3 on the second ones
    foreach xi [list $x1 $x3] {
        rect metal1 [expr {$xi - 0.5}] $top [expr {$xi + 0.5}] $y_top
    }
    foreach xi [list $x4 $x2] {
        via1 $xi $top h h
        via2 $xi $top h
    }

    # series links at the bottom: A over B on m2, B next to itself on m1
    via1 $x1 $bottom h h
    via1 $x4 $bottom h h
    rect metal2 $x1 [expr {$bottom - 0.2}] $x4 [expr {$bottom + 0.2}]
    rect metal1 $x2 [expr {$bottom - 0.5}] $x3 [expr {$bottom + 0.5}]

    # dummies to the taps
    foreach yh [list $top $bottom] {
        rect metal1 $tap_left [expr {$yh - 0.5}] [expr {$x0 - $half + 0.1}] [expr {$yh + 0.5}]
        rect metal1 [expr {$x5 + $half - 0.1}] [expr {$yh - 0.5}] $tap_right [expr {$yh + 0.5}]
    }
    return [list $x4 $x2 $top]
}

# 5p73 of 26 um: two make 3.07 kohm with their heads, for the 0.3 V drop of the first stage.
# 1p41 of 17 um: two make 8.3 kohm, for the latch input common mode near vdd - 0.4 V
lassign [loads load1 sky130_fd_pr__res_high_po_5p73 5.73 26 $x_pair1 $y_load1 {s1p s1n} 2.2 43.2] xa xb y_head
foreach x [list $xa $xb] to [list [expr {$y_pair - 1.0}] [expr {$y_pair + 1.0}]] {
    rect metal3 [expr {$x - 0.15}] $to [expr {$x + 0.15}] $y_head
    via2 $x $to h
}
set x_load2 52.1
lassign [loads load2 sky130_fd_pr__res_high_po_1p41 1.41 17 $x_load2 $y_load2 {lm lp} 43.8 58.3] xa xb y_head
foreach x [list $xa $xb] to [list [expr {$y_pair - 1.0}] [expr {$y_pair + 1.0}]] {
    rect metal3 [expr {$x - 0.15}] $to [expr {$x + 0.15}] $y_head
    via2 $x $to h
}

# preamp taps: spines at both sides and between the pairs, standing on a strip under the pairs
# or on the rail, so that no two contact rows cross
set y_spine_top [expr {$y_load1 + 14.8}]
set y_strip [expr {$y_pair - 6.4}]
tap p 2.1 [expr {$y_strip - 0.25}] 58.4 [expr {$y_strip + 0.25}]
tap p 1.5 [expr {$y_v2 + 0.3}] 2.1 $y_spine_top
tap p 43.3 [expr {$y_strip + 0.25}] 43.7 $y_spine_top
tap p 58.4 [expr {$y_v2 + 0.3}] 59.0 [expr {$y_load2 + 10.3}]
tap p 48.3 [expr {$y_strip + 0.25}] 48.7 [expr {$y_pair + 5.5}]

# rails, wells and supply spines
tap p 0.5 [expr {$y_v1 - 0.3}] [expr {$width - 1.5}] [expr {$y_v1 + 0.3}]
tap p 0.5 [expr {$y_v2 - 0.3}] [expr {$width - 1.5}] [expr {$y_v2 + 0.3}]
tap n 1.5 [expr {$y_r - 0.3}] [expr {$width - 0.5}] [expr {$y_r + 0.3}]
rect metal1 0.3 [expr {$y_v1 - 0.4}] [expr {$width - 1.3}] [expr {$y_v1 + 0.4}]
rect metal1 0.3 [expr {$y_v2 - 0.4}] [expr {$width - 1.3}] [expr {$y_v2 + 0.4}]
rect metal1 1.3 [expr {$y_r - 0.4}] [expr {$width - 0.3}] [expr {$y_r + 0.4}]
rect metal1 1.4 [expr {$y_top - 0.4}] [expr {$width - 0.3}] [expr {$y_top + 0.4}]
rect nwell 1.1 [expr {$y_p1 - 1.9}] [expr {$width - 0.1}] [expr {$y_p2 + 1.9}]
rect metal2 0 [expr {$y_v1 - 0.4}] 0.8 [expr {$y_v2 + 0.4}]
rect metal2 [expr {$width - 0.8}] [expr {$y_r - 0.4}] $width [expr {$y_top + 0.4}]
foreach y [list $y_v1 $y_v2] {via1 0.4 $y v v}
foreach y [list $y_r $y_top] {via1 [expr {$width - 0.4}] $y v v}
label_at vss metal2 0 $y_v1
label_at vdd metal2 $width $y_r

# m4 channel links and risers
proc link {net x} {
    point c1 $net $x
    point c2 $net $x
    set y1 [track_y c1 $net]
    set y2 [track_y c2 $net]
    via3 $x $y1
    via3 $x $y2
    rect metal4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}
link cal_busy 14.0
link busy_b 10.0
link strb $x_latch
link dpi [expr {$x_latch - 14.6}]
link dmi [expr {$x_latch + 14.6}]
foreach net {gp gn} x [list $x_gp $x_gn] y [list $y_top_pad $y_bottom_pad] {
    point c2 $net $x
    set from [track_y c2 $net]
    via3 $x $from
    via2_4 $x $y h
    rect metal4 [expr {$x - 0.15}] $from [expr {$x + 0.15}] $y
}

# channel-track ports
set edges {c1 {cal_busy 0 clk_cal 0} c2 {inp 0 inn 0}}
dict set edges c1 cmp $width
dict for {channel list} $edges {
    dict for {net x} $list {point $channel $net $x}
}

# ground shields in the latch's part of channel 2, fed from the rail above through two gaps of
# the n row at equal distances from the axis, so that no latch net couples across them
set shield_half 18.8
set shield_feeds [list [expr {$x_latch - $input_half - $gap / 2.0}] [expr {$x_latch + $input_half + $gap / 2.0}]]
set shield_ys {}
set index 0
foreach track [dict get $tracks c2] {
    if {"shield" in $track} {lappend shield_ys [expr {$y_c2 + $index * $track_pitch}]}
    incr index
}
set segments [lmap item $stubs {
    lassign $item channel net x y
    list $channel $net $x $y [track_y $channel $net]
}]
foreach x $shield_feeds {
    lappend segments [list c2 shield $x $y_v2 [tcl::mathfunc::min {*}$shield_ys]]
    point c2 shield $x
    rect metal2 [expr {$x - 0.07}] [tcl::mathfunc::min {*}$shield_ys] [expr {$x + 0.07}] $y_v2
    via1 $x $y_v2 h v
    foreach y $shield_ys {via2 $x $y v}
}
point c2 shield [expr {$x_latch - $shield_half}]
point c2 shield [expr {$x_latch + $shield_half}]

# two pins of different nets may not run side by side on m2
foreach a $segments {
    lassign $a channel net x y0 y1
    set ya [list $y0 $y1]
    foreach b $segments {
        lassign $b channel_b net_b x_b y0_b y1_b
        if {$channel_b ne $channel || $net_b eq $net || abs($x_b - $x) >= 0.45} continue
        set yb [list $y0_b $y1_b]
        if {[tcl::mathfunc::max {*}$ya] > [tcl::mathfunc::min {*}$yb] - 0.2 && [tcl::mathfunc::max {*}$yb] > [tcl::mathfunc::min {*}$ya] - 0.2} {
            error "pins of $net and $net_b meet in $channel at x = $x"
        }
    }
}

# pins to their tracks
set spans [dict create]
foreach item $stubs {
    lassign $item channel net x y
    set ty [track_y $channel $net]
    rect metal2 [expr {$x - 0.07}] $y [expr {$x + 0.07}] $ty
    via2 $x $ty v
    dict lappend spans "$channel $net" $x
}
foreach item $points {
    lassign $item channel net x
    dict lappend spans "$channel $net" $x
}

# tracks from pin spans
set labelled {}
dict for {channel list} $tracks {
    set index 0
    foreach track $list {
        set y [expr {[dict get $rows $channel y] + $index * $track_pitch}]
        incr index
        set taken {}
        foreach net $track {
            set xs [dict get $spans "$channel $net"]
            set x0 [expr {max(0, [tcl::mathfunc::min {*}$xs] - 0.21)}]
            set x1 [expr {min($width, [tcl::mathfunc::max {*}$xs] + 0.21)}]
            foreach other $taken {
                lassign $other y0 y1
                if {$x0 < $y1 + 0.6 && $y0 < $x1 + 0.6} {error "$net meets another net on its track in $channel"}
            }
            lappend taken [list $x0 $x1]
            rect metal3 $x0 [expr {$y - 0.22}] $x1 [expr {$y + 0.22}]
            if {$net ni $labelled && $net ne "shield"} {
                if {[dict exists $edges $channel $net]} {
                    label_at $net metal3 [dict get $edges $channel $net] $y
                } else {
                    label_at $net metal3 [expr {$x0 + 0.1}] $y
                }
                lappend labelled $net
            }
        }
    }
}

# preamp probe labels
label_at s1p metal2 [expr {$x_pair1 - 19.0}] [expr {$y_pair - 1.0}]
label_at s1n metal2 [expr {$x_pair1 - 19.0}] [expr {$y_pair + 1.0}]
label_at t1 metal2 [expr {$x_pair1 - 19.0}] [expr {$y_pair - 3.0}]
label_at t2 metal2 $x_t2 [expr {$y_tail + 0.55}]
label_at lp metal3 [expr {$x_lp - 0.5}] $y_lp
label_at lm metal3 [expr {$x_lm - 0.5}] $y_lm

select top cell
gds write cal_cmp.gds
quit -noprompt
