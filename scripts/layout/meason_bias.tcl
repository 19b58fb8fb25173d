# SIZES
# From spice/meason_bias.spice. Finger widths are the schematic's w over nf.
set rref_l       24.89
set rref_strips  14
set rref_pitch   1.89

source [file join [file dirname [info script]] primitives.tcl]
begin_cell meason_bias

# FLOORPLAN
# Trunks run up the left side on m3, vbp between two vss shields. Each row reaches them on
# its own m2 tracks, so that no horizontal wire crosses another.
set trunk_x [dict create vss_a 2.0 vbp 3.0 vss_b 4.0 en 5.0 enb 6.0 nst 7.0 na 8.0 vbc 9.0]
set trunk_pts [dict create]
foreach net [dict keys $trunk_x] { dict set trunk_pts $net {} }
proc tx {net} { return [dict get $::trunk_x $net] }
proc trunk_at {net y} { dict lappend ::trunk_pts $net $y }

set dev_x0 11.0
set ring_x1 154.0
set ring_y1 42.0

# Terminal wiring of a small device row: rail strips go down to the tap rail, every other
# strip and gate rises on m1 to its net's m2 track. tracks is a dict of net to height.
proc wire_row {row gnet rail rail_y tracks} {
    set ends {}
    foreach xc [dict get $row sdx] net [dict get $row sdnets] {
        if {$net eq $rail} {
            vwire m1 $xc $rail_y [expr {[dict get $row yb] + 0.3}] 0.36
        } else {
            set y [dict get $tracks $net]
            vwire m1 $xc [expr {[dict get $row yt] - 0.2}] $y 0.26
            via1 $xc $y
            dict lappend ends $net $xc
        }
    }
    set gc [lindex [dict get $row gx] 0]
    set y [dict get $tracks $gnet]
    vwire m1 $gc [dict get $row ytop] $y 0.26
    via1 $gc $y
    dict lappend ends $gnet $gc
    return $ends
}

# Tracks from the trunks to the farthest terminal of each net
proc draw_tracks {tracks ends} {
    foreach net [dict keys $ends] {
        set y [dict get $tracks $net]
        set xb [tcl::mathfunc::max {*}[dict get $ends $net]]
        hwire m2 [expr {[tx $net] - 0.25}] [expr {$xb + 0.18}] $y 0.3
        via2 [tx $net] $y
        trunk_at $net $y
    }
}

proc merge_ends {a b} {
    dict for {net xs} $b { foreach x $xs { dict lappend a $net $x } }
    return $a
}

# MATCHED ROWS
# Each island ends in a dummy 2 um long, which shares the outer strip and is tied to it.
set dummy_l 2.0
proc tie_dummy {row outer} {
    set gc [lindex [dict get $row gx] 0]
    set yc [dict get $row ytop]
    r li [expr {min($gc, $outer) - 0.085}] [expr {$yc - 0.165}] [expr {max($gc, $outer) + 0.085}] [expr {$yc + 0.165}]
    r li [expr {$outer - 0.085}] [expr {[dict get $row yt] - 0.1}] [expr {$outer + 0.085}] $yc
}

proc matched_row {x0 yb w l gate diff dcon sdnets gnets topnet} {
    set s0 [lindex $sdnets 0]
    set s1 [lindex $sdnets end]
    set left [mosrow $x0 $yb $w $::dummy_l $gate $diff $dcon 0.34 [list $s0 $s0] {T} none none]
    tie_dummy $left [lindex [dict get $left sdx] 0]
    set x [expr {[dict get $left x1] - 0.34}]
    set main [mosrow $x $yb $w $l $gate $diff $dcon 0.34 $sdnets $gnets $topnet none]
    set x [expr {[dict get $main x1] - 0.34}]
    set right [mosrow $x $yb $w $::dummy_l $gate $diff $dcon 0.34 [list $s1 $s1] {T} none none]
    tie_dummy $right [lindex [dict get $right sdx] end]
    return [list $left $main $right]
}

proc vias_on {row net y} {
    foreach xc [dict get $row sdx] sdnet [dict get $row sdnets] {
        if {$sdnet eq $net} { via1 $xc $y }
    }
}

proc row_x1 {parts} { return [dict get [lindex $parts end] x1] }

# NMOS CORE ROW
# Mnb, Mna, Mnb: each half of Mnb beside Mna, so that both centroids sit at the row's centre
set na_yb 2.5
set na_w 5.0
set parts_l [matched_row $dev_x0 $na_yb $na_w 10 nfet ndiff ndc {nr vbc nr} {na na} na]
set x [expr {[row_x1 $parts_l] + 1.2}]
set parts_a [matched_row $x $na_yb $na_w 20 nfet ndiff ndc {vss na_mid na na_mid vss} {na na na na} na]
set x [expr {[row_x1 $parts_a] + 1.2}]
set parts_r [matched_row $x $na_yb $na_w 10 nfet ndiff ndc {nr vbc nr} {na na} na]
set core_x1 [row_x1 $parts_r]
set row_a [lindex $parts_a 1]
set row_r [lindex $parts_r 1]

set nr_y [expr {$na_yb + 1.0}]
set mid_y [expr {$na_yb + 2.5}]
set vbc_y [expr {$na_yb + 4.0}]
hwire m2 $dev_x0 $core_x1 $nr_y 0.5
hwire m2 [expr {[tx vbc] - 0.25}] $core_x1 $vbc_y 0.5
foreach part [concat $parts_l $parts_r] {
    vias_on $part nr $nr_y
    vias_on $part vbc $vbc_y
}
bus $row_a na_mid $mid_y
via2 [tx vbc] $vbc_y
trunk_at vbc $vbc_y

# Gates and the Mna diode on one m1 line over the straps
set gate_y [dict get $row_a ytop]
hwire m1 [expr {[tx na] - 0.2}] [lindex [dict get $row_r topx] 1] $gate_y 0.5
stack12 [tx na] $gate_y
trunk_at na $gate_y
set xc [lindex [dict get $row_a sdx] 2]
vwire m1 $xc [expr {$na_yb + $na_w - 0.2}] $gate_y 0.36
foreach part $parts_a {
    foreach xc [dict get $part sdx] net [dict get $part sdnets] {
        if {$net eq "vss"} { vwire m1 $xc -0.205 [expr {$na_yb + 0.5}] 0.36 }
    }
}

# NMOS SMALL ROW
# Mno and the start-up and disable devices, over a tap rail on vss
set sb_rail 10.0
set sb_yb 11.2
set sb_tracks [dict create vbp 17.0 na 17.7 nst 18.4 enb 19.1 en 19.8 vbc 20.5]
set devices {
    {vbp vss vbp} na  8.4 20  2
    {enb vss}     en  0.5 0.5 1
    {nst vss}     enb 0.42 0.5 1
    {na vss}      enb 0.5 0.5 1
    {nst vss}     na  1   1   1
    {vbc na}      nst 0.42 1  1
}
set x $dev_x0
set ends {}
foreach {sd g w l nf} $devices {
    set gnets [lrepeat $nf $g]
    set row [mosrow $x $sb_yb [expr {$w / $nf}] $l nfet ndiff ndc 0.6 $sd $gnets $g none]
    set ends [merge_ends $ends [wire_row $row $g vss $sb_rail $sb_tracks]]
    set x [expr {[dict get $row x1] + 1.5}]
}
set sb_x1 [expr {$x - 1.5}]
draw_tracks $sb_tracks $ends
tap psd psc [expr {$dev_x0 - 0.5}] [expr {$sb_rail - 0.205}] [expr {$sb_x1 + 0.5}] [expr {$sb_rail + 0.205}]
hwire m1 -0.205 $dev_x0 $sb_rail 0.32

# PMOS CORE ROW
# Mpa outside, Mpc inside, each series pair mirrored about the Mpc diode
set pc_rail 22.5
set pc_yb 23.6
set pc_w 4.0
set parts_p [matched_row $dev_x0 $pc_yb $pc_w 8 pfetlvt pdiff pdc \
    {na pa_mid vdd pc_mid vbc pc_mid vdd pa_mid na} {vbc vbc vbc vbc vbc vbc vbc vbc} vbc]
set row_p [lindex $parts_p 1]
set pc_x1 [row_x1 $parts_p]
bus $row_p pa_mid [expr {$pc_yb + 1.0}]
bus $row_p pc_mid [expr {$pc_yb + 2.0}]
hwire m2 [expr {[tx na] - 0.25}] $pc_x1 [expr {$pc_yb + 3.0}] 0.5
foreach part $parts_p {
    vias_on $part na [expr {$pc_yb + 3.0}]
}
via2 [tx na] [expr {$pc_yb + 3.0}]
trunk_at na [expr {$pc_yb + 3.0}]
set gate_y [dict get $row_p ytop]
hwire m1 [expr {[tx vbc] - 0.2}] [lindex [dict get $row_p topx] 0] $gate_y 0.5
stack12 [tx vbc] $gate_y
trunk_at vbc $gate_y
set xc [lindex [dict get $row_p sdx] 4]
vwire m1 $xc [expr {$pc_yb + $pc_w - 0.2}] $gate_y 0.36
foreach xc [dict get $row_p sdx] net [dict get $row_p sdnets] {
    if {$net eq "vdd"} { vwire m1 $xc $pc_rail [expr {$pc_yb + 0.5}] 0.36 }
}

# PMOS SMALL ROW
set sd_rail 29.5
set sd_yb 30.6
set sd_tracks [dict create vbp 37.2 en 37.9 enb 38.6 nst 39.3 vbc 40.0]
set devices {
    {vbp vdd}     vbp 5   1   1 pfetlvt
    {enb vdd vbp} en  2   0.5 2 pfet
    {vbc vdd}     en  0.5 0.5 1 pfet
    {nst vdd}     enb 0.42 20 1 pfet
}
set x $dev_x0
set ends {}
foreach {sd g w l nf type} $devices {
    set gnets [lrepeat $nf $g]
    set row [mosrow $x $sd_yb [expr {$w / $nf}] $l $type pdiff pdc 0.6 $sd $gnets $g none]
    set ends [merge_ends $ends [wire_row $row $g vdd $sd_rail $sd_tracks]]
    set x [expr {[dict get $row x1] + 1.5}]
}
set sd_x1 [expr {$x - 1.5}]
draw_tracks $sd_tracks $ends

# Well, tap rails and the vdd join at the right
set well_x1 [expr {max($pc_x1, $sd_x1) + 2.5}]
r nwell [expr {$dev_x0 - 1.2}] [expr {$pc_rail - 0.7}] $well_x1 [expr {$sd_yb + 5.0 + 0.6}]
foreach y [list $pc_rail $sd_rail] {
    tap nsd nsc [expr {$dev_x0 - 0.5}] [expr {$y - 0.205}] [expr {$well_x1 - 0.5}] [expr {$y + 0.205}]
}
vwire m1 [expr {$well_x1 - 0.9}] $pc_rail $sd_rail 0.32
via1 [expr {$dev_x0 - 0.3}] $sd_rail
hwire m2 0.4 [expr {$dev_x0 - 0.3}] $sd_rail 0.5

# RREF
# Twelve strips in series, nr at the bottom of the first, vss at the bottom of the last,
# between two dummy strips on vss
set rref_half_w [expr {($rref_strips - 1) * $rref_pitch / 2.0 + 0.905}]
set rref_x [expr {$ring_x1 - 1.8 - $rref_half_w}]
set rref_y [expr {$ring_y1 - 1.5 - ($rref_l / 2.0 + 2.28)}]
set pad_dy [expr {$rref_l / 2.0 + 0.995}]
set rtop [expr {$rref_y + $pad_dy}]
set rbot [expr {$rref_y - $pad_dy}]
set sx {}
for {set k 0} {$k < $rref_strips} {incr k} {
    lappend sx [expr {$rref_x + ($k - ($rref_strips - 1) / 2.0) * $rref_pitch}]
}
set rref_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 l $rref_l nx $rref_strips guard 0]
load meason_bias
box values [grid $rref_x]um [grid $rref_y]um [grid $rref_x]um [grid $rref_y]um
getcell $rref_cell child 0 0
for {set k 1} {$k < $rref_strips - 2} {incr k} {
    set y [expr {$k % 2 ? $rtop : $rbot}]
    hwire m1 [lindex $sx $k] [lindex $sx [expr {$k + 1}]] $y 0.6
}
set last [expr {$rref_strips - 1}]
hwire m1 [lindex $sx [expr {$last - 1}]] [expr {$ring_x1 + 0.205}] $rbot 0.6
hwire m1 [lindex $sx $last] [expr {$ring_x1 + 0.205}] $rtop 0.6
set xd [expr {[lindex $sx 0] - 1.3}]
hwire m1 $xd [lindex $sx 0] $rbot 0.6
hwire m1 $xd [lindex $sx 0] $rtop 0.6
vwire m1 $xd $rbot [expr {$ring_y1 + 0.205}] 0.4

# nr from the core row up to the first strip
set x [lindex $sx 1]
via2 $x $nr_y
vwire m3 $x $nr_y $rbot 0.4
stack12 $x $rbot

# GUARD RING
guard_ring 0 0 $ring_x1 $ring_y1

# TRUNKS
# vbp leaves at the top between the vss shields, which start on the ring
set top_y [expr {$ring_y1 - 0.5}]
foreach net {vss_a vss_b} {
    stack12 [tx $net] -0.205
    vwire m3 [tx $net] -0.205 $top_y 0.4
}
trunk_at vbp $top_y
trunk_at en $top_y
foreach net {vbp en enb nst na vbc} {
    set ys [dict get $trunk_pts $net]
    vwire m3 [tx $net] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
}

# PORTS
label_ports [list \
    vbp [list m3 [tx vbp] [expr {$top_y - 0.3}]] \
    en  [list m3 [tx en] [expr {$top_y - 0.3}]] \
    vss [list m3 [tx vss_a] [expr {$top_y - 0.3}]] \
    vdd [list m2 0.8 $sd_rail]]

# OUTPUT
finish_cell meason_bias
