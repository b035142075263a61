# make layout runs this in build/layout/cml_buf, where it writes cml_buf.gds

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] cml_frame.tcl]

box values 0 0 0 0

# M1 and M2 (W = 7) are four 1.75 um fingers each in A B B A with M1 outer, and the loads
# get a dummy on each side
row cml_buf_pair sky130_fd_pr__nfet_01v8_lvt 1.75 4
device cml_buf_tail sky130_fd_pr__nfet_01v8 {w 2 l 0.5 nf 4 guard 0}
device cml_buf_load sky130_fd_pr__res_high_po_0p35 {l 1.07 nx 4 guard 0}

cellname create cml_buf
load cml_buf
box values 0 0 0 0

# same frame heights as cml_mux
set width 6.0
set height 13.5
set xc 3.0
set tail_y 2.15
set pair_y 5.55
set load_y 10.185
set vss_track 1.9
set tail_track 2.4
set source_track 5.05
set outp_track 5.55
set outn_track 6.05
set gate_track 6.70
set gate_pitch 0.5

place cml_buf_tail $xc $tail_y
place cml_buf_pair $xc $pair_y
place cml_buf_load $xc $load_y

# vss, vbn and vdd rails
rect metal1 0 0 $width 0.6
tap 0.2 0.15 [expr {$width - 0.2}] 0.45
rect metal1 0 0.76 $width 0.99
rect metal1 0 [expr {$height - 0.6}] $width $height

# tail sources and drains
bus $xc 4 {0 2 4} $vss_track [expr {$xc - 1.71}] [expr {$xc + 1.71}] 0.79
foreach side {-1 1} {
    set x [expr {$xc + $side * 1.58}]
    rect metal2 [expr {$x - 0.13}] 0.3 [expr {$x + 0.13}] $vss_track
    via1_cross $x 0.3
}
bus $xc 4 {1 3} $tail_track [expr {$xc - 0.97}] [expr {$xc + 0.97}] 0.79
rect metal2 [expr {$xc - 0.13}] $tail_track [expr {$xc + 0.13}] $source_track

# pair buses, M1 drains on outn and M2 drains on outp
bus $xc 10 {0 1 3 5 7 9 10} $source_track [expr {$xc - 2.58}] [expr {$xc + 2.58}]
bus $xc 10 {4 6} $outp_track [expr {$xc - 1.62}] $width
bus $xc 10 {2 8} $outn_track [expr {$xc - 1.62}] $width

# M1 and M2 gate tracks
set inn_track [expr {$gate_track + $gate_pitch}]
foreach finger {1 7} {
    via1_pad [expr {$xc + [finger_x 10 $finger]}] $gate_track
}
rect metal2 0 [expr {$gate_track - 0.13}] [expr {$xc + [finger_x 10 7] + 0.18}] [expr {$gate_track + 0.13}]
foreach finger {3 5} {
    set x [expr {$xc + [finger_x 10 $finger]}]
    rect metal1 [expr {$x - 0.13}] $gate_track [expr {$x + 0.13}] $inn_track
    via1_cross $x $inn_track
}
rect metal2 0 [expr {$inn_track - 0.13}] [expr {$xc + [finger_x 10 5] + 0.18}] [expr {$inn_track + 0.13}]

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

pin vss metal1 0 0 0.2 0.6
pin vbn metal1 0 0.76 0.2 0.99
pin vdd metal1 0 [expr {$height - 0.6}] 0.2 $height
pin inp metal2 0 [expr {$gate_track - 0.13}] 0.2 [expr {$gate_track + 0.13}]
pin inn metal2 0 [expr {$inn_track - 0.13}] 0.2 [expr {$inn_track + 0.13}]
pin outp metal2 [expr {$width - 0.2}] [expr {$outp_track - 0.13}] $width [expr {$outp_track + 0.13}]
pin outn metal2 [expr {$width - 0.2}] [expr {$outn_track - 0.13}] $width [expr {$outn_track + 0.13}]

select top cell
gds write cml_buf.gds
quit -noprompt
