# Drawing primitives shared by every layout script. Dimensions are in um on the 5 nm grid.

# CELL
proc begin_cell {name} {
    drc off
    load $name -silent
}

proc grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc r {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

proc mcon {x y} {
    r li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    r m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    r mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1 {x y} {
    r m1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    r m2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    r m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    r m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    r m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    r m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    r via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc stack12 {x y} { via1 $x $y; via2 $x $y }
proc stack123 {x y} { via1 $x $y; via2 $x $y; via3 $x $y }

# Horizontal and vertical wires of a given width, centred on a line
proc hwire {layer x0 x1 y w} { r $layer $x0 [expr {$y - $w / 2.0}] $x1 [expr {$y + $w / 2.0}] }
proc vwire {layer x y0 y1 w} { r $layer [expr {$x - $w / 2.0}] $y0 [expr {$x + $w / 2.0}] $y1 }

# Tap strip with contacts, li and m1 along its length
proc tap {tap contact x0 y0 x1 y1 {metal 1}} {
    r $tap $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        set yc [expr {($y0 + $y1) / 2.0}]
        r $contact [expr {$x0 + 0.12}] [expr {$yc - 0.085}] [expr {$x1 - 0.12}] [expr {$yc + 0.085}]
        r li $x0 [expr {$yc - 0.085}] $x1 [expr {$yc + 0.085}]
        if {$metal} {
            r m1 $x0 [expr {$yc - 0.16}] $x1 [expr {$yc + 0.16}]
            r mcon [expr {$x0 + 0.2}] [expr {$yc - 0.085}] [expr {$x1 - 0.2}] [expr {$yc + 0.085}]
        }
    } else {
        set xc [expr {($x0 + $x1) / 2.0}]
        r $contact [expr {$xc - 0.085}] [expr {$y0 + 0.12}] [expr {$xc + 0.085}] [expr {$y1 - 0.12}]
        r li [expr {$xc - 0.085}] $y0 [expr {$xc + 0.085}] $y1
        if {$metal} {
            r m1 [expr {$xc - 0.16}] $y0 [expr {$xc + 0.16}] $y1
            r mcon [expr {$xc - 0.085}] [expr {$y0 + 0.2}] [expr {$xc + 0.085}] [expr {$y1 - 0.2}]
        }
    }
}

# Substrate guard ring on vss just outside the box x0 y0 x1 y1, with li and m1 up its sides
proc guard_ring {x0 y0 x1 y1} {
    tap psd psc [expr {$x0 - 0.41}] [expr {$y0 - 0.41}] [expr {$x1 + 0.41}] $y0
    tap psd psc [expr {$x0 - 0.41}] $y1 [expr {$x1 + 0.41}] [expr {$y1 + 0.41}]
    tap psd psc [expr {$x0 - 0.41}] $y0 $x0 $y1
    tap psd psc $x1 $y0 [expr {$x1 + 0.41}] $y1
    foreach x [list [expr {$x0 - 0.205}] [expr {$x1 + 0.205}]] {
        vwire li $x [expr {$y0 - 0.205}] [expr {$y1 + 0.205}] 0.17
        vwire m1 $x [expr {$y0 - 0.205}] [expr {$y1 + 0.205}] 0.32
    }
}

# FINGER ROW
# Horizontal diffusion, vertical gates. sdnets has one net per source or drain strip and
# gnets one per gate: the net of the top strap, of the bottom strap, D for a dummy tied
# to its outer strip, T for a dummy whose pad the caller ties to a rail, P for a gate run
# up to a contact that the caller draws, or E for a gate with bare end caps that the
# caller contacts. Every strip carries li and m1 over its contacts. Returns a dict with
# the strip centres and nets, the gate centres and the strap heights.
proc mosrow {x0 yb w l gate diff dcon sdw sdnets gnets topnet botnet} {
    set n [llength $gnets]
    set yt [expr {$yb + $w}]
    set pitch [expr {$sdw + $l}]
    set xend [expr {$x0 + ($n + 1) * $sdw + $n * $l}]
    r $diff $x0 $yb $xend $yt

    set sdx {}
    for {set k 0} {$k <= $n} {incr k} {
        set xc [expr {$x0 + $k * $pitch + $sdw / 2.0}]
        lappend sdx $xc
        r $dcon [expr {$xc - 0.085}] [expr {$yb + 0.1}] [expr {$xc + 0.085}] [expr {$yt - 0.1}]
        r li [expr {$xc - 0.085}] [expr {$yb + 0.02}] [expr {$xc + 0.085}] [expr {$yt - 0.02}]
        r m1 [expr {$xc - 0.18}] [expr {$yb + 0.04}] [expr {$xc + 0.18}] [expr {$yt - 0.04}]
        r mcon [expr {$xc - 0.085}] [expr {$yb + 0.1}] [expr {$xc + 0.085}] [expr {$yt - 0.1}]
    }

    # Straps sit 0.4 um past the diffusion, clear of the other gates' end caps
    set ytop0 [expr {$yt + 0.4}]
    set ytop1 [expr {$yt + 0.9}]
    set ybot0 [expr {$yb - 0.9}]
    set ybot1 [expr {$yb - 0.4}]
    set gx {}
    set tiex {}
    set top {}
    set bot {}
    for {set k 0} {$k < $n} {incr k} {
        set g0 [expr {$x0 + $sdw + $k * $pitch}]
        set g1 [expr {$g0 + $l}]
        set gc [expr {($g0 + $g1) / 2.0}]
        lappend gx $gc
        r $gate $g0 $yb $g1 $yt
        set net [lindex $gnets $k]
        if {$net eq "D"} {
            # Dummy: poly pad above, tied by li to the outer strip
            r poly $g0 $yb $g1 $ytop1
            r poly $g0 [expr {$yb - 0.13}] $g1 $yb
            set yc [expr {$yt + 0.65}]
            set outer [expr {$k == 0 ? [lindex $sdx 0] : [lindex $sdx end]}]
            r li [expr {min($outer, $gc) - 0.085}] [expr {$yc - 0.165}] [expr {max($outer, $gc) + 0.085}] [expr {$yc + 0.165}]
            r li [expr {$outer - 0.085}] [expr {$yt - 0.1}] [expr {$outer + 0.085}] [expr {$yc}]
            r pc [expr {$gc - 0.085}] [expr {$yc - 0.085}] [expr {$gc + 0.085}] [expr {$yc + 0.085}]
        } elseif {$net eq "T"} {
            # Dummy: poly pad above with its own li, tied by the caller
            r poly $g0 $yb $g1 $ytop1
            r poly $g0 [expr {$yb - 0.13}] $g1 $yb
            set yc [expr {$yt + 0.65}]
            r li [expr {$gc - 0.165}] [expr {$yc - 0.165}] [expr {$gc + 0.165}] [expr {$yc + 0.165}]
            r pc [expr {$gc - 0.085}] [expr {$yc - 0.085}] [expr {$gc + 0.085}] [expr {$yc + 0.085}]
            lappend tiex $gc
        } elseif {$net eq "P"} {
            # Own contact, drawn by the caller
            r poly $g0 $yt $g1 $ytop1
            r poly $g0 [expr {$yb - 0.13}] $g1 $yb
        } elseif {$net eq "E"} {
            r poly $g0 [expr {$yb - 0.13}] $g1 $yb
            r poly $g0 $yt $g1 [expr {$yt + 0.13}]
        } elseif {$net eq $topnet} {
            r poly $g0 $yt $g1 $ytop0
            r poly $g0 [expr {$yb - 0.13}] $g1 $yb
            lappend top $g0 $g1
        } else {
            r poly $g0 $ybot1 $g1 $yb
            r poly $g0 $yt $g1 [expr {$yt + 0.13}]
            lappend bot $g0 $g1
        }
    }
    set strapx {}
    foreach {xs y0 y1} [list $top $ytop0 $ytop1 $bot $ybot0 $ybot1] {
        if {[llength $xs] == 0} { lappend strapx {}; continue }
        set xa [tcl::mathfunc::min {*}$xs]
        set xb [tcl::mathfunc::max {*}$xs]
        lappend strapx [list $xa $xb]
        set yc [expr {($y0 + $y1) / 2.0}]
        r poly $xa $y0 $xb $y1
        r li $xa [expr {$yc - 0.165}] $xb [expr {$yc + 0.165}]
        r m1 $xa $y0 $xb $y1
        foreach {g0 g1} $xs {
            set gc [expr {($g0 + $g1) / 2.0}]
            r pc [expr {$gc - 0.085}] [expr {$yc - 0.085}] [expr {$gc + 0.085}] [expr {$yc + 0.085}]
            r mcon [expr {$gc - 0.085}] [expr {$yc - 0.085}] [expr {$gc + 0.085}] [expr {$yc + 0.085}]
        }
    }
    return [dict create sdx $sdx sdnets $sdnets gx $gx tiex $tiex x0 $x0 x1 $xend yb $yb yt $yt \
        ytop [expr {$yt + 0.65}] ybot [expr {$yb - 0.65}] \
        topx [lindex $strapx 0] botx [lindex $strapx 1]]
}

# m2 bus across a row at height y, with a via on every strip of the net
proc bus {row net y {xa {}} {xb {}}} {
    if {$xa eq {}} { set xa [dict get $row x0] }
    if {$xb eq {}} { set xb [dict get $row x1] }
    hwire m2 $xa $xb $y 0.5
    foreach xc [dict get $row sdx] sdnet [dict get $row sdnets] {
        if {$sdnet eq $net} { via1 $xc $y }
    }
}

# PORTS AND OUTPUT
# pins is a flat list of name {layer x y}, each labelled on a small box of its metal.
proc label_ports {pins} {
    foreach {name pin} $pins {
        lassign $pin layer x y
        box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
        label $name c $layer
    }
}

# The GDS goes to $GDS_OUT, or build/gds/NAME.gds. It is written before the DRC run, which
# leaves Magic in its DRC CIF style.
proc finish_cell {name} {
    select top cell
    set out [expr {[info exists ::env(GDS_OUT)] ? $::env(GDS_OUT) : "build/gds/$name.gds"}]
    file mkdir [file dirname $out]
    gds write $out
    if {[info exists ::env(MEASON_DRC)]} {
        drc style drc(full)
        drc on
        drc check
        drc catchup
        set errors [drc listall why]
        puts "DRC [expr {[llength $errors] / 2}] rules broken"
        foreach {why boxes} $errors {
            puts "  [llength $boxes]: $why  first at [lindex $boxes 0]"
        }
    }
    quit -noprompt
}
