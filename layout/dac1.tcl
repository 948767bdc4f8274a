# dac1 layout: kit generators placed and wired by hand; writes build/layout/dac1.gds
# Units um. Group: fingers D A B R R B A D (A = ms1, B = ms2, R = mpr, D = dummy), 20/20 each,
# each in its own VDD ring, rings shared between neighbours; above it the buses nr, A1, A2. Right
# of it the cascode and the four switches, each 4/0.5 nf=2 in its own n-well ring tied to its source.
load dac1
proc p {layer x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer }
proc sq {layer x y h} { p $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
proc v1 {x y} { sq m1 $x $y 0.22; sq m2 $x $y 0.22; sq via1 $x $y 0.16 }
proc v2 {x y} { sq m2 $x $y 0.26; sq m3 $x $y 0.26; sq via2 $x $y 0.2 }
proc lab {name layer x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; label $name c $layer }
proc dev {name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    eval magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name $args
}

# ---- COMMON-CENTROID GROUP: ring pitch 21.43, device centres at y 10.655 ----
set pitch 21.43                   ;# ring centre to ring centre: neighbouring rings coincide
set roles {D A B R R B A D}
set name  {XDUM1 XMS1_a XMS2_a XMPR_a XMPR_b XMS2_b XMS1_b XDUM2}
array set busy {nr 22.65 A1 23.65 A2 24.65}
foreach r {nr A1 A2} { set busx($r) {} }
set ib_x {}
for {set k 0} {$k < 8} {incr k} {
    set x0 [expr {$k*$pitch}]
    set cx [expr {$x0 + 10.715}]
    set role [lindex $roles $k]
    dev [lindex $name $k] $x0 0 w 20 l 20 nf 1 topc 0 botc 1 guard 1 viagl 100 viagr 100
    # source (left strip) to the VDD ring
    p m1 [expr {$cx-10.83}] 0.835 [expr {$cx-10.03}] 20.835
    if {$role eq "D"} {
        # dummy off: gate and drain to the ring too
        p m1 [expr {$cx-10.83}] 0.40 [expr {$cx-9.9}] 0.63
        p m1 [expr {$cx+10.03}] 0.835 [expr {$cx+10.83}] 20.835
        continue
    }
    set net [dict get {A A1 B A2 R nr} $role]
    set dx [expr {$cx+10.145}]
    p m1 [expr {$cx+10.03}] 20.835 [expr {$cx+10.26}] [expr {$busy($net)+0.25}]
    v1 $dx $busy($net)
    lappend busx($net) $dx
    # gate down to IB
    p m1 [expr {$cx-1}] -2.0 [expr {$cx+1}] 0.63
    lappend ib_x $cx
}
# VDD across the group's middle on metal2, a via on every ring strip
p m2 0 10.155 [expr {8*$pitch}] 11.155
for {set k 0} {$k <= 8} {incr k} {
    v1 [expr {$k*$pitch + ($k < 8 ? 0.3 : -0.3)}] 10.655
}
lab VDD m2 1 10.155 3 11.155
# IB bus on metal1 under the group
p m1 [expr {[lindex $ib_x 0]-1}] -2.0 [expr {[lindex $ib_x end]+1}] -1.4
lab IB m1 [lindex $ib_x 0] -2.0 [expr {[lindex $ib_x 0]+1}] -1.4

# ---- CASCODE AND SWITCHES: right of the group, same orientation, pitch 5; sources up to the
# buses, gates and outputs down to the buses under them ----
set sx0 [expr {8*$pitch + 3.2}]   ;# first well 1.31 um from the group's (nwell.2a asks 1.27)
set sy 19.0                       ;# rings just under the nr bus
array set gbus {D 14.75 DB 13.75}
array set obus {OUTP 11.75 OUTN 10.75 REF 9.75}
set shield 12.75
set sw {
    XSP1 A1 DB OUTP
    XSN1 A1 D  OUTN
    XMPRC nr VSS REF
    XSP2 A2 DB OUTP
    XSN2 A2 D  OUTN
}
set j 0
foreach {nm src g out} $sw {
    set sx [expr {$sx0 + $j*5.0}]   ;# wells 1.75 um apart (1.27 between nets)
    dev $nm [expr {$sx-1.36}] [expr {$sy-2.655}] w 4 l 0.5 nf 2 topc 0 botc 1 guard 1 viagl 100 viagr 100
    # outer strips (source side) to the ring, which is the body
    p m1 [expr {$sx-1.475}] [expr {$sy-1.82}] [expr {$sx-0.675}] [expr {$sy+2.18}]
    p m1 [expr {$sx+0.675}] [expr {$sy-1.82}] [expr {$sx+1.475}] [expr {$sy+2.18}]
    # ring up to the source bus
    p m1 [expr {$sx-1.475}] [expr {$sy+2.0}] [expr {$sx-1.075}] [expr {$busy($src)+0.25}]
    v1 [expr {$sx-1.275}] $busy($src)
    lappend busx($src) [expr {$sx-1.275}]
    # gates: both fingers' contacts joined, then down
    p m1 [expr {$sx-1.0}] [expr {$sy-2.255}] [expr {$sx+0.625}] [expr {$sy-2.025}]
    if {$g eq "VSS"} {
        p m1 [expr {$sx-1.0}] -3.5 [expr {$sx-0.6}] [expr {$sy-2.025}]
        v1 [expr {$sx-0.8}] $shield
        v2 [expr {$sx-0.8}] $shield
    } else {
        p m1 [expr {$sx-1.0}] [expr {$gbus($g)-0.25}] [expr {$sx-0.6}] [expr {$sy-2.025}]
        v1 [expr {$sx-0.8}] $gbus($g)
        v2 [expr {$sx-0.8}] $gbus($g)
    }
    # middle strip (drain side) down on metal2 to its output bus
    v1 $sx $sy
    p m2 [expr {$sx-0.2}] [expr {$obus($out)-0.25}] [expr {$sx+0.2}] [expr {$sy+0.2}]
    v2 $sx $obus($out)
    incr j
}
# source buses nr, A1, A2 on metal2
foreach r {nr A1 A2} {
    set xs [lsort -real $busx($r)]
    p m2 [expr {[lindex $xs 0]-0.4}] [expr {$busy($r)-0.25}] [expr {[lindex $xs end]+0.4}] [expr {$busy($r)+0.25}]
}
# data and output buses on metal3
set xl [expr {$sx0 - 2.0}]
set xr [expr {$sx0 + 22.0}]
foreach {b y} [array get gbus] {
    p m3 $xl [expr {$y-0.25}] $xr [expr {$y+0.25}]
    lab $b m3 $xl [expr {$y-0.25}] [expr {$xl+1}] [expr {$y+0.25}]
}
# a VSS shield between the data lines and the outputs, fed from the cascode's gate line
p m3 $xl [expr {$shield-0.25}] $xr [expr {$shield+0.25}]
foreach {b y} [array get obus] {
    p m3 $xl [expr {$y-0.25}] $xr [expr {$y+0.25}]
    lab $b m3 $xl [expr {$y-0.25}] [expr {$xl+1}] [expr {$y+0.25}]
}

# ---- SUBSTRATE RING (VSS): p-tap on li and metal1 round the block; the cascode's gate runs into it ----
proc ptap {x1 y1 x2 y2} {
    set h [expr {($x2-$x1) > ($y2-$y1)}]
    set ax [expr {$h ? 0.2 : 0.165}]
    set ay [expr {$h ? 0.165 : 0.2}]
    p psd $x1 $y1 $x2 $y2
    p psc [expr {$x1+$ax}] [expr {$y1+$ay}] [expr {$x2-$ax}] [expr {$y2-$ay}]
    p li [expr {$x1+$ax-0.1}] [expr {$y1+$ay-0.08}] [expr {$x2-$ax+0.1}] [expr {$y2-$ay+0.08}]
    p mcon [expr {$x1+$ax}] [expr {$y1+$ay}] [expr {$x2-$ax}] [expr {$y2-$ay}]
    p m1 $x1 $y1 $x2 $y2
}
set rx1 -2.5; set rx2 [expr {$xr + 2.0}]
set ry1 -3.75; set ry2 [expr {$busy(A2) + 1.25}]
ptap $rx1 $ry1 $rx2 [expr {$ry1+0.5}]
ptap $rx1 [expr {$ry2-0.5}] $rx2 $ry2
ptap $rx1 $ry1 [expr {$rx1+0.5}] $ry2
ptap [expr {$rx2-0.5}] $ry1 $rx2 $ry2
lab VSS m1 $xl $ry1 [expr {$xl+1}] [expr {$ry1+0.5}]

select top cell
drc check
drc catchup
puts "DRC errors (magic): [drc list count total]"
if {[info exists env(DRCWHY)]} { foreach {why boxes} [drc listall why] { puts "$why: [llength $boxes] [lrange $boxes 0 2]" } }
file mkdir build/layout
gds write build/layout/dac1.gds
quit -noprompt
