# Railsc light-load block layout

set top railsc_lightload
source [file join [file dirname [info script]] paint.tcl]

# Every device is 0.42 um wide. A strip is one generator call with nf
# gates in a row: its row, the x of its first column, l, then its flip
# (nf > 1) or the side of its one gate contact (nf = 1), and the nets of
# its columns and gates in turn. Strips that share an end column overlap on
# it. The generator contacts even gates below and odd gates above, and a
# flipped strip has them the other way round. A column may name the
# channel it leaves by (net/A).
set strips {}
proc strip {args} { lappend ::strips $args }

# Pass devices to the latches
strip n 8.20 0.15 down {first1_set light_b first1}
strip n 9.20 0.15 down {count1 light_b count1_set}
strip n 10.20 0.15 down {slot light_b slot_set}

# Decision gate
strip p 11.26 0.15 down {decide decide_b vin}
strip p 12.26 0.15 down {decide_b slot dstack}
strip p 13.26 0.25 0 {dstack light_b vin run decide_b}
strip n 11.26 0.15 1 {decide decide_b vss run dfoot}
strip n 12.22 0.15 1 {dfoot slot decide_b light_b dfoot}
strip n 13.80 0.15 1 {vss slot lstk primed lfoot}

# Latches light, primed and armed, each fed from the one to its right
strip p 14.90 0.25 down {light/C light_b vin}
strip p 15.44 0.25 down {vin clear_b light_b}
strip p 15.98 0.15 1 {light_b light ltop primed vin}
strip n 15.47 0.15 1 {light_b clear_b lfoot light vss light_b light/A}
strip p 18.42 0.25 down {primed/C primed_b vin}
strip p 18.96 0.25 down {vin clear_b primed_b}
strip p 19.50 0.15 1 {primed_b primed rtop armed vin}
strip n 18.99 0.15 1 {primed_b clear_b rfoot primed vss primed_b primed/A}
strip n 20.99 0.15 0 {vss first1_set rstk armed rfoot}
strip p 21.94 0.25 down {armed/C armed_b vin}
strip p 22.48 0.25 down {vin clear_b armed_b}
strip p 23.02 0.15 1 {armed_b armed atop started vin}
strip n 22.51 0.15 1 {armed_b clear_b afoot armed vss armed_b armed/A}
strip n 24.51 0.15 0 {vss slot_set astk started afoot}

# Started latch
strip p 25.46 0.25 down {started/C started_b vin}
strip p 26.00 0.25 down {vin clear_b started_b}
strip n 26.03 0.15 1 {started_b clear_b sfoot started vss started_b started/A}
strip n 28.03 0.15 down {sfoot count1_set vss}
# Clear on req or pgood low
strip p 28.88 0.25 1 {clear_b req cstk pgood_b vin pgood pgood_b}
strip n 29.03 0.15 1 {vss pgood_b clear_b req vss pgood pgood_b}

# Met2 straps on levels under the n row (A0 at its gate contacts and down),
# between the rows (B0 at the n contacts, B1, B2 at the p contacts) and
# over the p row (C0 at its contacts and up), each from its first to its
# last connection. Links are met3 at x through the listed levels.
set straps {
    clear_b {B1 -0.38 -0.38 B1 3.92 3.92 C2 -0.38 15.71 B1 15.71 29.71}
    slot {B0 7.70 14.04}
    first1 {B2 5.58 8.64}
    count1 {A0 7.34 9.20}
    light_b {A2 8.42 14.74 B1 13.43 13.53 B0 14.74 16.67}
    slot_set {A5 10.64 24.75}
    first1_set {A4 7.95 21.23}
    count1_set {A6 9.64 28.25}
    decide {B1 11.06 11.13}
    decide_b {B2 11.48 14.34}
    dfoot {A1 12.34 13.36}
    run {A0 11.98 14.07 C0 14.07 14.07}
    dstack {C0 12.70 13.26}
    light {C0 14.90 16.38 A0 16.19 16.91}
    lfoot {A1 14.76 15.77}
    primed {A3 14.52 17.20 B2 16.70 19.62 C0 18.42 19.74 A0 19.62 20.43}
    primed_b {B0 18.69 20.19}
    rfoot {A1 19.29 21.95}
    armed {B2 20.22 23.14 C0 21.94 23.26 A0 23.14 23.95}
    armed_b {B0 22.21 23.71}
    afoot {A1 22.81 25.47}
    started {B2 23.74 26.66 C0 25.46 26.76 A0 26.66 27.47}
    started_b {B0 25.73 27.23}
    sfoot {A1 26.33 27.89}
    pgood {B0 30.23 30.23 C0 30.23 30.23}
    pgood_b {B2 29.27 30.67}
    req {A0 29.15 29.75 C0 29.15 29.15}
}
set links {
    clear_b {-0.38:B1,C2 3.92:B1,C2 15.71:B1,C2}
    light_b {13.43:A2,B1 14.74:A2,B0}
    run {14.07:A0,C0}
    light {16.38:A0,C0}
    primed {17.20:A3,B2 19.62:A0,B2,C0}
    armed {23.14:A0,B2,C0}
    started {26.66:A0,B2,C0}
    pgood {30.23:B0,C0}
    req {29.15:A0,C0}
}

# Look up geometry
proc half {l nf} {
    if {$nf > 1} { return [expr {$l < 0.2 ? 0.24 : 0.27}] }
    return [expr {$l < 0.2 ? 0.22 : 0.27}]
}
proc deepest {ch} {
    set n 0
    foreach {net list} $::straps {
        foreach {level x0 x1} $list {
            if {[string index $level 0] eq $ch} { set n [expr {max($n, [string range $level 1 end])}] }
        }
    }
    return $n
}

# Stack the rows up from the vss rail at y = 0, with 0.46 um between levels
set pitch 0.46
set yvss 0.25
set yn [expr {$yvss + 0.55 + 0.51 + $pitch * [deepest A]}]
set yp [expr {$yn + 0.51 + 2 * $pitch + 0.53}]
set yvin [expr {$yp + 0.53 + $pitch * [deepest C] + 0.55}]
set rowy [dict create n $yn p $yp]
proc level {name} {
    set k [string range $name 1 end]
    switch [string index $name 0] {
        A { return [expr {$::yn - 0.51 - $::pitch * $k}] }
        B { return [expr {$::yn + 0.51 + $::pitch * $k}] }
        C { return [expr {$::yp + 0.53 + $::pitch * $k}] }
    }
}
set channel [dict create n,up B n,down A p,down B p,up C]

# Find the strap of a net in a channel that reaches x
proc strapat {net ch x} {
    set found {}
    if {[dict exists $::straps $net]} {
        foreach {name x0 x1} [dict get $::straps $net] {
            if {[string index $name 0] eq $ch && $x >= $x0 - 0.3 && $x <= $x1 + 0.3} { lappend found $name }
        }
    }
    return $found
}

# Draw each kind of strip once and place every strip
set columns [dict create]
set gates {}
set xmax 0
foreach strip $strips {
    lassign $strip row x0 l flip nets
    set nf [expr {([llength $nets] - 1) / 2}]
    set h [half $l $nf]
    set kind [expr {$row eq "n" ? "nfet" : "pfet"}]
    set cell ${top}_${row}[expr {round($l * 100)}]_$nf
    set params [dict create w 0.42 l $l nf $nf guard 0 viasrc 0 viadrn 0]
    set y [dict get $rowy $row]
    set orient 0
    if {$nf == 1} {
        append cell _$flip
        dict set params topc [expr {$flip eq "up"}]
        dict set params botc [expr {$flip eq "down"}]
        # A single contact moves the device off its cell origin
        set shift [expr {$row eq "n" ? 0.155 : 0.18}]
        set y [expr {$flip eq "up" ? $y + $shift : $y - $shift}]
    } elseif {$flip} {
        set orient v
    }
    if {[lsearch [cellname list allcells] $cell] < 0} {
        load $cell
        box values 0 0 0 0
        sky130::sky130_fd_pr__${kind}_01v8_draw [dict merge [sky130::sky130_fd_pr__${kind}_01v8_defaults] $params]
        load $top
    }
    set xc [expr {$x0 + $nf * $h}]
    box values [um $xc] [um $y] [um $xc] [um $y]
    if {$orient eq "v"} { getcell $cell v child 0 0 } else { getcell $cell child 0 0 }

    # Note the side of each gate contact and the gates beside each column
    for {set j 0} {$j < $nf} {incr j} {
        set gx [expr {$x0 + (2 * $j + 1) * $h}]
        if {$nf == 1} {
            set side $flip
        } else {
            set side [expr {($j % 2 == 0) != ($flip == 1) ? "down" : "up"}]
        }
        lappend gates [list $row $gx $side [lindex $nets [expr {2 * $j + 1}]]]
        dict lappend columns $row,[format %.3f [expr {$gx - $h}]] [list R $side]
        dict lappend columns $row,[format %.3f [expr {$gx + $h}]] [list L $side]
    }
    for {set j 0} {$j <= $nf} {incr j} {
        dict lappend columns $row,[format %.3f [expr {$x0 + 2 * $j * $h}]] [list net [lindex $nets [expr {2 * $j}]]]
    }
    set xmax [expr {max($xmax, $x0 + 2 * $nf * $h)}]
}

# Run a met1 pin from ystart to its strap and drop a via1 there. Power
# pins run to their rail instead.
proc pin {net ch x0 x1 ystart {pad ""}} {
    if {$net eq "vss" || $net eq "vin"} {
        set yr [expr {$net eq "vss" ? $::yvss : $::yvin}]
        rect m1 $x0 [expr {min($ystart, $yr)}] $x1 [expr {max($ystart, $yr)}]
        return
    }
    set xc [expr {($x0 + $x1) / 2}]
    set found [strapat $net $ch $xc]
    if {[llength $found] != 1} { error "$net at $xc reaches [llength $found] straps in channel $ch" }
    set y [level [lindex $found 0]]
    rect m1 $x0 [expr {min($ystart, $y)}] $x1 [expr {max($ystart, $y)}]
    if {$pad eq ""} { set pad [list [expr {$xc - 0.13}] [expr {$xc + 0.13}]] }
    lassign $pad p0 p1
    rect m1 $p0 [expr {$y - 0.16}] $p1 [expr {$y + 0.16}]
    rect via1 $p0 [expr {$y - 0.13}] $p1 [expr {$y + 0.13}]
}

# Gate pins start on their contact
foreach gate $gates {
    lassign $gate row gx side net
    set y [dict get $rowy $row]
    set reach [expr {$row eq "n" ? 0.51 : 0.53}]
    set ystart [expr {$side eq "up" ? $y + $reach : $y - $reach}]
    pin $net [dict get $channel $row,$side] [expr {$gx - 0.07}] [expr {$gx + 0.07}] $ystart
}

# Column pins leave straight, or beside the column where a gate contact
# is in the way, with the via pad turned away from that contact
dict for {key column} $columns {
    lassign [split $key ,] row cx
    set pads {}
    foreach item $column {
        if {[lindex $item 0] eq "net"} { set net [lindex $item 1] } else { lappend pads $item }
    }
    lassign [split $net /] net want
    set outer [expr {$row eq "n" ? "A" : "C"}]
    if {$want ne ""} {
        set ch $want
    } elseif {$net eq "vss" || $net eq "vin"} {
        set ch $outer
    } elseif {[strapat $net B $cx] ne ""} {
        set ch B
    } elseif {[strapat $net $outer $cx] ne ""} {
        set ch $outer
    } else {
        continue
    }
    set side [expr {($row eq "n") == ($ch eq "B") ? "up" : "down"}]
    set block [lsearch -all -inline -index 1 $pads $side]
    if {[llength $block] > 1} { error "column $key is boxed in on its $side side" }
    set y [dict get $rowy $row]

    # Drop an mcon on the contact, since the devices have none
    rect mcon [expr {$cx - 0.085}] [expr {$y - 0.085}] [expr {$cx + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$cx - 0.115}] [expr {$y - 0.145}] [expr {$cx + 0.115}] [expr {$y + 0.145}]
    if {[llength $block] == 0} {
        pin $net $ch [expr {$cx - 0.115}] [expr {$cx + 0.115}] $y
    } elseif {[lindex $block 0 0] eq "L"} {
        set x0 [expr {$cx + 0.07}]
        pin $net $ch $x0 [expr {$x0 + 0.14}] $y [list $x0 [expr {$x0 + 0.26}]]
    } else {
        set x1 [expr {$cx - 0.07}]
        pin $net $ch [expr {$x1 - 0.14}] $x1 $y [list [expr {$x1 - 0.26}] $x1]
    }
}

# Straps, with room past the end vias
foreach {net list} $straps {
    foreach {name x0 x1} $list {
        set y [level $name]
        rect m2 [expr {$x0 - 0.2}] [expr {$y - 0.14}] [expr {$x1 + 0.2}] [expr {$y + 0.14}]
    }
}

# Links between the levels of one net
foreach {net list} $links {
    foreach link $list {
        lassign [split $link :] x names
        set ys {}
        foreach name [split $names ,] {
            set y [level $name]
            lappend ys $y
            rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
            rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        }
        rect m3 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.15}] [tcl::mathfunc::max {*}$ys]
    }
}

# Count bits in standard-cell style. Each device is its own generator
# call with no gate contact, and neighbours overlap on their shared
# diffusion contact. A gate shared by an n and a p device is one poly line
# across the gap. Gate pads sit in the gap at L1 (next to the n row) or L3
# (next to the p row), alternating between neighbours, and L2 between them
# carries li. In bit 0 the nets first, second, count and clock are first0,
# second0, count0 and clk. In bit 1 they are first1, slot, count1 and count0.
set l1 [expr {$yn + 0.485}]
set l2 [expr {($yn + $yp) / 2}]
set l3 [expr {$yp - 0.53}]
set origin 0
proc at {layer x0 y0 x1 y1} {
    rect $layer [expr {$x0 + $::origin}] $y0 [expr {$x1 + $::origin}] $y1
}
proc device {row x l} {
    set kind [expr {$row eq "n" ? "nfet" : "pfet"}]
    set cell ${::top}_${row}[expr {round($l * 100)}]_bare
    if {[lsearch [cellname list allcells] $cell] < 0} {
        load $cell
        box values 0 0 0 0
        set params [dict create w 0.42 l $l nf 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0]
        sky130::sky130_fd_pr__${kind}_01v8_draw [dict merge [sky130::sky130_fd_pr__${kind}_01v8_defaults] $params]
        load $::top
    }
    place $cell [expr {$x + $::origin}] [dict get $::rowy $row]
}
proc pad {x y} {
    at poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    at li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    at pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
proc mc {x y} {
    at m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    at mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
proc v1 {x y} {
    at m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    at via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Draw one bit at x. Bit 0 has the clear foot under its second stage.
proc toggle {x foot} {
    global yn yp l1 l2 l3 yvss yvin
    set ::origin $x

    # Place the devices
    foreach {gx l} {0.27 0.25 0.76 0.15 1.20 0.15 2.20 0.15 2.64 0.15 3.08 0.15 3.52 0.15} { device p $gx $l }
    foreach gx [expr {$foot ? {0.32 0.76 2.20 2.64 3.52} : {0.76 2.20 2.64 3.52}}] { device n $gx 0.15 }

    # Bridge the two vss contacts under the p clock gate, which are too
    # close for a diffusion gap
    at ndiff 2.86 [expr {$yn - 0.21}] 3.30 [expr {$yn + 0.21}]

    # Join shared gates, run single ones into the gap and pad them
    set lines {0.685 0.835 2.565 2.715 3.445 3.595}
    if {$foot} { lappend lines 0.245 0.395 }
    foreach {x0 x1} $lines { at poly $x0 [expr {$yn + 0.21}] $x1 [expr {$yp - 0.21}] }
    at poly 3.005 $l1 3.155 [expr {$yp - 0.21}]
    foreach gx {1.20 2.20} { at poly [expr {$gx - 0.075}] $l3 [expr {$gx + 0.075}] [expr {$yp - 0.21}] }
    at poly 0.145 $l3 0.395 [expr {$yp - 0.21}]
    foreach {gx y} [list 0.32 $l3 0.76 $l1 1.20 $l3 2.20 $l1 2.20 $l3 3.08 $l1 3.52 $l3 2.64 [expr {$yn - 0.485}]] {
        pad $gx $y
    }

    # Run the clock along L1
    at li 0.595 [expr {$l1 - 0.085}] 3.245 [expr {$l1 + 0.085}]

    # Join second over the p row, down to the n row and along L2 and L3
    at m1 -0.07 [expr {$yp - 0.07}] 1.49 [expr {$yp + 0.07}]
    mc 0.00 $yp
    mc 1.42 $yp
    at m1 0.91 $yn 1.05 $yp
    mc 0.98 $yn
    mc 0.98 $l2
    at li 0.895 [expr {$l2 - 0.085}] 2.285 [expr {$l2 + 0.085}]
    at li 2.115 [expr {$l2 - 0.085}] 2.285 $l3
    at li 2.035 [expr {$l3 - 0.085}] 3.685 [expr {$l3 + 0.085}]

    # Join first across the gap and to its pad
    at m1 1.91 $yn 2.05 $yp
    mc 1.98 $yn
    mc 1.98 $yp
    at li 1.035 [expr {$l3 - 0.085}] 1.395 [expr {$l3 + 0.085}]
    mc 1.31 $l3
    at m1 1.31 [expr {$l3 - 0.07}] 2.05 [expr {$l3 + 0.07}]

    # Take count across the gap and under the n row to its shared gate
    at li 2.475 [expr {$yn - 0.57}] 3.825 [expr {$yn - 0.40}]
    mc 3.74 [expr {$yn - 0.485}]
    at m1 3.67 [expr {$yn - 0.485}] 3.81 $yp
    mc 3.74 $yn
    mc 3.74 $yp

    # Lift clear_b to its strap
    mc 0.32 $l3
    at m1 0.25 [level B1] 0.39 $l3
    v1 0.32 [level B1]

    # Tie the rails
    foreach cx {0.54 2.86} { at li [expr {$cx - 0.085}] $yp [expr {$cx + 0.085}] [expr {$yvin - 0.1}] }
    set cx [expr {$foot ? 0.10 : 0.54}]
    at li [expr {$cx - 0.085}] [expr {$yvss + 0.1}] [expr {$cx + 0.085}] $yn
    at m1 3.23 $yvss 3.37 $yn
    mc 3.30 $yn
}

# Bit 0 with the clk port at its left end
toggle -0.70 1
at li -0.42 [expr {$l1 - 0.085}] 0.595 [expr {$l1 + 0.085}]
mc -0.30 $l1
at m1 -0.415 [expr {$l1 - 0.2}] -0.185 [expr {$l1 + 0.2}]
set clkport [list [expr {$origin - 0.415}] [expr {$l1 - 0.2}] [expr {$origin - 0.185}] [expr {$l1 + 0.2}]]

# Bit 1, clocked by count0 from the last column of bit 0, with first1
# and slot taken out on met2 between the rows and count1 under the n row
toggle 3.60 0
at li -0.645 [expr {$l1 - 0.085}] 0.595 [expr {$l1 + 0.085}]
mc -0.56 $l1
v1 1.98 [level B2]
v1 3.74 [level A0]
at li 3.685 [expr {$l3 - 0.085}] 4.185 [expr {$l3 + 0.085}]
mc 4.10 $l3
at m1 4.03 [level B0] 4.17 $l3
v1 4.10 [level B0]

# Rails with their taps, and the n-well
set xa -1.2
set xb [expr {$xmax + 0.6}]
foreach y [list $yvss $yvin] {
    rect m1 $xa [expr {$y - 0.25}] $xb [expr {$y + 0.25}]
}
box values [um [expr {$xa + 0.2}]] [um [expr {$yvss - 0.17}]] [um [expr {$xb - 0.2}]] [um [expr {$yvss + 0.17}]]
sky130::subconn_draw
box values [um [expr {$xa + 0.2}]] [um [expr {$yvin - 0.17}]] [um [expr {$xb - 0.2}]] [um [expr {$yvin + 0.17}]]
paint nsc
box grow e 0.12um
box grow w 0.12um
paint nsd
foreach y [list $yvss $yvin] {
    via mcon [expr {$xa + 0.4}] [expr {$y - 0.085}] [expr {$xb - 0.4}] [expr {$y + 0.085}]
}
rect nwell [expr {$xa - 0.2}] [expr {$yp - 0.9}] [expr {$xb + 0.2}] [expr {$yvin + 0.5}]

# Ports on the rails and at the start of each port's first strap
set index 0
foreach net {clk run pgood req decide light vin vss} {
    if {$net eq "clk"} {
        lassign $clkport x0 y0 x1 y1
    } elseif {$net eq "vin" || $net eq "vss"} {
        set y [expr {$net eq "vss" ? $yvss : $yvin}]
        lassign [list $xa [expr {$y - 0.25}] [expr {$xa + 0.5}] [expr {$y + 0.25}]] x0 y0 x1 y1
    } else {
        lassign [dict get $straps $net] name x0
        set y [level $name]
        lassign [list [expr {$x0 - 0.2}] [expr {$y - 0.14}] [expr {$x0 + 0.2}] [expr {$y + 0.14}]] x0 y0 x1 y1
    }
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $net c [expr {$net in {vin vss clk} ? "m1" : "m2"}]
    port make [incr index]
}

write_layout
quit -noprompt
