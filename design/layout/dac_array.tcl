# make layout runs this in build/layout/dac_array, where it writes dac_array.gds

source [file join [file dirname [info script]] draw.tcl]

proc via3_at {x y} {
    rect metal3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    square via3 $x $y 0.16
}

# m2 to m4 stack, its m3 stretched along the m4 line to the minimum area
proc via2_4 {x y} {
    via2_cross $x $y
    via3_at $x $y
    rect metal3 [expr {$x - 0.22}] [expr {$y - 0.28}] [expr {$x + 0.22}] [expr {$y + 0.28}]
}

# p-tap strip, either direction
proc tap {x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    rect psubdiff $x0 $y0 $x1 $y1
    set xc [expr {($x0 + $x1) / 2.0}]
    set yc [expr {($y0 + $y1) / 2.0}]
    if {$x1 - $x0 > $y1 - $y0} {
        rect psubdiffcont [expr {$x0 + 0.12}] [expr {$yc - 0.085}] [expr {$x1 - 0.12}] [expr {$yc + 0.085}]
        rect locali [expr {$x0 + 0.04}] [expr {$yc - 0.085}] [expr {$x1 - 0.04}] [expr {$yc + 0.085}]
        rect mcon [expr {$x0 + 0.12}] [expr {$yc - 0.085}] [expr {$x1 - 0.12}] [expr {$yc + 0.085}]
    } else {
        rect psubdiffcont [expr {$xc - 0.085}] [expr {$y0 + 0.12}] [expr {$xc + 0.085}] [expr {$y1 - 0.12}]
        rect locali [expr {$xc - 0.085}] [expr {$y0 + 0.04}] [expr {$xc + 0.085}] [expr {$y1 - 0.04}]
        rect mcon [expr {$xc - 0.085}] [expr {$y0 + 0.12}] [expr {$xc + 0.085}] [expr {$y1 - 0.12}]
    }
}

proc range_list {first count {step 1}} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {lappend values [expr {$first + $i * $step}]}
    return $values
}

box values 0 0 0 0

# device cells
device dac_unit sky130_fd_pr__nfet_01v8 {w 4 l 2 nf 1 guard 0 topc 1 botc 0}
device dac_trim sky130_fd_pr__nfet_01v8 {w 0.5 l 2 nf 1 guard 0 topc 1 botc 0}
foreach nf {8 4 2 1} {
    device dac_switch$nf sky130_fd_pr__nfet_01v8_lvt [list w 1.5 l 0.15 nf $nf guard 0]
}

cellname create dac_array
load dac_array
box values 0 0 0 0

# floorplan pitches and positions
set column_pitch 3.0
set track_pitch 0.35
set drain_trunk_pitch 1.5
set trunk_half 0.22
set drain_nets {cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cse eh}
set drain_trunk_x0 57.5
set switch_x 78.5
set switch_top 173.5

# main array: 8 x 8 unit sources inside one ring of dummies, rows listed from the top.
# every cell sits in point-symmetric pairs about the array centre, and B1 and E share
# the centre pair. t<k> is the 1 LSB trim unit of cell k.
set main {
    cell dac_unit x0 27.0 y0 73.05 columns 10 rows 10 pitch 11.0
    track0 1.70 strap_top 2.10 stripe_bottom -2.155 top 2.30
    straps {west east}
    gates {vbn_cs gu0 gu1 gu2 gu3 gu4 gu5 gu6 ge gt3 gt7 gt11 gt15 gt19 gt23 gt27}
    drains {cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cse}
    map {
        {u0 u3 u2 u4 b4 u5 u1 u6}
        {u1 u6 u4 u5 u0 u3 u0 u2}
        {u5 u2 u6 t3 u1 t0 u4 u3}
        {b4 t6 t1 b1 b2 t2 t5 t4}
        {u4 u5 u2 b2 ue u1 u6 b4}
        {u3 u4 u0 u1 u3 u6 u2 u5}
        {u2 u0 u3 u0 u5 u4 u6 u1}
        {u6 u1 u5 b4 u4 u2 u3 u0}
    }
}

# trim block: 3 x 17 fractional units inside a ring of dummies. h, q and e are the 1/2,
# 1/4 and 1/8 LSB groups of cell k, and r1 and r0 the series pair of the reference's
# half unit.
set trim {
    cell dac_trim x0 0.0 y0 0.0 columns 19 rows 5 pitch 15.9
    track0 0.0 strap_top 0.35 stripe_bottom -0.405 top 0.60
    straps {east}
    gates {geh gt2 gt6 gt10 gt14 gt18 gt22 gt26 gt1 gt5 gt9 gt13 gt17 gt21 gt25 gt0 gt4 gt8 gt12 gt16 gt20 gt24}
    drains {cs0 cs1 cs2 cs3 cs4 cs5 cs6 cse eh}
    map {
        {h3 h6 q4 q1 q3 h2 h6 h3 h4 h0 h5 h1 q2 q0 q6 h1 h0}
        {h4 h5 h2 q5 r1 e6 e4 e2 e0 e1 e3 e5 r0 q5 h2 h5 h4}
        {h0 h1 q6 q0 q2 h1 h5 h0 h4 h3 h6 h2 q3 q1 q4 h6 h3}
    }
}

# map entry nets
proc role {entry} {
    set k [string range $entry 1 end]
    switch -glob -- $entry {
        ue {list ge cse vss}
        u? {list gu$k cs$k vss}
        t? {list gt[expr {4 * $k + 3}] cs$k vss}
        h? {list gt[expr {4 * $k + 2}] cs$k vss}
        q? {list gt[expr {4 * $k + 1}] cs$k vss}
        e? {list gt[expr {4 * $k}] cs$k vss}
        b4 {list vbn_cs cs7 vss}
        b2 {list vbn_cs cs8 vss}
        b1 {list vbn_cs cs9 vss}
        r1 {list geh cse eh}
        r0 {list geh eh vss}
        default {error "unknown map entry $entry"}
    }
}

# common-centroid check
proc check_centroids {map key} {
    set rows [llength $map]
    set columns [llength [lindex $map 0]]
    foreach line $map {
        if {[llength $line] != $columns} {error "map rows differ in length"}
    }
    set sums [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set net [lindex [role [lindex $map $r $c]] $key]
            dict lappend sums $net [list $r $c]
        }
    }
    dict for {net places} $sums {
        if {[llength $places] < 2} continue
        set sr 0
        set sc 0
        foreach place $places {
            incr sr [lindex $place 0]
            incr sc [lindex $place 1]
        }
        if {2 * $sr != ($rows - 1) * [llength $places] || 2 * $sc != ($columns - 1) * [llength $places]} {
            error "$net is off the centre of its block"
        }
    }
}
check_centroids [dict get $main map] 1
check_centroids [dict get $trim map] 0

set trunk_spans [dict create]

proc drain_trunk_x {net} {
    global drain_nets drain_trunk_x0 drain_trunk_pitch
    set index [lsearch -exact $drain_nets $net]
    if {$index < 0} {error "no drain trunk for $net"}
    expr {$drain_trunk_x0 + $index * $drain_trunk_pitch}
}

# unit nets, none for dummies
proc wiring {block row column} {
    set rows [dict get $block rows]
    if {$row == 0 || $row == $rows - 1 || $column == 0 || $column == [dict get $block columns] - 1} {
        return {}
    }
    role [lindex [dict get $block map] [expr {$rows - 2 - $row}] [expr {$column - 1}]]
}

# row gate or drain nets
proc row_nets {block row kind} {
    set here {}
    for {set column 0} {$column < [dict get $block columns]} {incr column} {
        lappend here {*}[wiring $block $row $column]
    }
    lmap net [dict get $block $kind] {
        if {$net ni $here} continue
        set net
    }
}

proc leaving {block row} {
    set exits [dict get $block exits]
    if {[dict exists $exits $row]} {return [dict get $exits $row]}
    return {}
}

# the bias, E and trim lines and every line leaving the block in the row get a ground shield on
# each side, so that a switching trim line cannot kick a bias or trim line. The unary enables
# run together below them.
proc gate_slots {block row} {
    set out [leaving $block $row]
    set lone {}
    set outgoing {}
    set together {}
    foreach net [row_nets $block $row gates] {
        if {$net in $out} {
            lappend outgoing $net
        } elseif {[string match gt* $net] || $net in {vbn_cs ge geh}} {
            lappend lone $net
        } else {
            lappend together $net
        }
    }
    set slots {}
    foreach net [concat $lone $outgoing] {
        if {$slots eq "" && $net in $outgoing} {lappend slots vss}
        lappend slots $net vss
    }
    lappend slots {*}$together
    if {[lindex $slots end] eq "vss"} {set slots [lrange $slots 0 end-1]}
    return $slots
}

# the gate lines come first and the source nodes follow, with a ground shield between each
# two so that no source node couples to another or to a gate line
proc row_tracks {block row} {
    set gates [gate_slots $block $row]
    if {$gates eq ""} {return {}}
    set nets [concat $gates vss]
    foreach net [row_nets $block $row drains] {
        if {[lindex $nets end] ne "vss"} {lappend nets vss}
        lappend nets $net
    }
    return $nets
}

# every row of a block has the same slots, those it does not use being ground, so that
# each unit has the same metal over its channel
proc tracks {block row} {
    set nets [row_tracks $block $row]
    if {$nets eq "" || ![dict exists $block slots]} {return $nets}
    while {[llength $nets] < [dict get $block slots]} {lappend nets vss}
    return $nets
}

proc track_y {block row net {index -1}} {
    global track_pitch
    if {$index < 0} {set index [lsearch -exact [tracks $block $row] $net]}
    if {$index < 0} {error "no track for $net"}
    expr {[dict get $block y0] + $row * [dict get $block pitch] + [dict get $block track0] - $index * $track_pitch}
}

# gate line units {row x}
proc units {block} {
    global column_pitch
    set units [dict create]
    for {set row 0} {$row < [dict get $block rows]} {incr row} {
        for {set column 0} {$column < [dict get $block columns]} {incr column} {
            set wiring [wiring $block $row $column]
            if {$wiring eq ""} continue
            dict lappend units [lindex $wiring 0] [list $row [expr {[dict get $block x0] + $column * $column_pitch}]]
        }
    }
    return $units
}

# each gate line leaves the block at its west edge in one of its rows, on its own slot
# between two shields. Lines found in the fewest rows choose first, each taking the row
# where its units reach furthest west that stays within the slots of the fullest row.
proc plan {block} {
    dict set block exits [dict create]
    set most 0
    for {set row 1} {$row < [dict get $block rows] - 1} {incr row} {
        set most [expr {max($most, [llength [row_tracks $block $row]])}]
    }
    set units [units $block]
    set lines {}
    foreach net [dict get $block gates] {
        if {![dict exists $units $net]} continue
        set rows [lsort -unique [lmap place [dict get $units $net] {lindex $place 0}]]
        lappend lines [list [llength $rows] $net]
    }
    foreach line [lsort -integer -index 0 $lines] {
        set net [lindex $line 1]
        set west [dict create]
        foreach place [dict get $units $net] {
            lassign $place row x
            if {![dict exists $west $row] || $x < [dict get $west $row]} {dict set west $row $x}
        }
        set placed 0
        foreach choice [lsort -real -index 1 [lmap row [dict keys $west] {list $row [dict get $west $row]}]] {
            set row [lindex $choice 0]
            set trial $block
            dict set trial exits $row [concat [leaving $block $row] $net]
            if {[llength [row_tracks $trial $row]] <= $most} {
                set block $trial
                set placed 1
                break
            }
        }
        if {!$placed} {error "no row has room for $net to leave the block"}
    }
    dict set block slots $most
    return $block
}

# a line in several rows is joined by a thin m4 trunk, which couples less to the tracks it
# crosses than m3 would. It runs half a column east of the line's top-row unit nearest the
# line's middle, clear of every gate via. Lines sharing a top row get trunks apart, and two
# trunks in one column are refused.
proc anchor {places} {
    set top [tcl::mathfunc::max {*}[lmap place $places {lindex $place 0}]]
    set xs [lmap place $places {lindex $place 1}]
    set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set best {}
    foreach place $places {
        lassign $place row x
        if {$row == $top && ($best eq "" || abs($x - $middle) < abs($best - $middle))} {set best $x}
    }
    return $best
}

# ground bar and row spacing
proc add_bar {block} {
    global track_pitch
    set most [dict get $block slots]
    set lowest [expr {[dict get $block track0] - ($most - 1) * $track_pitch - 0.18}]
    set bar_top [expr {$lowest - 0.15}]
    set bar_bottom [expr {$bar_top - 0.8}]
    if {[dict get $block pitch] + $bar_bottom - [dict get $block top] < 0.14} {
        error "row pitch [dict get $block pitch] leaves no room under the tracks"
    }
    dict set block bar [list $bar_bottom $bar_top]
    dict set block tap [list [expr {$bar_bottom + 0.15}] [expr {$bar_top - 0.15}]]
    return $block
}

# unit or dummy tile
proc tile {block row column wiring} {
    global column_pitch
    set xc [expr {[dict get $block x0] + $column * $column_pitch}]
    set yc [expr {[dict get $block y0] + $row * [dict get $block pitch]}]
    place [dict get $block cell] $xc $yc
    lassign [dict get $block bar] bar_bottom bar_top
    set bar_top [expr {$yc + $bar_top}]
    set stripe_top [expr {$yc + [dict get $block stripe_bottom] + 0.15}]
    set strap_top [expr {$yc + [dict get $block strap_top]}]
    if {$wiring eq ""} {
        rect metal1 [expr {$xc - 0.15}] $strap_top [expr {$xc + 0.15}] $bar_top
        rect metal1 [expr {$xc - 1.26}] $stripe_top [expr {$xc - 1.03}] $bar_top
        rect metal1 [expr {$xc + 1.03}] $stripe_top [expr {$xc + 1.26}] $bar_top
        return
    }
    lassign $wiring gate drain source
    set slots [tracks $block $row]
    set gate_y [track_y $block $row $gate]
    set last_drain [track_y $block $row [lindex $slots end] [expr {[llength $slots] - 1}]]

    # the gate strap runs past the end of the channel even where its via is higher, so that
    # it covers the same part of every channel
    set strap_bottom [expr {min($gate_y - 0.18, $yc + [dict get $block stripe_bottom] - 0.1)}]
    rect metal1 [expr {$xc - 0.15}] $strap_top [expr {$xc + 0.15}] $strap_bottom
    rect metal1 [expr {$xc - 1.26}] $stripe_top [expr {$xc - 1.03}] [expr {$last_drain - 0.18}]
    via1_cross $xc $gate_y
    via1_cross [expr {$xc - 1.145}] [track_y $block $row $drain]
    if {$source eq "vss"} {
        # source via on the lowest shield, where no trunk via sits on a track beside it
        set shields [lsearch -all -exact $slots vss]
        rect metal1 [expr {$xc + 1.03}] $stripe_top [expr {$xc + 1.26}] $bar_top
        via1_cross [expr {$xc + 1.145}] [track_y $block $row vss [lindex $shields end]]
    } else {
        rect metal1 [expr {$xc + 1.03}] $stripe_top [expr {$xc + 1.26}] [expr {$last_drain - 0.18}]
        via1_cross [expr {$xc + 1.145}] [track_y $block $row $source]
    }
}

# ground slots of a row tied down to a side spine. Neighbouring slots share one m2 piece,
# since their via pads would sit closer than the m2 spacing, and every other one also
# carries a via2 up to the spine's ground strap where it has one.
proc ground_ties {block row x indices strap} {
    set runs {}
    foreach index [lsort -integer $indices] {
        if {$runs ne "" && $index == [lindex $runs end end] + 1} {
            lset runs end end+1 $index
        } else {
            lappend runs [list $index]
        }
    }
    foreach run $runs {
        set top [track_y $block $row vss [lindex $run 0]]
        set low [track_y $block $row vss [lindex $run end]]
        rect metal2 [expr {$x - 0.19}] [expr {$low - 0.14}] [expr {$x + 0.19}] [expr {$top + 0.14}]
        set count 0
        foreach index $run {
            set y [track_y $block $row vss $index]
            square via1 $x $y 0.13
            if {$strap && $count % 2 == 0} {square via2 $x $y 0.14}
            incr count
        }
    }
}

proc block {block} {
    global column_pitch trunk_spans west_edge
    set x0 [dict get $block x0]
    set y0 [dict get $block y0]
    set columns [dict get $block columns]
    set rows [dict get $block rows]
    set pitch [dict get $block pitch]
    set gates [dict get $block gates]
    set x_last [expr {$x0 + ($columns - 1) * $column_pitch}]
    set y_last [expr {$y0 + ($rows - 1) * $pitch}]
    lassign [dict get $block bar] bar_bottom bar_top
    lassign [dict get $block tap] tap_bottom tap_top
    set bottom [expr {$y0 + $bar_bottom}]
    set top [expr {$y_last + [dict get $block top]}]
    set units [units $block]
    set trunks [dict create]
    dict for {net places} $units {
        if {$net ni $gates} continue
        if {[llength [lsort -unique [lmap place $places {lindex $place 0}]]] > 1} {
            set x [expr {[anchor $places] + $column_pitch / 2.0}]
            if {$x in [dict values $trunks]} {error "the trunk of $net meets another one"}
            dict set trunks $net $x
        }
    }

    for {set row 0} {$row < $rows} {incr row} {
        set yc [expr {$y0 + $row * $pitch}]

        # units and dummies
        for {set column 0} {$column < $columns} {incr column} {
            set wiring [wiring $block $row $column]
            tile $block $row $column $wiring
        }

        # row ground bar
        rect metal1 [expr {$x0 - 2.4}] [expr {$yc + $bar_bottom}] [expr {$x_last + 2.4}] [expr {$yc + $bar_top}]
        tap [expr {$x0 - 2.3}] [expr {$yc + $tap_bottom}] [expr {$x_last + 2.3}] [expr {$yc + $tap_top}]
        if {$row == 0 || $row == $rows - 1} continue

        # every slot spans the row. A gate line covers its own units and trunk and the rest
        # of its slot is ground, and a line that leaves the block here runs on to the west
        # edge between its two shields. Drains run east.
        set slots [tracks $block $row]
        set out [leaving $block $row]
        set shields_out {}
        set index 0
        foreach net $slots {
            if {$net in $out} {lappend shields_out [expr {$index - 1}] [expr {$index + 1}]}
            incr index
        }
        set ground_west {}
        set ground_east {}
        set index 0
        foreach net $slots {
            set y [track_y $block $row $net $index]
            if {$net eq "vss"} {
                set west [expr {$index in $shields_out ? $west_edge : $x0 - 2.2}]
                rect metal2 $west [expr {$y - 0.07}] [expr {$x_last + 2.2}] [expr {$y + 0.07}]
                lappend ground_west $index
                lappend ground_east $index
            } elseif {$net in $gates} {
                set ends {}
                foreach place [dict get $units $net] {
                    lassign $place unit_row x
                    if {$unit_row == $row} {lappend ends [expr {$x - 1.35}] [expr {$x + 1.35}]}
                }
                if {[dict exists $trunks $net]} {
                    set x [dict get $trunks $net]
                    lappend ends [expr {$x - 0.2}] [expr {$x + 0.2}]
                    via2_4 $x $y
                }
                set west [tcl::mathfunc::min {*}$ends]
                set east [tcl::mathfunc::max {*}$ends]
                if {$net in $out} {
                    set west $west_edge
                } else {
                    rect metal2 [expr {$x0 - 2.2}] [expr {$y - 0.07}] [expr {$west - 0.15}] [expr {$y + 0.07}]
                    lappend ground_west $index
                }
                rect metal2 $west [expr {$y - 0.07}] $east [expr {$y + 0.07}]
                rect metal2 [expr {$east + 0.15}] [expr {$y - 0.07}] [expr {$x_last + 2.2}] [expr {$y + 0.07}]
                lappend ground_east $index
                if {$net in $out} {
                    box values [g [expr {$west_edge + 0.1}]]um [g $y]um [g [expr {$west_edge + 0.1}]]um [g $y]um
                    label $net c metal2
                }
            } else {
                set x [drain_trunk_x $net]
                rect metal2 [expr {$x0 - 1.3}] [expr {$y - 0.07}] $x [expr {$y + 0.07}]
                via2_cross $x $y
                dict lappend trunk_spans $net $y
            }
            incr index
        }
        ground_ties $block $row [expr {$x0 - 2.0}] $ground_west [expr {"west" in [dict get $block straps]}]
        ground_ties $block $row [expr {$x_last + 2.0}] $ground_east [expr {"east" in [dict get $block straps]}]
    }

    # ground side spines
    foreach x [list [expr {$x0 - 2.0}] [expr {$x_last + 2.0}]] {
        rect metal1 [expr {$x - 0.4}] $bottom [expr {$x + 0.4}] $top
        tap [expr {$x - 0.3}] [expr {$bottom + 0.15}] [expr {$x + 0.3}] [expr {$top - 0.15}]
    }

    # gate trunks
    dict for {net x} $trunks {
        set ys [lsort -real [lmap place [dict get $units $net] {track_y $block [lindex $place 0] $net}]]
        rect metal4 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.2}]
    }
}

set main [add_bar [plan $main]]
set trim [add_bar [plan $trim]]
set west_edge [expr {min([dict get $main x0], [dict get $trim x0]) - 2.4}]
block $trim
block $main

# the ground strap between the blocks carries the main array's current in from m3 straps over
# the side spines. The trim array's west spine has none, since the gate pins lie over it.
set main_x0 [dict get $main x0]
lassign [dict get $main bar] bar_bottom bar_top
set main_bottom [expr {[dict get $main y0] + $bar_bottom}]
set main_bar_top [expr {[dict get $main y0] + $bar_top}]
set main_top [expr {[dict get $main y0] + ([dict get $main rows] - 1) * [dict get $main pitch] + [dict get $main top]}]
set trim_bottom [expr {[dict get $trim y0] + [lindex [dict get $trim bar] 0]}]
set trim_top [expr {[dict get $trim y0] + ([dict get $trim rows] - 1) * [dict get $trim pitch] + [dict get $trim top]}]
set west_spine [expr {$main_x0 - 2.0}]
set east_spine [expr {[dict get $main x0] + ([dict get $main columns] - 1) * $column_pitch + 2.0}]
set strap_top [expr {$main_bottom + 1.2}]
rect metal1 [expr {$east_spine - 0.4}] [expr {$trim_top - 1.0}] [expr {$east_spine + 0.4}] [expr {$main_bottom + 1.0}]
rect metal1 [expr {[dict get $trim x0] - 2.4}] [expr {$trim_top - 1.0}] [expr {[dict get $trim x0] - 1.6}] $main_bar_top
rect metal1 $west_edge $main_bottom [expr {$east_spine + 0.4}] $main_bar_top
rect metal2 $west_edge $main_bottom [expr {$east_spine + 0.4}] $strap_top
rect metal3 $west_edge $main_bottom [expr {$east_spine + 0.4}] $strap_top
rect via1 [expr {$west_edge + 0.1}] [expr {$main_bottom + 0.1}] [expr {$east_spine + 0.3}] [expr {$main_bar_top - 0.1}]
rect via2 [expr {$west_edge + 0.1}] [expr {$main_bottom + 0.1}] [expr {$east_spine + 0.3}] [expr {$strap_top - 0.1}]
rect metal3 [expr {$west_spine - 0.4}] $main_bottom [expr {$west_spine + 0.4}] $main_top
rect metal3 [expr {$east_spine - 0.4}] $trim_bottom [expr {$east_spine + 0.4}] $main_top
set y [expr {($main_bottom + $strap_top) / 2.0}]
box values [g [expr {$west_edge + 0.4}]]um [g $y]um [g [expr {$west_edge + 0.4}]]um [g $y]um
label vss c metal3

# switch pairs in one column east of the drain trunks. A pair is drawn in its own frame
# (u along the fingers' row, v from the source side up to the output buses) and turned a
# quarter clockwise, so u runs south and v east.
proc local_rect {layer u0 v0 u1 v1} {
    global switch_x pair_top
    rect $layer [expr {$switch_x + $v0}] [expr {$pair_top - $u0}] [expr {$switch_x + $v1}] [expr {$pair_top - $u1}]
}

proc local_point {u v} {
    global switch_x pair_top
    list [expr {$switch_x + $v}] [expr {$pair_top - $u}]
}

proc half_diffusion {nf} {
    expr {$nf == 1 ? 0.365 : 0.24 * $nf + 0.145}
}

proc stripes {nf} {
    if {$nf == 1} {return {-0.22 0.22}}
    range_list [expr {-0.24 * $nf}] [expr {$nf + 1}] 0.48
}

set outn_v {1.8 2.8}
set outp_v {3.3 4.3}

# devices are {nf role gate}, role p or n to its output, d for a dummy on the source node
proc pair {devices source} {
    global pair_top outn_v outp_v trunk_spans
    set u 0.0
    set groups {}
    set previous ""
    foreach device $devices {
        lassign $device nf role gate
        set half [half_diffusion $nf]
        if {$previous eq ""} {
            set u [expr {$u + 0.6}]
        } elseif {$gate eq $previous} {
            set u [expr {$u + 0.5}]
        } else {
            set u [expr {$u + 0.8}]
        }
        set centre [expr {$u + $half}]
        set u [expr {$u + 2 * $half}]
        lappend groups [list $centre $nf $role $gate]
        set previous $gate
    }
    set length [expr {$u + 0.6}]

    foreach item $groups {
        lassign $item centre nf role gate
        lassign [local_point $centre 0] x y
        place dac_switch$nf $x $y 90
        set index 0
        foreach offset [stripes $nf] {
            set us [expr {$centre + $offset}]
            if {$index % 2 == 0 && $role ne "d"} {
                # drains up to output bus
                local_rect metal1 [expr {$us - 0.13}] -0.22 [expr {$us + 0.13}] 0.48
                local_rect metal2 [expr {$us - 0.13}] -0.22 [expr {$us + 0.13}] 0.48
                local_rect via1 [expr {$us - 0.13}] -0.17 [expr {$us + 0.13}] 0.43
                set span [expr {$role eq "p" ? $outp_v : $outn_v}]
                set bus [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
                local_rect metal2 [expr {$us - 0.13}] 0.12 [expr {$us + 0.13}] [expr {$bus + 0.41}]
                local_rect metal2 [expr {$us - 0.14}] [expr {$bus - 0.41}] [expr {$us + 0.14}] [expr {$bus + 0.41}]
                local_rect via2 [expr {$us - 0.14}] [expr {$bus - 0.36}] [expr {$us + 0.14}] [expr {$bus + 0.36}]
            } else {
                # sources down to bar
                local_rect metal1 [expr {$us - 0.13}] -0.48 [expr {$us + 0.13}] 0.22
                local_rect metal2 [expr {$us - 0.13}] -0.48 [expr {$us + 0.13}] 0.22
                local_rect via1 [expr {$us - 0.13}] -0.43 [expr {$us + 0.13}] 0.17
                local_rect metal2 [expr {$us - 0.13}] -1.6 [expr {$us + 0.13}] -0.12
            }
            incr index
        }
    }

    # gate straps and connectors
    set first [lindex $groups 0]
    set last [lindex $groups end]
    set p_end 0
    set n_start 0
    foreach item $groups {
        lassign $item centre nf role gate
        set half [half_diffusion $nf]
        if {$gate eq [lindex $first 3]} {set p_end [expr {$centre + $half}]}
        if {$gate eq [lindex $last 3] && $n_start == 0} {set n_start [expr {$centre - $half}]}
    }
    foreach {from to} [list 0.0 $p_end $n_start $length] {
        local_rect metal1 $from 0.91 $to 1.14
        local_rect metal1 $from -1.14 $to -0.91
    }
    local_rect metal1 0.0 -1.14 0.4 1.14
    local_rect metal1 [expr {$length - 0.4}] -1.14 $length 1.14
    lassign [local_point 0.2 0] x y
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    label [lindex $first 3] c metal1
    lassign [local_point [expr {$length - 0.2}] 0] x y
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    label [lindex $last 3] c metal1

    # source bar, taken to its drain trunk on m4. Each via on the way has four cuts, since
    # one cut is rated below the current of a unary cell.
    local_rect metal2 0.0 -2.0 $length -1.5
    set middle [expr {$length / 2.0}]
    local_rect metal3 [expr {$middle - 0.8}] -2.8 [expr {$middle + 0.8}] -1.5
    local_rect via2 [expr {$middle - 0.75}] -1.94 [expr {$middle + 0.75}] -1.56
    local_rect metal4 [expr {$middle - 0.42}] -2.8 [expr {$middle + 0.42}] -1.96
    local_rect via3 [expr {$middle - 0.36}] -2.74 [expr {$middle + 0.36}] -2.02
    lassign [local_point $middle -2.38] x y
    set trunk [drain_trunk_x $source]
    rect metal4 [expr {$trunk - 0.22}] [expr {$y - 0.82}] [expr {$trunk + 0.22}] [expr {$y + 0.82}]
    rect via3 [expr {$trunk - 0.16}] [expr {$y - 0.76}] [expr {$trunk + 0.16}] [expr {$y + 0.76}]
    rect metal4 $trunk [expr {$y - 0.2}] $x [expr {$y + 0.2}]
    dict lappend trunk_spans $source [expr {$y - 0.82}] [expr {$y + 0.82}]

    # m1 rung to next pair
    local_rect metal1 [expr {$length + 0.45}] -2.9 [expr {$length + 0.75}] 5.3
    return [expr {$length + 1.2}]
}

set pair_top $switch_top
local_rect metal1 -0.75 -2.9 -0.45 5.3
set cells {}
for {set k 0} {$k < 7} {incr k} {
    lappend cells [list [list [list 8 p sw_p$k] [list 8 n sw_n$k]] cs$k]
}
lappend cells {{{4 p sw_p7} {4 n sw_n7}} cs7}
lappend cells {{{2 p sw_p8} {2 n sw_n8}} cs8}
lappend cells {{{1 d sw_p9} {1 p sw_p9} {1 n sw_n9} {1 d sw_n9}} cs9}
lappend cells {{{1 p swe_p} {1 n swe_n}} cse}
foreach item $cells {
    lassign $item devices source
    set pair_top [expr {$pair_top - [pair $devices $source]}]
}
set column_bottom [expr {$pair_top + 0.3}]

# column taps and output buses
set column_top [expr {$switch_top + 0.9}]
foreach v {-2.65 5.05} {
    set x [expr {$switch_x + $v}]
    tap [expr {$x - 0.25}] $column_bottom [expr {$x + 0.25}] $column_top
    rect metal1 [expr {$x - 0.25}] $column_bottom [expr {$x + 0.25}] $column_top
}
foreach net {outn outp} span [list $outn_v $outp_v] {
    lassign $span v0 v1
    rect metal3 [expr {$switch_x + $v0}] $column_bottom [expr {$switch_x + $v1}] $column_top
    set x [expr {$switch_x + ($v0 + $v1) / 2.0}]
    box values [g $x]um [g [expr {$column_top - 0.5}]]um [g $x]um [g [expr {$column_top - 0.5}]]um
    label $net c metal3
}

# drain trunks, labelled for probes
set lows {}
set highs {}
foreach net $drain_nets {
    set x [drain_trunk_x $net]
    set ys [dict get $trunk_spans $net]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.22}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 1.0}]
    rect metal3 [expr {$x - $trunk_half}] $low [expr {$x + $trunk_half}] $high
    box values [g $x]um [g [expr {$high - 0.3}]]um [g $x]um [g [expr {$high - 0.3}]]um
    label $net c metal3
    lappend lows $low
    lappend highs $high
}

# shields between drain trunks
set shields {}
for {set index 0} {$index < [llength $drain_nets] - 1} {incr index} {
    set x [expr {$drain_trunk_x0 + ($index + 0.5) * $drain_trunk_pitch}]
    rect metal3 [expr {$x - 0.21}] [tcl::mathfunc::min {*}$lows] [expr {$x + 0.21}] [tcl::mathfunc::max {*}$highs]
    lappend shields $x
}
set trunks_east [expr {[drain_trunk_x [lindex $drain_nets end]] + 0.7}]
foreach block [list $trim $main] {
    lassign [dict get $block bar] bar_bottom bar_top
    for {set row 0} {$row < [dict get $block rows]} {incr row} {
        set yc [expr {[dict get $block y0] + $row * [dict get $block pitch]}]
        set y0 [expr {$yc + $bar_bottom}]
        set y1 [expr {$yc + $bar_top}]
        set y [expr {($y0 + $y1) / 2.0}]
        if {$y < [tcl::mathfunc::min {*}$lows] + 0.3 || $y > [tcl::mathfunc::max {*}$highs] - 0.3} continue
        set east $trunks_east
        if {$y0 > $column_bottom && $y1 < $column_top} {set east [expr {$switch_x - 2.65}]}
        rect metal1 $east_spine $y0 $east $y1
        foreach x $shields {
            rect metal2 [expr {$x - 0.19}] [expr {$y - 0.18}] [expr {$x + 0.19}] [expr {$y + 0.18}]
            square via1 $x $y 0.13
            square via2 $x $y 0.14
        }
    }
}

select top cell
gds write dac_array.gds
quit -noprompt
