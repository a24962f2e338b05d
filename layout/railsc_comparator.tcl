# Railsc comparator layout

set top railsc_comparator
source [file join [file dirname [info script]] paint.tcl]

load $top
box values 0 0 0 0

# Finger pitch at l = 0.6 um with shared diffusion contacts
set pitch 0.89

# Draw a transistor in its own cell without a ring. pads is both, top or
# bottom; with one pad the generator moves the diffusion away from it.
set devs {}
proc mos {name kind w nf {pads both} {extra {}}} {
    set cell ${::top}_$name
    load $cell
    box values 0 0 0 0
    set params [dict create w $w l 0.6 nf $nf guard 0 viagate 0 \
        topc [expr {$pads ne "bottom"}] botc [expr {$pads ne "top"}]]
    set defaults [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    sky130::sky130_fd_pr__${kind}_01v8_draw [dict merge $defaults $params $extra]
    load $::top
    set gp [expr {$kind eq "pfet" ? 0.32 : 0.275}]
    set shift [expr {round(($gp + 0.035) * 100.0) / 200.0}]
    set dy [dict get {both 0 bottom 1 top -1} $pads]
    dict set ::devs $name [dict create kind $kind w $w nf $nf gp $gp dy [expr {$dy * $shift}] cell $cell]
}

# Place a transistor with its diffusion centred on a point
proc put {name x y} {
    dict with ::devs $name {
        place $cell $x [expr {$y - $dy}]
    }
    dict set ::devs $name x $x
    dict set ::devs $name y $y
}

# Geometry of a placed transistor: column, finger, pad and diffusion edges
proc col {name j} {
    dict with ::devs $name { return [expr {$x + ($j - $nf / 2.0) * $::pitch}] }
}
proc fin {name i} {
    dict with ::devs $name { return [expr {$x + ($i - ($nf - 1) / 2.0) * $::pitch}] }
}
proc padtop {name} { dict with ::devs $name { return [expr {$y + $w / 2.0 + $gp}] } }
proc padbot {name} { dict with ::devs $name { return [expr {$y - $w / 2.0 - $gp}] } }
proc dtop {name} { dict with ::devs $name { return [expr {$y + $w / 2.0}] } }
proc dbot {name} { dict with ::devs $name { return [expr {$y - $w / 2.0}] } }

# Paint a box of half sizes hx and hy around a point
proc pt {layer x y hx {hy ""}} {
    if {$hy eq ""} { set hy $hx }
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# Via1 with both metals around it, on a column or on an m1 line
proc tv {x y} {
    pt m1 $x $y 0.13 0.16
    pt m2 $x $y 0.16 0.13
    pt via1 $x $y 0.13
}
proc cv {name j y} { tv [col $name $j] $y }

# Contact on a gate pad, with m1 over it
proc gc {name i side} {
    set x [fin $name $i]
    set y [expr {$side eq "top" ? [padtop $name] : [padbot $name]}]
    pt mcon $x $y 0.085
    pt m1 $x $y 0.145 0.115
}

# Horizontal and vertical straps of a given width
proc hs {layer x0 x1 y {w 0.28}} {
    rect $layer [expr {min($x0, $x1)}] [expr {$y - $w / 2.0}] [expr {max($x0, $x1)}] [expr {$y + $w / 2.0}]
}
proc vs {layer x y0 y1 {w 0.3}} {
    rect $layer [expr {$x - $w / 2.0}] [expr {min($y0, $y1)}] [expr {$x + $w / 2.0}] [expr {max($y0, $y1)}]
}

# Via2 and via3 on a point, with both metals around; via3 gets an m3 pad
# large enough for the minimum area
proc v2 {x y} { via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }
proc v3 {x y} {
    via via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    pt m3 $x $y 0.25
}
proc s4 {x y} {
    v2 $x $y
    v3 $x $y
}

# Via2 from an m3 line onto a 0.3 um track, with m2 kept within the track
proc t2 {x y} {
    pt m2 $x $y 0.19 0.15
    pt m3 $x $y 0.19
    pt via2 $x $y 0.14
}

# Join a gate pad to a diffusion column of the same finger with a stepped
# li strap that stays clear of the neighbouring pad (dummies on common)
proc tie {name i j side} {
    set xf [fin $name $i]
    set xc [col $name $j]
    set s [expr {$xc < $xf ? -1 : 1}]
    set a [expr {$xf + $s * 0.13}]
    set b [expr {$xf + $s * 0.3}]
    set c [expr {$xc + $s * 0.085}]
    if {$side eq "top"} {
        set yp [padtop $name]
        set ye [dtop $name]
        rect li [expr {min($a, $b)}] [expr {$ye - 0.2}] [expr {max($a, $b)}] $yp
        rect li [expr {min($a, $c)}] [expr {$ye - 0.2}] [expr {max($a, $c)}] [expr {$ye + 0.02}]
    } else {
        set yp [padbot $name]
        set ye [dbot $name]
        rect li [expr {min($a, $b)}] $yp [expr {max($a, $b)}] [expr {$ye + 0.2}]
        rect li [expr {min($a, $c)}] [expr {$ye - 0.02}] [expr {max($a, $c)}] [expr {$ye + 0.2}]
    }
}

# N-well with an n-tap ring on the edges of a box
proc ring {x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    sky130::nwell_draw
}

# Contact from a vertical ring side up to via1, from a horizontal ring side
# or a gate pad up to m2
proc rc {x y} {
    pt mcon $x $y 0.085
    pt m1 $x $y 0.13 0.2
    pt via1 $x $y 0.13
}
proc rt {x y} {
    pt mcon $x $y 0.085
    pt m1 $x $y 0.16 0.13
    pt via1 $x $y 0.13
    pt m2 $x $y 0.16 0.13
}

# An m1 vertical, and a local contact from an li-only column up to m2
proc vm1 {x y0 y1} { vs m1 $x $y0 $y1 0.26 }
proc lc {name j y} {
    pt mcon [col $name $j] $y 0.085
    cv $name $j $y
}

# Gate pad up to m3
proc g3 {name i side} {
    set x [fin $name $i]
    set y [expr {$side eq "top" ? [padtop $name] : [padbot $name]}]
    gc $name $i $side
    tv $x $y
    v2 $x $y
}

# Columns and gates run down or up to a track; aligned p and n partners are
# joined straight through the channel; sources tie to their ring on li
proc pcol {name j y} {
    set x [col $name $j]
    vm1 $x [expr {[dbot $name] + 0.05}] $y
    tv $x $y
}
proc ncol {name j y} {
    set x [col $name $j]
    vm1 $x [expr {[dtop $name] - 0.05}] $y
    tv $x $y
}
proc pup {name j y} {
    set x [col $name $j]
    vm1 $x [expr {[dtop $name] - 0.05}] $y
    tv $x $y
}
proc pncol {p pj n nj {y ""}} {
    set x [col $p $pj]
    vm1 $x [expr {[dbot $p] + 0.05}] [expr {[dtop $n] - 0.05}]
    if {$y ne ""} { tv $x $y }
}
proc pngt {p pi n ni {y ""}} {
    gc $p $pi bottom
    gc $n $ni top
    set x [fin $p $pi]
    vm1 $x [padbot $p] [padtop $n]
    if {$y ne ""} { tv $x $y }
}
proc pvin {name j} {
    set x [col $name $j]
    rect li [expr {$x - 0.085}] [expr {[dtop $name] - 0.05}] [expr {$x + 0.085}] $::yptap
}
proc nvss {name j} {
    set x [col $name $j]
    rect li [expr {$x - 0.085}] $::ynbot [expr {$x + 0.085}] [expr {[dbot $name] + 0.05}]
}

# Input pair: the main row of 3.2 um fingers in ABBA order (A on inp and
# xp, B on inn and xn, D1 a drain dummy on xn) and a short row above it for
# A6 and the dummy D2 at 1.1 um, placed where the two sides keep one centroid.
# The wide fingers carry li only, with m1 at their contacts, which halves
# the coupling between neighbouring columns.
set bare {viadrn 0 viasrc 0}
mos pair pfet 3.2 10 both $bare
put pair 0 0
mos pairx pfet 1.1 2 bottom
put pairx [col pair 7] 3.33

# Check fingers on xsource in two wells, four on the west and three on the
# east, with the source switch S3 halved at the outer ends
mos checkw pfet 3.2 4 bottom $bare
put checkw -9.185 0
mos checke pfet 3.2 3 bottom $bare
put checke 8.74 0
mos s3w pfet 3.0 1 top $bare
put s3w -12.3 0
mos s3e pfet 3.0 1 top $bare
put s3e 11.41 0

# Pair straps on m2, apart so that they couple little; xsource and xcheck
# cross the band on m4
set yxp 0.75
set ycommon 0
set yxn -0.75
set ysource 1.3
set yxcheck -1.3
hs m2 [col pair 0] [col pair 8] $yxp
hs m2 [col s3w 0] [col s3e 1] $ycommon
hs m2 [col pair 2] [col pair 10] $yxn
foreach j {0 4 8} { lc pair $j $yxp }
foreach j {2 6 10} { lc pair $j $yxn }
foreach j {1 3 5 7 9} { lc pair $j $ycommon }
lc s3w 0 $ycommon
lc s3e 1 $ycommon
foreach {name js y} [list checkw {0 2 4} $ysource checkw {1 3} $yxcheck checke {1 3} $ysource \
        checke {0 2} $yxcheck s3w 1 $ysource s3e 0 $ysource] {
    foreach j $js {
        lc $name $j $y
        s4 [col $name $j] $y
    }
}
rect m4 [expr {[col s3w 1] - 0.2}] [expr {$ysource - 0.2}] 16.2 [expr {$ysource + 0.2}]
rect m4 [expr {[col checkw 1] - 0.2}] [expr {$yxcheck - 0.2}] [expr {[col checke 2] + 0.2}] [expr {$yxcheck + 0.2}]

# Short row joined to the main row on m1 through the gate pad row
foreach j {6 7 8} {
    set x [col pair $j]
    pt mcon $x 1.5 0.085
    rect m1 [expr {$x - 0.115}] 1.355 [expr {$x + 0.115}] [expr {[dbot pairx] + 0.1}]
}

# Gates: inp on an m2 row over the top pads, inn on an m1 row under the
# bottom pads of the pair and the check fingers, the dummies tied to common
foreach i {0 3 4 7 8} {
    rt [fin pair $i] [padtop pair]
}
hs m2 [expr {[fin pair 0] - 0.2}] [expr {[fin pair 8] + 0.2}] [padtop pair]
gc pairx 1 bottom
set x [fin pairx 1]
rect m1 [expr {$x - 0.115}] [padtop pair] [expr {$x + 0.115}] [expr {[padbot pairx] + 0.145}]
foreach i {1 2 6 9} { gc pair $i bottom }
foreach i {0 1 2 3} { gc checkw $i bottom }
foreach i {0 1 2} { gc checke $i bottom }
hs m1 [expr {[fin checkw 0] - 0.145}] [expr {[fin checke 2] + 0.145}] [padbot pair] 0.23
tie pair 5 5 top
tie pairx 0 1 bottom

# Wells: common around the pair, xsource around each group of check fingers
set yring0 -2.44
ring -5.03 $yring0 5.03 4.36
ring -13.32 $yring0 -6.83 2.35
ring 6.83 $yring0 12.43 2.35
rc -5.03 $ycommon
rc 5.03 $ycommon
foreach {name j} {checkw 0 checke 3} {
    set x [col $name $j]
    rt $x 2.35
    rect m2 [expr {$x - 0.13}] $ysource [expr {$x + 0.13}] 2.35
}

# Check switches S1 and S2 in wells of their own under the pair, with R3
# between them. The pair's straps drop on m3 risers to R3 and reach S1 and
# S2 on short m2 jogs.
set yband -4.9
set xrise 1.3
mos s1 pfet 1.0 1 bottom
put s1 -2.215 -5.165
mos s2 pfet 1.0 1 bottom
put s2 2.215 -5.165
mos r3 nfet 0.42 1 bottom
put r3 0 -7.2
ring -3.235 -6.495 -1.195 -4.24
ring 1.195 -6.495 3.235 -4.24
cv s1 0 $yband
rc -3.235 $yband
hs m2 -3.395 [col s1 0] $yband 0.26
cv s2 1 $yband
rc 3.235 $yband
hs m2 3.395 [col s2 1] $yband 0.26

# Substrate tap for R3, which sits between wells
box values [um -0.3] [um -6.55] [um 0.3] [um -6.38]
sky130::subconn_draw

# Logic row under the band: p devices on top with their pads facing down,
# n devices below with their pads facing up, and a channel of three m2
# tracks between them, clear of tap strips. Columns lie on odd slots of
# half the finger pitch and gates on even slots, so that a p gate or drain
# lands over its n partner and joins it straight through the channel.
set slot [expr {$pitch / 2.0}]
proc at {s} { return [expr {$s * $::slot}] }
set yptop -8.72
set yptap -8.295
set ynpad -11.65
set ynbot -13.7
proc pmos {name w nf s} {
    mos $name pfet $w $nf bottom
    put $name [at [expr {$s + $nf}]] [expr {$::yptop - $w / 2.0}]
}
proc nmos {name w nf s} {
    mos $name nfet $w $nf top
    put $name [at [expr {$s + $nf}]] [expr {$::ynpad - 0.275 - $w / 2.0}]
}

# Check inverter, clock gate with the eval inverter, force pass gate and
# latch reset inverter. The n chain runs reset, gate1, vss, eval, force,
# vss, lrstack, latchreset.
pmos mk2 0.42 1 -25
nmos mk1 0.42 1 -25
pmos clkp 0.42 3 -21
pmos mp2 0.42 1 -13
pmos me4 0.42 1 -9
nmos clkn 0.42 7 -21

# Latch with its reset and a dummy finger between the halves. Its n
# devices, and those of the matched loads, sit close under their p partners
# with no channel between, so that dp and dn stay short.
set ytight -10.0
pmos ml2 0.42 1 -3
pmos ml1 0.42 1 1
mos core nfet 0.42 5 top
put core [at 0] [expr {$ytight - 0.275 - 0.21}]

# Matched loads on dn and dp, request, forced request inverter, hold latch,
# output inverter
pmos load 0.42 2 7
mos unload nfet 0.42 2 top
put unload [at 9] [expr {$ytight - 0.275 - 0.21}]
pmos mq68 0.84 2 13
nmos mq57 0.42 2 13
pmos mp5 0.42 1 19
nmos mp4 0.42 1 19
pmos hold 0.42 3 23
nmos stack 0.84 3 23
pmos mq4 0.42 1 31
nmos mq3 0.42 1 31

# Tail devices in a tier over the clock cells, in the same well as the p
# row. Neighbouring columns on one net are joined by m1 bars: ctailcheck
# T3 to T4, vin_tail T4 to T1, ctail T1 to T2.
foreach {name x w} {t3 -10.84 1.0 t4 -9.26 0.42 t1 -7.68 0.84 t2 -6.1 1.4} {
    mos $name pfet $w 1 bottom
    put $name $x [expr {-4.665 - $w / 2.0}]
}
set bars {}
foreach {a b y} {t3 t4 -4.875 t4 t1 -4.875 t1 t2 -5.45} {
    rect m1 [col $a 1] [expr {$y - 0.16}] [col $b 0] [expr {$y + 0.16}]
    lappend bars [expr {([col $a 1] + [col $b 0]) / 2.0}]
}
lassign $bars xcc xvt xct

# Wells and tap strips: an n-tap strip on top of the p row, a p-tap strip
# under the n row
set xw [expr {[at -25] - 0.575}]
set xe [expr {[at 33] + 0.575}]
rect nwell [expr {$xw - 0.265}] -9.75 [expr {$xe + 0.265}] -8.03
rect nwell -11.71 -8.03 -5.2 -4.3
rect li $xw [expr {$yptap - 0.085}] $xe [expr {$yptap + 0.085}]
rect nsc [expr {$xw + 0.3}] [expr {$yptap - 0.085}] [expr {$xe - 0.3}] [expr {$yptap + 0.085}]
rect nsd $xw [expr {$yptap - 0.085}] $xe [expr {$yptap + 0.085}]
box values [um $xw] [um [expr {$ynbot - 0.085}]] [um $xe] [um [expr {$ynbot + 0.085}]]
sky130::subconn_draw

# Channel tracks, top to bottom, and the m2 level under the n row
set ta -9.95
set tb -10.55
set tc -11.15
set tunder -13.0
proc track {y x0 x1} { hs m2 [expr {$x0 - 0.19}] [expr {$x1 + 0.19}] $y 0.3 }

# Gate or column run down over its n device to the level under the n row
proc under {x ytop y} {
    vm1 $x $ytop $y
    tv $x $y
}

# Check inverter
pncol mk2 0 mk1 0
pngt mk2 0 mk1 0
pvin mk2 1
nvss mk1 1

# Clock gate: reset from G1 and the parallel G3 and G4, into E1 and E2
ncol clkn 0 $ta
pcol clkp 1 $ta
pngt clkp 0 clkn 0
pngt clkp 1 clkn 1
pngt clkp 2 clkn 2 $ta
pncol clkp 3 clkn 3 $tc
nvss clkn 2

# Force pass gate: eval through P1 and P2 while check is high, P3 clears it
gc clkn 3 top
pncol mp2 0 clkn 4
pngt mp2 0 clkn 4
pcol mp2 1 $tc
nvss clkn 5

# Latch reset inverter, E5 held on from the vin rail
gc clkn 5 top
vm1 [fin clkn 5] [padtop clkn] $yptap
tv [fin clkn 5] $yptap
pngt me4 0 clkn 6 $tc
pncol me4 1 clkn 7 $tb

# Clock-side supply on m2 above the p row
set yclock -7.6
foreach {name j} {clkp 0 clkp 2 me4 0} { pup $name $j $yclock }
hs m2 [expr {[col clkp 0] - 0.16}] [expr {[col me4 0] + 0.16}] $yclock 0.26

# Latch: drains and gates of each cross-coupled pair joined straight down,
# dn carried over the p row and dp through the n row so that the two never
# run side by side, latchreset on m3 over the n pads, a dummy on vss between
set ydn -8.93
set ydp [dict get $devs core y]
pncol ml2 0 core 1
pncol ml1 1 core 4
pngt ml2 0 core 1
pngt ml1 0 core 3
pngt load 0 unload 0
pngt load 1 unload 1
cv ml2 0 $ydn
hs m2 [col ml2 0] [fin load 0] $ydn 0.26
foreach {name i} {ml1 0 load 0} {
    set x [fin $name $i]
    rect m2 [expr {$x - 0.13}] [padbot $name] [expr {$x + 0.13}] $ydn
    tv $x [padbot $name]
}
cv core 4 $ydp
hs m2 [fin ml2 0] [fin load 1] $ydp 0.26
foreach {name i} {core 1 unload 1} {
    set x [fin $name $i]
    rect m2 [expr {$x - 0.13}] $ydp [expr {$x + 0.13}] [padtop $name]
    tv $x [padtop $name]
}
set ylr $ytight
foreach i {0 4} {
    gc core $i top
    tv [fin core $i] $ylr
    v2 [fin core $i] $ylr
}
tv [col clkn 7] $ylr
v2 [col clkn 7] $ylr
hs m3 [col clkn 7] [fin core 4] $ylr 0.3
tie core 2 2 top
foreach j {0 2 3 5} { nvss core $j }
gc r3 0 bottom
vm1 0 [padbot r3] $ylr
tv 0 $ylr
v2 0 $ylr

# Integration nodes: the latch sources go straight up to R3 on m1, and the
# risers from the straps reach R3, S1 and S2 on short m2 jogs
set yr3 [dict get $devs r3 y]
foreach {dev j s sw sj ystrap} [list ml2 1 -1 s1 1 $yxn ml1 0 1 s2 0 $yxp] {
    set x [expr {$s * $xrise}]
    vm1 [col $dev $j] [expr {[dtop $dev] - 0.05}] $yr3
    cv $sw $sj $yband
    hs m2 [col $sw $sj] $x $yband 0.26
    tv [col r3 [expr {$s > 0}]] $yr3
    hs m2 [col r3 [expr {$s > 0}]] $x $yr3 0.26
    foreach y [list $yr3 $yband $ystrap] { v2 $x $y }
    vs m3 $x $yr3 $ystrap
}

# xcheck from S1 up to its crossing, xdummy from S2 round to the dummies
v2 [col s1 0] $yband
vs m3 [col s1 0] $yband $yxcheck
v3 [col s1 0] $yxcheck
set xdummy [col s2 1]
v2 $xdummy $yband
vs m3 $xdummy $yband -3.0
v2 $xdummy -3.0
hs m2 $xdummy 16.585 -3.0 0.26
v2 16.585 -3.0
vs m3 16.585 -3.0 $ysource
v2 16.585 $ysource

# Matched loads on dn and dp
pncol load 2 unload 2 $tb
vm1 [col unload 2] [dtop unload] $tb
set x [col unload 0]
vm1 $x [expr {[dbot unload] + 0.05}] $tc
tv $x $tc
pvin load 1
nvss unload 1

# Request
ncol mq57 0 $ta
pcol mq68 1 $ta
pngt mq68 0 mq57 0 $tb
pngt mq68 1 mq57 1
under [fin mq57 1] [padtop mq57] $tunder
pvin mq68 0
pvin mq68 2
nvss mq57 2

# Forced request inverter
pncol mp5 0 mp4 0
under [col mp4 0] [expr {[dtop mp4] - 0.05}] $tunder
hs m2 [fin mq57 1] [col mp4 0] $tunder 0.26
pngt mp5 0 mp4 0
pvin mp5 1
nvss mp4 1

# Hold latch
ncol stack 0 $tc
pcol hold 1 $tc
pcol hold 3 $tc
pngt hold 0 stack 0
under [fin stack 0] [padtop stack] $tunder
pngt hold 1 stack 1 $tb
pngt hold 2 stack 2
pvin hold 2
nvss stack 3

# Output inverter
pncol mq4 0 mq3 0
under [col mq3 0] [expr {[dtop mq3] - 0.05}] $tunder
hs m2 [fin stack 0] [col mq3 0] $tunder 0.26
pngt mq4 0 mq3 0 $tc
pvin mq4 1
nvss mq3 1

# hold3 on m2 above the p row
pup load 0 $yclock
pup hold 0 $yclock
hs m2 [expr {[col load 0] - 0.16}] [expr {[col hold 0] + 0.16}] $yclock 0.26

# Tail gates: T2 and T1 drop to reset and eval
foreach {name y} [list t2 $ta t1 $tc] {
    set x [fin $name 0]
    g3 $name 0 bottom
    vs m3 $x [padbot $name] $y
    t2 $x $y
}

# Tracks
track $ta [at -21] [fin t2 0]
track $ta [at 13] [at 15]
hs m2 [expr {[at 11] - 0.16}] [expr {[at 26] + 0.19}] $tb 0.3
track $tc [fin t1 0] [at -8]
track $tc [at 7] [at 32]

# common from T2 straight up to the strap
set x [col t2 1]
cv t2 1 -5.2
v2 $x -5.2
vs m3 $x -5.2 $ycommon
v2 $x $ycommon

# Tail capacitors west of the check fingers, flipped so that their
# bottom-plate straps face west, with the m3 bottom plates joined and taken
# to vss. ctail comes from the top plate of C1 on m4, ctailcheck from C2.
foreach {name w x y} {ctail 7.5 -18.78 0.5 ctailcheck 14 -31.4 -6.7} {
    load ${top}_$name
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $w]]
    load $top
    box values [um $x] [um $y] [um $x] [um $y]
    getcell ${top}_$name h child 0 0
}
rect m3 -23.6 -3.45 -23.4 0.5
set yct -4.5
rect m4 -14.9 $yct -14.5 -2.9
rect m4 -14.9 [expr {$yct - 0.2}] [expr {$xct + 0.25}] [expr {$yct + 0.2}]
foreach {x y} [list [col t3 0] -4.875 $xct -5.45] {
    tv $x $y
    v2 $x $y
    vs m3 $x $y $yct
    v3 $x $yct
}
set ycc -5.45
tv $xcc -4.875
v2 $xcc -4.875
rect m3 [expr {$xcc - 0.25}] $ycc [expr {$xcc + 0.25}] -4.875
v3 $xcc $ycc
rect m4 -24.2 [expr {$ycc - 0.2}] [expr {$xcc + 0.25}] [expr {$ycc + 0.2}]

# Check-finger dummies with S4 and S5 in a well east of the check fingers
mos s45 pfet 0.42 2 bottom
put s45 15.695 1.3
mos dummies pfet 3.2 7 bottom $bare
put dummies 20.59 0
ring 14.23 $yring0 24.28 2.35
foreach i {0 1 2 3 4 5 6} { tie dummies $i [expr {$i % 2 ? $i : $i + 1}] bottom }
foreach j {1 3 5 7} {
    set x [col dummies $j]
    rect li [expr {$x - 0.085}] [dtop dummies] [expr {$x + 0.085}] 2.35
}
set x [col s45 1]
rect li [expr {$x - 0.085}] [dtop s45] [expr {$x + 0.085}] 2.35
cv s45 0 $ysource
s4 [col s45 0] $ysource
cv s45 2 $ysource
foreach j {0 2 4 6} { lc dummies $j $ysource }
hs m2 [col s45 2] [col dummies 6] $ysource
gc s45 0 bottom
gc s45 1 bottom
rect m1 [fin s45 0] [expr {[padbot s45] - 0.115}] [fin s45 1] [expr {[padbot s45] + 0.115}]

# check on m4 under the n row, from the check inverter to S4 and S5
set ycheck -13.25
set x [fin mk1 0]
under $x [padtop mk1] $ycheck
s4 $x $ycheck
set xp1 [fin clkn 3]
under $xp1 [padtop clkn] $ycheck
s4 $xp1 $ycheck
set xt4 [fin t4 0]
g3 t4 0 bottom
vs m3 $xt4 [padbot t4] $ycheck
v3 $xt4 $ycheck
set x1 [col s45 1]
tv $x1 [padbot s45]
v2 $x1 [padbot s45]
vs m3 $x1 $ycheck [padbot s45]
v3 $x1 $ycheck
rect m4 [expr {$x - 0.2}] [expr {$ycheck - 0.2}] [expr {$x1 + 0.2}] [expr {$ycheck + 0.2}]

# force on m4 under the n row, from the pass gate to the forced request
# inverter
set yforce -12.45
set x0 [col clkn 4]
under $x0 [expr {[dtop clkn] - 0.05}] $yforce
s4 $x0 $yforce
set x1 [fin mp4 0]
under $x1 [padtop mp4] $yforce
s4 $x1 $yforce
rect m4 [expr {$x0 - 0.2}] [expr {$yforce - 0.2}] [expr {$x1 + 0.2}] [expr {$yforce + 0.2}]

# checkb on m4: a line over the band to T3, the check inverter, P2 and
# P3, S1 and S2, and a line over the top to the halves of S3
set ycheckb -7.0
foreach {name i} {t3 0 s1 0 s2 0} {
    set x [fin $name $i]
    gc $name $i bottom
    vm1 $x [padbot $name] -6.3
    tv $x -6.3
    v2 $x -6.3
    rect m3 [expr {$x - 0.25}] [expr {$ycheckb - 0.25}] [expr {$x + 0.25}] -6.3
    v3 $x $ycheckb
}
set x [col mk2 0]
vm1 $x [expr {[dtop mk2] - 0.05}] -7.2
tv $x -7.2
v2 $x -7.2
rect m3 [expr {$x - 0.25}] -7.4 [expr {[fin t3 0] + 0.25}] -6.1
set x [fin mp2 0]
tv $x [padbot mp2]
v2 $x [padbot mp2]
vs m3 $x [padbot mp2] $ycheckb
v3 $x $ycheckb
set xb 6.35
rect m4 [expr {[col mk2 0] - 0.2}] [expr {$ycheckb - 0.2}] [expr {$xb + 0.2}] [expr {$ycheckb + 0.2}]
set ytopb 3.3
foreach name {s3w s3e} {
    set x [fin $name 0]
    gc $name 0 top
    vm1 $x [padtop $name] 2.1
    tv $x 2.1
    v2 $x 2.1
    vs m3 $x 2.1 $ytopb
    v3 $x $ytopb
}
rect m4 [expr {[fin s3w 0] - 0.2}] [expr {$ytopb - 0.2}] [expr {[fin s3e 0] + 0.2}] [expr {$ytopb + 0.2}]
v3 $xb $ytopb
vs m3 $xb $ytopb $ycheckb
v3 $xb $ycheckb

# Supplies: vin on m2 over the n-tap strip, tapped from the dummies' ring;
# vss on m1 over the p-tap strip, and on m3 to the bottom plates
hs m2 [expr {$xw - 0.1}] 23.6 $yptap 0.26
foreach s {-24 -14 -6 -2 2 12 20 30} { rt [at $s] $yptap }
rt 23.5 $yring0
v2 23.5 $yring0
vs m3 23.5 $yring0 $yptap
v2 23.5 $yptap
hs m1 [expr {$xw - 0.2}] $xe $ynbot 0.23
for {set x [expr {$xw + 0.4}]} {$x < $xe - 0.3} {set x [expr {$x + 0.9}]} {
    pt mcon $x $ynbot 0.085
}
rect m3 -23.6 [expr {$ynbot - 0.2}] [expr {$xw + 0.3}] [expr {$ynbot + 0.2}]
via via1 [expr {$xw - 0.1}] [expr {$ynbot - 0.15}] [expr {$xw + 0.2}] [expr {$ynbot + 0.15}]
via via2 [expr {$xw - 0.1}] [expr {$ynbot - 0.15}] [expr {$xw + 0.2}] [expr {$ynbot + 0.15}]

# Port wires: inputs up to the top edge, logic pins down from the n row
set ytop 5.2
set ypin -13.35
v2 -3.0 [padtop pair]
vs m3 -3.0 [padtop pair] $ytop
tv 5.5 [padbot pair]
v2 5.5 [padbot pair]
vs m3 5.5 [padbot pair] $ytop
foreach {name i} {clkn 0 clkn 1 stack 2} { vm1 [fin $name $i] [padtop $name] $ypin }
vm1 [col mq57 0] [expr {[dbot mq57] + 0.05}] $ypin

# Ports, in the schematic's order
set index 0
foreach {net layer x y} [list \
    clk m1 [fin clkn 0] $ypin  run m1 [fin stack 2] $ypin  decide m1 [fin clkn 1] $ypin \
    check m4 [fin mk1 0] $ycheck  inp m3 -3.0 $ytop  inn m3 5.5 $ytop \
    req m1 [col mq57 0] $ypin  above m2 [col mq3 0] $tunder  vin m2 [at -22] $yptap \
    vin_clock m2 [at -20] $yclock  vin_tail m1 $xvt -4.875  vss m1 [at -20] $ynbot] {
    set y0 [expr {$y - 0.1}]
    set y1 [expr {$y + 0.1}]
    if {$y == $ytop} { set y0 [expr {$y - 0.3}]; set y1 $y }
    if {$y == $ypin} { set y0 $y; set y1 [expr {$y + 0.3}] }
    box values [um [expr {$x - 0.1}]] [um $y0] [um [expr {$x + 0.1}]] [um $y1]
    label $net c $layer
    port make [incr index]
}

write_layout
quit -noprompt
