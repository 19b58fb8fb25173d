# SIZES
# Widths and lengths in um, from spice/meason_opamp.spice and spice/meason_trimdac.spice.
set size {
    pair_finger_w  25     pair_l  2.5  pair_fingers 40   pair_rows 2
    tail_finger_w  5      tail_l  1    tail_fingers 18
    load_finger_w  10     load_l  8    load_fingers 5    load_stack 3
    m7_finger_w    5      m7_l    1    m7_fingers   15
    m6_finger_w    6.5    m6_l    1    m6_fingers   6
    cc_side        23.5   cc_nx   1    cc_ny        3
    rz_l           20
    unit_l         14.3   switch_l 0.35
    diode_finger_w 19.5   diode_l 20   diode_fingers 2
    rep_finger_w   10     rep_fingers 2
    mpc_finger_w   25     mpc_fingers 8   mpg_fingers 3
}
# Switch width for each bit (index 6 is the half unit)
set switch_w {1 1 1 1 1 2 1}

# Trim DAC columns, row A above row B, as in the map of spice/meason_trimdac.spice
set dac_row_a "d5453545254535451h0545354525453545d"
set dac_row_b "d545354525453545dh1545354525453545d"

dict for {key value} $size { set $key $value }

source [file join [file dirname [info script]] primitives.tcl]
begin_cell meason_core

# PLACEMENT
set port_pins {}
# x = 0 is the axis of the input pair, the mirror and the DAC.

# INPUT PAIR
# Units of two fingers share a drain. Each row is ABBA repeated, and odd rows are mirrored.
set units_per_row [expr {$pair_fingers / $pair_rows}]
set pair_sdw 0.34
set pair_gates [expr {2 * $units_per_row + 2}]
set pair_width [expr {($pair_gates + 1) * $pair_sdw + $pair_gates * $pair_l}]
set pair_x0 [expr {-$pair_width / 2.0}]
set pair_y0 18.0
set pair_pitch [expr {$pair_finger_w + 3.3}]
set pair_rowlist {}
for {set row 0} {$row < $pair_rows} {incr row} {
    set sdnets {tail tail}
    set gnets {T}
    for {set u 0} {$u < $units_per_row} {incr u} {
        set a [expr {($u % 4 == 0 || $u % 4 == 3) ^ ($row % 2)}]
        if {$a} {
            lappend gnets inn inn
            lappend sdnets da tail
        } else {
            lappend gnets inp inp
            lappend sdnets db tail
        }
    }
    lappend gnets T
    lappend sdnets tail
    set yb [expr {$pair_y0 + $row * $pair_pitch}]
    set pr [mosrow $pair_x0 $yb $pair_finger_w $pair_l pfetlvt pdiff pdc $pair_sdw $sdnets $gnets inn inp]
    lappend pair_rowlist $pr

    # Dummy gates go to the well tap above, so each dummy lies wholly on the tail
    set tap_y [expr {$row < $pair_rows - 1 ? $yb + $pair_pitch - 1.505 : $yb + $pair_finger_w + 1.505}]
    foreach gc [dict get $pr tiex] { vwire li $gc [dict get $pr ytop] $tap_y 0.17 }
    bus $pr tail [expr {$yb + 0.2 * $pair_finger_w}]
    bus $pr da [expr {$yb + 0.5 * $pair_finger_w}] [expr {$pair_x0 - 4.2}]
    bus $pr db [expr {$yb + 0.8 * $pair_finger_w}] {} [expr {-$pair_x0 + 4.2}]
}
set pair_top [expr {$pair_y0 + ($pair_rows - 1) * $pair_pitch + $pair_finger_w}]

# Pair well on the tail, with taps around and between the rows. It stands 1.27 um from the
# vdd well above, and the top strip carries m1 to the tail trunk.
set well_x [expr {-$pair_x0 + 2.2}]
set tap_x [expr {-$pair_x0 + 1.6}]
set pair_well_y0 [expr {$pair_y0 - 2.1}]
set pair_well_y1 [expr {$pair_top + 2.1}]
r nwell [expr {-$well_x}] $pair_well_y0 $well_x $pair_well_y1
for {set row 0} {$row <= $pair_rows} {incr row} {
    set y [expr {$row < $pair_rows ? $pair_y0 + $row * $pair_pitch - 1.505 : $pair_top + 1.505}]
    set metal [expr {$row == $pair_rows}]
    tap nsd nsc [expr {-$tap_x + 0.205}] [expr {$y - 0.205}] [expr {$tap_x - 0.205}] [expr {$y + 0.205}] $metal
    hwire li [expr {-$tap_x}] $tap_x $y 0.17
}
set pair_tap_y [expr {$pair_top + 1.505}]
foreach side {-1 1} {
    set xt [expr {$side * $tap_x}]
    tap nsd nsc [expr {$xt - 0.205}] [expr {$pair_y0 - 1.71}] [expr {$xt + 0.205}] [expr {$pair_top + 1.71}] 0
}

# Gate trunks on m3: inn on the left, inp on the right
set inn_x [expr {$pair_x0 - 6.0}]
set inp_x [expr {-$pair_x0 + 6.0}]
set da_x [expr {$pair_x0 - 4.2}]
set db_x [expr {-$pair_x0 + 4.2}]
foreach pr $pair_rowlist {
    set y [dict get $pr ytop]
    hwire m1 [expr {$inn_x - 0.2}] [expr {[lindex [dict get $pr topx] 0] + 0.5}] $y 0.5
    stack12 $inn_x $y
    set y [dict get $pr ybot]
    hwire m1 [expr {[lindex [dict get $pr botx] 1] - 0.5}] [expr {$inp_x + 0.2}] $y 0.5
    stack12 $inp_x $y
    via2 $da_x [expr {[dict get $pr yb] + 0.5 * $pair_finger_w}]
    via2 $db_x [expr {[dict get $pr yb] + 0.8 * $pair_finger_w}]
    via2 0 [expr {[dict get $pr yb] + 0.2 * $pair_finger_w}]
}

# MIRROR LOAD
# Each stack runs from a drain to vss through the series devices. Stacks follow ABBA with
# alternating direction, so neighbours share vss or a drain.
set load_sdw 0.34
set stacks {}
for {set k 0} {$k < 2 * $load_fingers} {incr k} {
    lappend stacks [expr {($k % 4 == 0 || $k % 4 == 3) ? "A" : "B"}]
}
set sdnets {}
set gnets {T}
set load_nets {vss da db}
foreach side {3 4} {
    for {set i 1} {$i < $load_stack} {incr i} { lappend load_nets n${side}_$i }
}
foreach side $stacks k [lsearch -all $stacks *] {
    if {$side eq "A"} { set nodes {da} } else { set nodes {db} }
    for {set i 1} {$i < $load_stack} {incr i} {
        lappend nodes [expr {$side eq "A" ? "n3_$i" : "n4_$i"}]
    }
    lappend nodes vss
    if {$k % 2} { set nodes [lreverse $nodes] }
    if {$k == 0} { lappend sdnets [lindex $nodes 0] [lindex $nodes 0] }
    foreach node [lrange $nodes 1 end] {
        lappend gnets g
        lappend sdnets $node
    }
}
lappend gnets T
lappend sdnets [lindex $sdnets end]
set load_gates [llength $gnets]
set load_width [expr {($load_gates + 1) * $load_sdw + $load_gates * $load_l}]
set load_x0 [expr {-$load_width / 2.0}]
set load_y0 4.0
proc loady {net} {
    set pitch [expr {($::load_finger_w - 1.6) / max(1, [llength $::load_nets] - 1)}]
    return [expr {$::load_y0 + 0.8 + $pitch * [lsearch $::load_nets $net]}]
}
set lr [mosrow $load_x0 $load_y0 $load_finger_w $load_l nfetlvt ndiff ndc $load_sdw $sdnets $gnets g none]
foreach net $load_nets { bus $lr $net [loady $net] }
set load_top [expr {$load_y0 + $load_finger_w}]

# TAIL SOURCE AND SECOND-STAGE SOURCE
# M5 and M7 share one row on vbp and a vdd strip at their junction.
set src_sdw 0.34
set sdnets {vdd}
set gnets {}
for {set k 0} {$k < $tail_fingers} {incr k} {
    lappend gnets vbp
    lappend sdnets [expr {$k % 2 ? "vdd" : "tail"}]
}
for {set k 0} {$k < $m7_fingers} {incr k} {
    lappend gnets vbp
    lappend sdnets [expr {$k % 2 ? "vdd" : "out"}]
}
set tail_width [expr {($tail_fingers + 1) * $src_sdw + $tail_fingers * $tail_l}]
set src_x0 [expr {-$tail_width / 2.0}]
set src_y0 [expr {$pair_well_y1 + 1.27 + 1.2}]
# MPg's three fingers lead the row, on the same gate line as the tail
set sdnets [concat {tg vdd tg} $sdnets]
set gnets [concat {vbp vbp vbp} $gnets]
set mpg_x0 [expr {$src_x0 - $mpg_fingers * ($src_sdw + $tail_l)}]
set sr [mosrow $mpg_x0 $src_y0 $tail_finger_w $tail_l pfetlvt pdiff pdc $src_sdw $sdnets $gnets vbp none]
set m7_x0 [expr {$src_x0 + $tail_width - $src_sdw}]

# Pair well tap to the tail trunk
stack12 0 $pair_tap_y

# DAC FLOORPLAN
set dac_pitch 1.6
set dac_cols [string length $dac_row_a]
set dac_mid [expr {($dac_cols - 1) / 2}]
proc colx {c} { return [expr {($c - $::dac_mid) * $::dac_pitch}] }
set dac_left [expr {[colx 0] - 0.5}]
set dac_right [expr {[colx [expr {$dac_cols - 1}]] + 0.5}]

# Trunk positions
set vbp_x [expr {$dac_left - 2.5}]
set vdd_x [expr {$dac_left - 3.5}]
set vss_x [expr {$inp_x + 2.2}]
set out_x [expr {$vss_x + 1.5}]
set utrunk_x 34.5

# Tail and M7 straps
bus $sr vdd [expr {$src_y0 + 1.0}] [expr {$vdd_x - 0.25}]
bus $sr tail [expr {$src_y0 + 2.5}] $src_x0 $m7_x0
bus $sr out [expr {$src_y0 + 4.0}] $m7_x0 [expr {$out_x + 0.25}]
via2 $vdd_x [expr {$src_y0 + 1.0}]
via2 0 [expr {$src_y0 + 2.5}]
via2 $out_x [expr {$src_y0 + 4.0}]
hwire m1 [expr {$vbp_x - 0.2}] [expr {[lindex [dict get $sr topx] 0] + 0.5}] [dict get $sr ytop] 0.5
stack12 $vbp_x [dict get $sr ytop]
vwire m3 0 [expr {$pair_y0 + 0.2 * $pair_finger_w}] [expr {$src_y0 + 2.5}] 0.5

# TRIM DAC UNITS
# Each unit is a vertical strip of pdiff 1 um wide under a poly band of the unit length.
# Row B sits below row A, and the drains of both rows face the bus zone between them.
set yB0 [expr {$src_y0 + $tail_finger_w + 3.0}]
set yB1 [expr {$yB0 + $unit_l}]
set zone_y0 [expr {$yB1 + 1.2}]
set yA0 [expr {$yB1 + 7.8}]
set yA1 [expr {$yA0 + $unit_l}]
set zone_nets {vdd u0 u1 u2 u3 u4 u5}
proc zoney {net} { return [expr {$::zone_y0 + 0.9 * [lsearch $::zone_nets $net]}] }

# Switch buses above row A. uh is the lowest, so the half unit's riser at x = 0 stops below
# the risers of the switch strips.
set sw_y0 [expr {$yA1 + 11.2}]
set sw_bus_y0 [expr {$yA1 + 2.4}]
set sw_nets {uh u0 u1 u2 u3 u4 u5 da db}
proc swy {net} { return [expr {$::sw_bus_y0 + 0.9 * [lsearch $::sw_nets $net]}] }

# Contact at one end of a unit strip; dir is +1 above the band edge y, -1 below it
proc unit_end {x y dir} {
    set d0 [expr {$y + $dir * 0.45}]
    r pdiff [expr {$x - 0.5}] $y [expr {$x + 0.5}] $d0
    r pdc [expr {$x - 0.35}] [expr {$y + $dir * 0.16}] [expr {$x + 0.35}] [expr {$y + $dir * 0.33}]
    r li [expr {$x - 0.5}] [expr {$y + $dir * 0.08}] [expr {$x + 0.5}] [expr {$y + $dir * 0.41}]
}

# Stub from a unit contact at x + offset to height y, with its via there
proc unit_stub {x y dir offset yto {via 1}} {
    set xs [expr {$x + $offset}]
    set yc [expr {$y + $dir * 0.245}]
    r mcon [expr {$xs - 0.085}] [expr {$yc - 0.085}] [expr {$xs + 0.085}] [expr {$yc + 0.085}]
    r m1 [expr {$xs - 0.15}] [expr {$y + $dir * 0.1}] [expr {$xs + 0.15}] $yto
    r m1 [expr {$xs - 0.15}] [expr {$yc - 0.145}] [expr {$xs + 0.15}] [expr {$yc + 0.145}]
    if {$via} { via1 $xs $yto }
}

foreach row {A B} {
    if {$row eq "A"} {
        set map $dac_row_a; set y0 $yA0; set y1 $yA1; set drain_y $yA0; set source_y $yA1
        set ddir -1; set sdir 1; set off -0.3
    } else {
        set map $dac_row_b; set y0 $yB0; set y1 $yB1; set drain_y $yB1; set source_y $yB0
        set ddir 1; set sdir -1; set off 0.3
    }
    r poly [expr {$dac_left - 1.4}] $y0 [expr {$dac_right + 0.3}] $y1
    for {set c 0} {$c < $dac_cols} {incr c} {
        set x [colx $c]
        set kind [string index $map $c]
        r pfetlvt [expr {$x - 0.5}] $y0 [expr {$x + 0.5}] $y1
        unit_end $x $drain_y $ddir
        unit_end $x $source_y $sdir
        set vdd_strap_y [expr {$source_y + $sdir * 1.2}]
        if {$kind eq "h"} {
            if {$row eq "A"} {
                # Series half unit: uh at the outer end, hm joined across the zone
                unit_stub $x $source_y $sdir 0 [swy uh]
                unit_stub $x $drain_y $ddir $off $drain_y 0
            } else {
                unit_stub $x $source_y $sdir 0 $vdd_strap_y
                unit_stub $x $drain_y $ddir $off $drain_y 0
                r m1 [expr {$x - 0.45}] [expr {$yB1 + 0.1}] [expr {$x + 0.45}] [expr {$yA0 - 0.1}]
            }
            continue
        }
        unit_stub $x $source_y $sdir 0 $vdd_strap_y
        if {$kind eq "d"} { set net vdd } else { set net u$kind }
        unit_stub $x $drain_y $ddir $off [zoney $net]
    }

    # vbp contact along the band's left end
    set xp [expr {$dac_left - 1.0}]
    set ym [expr {($y0 + $y1) / 2.0}]
    r pc [expr {$xp - 0.085}] [expr {$y0 + 0.3}] [expr {$xp + 0.085}] [expr {$y1 - 0.3}]
    r li [expr {$xp - 0.085}] [expr {$y0 + 0.22}] [expr {$xp + 0.085}] [expr {$y1 - 0.22}]
    r mcon [expr {$xp - 0.085}] [expr {$y0 + 0.3}] [expr {$xp + 0.085}] [expr {$y1 - 0.3}]
    r m1 [expr {$xp - 0.16}] [expr {$y0 + 0.24}] [expr {$xp + 0.16}] [expr {$y1 - 0.24}]
    hwire m1 [expr {$vbp_x - 0.2}] $xp $ym 0.5
    stack12 $vbp_x $ym

    # vdd strap over the source ends
    set vdd_strap_y [expr {$source_y + $sdir * 1.2}]
    hwire m2 [expr {$vdd_x - 0.25}] [expr {$dac_right + 0.3}] $vdd_strap_y 0.5
    via2 $vdd_x $vdd_strap_y
}

# Bus zone between the rows
foreach net $zone_nets {
    set y [zoney $net]
    if {$net eq "vdd"} {
        hwire m2 [expr {$vdd_x - 0.25}] [expr {$dac_right + 0.3}] $y 0.5
        via2 $vdd_x $y
    } else {
        set bit [string index $net 1]
        set xt [expr {$utrunk_x + 0.9 * $bit}]
        hwire m2 [expr {$dac_left - 0.3}] [expr {$xt + 0.25}] $y 0.5
        via2 $xt $y
    }
}

# SWITCHES
# One segment per bit, da and db on the outer strips and the bit's node between them.
set sw_sdw 0.6
set seg_width [expr {3 * $sw_sdw + 2 * $switch_l}]
set seg_pitch [expr {$seg_width + 1.0}]
set sw_x [expr {-3.5 * $seg_pitch + 0.5}]
set top_y [expr {$sw_y0 + 4.5}]
foreach bit {5 4 3 2 1 0 h} {
    if {$bit eq "h"} {
        set gates {half halfb}; set u uh; set w [lindex $switch_w 6]
    } else {
        set gates [list tb$bit t$bit]; set u u$bit; set w [lindex $switch_w $bit]
    }
    set sdnets [list da $u db]
    set seg [mosrow $sw_x $sw_y0 $w $switch_l pfetlvt pdiff pdc $sw_sdw $sdnets {P P} none none]
    foreach xc [dict get $seg sdx] net $sdnets {
        r m1 [expr {$xc - 0.18}] [swy $net] [expr {$xc + 0.18}] [expr {$sw_y0 + 0.2}]
        via1 $xc [swy $net]
    }
    foreach gc [dict get $seg gx] name $gates {
        set yc [expr {$sw_y0 + $w + 0.65}]
        r li [expr {$gc - 0.1}] [expr {$yc - 0.2}] [expr {$gc + 0.1}] [expr {$yc + 0.2}]
        r pc [expr {$gc - 0.085}] [expr {$yc - 0.085}] [expr {$gc + 0.085}] [expr {$yc + 0.085}]
        r mcon [expr {$gc - 0.085}] [expr {$yc - 0.085}] [expr {$gc + 0.085}] [expr {$yc + 0.085}]
        r m1 [expr {$gc - 0.18}] [expr {$yc - 0.16}] [expr {$gc + 0.18}] [expr {$yc + 0.75}]
        stack12 $gc [expr {$yc + 0.6}]
        vwire m3 $gc [expr {$yc + 0.6}] $top_y 0.3
        lappend port_pins $name [list m3 $gc [expr {$top_y - 0.3}]]
    }
    set sw_x [expr {$sw_x + $seg_pitch}]
}
foreach net $sw_nets {
    set y [swy $net]
    switch -glob $net {
        da { hwire m2 [expr {$da_x - 0.25}] [expr {3.5 * $seg_pitch}] $y 0.5; via2 $da_x $y }
        db { hwire m2 [expr {-3.5 * $seg_pitch}] [expr {$db_x + 0.25}] $y 0.5; via2 $db_x $y }
        uh { hwire m2 -0.5 [expr {$seg_pitch * 3.0 + 0.5}] $y 0.5 }
        default {
            set xt [expr {$utrunk_x + 0.9 * [string index $net 1]}]
            hwire m2 [expr {-3.5 * $seg_pitch + 0.5}] [expr {$xt + 0.25}] $y 0.5
            via2 $xt $y
            vwire m3 $xt [zoney $net] $y 0.3
        }
    }
}

# vdd well for M5, M7, the DAC and its switches
# Tap strips run under the source row, at both band ends, through the bus zone and under
# the switches, so that no pdiff is more than 15 um from a tap.
set vwell_y0 [expr {$src_y0 - 1.2}]
set vwell_y1 [expr {$sw_y0 + 3.0}]
set vwell_x1 [expr {max($dac_right + 1.0, [dict get $sr x1] + 1.0)}]
r nwell [expr {$dac_left - 2.4}] $vwell_y0 $vwell_x1 $vwell_y1
set xt [expr {$dac_left - 1.8}]
tap nsd nsc [expr {$xt - 0.205}] [expr {$vwell_y0 + 0.3}] [expr {$xt + 0.205}] [expr {$sw_y0 - 0.5}] 0
foreach y [list [expr {$src_y0 - 0.7}] [expr {$yB0 - 1.095}] [expr {$yB1 + 3.9}] [expr {$yA1 + 1.095}] [expr {$sw_y0 - 0.895}]] {
    tap nsd nsc [expr {$xt + 0.205}] [expr {$y - 0.205}] [expr {$vwell_x1 - 0.4}] [expr {$y + 0.205}] 0
    hwire li $xt [expr {$vwell_x1 - 0.4}] $y 0.17
}
foreach y [list [expr {$src_y0 + 1.0}] [expr {$yB0 - 1.2}] [zoney vdd] [expr {$yA1 + 1.2}]] {
    mcon $xt $y
    via1 $xt $y
}

# SECOND STAGE
set m6_x0 [expr {$out_x + 2.5}]
set m6_y0 52.0
set m6_vss_y [expr {$m6_y0 + 0.2 * $m6_finger_w}]
set m6_out_y [expr {$m6_y0 + 0.75 * $m6_finger_w}]
set sdnets {vss}
set gnets {}
for {set k 0} {$k < $m6_fingers} {incr k} {
    lappend gnets db
    lappend sdnets [expr {$k % 2 ? "vss" : "out"}]
}
set m6 [mosrow $m6_x0 $m6_y0 $m6_finger_w $m6_l nfet ndiff ndc 0.34 $sdnets $gnets db none]
set m6_x1 [dict get $m6 x1]
set xt [expr {$m6_x1 + 0.8}]
tap psd psc [expr {$xt - 0.205}] $m6_y0 [expr {$xt + 0.205}] [expr {$m6_y0 + $m6_finger_w}] 0
mcon $xt $m6_vss_y
via1 $xt $m6_vss_y
bus $m6 vss $m6_vss_y [expr {$vss_x - 0.25}] [expr {$xt + 0.18}]
bus $m6 out $m6_out_y [expr {$out_x - 0.25}]
via2 $vss_x $m6_vss_y
via2 $out_x $m6_out_y
hwire m1 [expr {$db_x - 0.2}] [dict get $m6 x1] [dict get $m6 ytop] 0.5
stack12 $db_x [dict get $m6 ytop]

# NULLING RESISTOR
# The terminals are interchangeable: the top one goes to Cc, the bottom one to db.
set rz_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 l $rz_l]
load meason_core
set rz_x [expr {$m6_x0 + 8.0}]
set rz_y 75.0
box values [grid $rz_x]um [grid $rz_y]um [grid $rz_x]um [grid $rz_y]um
getcell $rz_cell child 0 0
set rz_top [expr {$rz_y + $rz_l / 2.0 + 1.0}]
set rz_bot [expr {$rz_y - $rz_l / 2.0 - 1.0}]
hwire m1 [expr {$db_x - 0.2}] [expr {$rz_x + 0.6}] $rz_bot 0.6
stack12 $db_x $rz_bot

# MILLER CAPACITOR
# Unit plates are joined on m4: top plates above the array, bottom plates below it.
set cc_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cc_side l $cc_side nx $cc_nx ny $cc_ny]
load meason_core
set cc_x [expr {$rz_x + 20.0}]
set cc_y 55.0
box values [grid $cc_x]um [grid $cc_y]um [grid $cc_x]um [grid $cc_y]um
getcell $cc_cell child 0 0
set cc_cellname $cc_cell
set cc_pitch [expr {$cc_side + 3.06}]
set cc_width [expr {$cc_nx * $cc_pitch - 1.2}]
set cc_half_h [expr {$cc_ny * ($cc_side + 1.6) / 2.0}]
set cc_top_y [expr {$cc_y + $cc_half_h + 0.8}]
set cc_bot_y [expr {$cc_y - $cc_half_h - 0.8}]
set cc_x1 0
for {set i 0} {$i < $cc_nx} {incr i} {
    set left [expr {$cc_x - $cc_width / 2.0 + 0.2 + $i * $cc_pitch}]
    set cc_x1 [expr {$left + $cc_side + 1.66}]
    r m4 [expr {$left + 0.195}] [expr {$cc_y + $cc_half_h - 0.2}] [expr {$left + $cc_side - 0.195}] [expr {$cc_top_y + 0.3}]
    r m4 [expr {$left + $cc_side + 1.14}] [expr {$cc_bot_y - 0.3}] [expr {$left + $cc_side + 1.66}] [expr {$cc_y - $cc_half_h + 0.2}]
}
hwire m4 [expr {$rz_x - 0.25}] [expr {$cc_x1 - 1.66 - 0.195}] $cc_top_y 0.6
hwire m4 [expr {$out_x - 0.25}] $cc_x1 $cc_bot_y 0.6
vwire m1 $rz_x [expr {$rz_top - 0.5}] $cc_top_y 0.6
stack123 $rz_x $cc_top_y
via3 $out_x $cc_bot_y

# MIRROR CONNECTIONS
via2 $da_x [loady da]
via2 $db_x [loady db]
via2 $vss_x [loady vss]

# DIODE PAIR, STACK REPLICA AND MPc
# Three rows below the mirror, all starting at low_y0. Every vss strip drops on m1 to the
# guard ring below, and g and tg rise on m3 trunks between the rows.
set low_y0 -26.0
set g_x -22.0
set tg_x -16.25
proc low_diode {row} {
    # tie the outer drain strip to the gate strap
    set x [lindex [dict get $row sdx] 0]
    r m1 [expr {$x - 0.18}] [expr {[dict get $row yt] - 0.04}] [expr {$x + 0.5}] [expr {[dict get $row yt] + 0.9}]
}
proc low_vss {row y} {
    foreach x [dict get $row sdx] net [dict get $row sdnets] {
        if {$net eq "vss"} { vwire m1 $x $y [expr {[dict get $row yb] + 0.5}] 0.36 }
    }
}

# M8 and M9 as ABBA, all gates on da
set dr [mosrow -112.0 $low_y0 $diode_finger_w $diode_l nfet ndiff ndc 0.34 {da vss db vss da} {da da da da} da none]
low_diode $dr
bus $dr da -16.0
hwire m2 [dict get $dr x0] $db_x -10.0 0.5
foreach xc [dict get $dr sdx] net [dict get $dr sdnets] { if {$net eq "db"} { via1 $xc -10.0 } }
via2 $da_x -16.0
via2 $db_x -10.0

# Replica stacks: two stacks of three sharing vss, inner nodes joined on m2
set rr [mosrow -10.0 $low_y0 $rep_finger_w $load_l nfetlvt ndiff ndc 0.34 {g ng_1 ng_2 vss ng_2 ng_1 g} {g g g g g g} g none]
low_diode $rr
bus $rr ng_1 -23.0
bus $rr ng_2 -21.0
bus $rr g -18.0 [expr {$g_x - 0.25}]
via2 $g_x -18.0

# MPc in its own well on tg, gates on inp
set mpc_sd {tg}
set mpc_g {}
for {set k 0} {$k < $mpc_fingers} {incr k} {
    lappend mpc_g inp
    lappend mpc_sd [expr {$k % 2 ? "tg" : "g"}]
}
set mr [mosrow 44.0 $low_y0 $mpc_finger_w $pair_l pfetlvt pdiff pdc 0.34 $mpc_sd $mpc_g inp none]
set mpc_taps [list [expr {[dict get $mr x0] - 0.6}] [expr {[dict get $mr x1] + 0.6}]]
r nwell [expr {[lindex $mpc_taps 0] - 0.6}] [expr {$low_y0 - 0.5}] [expr {[lindex $mpc_taps 1] + 0.6}] [expr {[dict get $mr yt] + 0.5}]
foreach x $mpc_taps {
    tap nsd nsc [expr {$x - 0.205}] $low_y0 [expr {$x + 0.205}] [dict get $mr yt]
    via1 $x -25.0
}
bus $mr tg -25.0 [expr {$tg_x - 0.25}] [expr {[lindex $mpc_taps 1] + 0.2}]
bus $mr g -3.0 [expr {$g_x - 0.25}]
via2 $tg_x -25.0
via2 $g_x -3.0
stack12 $inp_x [dict get $mr ytop]

# g to the mirror's gate strap, tg up to MPg
vwire m3 $g_x -18.0 [dict get $lr ytop] 0.3
stack12 $g_x [dict get $lr ytop]
set tg_y [expr {$src_y0 + 0.3}]
bus $sr tg $tg_y [expr {$tg_x - 0.25}] [expr {$src_x0 - 1.0}]
via2 $tg_x $tg_y
vwire m3 $tg_x -25.0 $tg_y 0.3

# GUARD RING
# The tap strip left below the mirror serves its row.
set ring_x [expr {$load_width / 2.0 + 2.5}]
tap psd psc [expr {-$ring_x - 0.41}] 0.59 [expr {$ring_x + 0.41}] 1.0
set ring_y0 [expr {$low_y0 - 3.0}]
low_vss $dr [expr {$ring_y0 - 0.205}]
low_vss $rr [expr {$ring_y0 - 0.205}]
set ring_y1 [expr {$top_y + 1.0}]
guard_ring [expr {-$ring_x}] $ring_y0 $ring_x $ring_y1
stack12 $vss_x [expr {$ring_y0 - 0.205}]

# Mirror dummy gates to the ring, off da and db
foreach gc [dict get $lr tiex] {
    set xr [expr {$gc < 0 ? -$ring_x - 0.205 : $ring_x + 0.205}]
    hwire li $xr $gc [dict get $lr ytop] 0.17
}

# TRUNKS
set row0 [lindex $pair_rowlist 0]
set rowN [lindex $pair_rowlist end]
vwire m3 $da_x -16.0 [swy da] 0.3
vwire m3 $db_x -10.0 [swy db] 0.3
vwire m3 $vss_x [expr {$ring_y0 - 0.205}] $m6_vss_y 0.3
vwire m3 $out_x $cc_bot_y [expr {$src_y0 + 4.0}] 0.3
vwire m3 $inn_x [dict get $row0 ytop] [dict get $rowN ytop] 0.3
vwire m3 $inp_x [dict get $mr ytop] [dict get $rowN ybot] 0.3
vwire m3 $vbp_x [dict get $sr ytop] [expr {($yA0 + $yA1) / 2.0}] 0.3
vwire m3 $vdd_x [expr {$src_y0 + 1.0}] [expr {$yA1 + 1.2}] 0.3

# PORTS
lappend port_pins \
    vdd [list m3 $vdd_x [expr {($yB0 + $yB1) / 2.0}]] \
    vss [list m3 $vss_x 30.0] \
    vbp [list m3 $vbp_x [expr {($yB0 + $yB1) / 2.0}]] \
    inp [list m3 $inp_x [expr {([dict get $row0 ybot] + [dict get $rowN ybot]) / 2.0}]] \
    inn [list m3 $inn_x [expr {([dict get $row0 ytop] + [dict get $rowN ytop]) / 2.0}]] \
    out [list m3 $out_x 30.0]
label_ports $port_pins

# OUTPUT
finish_cell meason_core
