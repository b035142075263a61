# make layout runs this in build/layout/cml_mux, where it writes cml_mux.gds

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] cml_frame.tcl]

box values 0 0 0 0

# MS1 and MS2 (W = 12) are eight 1.5 um fingers each in A B B A A B B A, which keeps their row
# as low as the tail's. The tail is split into halves on either side of the select pair.
row cml_mux_pair sky130_fd_pr__nfet_01v8_lvt 1.75 4
row cml_mux_select sky130_fd_pr__nfet_01v8 1.5 8
device cml_mux_tail sky130_fd_pr__nfet_01v8 {w 2 l 0.5 nf 2 guard 0}
device cml_mux_load sky130_fd_pr__res_high_po_0p35 {l 1.07 nx 4 guard 0}

cellname create cml_mux
load cml_mux
box values 0 0 0 0

# same frame heights as cml_buf
set width 14.6
set height 13.5
set xc 7.3
set tail_y 2.15
set select_y 2.4
set pair_y 5.55
set load_y 10.185
set low_track 1.9
set tail_track 2.4
set high_track 2.9
set source_track 5.05
set outp_track 5.55
set outn_track 6.05
set gate_track 6.70
set gate_pitch 0.5
set select_track 3.425
set half_x 5.9
set pair_x 3.195

place cml_mux_select $xc $select_y
foreach side {-1 1} {
    place cml_mux_tail [expr {$xc + $side * $half_x}] $tail_y
    place cml_mux_pair [expr {$xc + $side * $pair_x}] $pair_y
}
place cml_mux_load $xc $load_y

# vss, vbn and vdd rails
rect metal1 0 0 $width 0.6
tap 0.2 0.15 [expr {$width - 0.2}] 0.45
rect metal1 0 0.76 $width 0.99
rect metal1 0 [expr {$height - 0.6}] $width $height

# tail halves
foreach side {-1 1} {
    set x [expr {$xc + $side * $half_x}]
    bus $x 2 {0 2} $low_track [expr {$x - 0.92}] [expr {$x + 0.92}] 0.79
    set outer [expr {$x + $side * 0.79}]
    rect metal2 [expr {$outer - 0.13}] 0.3 [expr {$outer + 0.13}] $low_track
    via1_cross $outer 0.3
    via1_cross $x $tail_track
}
set sources {0 1 3 5 7 9 11 13 15 17 18}
bus $xc 18 $sources $tail_track [expr {$xc - $half_x - 0.18}] [expr {$xc + $half_x + 0.18}]

# select pair, MS1 drains on src_a and MS2 drains on src_b
bus $xc 18 {2 8 10 16} $high_track [expr {$xc - 3.54}] [expr {$xc + 3.54}]
bus $xc 18 {4 6 12 14} $low_track [expr {$xc - 3.54}] [expr {$xc + 3.54}]
foreach side {-1 1} track [list $high_track $low_track] {
    set x [expr {$xc + $side * 2.4}]
    via2_cross $x $track
    rect metal3 [expr {$x - 0.15}] $track [expr {$x + 0.15}] $source_track
    via2_cross $x $source_track
}

# MS1 and MS2 gate tracks
set s_n_track [expr {$select_track + $gate_pitch}]
foreach finger {1 7 9 15} {
    via1_pad [expr {$xc + [finger_x 18 $finger]}] $select_track
}
rect metal2 0 [expr {$select_track - 0.13}] [expr {$xc + [finger_x 18 15] + 0.18}] [expr {$select_track + 0.13}]
foreach finger {3 5 11 13} {
    set x [expr {$xc + [finger_x 18 $finger]}]
    rect metal1 [expr {$x - 0.13}] $select_track [expr {$x + 0.13}] $s_n_track
    via1_cross $x $s_n_track
}
rect metal2 0 [expr {$s_n_track - 0.13}] [expr {$xc + [finger_x 18 13] + 0.18}] [expr {$s_n_track + 0.13}]

# data pairs, MA1 and MB1 drains on outn and MA2 and MB2 drains on outp
foreach side {-1 1} {
    set x [expr {$xc + $side * $pair_x}]
    bus $x 10 {0 1 3 5 7 9 10} $source_track [expr {$x - 2.58}] [expr {$x + 2.58}]
}
set first_drain [expr {$xc - $pair_x - 1.62}]
bus [expr {$xc - $pair_x}] 10 {4 6} $outp_track $first_drain $width
bus [expr {$xc + $pair_x}] 10 {4 6} $outp_track $first_drain $width
bus [expr {$xc - $pair_x}] 10 {2 8} $outn_track $first_drain $width
bus [expr {$xc + $pair_x}] 10 {2 8} $outn_track $first_drain $width

# pair b's gate lines step up between the pairs to the third and fourth tracks, which pass
# over pair a to the west edge. The steps run between the loads' active and dummy heads.
set tracks {}
for {set k 0} {$k < 4} {incr k} {lappend tracks [expr {$gate_track + $k * $gate_pitch}]}
lassign $tracks track_p track_n track_b_p track_b_n
set steps [list [expr {$xc + 0.83}] [expr {$xc - 0.83}]]
foreach side {-1 1} {
    set x [expr {$xc + $side * $pair_x}]
    foreach finger {1 7} {
        via1_pad [expr {$x + [finger_x 10 $finger]}] $track_p
    }
    foreach finger {3 5} {
        set pad [expr {$x + [finger_x 10 $finger]}]
        rect metal1 [expr {$pad - 0.13}] $track_p [expr {$pad + 0.13}] $track_n
        via1_cross $pad $track_n
    }
    if {$side < 0} {
        set starts {0 0}
    } else {
        set starts [lmap step $steps {expr {$step - 0.18}}]
    }
    rect metal2 [lindex $starts 0] [expr {$track_p - 0.13}] [expr {$x + [finger_x 10 7] + 0.18}] [expr {$track_p + 0.13}]
    rect metal2 [lindex $starts 1] [expr {$track_n - 0.13}] [expr {$x + [finger_x 10 5] + 0.18}] [expr {$track_n + 0.13}]
}
foreach step $steps from [list $track_p $track_n] to [list $track_b_p $track_b_n] {
    via1_pad $step $from
    rect metal1 [expr {$step - 0.13}] $from [expr {$step + 0.13}] $to
    via1_cross $step $to
    rect metal2 0 [expr {$to - 0.13}] [expr {$step + 0.18}] [expr {$to + 0.13}]
}

# load heads and dummies
foreach offset {-1.245 -0.415 0.415 1.245} {
    set x [expr {$xc + $offset}]
    rect metal1 [expr {$x - 0.125}] [expr {$load_y + 2.4}] [expr {$x + 0.125}] [expr {$height - 0.3}]
}
foreach offset {-1.245 1.245} {
    set x [expr {$xc + $offset}]
    rect metal1 [expr {$x - 0.125}] [expr {$load_y - 2.585}] [expr {$x + 0.125}] [expr {$load_y + 2.585}]
}
set stack_y [expr {$load_y - 1.2}]
foreach offset {-0.415 0.415} track [list $outn_track $outp_track] {
    set x [expr {$xc + $offset}]
    via1_cross $x $stack_y
    via2_cross $x $stack_y
    rect metal3 [expr {$x - 0.15}] $track [expr {$x + 0.15}] $stack_y
    via2_cross $x $track
}

proc track_pin {name x y} {
    pin $name metal2 $x [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]
}
pin vss metal1 0 0 0.2 0.6
pin vbn metal1 0 0.76 0.2 0.99
pin vdd metal1 0 [expr {$height - 0.6}] 0.2 $height
track_pin s_p 0 $select_track
track_pin s_n 0 $s_n_track
track_pin a_p 0 $track_p
track_pin a_n 0 $track_n
track_pin b_p 0 $track_b_p
track_pin b_n 0 $track_b_n
track_pin outp [expr {$width - 0.2}] $outp_track
track_pin outn [expr {$width - 0.2}] $outn_track

select top cell
gds write cml_mux.gds
quit -noprompt
