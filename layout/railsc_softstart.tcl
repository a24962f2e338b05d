# Railsc soft-start layout

set top railsc_softstart
source [file join [file dirname [info script]] paint.tcl]

# Draw one kit device in its own cell
proc device {cell kind params} {
    load $cell
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $params]
    load $::top
    box values 0 0 0 0
}

# Paint a via1 on a 0.26 um square with its metals just covering it
proc cut1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Devices. MD, MB and MS share one strip, so that ref and vref_sw are each
# a single diffusion between two gates.
device ${top}_mrn nfet_01v8 {w 0.42 l 0.15 nf 1 botc 0 viagb 100}
device ${top}_mrp pfet_01v8 {w 0.42 l 0.15 nf 1 botc 0 viagb 100}
device ${top}_switch nfet_01v8 {w 1 l 0.15 nf 3 viagl 100}
device ${top}_res res_high_po_0p35 {w 0.35 l 26.1 nx 6 viagl 100 viagr 100}
device ${top}_mim cap_mim_m3_1 {w 38.5 l 38.5}

# Place the MIM over the whole block. Its bottom plate is vss and shields
# the resistor and switches below it, but no via2 may lie under it
# (capm.8), so the plate is tied to vss below its lower edge.
place ${top}_mim 20.18 19.45
place ${top}_res 7.0 22.0
place ${top}_switch 7.0 3.2
place ${top}_mrn 1.4 3.2
place ${top}_mrp 3.7 3.2

# Join the four middle segments in series, ends at the bottom
set segment {4.925 5.755 6.585 7.415 8.245 9.075}
proc bar {a b y0 y1} {
    rect m1 [expr {[lindex $::segment $a] - 0.125}] $y0 [expr {[lindex $::segment $b] + 0.125}] $y1
}
bar 1 2 35.5 36.6
bar 3 4 35.5 36.6
bar 2 3 8.0 8.8

# Tie both ends of the outer segments to the ring as dummies
foreach {y0 y1} {7.5 8.5 35.5 36.5} {
    rect m1 4.07 $y0 5.05 $y1
    rect m1 8.95 $y0 9.93 $y1
}

# Inverter sources to the rings
rect m1 1.065 2.4 1.295 2.9
rect m1 3.805 2.4 4.035 2.9

# Inverter drains (rel_b) and gates (ss_release)
rect m1 1.62 2.93 3.48 3.13
cut1 2.55 3.0
rect m1 0.06 3.45 3.845 3.63
cut1 0.25 3.54

# Strip end columns: vss to the ring, vref out to the east
rect m1 5.7 3.1 6.3 3.3
rect m1 7.72 3.1 9.03 3.3
rect m1 8.77 0.1 9.03 3.3

# rel_b to the MD gate
rect m2 2.48 1.07 2.62 3.0
rect m2 2.42 1.07 6.65 1.33
rect m1 6.45 1.2 6.59 2.4
cut1 6.52 1.2

# ss_release from the pin to the MS gate
rect m2 0.18 0.47 0.32 3.54
rect m2 0.09 0.47 7.64 0.73
rect m1 7.41 0.6 7.55 2.4
cut1 7.48 0.6

# ss_bypass from the MB gate down to its pin
rect m1 6.93 4.0 7.07 5.2
rect m1 6.93 5.0 10.53 5.2
rect m1 10.27 0.1 10.53 5.2

# ref and vref_sw from the strip up to the resistor ends
cut1 6.76 3.2
cut1 7.24 3.2
rect m2 6.69 3.2 6.83 7.33
rect m2 7.17 3.2 7.31 7.33
rect m2 -1.85 7.07 6.83 7.33
rect m2 7.17 7.07 8.375 7.33
cut1 5.755 7.2
cut1 8.245 7.2

# ref up to the top plate, with its met3 1.2 um clear of the bottom plate
# (capm.2b)
via via2 -1.8 7.06 -1.52 7.34
rect m3 -2.1 6.8 -1.3 7.6
via via3 -1.82 7.04 -1.5 7.36
rect m4 -1.95 6.95 1.0 7.45

# Join the rings to vss and the bottom plate
rect m1 4.07 4.0 4.3 6.4
rect m1 4.07 4.0 5.825 4.4
rect m1 5.6 -0.9 5.82 4.46
rect m1 0.7 -0.9 0.98 2.4
rect m1 0.7 -0.9 5.82 -0.5
via via1 2.87 -0.83 3.13 -0.57
via via2 2.86 -0.84 3.14 -0.56
rect m3 2.7 -0.95 3.3 0.1

# Supply pin
rect m1 3.57 0.1 3.83 2.3

# Ports
set index 0
foreach {net layer x0 y0 x1 y1} {
    vref m1 8.77 0.1 9.03 0.5
    ref m3 -2.1 6.8 -1.3 7.6
    ss_release m2 0.09 0.47 0.5 0.73
    ss_bypass m1 10.27 0.1 10.53 0.5
    vin m1 3.57 0.1 3.83 0.5
    vss m1 0.7 -0.9 1.1 -0.5
} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $net c $layer
    port make [incr index]
}

write_layout
quit -noprompt
