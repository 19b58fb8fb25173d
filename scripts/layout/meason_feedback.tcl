# SIZES
# From spice/meason_feedback.spice: four Rf segments between two dummy strips, two Cf units.
set rf_l        25.77
set rf_strips   6
set rf_pitch    1.89
set cf_side     22.2

source [file join [file dirname [info script]] primitives.tcl]
begin_cell meason_feedback

# PLACEMENT
set rf_x 9.0
set rf_y 20.0
set rf_half_w [expr {($rf_strips - 1) * $rf_pitch / 2.0 + 0.905}]
set rf_half_h [expr {$rf_l / 2.0 + 2.28}]
set pad_dy [expr {$rf_l / 2.0 + 0.995}]
set cf_half_w 24.66
set cf_half_h 11.3
set cf_x [expr {$rf_x + $rf_half_w + 3.0 + $cf_half_w}]
set cf_y $rf_y

# Strip centres, left dummy first
set sx {}
for {set k 0} {$k < $rf_strips} {incr k} {
    lappend sx [expr {$rf_x + ($k - ($rf_strips - 1) / 2.0) * $rf_pitch}]
}
set top_y [expr {$rf_y + $pad_dy}]
set bot_y [expr {$rf_y - $pad_dy}]

# GUARD RING
set ring_x0 [expr {$rf_x - $rf_half_w - 2.0}]
set ring_x1 [expr {$cf_x + $cf_half_w + 2.0}]
set ring_y0 [expr {$rf_y - $rf_half_h - 2.0}]
set ring_y1 [expr {$rf_y + $rf_half_h + 2.0}]
guard_ring $ring_x0 $ring_y0 $ring_x1 $ring_y1
set ring_top [expr {$ring_y1 + 0.205}]
set ring_bot [expr {$ring_y0 - 0.205}]

# RF
# The generator draws the strips unconnected, so the series joins are m1 jumpers between
# neighbouring heads.
set rf_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 l $rf_l nx $rf_strips guard 0]
load meason_feedback
box values [grid $rf_x]um [grid $rf_y]um [grid $rf_x]um [grid $rf_y]um
getcell $rf_cell child 0 0
hwire m1 [lindex $sx 1] [lindex $sx 2] $bot_y 0.6
hwire m1 [lindex $sx 2] [lindex $sx 3] $top_y 0.6
hwire m1 [lindex $sx 3] [lindex $sx 4] $bot_y 0.6

# Dummy strips to the ring at both ends
foreach k {0 5} {
    set x [lindex $sx $k]
    vwire m1 $x $top_y $ring_top 0.6
    vwire m1 $x $ring_bot $bot_y 0.6
}

# CF
# Top plates are joined on m4 above the units, bottom plates through their m4 contacts below.
set cf_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cf_side l $cf_side nx 2 ny 1]
load meason_feedback
box values [grid $cf_x]um [grid $cf_y]um [grid $cf_x]um [grid $cf_y]um
getcell $cf_cell child 0 0
set cf_pitch [expr {$cf_side + 3.06}]
set fb_y $top_y
set out_y $bot_y
for {set i 0} {$i < 2} {incr i} {
    set left [expr {$cf_x - $cf_half_w + 0.2 + $i * $cf_pitch}]
    r m4 [expr {$left + 0.195}] [expr {$cf_y + $cf_half_h - 0.5}] [expr {$left + $cf_side - 0.195}] [expr {$fb_y + 0.3}]
    r m4 [expr {$left + $cf_side + 1.14}] [expr {$out_y - 0.3}] [expr {$left + $cf_side + 1.66}] [expr {$cf_y - $cf_half_h + 0.2}]
}
set cf_x1 [expr {$cf_x - $cf_half_w + 0.2 + $cf_pitch + $cf_side + 1.66}]

# FB
stack123 [lindex $sx 1] $fb_y
hwire m4 [expr {[lindex $sx 1] - 0.25}] [expr {$cf_x + $cf_half_w - 2.0}] $fb_y 0.6
hwire m2 [expr {$ring_x0 + 1.0}] [lindex $sx 1] $fb_y 0.5

# OUT
set out_x [expr {$rf_x + $rf_half_w + 1.5}]
via1 [lindex $sx 4] $top_y
hwire m2 [lindex $sx 4] [expr {$out_x + 0.25}] $top_y 0.5
via2 $out_x $top_y
vwire m3 $out_x [expr {$ring_bot + 0.5}] $top_y 0.4
via3 $out_x $out_y
hwire m4 [expr {$out_x - 0.25}] $cf_x1 $out_y 0.6

# PORTS
set vss_x [expr {$ring_x0 - 0.205}]
set vss_y [expr {$rf_y - 4.0}]
via1 $vss_x $vss_y
hwire m2 $vss_x [expr {$vss_x + 1.5}] $vss_y 0.5
label_ports [list \
    fb  [list m2 [expr {$ring_x0 + 1.2}] $fb_y] \
    out [list m3 $out_x [expr {$ring_bot + 0.8}]] \
    vss [list m2 [expr {$vss_x + 1.2}] $vss_y]]

# OUTPUT
finish_cell meason_feedback
