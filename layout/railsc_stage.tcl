# Railsc power stage layout

set top railsc_stage
set check [expr {[info exists env(LAYOUT_CHECK)] && $env(LAYOUT_CHECK) eq "1"}]
source [file join [file dirname [info script]] paint.tcl]

# Supply rails along the bottom edge, m4
set rails {vss {0 8} vin {10 18} vout {20 28} p1 {30 32} p2 {33 35}}

# Run an m3 strap down from ytop to a rail and drop a via3 onto it
proc drop {net x0 x1 ytop} {
    lassign [dict get $::rails $net] r0 r1
    rect m3 $x0 [expr {$r0 + 0.3}] $x1 $ytop
    via via3 [expr {$x0 + 0.1}] [expr {$r0 + 0.4}] [expr {$x1 - 0.1}] [expr {$r1 - 0.4}]
}

# Draw one transistor from the kit generator in its own cell and join its
# fingers: the columns of parity "up" on an m2 strap above the centre line,
# the others on an m2 strap below it, the gates on m1 to a bar on side
# "gate". The ring gets m1 on the other side and an m1 tail to a via stack
# below its corner. Returns the cell's local geometry.
proc mos {cell kind wf l nf up gate} {
    set tail [expr {$up ne "all"}]
    load $cell
    box values 0 0 0 0
    set ring [expr {$gate eq "e" ? "w" : "e"}]
    set params [dict create w $wf l $l nf $nf guard 1 gate_to_polycont 0.5 \
        viagl [expr {$ring eq "w" ? 100 : 0}] viagr [expr {$ring eq "e" ? 100 : 0}] \
        viagt 0 viagb 0]
    set defaults [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    sky130::sky130_fd_pr__${kind}_01v8_draw [dict merge $defaults $params]

    # Finger pitch as the generator rounds it
    set he [expr {$l / 2.0}]
    if {$nf > 1 && $he < 0.0925} { set he 0.0925 }
    set half [expr {[snap5 [expr {$he + 0.0001}]] + 0.145}]
    set pitch [expr {2 * $half}]
    set hw [expr {$wf / 2.0}]
    set yt [expr {$hw + 0.5}]
    set rx [expr {($nf * $pitch + 0.29) / 2.0 + 0.425}]
    set ry [expr {$yt + 0.51}]
    set sign [expr {$gate eq "e" ? 1 : -1}]

    # Columns on the two straps
    set upper {}
    set lower {}
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {($j - $nf / 2.0) * $pitch}]
        if {$up eq "all" || ($j % 2 == 1) == ($up eq "odd")} {
            lappend upper $x
        } else {
            lappend lower $x
        }
    }
    set straps [list upper $upper lower $lower]
    if {$up eq "all"} { set straps [list upper $upper] }
    set boxes {}

    # Wide straps, over 3 um each way, need 0.28 um between them (met2.3b)
    set split [expr {$hw > 3.2 && $nf * $pitch + 0.36 > 3.0 ? 0.14 : 0.1}]
    foreach {name cols} $straps {
        if {$up eq "all"} {
            # Decoupling fingers: many straps over the full height
            set levels {}
            for {set y [expr {-$hw + 2.0}]} {$y < $hw - 2.5} {set y [expr {$y + 20.0}]} {
                lappend levels [list $y [expr {$y + 1.2}]]
            }
        } elseif {$name eq "upper"} {
            set levels [list [list $split [expr {$hw - 0.1}]]]
        } else {
            set levels [list [list [expr {0.1 - $hw}] -$split]]
        }
        foreach level $levels {
            lassign $level y0 y1
            set xa [expr {[lindex $cols 0] - 0.18}]
            set xb [expr {[lindex $cols end] + 0.18}]
            rect m2 $xa $y0 $xb $y1
            foreach x $cols {
                rect m1 [expr {$x - 0.18}] [expr {$y0 + 0.05}] [expr {$x + 0.18}] [expr {$y1 - 0.05}]
                rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.05}] [expr {$x + 0.13}] [expr {$y1 - 0.05}]
            }
            lappend boxes $name [list $xa $y0 $xb $y1]
        }
    }

    # Gate rows on m1 and the bar that joins them outside the ring
    set xfar [expr {$sign * ($rx + 1.1)}]
    set xnear [expr {-$sign * ($rx - 0.57 - $half)}]
    if {$up eq "all"} {
        # Wide gates are contacted on both ends; the rows span all fingers
        set xnear [expr {-$sign * ($rx - 0.57 - $half - 0.3)}]
    }
    foreach y [list $yt [expr {-$yt}]] {
        rect m1 [expr {min($xnear, $xfar)}] [expr {$y - 0.2}] [expr {max($xnear, $xfar)}] [expr {$y + 0.2}]
    }
    set xbar0 [expr {$sign * ($rx + 0.6)}]
    rect m1 [expr {min($xbar0, $xfar)}] [expr {-$yt - 0.2}] [expr {max($xbar0, $xfar)}] [expr {$yt + 0.2}]

    # Ring tail to a via stack below the ring corner. The decoupling device
    # has none, since m3 over it is the array's bottom plate.
    set xr [expr {-$sign * $rx}]
    set xs [expr {-$sign * ($rx + 0.4)}]
    set ys [expr {-$ry - 0.8}]
    if {$tail} {
        rect m1 [expr {min($xr - 0.115, $xs - 0.26)}] [expr {$ys - 0.26}] [expr {max($xr + 0.115, $xs + 0.26)}] [expr {-$ry + 0.3}]
        stack $xs $ys
    }

    load $::top
    return [dict create rx $rx ry $ry hw $hw yt $yt straps $boxes \
        xbar [expr {$sign * ($rx + 0.6)}] xbar1 [expr {$sign * ($rx + 1.1)}] xstack $xs ystack $ys \
        outer [expr {$rx + 0.27}] outery [expr {$ry + 0.27}]]
}

# Shift a local strap box to a placement
proc strap {geo name x y} {
    lassign [dict get $geo straps $name] x0 y0 x1 y1
    return [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
}

# Devices. Finger widths are rounded to 10 nm so that every edge stays on
# the grid; each switch's total stays within 0.2% of the schematic.
set nfets {}
set cells {}
proc device {name kind wf l nf up gate} {
    set cell ${::top}_$name
    dict set ::cells $name [mos $cell $kind $wf $l $nf $up $gate]
    dict set ::cells $name kind $kind
    dict set ::cells $name cell $cell
}

# Switches in fingers of 6.5 to 8 um, since every finger adds a poly contact
# and gate row length to its gate net
device s1 pfet 7.76 0.15 8 odd e
device s2 pfet 7.66 0.15 24 odd e
device s3 nfet 8.0 0.15 4 odd e
device s4 nfet 7.0 0.15 6 odd e
device s5 nfet 6.5 0.15 4 odd e

# Driver devices
foreach {name kind wf nf} {
    n12 nfet 1.2 1   p20 pfet 2.0 1
    d1n2 nfet 2.25 1 d1p2 pfet 3.65 1  d1n3 nfet 3.1 1  d1p3 pfet 3.88 2
    d2n2 nfet 3.15 1 d2p2 pfet 2.5 2   d2n3 nfet 2.98 2 d2p3 pfet 7.43 2
    d3n2 nfet 1.85 1 d3p2 pfet 2.95 1
    d4n2 nfet 2.2 1  d4p2 pfet 3.55 1
    d5n2 nfet 1.75 1 d5p2 pfet 2.8 1
} {
    set l [expr {$kind eq "pfet" ? 0.18 : 0.15}]
    device $name $kind $wf $l $nf odd [expr {$kind eq "pfet" ? "w" : "e"}]
}
device decap pfet 320 10 2 all w

# MIM unit of the flying and decoupling arrays
load ${top}_mim
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 30 l 30}]
load $top
box values 0 0 0 0

# Placement of the arrays
set pitchx 33.2
set pitchy 31.6
set ya 80.0
set ybus {b {76 80} t {68 74}}
set x1 12.0
set x2 [expr {$x1 + 5 * $pitchx + 8.0}]
set x3 [expr {$x2 + 5 * $pitchx + 8.0}]

# Draw an array of MIM units with columns joined on m3 and m4, each column
# strapped straight down to the m3 bottom bus and the m4 top bus. The
# generator centres the unit with its bottom-plate contact, so the plates sit
# 0.73 um west of the cell origin.
proc mimarray {x0 cols rows bnet} {
    global pitchx pitchy ya ybus top
    for {set c 0} {$c < $cols} {incr c} {
        set xc [expr {$x0 + 15.93 + $c * $pitchx}]
        for {set r 0} {$r < $rows} {incr r} {
            set yc [expr {$ya + 15.2 + $r * $pitchy}]
            place ${top}_mim $xc $yc
        }
        set ylast [expr {$ya + 15.2 + ($rows - 1) * $pitchy}]
        rect m3 [expr {$xc - 15.93}] [lindex [dict get $ybus b] 0] [expr {$xc + 14.47}] [expr {$ylast - 15.2}]
        rect m4 [expr {$xc - 15.535}] [lindex [dict get $ybus t] 0] [expr {$xc + 14.075}] [expr {$ylast - 14.805}]
    }
}
mimarray $x1 5 11 b1
mimarray $x2 5 11 b2
mimarray $x3 6 12 vss
set xend [expr {$x3 + 6 * $pitchx + 10.0}]

# Buses under each array; the top bus sits below the bottom bus so that
# switch straps for t nets end on it while b straps pass to the m3 bus
proc buses {x0 x1 which} {
    global ybus
    lassign [dict get $ybus $which] y0 y1
    rect [expr {$which eq "b" ? "m3" : "m4"}] $x0 $y0 $x1 $y1
}

# Rails
foreach {net span} $rails {
    rect m4 0 [lindex $span 0] $xend [lindex $span 1]
}

# Place a switch with its driver chain to the east. Rows run from the first
# stage at the bottom to the last stage level with the switch. Returns the
# x of the group's east edge.
proc group {switch x ys stages up down ringnet input {deep 0}} {
    global cells nfets
    set sw [dict get $cells $switch]
    set xs [expr {$x + [dict get $sw outer] + 0.8}]
    place [dict get $sw cell] $xs $ys
    if {$deep} {
        # S3 sits in a p-well inside deep n-well, tied to vin by the kit's ring
        set mx [expr {[dict get $sw rx] + 2.0}]
        set my [expr {[dict get $sw ry] + 2.2}]
        box values [um [expr {$xs - $mx}]] [um [expr {$ys - $my}]] [um [expr {$xs + $mx}]] [um [expr {$ys + $my}]]
        sky130::deep_nwell_draw
        set xt [expr {$xs - $mx - 0.03}]
        set yt [expr {$ys - $my + 3.0}]
        via mcon [expr {$xt - 0.085}] $yt [expr {$xt + 0.085}] [expr {$yt + 1.0}]
        rect m1 [expr {$xt - 0.8}] $yt [expr {$xt + 0.145}] [expr {$yt + 1.0}]
        stack [expr {$xt - 0.5}] [expr {$yt + 0.5}]
        drop vin [expr {$xt - 0.8}] [expr {$xt - 0.2}] [expr {$yt + 0.8}]
    } elseif {[dict get $sw kind] eq "nfet"} {
        lappend nfets [list $xs $ys [dict get $sw outer] [dict get $sw outery]]
    }

    # Ring strap and the strap from the lower columns
    drop $ringnet [expr {$xs + [dict get $sw xstack] - 0.3}] [expr {$xs + [dict get $sw xstack] + 0.3}] \
        [expr {$ys + [dict get $sw ystack] + 0.3}]
    lassign [strap $sw lower $xs $ys] lx0 ly0 lx1 ly1
    lassign [strap $sw upper $xs $ys] ux0 uy0 ux1 uy1
    if {$down ne ""} {
        via via2 [expr {$lx0 + 0.1}] [expr {$ly0 + 0.12}] [expr {$lx1 - 0.1}] [expr {$ly1 - 0.18}]
        drop $down $lx0 $lx1 [expr {$ly1 - 0.12}]
        rise $up $ux0 $ux1 [expr {$uy0 + 0.12}]
        via via2 [expr {$ux0 + 0.1}] [expr {$uy0 + 0.18}] [expr {$ux1 - 0.1}] [expr {$uy1 - 0.12}]
    } else {
        # Both ends rise (S2): upper columns on the west half, lower on the east
        set xm [expr {($ux0 + $ux1) / 2.0}]
        via via2 [expr {$ux0 + 0.1}] [expr {$uy0 + 0.18}] [expr {$xm - 0.4}] [expr {$uy1 - 0.12}]
        rise [lindex $up 0] $ux0 [expr {$xm - 0.3}] [expr {$uy0 + 0.12}]
        via via2 [expr {$xm + 0.4}] [expr {$ly0 + 0.12}] [expr {$lx1 - 0.1}] [expr {$ly1 - 0.12}]
        rise [lindex $up 1] [expr {$xm + 0.3}] $lx1 [expr {$ly0 + 0.06}]
    }

    # Driver columns: n devices aligned on their west stacks, p devices on
    # their east stacks, gates joined in the gap between them
    set xg [expr {$xs + [dict get $sw xbar1]}]
    set xvss [expr {$xg + 1.5 + 3.0 * $deep}]
    set nwide 0
    set pwide 0
    foreach {n p} $stages {
        set nwide [expr {max($nwide, 2 * [dict get $cells $n rx] + 1.6)}]
        set pwide [expr {max($pwide, 2 * [dict get $cells $p rx] + 1.6)}]
    }
    set xc [expr {$xvss + $nwide + 0.9}]
    set xvin [expr {$xc + 0.9 + $pwide}]

    # Row heights, last stage first
    set count [expr {[llength $stages] / 2}]
    set rows {}
    set y $ys
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set n [lindex $stages [expr {2 * $i}]]
        set p [lindex $stages [expr {2 * $i + 1}]]
        set h [expr {max([dict get $cells $n outery], [dict get $cells $p outery])}]
        if {$i < $count - 1} { set y [expr {$y - $below - $h - 1.2}] }
        set rows [linsert $rows 0 [list $n $p $y]]
        set below $h
    }

    # Supply drops for the driver columns
    set ytopn [expr {$ys + 0.5}]
    drop vss [expr {$xvss - 0.3}] [expr {$xvss + 0.3}] $ytopn
    drop vin [expr {$xvin - 0.3}] [expr {$xvin + 0.3}] $ytopn

    set nwell {}
    set side 1
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rows $i] n p y
        set gn [dict get $cells $n]
        set gp [dict get $cells $p]
        set xn [expr {$xvss - [dict get $gn xstack]}]
        set xp [expr {$xvin - [dict get $gp xstack]}]
        place [dict get $gn cell] $xn $y
        place [dict get $gp cell] $xp $y
        lappend nfets [list $xn $y [dict get $gn outer] [dict get $gn outery]]
        lappend nwell [list [expr {$xp - [dict get $gp outer]}] [expr {$y - [dict get $gp outery]}] \
            [expr {$xp + [dict get $gp outer]}] [expr {$y + [dict get $gp outery]}]]

        # Sources to the supply columns
        lassign [strap $gn lower $xn $y] a0 b0 a1 b1
        rect m2 [expr {$xvss - 0.3}] $b0 $a1 $b1
        via via2 [expr {$xvss - 0.2}] [expr {$b0 + 0.05}] [expr {$xvss + 0.2}] [expr {$b1 - 0.05}]
        lassign [strap $gp lower $xp $y] a0 b0 a1 b1
        rect m2 $a0 $b0 [expr {$xvin + 0.3}] $b1
        via via2 [expr {$xvin - 0.2}] [expr {$b0 + 0.05}] [expr {$xvin + 0.2}] [expr {$b1 - 0.05}]

        # Gates joined across the gap
        set gx0 [expr {$xn + [dict get $gn xbar]}]
        set gx1 [expr {$xp + [dict get $gp xbar]}]
        rect m1 $gx0 [expr {$y - 0.5}] $gx1 [expr {$y - 0.1}]

        # Drains joined across the gap, on a strap no taller than 0.6 um
        set top [expr {min([dict get $gn hw], [dict get $gp hw], 0.7) - 0.1}]
        lassign [strap $gn upper $xn $y] a0 b0 a1 b1
        lassign [strap $gp upper $xp $y] c0 d0 c1 d1
        rect m2 $a0 [expr {$y + 0.1}] $c1 [expr {$y + $top}]

        # Input from the rail or the stage below, output to the stage above
        set xin [expr {$xc + $side * 0.45}]
        set xout [expr {$xc - $side * 0.45}]
        stack $xin [expr {$y - 0.3}] 0.15
        if {$i == 0} {
            drop $input [expr {$xin - 0.3}] [expr {$xin + 0.3}] [expr {$y - 0.1}]
        } else {
            rect m3 [expr {$xin - 0.25}] $previous [expr {$xin + 0.25}] [expr {$y - 0.1}]
        }
        if {$i < $count - 1} {
            via via2 [expr {$xout - 0.15}] [expr {$y + 0.15}] [expr {$xout + 0.15}] [expr {$y + $top - 0.05}]
            set previous [expr {$y + 0.1}]
        } else {
            # Last stage drives the switch gate bar
            rect m2 [expr {$xs + [dict get $sw xbar]}] $b0 $a0 $b1
            via via1 [expr {$xs + [dict get $sw xbar] + 0.05}] [expr {$b0 + 0.05}] \
                [expr {$xs + [dict get $sw xbar] + 0.4}] [expr {$b1 - 0.05}]
        }
        set side [expr {-$side}]
    }

    # One n-well over the driver p devices
    set wx0 1e9; set wy0 1e9; set wx1 -1e9; set wy1 -1e9
    foreach b $nwell {
        lassign $b a0 b0 a1 b1
        set wx0 [expr {min($wx0, $a0)}]; set wy0 [expr {min($wy0, $b0)}]
        set wx1 [expr {max($wx1, $a1)}]; set wy1 [expr {max($wy1, $b1)}]
    }
    rect nwell $wx0 $wy0 $wx1 $wy1
    return [expr {$xvin + 1.0}]
}

# Run an m3 strap up from ybottom to a bus: a via3 onto an m4 top bus, or
# straight into an m3 bottom bus
proc rise {net x0 x1 ybottom} {
    global ybus
    if {[string index $net 0] eq "t"} {
        lassign [dict get $ybus t] y0 y1
        rect m3 $x0 $ybottom $x1 [expr {$y1 - 0.5}]
        via via3 [expr {$x0 + 0.1}] [expr {$y0 + 0.6}] [expr {$x1 - 0.1}] [expr {$y1 - 0.6}]
    } else {
        lassign [dict get $ybus b] y0 y1
        rect m3 $x0 $ybottom $x1 [expr {$y0 + 2.0}]
    }
}

# Switch strip: S5, S4, S1 under C1, S2 on the boundary, S3, S7, S6 under C2.
# S4 and S7 use the same cells, as do S5 and S6.
set ys 60.0
set x [expr {$x1 + 2.0}]
set x [group s5 $x $ys {n12 p20 d5n2 d5p2} b1 vss vss p2]
set x [group s4 [expr {$x + 3.0}] $ys {n12 p20 d4n2 d4p2} b1 vout vss p1]
set x [group s1 [expr {$x + 3.0}] $ys {n12 p20 d1n2 d1p2 d1n3 d1p3} t1 vin vin p1]
set xs1end $x

# S2 straddles the gap between the arrays
set s2 [dict get $cells s2]
set xmid [expr {($x1 + 5 * $pitchx + $x2) / 2.0}]
set xg2 [expr {$xmid - [dict get $s2 outer] - 0.8}]
if {$xg2 < $xs1end + 3.0} { error "S2 overlaps the S1 group" }
set x [group s2 $xg2 $ys {n12 p20 d2n2 d2p2 d2n3 d2p3} {t1 t2} "" vin p2]
set x [group s3 [expr {$x + 6.0}] $ys {n12 p20 d3n2 d3p2} t2 vout vout p1 1]
set x [group s4 [expr {$x + 3.0}] $ys {n12 p20 d4n2 d4p2} b2 vout vss p2]
set x [group s5 [expr {$x + 3.0}] $ys {n12 p20 d5n2 d5p2} b2 vss vss p1]
if {$x > $x3 - 2.0} { error "switch strip runs under the decoupling array" }

# Buses of the flying arrays; t1 and t2 part over the middle of S2
set c1end [expr {$x1 + 4 * $pitchx + 30.4}]
set c2end [expr {$x2 + 4 * $pitchx + 30.4}]
buses $x1 $c1end b
buses $x1 [expr {$xmid - 0.3}] t
buses $x2 $c2end b
buses [expr {$xmid + 0.3}] $c2end t

# Decoupling array buses and their drops to the rails
set cdend [expr {$x3 + 5 * $pitchx + 30.4}]
buses $x3 $cdend b
buses $x3 $cdend t
drop vss [expr {$cdend - 4.0}] $cdend 80.0
via via3 [expr {$x3 + 0.1}] 68.6 [expr {$x3 + 5.9}] 73.4
drop vout $x3 [expr {$x3 + 6.0}] 73.5

# Decoupling gates under the decoupling array, eight devices of two fingers
# each, so that no p-diffusion is 15 um or more from an n-tap (LU.3)
set decap [dict get $cells decap]
set rxd [dict get $decap rx]
set ryd [dict get $decap ry]
set pitchd 23.5
set xd0 [expr {$x3 + $rxd + 2.0}]
set yd [expr {$ya + 189.0}]
set xspine [expr {$xd0 + 7 * $pitchd + $rxd + 1.0}]
set ygrid [expr {$yd - $ryd - 2.0}]
for {set i 0} {$i < 8} {incr i} {
    set xd [expr {$xd0 + $i * $pitchd}]
    place [dict get $decap cell] $xd $yd

    # Gate bar down to a common m1 row below the rings
    set xb [expr {$xd - $rxd - 0.85}]
    rect m1 [expr {$xb - 0.25}] $ygrid [expr {$xb + 0.25}] [expr {$yd - [dict get $decap yt]}]

    # Ring m1 onto every strap
    foreach {key b} [dict get $decap straps] {
        lassign $b a0 b0 a1 b1
        via via1 [expr {$xd + $rxd - 0.13}] [expr {$yd + $b0 + 0.1}] [expr {$xd + $rxd + 0.13}] [expr {$yd + $b1 - 0.1}]
    }
}
set outerd [dict get $decap outer]
rect nwell [expr {$xd0 - $outerd}] [expr {$yd - $ryd - 0.27}] [expr {$xd0 + 7 * $pitchd + $outerd}] [expr {$yd + $ryd + 0.27}]
set xgd [expr {$xd0 - $rxd - 0.85}]
rect m1 [expr {$xgd - 0.25}] [expr {$ygrid - 0.5}] [expr {$xspine - 2.0}] $ygrid

# Gates (vout) down to the m4 bus through a stack
rect m1 [expr {$xgd - 0.25}] 70.0 [expr {$xgd + 0.25}] $ygrid
via via1 [expr {$xgd - 0.2}] 70.4 [expr {$xgd + 0.2}] 71.6
via via2 [expr {$xgd - 0.2}] 70.4 [expr {$xgd + 0.2}] 71.6
via via3 [expr {$xgd - 0.2}] 70.4 [expr {$xgd + 0.2}] 71.6

# Channel and well (vin): straps across all eight devices to an m2 spine
# east of the last ring, which drops to the rail
set ytop -1e9
foreach {key b} [dict get $decap straps] {
    lassign $b a0 b0 a1 b1
    rect m2 [expr {$xd0 + $a0}] [expr {$yd + $b0}] [expr {$xspine + 1.0}] [expr {$yd + $b1}]
    set ytop [expr {max($ytop, $yd + $b1)}]
}
rect m2 $xspine 65.0 [expr {$xspine + 1.0}] $ytop
via via2 [expr {$xspine + 0.1}] 65.1 [expr {$xspine + 0.9}] 65.9
drop vin $xspine [expr {$xspine + 1.0}] 66.0
if {$xspine + 1.0 > $x3 + 5 * $pitchx + 30.4 - 4.5} { error "decoupling spine runs into the vss drop" }

# Substrate tie at the west end
box values [um 3.0] [um 40.0] [um 5.0] [um 40.34]
sky130::subconn_draw
via mcon 3.3 40.085 4.7 40.255
stack 4.0 40.17 0.15
drop vss 3.7 4.3 40.4

# Ports on the rails
set index 0
foreach net {p1 p2 vout vin vss} {
    lassign [dict get $rails $net] y0 y1
    box values [um 0.5] [um $y0] [um 2.5] [um $y1]
    label $net c m4
    port make [incr index]
}

if {$check} {
    # Check copy: cut the substrate under every n-device ring, so that a ring
    # without its own strap to vss extracts as a separate net
    flatten ${top}_check
    load ${top}_check
    foreach ring $nfets {
        lassign $ring x y ox oy
        rect isosub [expr {$x - $ox - 0.1}] [expr {$y - $oy - 0.1}] [expr {$x + $ox + 0.1}] [expr {$y + $oy + 0.1}]
    }
    cd $out
    extract no all
    extract all
    ext2spice lvs
    ext2spice -o ${top}_check.spice
    puts "layout: extracted the check copy to $out/${top}_check.spice"
} else {
    write_layout
}
quit -noprompt
