# Layout of the op-amp with its CMFB (cells/opamp.spice): the kit's Magic device generators
# draw each device in a cell of its own, placed and wired in cell opamp. Run from build/layout by mk/layout.mk:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc opamp.tcl
# Floorplan: NMOS row at the bottom (input pair in the middle), a channel of metal4 buses,
# PMOS row, resistors and MIM capacitors on top. Devices exit on metal3 to their nets' buses.
# Pairs sit mirrored about x = 0, the input pair's centroid.

set out [lindex $argv end]
if {![string match *.gds $out]} {set out opamp.gds}

# device cells of an earlier run would be drawn over
foreach f [glob -nocomplain g_*.mag opamp.mag] {file delete $f}

# UTILITIES
proc q {v} {return [expr {round($v * 200) / 200.0}]}
proc rect {layer x1 y1 x2 y2} {
    box values [q [expr {min($x1,$x2)}]]um [q [expr {min($y1,$y2)}]]um \
        [q [expr {max($x1,$x2)}]]um [q [expr {max($y1,$y2)}]]um
    paint $layer
}
proc crect {layer x y w h} {set x [q $x]; set y [q $y]; rect $layer [expr {$x-$w/2.}] [expr {$y-$h/2.}] [expr {$x+$w/2.}] [expr {$y+$h/2.}]}

# vias are painted last, over the metal drawn around them
set vias {}
proc via {n x y} {
    global vias
    switch $n {
        1 {crect metal1 $x $y 0.32 0.32; crect metal2 $x $y 0.32 0.32}
        2 {crect metal2 $x $y 0.40 0.40; crect metal3 $x $y 0.40 0.40}
        3 {crect metal3 $x $y 0.40 0.40; crect metal4 $x $y 0.40 0.40}
    }
    lappend vias [list $n $x $y]
}
# via1 then via2 a step further along dir (+1 up, -1 down): the kit's vias stack, but
# the two are kept apart on a metal2 patch
proc stack {x y dir} {
    set y2 [expr {$y + 0.45*$dir}]
    via 1 $x $y
    rect metal2 [expr {$x-0.2}] $y [expr {$x+0.2}] $y2
    via 2 $x $y2
    return $y2
}
# via2 only, where via1 is painted by its caller
proc stack2 {x y dir} {
    set y2 [expr {$y + 0.45*$dir}]
    rect metal2 [expr {$x-0.2}] $y [expr {$x+0.2}] $y2
    via 2 $x $y2
    return $y2
}
proc paint_vias {} {
    global vias
    foreach v $vias {
        lassign $v n x y
        switch $n {1 {crect via1 $x $y 0.26 0.26} 2 {crect via2 $x $y 0.28 0.28} 3 {crect via3 $x $y 0.32 0.32}}
    }
}

# geometry of a generated device: draw it alone in a scratch cell and read its rectangles
proc magrects {cell} {
    set f [open $cell.mag]; set d [dict create]; set layer ""; set scale ""
    while {[gets $f line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {set scale [expr {0.01 * $a / $b}]}
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lindex $line 0] eq "rect"} {
            dict lappend d $layer [lmap v [lrange $line 1 4] {expr {$v * $scale}}]
        }
    }
    close $f
    if {$scale ne "0.005"} {error "$cell.mag: unexpected magscale"}
    return $d
}
proc bbox {rs} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rs {
        set x1 [expr {min($x1,[lindex $r 0])}]; set y1 [expr {min($y1,[lindex $r 1])}]
        set x2 [expr {max($x2,[lindex $r 2])}]; set y2 [expr {max($y2,[lindex $r 3])}]
    }
    return [list $x1 $y1 $x2 $y2]
}
proc cx {r} {return [expr {([lindex $r 0] + [lindex $r 2]) / 2.}]}
proc cy {r} {return [expr {([lindex $r 1] + [lindex $r 3]) / 2.}]}

# ring-tapped generator parameters
set ring {guard 1 full_metal 1}
proc generate {name kind params} {
    global ring
    load g_$name -force
    box values 0 0 0 0
    # the ring's metal on the side that faces the channel only (::ringvia): vias on two
    # sides meet too close at the corners
    set p [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $ring [list $::ringvia 100] $params]
    sky130::sky130_fd_pr__${kind}_draw $p
    save g_$name
    return $p
}

# a generated device, its ring's lower left corner at (x, y); returns absolute geometry
proc place {name kind params x y} {
    set p [generate $name $kind $params]
    set g [magrects g_$name]
    set rl [expr {[string match *fet* $kind] ? ([string match p* $kind] ? "nsubdiffcont" : "psubdiffcont") : "psubdiffcont"}]
    if {[string match cap* $kind]} {set rl mimcap}
    lassign [bbox [dict get $g $rl]] rx1 ry1 rx2 ry2
    set dx [q [expr {$x - $rx1}]]; set dy [q [expr {$y - $ry1}]]
    load opamp
    box values 0 0 0 0
    getcell g_$name child 0 0 parent ${dx}um ${dy}um
    set shift {}
    foreach layer [dict keys $g] {
        dict set shift $layer [lmap r [dict get $g $layer] {
            list [expr {[lindex $r 0]+$dx}] [expr {[lindex $r 1]+$dy}] [expr {[lindex $r 2]+$dx}] [expr {[lindex $r 3]+$dy}]}]
    }
    dict set shift ring [list [expr {$rx1+$dx}] [expr {$ry1+$dy}] [expr {$rx2+$dx}] [expr {$ry2+$dy}]]
    return $shift
}
proc width {name kind params} {
    set p [generate w_$name $kind $params]
    set g [magrects g_w_$name]
    set rl [expr {[string match p* $kind] ? "nsubdiffcont" : "psubdiffcont"}]
    if {[string match cap* $kind]} {set rl mimcap}
    lassign [bbox [dict get $g $rl]] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

# EXITS
# Every terminal leaves on a metal3 line toward the channel; the line meets its net's bus
# through via3. Lines of different nets that would touch stop the script.
set exits {}
proc exit_at {net x y} {
    global exits
    lappend exits [list $net [q $x] [q $y]]
}

# straps of a transistor: S on even stripes, D on odd ones, gates joined on metal1
# side: up (gates on top, exits up) or down
proc mos {name kind params x y s d g side} {
    set heads [expr {$side eq "up" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set geo [place $name $kind [dict merge $params $heads] $x $y]
    set dc [expr {[string match p* $kind] ? "pdiffc" : "ndiffc"}]
    set body [expr {[string match p* $kind] ? "vdd" : "vss"}]
    set stripes [lsort -real [lmap r [dict get $geo $dc] {cx $r}]]
    lassign [bbox [dict get $geo $dc]] bx1 by1 bx2 by2
    lassign [dict get $geo ring] rx1 ry1 rx2 ry2
    set h [expr {$by2 - $by1}]
    # straps at a quarter from each edge, or thinner at the edges of a narrow finger
    if {$h < 1.6} {set sw 0.16; set e1 [expr {$by1 + $sw}]; set e2 [expr {$by2 - $sw}]} \
    else {set sw 0.2; set e1 [expr {$by1 + $h/4.}]; set e2 [expr {$by1 + 3*$h/4.}]}
    # a source on the ring's net (the body) takes the strap nearer the ring's metal
    set sring [expr {$s eq $body}]
    if {($side eq "up") == $sring} {set ys $e2; set yd $e1} else {set ys $e1; set yd $e2}
    set sx {}; set dx {}
    set i 0
    foreach sxk $stripes {
        if {$i % 2 == 0} {lappend sx $sxk; via 1 $sxk $ys} else {lappend dx $sxk; via 1 $sxk $yd}
        incr i
    }
    rect metal2 [expr {[lindex $sx 0]-0.2}] [expr {$ys-$sw}] [expr {[lindex $sx end]+0.2}] [expr {$ys+$sw}]
    rect metal2 [expr {[lindex $dx 0]-0.2}] [expr {$yd-$sw}] [expr {[lindex $dx end]+0.2}] [expr {$yd+$sw}]
    set cyb [expr {($by1 + $by2)/2.}]
    set yr [expr {$side eq "up" ? $ry2 - 0.085 : $ry1 + 0.085}]
    if {$sring} {
        # sources tied to the ring on metal2, the ring led out at its left corner; the
        # drain leaves at its last stripe
        set xd [lindex $dx end]
        set xring [expr {$rx1 + 0.085}]
        set far [list $xd $xring]
        rect metal2 $xring [expr {$ys-$sw}] [lindex $sx 0] [expr {$ys+$sw}]
        set stubs [list $xring]
        foreach xk $sx {lappend stubs $xk}
    } else {
        # drain at its last stripe short of the ring's right corner, source at the first
        set xd [lindex $dx [expr {[llength $dx] - 1 - ([llength $stripes] % 2 == 0)}]]
        set xs [lindex $sx 0]
        set xring [expr {$rx2 - 0.085}]
        exit_at $s $xs [stack $xs $ys [expr {$ys > $cyb ? 1 : -1}]]
        set far [list $xd $xs $xring]
        set stubs {}
    }
    exit_at $d $xd [stack $xd $yd [expr {$yd > $cyb ? 1 : -1}]]
    exit_at $body $xring [stack $xring $yr [expr {$side eq "up" ? 1 : -1}]]
    # gate strap over the contact heads; a diode's gate meets its drain's line, another
    # gate leaves where it is farthest from the other lines
    set pads [dict get $geo polycont]
    lassign [bbox $pads] px1 py1 px2 py2
    if {$side eq "up"} {set yg [expr {$py1 - 0.03 + 0.13}]} else {set yg [expr {$py2 + 0.03 - 0.13}]}
    if {$g eq $d} {
        set xg $xd
        rect metal1 [expr {min($px1-0.06, $xd-0.16)}] [expr {$py1-0.03}] [expr {max($px2+0.06, $xd+0.16)}] [expr {$py2+0.03}]
    } else {
        rect metal1 [expr {$px1-0.06}] [expr {$py1-0.03}] [expr {$px2+0.06}] [expr {$py2+0.03}]
        set best -1
        for {set gx [expr {$px1+0.1}]} {$gx <= $px2-0.1} {set gx [expr {$gx+0.05}]} {
            set m 1e9
            foreach xo $far {set m [expr {min($m, abs($gx-$xo))}]}
            if {$m > $best} {set best $m; set xg [q $gx]}
        }
    }
    crect metal1 $xg $yg 0.32 0.26
    lappend ::vias [list 1 $xg $yg]
    crect metal2 $xg $yg 0.32 0.32
    set yg2 [stack2 $xg $yg [expr {$side eq "up" ? 1 : -1}]]
    if {$g ne $d} {exit_at $g $xg $yg2}
    # source stubs clear of the gate's via
    foreach xk $stubs {
        if {abs($xk - $xg) >= 0.6} {
            rect metal2 [expr {$xk-0.2}] $ys [expr {$xk+0.2}] $yr
            via 1 $xk $yr
        }
    }
    return $geo
}
# the ring's corner toward the channel
proc ring_exit {geo net side} {
    lassign [dict get $geo ring] x1 y1 x2 y2
    set x [expr {$x2 - 0.085}]
    set y [expr {$side eq "up" ? $y2 - 0.085 : $y1 + 0.085}]
    exit_at $net $x [stack $x $y [expr {$side eq "up" ? 1 : -1}]]
}

# high-resistance poly in series segments, joined end to end on metal1
proc res {name params x y a b side} {
    set geo [place $name res_high_po_0p35 $params $x $y]
    # contacts at the segments' ends (the ring's own contacts left out)
    set ends {}
    foreach r [dict get $geo viali] {
        foreach e [dict get $geo xpolycontact] {
            if {[cx $r] > [lindex $e 0] && [cx $r] < [lindex $e 2] && [cy $r] > [lindex $e 1] && [cy $r] < [lindex $e 3]} {lappend ends $r}
        }
    }
    set n [dict get $params nx]
    set cols [lsort -real -unique [lmap r $ends {q [cx $r]}]]
    foreach c $cols {
        set top($c) {}; set bot($c) {}
        foreach r $ends {
            if {[q [cx $r]] == $c} {
                if {[cy $r] > [cy [dict get $geo ring]]} {set top($c) $r} else {set bot($c) $r}
            }
        }
    }
    for {set k 0} {$k < $n - 1} {incr k} {
        set c0 [lindex $cols $k]; set c1 [lindex $cols [expr {$k+1}]]
        set r0 [expr {$k % 2 == 0 ? $top($c0) : $bot($c0)}]
        set r1 [expr {$k % 2 == 0 ? $top($c1) : $bot($c1)}]
        rect metal1 [expr {[lindex $r0 0]-0.03}] [expr {[lindex $r0 1]-0.03}] [expr {[lindex $r1 2]+0.03}] [expr {[lindex $r1 3]+0.03}]
    }
    set ra $bot([lindex $cols 0])
    set rb [expr {$n % 2 == 0 ? $bot([lindex $cols end]) : $top([lindex $cols end])}]
    set off [expr {$n == 1 ? 0.5 : 0}]
    foreach r [list $ra $rb] net [list $a $b] o [list $off -$off] {
        set xe [expr {[cx $r] + $o}]; set ye [cy $r]
        exit_at $net $xe [stack $xe $ye [expr {$side eq "up" ? 1 : -1}]]
    }
    ring_exit $geo vss $side
    return $geo
}

# MIM capacitor: top plate left and bottom plate right, each led out on metal4 to a via3
proc mim {name params x y top bot} {
    set geo [place $name cap_mim_m3_1 $params $x $y]
    lassign [bbox [dict get $geo mimcap]] cx1 cy1 cx2 cy2
    lassign [bbox [dict get $geo via3]] vx1 vy1 vx2 vy2
    set ye [expr {$cy1 + 0.6}]
    set xt [expr {$cx1 - 2.0}]
    rect metal4 [expr {$xt-0.2}] [expr {$ye-0.3}] [expr {$cx1+0.5}] [expr {$ye+0.3}]
    via 3 $xt $ye; exit_at $top $xt $ye
    set xb [expr {$vx2 + 2.0}]
    rect metal4 [expr {$vx1}] [expr {$ye-0.3}] [expr {$xb+0.2}] [expr {$ye+0.3}]
    via 3 $xb $ye; exit_at $bot $xb $ye
    return $geo
}

# DEVICES
# name kind sizes S D G; sizes per finger, the schematic's totals over nf
set nmos {
    xmt  nfet_01v8 {w 2 l 1 nf 24} vss tail ibias
    xm8  nfet_01v8 {w 2 l 1 nf 25} vss outp ibias
    xm9  nfet_01v8 {w 2 l 1 nf 25} vss outn ibias
    xmea nfet_01v8_lvt {w 2.5 l 0.5 nf 4} etail cmfb cms
    xmeb nfet_01v8_lvt {w 2.5 l 0.5 nf 4} etail eref vcm
    xmb  nfet_01v8 {w 2 l 1 nf 1} vss ibias ibias
    xmpn nfet_01v8 {w 2 l 1 nf 1} vss pbias ibias
    xmet nfet_01v8 {w 2 l 1 nf 4} vss etail ibias
}
set pmos {
    xmpd pfet_01v8_lvt {w 8 l 2 nf 1} vdd pbias pbias
    xm3  pfet_01v8_lvt {w 8 l 2 nf 8} vdd x1n pbias
    xm4  pfet_01v8_lvt {w 8 l 2 nf 8} vdd x1p pbias
    xm3c pfet_01v8_lvt {w 2 l 0.5 nf 3} vdd x1n cmfb
    xm4c pfet_01v8_lvt {w 2 l 0.5 nf 3} vdd x1p cmfb
    xm6  pfet_01v8_lvt {w 9 l 0.8 nf 10} vdd outp x1n
    xm7  pfet_01v8_lvt {w 9 l 0.8 nf 10} vdd outn x1p
    xmda pfet_01v8_lvt {w 2 l 0.5 nf 2} vdd cmfb cmfb
    xmdb pfet_01v8_lvt {w 2 l 0.5 nf 2} vdd eref eref
}
foreach {n k p s d g} $nmos {set dev($n) [list $k $p $s $d $g]}
foreach {n k p s d g} $pmos {set dev($n) [list $k $p $s $d $g]}

load opamp -force
set gap 2.0
set ringvia viagt

# INPUT PAIR
# One diffusion of 50 fingers of 5 um: a dummy at each end, then 24 units of two fingers
# around a shared drain, in the order ABBA ABBA ... (A: xm1, inp -> x1n; B: xm2, inn -> x1p).
# The order reads the same from both ends, so both halves share one centroid at x = 0.
set pattern {}
for {set u 0} {$u < 24} {incr u} {lappend pattern [expr {$u % 4 == 0 || $u % 4 == 3 ? "A" : "B"}]}
set pw [width pair nfet_01v8_lvt {w 5 l 1 nf 50 topc 0 botc 1}]
set geo [place pair nfet_01v8_lvt {w 5 l 1 nf 50 topc 0 botc 1 viagb 100} [expr {-$pw/2.}] 0]
set stripes [lsort -real [lmap r [dict get $geo ndiffc] {cx $r}]]
lassign [bbox [dict get $geo ndiffc]] bx1 by1 bx2 by2
set h [expr {$by2 - $by1}]
set ytail [expr {$by1 + $h/6.}]; set yA [expr {$by1 + $h/2.}]; set yB [expr {$by1 + 5*$h/6.}]
set pads [lsort -real -index 0 [dict get $geo polycont]]
lassign [bbox $pads] px1 py1 px2 py2
set ygate [expr {$py2 + 0.03 - 0.13}]
lassign [dict get $geo ring] rx1 ry1 rx2 ry2
set yinp [expr {$ry1 - 1.2}]; set yinn [expr {$ry1 - 2.4}]
set xs {}; set xa {}; set xb {}
for {set k 0} {$k <= 50} {incr k} {
    set x [lindex $stripes $k]
    if {$k % 2 == 1 || $k == 0 || $k == 50} {
        # sources, and the dummies' outer ends, on the tail
        via 1 $x $ytail; lappend xs $x
    } else {
        set u [expr {($k - 2) / 2}]
        if {[lindex $pattern $u] eq "A"} {via 1 $x $yA; lappend xa $x} else {via 1 $x $yB; lappend xb $x}
    }
}
rect metal2 [expr {[lindex $xs 0]-0.2}] [expr {$ytail-0.2}] [expr {[lindex $xs end]+0.2}] [expr {$ytail+0.2}]
rect metal2 [expr {[lindex $xa 0]-0.2}] [expr {$yA-0.2}] [expr {[lindex $xa end]+0.2}] [expr {$yA+0.2}]
rect metal2 [expr {[lindex $xb 0]-0.2}] [expr {$yB-0.2}] [expr {[lindex $xb end]+0.2}] [expr {$yB+0.2}]
# drains leave at both ends of each half, the tail at the centre
# (via2 beside the strap's via1 on the next source stripe's side)
foreach x [list [lindex $xa 0] [lindex $xa end]] {via 2 [expr {$x + ($x < 0 ? 0.645 : -0.645)}] $yA; exit_at x1n [expr {$x + ($x < 0 ? 0.645 : -0.645)}] $yA}
foreach x [list [lindex $xb 0] [lindex $xb end]] {via 2 [expr {$x + ($x < 0 ? 0.645 : -0.645)}] $yB; exit_at x1p [expr {$x + ($x < 0 ? 0.645 : -0.645)}] $yB}
via 2 [expr {[lindex $stripes 25] + 0.645}] $ytail; exit_at tail [expr {[lindex $stripes 25] + 0.645}] $ytail
ring_exit $geo vss up
# CROSS-WIRING
# each unit's two gate heads joined on metal1, then down on metal2 to its input's line
for {set u 0} {$u < 24} {incr u} {
    set r0 [lindex $pads [expr {1 + 2*$u}]]; set r1 [lindex $pads [expr {2 + 2*$u}]]
    rect metal1 [expr {[lindex $r0 0]-0.06}] [expr {[lindex $r0 1]-0.03}] [expr {[lindex $r1 2]+0.06}] [expr {[lindex $r1 3]+0.03}]
    set x [lindex $stripes [expr {2 + 2*$u}]]
    set line [expr {[lindex $pattern $u] eq "A" ? "inp" : "inn"}]
    set yl [expr {$line eq "inp" ? $yinp : $yinn}]
    crect metal1 $x $ygate 0.32 0.26
    lappend vias [list 1 $x $ygate]
    rect metal2 [expr {$x-0.2}] [expr {$ygate+0.16}] [expr {$x+0.2}] [expr {$yl-0.2}]
    via 2 $x $yl
}
# dummies' gates to the ring (vss)
foreach i {0 49} {
    set r [lindex $pads $i]
    rect metal1 [expr {[cx $r]-0.25}] [expr {$ry1+0.1}] [expr {[cx $r]+0.25}] [expr {[lindex $r 3]+0.03}]
}
rect metal3 [expr {[lindex $xa 0]-0.5}] [expr {$yinp-0.25}] [expr {[lindex $xa end]+0.5}] [expr {$yinp+0.25}]
rect metal3 [expr {[lindex $xb 0]-0.5}] [expr {$yinn-0.25}] [expr {[lindex $xb end]+0.5}] [expr {$yinn+0.25}]
box values [q [expr {[lindex $xa 0]-0.5}]]um [q [expr {$yinp-0.25}]]um [q [expr {[lindex $xa 0]+0.5}]]um [q [expr {$yinp+0.25}]]um
label inp c metal3
box values [q [expr {[lindex $xb 0]-0.5}]]um [q [expr {$yinn-0.25}]]um [q [expr {[lindex $xb 0]+0.5}]]um [q [expr {$yinn+0.25}]]um
label inn c metal3
set xr [expr {$pw/2. + $gap}]

# NMOS ROW
# mirrored pairs outward from the input pair, then single devices at the ends
foreach {l r} {xmea xmeb rs1 rs2 xm8 xm9} {
    if {$l eq "rs1"} {
        # CMFB sense, 215 um in ten straight segments of 21.5 um
        set p {w 0.35 l 21.5 nx 10}
        set wr [width rs1 res_high_po_0p35 $p]
        res rs1 $p [expr {-$xr-$wr}] 0 outp cms up
        res rs2 $p $xr 0 outn cms up
    } else {
        lassign $dev($l) k p s d g
        set wr [width $l $k $p]
        mos $l $k $p [expr {-$xr-$wr}] 0 $s $d $g up
        lassign $dev($r) k p s d g
        mos $r $k $p $xr 0 $s $d $g up
    }
    set xr [expr {$xr + $wr + $gap}]
}
set xl [expr {-$xr}]
foreach n {xmt} {
    lassign $dev($n) k p s d g
    set wr [width $n $k $p]
    mos $n $k $p [expr {$xl-$wr}] 0 $s $d $g up
    set xl [expr {$xl - $wr - $gap}]
}
foreach n {xmb xmpn xmet} {
    lassign $dev($n) k p s d g
    set wr [width $n $k $p]
    mos $n $k $p $xr 0 $s $d $g up
    set xr [expr {$xr + $wr + $gap}]
}

# CHANNEL
# listed so that cmfb's bus lies between the quiet pbias and vdd
set nets {vss ibias tail etail cms vcm eref x1n x1p pbias cmfb vdd outp outn zp zn}
set ytop 0
foreach e $exits {set ytop [expr {max($ytop, [lindex $e 2])}]}
set yc [expr {$ytop + 2.0}]
set yp [expr {$yc + 1.4*[llength $nets] + 1.5}]

# PMOS ROW, RESISTORS AND CAPACITORS
set ringvia viagb
set pw [width xmpd pfet_01v8_lvt [lindex $dev(xmpd) 1]]
mos xmpd pfet_01v8_lvt [lindex $dev(xmpd) 1] [expr {-$pw/2.}] $yp vdd pbias pbias down
set xr [expr {$pw/2. + $gap}]
foreach {l r} {xmda xmdb cs1 cs2 xm3c xm4c xm3 xm4 xm6 xm7 rz1 rz2 cc1 cc2} {
    switch -glob $l {
        rz* {
            # nulling resistor
            set p {w 2 l 6 nx 1}
            set wr [width rz1 res_high_po_0p35 $p]
            res rz1 $p [expr {-$xr-$wr}] $yp zp outp down
            res rz2 $p $xr $yp zn outn down
        }
        cs* - cc* {
            set p [expr {$l eq "cs1" ? {w 7 l 7} : {w 30 l 30}}]
            set wr [width $l cap_mim_m3_1 $p]
            set top [expr {$l eq "cs1" ? {cms cms} : {x1n x1p}}]
            set bot [expr {$l eq "cs1" ? {outp outn} : {zp zn}}]
            mim $l $p [expr {-$xr-$wr-4.0}] [expr {$yp+2.5}] [lindex $top 0] [lindex $bot 0]
            mim $r $p [expr {$xr+3.0}] [expr {$yp+2.5}] [lindex $top 1] [lindex $bot 1]
            set wr [expr {$wr + 6.0}]
        }
        default {
            lassign $dev($l) k p s d g
            set wr [width $l $k $p]
            mos $l $k $p [expr {-$xr-$wr}] $yp $s $d $g down
            lassign $dev($r) k p s d g
            mos $r $k $p $xr $yp $s $d $g down
        }
    }
    set xr [expr {$xr + $wr + $gap}]
}

# BUSES
# Lines from the NMOS row rise to their buses and those from the PMOS row fall to theirs.
# Where two nets' lines share an x, the rising one's bus must lie below the falling one's:
# the buses are ordered so (first in the listed order that the constraints allow).
set below {}
foreach a $exits {
    foreach b $exits {
        lassign $a na xa ya
        lassign $b nb xb yb
        if {$ya < $yc && $yb > $yc && $na ne $nb && abs($xa-$xb) < 0.7} {lappend below [list $na $nb]}
    }
}
set order {}
set rest $nets
foreach step $nets {
    set pick ""
    foreach n $rest {
        set free 1
        foreach c $below {if {[lindex $c 1] eq $n && [lsearch $rest [lindex $c 0]] >= 0} {set free 0}}
        if {$free} {set pick $n; break}
    }
    if {$pick eq ""} {error "no order of the buses fits: $below"}
    lappend order $pick
    set rest [lsearch -all -inline -not -exact $rest $pick]
}
set i 0
foreach n $order {set ybus($n) [expr {$yc + 0.5 + 1.4*$i}]; incr i}
# metal3 lines from each exit to its bus; no two nets' lines may touch
set lines {}
foreach e $exits {
    lassign $e n x y
    if {![info exists ybus($n)]} {error "net $n has no bus"}
    lappend lines [list $n $x [expr {min($y,$ybus($n))}] [expr {max($y,$ybus($n))}]]
}
foreach a $lines {
    foreach b $lines {
        lassign $a na xa ya1 ya2
        lassign $b nb xb yb1 yb2
        if {$na ne $nb && abs($xa-$xb) < 0.7 && $ya1 < $yb2 + 0.7 && $yb1 < $ya2 + 0.7} {
            error "exits collide: $a and $b"
        }
    }
}
# two lines of one net that meet at its bus close together are joined there
foreach a $lines {
    foreach b $lines {
        lassign $a na xa
        lassign $b nb xb
        if {$na eq $nb && $xa < $xb && $xb - $xa < 0.7} {
            rect metal3 [expr {$xa-0.2}] [expr {$ybus($na)-0.2}] [expr {$xb+0.2}] [expr {$ybus($na)+0.2}]
        }
    }
}
foreach l $lines {
    lassign $l n x y1 y2
    rect metal3 [expr {$x-0.2}] $y1 [expr {$x+0.2}] $y2
    via 3 $x $ybus($n)
    lappend span($n) $x
}
foreach n $nets {
    set xs [lsort -real $span($n)]
    rect metal4 [expr {[lindex $xs 0]-0.3}] [expr {$ybus($n)-0.3}] [expr {[lindex $xs end]+0.3}] [expr {$ybus($n)+0.3}]
}
paint_vias

# PORTS
# labelled on their buses; cmfb too, where the stability bench injects its test current,
# and the pair's drains and tail, which the bench reads for the pair's headroom
foreach n {outp outn vcm ibias vdd vss cmfb x1n x1p tail} {
    set x [lindex [lsort -real $span($n)] 0]
    box values [q [expr {$x-0.3}]]um [q [expr {$ybus($n)-0.3}]]um [q [expr {$x+0.3}]]um [q [expr {$ybus($n)+0.3}]]um
    label $n c metal4
}

select top cell
save opamp
gds write $out
puts "opamp: [llength $exits] exits, buses from the bottom: $order"
puts "opamp: wrote $out"
quit -noprompt
