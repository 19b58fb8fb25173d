# LEAVES
# Read from their own GDS, so `make layout` builds them first. The pin positions used below are
# the ones their scripts draw.
source [file join [file dirname [info script]] primitives.tcl]
foreach leaf {meason_core meason_bias meason_comp meason_feedback meason_tgate_in meason_tgate_sense
        meason_tgate_fol meason_tgate_cal} {
    gds read build/gds/$leaf.gds
}
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
begin_cell meason_channel

# OUTLINE
# The core sits at its own origin; everything else is placed around its pins.
set west  -137.2
set east   137.2
set south  -36.5
set bias_y 156.2
set north [expr {$bias_y + 48.0}]

proc place {cell orient x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell $orient child 0 0
}

# KIT CELLS
# Width and the li contact points used here, from the kit's LEF. Y0 is a second contact on
# the output, low in the cell, for the m1 hop to the next cell.
set kit_cells {
    inv_1  {w 1.38 A {0.485 1.195} Y {0.885 1.9} Y0 {0.885 0.57}}
    inv_2  {w 1.38 A {0.27 1.2} Y {0.69 1.9} Y0 {0.69 0.57}}
    buf_2  {w 1.84 A {0.2625 1.17} Y {1.19 1.9}}
    nor3_1 {w 1.84 A {1.62 0.8} B {0.785 1.16} C {0.2575 1.16} Y {0.2575 1.9} Y0 {1.23 1.4}}
    dlygate4sd3_1 {w 3.68 A {0.43 1.335} Y {3.4 1.9} Y0 {3.4 0.54} Y1 {3.455 1.16}}
    tapvpwrvgnd_1 {w 0.46}
}

# Places a kit cell with its left edge at x on a row at y, flipped left to right when asked,
# and returns its pin points in the macro.
proc kit {type x y {flip 0}} {
    set spec [dict get $::kit_cells $type]
    set w [dict get $spec w]
    if {$flip} { place sky130_fd_sc_hd__$type h [expr {$x + $w}] $y } else { place sky130_fd_sc_hd__$type 0 $x $y }
    set pins [dict create x0 $x x1 [expr {$x + $w}]]
    dict for {name point} $spec {
        if {$name eq "w"} continue
        lassign $point px py
        set px [expr {$flip ? $x + $w - $px : $x + $px}]
        dict set pins $name [list $px [expr {$y + $py}]]
    }
    return $pins
}

# li contact on a cell pin with the smallest m1 pad, so that pins 0.4 um apart stay clear
proc contact {p} {
    lassign $p x y
    r li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    r mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    r m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}
proc up3 {p} { lassign $p x y; contact $p; via1 $x $y; via2 $x $y }
proc m1to3 {x y} { via1 $x $y; via2 $x $y }
proc m1to4 {x y} { via1 $x $y; via2 $x $y; via3 $x $y }

# m1 hop from an output's low contact to the next cell's input
proc hop {from to} {
    lassign $from x0 y0
    lassign $to x1 y1
    contact $from
    contact $to
    hwire m1 $x0 $x1 $y0 0.23
    vwire m1 $x1 $y0 $y1 0.23
}

# Row rails, li and m1 both, and one nwell over the whole row, so cells may stand apart
proc rails {x0 x1 y} {
    hwire li $x0 $x1 $y 0.17
    hwire li $x0 $x1 [expr {$y + 2.72}] 0.17
    hwire m1 $x0 $x1 $y 0.48
    hwire m1 $x0 $x1 [expr {$y + 2.72}] 0.48
    r nwell [expr {$x0 - 0.19}] [expr {$y + 1.305}] [expr {$x1 + 0.19}] [expr {$y + 2.91}]
}

# Channel route: m3 down from an output stack at xa to level y, m2 across, m3 down to xb at yb
proc dogleg {xa ya y xb yb} {
    via2 $xa $y
    vwire m3 $xa $y $ya 0.3
    hwire m2 $xa $xb $y 0.3
    via2 $xb $y
    vwire m3 $xb [expr {$yb - 0.15}] $y 0.3
}

# CORE
place meason_core 0 0 0

# Core pins on m3, from scripts/layout/meason_core.tcl
set core_inn_x  -65.81
set core_inp_x   65.81
set core_out_x   69.51
set core_vbp_x  -30.2
set core_vdd_x  -31.2
set core_vbp_top 113.37
set core_vdd_top 121.72
set core_bit_top 135.97
set core_ring_top 137.3
set core_ring_bot 0.67
set core_ring_left -136.44
set core_ring_right 136.44
set core_bits {tb5 -10.975 t5 -10.025 tb4 -7.475 t4 -6.525 tb3 -3.975 t3 -3.025 tb2 -0.475 t2 0.475
    tb1 3.025 t1 3.975 tb0 6.525 t0 7.475 half 10.025 halfb 10.975}

# SWITCHES AND FEEDBACK
# The empty corner of the core beside its inn trunk holds the three switches on inn, with sw_in
# and the feedback network to their left. Each switch is flipped so that a, its inn side, faces
# the trunk.
set fb_x -137.6
set fb_y 40.0
place meason_feedback 90v $fb_x $fb_y
set sw [dict create \
    in    {-86.725 43.0} \
    sense {-76.265 41.75} \
    fol   {-68.535 52.0} \
    cal   {-68.535 61.0}]
foreach {name cell} {in meason_tgate_in sense meason_tgate_sense fol meason_tgate_fol cal meason_tgate_cal} {
    lassign [dict get $sw $name] x y
    place $cell h $x $y
}

# Switch pins after the flip: a strap at the right edge, b at the left, gates and supplies
# at x = origin - local x.
proc swpin {name local_x local_y} {
    lassign [dict get $::sw $name] x y
    return [list [expr {$x - $local_x}] [expr {$y + $local_y}]]
}

# inn: each a strap runs on m2 to the core's trunk, which reaches down to sw_sense
foreach {name ay} {sense 0.75 fol 0.75 cal 0.75} {
    lassign [swpin $name -1.26 $ay] xa ya
    hwire m2 [expr {$xa - 0.2}] $core_inn_x $ya 0.5
    via2 $core_inn_x $ya
}
lassign [swpin sense 0 0.75] - inn_low
vwire m3 $core_inn_x $inn_low 43.6 0.5

# elec: sw_in's a strap meets sw_sense's b strap, and the pin comes up from the south edge
lassign [swpin in -1.26 1.0] xa elec_y
lassign [swpin sense 8.06 2.25] xb -
hwire m2 $xa $xb $elec_y 0.5
set elec_x -78.5
lassign [swpin sense 0 2.25] - elec_sense_y
via2 $elec_x $elec_sense_y
vwire m3 $elec_x $south $elec_sense_y 0.4

# fb: the feedback network's fb pin to sw_in's b strap
lassign [swpin in 11.5 3.0] xb fb_y_sw
set fb_pin_x [expr {$fb_x + 33.88}]
vwire m2 $fb_pin_x [expr {$fb_y + 4.0}] $fb_y_sw 0.5
hwire m2 $fb_pin_x [expr {$xb + 0.2}] $fb_y_sw 0.5

# Gate lines: each pair leaves its switch on m3 and turns west into one bundle that rises to
# the drivers. Lines from higher switches join the bundle further east, so none crosses another.
proc gate_line {p turn_y bundle_x} {
    lassign $p x y
    via2 $x $y
    vwire m3 $x $y [expr {$turn_y + 0.15}] 0.3
    hwire m3 [expr {$bundle_x - 0.15}] [expr {$x + 0.15}] $turn_y 0.3
}
gate_line [swpin in 6.635 6.0] 47.3 -93.36
gate_line [swpin sense 4.475 4.25] 47.3 -93.36
gate_line [swpin in 1.465 5.7] 48.7 -88.19
gate_line [swpin sense 1.025 4.25] 48.7 -88.19
gate_line [swpin fol 10.555 4.0] 57.9 -87.4
gate_line [swpin fol 2.785 4.0] 58.7 -86.6
gate_line [swpin cal 2.955 5.2] 68.9 -85.8
gate_line [swpin cal 0.585 4.5] 69.7 -85.0
set bundle_nets {run_onb -93.36 47.3 run_on -88.19 48.7 fol_onb -87.4 57.9 fol_on -86.6 58.7
    cal_onb -85.8 68.9 cal_on -85.0 69.7}

# vss: the switch and feedback rings are joined to each other and to the core's ring by m1
proc ring_link {x0 y0 x1 y1} { r m1 $x0 $y0 $x1 $y1 }
ring_link -85.4 41.85 -84.39 42.15
ring_link -76.15 46.6 -75.85 50.75
ring_link -73.65 56.9 -73.35 59.75
ring_link -100.11 47.85 -98.29 48.15
ring_link $core_ring_left 44.85 -135.09 45.15

# vdd: m4 drops from the north strap to each switch's well tap
set sw_vdd {}
foreach {name local_x} {in 10.04 sense 6.6 fol 15.24 cal 4.44} {
    lappend sw_vdd [swpin $name $local_x -0.4]
}
lassign [lindex $sw_vdd 0] in_vdd_x in_vdd_y
lassign [lindex $sw_vdd 1] sense_vdd_x sense_vdd_y
set vdd_link_y [expr {$sense_vdd_y - 1.3}]
vwire m2 $in_vdd_x $vdd_link_y $in_vdd_y 0.36
vwire m2 $sense_vdd_x $vdd_link_y $sense_vdd_y 0.36
hwire m2 [expr {$in_vdd_x - 0.18}] [expr {$sense_vdd_x + 0.18}] $vdd_link_y 0.36
set vdd_drops {}
foreach p [list [lindex $sw_vdd 0] [lindex $sw_vdd 2] [lindex $sw_vdd 3]] {
    lassign $p x y
    via2 $x $y
    via3 $x $y
    lappend vdd_drops $x $y
}

# COMPARATOR
# In the other empty corner of the core, beside its out and inp trunks
set comp_x 120.5
set comp_y 20.0
place meason_comp 0 $comp_x $comp_y
ring_link 133.9 24.85 $core_ring_right 25.15

# OUT AND VCM
# Both pins come straight down from the core's trunks to the south edge. out runs west on m4
# under the core's mirror to the follower switch and the feedback network, and east to the
# comparator; vcm runs east to the comparator on a lower track.
vwire m3 $core_out_x $south 16.5 0.5
vwire m3 $core_inp_x $south 17.3 0.5
set out_y 5.0
set vcm_y 3.0
set rf_out_x [expr {$fb_x + 6.1}]
lassign [swpin fol 16.7 2.25] fol_b_x fol_b_y
set fol_b_x [expr {$fol_b_x + 0.3}]
via3 $core_out_x $out_y
hwire m4 $rf_out_x [expr {$comp_x - 3.0}] $out_y 0.6
vwire m4 $rf_out_x $out_y [expr {$fb_y + 16.2}] 0.6
vwire m4 $fol_b_x $out_y $fol_b_y 0.6
via3 $fol_b_x $fol_b_y
via2 $fol_b_x $fol_b_y
vwire m4 [expr {$comp_x - 3.0}] $out_y [expr {$comp_y + 1.5}] 0.6
via3 [expr {$comp_x - 3.0}] [expr {$comp_y + 1.5}]
via3 $core_inp_x $vcm_y
hwire m4 $core_inp_x [expr {$comp_x + 3.0}] $vcm_y 0.6
vwire m4 [expr {$comp_x + 3.0}] $vcm_y [expr {$comp_y + 1.5}] 0.6
via3 [expr {$comp_x + 3.0}] [expr {$comp_y + 1.5}]

# VCM DECOUPLING
# Four MIM units over the trim DAC, where the core runs no m3 or m4. Top plates on vcm, joined
# below the array on m4 and fed from the top of the core's inp trunk; bottom plates to the
# core's ring.
set mim_x 2.0
set mim_y 106.0
set mim_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 25 l 25 nx 2 ny 2]
load meason_channel
place $mim_cell 0 $mim_x $mim_y
set mim_feed_y [expr {$mim_y - 27.5}]
via3 $core_inp_x 45.6
vwire m4 $core_inp_x 45.6 $mim_feed_y 0.5
hwire m4 -70.25 [expr {$core_inp_x + 0.25}] $mim_feed_y 0.5
foreach dx {-12.0 13.0} {
    vwire m4 [expr {$mim_x + $dx}] $mim_feed_y [expr {$mim_y - 25.0}] 0.5
}
lassign [swpin cal 5.9 2.25] cal_b_x cal_b_y
vwire m4 -70.0 $cal_b_y $mim_feed_y 0.5
via3 -70.0 $cal_b_y
via2 -70.0 $cal_b_y
set mim_vss_y [expr {$mim_y + 28.25}]
vwire m4 [expr {$mim_x - 0.85}] [expr {$mim_y + 26.0}] $mim_vss_y 0.5
vwire m4 [expr {$mim_x + 27.2}] [expr {$mim_y + 26.0}] $core_ring_top 0.5
hwire m4 [expr {$mim_x - 1.1}] [expr {$mim_x + 27.45}] $mim_vss_y 0.5
m1to4 [expr {$mim_x + 27.2}] $core_ring_top

# BIAS
# Above the core with its vbp trunk over the core's. vbp runs straight down on m3 between the
# bias's two vss shields, and bridges on m4 over a vss patch where eval_b crosses it.
set bias_x -33.2
place meason_bias 0 $bias_x $bias_y
set bridge_top [expr {$bias_y + 0.2}]
set bridge_bot [expr {$bias_y - 2.6}]
vwire m3 $core_vbp_x [expr {$bias_y + 16.9}] $bridge_top 0.3
via3 $core_vbp_x $bridge_top
vwire m4 $core_vbp_x $bridge_bot $bridge_top 0.5
via3 $core_vbp_x $bridge_bot
vwire m3 $core_vbp_x $core_vbp_top $bridge_bot 0.3
vwire m3 [expr {$bias_x + 2.0}] [expr {$core_vdd_top + 0.4}] $bias_y 0.4
vwire m3 [expr {$bias_x + 4.0}] [expr {$core_vbp_top + 0.6}] $bias_y 0.4
r m3 [expr {$bias_x + 1.8}] [expr {$bridge_bot + 0.55}] [expr {$bias_x + 4.2}] [expr {$bridge_top - 0.55}]

# Bias vss: its bottom ring to the core's top ring
set bias_ring_bot [expr {$bias_y - 0.205}]
m1to4 60.0 $bias_ring_bot
vwire m4 60.0 $core_ring_top $bias_ring_bot 0.5
m1to4 60.0 $core_ring_top

# Bias vdd joins the core's vdd drop
via3 $core_vdd_x [expr {$core_vdd_top - 0.3}]
set bias_vdd_y [expr {$bias_y + 29.5}]
via2 [expr {$bias_x + 1.2}] $bias_vdd_y
via3 [expr {$bias_x + 1.2}] $bias_vdd_y
hwire m4 [expr {$bias_x + 0.95}] [expr {$core_vdd_x + 0.25}] $bias_vdd_y 0.5
lappend vdd_drops $core_vdd_x [expr {$core_vdd_top - 0.3}]

# DRIVER ROWS
# Both rows sit on one height above the core, with channel tracks below them for the outputs
# and above them for the inputs. Taps stand at most 10 um apart.
set row_y 147.5
set level0 138.2
set pitch 0.65
proc level {k} { return [expr {$::level0 + $k * $::pitch}] }
proc track {k} { return [expr {$::row_y + 3.7 + $k * $::pitch}] }
set eval_b_track [track 6]

# Input stack in a gap: m1 from the gap's centre to the pin
proc gap_input {gx pin} {
    lassign $pin x y
    contact $pin
    hwire m1 $gx $x $y 0.23
    m1to3 $gx $y
}

# MODE ROW
# Phases for the switches, over the bundle and east of it
set x -84.0
set taps {}
proc next {type {gap 0} {flip 0}} {
    set p [kit $type [expr {$::x + $gap}] $::row_y $flip]
    if {$gap > 0} { dict set p gap [expr {$::x + $gap / 2.0}] }
    set ::x [dict get $p x1]
    if {$type eq "tapvpwrvgnd_1"} { lappend ::taps [expr {[dict get $p x0] + 0.23}] }
    return $p
}
set mode_x0 $x
foreach {name type gap} {
    -       tapvpwrvgnd_1 0      run_b   inv_2 1.38          run_on  inv_2 0
    -       tapvpwrvgnd_1 0      en_b    inv_1 1.38          fol_on  nor3_1 0     fol_onb inv_1 0
    -       tapvpwrvgnd_1 0      delay1  dlygate4sd3_1 1.38  delay2  dlygate4sd3_1 0
    -       tapvpwrvgnd_1 0      eval_b  inv_1 1.38          cal_on  inv_1 0      cal_onb inv_1 0
    -       tapvpwrvgnd_1 0} {
    set p [next $type $gap]
    if {$name ne "-"} { set $name $p }
}
set mode_x1 $x
set run_gap [dict get $run_b gap]
set en_gap [dict get $en_b gap]
set eval_gap [dict get $delay1 gap]
set eval_gap2 [dict get $eval_b gap]
set mode_taps $taps
rails $mode_x0 $mode_x1 $row_y

set in_row_hi [expr {$row_y + 2.55}]
set in_row_lo [expr {$row_y + 0.3}]

# run to run_b and to the nor's A, eval to the first delay and to eval_b, en to en_b
gap_input $run_gap [dict get $run_b A]
contact [dict get $fol_on A]
lassign [dict get $fol_on A] xa ya
via1 $xa $ya
vwire m2 $xa $ya $in_row_hi 0.3
via2 $run_gap $in_row_hi
hwire m2 $run_gap $xa $in_row_hi 0.3
gap_input $en_gap [dict get $en_b A]
gap_input $eval_gap [dict get $delay1 A]
via2 $eval_gap $in_row_hi
lassign [dict get $eval_b A] xa ya
contact [dict get $eval_b A]
hwire m1 $eval_gap2 $xa $ya 0.23
via1 $eval_gap2 $ya
vwire m2 $eval_gap2 $ya $in_row_hi 0.3
hwire m2 $eval_gap $eval_gap2 $in_row_hi 0.3

# Hops inside the row
hop [dict get $run_b Y0] [dict get $run_on A]
hop [dict get $en_b Y0] [dict get $fol_on C]
hop [dict get $fol_on Y0] [dict get $fol_onb A]
hop [dict get $delay1 Y0] [dict get $delay2 A]
hop [dict get $eval_b Y0] [dict get $cal_on A]
hop [dict get $cal_on Y0] [dict get $cal_onb A]

# The second delay reaches back to the nor's B on m2 low in the row
lassign [dict get $delay2 Y1] xd yd
lassign [dict get $fol_on B] xb yb
contact [dict get $delay2 Y1]
via1 $xd $yd
contact [dict get $fol_on B]
via1 $xb $yb
vwire m2 $xd $in_row_lo $yd 0.3
hwire m2 $xb $xd $in_row_lo 0.3
vwire m2 $xb $in_row_lo $yb 0.3

# Outputs down to the bundle
set k 0
foreach {net cell} [list run_onb $run_b run_on $run_on fol_onb $fol_onb fol_on $fol_on cal_onb $cal_onb cal_on $cal_on] {
    set i [lsearch $bundle_nets $net]
    set bx [lindex $bundle_nets [expr {$i + 1}]]
    set by [lindex $bundle_nets [expr {$i + 2}]]
    set p [dict get $cell Y]
    up3 $p
    lassign $p px py
    dogleg $px $py [level $k] $bx $by
    incr k
}

# eval_b up to its track and east to the half unit's drivers
lassign [dict get $eval_b Y] xe ye
up3 [dict get $eval_b Y]
vwire m3 $xe $ye $eval_b_track 0.3
via2 $xe $eval_b_track

# BIT ROW
# Under the bias and east of the core's bit pins: for each bit, the first inverter makes the
# complement and the second, flipped, the true bit. The half unit's pair comes last, then the
# strobe buffer.
set x 12.5
set taps {}
set bit_x0 $x
set pairs {}
foreach bit {5 4 3 2 1 0 h} {
    next tapvpwrvgnd_1
    set first [next inv_1 1.38]
    set second [next inv_1 0 1]
    lappend pairs $bit [dict get $first gap] $first $second
}
next tapvpwrvgnd_1
set strobe_buf [next buf_2 1.38]
set strobe_gap [dict get $strobe_buf gap]
next tapvpwrvgnd_1
set bit_x1 $x
set bit_taps $taps
rails $bit_x0 $bit_x1 $row_y

set k 0
set t 0
foreach {bit gap first second} $pairs {
    hop [dict get $first Y0] [dict get $second A]
    gap_input $gap [dict get $first A]
    if {$bit eq "h"} {
        set pins {half halfb}
    } else {
        set pins [list tb$bit t$bit]
    }
    foreach cell [list $first $second] name $pins {
        set p [dict get $cell Y]
        up3 $p
        lassign $p px py
        dogleg $px $py [level $k] [dict get $core_bits $name] $core_bit_top
        incr k
    }
}
gap_input $strobe_gap [dict get $strobe_buf A]

# Strobe buffer out to the comparator's strobe line
set p [dict get $strobe_buf Y]
up3 $p
lassign $p px py
dogleg $px $py [level 0] [expr {$comp_x - 5.2}] [expr {$comp_y + 14.5}]

# eval_b arrives on its track at the half unit's gap
lassign [lrange $pairs end-3 end] - half_gap
set half_gap_y [lindex [dict get [lindex $pairs end-1] A] 1]
hwire m2 $xe $half_gap $eval_b_track 0.3
via2 $half_gap $eval_b_track
vwire m3 $half_gap $half_gap_y $eval_b_track 0.3

# LOGIC PINS
# On the north edge: run and eval over the mode row, en on the bias's own trunk, and the trim
# bits, strobe and cmp east of the bias.
proc north_pin {x y} { vwire m3 $x $y $::north 0.3; via2 $x $y }
north_pin $run_gap [lindex [dict get $run_b A] 1]
north_pin $eval_gap [lindex [dict get $delay1 A] 1]
set en_x [expr {$bias_x + 5.0}]
vwire m3 $en_x [expr {$bias_y + 41.0}] $north 0.3
set en_line_y [expr {$bias_y + 43.2}]
via2 $en_x $en_line_y
hwire m2 $en_gap $en_x $en_line_y 0.3
via2 $en_gap $en_line_y
vwire m3 $en_gap [lindex [dict get $en_b A] 1] $en_line_y 0.3

set pin_x0 123.0
set k 0
set logic_pins {}
foreach {bit gap first second} $pairs {
    if {$bit eq "h"} continue
    set px [expr {$pin_x0 + 1.2 * $k}]
    set ty [track $k]
    north_pin $px $ty
    hwire m2 $gap $px $ty 0.3
    via2 $gap $ty
    vwire m3 $gap [lindex [dict get $first A] 1] $ty 0.3
    lappend logic_pins t$bit $px
    incr k
}
set px [expr {$pin_x0 + 1.2 * $k}]
north_pin $px [track 6]
hwire m2 $strobe_gap $px [track 6] 0.3
via2 $strobe_gap [track 6]
vwire m3 $strobe_gap [lindex [dict get $strobe_buf A] 1] [track 6] 0.3
lappend logic_pins strobe $px
set cmp_x [expr {$comp_x + 11.48}]
vwire m3 $cmp_x [expr {$comp_y + 9.5}] $north 0.5
lappend logic_pins cmp $cmp_x run $run_gap eval $eval_gap en $en_x

# POWER
# vdd is a m4 strap along the north edge and vss one along the south edge. vss reaches the
# rows, the leaves and the MIM plates through the core's guard ring.
set vdd_y [expr {$north - 1.0}]
set vss_y [expr {$south + 1.0}]
hwire m4 $west $east $vdd_y 1.6
hwire m4 $west $east $vss_y 1.6
foreach x {-120.0 -40.0 40.0 100.0} {
    m1to4 $x $core_ring_bot
    vwire m4 $x $vss_y $core_ring_bot 0.6
}
foreach {x y} $vdd_drops {
    vwire m4 $x $y $vdd_y 0.5
}
foreach x [list [lindex $mode_taps end] [lindex $bit_taps 0]] {
    m1to4 $x [expr {$row_y + 2.72}]
    vwire m4 $x [expr {$row_y + 2.72}] $vdd_y 0.5
    m1to4 $x $row_y
    vwire m4 $x $core_ring_top $row_y 0.5
    m1to4 $x $core_ring_top
}
set comp_vdd [list $comp_x [expr {$comp_y + 16.3}]]
via3 {*}$comp_vdd
vwire m4 $comp_x [lindex $comp_vdd 1] $vdd_y 0.5

# PINS
# Signal pins are small m3 boxes on the edges, and the straps are the supply pins.
proc edge_pin {name x y class} {
    box values [grid [expr {$x - 0.15}]]um [grid [expr {$y - 0.3}]]um [grid [expr {$x + 0.15}]]um [grid [expr {$y + 0.3}]]um
    label $name c m3
    port make
    port class $class
    port use signal
}
foreach {name x} $logic_pins {
    edge_pin $name $x [expr {$north - 0.3}] [expr {$name eq "cmp" ? "output" : "input"}]
}
edge_pin elec $elec_x [expr {$south + 0.3}] inout
edge_pin vcm $core_inp_x [expr {$south + 0.3}] inout
edge_pin out $core_out_x [expr {$south + 0.3}] output
foreach {name y use} [list vdd $vdd_y power vss $vss_y ground] {
    box values [grid $west]um [grid [expr {$y - 0.8}]]um [grid $east]um [grid [expr {$y + 0.8}]]um
    label $name c m4
    port make
    port class inout
    port use $use
}

# OUTPUT
# The abstract comes with the layout: every pin on its own metal, the rest as obstruction.
set lef_out [expr {[info exists ::env(LEF_OUT)] ? $::env(LEF_OUT) : "build/lef/meason_channel.lef"}]
file mkdir [file dirname $lef_out]
lef write $lef_out -pinonly
finish_cell meason_channel
