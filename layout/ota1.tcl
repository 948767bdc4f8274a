# ota1: OTA1 with its CMFB, the kit's device generators placed and wired by hand; writes build/layout/ota1.gds
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ota1.tcl
# Units are um; x = 0 is the axis of symmetry (INP side, xn and OUTP on the left).

set out [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $out
drc off
snap internal
load ota1 -silent
cellname writeable ota1 true

# ---- DRAWING PRIMITIVES ----
proc q {v} {format %.3f [expr {round($v*200.0)/200.0}]}
proc rect {layer x1 y1 x2 y2} {
    box [q [expr {min($x1,$x2)}]]um [q [expr {min($y1,$y2)}]]um \
        [q [expr {max($x1,$x2)}]]um [q [expr {max($y1,$y2)}]]um
    paint $layer
}
proc hw {layer y x1 x2 {w 0.3}} {rect $layer $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}]}
proc vw {layer x y1 y2 {w 0.3}} {rect $layer [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2}
# one via centred at x y, with the kit's enclosures (sky130::viaN_draw)
proc via {n x y} {
    set s [dict get {1 0.26 2 0.28 3 0.32} $n]
    set h [expr {$s/2.0}]
    set x1 [q [expr {$x-$h}]]; set y1 [q [expr {$y-$h}]]
    box ${x1}um ${y1}um [q [expr {$x1+$s}]]um [q [expr {$y1+$s}]]um
    sky130::via${n}_draw
}
proc v12 {x y} {via 1 $x $y; via 2 $x $y}
proc v123 {x y} {via 1 $x $y; via 2 $x $y; via 3 $x $y; rect m3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]}
proc pin {name layer x y} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    label $name c $layer
}

# ---- DEVICES FROM THE KIT'S GENERATORS ----
# D(inst): type w l nf x y s; s = -1 for a device mirrored about its vertical axis (h)
# tr: 0 as generated, 1 mirrored about its vertical axis, or a Magic transform (90 ...)
proc place {inst gen x y tr params} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$gen gtmp {*}$params
    set def [instance list celldef gtmp]
    select cell gtmp
    delete
    if {$tr eq "1"} {set t h} elseif {$tr eq "0"} {set t {}} else {set t $tr}
    getcell $def child 0 0 parent [q $x]um [q $y]um {*}$t
    identify $inst
    select clear
}
proc mos {inst type w l nf x y flip {opts {}}} {
    global D
    place $inst sky130_fd_pr__${type}_01v8 $x $y $flip \
        [concat [list w $w l $l nf $nf guard 1] $opts]
    set D($inst) [list $type $w $l $nf $x $y [expr {$flip ? -1 : 1}]]
}
proc P {inst} {global D; return [expr {[lindex $D($inst) 2] + 0.29}]}
# x of source/drain column k (k = 0 .. nf), and of finger k's gate
proc col {inst k} {
    global D
    lassign $D($inst) t w l nf x y s
    expr {$x + $s*($k - $nf/2.0)*[P $inst]}
}
proc fgx {inst k} {
    global D
    lassign $D($inst) t w l nf x y s
    expr {$x + $s*($k + 0.5 - $nf/2.0)*[P $inst]}
}
# gate contact bars (top, bottom) and guard-ring centre lines, from the generator's rules
proc gof {inst} {global D; expr {[lindex $D($inst) 0] eq "pfet" ? 0.32 : 0.275}}
proc gty {inst} {global D; lassign $D($inst) t w l nf x y s; expr {$y + $w/2.0 + [gof $inst]}}
proc gby {inst} {global D; lassign $D($inst) t w l nf x y s; expr {$y - $w/2.0 - [gof $inst]}}
proc grt {inst} {expr {[gty $inst] + 0.51}}
proc grb {inst} {expr {[gby $inst] - 0.51}}
proc yc {inst} {global D; lindex $D($inst) 5}
proc hwid {inst} {global D; lassign $D($inst) t w l nf x y s; expr {$nf/2.0*[P $inst] + 0.835}}
# an m1 gate line over the contact bars of fingers k1..k2 (top or bottom)
proc gline {inst k1 k2 {side top}} {
    global D
    set l [lindex $D($inst) 2]
    set xa [fgx $inst $k1]; set xb [fgx $inst $k2]
    set y [expr {$side eq "top" ? [gty $inst] : [gby $inst]}]
    hw m1 $y [expr {min($xa,$xb) - $l/2.0 + 0.02}] [expr {max($xa,$xb) + $l/2.0 - 0.02}] 0.23
}
# m2 track at height y over columns ks (a via on each), from the first to the last
proc track {inst ks y {w 1.0}} {
    set xs {}
    foreach k $ks {lappend xs [col $inst $k]; via 1 [col $inst $k] $y}
    hw m2 $y [expr {[::tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[::tcl::mathfunc::max {*}$xs] + 0.3}] $w
}
proc evens {nf} {set r {}; for {set k 0} {$k <= $nf} {incr k 2} {lappend r $k}; return $r}
proc odds {nf} {set r {}; for {set k 1} {$k <= $nf} {incr k 2} {lappend r $k}; return $r}
# m1 bridge from column k's top end to the top gate bar of the finger beside it (diodes, dummies)
proc tie_top {inst k} {
    global D
    lassign $D($inst) t w l nf x y s
    set c [col $inst $k]
    set f [expr {$k < $nf ? [fgx $inst $k] : [fgx $inst [expr {$k-1}]]}]
    rect m1 [expr {min($c,$f) - 0.115}] [expr {$y + $w/2.0 - 0.05}] [expr {max($c,$f) + 0.115}] [expr {[gty $inst] + 0.115}]
}
proc res {inst gen l x y flip {opts {}}} {
    place $inst sky130_fd_pr__res_high_po_$gen $x $y $flip [concat [list l $l guard 0] $opts]
}

# ======================================================================
# ---- PMOS ROW 1 (y = 0): IBT mirror, output legs, bias branches ----
# one w 4 l 2 strip of 18 units on the IBT gate line: vbn2 | IBT diode (2) | tail (12) | vbn (2) | vbk,
# flanked by the two 9-unit output legs, mirrored about x = 0
mos BIAS pfet 4 2 18 0 0 0 {viagb 100}
mos LEGP pfet 4 2 9 -34.6 0 0 {viagb 100}
mos LEGN pfet 4 2 9 34.6 0 1 {viagb 100}
# IBT gate line over every finger of the row
hw m1 [gty BIAS] [expr {[col LEGP 0] + 0.165}] [expr {[col LEGN 0] - 0.165}] 0.23
pin IBT m1 [expr {[col LEGP 0] + 1.0}] [gty BIAS]
# VDD: sources and the bottom guard rows onto one m2 rail
rect m2 -46.0 -3.05 46.0 -0.6
foreach i {BIAS LEGP LEGN} {
    global D
    foreach k [odds [lindex $D($i) 3]] {via 1 [col $i $k] -1.2}
    for {set xx [expr {[lindex $D($i) 4] - [hwid $i] + 2.0}]} {$xx < [lindex $D($i) 4] + [hwid $i] - 1.5} {set xx [expr {$xx + 4.0}]} {
        via 1 $xx [grb $i]
    }
}
pin VDD m2 0 -1.8
# drains, on m2 at y = 1.0
track BIAS 0 1.0
track BIAS 2 1.0
track BIAS {4 6 8 10 12 14} 1.0
track BIAS 16 1.0
track BIAS 18 1.0
track LEGP [evens 8] 1.0
track LEGN [evens 8] 1.0
# IBT diode: its drain up to the gate line
vw m2 [col BIAS 2] 1.0 [gty BIAS] 0.26
via 1 [col BIAS 2] [gty BIAS]

# ---- PMOS ROW 2 (y = -10.2): output cascodes, CMFB tail units, cascode bias diode ----
mos M9P pfet 8 1 8 -34.6 -10.2 0 {viagt 100}
mos M9N pfet 8 1 8 34.6 -10.2 1 {viagt 100}
foreach i {M9P M9N} {
    track $i [evens 8] -8.2 1.2
    track $i [odds 8] -12.2 1.2
    gline $i 0 7 bottom
    # guard (VDD) up to the row-1 rail
    foreach dx {-3 3} {
        set xx [expr {[lindex $D($i) 4] + $dx}]
        via 1 $xx [grt $i]
        vw m2 $xx [grt $i] -2.9 0.26
    }
}
# op2, on2: legs' drains down to the cascodes' sources
foreach {leg cas} {LEGP M9P LEGN M9N} {
    foreach dx {-3.0 2.8} {
        set xx [expr {[lindex $D($leg) 4] + $dx}]
        via 2 $xx 1.0
        via 2 $xx -12.2
        vw m3 $xx 1.0 -12.2 0.6
    }
}
# CMFB PMOS: f0 the cmc diode (MC3), f1..f4 four tail units (MTC), f5 the cmr diode (MC4)
mos CMFBP pfet 4 2 6 -16 -10.2 0 {viagt 100}
gline CMFBP 0 4 top
gline CMFBP 5 5 top
track CMFBP {1 3 5} -11.2
track CMFBP 0 -9.2
track CMFBP {2 4} -9.2
track CMFBP 6 -9.2
# diodes: drain pad up (m2) to its own gate bar
foreach {k f} {0 0 6 5} {
    rect m2 [expr {min([col CMFBP $k],[fgx CMFBP $f]) - 0.13}] -9.2 [expr {max([col CMFBP $k],[fgx CMFBP $f]) + 0.13}] [expr {[gty CMFBP] + 0.18}]
    via 1 [fgx CMFBP $f] [gty CMFBP]
}
# VDD: sources by m3 to the rail, guard by m2 to the rail
via 2 [col CMFBP 1] -11.2
via 2 [col CMFBP 1] -1.8
vw m3 [col CMFBP 1] -11.2 -1.8 0.6
foreach xx {-19.5 -12.5} {via 1 $xx [grt CMFBP]; vw m2 $xx [grt CMFBP] -2.9 0.26}
# cascode bias: PMOS diode w 1 l 4 (vbpc)
mos MPC pfet 1 4 1 12 -10.2 0 {viagt 100}
tie_top MPC 0
via 1 [col MPC 0] -10.2
via 1 [col MPC 1] -10.2
via 1 [col MPC 1] [grt MPC]
vw m2 [col MPC 1] -10.35 -2.9 0.26

# ---- SIDE NMOS (y = -10.2): output devices, clamps, bias replicas ----
# left (INP side) outward from the axis: M7P, M5P, KHP, KLP (PMOS), MNK2, MNK1; the right mirrors
set Ym -10.2
mos M7P nfet 10 0.5 4 -50.5 $Ym 0 {viagt 100}
mos M5P nfet 10 0.5 10 -59.2 $Ym 0 {viagt 100}
mos KHP nfet 6 0.5 1 -66.7 $Ym 0 {viagt 100}
mos KLP pfet 2 0.5 1 -71.7 $Ym 0 {viagt 100}
mos MNK2 nfet 10 0.5 10 -80.2 $Ym 0 {viagt 100}
mos MNK1 nfet 10.665 0.5 6 -89.7 $Ym 0 {viagt 100}
mos M7N nfet 10 0.5 4 50.5 $Ym 1 {viagt 100}
mos M5N nfet 10 0.5 10 59.2 $Ym 1 {viagt 100}
mos KHN nfet 6 0.5 1 66.7 $Ym 1 {viagt 100}
mos KLN pfet 2 0.5 1 71.7 $Ym 1 {viagt 100}
# MNB2 (vbn2 diode, f0) and MNC (vbpc sink, f1) share their source
mos MNBC nfet 5 20 2 96.55 $Ym 0 {viagt 100}

# VSS lines above the side devices, fed from each guard ring's top row
hw m2 -3.3 -93.5 -47.5 0.8
hw m2 -3.3 47.5 118.5 0.8
foreach i {M7P M5P KHP MNK2 MNK1 M7N M5N KHN MNBC} {
    via 1 [lindex $D($i) 4] [grt $i]
    vw m2 [lindex $D($i) 4] [grt $i] -3.3 0.26
}
pin VSS m2 -90 -3.3

foreach s {P N} sg {-1 1} {
    # output NMOS M7 (cascode, gate vbn): drains OUTP at -8.2 joined with the PMOS cascode's
    track M7$s [evens 4] -8.2 1.2
    track M7$s [odds 4] -12.2 1.2
    gline M7$s 0 3 top
    hw m2 -8.2 [col M9$s 0] [col M7$s 4] 1.2
    # M5 (gate xn / xp): drains op1 on -12.2 with M7's sources, sources VSS on -8.2
    track M5$s [evens 10] -12.2 1.2
    track M5$s [odds 10] -8.2 1.2
    hw m2 -12.2 [col M7$s 1] [col M5$s 0] 1.2
    gline M5$s 0 9 bottom
    vw m2 [lindex $D(M5$s) 4] -8.2 -3.3 0.26
    # follower clamp KH: drain VDD, source xn / xp, gate vbk
    via 1 [col KH$s 0] -8.2
    via 1 [col KH$s 1] -12.2
    # PMOS clamp KL: drain and gate VSS, source and n-well xn / xp
    tie_top KL$s 0
    via 1 [col KL$s 0] -10.2
    vw m2 [col KL$s 0] -10.2 -3.3 0.26
    via 1 [col KL$s 1] -10.2
    via 1 [col KL$s 1] [grt KL$s]
    vw m2 [col KL$s 1] -10.2 [grt KL$s] 0.26
    rect m2 [expr {min([col KL$s 1],[col KH$s 1]) - 0.13}] -10.35 [expr {max([col KL$s 1],[col KH$s 1]) + 0.13}] -10.05
    vw m2 [col KH$s 1] -12.2 -10.05 0.26
}
# KH drains to VDD: m2 out beside the device, m3 up to an m2 VDD spur at y = -1.2
foreach s {P N} sg {-1 1} {
    set xv [expr {[col KH$s 0] + $sg*1.2}]
    hw m2 -8.2 [col KH$s 0] $xv 0.6
    via 2 $xv -8.2
    via 2 $xv -1.2
    vw m3 $xv -8.2 -1.2 0.6
    hw m2 -1.2 $xv [expr {$sg*46.0}] 0.6
}

# vbk replica: MNK1 (vbk diode over kmid), MNK2 (kmid diode)
track MNK1 [evens 6] -8.2 1.2
track MNK1 [odds 6] -12.2 1.2
gline MNK1 0 5 top
vw m2 [lindex $D(MNK1) 4] -8.2 [gty MNK1] 0.26
via 1 [lindex $D(MNK1) 4] [gty MNK1]
track MNK2 [evens 10] -8.2 1.2
track MNK2 [odds 10] -12.2 1.2
gline MNK2 0 9 top
vw m2 [col MNK2 1] -8.2 [gty MNK2] 0.26
via 1 [col MNK2 1] [gty MNK2]
# kmid: MNK1's sources (-12.2) to MNK2's drains (-8.2) through the gap between them
set xg [expr {([col MNK1 6] + [col MNK2 0]) / 2.0}]
hw m2 -12.2 [col MNK1 5] $xg 0.6
vw m2 $xg -12.2 -8.2 0.6
hw m2 -8.2 $xg [col MNK2 0] 0.6
# MNK2 sources to VSS: m3 up over its drain line
via 2 [col MNK2 9] -12.2
via 2 [col MNK2 9] -3.3
vw m3 [col MNK2 9] -12.2 -3.3 0.6

# MNBC: c0 vbn2 (diode), c1 VSS, c2 vbpc; both gates vbn2
gline MNBC 0 1 top
tie_top MNBC 0
via 1 [col MNBC 1] -8.2
vw m2 [col MNBC 1] -8.2 -3.3 0.26
via 1 [col MNBC 2] -12.2

# ---- INPUT PAIR: two rows of 42 fingers (w 25 l 4), common centroid ----
# each row: f0 and f41 dummies (all terminals on tail); pairs of fingers (2j-1, 2j) share drain
# column 2j; row A runs ABBA ABBA ... by pairs, row B the complement, so both devices have one centroid
set Ya -31.0
set Yb -60.2
# m2 tracks over each row: xp at the top, beside INP's line, and xn at the bottom, beside INN's, so
# that the lines' coupling crosses the pair (INP to xp, INN to xn) instead of adding to each
# device's own gate-drain capacitance; tail between them
set dXP 6.0
set dTL 0.0
set dXN -6.0
mos PA pfet 25 4 42 0 $Ya 0 {viagt 100}
mos PB pfet 25 4 42 0 $Yb 0 {viagt 100}
proc pairdev {row j} {
    set a [expr {(($j-1) % 4) == 0 || (($j-1) % 4) == 3}]
    if {$row eq "PB"} {set a [expr {!$a}]}
    return [expr {$a ? "A" : "B"}]
}
foreach r {PA PB} {
    set Y [yc $r]
    # tracks: xp at Y+6, tail at Y, xn at Y-6
    foreach dy [list $dXN $dTL $dXP] {hw m2 [expr {$Y + $dy}] [expr {[col $r 0] - 0.4}] [expr {[col $r 42] + 0.4}] 2.0}
    foreach k [odds 41] {via 1 [col $r $k] [expr {$Y + $dTL}]}
    via 1 [col $r 0] [expr {$Y + $dTL}]
    via 1 [col $r 42] [expr {$Y + $dTL}]
    for {set j 1} {$j <= 20} {incr j} {
        set dev [pairdev $r $j]
        via 1 [col $r [expr {2*$j}]] [expr {$Y + ($dev eq "A" ? $dXN : $dXP)}]
        foreach k [list [expr {2*$j-1}] [expr {2*$j}]] {
            if {$dev eq "A"} {via 1 [fgx $r $k] [gty $r]} else {via 1 [fgx $r $k] [gby $r]}
        }
    }
    # INP over the top gate bars, INN under the bottom ones
    hw m2 [gty $r] [expr {[fgx $r 1] - 1.5}] [expr {[fgx $r 40] + 1.5}] 0.36
    hw m2 [gby $r] [expr {[fgx $r 1] - 1.5}] [expr {[fgx $r 40] + 1.5}] 0.36
    # dummies: drain column, gate and guard (body) all on tail
    foreach {k f} {0 0 42 41} {
        tie_top $r $k
        rect m1 [expr {[fgx $r $f] - 0.3}] [expr {[gty $r] - 0.1}] [expr {[fgx $r $f] + 0.3}] [grt $r]
    }
}
pin INP m2 [expr {[fgx PA 1] - 1.0}] [gty PA]
pin INN m2 [expr {[fgx PA 1] - 1.0}] [gby PA]
# the rows joined: INP, INN, tail
foreach {x y1 y2} [list -80 [gty PA] [gty PB] 80 [gby PA] [gby PB]] {
    via 2 $x $y1; via 2 $x $y2; vw m3 $x $y1 $y2 0.6
}
# tail: from the IBT strip's tail units (m2 at y = 1.0) and the CMFB units (-9.2) down to both rows
foreach {x ytop} [list -5 1.0 5 1.0 -16 -9.2] {
    via 2 $x $ytop
    via 2 $x [expr {$Ya + $dTL}]
    via 2 $x [expr {$Yb + $dTL}]
    vw m3 $x $ytop [expr {$Yb + $dTL}] 0.6
}

# ---- NMOS LOADS (y = -82): 7 degenerated units a side and the vbn diodes ----
# units by slot: A = xn load, B = xp load, C = vbn diode; pair cells share the drain (middle column)
set YL -82.0
set slots {LA1 1 A LB1 2 B LA2 2 A LB2 2 B LC 2 C LA3 2 A LB3 2 B LA4 2 A LB4 1 B}
set xx -175.835
set srcx {}
foreach {i nf dev} $slots {
    set h [expr {$nf == 1 ? 10.98 : 21.125}]
    set xx [expr {$xx + $h}]
    mos $i nfet 10 20 $nf $xx $YL [expr {$i eq "LB4"}] {viagt 100}
    set xx [expr {$xx + $h + 1.5}]
    if {$nf == 1} {set srcs 0; set drn 1} else {set srcs {0 2}; set drn 1}
    foreach k $srcs {lappend srcx [col $i $k]}
    set c [col $i $drn]
    switch $dev {
        A {via 1 $c [expr {$YL + 2.5}]}
        B {via 1 $c [expr {$YL - 0.5}]}
        C {tie_top $i $drn}
    }
}
# vbn gate line, guard (VSS) line, and the xn / xp tracks along the row
set xl [expr {[col LA1 0] - 1.0}]
set xr [expr {[col LB4 0] + 1.0}]
hw m1 [gty LC] [expr {[fgx LA1 0] - 9.5}] [expr {[fgx LB4 0] + 9.5}] 0.23
hw m1 [grt LC] [expr {$xl - 1.0}] [expr {$xr + 1.0}] 0.23
hw m2 [expr {$YL + 2.5}] $xl $xr 1.2
hw m2 [expr {$YL - 0.5}] $xl $xr 1.2

# ---- DEGENERATION RESISTORS: 16 w 0.35 l 85 strips side by side under the row, one dummy each side ----
# strip k (1..16) takes the k-th source from the left, so the strips keep the units' A/B order; the
# left ends take the sources (m3 down from each, m2 along the strip), the right ends VSS (m1 bar)
set Yarr -98.0
place RL sky130_fd_pr__res_high_po_0p35 0 $Yarr 90 {l 85 nx 18 guard 0}
proc ly {k} {global Yarr; expr {$Yarr + ($k - 8.5)*0.83}}
set xlp -43.5
set xrp 43.5
set k 1
foreach c $srcx {
    set y [ly $k]
    v12 $c [expr {$YL - 4.0}]
    vw m3 $c [expr {$YL - 4.0}] $y 0.4
    via 2 $c $y
    via 1 $xlp $y
    hw m2 $y [expr {min($c,$xlp) - 0.2}] [expr {max($c,$xlp) + 0.2}] 0.3
    incr k
}
rect m1 [expr {$xrp - 0.9}] [expr {[ly 0] - 0.125}] [expr {$xrp + 0.9}] [expr {[ly 17] + 0.125}]
# dummies: an m2 line over each joins its ends
foreach k {0 17} {
    via 1 $xlp [ly $k]
    via 1 $xrp [ly $k]
    hw m2 [ly $k] $xlp $xrp 0.3
}
# VSS: the strips' bar and the row's guard line, on an m2 line under the array
set yv [expr {[ly 0] - 2.0}]
vw m1 $xrp [ly 0] $yv 1.0
via 1 $xrp $yv
hw m2 $yv [expr {$xl - 0.5}] [expr {$xr + 0.5}] 1.0
pin VSS m2 0 $yv
foreach x [list [expr {$xl - 0.5}] [expr {$xr + 0.5}]] {
    via 1 $x [grt LC]
    vw m2 $x [grt LC] $yv 0.4
}

# ---- xn, xp: the pair's rows, the loads, M5's gate, the clamps, the Miller resistor ----
foreach {x net} {-59.2 xn 59.2 xp 70 xn -70 xp} {
    set dy [expr {$net eq "xn" ? $dXN : $dXP}]
    set dl [expr {$net eq "xn" ? 2.5 : -0.5}]
    via 2 $x [expr {$Ya + $dy}]
    via 2 $x [expr {$Yb + $dy}]
    via 2 $x [expr {$YL + $dl}]
    set ytop [expr {$Ya + $dy}]
    if {abs($x) < 60} {
        # up to M5's bottom gate line
        set s [expr {$x < 0 ? "P" : "N"}]
        v12 $x [gby M5$s]
        set ytop [gby M5$s]
    }
    vw m3 $x $ytop [expr {$YL + $dl}] 0.6
}
# clamps' sources (KH) down to the pair rows
foreach {s net} {P xn N xp} {
    set x [col KH$s 1]
    set dy [expr {$net eq "xn" ? $dXN : $dXP}]
    via 2 $x -12.2
    via 2 $x [expr {$Ya + $dy}]
    via 2 $x [expr {$Yb + $dy}]
    vw m3 $x -12.2 [expr {$Yb + $dy}] 0.6
}

# ---- MILLER COMPENSATION: nulling resistors (w 1.41 l 17) and 2 x 2 MIM arrays ----
foreach s {P N} sg {-1 1} {
    set xr [expr {$sg*125.0}]
    res RC$s 1p41 17 $xr -10.0 0 {w 1.41}
    # bottom pad to xn / xp (m3 down to the loads' track, beyond the pair's rows)
    set dl [expr {$s eq "P" ? 2.5 : -0.5}]
    v12 $xr -19.5
    via 2 $xr [expr {$YL + $dl}]
    vw m3 $xr -19.5 [expr {$YL + $dl}] 0.6
    # MIM array: bottom plates (m3) OUTP / OUTN, top plates (m4) kcp / kcn
    set xc [expr {$sg*84.0}]
    set ycc 38.0
    place CC$s sky130_fd_pr__cap_mim_m3_1 $xc $ycc 0 {w 26.82 l 26.82 nx 2 ny 2}
    rect m3 [expr {$xc - 29.28}] [expr {$ycc - 27.82}] [expr {$xc + 29.28}] [expr {$ycc + 27.82}]
    foreach dx {-15.67 14.21} {vw m4 [expr {$xc + $dx}] [expr {$ycc + 28.0}] [expr {$ycc + 29.6}] 0.52}
    hw m4 [expr {$ycc + 29.3}] [expr {$xc - 16.0}] [expr {$xc + 14.5}] 0.6
    # kcp: resistor top pad up (m4) around the array's outer side to the top plates' bar
    v123 $xr -0.5
    hw m4 -0.5 $xr [expr {$xr + $sg*3.0}] 0.6
    set xo [expr {$xr + $sg*3.0}]
    vw m4 $xo -0.5 [expr {$ycc + 29.6}] 0.6
    hw m4 [expr {$ycc + 29.3}] $xo [expr {$xc + $sg*14.5}] 0.6
}
# OUTP / OUTN: cascode drains' m2 up (m3) into the array's bottom plate
foreach s {P N} sg {-1 1} {
    set x [expr {$sg*46.5}]
    via 2 $x -8.2
    vw m3 $x -8.2 16.5 0.6
    hw m3 10.6 $x [expr {$sg*56.0}] 0.3
    via 3 $x 16.5
    vw m4 $x 16.5 28.0 0.6
    hw m4 28.0 $x [expr {$sg*40.0}] 0.6
}
pin OUTP m2 -44.0 -8.2
pin OUTN m2 44.0 -8.2

# ---- BIAS LINES ON m4 (y = 4, 5.5, 7) ----
# vbn: IBT strip c16 to M7's gates and the loads' gate line
set xv [col BIAS 16]
via 2 $xv 1.0
vw m3 $xv 1.0 4.0 0.6
via 3 $xv 4.0
hw m4 4.0 -50.5 50.5 0.6
foreach s {P N} sg {-1 1} {
    set x [expr {$sg*50.5}]
    via 3 $x 4.0
    vw m3 $x 4.0 [gty M7$s] 0.6
    v12 $x [gty M7$s]
}
via 2 $xv [gty LC]
via 1 $xv [gty LC]
vw m3 $xv 1.0 [gty LC] 0.6
# vbk: IBT strip c18 to MNK1 (its diode) and both KH gates
set xk [col BIAS 18]
via 2 $xk 1.0
vw m3 $xk 1.0 5.5 0.6
via 3 $xk 5.5
hw m4 5.5 [lindex $D(MNK1) 4] [lindex $D(KHN) 4] 0.6
set x [expr {[lindex $D(MNK1) 4] + 1.0}]
via 2 $x -8.2
vw m3 $x -8.2 5.5 0.6
via 3 $x 5.5
foreach s {P N} {
    set x [lindex $D(KH$s) 4]
    via 3 $x 5.5
    vw m3 $x 5.5 [gty KH$s] 0.6
    v12 $x [gty KH$s]
}
# vbn2: IBT strip c0 to MNBC's gates and the CMFB tail (MCT1)
set xb [col BIAS 0]
via 2 $xb 1.0
vw m3 $xb 1.0 7.0 0.6
via 3 $xb 7.0
hw m4 7.0 $xb [fgx MNBC 1] 0.6
set x [fgx MNBC 1]
via 3 $x 7.0
vw m3 $x 7.0 [gty MNBC] 0.6
v12 $x [gty MNBC]
# vbpc (m4 at y = -16.5): MPC's diode, MNC's drain, both PMOS cascodes' gate lines
hw m4 -16.5 [lindex $D(M9P) 4] [col MNBC 2] 0.6
foreach x [list [lindex $D(M9P) 4] [lindex $D(M9N) 4]] {
    v12 $x [gby M9P]
    vw m3 $x [gby M9P] -16.5 0.6
    via 3 $x -16.5
}
foreach x [list [col MPC 0] [col MNBC 2]] y {-10.2 -12.2} {
    via 2 $x $y
    vw m3 $x $y -16.5 0.6
    via 3 $x -16.5
}

# ---- CMFB: sense resistors, their capacitors, the error pair ----
# 10 horizontal w 0.35 strips (l 99.27, side by side, one orientation): RSP on strips 0..3 from the
# left end (OUTP), RSN on 4..7 from the right end (OUTN), both ending at vcms; strips -1 and 8 are
# dummies, both ends on VSS
set Yrs 12.5
set lr 99.27
place RS sky130_fd_pr__res_high_po_0p35 0 $Yrs 90 [list l $lr nx 10 guard 0]
proc sy {k} {global Yrs; expr {$Yrs + ($k - 3.5)*0.83}}
set xpl [expr {-($lr/2.0 + 1.0)}]
set xpr [expr {$lr/2.0 + 1.0}]
# pads are horizontal after the turn: m1 bridges between neighbours
proc jump {k1 k2 x} {rect m1 [expr {$x - 1.0}] [expr {[sy $k1] - 0.125}] [expr {$x + 1.0}] [expr {[sy $k2] + 0.125}]}
jump 0 1 $xpr
jump 1 2 $xpl
jump 2 3 $xpr
jump 4 5 $xpl
jump 5 6 $xpr
jump 6 7 $xpl
# OUTP into strip 0 (left end), OUTN into strip 4 (right end), from the output m3 risers
foreach {k x xp} [list 0 $xpl -46.5 4 $xpr 46.5] {
    v12 $x [sy $k]
    hw m3 [sy $k] $x $xp 0.3
}
# vcms at strip 3's left end and strip 7's right end: up to y = 19 (m2 line)
foreach {k x} [list 3 $xpl 7 $xpr] {
    v12 $x [sy $k]
    vw m3 $x [sy $k] 19.0 0.3
    via 2 $x 19.0
}
hw m2 19.0 $xpl $xpr 0.4
# dummies: an m2 line over each joins its two ends, and the VSS riser at x = 0 holds them
foreach k {-1 8} {
    via 1 $xpl [sy $k]
    via 1 $xpr [sy $k]
    hw m2 [sy $k] $xpl $xpr 0.3
    via 2 0 [sy $k]
}

# error pair and its tail: MC1 (gate vcms) left, MCT1 centre, MC2 (gate VCM) right, y = 24
set Yc 24.0
mos MCT1 nfet 5 20 1 0 $Yc 1 {viagt 100}
mos MC1 nfet 5 1 4 -15.9 $Yc 0 {viagt 100}
mos MC2 nfet 5 1 4 15.9 $Yc 1 {viagt 100}
foreach i {MC1 MC2} {
    track $i [odds 4] 22.5 0.6
    track $i [evens 4] 25.5 0.6
    gline $i 0 3 bottom
}
# ct: MCT1's drain (c0) with both pairs' sources on one m2 line
via 1 [col MCT1 0] 22.5
hw m2 22.5 [col MC1 1] [col MC2 1] 0.6
# MCT1's source to VSS; its gate from vbn2
via 1 [col MCT1 1] 24.0
gline MCT1 0 0 bottom
via 3 3.0 7.0
vw m3 3.0 7.0 [gby MCT1] 0.6
v12 3.0 [gby MCT1]
# vcms to MC1's gate line
via 1 [fgx MC1 1] [gby MC1]
vw m2 [fgx MC1 1] 19.0 [gby MC1] 0.36
# VCM port on MC2's gate line
via 1 [fgx MC2 1] [gby MC2]
vw m2 [fgx MC2 1] [expr {[gby MC2] - 1.5}] [gby MC2] 0.36
pin VCM m2 [fgx MC2 1] [expr {[gby MC2] - 1.2}]
# cmc: MC1's drains to the CMFB PMOS c0 (m3 at x = c0); cmr: MC2's drains to c6 (m3 at x = -3)
set xcmc [col CMFBP 0]
hw m2 25.5 $xcmc [col MC1 0] 0.6
via 2 $xcmc 25.5
via 2 $xcmc -9.2
vw m3 $xcmc 25.5 -9.2 0.6
hw m2 25.8 -3.0 [col MC2 4] 0.4
via 2 -3.0 25.8
via 2 -3.0 -9.2
vw m3 -3.0 25.8 -9.2 0.6
hw m2 -9.2 [col CMFBP 6] -3.0 0.6
# VSS for the CMFB block: guards and MCT1's source on an m2 line at y = 30, m3 down at x = 0 to the
# loads' guard line
hw m2 30.0 -20.0 20.0 0.6
foreach i {MC1 MCT1 MC2} {
    via 1 [lindex $D($i) 4] [grt $i]
    vw m2 [lindex $D($i) 4] [grt $i] 30.0 0.26
}
vw m2 [col MCT1 1] 24.0 30.0 0.26
via 2 0 30.0
vw m3 0 30.0 [grt LC] 0.6
v12 0 [grt LC]
# side VSS lines down to the loads' guard line
foreach x {-93.0 118.0} {
    via 2 $x -3.3
    vw m3 $x -3.3 [grt LC] 0.6
    v12 $x [grt LC]
}

# CMFB capacitors (17 x 17 MIM): top plate OUTP / OUTN (m4), bottom plate vcms (m3)
foreach s {P N} sg {-1 1} {
    set xc [expr {$sg*35.0}]
    place CS$s sky130_fd_pr__cap_mim_m3_1 $xc 28.0 [expr {$s eq "N"}] {w 17 l 17}
    via 2 $xc 19.0
    vw m3 $xc 19.0 20.5 0.6
}

# ---- WRITE ----
select top cell
gds write $out/ota1.gds
puts "wrote $out/ota1.gds"
quit -noprompt
