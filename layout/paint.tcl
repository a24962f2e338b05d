# Painting and placing helpers for the layout scripts

# Set up the output folder and scripted drawing
set out build/layout
if {[info exists env(LAYOUT_OUT)]} { set out $env(LAYOUT_OUT) }
file mkdir $out
drc off
snap internal

# Convert um to a Magic distance on the 5 nm grid
proc um {v} { return [format %.3fum [expr {round($v * 200.0) / 200.0}]] }

# Paint a box in um
proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Paint a via with both metals around it. Magic fills a large via box with
# an array of cuts, so one box per crossing is enough.
proc via {type x0 y0 x1 y1} {
    set metals {mcon {li m1} via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}}
    foreach metal [dict get $metals $type] {
        rect $metal [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
    }
    rect $type $x0 $y0 $x1 $y1
}

# Stack from m1 up to m3 on a square around a point
proc stack {x y {half 0.2}} {
    via via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    via via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Place a cell with its origin at a point
proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# Round to the 5 nm grid
proc snap5 {v} { return [expr {round($v / 0.005) * 0.005}] }

# Write the top cell to GDS and report its size
proc write_layout {} {
    load $::top
    select top cell
    puts "layout: $::top is [expr {round([box width] * 5) / 1000.0}] um x [expr {round([box height] * 5) / 1000.0}] um"
    gds write $::out/$::top.gds
    puts "layout: wrote $::out/$::top.gds"
}
