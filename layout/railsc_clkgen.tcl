# Railsc clock generator layout

set top railsc_clkgen
source [file join [file dirname [info script]] paint.tcl]

# Columns west to east: name, channel gaps, NMOS and PMOS as {w l left gate right}
# The upper row holds the master latch and phase 1, the lower row the slave
# latch and phase 2, mirrored about the vss rail. Each delay chain sits next
# to the phase gate that it feeds, so that every node of the loop only joins
# neighbouring columns. The spacer (-) leaves room for the crossings.
set upper {
    c1   4 {0.42 0.15 vss req clock_b}                   {0.84 0.25 vin req clock_b}
    c2   4 {0.42 0.15 master_in clock_b slave_hold}      {0.42 0.25 master_in clock slave_hold}
    c3a  4 {0.84 0.15 vss run master_stack}              {0.42 0.25 vin run master_out}
    c3b  4 {0.84 0.15 master_stack master_in master_out} {0.42 0.25 master_out master_in vin}
    c4   4 {0.42 0.15 vss master_out master_hold}        {0.42 0.25 vin master_out master_hold}
    c5   4 {0.42 0.15 master_hold clock master_in}       {0.42 0.25 master_hold clock_b master_in}
    c6   3 {0.42 0.15 vss run run_b}                     {0.84 0.25 vin run run_b}
    -    3.5 {} {}
    c8   0 {0.42 0.3 vss p2 delay2_a}                    {0.84 0.3 vin p2 delay2_a}
    c9   0 {0.42 0.3 vss delay2_a delay2_b}              {0.84 0.3 vin delay2_a delay2_b}
    c10  0 {0.42 0.3 vss delay2_b delay2_c}              {0.84 0.3 vin delay2_b delay2_c}
    c11  0 {0.42 0.3 vss delay2_c late2}                 {0.84 0.3 vin delay2_c late2}
    c12a 1 {0.42 0.15 vss run_b on1}                     {1.26 0.25 vin run_b gate1_a}
    c12b 1 {0.42 0.15 on1 select2 vss}                   {1.26 0.25 gate1_a select2 gate1_b}
    c12c 1 {0.42 0.15 vss late2 on1}                     {1.26 0.25 gate1_b late2 on1}
    c13  0 {1.0 0.15 vss on1 drive1}                     {2.0 0.25 vin on1 drive1}
    c14a 0 {1.0 0.15 vss drive1 p1}                      {2.0 0.25 vin drive1 p1}
    c14b 0 {1.0 0.15 vss drive1 p1}                      {2.0 0.25 vin drive1 p1}
    c14c 0 {1.0 0.15 vss drive1 p1}                      {2.0 0.25 vin drive1 p1}
}
set lower {
    c1   4 {0.42 0.15 vss clock_b clock}                 {0.84 0.25 vin clock_b clock}
    c2   4 {0.42 0.15 slave_in clock master_out}         {0.42 0.25 slave_in clock_b master_out}
    c3a  4 {0.84 0.15 vss run slave_stack}               {0.42 0.25 vin run select2}
    c3b  4 {0.84 0.15 slave_stack slave_in select2}      {0.42 0.25 select2 slave_in vin}
    c4   4 {0.42 0.15 vss select2 slave_hold}            {0.42 0.25 vin select2 slave_hold}
    c5   4 {0.42 0.15 slave_hold clock_b slave_in}       {0.42 0.25 slave_hold clock slave_in}
    c6   3 {0.42 0.15 vss select2 select1}               {0.84 0.25 vin select2 select1}
    -    3.5 {} {}
    c8   0 {0.42 0.3 vss p1 delay1_a}                    {0.84 0.3 vin p1 delay1_a}
    c9   0 {0.42 0.3 vss delay1_a delay1_b}              {0.84 0.3 vin delay1_a delay1_b}
    c10  0 {0.42 0.3 vss delay1_b delay1_c}              {0.84 0.3 vin delay1_b delay1_c}
    c11  0 {0.42 0.3 vss delay1_c late1}                 {0.84 0.3 vin delay1_c late1}
    c12a 1 {0.42 0.15 vss run_b on2}                     {1.26 0.25 vin run_b gate2_a}
    c12b 1 {0.42 0.15 on2 select1 vss}                   {1.26 0.25 gate2_a select1 gate2_b}
    c12c 1 {0.42 0.15 vss late1 on2}                     {1.26 0.25 gate2_b late1 on2}
    c13  0 {1.0 0.15 vss on2 drive2}                     {2.0 0.25 vin on2 drive2}
    c14a 0 {1.0 0.15 vss drive2 p2}                      {2.0 0.25 vin drive2 p2}
    c14b 0 {1.0 0.15 vss drive2 p2}                      {2.0 0.25 vin drive2 p2}
    c14c 0 {1.0 0.15 vss drive2 p2}                      {2.0 0.25 vin drive2 p2}
}

# Tracks: {level net point...}
# A level is a channel track (0 is level with the NMOS gate heads), the NMOS
# band (n), a feed under the NMOS (mid, low) or the vin rail. A point is
# {column slot}: L or R lane, C gate, N or P head alone, or a via2 offset.
# The phase gates are fed from under the NMOS, and each phase output runs
# over its own vin rail to the crossing, so that no long wire passes over a
# node of the loop.
set upper_tracks {
    {0 clock_b {c1 R} {c2 N} {c1 -0.3}}
    {0 slave_hold {c2 R} {c4 0.615}}
    {0 p2 {c8 -1.4} {c8 C}}
    {0 late2 {c11 R} {c12c C}}
    {1 clock {c1 1.16} {c2 P} {c5 N} {c6 0.7}}
    {1 run_b {c12a C} {c12a 0}}
    {1 select2 {c12b C} {c12b 0}}
    {1 p1 {c14a R} {c14b R} {c14c R} {c14c -0.415}}
    {2 master_in {c2 L} {c3b C} {c5 R}}
    {2 run_b {c6 R} {c8 -2.7}}
    {3 run {c3a C} {c6 C} {c3a 0}}
    {4 master_out {c3b L} {c3b R} {c4 C} {c3b 0.86}}
    {4 master_hold {c4 R} {c5 L}}
    {4 clock_b {c5 P} {c5 0.3}}
    {n on1 {c12b L} {c12c R}}
    {mid run_b {c8 -2.7} {c12a 0}}
    {low select2 {c8 -2.05} {c12b 0}}
    {rail p1 {c8 -0.75} {c14c -0.415}}
}
set lower_tracks {
    {0 clock {c1 R} {c2 N} {c1 1.16}}
    {0 master_out {c2 R} {c3b 0.86}}
    {0 p1 {c8 -0.75} {c8 C}}
    {0 late1 {c11 R} {c12c C}}
    {1 clock_b {c1 C} {c1 -0.3} {c2 P} {c5 N} {c5 0.3}}
    {1 run_b {c12a C} {c12a 0}}
    {1 select1 {c12b C} {c12b 0}}
    {1 p2 {c14a R} {c14b R} {c14c R} {c14c -1.715}}
    {2 slave_in {c2 L} {c3b C} {c5 R}}
    {2 select1 {c6 R} {c8 -3.35}}
    {3 run {c3a C} {c3a 0}}
    {3 select2 {c4 C} {c6 C} {c8 -2.05}}
    {4 select2 {c3b L} {c3b R} {c4 C}}
    {4 slave_hold {c4 R} {c5 L} {c4 0.615}}
    {4 clock {c5 P} {c6 0.7}}
    {n on2 {c12b L} {c12c R}}
    {mid select1 {c8 -3.35} {c12b 0}}
    {rail p2 {c8 -1.4} {c14c -1.715}}
}

# Diffusion straps, drain-to-gate jumpers and gate poly straps
set straps {{N c3a c3b} {P c3a c3b} {N c12a c12b} {P c12a c12b} {P c12b c12c}}
set jumpers {{c8 c9} {c9 c10} {c10 c11} {c12c c13} {c13 c14a}}
set polys {{c14a c14b} {c14b c14c}}

# Set heights above the vss rail
set ntop 1.55
set track0 [expr {$ntop + 0.32}]
set pitch 0.48
proc level {k} { return [expr {$::track0 + $::pitch * $k}] }
proc pbottom {gaps} { return [expr {[level $gaps] + 0.365}] }

# Measure gate heads and contacts
proc head {l} { return [expr {max(0.145, $l / 2.0 - 0.02)}] }
proc contact {l} { return [expr {$l / 2.0 + 0.145}] }

# Draw a device cell, head top, bottom or none
set devices {}
proc device {kind w l head} {
    global top devices
    set key [list $kind $w $l $head]
    if {[dict exists $devices $key]} { return [dict get $devices $key] }
    set cell ${top}_[string index $kind 0][string map {. p} ${w}_$l]$head
    load $cell
    box values 0 0 0 0
    set params [dict create w $w l $l guard 0 topc [expr {$head eq "t"}] botc [expr {$head eq "b"}]]
    sky130::sky130_fd_pr__${kind}_01v8_draw [dict merge [sky130::sky130_fd_pr__${kind}_01v8_defaults] $params]
    box values [um -10] [um -10] [um 10] [um 10]
    select area [string index $kind 0]diff
    set found [list $cell]
    foreach v [select bbox] { lappend found [expr {$v * 0.005}] }
    select clear
    load $top
    dict set devices $key $found
    return $found
}

# Paint with v measured from the vss rail
proc vrect {layer x0 v0 x1 v1} {
    set y0 [expr {$::sign * $v0}]
    set y1 [expr {$::sign * $v1}]
    rect $layer [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
}

# Place the columns
set x 0.6
set previous 0
foreach {name gaps nmos pmos} $upper {
    if {$name eq "-"} {
        set x [expr {$x + $gaps}]
        continue
    }
    set l [expr {max([lindex $nmos 1], [lindex $pmos 1])}]
    set half [expr {max($l / 2.0 + 0.425, [head $l] + 0.47)}]
    set x [expr {$x + $previous + $half}]
    dict set column $name $x
    dict set column $name,gaps $gaps
    dict set column $name,l $l
    set previous $half
}
set xlast [expr {$x + $previous}]

# Find the vin rail and n-well edge
set vtop 0
set pmin 1e9
foreach {name gaps nmos pmos} $upper {
    if {$name eq "-"} continue
    set vtop [expr {max($vtop, [pbottom $gaps] + [lindex $pmos 0])}]
    set pmin [expr {min($pmin, [pbottom $gaps])}]
}
set vrail [expr {$vtop + 0.5}]

# Look up a track height
proc height {k} {
    if {[string is integer $k]} { return [level $k] }
    return [dict get [dict create rail $::vrail n [expr {$::ntop - 0.25}] mid 0.78 low 0.3] $k]
}

# Look up a point
proc point {name slot} {
    set xc [dict get $::column $name]
    set lane [expr {[head [dict get $::column $name,l]] + 0.27}]
    if {[string is double $slot]} { return [expr {$xc + $slot}] }
    return [dict get [dict create L [expr {$xc - $lane}] R [expr {$xc + $lane}] C $xc N $xc P $xc] $slot]
}

# Draw one row
set crossings {}
proc row {sign columns tracks} {
    global column ntop vrail crossings straps jumpers polys
    set ::sign $sign
    set need {}

    # Place the devices, heads toward the channel
    foreach {name gaps nmos pmos} $columns {
        if {$name eq "-"} continue
        set xc [dict get $column $name]
        lassign $nmos w l
        lassign [device nfet $w $l [expr {$sign > 0 ? "t" : "b"}]] cell x0 y0 x1 y1
        set edge [expr {$sign > 0 ? $y1 : $y0}]
        place $cell [expr {$xc - ($x0 + $x1) / 2.0}] [expr {$sign * $ntop - $edge}]
        lassign $pmos w l
        lassign [device pfet $w $l [expr {$gaps == 0 ? "n" : ($sign > 0 ? "b" : "t")}]] cell x0 y0 x1 y1
        set edge [expr {$sign > 0 ? $y0 : $y1}]
        place $cell [expr {$xc - ($x0 + $x1) / 2.0}] [expr {$sign * [pbottom $gaps] - $edge}]
        dict set info $name [list $gaps $nmos $pmos]
    }

    # Paint the tracks and their vias
    foreach track $tracks {
        set points [lassign $track k net]
        set v [height $k]
        set layer [expr {$k eq "rail" ? "m3" : "m2"}]
        set xmin 1e9
        set xmax -1e9
        foreach point $points {
            lassign $point name slot
            set xv [point $name $slot]
            if {[string is double $slot]} {
                if {$layer eq "m2"} {
                    vrect via2 [expr {$xv - 0.14}] [expr {$v - 0.14}] [expr {$xv + 0.14}] [expr {$v + 0.14}]
                }
                lappend crossings [list $net $xv [expr {$sign * $v}]]
                set reach 0.185
            } else {
                vrect via1 [expr {$xv - 0.13}] [expr {$v - 0.13}] [expr {$xv + 0.13}] [expr {$v + 0.13}]
                dict lappend need $name,$slot [list $net $v]
                set reach 0.13
            }
            set xmin [expr {min($xmin, $xv - $reach)}]
            set xmax [expr {max($xmax, $xv + $reach)}]
        }
        vrect $layer $xmin [expr {$v - 0.16}] $xmax [expr {$v + 0.16}]
    }

    # Run sources to the rails and drains to their tracks
    foreach {name gaps nmos pmos} $columns {
        if {$name eq "-"} continue
        set xc [dict get $column $name]
        lassign $nmos nw nl nleft ngate nright
        lassign $pmos pw pl pleft pgate pright
        set pb [pbottom $gaps]
        set h [head [expr {max($nl, $pl)}]]
        foreach side {-1 1} slot {L R} nnet [list $nleft $nright] pnet [list $pleft $pright] {
            set xn [expr {$xc + $side * [contact $nl]}]
            set xp [expr {$xc + $side * [contact $pl]}]
            set lx0 [expr {$xc + $side * ($h + 0.14)}]
            set lx1 [expr {$xc + $side * ($h + 0.40)}]
            if {$nnet eq "vss"} {
                vrect m1 [expr {$xn - 0.115}] 0.3 [expr {$xn + 0.115}] [expr {$ntop - $nw + 0.1}]
            }
            if {$pnet eq "vin"} {
                vrect m1 [expr {$xp - 0.115}] [expr {$pb + $pw - 0.1}] [expr {$xp + 0.115}] [expr {$vrail - 0.25}]
            }
            if {$nnet eq $pnet} {
                vrect m1 $lx0 [expr {$ntop - 0.41}] $lx1 [expr {$pb + 0.3}]
                continue
            }
            foreach wanted [expr {[dict exists $need $name,$slot] ? [dict get $need $name,$slot] : {}}] {
                lassign $wanted net v
                if {$net eq $nnet} {
                    vrect m1 $lx0 [expr {$ntop - 0.41}] $lx1 [expr {$v + 0.16}]
                } elseif {$net eq $pnet} {
                    vrect m1 $lx0 [expr {$v - 0.16}] $lx1 [expr {$pb + 0.3}]
                } else {
                    error "$net has no lane at $name $slot"
                }
            }
        }

        # Join the gates across the channel
        # A column with no gaps has no PMOS head, so poly carries its gate
        # across and only the NMOS head is contacted.
        set padn [expr {$ntop + 0.16}]
        set padp [expr {[level $gaps] + 0.16}]
        if {$ngate eq $pgate && $gaps > 0} {
            vrect m1 [expr {$xc - $h}] $padn [expr {$xc + $h}] $padp
        } elseif {$ngate eq $pgate} {
            set g [expr {max($nl, $pl) / 2.0}]
            vrect poly [expr {$xc - $g}] [expr {$ntop + 0.3}] [expr {$xc + $g}] [expr {$pb - 0.05}]
        }
        foreach slot {N P C} {
            if {![dict exists $need $name,$slot]} continue
            foreach wanted [dict get $need $name,$slot] {
                set v [lindex $wanted 1]
                if {$slot eq "N" || ($slot eq "C" && $gaps == 0)} {
                    vrect m1 [expr {$xc - $h}] $padn [expr {$xc + $h}] [expr {$v + 0.16}]
                } elseif {$slot eq "P"} {
                    vrect m1 [expr {$xc - $h}] [expr {$v - 0.16}] [expr {$xc + $h}] $padp
                }
            }
        }
    }

    # Strap neighbouring diffusions
    foreach strap $straps {
        lassign $strap type west east
        set v0 [expr {$type eq "N" ? $ntop - 0.41 : [pbottom [dict get $column $east,gaps]]}]
        set v1 [expr {$type eq "N" ? $ntop : $v0 + 0.3}]
        set l0 [lindex [dict get $info $west] [expr {$type eq "N" ? 1 : 2}] 1]
        set l1 [lindex [dict get $info $east] [expr {$type eq "N" ? 1 : 2}] 1]
        vrect m1 [expr {[dict get $column $west] + [contact $l0] - 0.115}] $v0 \
            [expr {[dict get $column $east] - [contact $l1] + 0.115}] $v1
    }

    # Jump drains to the next head
    foreach jumper $jumpers {
        lassign $jumper west east
        vrect m1 [point $west R] [expr {$ntop + 0.18}] [point $east C] [expr {$ntop + 0.37}]
    }

    # Join the buffer gates in poly
    # The drain lanes cross over the poly, and each head that poly reaches
    # alone gets a larger pad to meet the m1 minimum area.
    foreach join $polys {
        lassign $join west east
        vrect poly [point $west C] [expr {$ntop + 0.2}] [point $east C] [expr {$ntop + 0.35}]
        set h [head [dict get $column $east,l]]
        vrect m1 [expr {[point $east C] - $h}] [expr {$ntop + 0.16}] [expr {[point $east C] + $h}] [expr {$ntop + 0.45}]
    }
}

row 1 $upper $upper_tracks
row -1 $lower $lower_tracks

# Join each net's via2 column on m3
set groups {}
foreach crossing $crossings {
    lassign $crossing net xv y
    dict lappend groups "$net [format %.3f $xv]" $y
}
dict for {key ys} $groups {
    lassign $key net xv
    if {[llength $ys] < 2} { error "$net has a lone via2 at $xv" }
    rect m3 [expr {$xv - 0.17}] [expr {[tcl::mathfunc::min {*}$ys] - 0.165}] \
        [expr {$xv + 0.17}] [expr {[tcl::mathfunc::max {*}$ys] + 0.165}]
}

# Strap the vin rails together
set xstrap [expr {$xlast + 0.4}]
set xend [expr {$xstrap + 0.5}]
rect m2 [expr {$xstrap - 0.2}] [expr {-$vrail - 0.25}] [expr {$xstrap + 0.2}] [expr {$vrail + 0.25}]

# Draw the rails, taps and n-wells
rect m1 0 -0.3 $xend 0.3
box values [um 0.2] [um -0.085] [um [expr {$xend - 0.2}]] [um 0.085]
sky130::subconn_draw
via mcon 0.3 -0.085 [expr {$xend - 0.3}] 0.085
foreach sign {1 -1} {
    set ::sign $sign
    vrect m1 0 [expr {$vrail - 0.25}] $xend [expr {$vrail + 0.25}]
    vrect nsc 0.4 [expr {$vrail - 0.085}] [expr {$xend - 0.4}] [expr {$vrail + 0.085}]
    vrect li 0.32 [expr {$vrail - 0.085}] [expr {$xend - 0.32}] [expr {$vrail + 0.085}]
    vrect nsd 0.28 [expr {$vrail - 0.205}] [expr {$xend - 0.28}] [expr {$vrail + 0.205}]
    vrect mcon 0.5 [expr {$vrail - 0.085}] [expr {$xend - 0.5}] [expr {$vrail + 0.085}]
    vrect nwell 0 [expr {$pmin - 0.31}] $xend [expr {$vrail + 0.4}]
    vrect via1 [expr {$xstrap - 0.13}] [expr {$vrail - 0.13}] [expr {$xstrap + 0.13}] [expr {$vrail + 0.13}]
}

# Label the ports
set index 0
foreach {net layer xl yl} [list \
    req m1 [dict get $column c1] [level 2] \
    run m2 [dict get $column c4] [level 3] \
    p1 m2 [dict get $column c14b] [level 1] \
    p2 m2 [dict get $column c14b] [expr {-[level 1]}] \
    vin m1 [dict get $column c1] $vrail \
    vss m1 [dict get $column c1] 0] {
    box values [um [expr {$xl - 0.1}]] [um [expr {$yl - 0.1}]] [um [expr {$xl + 0.1}]] [um [expr {$yl + 0.1}]]
    label $net c $layer
    port make [incr index]
}

write_layout
quit -noprompt
