# device cell names come from a random hash, so seed it for repeatable gds
random seed 1
drc off
box 0 0 0 0

# tpl device sizes
# xtn, xtp, xon and xop may grow by half, and the tpl rows leave room for it
array set w {
    xtn 1     xtp 5
    xon 1.2   xop 3.44
    xkn1 0.42 xkn2 0.42 xkp1 0.42 xkp2 0.42
    xf1n 0.42 xf1p 0.84 xf2n 0.42 xf2p 0.84 xf3n 0.42 xf3p 0.84
    xf4n 2    xf4p 6
}

# row frames
# yn is the top of every nmos diffusion, yp the bottom of every pmos one, t the tracks between
set tree {vss 0 yn 4.0 ta 4.9 tn 5.5 tb 6.1 yp 7.1 th 12.2 vdd 13.5}
set tpl {vss 14.8 yn 18.3 t1 19.3 t2 19.9 t3 20.5 t4 21.1 t5 21.7 yp 22.7 vdd 30.6}
set xmin -25.0
set xmax 25.0

proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box [um $xa] [um $ya] [um $xb] [um $yb]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc m1v {x y1 y2} { rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2 }
proc m2h {y x1 x2} { rect metal2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}] }
proc m3v {x y1 y2} { rect metal3 [expr {$x - 0.165}] $y1 [expr {$x + 0.165}] $y2 }
proc m3h {y x1 x2} { rect metal3 $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}] }

# device cells
proc devcell {type width} {
    global cells
    if {![info exists cells($type$width)]} {
        if {$type eq "n"} { set top 1 } else { set top 0 }
        set cells($type$width) [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_01v8 \
            w $width l 0.15 nf 1 guard 0 topc $top botc [expr {1 - $top}] full_metal 1]
    }
    return $cells($type$width)
}

foreach {type width} {n 1 n 1.5 n 2 n 3 p 3 p 4 p 6} { devcell $type $width }
foreach name [array names w] { devcell [expr {[regexp {n[0-9]?$} $name] ? "n" : "p"}] $w($name) }
load edge_combiner -silent

# gate contacts face the channel, nmos above and pmos below
proc device {name type width x row} {
    global cells
    if {$type eq "n"} {
        set y [expr {[dict get $row yn] - $width / 2.0 + 0.155}]
    } else {
        set y [expr {[dict get $row yp] + $width / 2.0 - 0.18}]
    }
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cells($type$width) child 0 0 parent [um $x] [um $y]
    identify $name
}

# strip of a device, side -1 left and +1 right
proc strip {x side y1 y2} {
    set a [expr {$x + $side * 0.105}]
    set b [expr {$x + $side * 0.335}]
    rect metal1 $a $y1 $b $y2
}

proc nrange {row width} {
    set top [dict get $row yn]
    return [list [expr {$top - $width}] $top]
}

proc prange {row width} {
    set bottom [dict get $row yp]
    return [list $bottom [expr {$bottom + $width}]]
}

proc to_vss {x side row width} {
    strip $x $side [expr {[dict get $row vss] + 0.2}] [expr {[dict get $row yn] - $width + 0.1}]
}

proc to_vdd {x side row width} {
    strip $x $side [expr {[dict get $row yp] + $width - 0.1}] [expr {[dict get $row vdd] + 0.2}]
}

# gate columns from the contact pads into the channel
proc ngate {x row y} { m1v $x [expr {[dict get $row yn] + 0.2}] $y }
proc pgate {x row y} { m1v $x $y [expr {[dict get $row yp] - 0.25}] }
proc npad {row} { return [expr {[dict get $row yn] + 0.31}] }
proc ppad {row} { return [expr {[dict get $row yp] - 0.355}] }

# rails with their taps
proc rails {row} {
    global xmin xmax
    set yv [expr {[dict get $row vss] + 0.24}]
    set yd [expr {[dict get $row vdd] + 0.24}]
    set x1 [expr {$xmin + 0.1}]
    set x2 [expr {$xmax - 0.1}]
    rect psubdiff $x1 [expr {$yv - 0.205}] $x2 [expr {$yv + 0.205}]
    rect nsubdiff $x1 [expr {$yd - 0.205}] $x2 [expr {$yd + 0.205}]
    foreach y [list $yv $yd] tap {psubdiffcont nsubdiffcont} {
        rect $tap [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
        rect locali [expr {$x1 + 0.04}] [expr {$y - 0.165}] [expr {$x2 - 0.04}] [expr {$y + 0.165}]
        rect mcon [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
        rect metal1 $xmin [expr {$y - 0.24}] $xmax [expr {$y + 0.24}]
    }
    rect nwell [expr {$xmin - 0.2}] [expr {[dict get $row yp] - 0.6}] [expr {$xmax + 0.2}] [expr {$yd + 0.46}]
}

# nand2 inputs, a on the outer stack gates and b on the inner, each with its pmos
proc inputs {row xa xb xc xd} {
    set ta [dict get $row ta]
    set tb [dict get $row tb]
    set top [expr {[dict get $row yp] - 0.25}]
    ngate $xb $row $tb
    ngate $xd $row $ta
    ngate $xa $row $top
    ngate $xc $row $top
    foreach {vx vy} [list $xa $ta $xd $ta $xb $tb $xc $tb] { via1 $vx $vy }
    m2h $ta $xa $xd
    m2h $tb $xb $xc
}

# first level nand2 with two swapped stacks and its inverter
# the nand mirrors about x, and the inverter sits on the dir side with its output column at 3.065
proc gate {prefix x dir wn wp win wip} {
    global tree
    set row $tree
    set gx {}
    foreach local {-1.5 -0.5 0 0.5 1.5 2.5 3.065} { lappend gx [expr {$x + $dir * $local}] }
    lassign $gx xb xa xn xc xd xi xo
    set back [expr {-$dir}]

    device xg${prefix}nb n $wn $xb $row
    device xg${prefix}na n $wn $xa $row
    device xg${prefix}nc n $wn $xc $row
    device xg${prefix}nd n $wn $xd $row
    device xg${prefix}pa p $wp $xa $row
    device xg${prefix}pb p $wp $xc $row
    device xi${prefix}n n $win $xi $row
    device xi${prefix}p p $wip $xi $row

    lassign [nrange $row $wn] n1 n2
    lassign [prange $row $wp] p1 p2
    lassign [nrange $row $win] i1 i2
    lassign [prange $row $wip] j1 j2

    # stack and output strips
    to_vss $xb $back $row $wn
    to_vss $xd $dir $row $wn
    to_vss $xi $back $row $win
    rect metal1 [expr {$xb + $dir * 0.105}] $n1 [expr {$xa - $dir * 0.105}] $n2
    rect metal1 [expr {$xa + $dir * 0.105}] $n1 [expr {$xc - $dir * 0.105}] $n2
    rect metal1 [expr {$xc + $dir * 0.105}] $n1 [expr {$xd - $dir * 0.105}] $n2
    rect metal1 [expr {$xd + $dir * 0.105}] $n1 [expr {$xi - $dir * 0.105}] $n2
    to_vdd $xa $back $row $wp
    to_vdd $xc $dir $row $wp
    to_vdd $xi $back $row $wip
    rect metal1 [expr {$xa + $dir * 0.105}] $p1 [expr {$xc - $dir * 0.105}] $p2
    m1v $xn $n1 $p2

    # inverter output
    rect metal1 [expr {$xi + $dir * 0.105}] $i1 [expr {$xo + $dir * 0.115}] $i2
    rect metal1 [expr {$xi + $dir * 0.105}] $j1 [expr {$xo + $dir * 0.115}] $j2
    m1v $xo $i1 $j2

    # inputs and the nand output
    set tn [dict get $row tn]
    inputs $row $xa $xb $xc $xd
    ngate $xi $row [expr {[dict get $row yp] - 0.25}]
    foreach {vx vy} [list $xn $tn $xi $tn] { via1 $vx $vy }
    m2h $tn $xn $xi
}

# nand2 with its inverter in the middle, for the second and last levels
# the nand mirrors about x, and the inverter output leaves on metal3 at 0.22 on the dir side
proc centred {prefix x dir wn wp win wip swap} {
    global tree
    set row $tree
    foreach {name local} {xb -3.2 xa -1.6 xl -0.8 xi 0 xo 0.22 xr 0.8 xc 1.6 xd 3.2} {
        set $name [expr {$x + $dir * $local}]
    }
    if {$swap} { set names {nc nd na nb pb pa} } else { set names {na nb nc nd pa pb} }
    foreach slot {na nb nc nd pa pb} name $names { set dev($slot) xg$prefix$name }

    device $dev(nb) n $wn $xb $row
    device $dev(na) n $wn $xa $row
    device xi${prefix}n n $win $xi $row
    device $dev(nc) n $wn $xc $row
    device $dev(nd) n $wn $xd $row
    device $dev(pa) p $wp $xa $row
    device xi${prefix}p p $wip $xi $row
    device $dev(pb) p $wp $xc $row

    lassign [nrange $row $wn] n1 n2
    lassign [prange $row $wp] p1 p2
    lassign [nrange $row $win] i1 i2
    lassign [prange $row $wip] j1 j2

    # stacks, nand output columns and supplies
    set back [expr {-$dir}]
    to_vss $xb $back $row $wn
    to_vss $xd $dir $row $wn
    to_vss $xi $back $row $win
    to_vdd $xa $back $row $wp
    to_vdd $xc $dir $row $wp
    to_vdd $xi $back $row $wip
    rect metal1 [expr {$xb + $dir * 0.105}] $n1 [expr {$xa - $dir * 0.105}] $n2
    rect metal1 [expr {$xc + $dir * 0.105}] $n1 [expr {$xd - $dir * 0.105}] $n2
    foreach {xs xm} [list $xa $xl $xc $xr] {
        set side [expr {$xm > $xs ? 1 : -1}]
        rect metal1 [expr {$xs + $side * 0.105}] $n1 [expr {$xm + $side * 0.115}] $n2
        rect metal1 [expr {$xs + $side * 0.105}] $p1 [expr {$xm + $side * 0.115}] $p2
        m1v $xm $n1 $p2
    }

    # inputs and the nand output
    set tn [dict get $row tn]
    inputs $row $xa $xb $xc $xd
    ngate $xi $row [expr {[dict get $row yp] - 0.25}]
    foreach {vx vy} [list $xl $tn $xi $tn $xr $tn] { via1 $vx $vy }
    m2h $tn $xl $xr

    # inverter output
    set yo [expr {($i1 + $i2) / 2.0}]
    set yq [expr {($j1 + $j2) / 2.0}]
    foreach yv [list $yo $yq] {
        via1 $xo $yv
        via2 $xo $yv
    }
    m3v $xo $yo $yq
}

# pin on metal3 from the bottom edge to an input track
# both pins of a pair run up to track b, so their metal3 is equally long
proc pin {name x y} {
    global tree
    set bottom -1.2
    m3v $x $bottom [expr {[dict get $tree tb] + 0.165}]
    via2 $x $y
    box [um [expr {$x - 0.165}]] [um $bottom] [um [expr {$x + 0.165}]] [um [expr {$bottom + 0.33}]]
    label $name c metal3
    port make
}

# and tree
# pairs mirror about x = 0, with each second level gate halfway between its inputs
set x15 -20.8
set x1537 -13.4
set x37 -6.0
set x26 6.0
set x2648 13.4
set x48 20.8
set y [dict get $tree ta]
set yb [dict get $tree tb]
set yh [dict get $tree th]

rails $tree
gate 15 $x15 1 1 3 2 4
gate 37 $x37 -1 1 3 2 4
gate 26 $x26 1 1 3 2 4
gate 48 $x48 -1 1 3 2 4
centred 1537 $x1537 1 1 3 2 4 0
centred 2648 $x2648 -1 1 3 2 4 1
centred t 0 1 1.5 4 3 6 0

# first level inputs
foreach {a b x dir} [list p1 p5 $x15 1 p3 p7 $x37 -1 p2 p6 $x26 1 p4 p8 $x48 -1] {
    pin $a [expr {$x + $dir * 0.5}] $y
    pin $b [expr {$x - $dir * 0.5}] $yb
}

# first to second level
via1 [expr {$x15 + 3.065}] $y
m2h $y [expr {$x15 + 3.065}] [expr {$x1537 - 1.6}]
via1 [expr {$x37 - 3.065}] $yb
m2h $yb [expr {$x37 - 3.065}] [expr {$x1537 + 1.6}]
via1 [expr {$x26 + 3.065}] $yb
m2h $yb [expr {$x26 + 3.065}] [expr {$x2648 - 1.6}]
via1 [expr {$x48 - 3.065}] $y
m2h $y [expr {$x48 - 3.065}] [expr {$x2648 + 1.6}]

# second to last level, on metal3 above the pmos
foreach {x dir end yt join} [list $x1537 1 -4.0 $y -1.6 $x2648 -1 4.0 $yb 1.6] {
    set xo [expr {$x + $dir * 0.22}]
    m3v $xo [dict get $tree yn] [expr {$yh + 0.165}]
    m3h $yh $xo $end
    m3v $end $yt [expr {$yh + 0.165}]
    via2 $end $yt
    m2h $yt $end $join
}

# toggle pulsed latch
# one column for each n and p pair, 1.6 um apart so a net column fits in each gap
rails $tpl
set col {}
foreach k {1 2 3 4 5 6 7 8} { lappend col [expr {-4.0 + 1.6 * $k}] }
lassign $col c1 c2 c3 c4 c5 c6 c7 c8
foreach c $col n {xf4n xtn xkn1 xkn2 xon xf1n xf2n xf3n} p {xf4p xtp xkp2 xkp1 xop xf1p xf2p xf3p} {
    device $n n $w($n) $c $tpl
    device $p p $w($p) $c $tpl
}

# supply strips
foreach {c side n p} [list $c1 -1 xf4n xf4p $c4 1 xkn2 xkp1 $c5 -1 xon xop $c6 -1 xf1n xf1p $c7 -1 xf2n xf2p $c8 -1 xf3n xf3p] {
    to_vss $c $side $tpl $w($n)
    to_vdd $c $side $tpl $w($p)
}

# d, x, out, f1, f2 and f3 columns, and the keeper's k1 and k2
proc tplnet {cl cr n1 n2 p1 p2 column} {
    global tpl w
    set xg [expr {($cl + $cr) / 2.0}]
    set nw [expr {min($w($n1), [expr {$n2 eq "" ? 99 : $w($n2)}])}]
    set pw [expr {min($w($p1), [expr {$p2 eq "" ? 99 : $w($p2)}])}]
    lassign [nrange $tpl $nw] a1 a2
    lassign [prange $tpl $pw] b1 b2
    set right [expr {$n2 eq "" ? $xg + 0.115 : $cr - 0.105}]
    rect metal1 [expr {$cl + 0.105}] $a1 $right $a2
    set right [expr {$p2 eq "" ? $xg + 0.115 : $cr - 0.105}]
    rect metal1 [expr {$cl + 0.105}] $b1 $right $b2
    if {$column} { m1v $xg $a1 $b2 }
}
tplnet $c1 $c2 xf4n xtn xf4p xtp 1
tplnet $c2 $c3 xtn xkn1 xtp xkp2 1
tplnet $c3 $c4 xkn1 xkn2 xkp2 xkp1 0
tplnet $c5 $c6 xon "" xop "" 1
tplnet $c6 $c7 xf1n "" xf1p "" 1
tplnet $c7 $c8 xf2n "" xf2p "" 1
tplnet $c8 [expr {$c8 + 1.6}] xf3n "" xf3p "" 1

# gates
set t1 [dict get $tpl t1]
set t2 [dict get $tpl t2]
set t3 [dict get $tpl t3]
set t4 [dict get $tpl t4]
set t5 [dict get $tpl t5]
set top [expr {[dict get $tpl yp] - 0.25}]
foreach c [list $c1 $c4 $c5 $c6 $c7 $c8] { ngate $c $tpl $top }
ngate $c2 $tpl $t1
pgate $c3 $tpl $t1
foreach {vx vy} [list $c2 $t1 $c3 $t1 \
        [expr {$c2 + 0.8}] $t2 $c5 $t2 \
        $c4 $t3 [expr {$c5 + 0.8}] $t3 $c6 $t3 \
        [expr {$c6 + 0.8}] $t4 $c7 $t4 [expr {$c7 + 0.8}] $t4 $c8 $t4 \
        $c1 $t5 [expr {$c8 + 0.8}] $t5] {
    via1 $vx $vy
}
m2h $t1 $c2 $c3
m2h $t2 [expr {$c2 + 0.8}] $c5
m2h $t3 $c4 $c6
m2h $t4 [expr {$c6 + 0.8}] $c7
m2h $t4 [expr {$c7 + 0.8}] $c8
m2h $t5 $c1 [expr {$c8 + 0.8}]

# pulse and pulse_b from the last gate
# pulse lands on its track, pulse_b on the other two gate pads
set tn [dict get $tree tn]
via2 -0.8 $tn
m3v -0.8 $tn $t1
via2 -0.8 $t1
set nq [npad $tpl]
set pq [ppad $tpl]
m3v 0.22 [dict get $tree yn] [expr {$pq + 0.165}]
via1 $c3 $nq
via2 $c3 $nq
m3h $nq 0.22 $c3
via1 $c2 $pq
via2 $c2 $pq
m3h $pq $c2 0.22

# supplies joined at both ends
foreach x [list [expr {$xmin + 0.6}] [expr {$xmax - 0.6}]] dir {1 -1} {
    set xv [expr {$x + $dir * 0.8}]
    rect metal2 [expr {$xv - 0.25}] [dict get $tree vss] [expr {$xv + 0.25}] [expr {[dict get $tpl vss] + 0.48}]
    via1 $xv [expr {[dict get $tree vss] + 0.24}]
    via1 $xv [expr {[dict get $tpl vss] + 0.24}]
    rect metal2 [expr {$x - 0.25}] [dict get $tree vdd] [expr {$x + 0.25}] [expr {[dict get $tpl vdd] + 0.48}]
    via1 $x [expr {[dict get $tree vdd] + 0.24}]
    via1 $x [expr {[dict get $tpl vdd] + 0.24}]
}

# ports
set xo [expr {$c5 + 0.8}]
set edge [expr {[dict get $tpl vdd] + 1.5}]
via2 $xo $t3
m3v $xo $t3 $edge
box [um [expr {$xo - 0.165}]] [um [expr {$edge - 0.33}]] [um [expr {$xo + 0.165}]] [um $edge]
label out c metal3
port make
foreach {name row} [list vss $tree vdd $tree] {
    set y0 [expr {[dict get $row $name] + 0.24}]
    box [um [expr {$xmin + 2.0}]] [um [expr {$y0 - 0.2}]] [um [expr {$xmin + 3.0}]] [um [expr {$y0 + 0.2}]]
    label $name c metal1
    port make
}

file mkdir build/layout
gds datestamp 0
gds write build/layout/edge_combiner.gds
quit -noprompt
