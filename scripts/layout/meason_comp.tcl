# SIZES
# Widths and lengths in um, from spice/meason_comp.spice.
set size {
    tail_w   0.42  tail_l   4
    in_w     1     in_l     0.5
    cross_w  1     cross_l  0.15
    rst_w    0.42  rst_l    2    rstx_l 4
    inv_nw   0.42  inv_pw   0.84
    nor_nw   0.42  nor_pw   1
    out_nw   0.65  out_pw   1.3
    short_l  0.15
}
dict for {key value} $size { set $key $value }

source [file join [file dirname [info script]] primitives.tcl]
begin_cell meason_comp

# Row of fingers with bare end caps, contacted by gate_pad
proc fets {x0 yb w l gate diff dcon sdw sdnets} {
    set gnets [lrepeat [expr {[llength $sdnets] - 1}] E]
    return [mosrow $x0 $yb $w $l $gate $diff $dcon $sdw $sdnets $gnets none none]
}

# Gate contact: poly from the diffusion edge y0 out to y, across to x, and a pad with m1 there
proc gate_pad {xg l y0 x y} {
    set ye [expr {$y > $y0 ? $y + 0.165 : $y - 0.165}]
    r poly [expr {$xg - $l / 2.0}] $y0 [expr {$xg + $l / 2.0}] $ye
    r poly [expr {min($xg - $l / 2.0, $x - 0.165)}] [expr {$y - 0.165}] [expr {max($xg + $l / 2.0, $x + 0.165)}] [expr {$y + 0.165}]
    r li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    r pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    mcon $x $y
}

# Mirrored halves: side -1 is the left, +1 the right, and the axis is x = 0.
# Nets in a pair are listed left first.
proc pick {side pair} { return [lindex $pair [expr {$side > 0}]] }
proc sx {side x} { return [expr {$side * $x}] }

# FLOORPLAN
# StrongARM about x = 0, from the tail up to the reset rows. The NMOS band holds the
# cross-coupled NMOS, the output inverters and the latch's NMOS, the PMOS band above it the
# matching PMOS, with gate pads and the cross-coupling between the bands.
set tail_y    1.6
set pad_a_y   2.75
set row_a_y   3.4
set zone_y    {4.8 5.3 5.8}
set row_b_y   6.1
set inp_pad_y 7.75
set inn_pad_y 8.35
set nband_y   9.0
set cross_y   {10.6 11.15}
set pband_y   11.5
set vdd_y     12.3
set jog_y     12.9
set rst_y     13.4
set rstx_y    15.12
set rail_y    16.3

set wide_sdw  0.34
set short_sdw 0.36
set xm_x   2.0
set in_x   3.0
set inv_x  3.83
set edge_x 5.2
set set_x  6.1
set latch_x 7.0
set ring_x0 -5.8
set ring_x1 13.2
set ring_y0 0.41
set ring_y1 17.3
set port_pins {}

# TAIL
# The tail's drain strip sits on the axis, under the middle strip of the quad.
set tail [fets [expr {-($wide_sdw * 1.5 + $tail_l)}] $tail_y $tail_w $tail_l nfet ndiff ndc $wide_sdw {vss tail}]
set tail_gx [lindex [dict get $tail gx] 0]
gate_pad $tail_gx $tail_l $tail_y $tail_gx 0.95
vwire m1 0 [expr {$tail_y + 0.04}] [expr {$row_a_y + 0.04}] 0.36

# INPUT QUAD
# Row A holds inp on the left and inn on the right, row B the reverse. Their gates are
# contacted on the outer sides and the drains cross over in the zone between the rows.
set quad_x0 [expr {-($wide_sdw * 1.5 + $in_l)}]
set row_a [fets $quad_x0 $row_a_y $in_w $in_l nfet ndiff ndc $wide_sdw {xm tail xp}]
set row_b [fets $quad_x0 $row_b_y $in_w $in_l nfet ndiff ndc $wide_sdw {xp tail xm}]
set quad_sx [lindex [dict get $row_a sdx] 2]
set quad_gx [lindex [dict get $row_a gx] 1]
lassign $zone_y z1 z2 z3
vwire m1 0 [expr {$row_a_y + $in_w - 0.04}] [expr {$row_b_y + 0.04}] 0.36

# Pads of row A stand off the tail link
foreach side {-1 1} {
    set xp [sx $side [expr {$quad_gx + 0.4}]]
    gate_pad [sx $side $quad_gx] $in_l $row_a_y $xp $pad_a_y
    hwire m1 $xp [sx $side $in_x] $pad_a_y 0.36
    stack12 [sx $side $in_x] $pad_a_y
}
gate_pad [expr {-$quad_gx}] $in_l [expr {$row_b_y + $in_w}] [expr {-$quad_gx}] $inn_pad_y
gate_pad $quad_gx $in_l [expr {$row_b_y + $in_w}] $quad_gx $inp_pad_y
hwire m1 [expr {-$quad_gx}] $in_x $inn_pad_y 0.36
stack12 $in_x $inn_pad_y
via1 $quad_gx $inp_pad_y
hwire m2 [expr {-$in_x}] $quad_gx $inp_pad_y 0.36
via2 [expr {-$in_x}] $inp_pad_y

# Drain crossover: the near strips go out on z1, the far ones cross on z2 and z3
foreach side {-1 1} {
    set xs [sx $side $quad_sx]
    vwire m1 $xs [expr {$row_a_y + $in_w - 0.04}] [expr {$z1 + 0.18}] 0.36
    via1 $xs $z1
    hwire m2 $xs [sx $side $xm_x] $z1 0.36
    via2 [sx $side $xm_x] $z1
}
foreach side {-1 1} {
    vwire m1 [sx $side $quad_sx] [expr {$z2 - 0.18}] [expr {$row_b_y + 0.04}] 0.36
    vwire m2 [sx $side $xm_x] $z1 $z2 0.38
}
via1 $quad_sx $z2
via1 [expr {-$quad_sx}] $z3
hwire m2 [expr {-$xm_x}] $quad_sx $z2 0.36
hwire m2 [expr {-$quad_sx}] $xm_x $z3 0.36
via2 [expr {-$xm_x}] $z2
via2 $xm_x $z3

# CROSS-COUPLED PAIRS
# Each side is an inverter: NMOS under PMOS on one poly gate, outm or outp on the inner
# strips. The gate pads stand outboard of the inner column and reach across on m2.
lassign $cross_y cross_lo cross_hi
set cross_pitch [expr {$short_sdw + $cross_l}]
set inner_x 0.6
set cross_gx [expr {$inner_x + $cross_pitch / 2.0}]
set outer_x [expr {$inner_x + $cross_pitch}]
set cross_x0 [expr {$inner_x - $short_sdw / 2.0}]
set cross_x1 [expr {$outer_x + $short_sdw / 2.0}]
foreach side {-1 1} {
    set out [pick $side {outm outp}]
    set src [pick $side {xm xp}]
    set x0 [expr {$side < 0 ? -$cross_x1 : $cross_x0}]
    set nets [expr {$side < 0 ? [list $src $out] : [list $out $src]}]
    set pnets [expr {$side < 0 ? [list vdd $out] : [list $out vdd]}]
    fets $x0 $nband_y $cross_w $cross_l nfet ndiff ndc $short_sdw $nets
    fets $x0 $pband_y $cross_w $cross_l pfet pdiff pdc $short_sdw $pnets

    set gxs [sx $side $cross_gx]
    set pad_x [sx $side [expr {$cross_gx + 0.35}]]
    r poly [expr {$gxs - $cross_l / 2.0}] [expr {$nband_y + $cross_w}] [expr {$gxs + $cross_l / 2.0}] $pband_y
    gate_pad $gxs $cross_l [expr {$nband_y + $cross_w}] $pad_x $cross_hi
    via1 $pad_x $cross_hi

    # Inner column from the NMOS drain up to the jog to the reset device
    set xi [sx $side $inner_x]
    vwire m1 $xi [expr {$nband_y + 0.04}] [expr {$jog_y + 0.18}] 0.36
    via1 $xi $cross_lo

    # Sources to the xm and xp trunks, and the PMOS sources to vdd
    set xo [sx $side $outer_x]
    via1 $xo [expr {$nband_y + $cross_w / 2.0}]
    hwire m2 $xo [sx $side $xm_x] [expr {$nband_y + $cross_w / 2.0}] 0.36
    via2 [sx $side $xm_x] [expr {$nband_y + $cross_w / 2.0}]
    via1 $xo $vdd_y
}

# OUTPUT INVERTERS
# set reads outm and reset reads outp, drawn as mirror images so both nodes see one load.
set inv_x0 [expr {$inv_x - $short_sdw / 2.0}]
set inv_x1 [expr {$inv_x0 + 2 * $short_sdw + $short_l}]
set inv_gx [expr {$inv_x + $cross_pitch / 2.0}]
set inv_outer [expr {$inv_x + $cross_pitch}]
foreach side {-1 1} {
    set out [pick $side {set reset}]
    set x0 [expr {$side < 0 ? -$inv_x1 : $inv_x0}]
    set nets [expr {$side < 0 ? [list vss $out] : [list $out vss]}]
    set pnets [expr {$side < 0 ? [list vdd $out] : [list $out vdd]}]
    fets $x0 $nband_y $inv_nw $short_l nfet ndiff ndc $short_sdw $nets
    fets $x0 $pband_y $inv_pw $short_l pfet pdiff pdc $short_sdw $pnets

    set gxs [sx $side $inv_gx]
    set pad_x [sx $side [expr {$inv_gx + 0.35}]]
    r poly [expr {$gxs - $short_l / 2.0}] [expr {$nband_y + $inv_nw}] [expr {$gxs + $short_l / 2.0}] $pband_y
    gate_pad $gxs $short_l [expr {$nband_y + $inv_nw}] $pad_x $cross_lo
    via1 $pad_x $cross_lo

    # Source columns: vss down to the ring, vdd on the m2 strap
    set xo [sx $side $inv_outer]
    vwire m1 $xo [expr {$ring_y0 - 0.2}] [expr {$nband_y + 0.1}] 0.36
    via1 $xo $vdd_y
}
# Cross lines: each output runs low to its own inverter and high to the far cross gate,
# so outm and outp are mirror images but for the crossing on the axis. There outm steps up
# on m2 and outp bridges over it on m3.
set cross_pad [expr {$cross_gx + 0.35}]
set inv_pad [expr {$inv_gx + 0.35}]
hwire m2 [expr {-$inv_pad}] 0 $cross_lo 0.36
vwire m2 0 $cross_lo $cross_hi 0.36
hwire m2 0 $cross_pad $cross_hi 0.36
hwire m2 $inner_x $inv_pad $cross_lo 0.36
via2 $inner_x $cross_lo
vwire m3 $inner_x $cross_lo $cross_hi 0.5
hwire m3 [expr {-$inner_x}] $inner_x $cross_hi 0.5
via2 [expr {-$inner_x}] $cross_hi
hwire m2 [expr {-$cross_pad}] [expr {-$inner_x}] $cross_hi 0.36

# set goes over the top of the PMOS band, reset under the NMOS band
vwire m1 [expr {-$inv_x}] [expr {$nband_y + 0.04}] [expr {$jog_y + 0.18}] 0.36
via1 [expr {-$inv_x}] $jog_y
hwire m2 [expr {-$inv_x}] $set_x $jog_y 0.36
via2 $set_x $jog_y
vwire m1 $inv_x [expr {$inn_pad_y - 0.18}] [expr {$pband_y + $inv_pw - 0.04}] 0.36
via1 $inv_x $inn_pad_y

# VDD STRAP
# Over the PMOS band, with the reset row's middle strip dropped onto it. It ends on the
# latch's vdd strip, which rises to the rail.
hwire m2 [expr {-$inv_outer - 0.18}] [expr {$latch_x + 1.8}] $vdd_y 0.36
via1 [expr {$latch_x + 1.8}] $vdd_y

# RESET DEVICES
# Both rows share one strobe strap between them.
set rst_x0 [expr {-($wide_sdw * 1.5 + $rst_l)}]
set rst [mosrow $rst_x0 $rst_y $rst_w $rst_l pfet pdiff pdc $wide_sdw {outm vdd outp} {strobe strobe} strobe none]
set rstx_x0 [expr {-($wide_sdw * 1.5 + $rstx_l)}]
set rstx [mosrow $rstx_x0 $rstx_y $rst_w $rstx_l pfet pdiff pdc $wide_sdw {xm vdd xp} {strobe strobe} none strobe]
set rst_sx [lindex [dict get $rst sdx] 2]
set rstx_sx [lindex [dict get $rstx sdx] 2]
foreach side {-1 1} {
    set xs [sx $side $rst_sx]
    vwire m1 $xs [expr {$jog_y - 0.18}] [expr {$rst_y + 0.04}] 0.36
    hwire m1 $xs [sx $side $inner_x] $jog_y 0.36

    set xs [sx $side $rstx_sx]
    set y [expr {$rstx_y + $rst_w / 2.0}]
    via1 $xs $y
    hwire m2 $xs [sx $side $xm_x] $y 0.36
    via2 [sx $side $xm_x] $y
}
vwire m1 0 $vdd_y [expr {$rst_y + 0.04}] 0.36
via1 0 $vdd_y
vwire m1 0 [expr {$rstx_y + $rst_w - 0.04}] $rail_y 0.36

# Strobe from the tail gate up both edges to the strap. The right trunk and its stub under
# the quad mirror the left feed, so that strobe couples about equally into xm and xp, and
# into inp and inn. Without them the extracted trip point moved by 0.5 mV.
set strap_y [dict get $rst ytop]
via1 $tail_gx 0.95
foreach side {-1 1} {
    set xe [sx $side $edge_x]
    set xv [sx $side [expr {-$rstx_x0 - $wide_sdw - 0.2}]]
    hwire m2 $xe [sx $side [expr {-$tail_gx}]] 0.95 0.36
    via2 $xe 0.95
    via1 $xv $strap_y
    hwire m2 $xe $xv $strap_y 0.36
    via2 $xe $strap_y
    vwire m3 $xe 0.95 $strap_y 0.3
}

# SR LATCH
# Two NOR gates on shared poly. PMOS strips q q1 vdd qb1 qb over NMOS strips vss q vss qb
# vss, gates qb reset set q. The qb gate is contacted left of the row, the q gate right.
set nor_sdw 0.6
set nor_n [fets $latch_x $nband_y $nor_nw $short_l nfet ndiff ndc $nor_sdw {vss q vss qb vss}]
set nor_p [fets $latch_x $pband_y $nor_pw $short_l pfet pdiff pdc $nor_sdw {q q1 vdd qb1 qb}]
lassign [dict get $nor_n gx] g_qb g_reset g_set g_q
lassign [dict get $nor_n sdx] s0 s1 s2 s3 s4
set nor_top [expr {$nband_y + $nor_nw}]
foreach gx [dict get $nor_n gx] {
    r poly [expr {$gx - $short_l / 2.0}] $nor_top [expr {$gx + $short_l / 2.0}] $pband_y
}
set level_a 10.15
lassign $cross_y level_b level_c
set qb_pad [expr {$s0 - 0.6}]
set q_pad [expr {$s4 + 0.6}]
gate_pad $g_qb $short_l $nor_top $qb_pad $level_b
gate_pad $g_q $short_l $nor_top $q_pad $level_c
gate_pad $g_reset $short_l $nband_y $g_reset $inn_pad_y
gate_pad $g_set $short_l $nband_y $g_set $inp_pad_y

# Drains through the gap, jogging from the NMOS strip to the PMOS strip
foreach {sn sp} [list $s1 $s0 $s3 $s4] {
    vwire m1 $sn [expr {$nor_top - 0.04}] [expr {$level_a + 0.18}] 0.36
    hwire m1 $sn $sp $level_a 0.36
    vwire m1 $sp [expr {$level_a - 0.18}] [expr {$pband_y + 0.04}] 0.36
}
via1 $qb_pad $level_b
via1 $s4 $level_b
via1 $q_pad $level_c
via1 $s0 $level_c
hwire m2 $s0 $q_pad $level_c 0.36

# Inputs on the heights of the quad's upper pads: reset from the left under the NMOS band,
# set down from its line over the top
via1 $g_reset $inn_pad_y
hwire m2 $inv_x $g_reset $inn_pad_y 0.36
vwire m3 $set_x $inp_pad_y $jog_y 0.3
via2 $set_x $inp_pad_y
via1 $g_set $inp_pad_y
hwire m2 $set_x $g_set $inp_pad_y 0.36

# OUTPUT STAGE
set out_x0 [expr {[dict get $nor_n x1] + 0.7}]
set out_n [fets $out_x0 $nband_y $out_nw $short_l nfet ndiff ndc $short_sdw {cmp vss}]
set out_p [fets $out_x0 $pband_y $out_pw $short_l pfet pdiff pdc $short_sdw {cmp vdd}]
lassign [dict get $out_n sdx] cmp_x out_vx
set out_gx [lindex [dict get $out_n gx] 0]
set out_pad [expr {$out_gx + 0.35}]
r poly [expr {$out_gx - $short_l / 2.0}] [expr {$nband_y + $out_nw}] [expr {$out_gx + $short_l / 2.0}] $pband_y
gate_pad $out_gx $short_l [expr {$nband_y + $out_nw}] $out_pad $level_b
via1 $out_pad $level_b
hwire m2 $qb_pad $out_pad $level_b 0.36
vwire m1 $cmp_x [expr {$nband_y + 0.04}] [expr {$pband_y + $out_pw - 0.04}] 0.36
set cmp_y 9.8
stack12 $cmp_x $cmp_y
vwire m3 $cmp_x 1.0 $cmp_y 0.3

# Latch and output supplies: vss on an m2 bus to the ring, vdd strips up to the rail
bus $nor_n vss [expr {$nband_y + $nor_nw / 2.0}] $latch_x [expr {$ring_x1 + 0.205}]
via1 $out_vx [expr {$nband_y + $nor_nw / 2.0}]
via1 [expr {$ring_x1 + 0.205}] [expr {$nband_y + $nor_nw / 2.0}]
vwire m1 $s2 [expr {$pband_y + $nor_pw - 0.04}] $rail_y 0.36
vwire m1 $out_vx [expr {$pband_y + $out_pw - 0.04}] $rail_y 0.36

# WELL AND RAIL
set well_x0 -5.0
set well_x1 [expr {[dict get $out_p x1] + 0.35}]
r nwell $well_x0 [expr {$pband_y - 1.1}] $well_x1 [expr {$rail_y + 0.6}]
tap nsd nsc [expr {$well_x0 + 0.2}] [expr {$rail_y - 0.205}] [expr {$well_x1 - 0.2}] [expr {$rail_y + 0.205}]
stack12 0 $rail_y

# GUARD RING
guard_ring $ring_x0 $ring_y0 $ring_x1 $ring_y1
set vss_x -1.5
stack12 $vss_x [expr {$ring_y0 - 0.205}]

# TRUNKS
foreach side {-1 1} {
    vwire m3 [sx $side $xm_x] $z1 [expr {$rstx_y + $rst_w / 2.0}] 0.3
}
vwire m3 [expr {-$in_x}] 1.0 $inp_pad_y 0.3
vwire m3 $in_x 1.0 $inn_pad_y 0.3

# PORTS
lappend port_pins \
    vdd    [list m3 0 $rail_y] \
    vss    [list m3 $vss_x [expr {$ring_y0 - 0.205}]] \
    inp    [list m3 [expr {-$in_x}] 1.2] \
    inn    [list m3 $in_x 1.2] \
    strobe [list m3 [expr {-$edge_x}] 1.2] \
    cmp    [list m3 $cmp_x 1.2]
label_ports $port_pins

# OUTPUT
finish_cell meason_comp
