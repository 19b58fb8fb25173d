# FINGER ROW
# Horizontal diffusion and an even number of vertical gates, all on one strap above the
# row. Strips alternate b a b ... b, so a is always the inner, smaller diffusion. The strip
# m1 is narrower than in mosrow, which keeps 0.29 um strips legal at a 0.15 um gate.
proc tgate_row {x0 yb w l nf gate diff dcon} {
    set sdw 0.29
    set yt [expr {$yb + $w}]
    set pitch [expr {$sdw + $l}]
    set x1 [expr {$x0 + ($nf + 1) * $sdw + $nf * $l}]
    r $diff $x0 $yb $x1 $yt

    set sdx {}
    set sdnets {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [expr {$x0 + $k * $pitch + $sdw / 2.0}]
        lappend sdx $xc
        lappend sdnets [expr {$k % 2 ? "a" : "b"}]
        r $dcon [expr {$xc - 0.085}] [expr {$yb + 0.1}] [expr {$xc + 0.085}] [expr {$yt - 0.1}]
        r li [expr {$xc - 0.085}] [expr {$yb + 0.02}] [expr {$xc + 0.085}] [expr {$yt - 0.02}]
        r m1 [expr {$xc - 0.115}] [expr {$yb + 0.04}] [expr {$xc + 0.115}] [expr {$yt - 0.04}]
        r mcon [expr {$xc - 0.085}] [expr {$yb + 0.1}] [expr {$xc + 0.085}] [expr {$yt - 0.1}]
    }

    # Gate strap 0.4 um above the diffusion
    set ys0 [expr {$yt + 0.4}]
    set ys1 [expr {$yt + 0.9}]
    set ysc [expr {$yt + 0.65}]
    set g0 [expr {$x0 + $sdw}]
    for {set k 0} {$k < $nf} {incr k} {
        set gl [expr {$g0 + $k * $pitch}]
        set gc [expr {$gl + $l / 2.0}]
        r $gate $gl $yb [expr {$gl + $l}] $yt
        r poly $gl $yt [expr {$gl + $l}] $ys0
        r poly $gl [expr {$yb - 0.13}] [expr {$gl + $l}] $yb
        r pc [expr {$gc - 0.085}] [expr {$ysc - 0.085}] [expr {$gc + 0.085}] [expr {$ysc + 0.085}]
        r mcon [expr {$gc - 0.085}] [expr {$ysc - 0.085}] [expr {$gc + 0.085}] [expr {$ysc + 0.085}]
    }

    # The strap runs 0.08 um past the end contacts, which are wider than a 0.15 um gate
    set xs0 [expr {$g0 + $l / 2.0 - 0.165}]
    set xs1 [expr {$g0 + ($nf - 1) * $pitch + $l / 2.0 + 0.165}]
    r poly $xs0 $ys0 $xs1 $ys1
    r li $xs0 [expr {$ysc - 0.165}] $xs1 [expr {$ysc + 0.165}]
    r m1 $xs0 $ys0 $xs1 $ys1
    return [dict create sdx $sdx sdnets $sdnets x0 $x0 x1 $x1 yb $yb yt $yt \
        ygate $ysc gatex [expr {($xs0 + $xs1) / 2.0}]]
}

# TRANSMISSION GATE
# NMOS row on the left, PMOS row in its well on the right, both on y = 0. The a strap runs
# out to the left edge and the b strap to the right edge, on and onb leave at the top, and
# vdd and vss at the bottom. Returns the port pins for label_ports.
proc tgate {nw nnf pw pnf} {
    set nl 0.15
    set pl 0.35
    set nfinger [expr {double($nw) / $nnf}]
    set pfinger [expr {double($pw) / $pnf}]
    set wmin [expr {min($nfinger, $pfinger)}]
    set wmax [expr {max($nfinger, $pfinger)}]

    # ROWS
    set nrow [tgate_row 0 0 $nfinger $nl $nnf nfetlvt ndiff ndc]
    set well_x0 [expr {[dict get $nrow x1] + 0.6}]
    set prow [tgate_row [expr {$well_x0 + 0.4}] 0 $pfinger $pl $pnf pfetlvt pdiff pdc]

    # Well and its tap strip on vdd
    set tap_x [expr {[dict get $prow x1] + 0.7}]
    set well_x1 [expr {$tap_x + 0.6}]
    r nwell $well_x0 -0.5 $well_x1 [expr {$pfinger + 1.3}]
    tap nsd nsc [expr {$tap_x - 0.205}] 0 [expr {$tap_x + 0.205}] $pfinger

    # GUARD RING
    set ring_x0 -1.0
    set ring_x1 [expr {$well_x1 + 0.6}]
    set ring_y0 -1.0
    set ring_y1 [expr {$wmax + 1.6}]
    guard_ring $ring_x0 $ring_y0 $ring_x1 $ring_y1
    set left [expr {$ring_x0 - 0.41}]
    set right [expr {$ring_x1 + 0.41}]
    set bottom [expr {$ring_y0 - 0.41}]
    set top [expr {$ring_y1 + 0.41}]

    # SIGNAL STRAPS
    # a is kept to one short m2 strap from the left edge to the last a strip of the PMOS.
    set ya [expr {0.25 * $wmin}]
    set yb [expr {0.75 * $wmin}]
    set a_end [lindex [dict get $prow sdx] end-1]
    hwire m2 $left [expr {$a_end + 0.18}] $ya 0.5
    hwire m2 [expr {[lindex [dict get $nrow sdx] 0] - 0.18}] $right $yb 0.5
    foreach row [list $nrow $prow] {
        foreach xc [dict get $row sdx] net [dict get $row sdnets] {
            via1 $xc [expr {$net eq "a" ? $ya : $yb}]
        }
    }

    # Gates up to the top edge
    set pins {}
    foreach row [list $nrow $prow] name {on onb} {
        set xg [dict get $row gatex]
        via1 $xg [dict get $row ygate]
        vwire m2 $xg [dict get $row ygate] $top 0.36
        lappend pins $name [list m2 $xg [expr {$top - 0.15}]]
    }

    # Supplies down to the bottom edge
    via1 $tap_x 0.3
    vwire m2 $tap_x $bottom 0.3 0.36
    set xs [expr {[dict get $nrow x1] / 2.0}]
    via1 $xs [expr {$ring_y0 - 0.205}]
    vwire m2 $xs $bottom [expr {$ring_y0 - 0.205}] 0.36

    lappend pins \
        a [list m2 [expr {$left + 0.15}] $ya] \
        b [list m2 [expr {$right - 0.15}] $yb] \
        vdd [list m2 $tap_x [expr {$bottom + 0.15}]] \
        vss [list m2 $xs [expr {$bottom + 0.15}]]
    return $pins
}
