# OTA1 layout

# Device sizes: width per finger, length, fingers
set in_w 10.0;    set in_l 0.5;   set in_nf 32;  set in_rows 2
set load_w 0.545; set load_l 6.0; set load_rows 7
set casc_w 8.0;   set casc_l 0.5
set top_w 3.225;  set top_l 4.0;  set top_nf 4
set tail_w 8.0;   set tail_l 2.0; set tail_nf 21; set lim_nf 17
set tailc_w 4.0;  set tailc_l 0.5
set outp_w 1.2;   set outp_l 0.35; set outp_nf 8
set outn_w 2.1;   set outn_l 0.35; set outn_nf 3
set bias_w 4.0;   set bias_l 2.0
set chn_w 12.0;   set chp_w 24.0; set fold_w 4.0; set sw_l 0.15
set swn_w 1.0;    set swp_w 2.0
set dc_w 20.0;    set dc_l 20.0
set cm_w 29.5;    set cb_w 15.7;  set cr_w 7.0

set n sky130_fd_pr__nfet_01v8
set nl sky130_fd_pr__nfet_01v8_lvt
set p sky130_fd_pr__pfet_01v8
set pl sky130_fd_pr__pfet_01v8_lvt

load ota1
snap internal
box 0 0 0 0

# Convert um to internal units of 5 nm
proc i {v} {return [expr {int(round($v * 200.0))}]}

proc rect {layer x0 y0 x1 y1} {
    box [i [expr {min($x0, $x1)}]] [i [expr {min($y0, $y1)}]] [i [expr {max($x0, $x1)}]] [i [expr {max($y0, $y1)}]]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
    rect metal2 [expr {$x - 0.17}] [expr {$y - 0.15}] [expr {$x + 0.17}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Lay a met2 track over the given x positions
proc track {y args} {
    set lo [tcl::mathfunc::min {*}$args]
    set hi [tcl::mathfunc::max {*}$args]
    rect metal2 [expr {$lo - 0.2}] [expr {$y - 0.15}] [expr {$hi + 0.2}] [expr {$y + 0.15}]
}

# Collect riser stops; the met3 risers are painted at the end
proc stop {x y} {
    global risers
    lappend risers($x) $y
    via2 $x $y
}
proc stop3 {x y} {
    global risers
    lappend risers($x) $y
    via3 $x $y
}

# Join one net's pins on a track at y and stop its riser there
proc link {net y args} {
    global R
    track $y {*}$args $R($net)
    stop $R($net) $y
}

# Read a generated cell's contact extents in um
proc probe {def layers} {
    load $def
    select top cell
    set out {}
    foreach layer $layers {
        select clear
        box values -2000000 -2000000 2000000 2000000
        select area $layer
        foreach v [select bbox] {lappend out [expr {$v / 200.0}]}
    }
    load ota1
    return $out
}

# Place a transistor with its strip bottoms at yb; flip turns the gates downwards
proc dev {name model w l nf x yb {flip 0}} {
    global D defs
    set key "$model $w $l $nf"
    if {![info exists defs($key)]} {
        box 0 0 0 0
        magic::gencell sky130::$model tmp w $w l $l nf $nf guard 0 topc 1 botc 0
        select cell tmp
        set def [instance list celldef]
        delete
        set layer [expr {[string match *pfet* $model] ? "pdiffc" : "ndiffc"}]
        set defs($key) [list $def {*}[probe $def [list $layer polycont]]]
    }
    lassign $defs($key) def dx0 dy0 dx1 dy1 px0 py0 px1 py1
    set pitch [expr {($dx1 - $dx0 - 0.17) / $nf}]
    set gyc [expr {($py0 + $py1) / 2.0}]
    set h [expr {$dy1 - $dy0 + 0.12}]
    box 0 0 0 0
    if {$flip} {
        set oy [expr {$yb + $dy1 + 0.06}]
        getcell $def v child 0 0 parent [i $x] [i $oy]
        set gy [expr {$oy - $gyc}]
    } else {
        set oy [expr {$yb - $dy0 + 0.06}]
        getcell $def child 0 0 parent [i $x] [i $oy]
        set gy [expr {$oy + $gyc}]
    }
    set D($name) [dict create x [expr {$x + $dx0 + 0.085}] p $pitch nf $nf l $l \
        sb $yb st [expr {$yb + $h}] gy $gy flip $flip]
}

# Place devices left to right from x, each given as name model w l nf
proc devrow {x yb args} {
    foreach {name model w l nf} $args {
        set span [expr {$nf * ($l + 0.29)}]
        dev $name $model $w $l $nf [expr {$x + $span / 2.0}] $yb
        set x [expr {$x + $span + 1.6}]
    }
}

proc sx {name k} {
    global D
    return [expr {[dict get $D($name) x] + $k * [dict get $D($name) p]}]
}
proc gx {name f} {
    global D
    return [expr {[dict get $D($name) x] + ($f + 0.5) * [dict get $D($name) p]}]
}
proc top {name} {global D; return [dict get $D($name) st]}
proc bot {name} {global D; return [dict get $D($name) sb]}
proc gy {name} {global D; return [dict get $D($name) gy]}
proc fingers {name} {global D; return [dict get $D($name) nf]}

# Drop a via from strip k onto a track at y, running the strip out in met1 if y is off the diffusion
proc sd {name k y} {
    set x [sx $name $k]
    if {$y < [bot $name] + 0.17} {
        rect metal1 [expr {$x - 0.115}] [expr {$y}] [expr {$x + 0.115}] [expr {[bot $name] + 0.2}]
    } elseif {$y > [top $name] - 0.17} {
        rect metal1 [expr {$x - 0.115}] [expr {[top $name] - 0.2}] [expr {$x + 0.115}] [expr {$y}]
    }
    via1 $x $y
    return $x
}
# Run strip k in met1 onto a supply rail at y
proc rail {name k y} {
    set x [sx $name $k]
    if {$y < [bot $name]} {
        rect metal1 [expr {$x - 0.115}] [expr {$y}] [expr {$x + 0.115}] [expr {[bot $name] + 0.2}]
    } else {
        rect metal1 [expr {$x - 0.115}] [expr {[top $name] - 0.2}] [expr {$x + 0.115}] [expr {$y}]
    }
}
# Run the gate of finger f in met1 to a track at y
proc gate {name f y} {
    set x [gx $name $f]
    rect metal1 [expr {$x - 0.13}] [gy $name] [expr {$x + 0.13}] $y
    via1 $x $y
    return $x
}
# Join the gate contacts of fingers f0 to f1
proc bar {name f0 f1} {
    global D
    set hl [expr {max([dict get $D($name) l], 0.17) / 2.0}]
    rect metal1 [expr {[gx $name $f0] - $hl}] [expr {[gy $name] - 0.115}] [expr {[gx $name $f1] + $hl}] [expr {[gy $name] + 0.115}]
}
# Tie strip k to the gate contact of the neighbouring finger f (diodes and dummies)
proc bridge {name k f} {
    set x [sx $name $k]
    set g [gx $name $f]
    rect metal1 [expr {min($x - 0.115, $g)}] [expr {[top $name] - 0.2}] [expr {max($x + 0.115, $g)}] [expr {[gy $name] + 0.115}]
}
# Tie the even strips to a supply rail and join all gates
proc sources {name y} {
    for {set k 0} {$k <= [fingers $name]} {incr k 2} {rail $name $k $y}
    bar $name 0 [expr {[fingers $name] - 1}]
}
# Drop the odd strips on a track at y and return their x positions
proc drains {name y} {
    set xs {}
    for {set k 1} {$k <= [fingers $name]} {incr k 2} {lappend xs [sd $name $k $y]}
    return $xs
}

# Substrate and well taps, as a box or as a horizontal strip with a met1 rail
proc tapbox {kind x0 y0 x1 y1} {
    set diff [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set cont [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    rect $diff $x0 $y0 $x1 $y1
    rect $cont [expr {$x0 + 0.165}] [expr {$y0 + 0.165}] [expr {$x1 - 0.165}] [expr {$y1 - 0.165}]
    rect locali [expr {$x0 + 0.085}] [expr {$y0 + 0.085}] [expr {$x1 - 0.085}] [expr {$y1 - 0.085}]
    rect viali [expr {$x0 + 0.165}] [expr {$y0 + 0.165}] [expr {$x1 - 0.165}] [expr {$y1 - 0.165}]
}
proc tap {kind x0 x1 y} {tapbox $kind $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]}
proc mrail {x0 x1 y} {rect metal1 $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]}

# Straps and bus risers: VDD at the left and VSS at the right of the core, the MIM nets beyond
set xVDD0 -56.5; set xVDD1 -55.0
set xVSS0 55.0;  set xVSS1 56.5
set k 0
foreach {pn nn} {OUTP OUTN sp sn vcmfb vcmfbr cap can cbp cbn xp xn tpp tpn gpp gpn tnp tnn gnp gnn bpp bpn bnp bnn} {
    set R($pn) [expr {-57.4 - 0.9 * $k}]
    set R($nn) [expr {57.4 + 0.9 * $k}]
    incr k
}
# Core risers, P side nets at the left of the centre line
set k 0
foreach {pn nn} {fp fn gip gin INP INN CH CHB tail vcas vbn gr vc vtop vx vref} {
    set R($pn) [expr {-11.7 - 0.9 * $k}]
    set R($nn) [expr {11.7 + 0.9 * $k}]
    incr k
}
set R(IBIAS) -18.9
set R(xpc) -3.6
set R(xnc) 3.6

# Bottom rows: the odd load fingers and the load replica, then the loads, with MNDC at the sides
puts "ota1: loads, load replica and MNDC"
set tap0 0.25
set yb0 2.3
tap p -54.0 54.0 $tap0
mrail -56.5 $xVSS1 $tap0
dev XMLZ $n $load_w $load_l 2 0.0 $yb0
dev XMNL $n 0.42 6.0 1 -11.0 $yb0
dev XMNLC $n 1.6 0.5 1 -16.0 $yb0
dev XMNK $n 0.42 18.0 1 17.0 $yb0
dev XMNDC0 $n $dc_w $dc_l 1 -43.9 $yb0
dev XMNDC1 $n $dc_w $dc_l 1 43.9 $yb0

set r1 [expr {$tap0 + 0.8}]
set r2 [expr {$r1 + 0.7}]
set q1 [expr {[gy XMNLC] + 0.8}]
set q2 [expr {$q1 + 0.7}]

# Each load has 29 fingers, so one finger of each shares a source with its twin at the centre
link fp $r1 [sd XMLZ 0 $r1]
link fn $r1 [sd XMLZ 2 $r1]
rail XMLZ 1 $tap0
bar XMLZ 0 1
rail XMNL 1 $tap0
track $r1 [sd XMNL 0 $r1] [sd XMNLC 1 $r1]
link vbn $r2 [sd XMNLC 0 $r2]
rail XMNK 0 $tap0
bridge XMNK 1 0
link vbn $q1 [gate XMLZ 0 $q1] [gate XMNL 0 $q1]
link vcas $q2 [gate XMNLC 0 $q2] [gate XMNK 0 $q2]
foreach name {XMNDC0 XMNDC1} {
    rail $name 0 $tap0
    rail $name 1 $tap0
}

# Load rows, ABBA and BAAB in turn, in two-finger groups around a shared drain with a dummy at each end.
# The fn and fp tracks run side by side through every row, so they are kept 1 um apart.
set yt [expr {$q2 + 0.9}]
for {set r 0} {$r < $load_rows} {incr r} {
    set ybL [expr {$yt + 2.35}]
    dev XML$r $n $load_w $load_l 10 0.0 $ybL
    set fnY [expr {$yt + 0.8}]
    set fpY [expr {$yt + 1.8}]
    tap p -31.8 31.8 $yt
    mrail -33.15 33.15 $yt
    set xa {}
    set xb {}
    for {set k 0} {$k <= 10} {incr k} {
        if {$k % 2 == 1 || $k == 0 || $k == 10} {
            rail XML$r $k $yt
        } else {
            set j [expr {$k / 2 - 1}]
            if {($j == 0 || $j == 3) != ($r % 2 == 1)} {lappend xa [sd XML$r $k $fnY]} else {lappend xb [sd XML$r $k $fpY]}
        }
    }
    bridge XML$r 0 0
    bridge XML$r 10 9
    bar XML$r 1 8
    link fn $fnY {*}$xa
    link fp $fpY {*}$xb
    link vbn [gy XML$r] [gate XML$r 4 [gy XML$r]]
    lappend loadgates [gy XML$r]
    set yt [expr {$yt + 4.2}]
}
set ytopL [expr {[gy XML[expr {$load_rows - 1}]] + 0.5}]

# Tie MNDC's gates to the highest load gate track below them
foreach yg $loadgates {if {$yg < [gy XMNDC0] - 0.5} {set ydc $yg}}
track $ydc [gate XMNDC0 0 $ydc] [gate XMNDC1 0 $ydc]

# Tap columns beside MNDC, which is too tall for the rows' taps alone
foreach x {-33.15 32.65} {tapbox p $x 0.0 [expr {$x + 0.5}] [expr {$ytopL - 0.5}]}
foreach x {-33.15 32.65} {rect metal1 $x 0.0 [expr {$x + 0.5}] [expr {$ytopL - 0.5}]}
set ydc1 [expr {[gy XMNDC0] + 0.6}]
tapbox p -55.5 0.0 -55.0 $ydc1
tapbox p 55.0 0.0 55.5 $ydc1
rect metal1 $xVDD0 0.0 $xVDD1 $ydc1

# Row N: both choppers' NMOS at the centre, NMOS bias at the sides
puts "ota1: row N, NMOS choppers and bias"
set tapN [expr {$ytopL + 0.8}]
set ybN [expr {$tapN + 2.2}]
tap p -54.0 54.0 $tapN
mrail -54.6 $xVSS1 $tapN
set b1 [expr {$tapN + 0.8}]
set b2 [expr {$b1 + 0.7}]

# Place the choppers mirrored about the centre line: name, width, x, strip nets, gate
set centre [list \
    XMNCXP $chn_w -6.3 INP gin CHB   XMNCIP $chn_w -4.5 INP gip CH \
    XMSXN $fold_w -2.7 fn sp CHB     XMSFP $fold_w -0.9 fp sp CH \
    XMSFN $fold_w 0.9 sn fn CH       XMSXP $fold_w 2.7 sn fp CHB \
    XMNCIN $chn_w 4.5 gin INN CH     XMNCXN $chn_w 6.3 gip INN CHB]
set k 0
foreach net {fn fp sn sp gin gip INP} {
    set oy($net) [expr {$ybN + 0.6 + 0.7 * $k}]
    incr k
}
set oy(INN) $oy(INP)
foreach {name w x a b g} $centre {dev $name $n $w $sw_l 1 $x $ybN}
dev XMNSL $nl 9.0 1.0 1 -50.5 $ybN
dev XMNS $nl 7.0 1.0 1 -47.5 $ybN
dev XMNE $nl 7.0 1.0 3 -43.0 $ybN
dev XMNX $nl 2.03 0.35 1 -39.0 $ybN
dev XMNG $nl 9.0 1.0 1 40.0 $ybN
dev XMNR $nl 9.0 1.0 1 43.0 $ybN
dev XMNQ $nl 9.0 1.0 1 46.0 $ybN

set gN [expr {[gy XMNCIP] + 0.8}]
set k 0
foreach net {bias vx CH CHB} {
    set gt($net) [expr {$gN + 0.7 * $k}]
    incr k
}

# Wire the choppers
array unset at
foreach {name w x a b gn} $centre {
    lappend at($a) [sd $name 0 $oy($a)]
    lappend at($b) [sd $name 1 $oy($b)]
    lappend at(g$gn) [gate $name 0 $gt($gn)]
}
foreach net {fn fp sn sp gin gip INP INN} {link $net $oy($net) {*}$at($net)}
link CH $gt(CH) {*}$at(gCH)
link CHB $gt(CHB) {*}$at(gCHB)

# Wire the bias at the sides
rail XMNSL 0 $tapN
track $b1 [sd XMNSL 1 $b1] [sd XMNS 0 $b1]
link vbn $b1 [sd XMNS 1 $b1]
sources XMNE $tapN
link vc $b2 {*}[drains XMNE $b2]
link vcmfb $gt(bias) [gate XMNS 0 $gt(bias)] [gate XMNE 1 $gt(bias)]
sources XMNX $tapN
bridge XMNX 1 0
link vx $gt(vx) [gate XMNX 0 $gt(vx)]
foreach name {XMNG XMNR XMNQ} {sources $name $tapN}
bridge XMNR 1 0
link gr $b1 [sd XMNG 1 $b1]
link vtop $b2 [sd XMNQ 1 $b2]
link vref $gt(bias) [gate XMNG 0 $gt(bias)] [gate XMNR 0 $gt(bias)] [gate XMNQ 0 $gt(bias)]

# Bring vref to MNSL on a track of its own above the bias devices, below the gate tracks
set gref [expr {[gy XMNSL] + 1.3}]
link vref $gref [gate XMNSL 0 $gref]

# Input pair rows
puts "ota1: input pair, $in_rows rows"
set pair_f [expr {2 * $in_nf / $in_rows + 2}]
set yb [expr {$gt(CHB) + 1.0}]
set nwell0 [expr {$yb - 0.6}]
for {set r 0} {$r < $in_rows} {incr r} {
    set tapB [expr {$yb + 0.25}]
    set ybB [expr {$tapB + 0.85}]
    dev XMI$r $pl $in_w $in_l $pair_f 0.0 $ybB
    set tB [expr {$ybB + 1.0}]
    set pB [expr {$ybB + 4.5}]
    set nB [expr {$ybB + 8.0}]
    set g1 [expr {[gy XMI$r] + 0.9}]
    set g2 [expr {$g1 + 0.7}]
    tap n -14.0 14.0 $tapB
    mrail $xVDD0 14.0 $tapB

    # ABBA groups, the mirror order in the other row, so the pair is common-centroid in both axes
    set xt {}
    set xp {}
    set xn {}
    set ginp {}
    set ginn {}
    for {set k 0} {$k <= $pair_f} {incr k} {
        if {$k % 2 == 1 || $k == 0 || $k == $pair_f} {
            lappend xt [sd XMI$r $k $tB]
        } else {
            set j [expr {$k / 2 - 1}]
            if {($j % 4 == 0 || $j % 4 == 3) != ($r == 1)} {
                lappend xp [sd XMI$r $k $pB]
                lappend ginp [gate XMI$r [expr {$k - 1}] $g1] [gate XMI$r $k $g1]
            } else {
                lappend xn [sd XMI$r $k $nB]
                lappend ginn [gate XMI$r [expr {$k - 1}] $g2] [gate XMI$r $k $g2]
            }
        }
    }
    bridge XMI$r 0 0
    bridge XMI$r $pair_f [expr {$pair_f - 1}]
    link tail $tB {*}$xt
    link fp $pB {*}$xp
    link fn $nB {*}$xn
    link gip $g1 {*}$ginp
    link gin $g2 {*}$ginn
    set yb [expr {$g2 + 0.6}]
}

# Row A1: tail sources and the PMOS choppers
puts "ota1: row A1, tail and PMOS choppers"
set tapA1 [expr {$yb + 0.25}]
set ybA1 [expr {$tapA1 + 0.85}]
tap n -54.0 54.0 $tapA1
mrail $xVDD0 54.0 $tapA1
dev XMPT $pl $tail_w $tail_l $tail_nf -29.75 $ybA1
dev XMPTL $pl $tail_w $tail_l $lim_nf 25.4 $ybA1
dev XMPTC $pl $tailc_w $tailc_l 2 47.3 $ybA1
dev XMPC $pl 1.0 0.5 1 50.0 $ybA1
set chopper [list XMPCXP -2.7 INP gin CH  XMPCIP -0.9 INP gip CHB \
    XMPCIN 0.9 gin INN CHB  XMPCXN 2.7 gip INN CH]
foreach {name x a b gn} $chopper {dev $name $p $chp_w $sw_l 1 $x $ybA1}

set a1 [expr {$ybA1 + 1.0}]
set a2 [expr {$ybA1 + 2.5}]
set h1 [expr {[gy XMPT] + 0.9}]
set h2 [expr {$h1 + 0.7}]
set c(INP) [expr {$h2 + 1.2}]
set c(INN) $c(INP)
set c(gip) [expr {$c(INP) + 0.7}]
set c(gin) [expr {$c(gip) + 0.7}]
set k1 [expr {[gy XMPCIP] + 0.8}]
set k2 [expr {$k1 + 0.7}]

foreach name {XMPT XMPTL XMPC} {sources $name $tapA1}
link tail $a1 {*}[drains XMPT $a1] [sd XMPTC 1 $a1]
track $a2 {*}[drains XMPTL $a2] [sd XMPTC 0 $a2] [sd XMPTC 2 $a2]
bar XMPTC 0 1
bridge XMPC 1 0
link IBIAS $h1 [gate XMPT [expr {$tail_nf / 2}] $h1] [gate XMPTL [expr {$lim_nf / 2}] $h1]
link vc $h2 [gate XMPTC 0 $h2] [gate XMPC 0 $h2]
array unset at
foreach {name x a b gn} $chopper {
    lappend at($a) [sd $name 0 $c($a)]
    lappend at($b) [sd $name 1 $c($b)]
    lappend at($gn) [gate $name 0 [expr {$gn eq "CH" ? $k1 : $k2}]]
}
foreach net {INP INN gip gin} {link $net $c($net) {*}$at($net)}
link CH $k1 {*}$at(CH)
link CHB $k2 {*}$at(CHB)

# Close row A1 with an n-tap, because the choppers' 24 um fingers need one at both ends (LU.3)
set tapA1t [expr {$k2 + 0.8}]
tap n -54.0 54.0 $tapA1t
mrail $xVDD0 54.0 $tapA1t

# Cover the pair and row A1 with one n-well
rect nwell -55.0 $nwell0 55.0 [expr {$tapA1t + 0.5}]

# Row C: cascodes at the centre, NMOS outputs at the sides.
# Every femtofarad on xn, xp, the output gates and the refresh nets costs about 0.25 deg of phase
# margin, so rows C and T, the switch banks and the level-shift capacitors are drawn together.
puts "ota1: row C, cascodes and NMOS outputs"
set tapC [expr {$tapA1t + 1.4}]
set ybC [expr {$tapC + 1.6}]
tap p -54.0 54.0 $tapC
mrail -54.6 $xVSS1 $tapC
set cascode [list XMCN0 -2.7 xn sn  XMCP0 -0.9 xp sp  XMCP1 0.9 sp xp  XMCN1 2.7 sn xn]
foreach {name x a b} $cascode {dev $name $n $casc_w $casc_l 1 $x $ybC}
dev XMOPN $nl $outn_w $outn_l $outn_nf -51.0 $ybC
dev XMONN $nl $outn_w $outn_l $outn_nf 51.0 $ybC
set c1 [expr {$tapC + 0.8}]
set oy(sn) [expr {$ybC + 0.6}]
set oy(sp) [expr {$ybC + 1.3}]
set oy(xn) [expr {$ybC + 3.5}]
set oy(xp) [expr {$ybC + 5.5}]
set u1 [expr {[gy XMCN0] + 0.8}]

# Join the cascodes' drains to the centre risers, which run up to the top sources
array unset at
foreach {name x a b} $cascode {
    lappend at($a) [sd $name 0 $oy($a)]
    lappend at($b) [sd $name 1 $oy($b)]
    lappend at(vcas) [gate $name 0 $u1]
}
link sn $oy(sn) {*}$at(sn)
link sp $oy(sp) {*}$at(sp)
track $oy(xn) {*}$at(xn) $R(xnc)
stop $R(xnc) $oy(xn)
track $oy(xp) {*}$at(xp) $R(xpc)
stop $R(xpc) $oy(xp)
link vcas $u1 {*}$at(vcas)

# Keep the output gates' tracks beside their devices, out to the bus
foreach {name net gn} {XMOPN OUTP gnp XMONN OUTN gnn} {
    sources $name $tapC
    link $net $c1 {*}[drains $name $c1]
    set y [expr {[gy $name] + 0.8}]
    link $gn $y [gate $name 1 $y]
}

# Switch banks at both sides, NMOS below and PMOS above a shared channel
puts "ota1: switch banks"
set tapS [expr {$u1 + 1.2}]
set sPI [expr {$tapS + 0.8}]
set sPH [expr {$sPI + 0.7}]
set ybSN [expr {$sPH + 0.9}]

# Columns of the P-side bank from the cell edge inwards: kind, phase, name, group, strip nets.
# The level shifts sit next to their capacitors' bus. Each switch is a single finger, because the
# kit's generator moves every other gate contact of a multi-finger L=0.15 device to the far side.
set cols {
    tg I R1 PP tpp VCM   p I R2 PP bpp gr     tg H R3 PP tpp xp    p H R4 PP bpp gpp
    tg I R1 NP tnp VCM   n I R2 NP bnp vx     tg H R3 NP tnp xp    n H R4 NP bnp gnp
    tg I C1 P cap VCM    n I C2 P cbp vref    tg H C3 P cap OUTP   n H C4 P cbp vcmfb
}
set twins {PP PN NP NN P N tpp tpn bpp bpn xp xn gpp gpn tnp tnn bnp bnn gnp gnn cap can cbp cbn OUTP OUTN sp sn}
proc twin {name} {
    global twins
    return [expr {[dict exists $twins $name] ? [dict get $twins $name] : $name}]
}
set sw {}
set k 0
foreach {kind phase name group a b} $cols {
    set x [expr {54.0 - 1.8 * $k}]
    lappend sw $kind $phase $name$group -$x $a $b
    lappend sw $kind $phase $name[twin $group] $x [twin $b] [twin $a]
    incr k
}
foreach {kind phase name x a b} $sw {
    if {$kind ne "p"} {dev N$name $n $swn_w $sw_l 1 $x $ybSN 1}
}

# Give xn and xp, which run in from the centre, a free level on each side
set chan0 [expr {$ybSN + 1.0 + 0.6}]
set k 0
foreach {pn nn} {gr - vx - vref - - - xp xn - - VCM - vcmfb - OUTP OUTN cap can cbp cbn gnp gnn gpp gpn tpp tpn bpp bpn tnp tnn bnp bnn} {
    set ch($pn) [expr {$chan0 + 0.6 * $k}]
    set ch($nn) $ch($pn)
    incr k
}
set ybSP [expr {$ch(bnp) + 0.6}]
foreach {kind phase name x a b} $sw {
    if {$kind ne "n"} {dev P$name $p $swp_w $sw_l 1 $x $ybSP}
}
set sPIB [expr {[gy PR1PP] + 0.8}]
set sPHB [expr {$sPIB + 0.7}]
set ntapS [expr {$sPHB + 0.9}]

# Join each NMOS strip to the PMOS strip above it and drop it on its net's channel track
array unset at
foreach {kind phase name x a b} $sw {
    foreach {k net} [list 0 $a 1 $b] {
        if {$kind eq "tg"} {
            set xs [sx N$name $k]
            rect metal1 [expr {$xs - 0.115}] [expr {[top N$name] - 0.2}] [expr {$xs + 0.115}] [expr {[bot P$name] + 0.2}]
            via1 $xs $ch($net)
        } else {
            set xs [sd [string toupper $kind]$name $k $ch($net)]
        }
        lappend at($net) $xs
    }
    if {$kind ne "p"} {lappend at(P$phase) [gate N$name 0 [set sP$phase]]}
    if {$kind ne "n"} {lappend at(P${phase}B) [gate P$name 0 [set sP${phase}B]]}
}
tap p -54.0 54.0 $tapS
mrail -54.6 $xVSS1 $tapS

# Lay the channel and clock tracks
foreach net {gr vx vref} {link $net $ch($net) {*}$at($net)}
track $ch(vcmfb) {*}$at(vcmfb) $R(vcmfb) $R(vcmfbr)
stop $R(vcmfb) $ch(vcmfb)
stop $R(vcmfbr) $ch(vcmfb)
foreach net {gpp gnp OUTP cap cbp tpp bpp tnp bnp gpn gnn OUTN can cbn tpn bpn tnn bnn} {
    link $net $ch($net) {*}$at($net)
}
track $ch(xp) {*}$at(xp) $R(xpc) $R(xp)
stop $R(xpc) $ch(xp)
stop $R(xp) $ch(xp)
track $ch(xn) {*}$at(xn) $R(xnc) $R(xn)
stop $R(xnc) $ch(xn)
stop $R(xn) $ch(xn)
track $ch(VCM) {*}$at(VCM)
foreach net {PI PH PIB PHB} {track [set s$net] {*}$at($net)}

# Row T: top sources, PMOS outputs and the IBIAS mirrors, on the switch banks' n-tap
puts "ota1: row T, top sources, PMOS outputs and bias"
set tapT $ntapS
tap n -54.0 54.0 $tapT
mrail $xVDD0 54.0 $tapT
set d1 [expr {$tapT + 0.8}]
set d2 [expr {$d1 + 0.7}]
set d3 [expr {$d2 + 0.7}]
set d4 [expr {$d3 + 0.7}]
set d5 [expr {$d4 + 1.4}]
set ybT [expr {$d5 + 0.5}]
set top_f [expr {2 * $top_nf + 2}]
dev XMTX $p $top_w $top_l $top_f 0.0 $ybT
devrow -54.0 $ybT XMOPP $pl $outp_w $outp_l $outp_nf XMPB $pl $bias_w $bias_l 4 \
    XMPX $pl $bias_w $bias_l 1 XMPL $pl 7.0 $bias_l 1
devrow 32.97 $ybT XMPK $pl $bias_w $bias_l 1 XMPR $pl $bias_w $bias_l 1 \
    XMPGR $pl 2.52 0.35 1 XMPQ $p 0.84 4.0 1 XMONP $pl $outp_w $outp_l $outp_nf
set e1 [expr {[gy XMPL] + 0.9}]
set e2 [expr {$e1 + 0.7}]
set e3 [expr {$e2 + 0.7}]

foreach name {XMOPP XMPB XMPX XMPL XMPK XMPR XMPGR XMPQ XMONP} {sources $name $tapT}
foreach {name net gn} {XMOPP OUTP gpp XMONP OUTN gpn} {
    link $net $d1 {*}[drains $name $d1]
    set y [expr {[gy $name] + 0.8}]
    link $gn $y [gate $name [expr {$outp_nf / 2}] $y]
}
bridge XMPB 1 0
bridge XMPB 3 2
link vx $d2 [sd XMPX 1 $d2]
link vref $d2 [sd XMPR 1 $d2]
link vbn $d3 [sd XMPL 1 $d3]
link vcas $d3 [sd XMPK 1 $d3]
set gi {}
foreach name {XMPB XMPX XMPL XMPK XMPR} {lappend gi [gate $name 0 $e1]}
link IBIAS $e1 {*}$gi
bridge XMPQ 1 0
bridge XMPGR 1 0
link gr $e3 [gate XMPGR 0 $e3]

# Interdigitate the top sources ABBA in two-finger groups, with a dummy at each end
set xa {}
set xb {}
for {set k 0} {$k <= $top_f} {incr k} {
    if {$k % 2 == 1 || $k == 0 || $k == $top_f} {
        rail XMTX $k $tapT
    } else {
        set j [expr {$k / 2 - 1}]
        if {$j == 0 || $j == 3} {lappend xa [sd XMTX $k $d5]} else {lappend xb [sd XMTX $k $d4]}
    }
}
bridge XMTX 0 0
bridge XMTX $top_f [expr {$top_f - 1}]
bar XMTX 1 [expr {$top_f - 2}]
track $d5 {*}$xa $R(xnc)
stop $R(xnc) $d5
track $d4 {*}$xb $R(xpc)
stop $R(xpc) $d4
link vtop $e2 [gate XMTX [expr {$top_f / 2}] $e2] [gate XMPQ 0 $e2]

# Cover the switch banks' PMOS and row T with one n-well
set ytopCore [expr {$e3 + 0.5}]
rect nwell -55.0 [expr {$ybSP - 0.6}] 55.0 [expr {$e1 - 0.3}]

# MIM capacitors, one column at each side, the level shifts at the top beside their switches
puts "ota1: MIM capacitors"
proc mim {name w x y flip} {
    global M mims
    if {![info exists mims($w)]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 tmp w $w l $w nx 1 ny 1 bconnect 0 tconnect 0
        select cell tmp
        set def [instance list celldef]
        delete
        set mims($w) [list $def {*}[probe $def {mimcap via3}]]
    }
    lassign $mims($w) def cx0 cy0 cx1 cy1 vx0 vy0 vx1 vy1
    box 0 0 0 0
    if {$flip} {
        getcell $def h child 0 0 parent [i $x] [i $y]
        set s -1
    } else {
        getcell $def child 0 0 parent [i $x] [i $y]
        set s 1
    }
    set M($name) [dict create s $s x $x y $y ctop [expr {$y + $cy1}] \
        cin [expr {$x + $s * ($cx1 - 1.5)}] strip [expr {$x + $s * ($vx0 + $vx1) / 2.0}]]
}
# Wire the top plate (over the cap) and the bottom plate (from its via3 strip) in met4 to risers
proc mimwire {name rt rb} {
    global M
    dict with M($name) {
        set yt [expr {$ctop + 1.0}]
        rect metal4 [expr {$cin - 0.3}] [expr {$ctop - 1.0}] [expr {$cin + 0.3}] [expr {$yt + 0.25}]
        rect metal4 $cin [expr {$yt - 0.25}] $rt [expr {$yt + 0.25}]
        stop3 $rt $yt
        rect metal4 [expr {$strip - $s * 0.24}] [expr {$y - 0.25}] $rb [expr {$y + 0.25}]
        stop3 $rb $y
    }
}
# The Miller units are stacked at the bottom, so that only the sp and OUTP risers reach down to them.
set xMIM 69.0
set ym [expr {$ytopCore - 1.5}]
foreach {name w top bottom} [list CBP $cb_w xp gpp CRP $cr_w tpp bpp CRN $cr_w tnp bnp CBN $cb_w xp gnp \
        CR $cr_w cap cbp CS $cb_w OUTP vcmfb CM1 $cm_w sp OUTP CM2 $cm_w sp OUTP CM3 $cm_w sp OUTP] {
    set half [expr {$w / 2.0}]
    set yc [expr {$ym - $half - 1.2}]
    mim ${name}L $w [expr {-$xMIM - $half - 0.93}] $yc 0
    mim ${name}R $w [expr {$xMIM + $half + 0.93}] $yc 1
    set ym [expr {$yc - $half - 1.2}]
    mimwire ${name}L $R($top) $R($bottom)
    set bottom [expr {$bottom eq "vcmfb" ? "vcmfbr" : [twin $bottom]}]
    mimwire ${name}R $R([twin $top]) $R($bottom)
}

# Met3 risers from every collected stop
puts "ota1: risers"
foreach x [array names risers] {
    set ys $risers($x)
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    rect metal3 [expr {$x - 0.2}] [expr {$lo - 0.3}] [expr {$x + 0.2}] [expr {$hi + 0.3}]
    set rtop($x) $hi
}

# Draw the supply straps
rect metal1 $xVDD0 [expr {$nwell0 + 0.3}] $xVDD1 [expr {$tapT + 0.25}]
rect metal1 $xVSS0 0.0 $xVSS1 [expr {$tapS + 0.25}]

# Ports on the risers' top ends, the channel tracks and the straps
puts "ota1: ports"
proc pin {name layer x0 y0 x1 y1} {
    box [i $x0] [i $y0] [i $x1] [i $y1]
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}
foreach name {INP INN OUTP OUTN IBIAS CH CHB} {
    set x $R($name)
    pin $name metal3 [expr {$x - 0.2}] [expr {$rtop($x) - 0.3}] [expr {$x + 0.2}] [expr {$rtop($x) + 0.3}]
}
foreach {name y} [list VCM $ch(VCM) PH $sPH PHB $sPHB PI $sPI PIB $sPIB] {
    pin $name metal2 -0.2 [expr {$y - 0.15}] 0.2 [expr {$y + 0.15}]
}
pin VDD metal1 $xVDD0 [expr {$tapT - 0.25}] $xVDD1 [expr {$tapT + 0.25}]
pin VSS metal1 $xVSS0 0.0 $xVSS1 0.4

puts "ota1: writing ota1.gds"
gds write ota1.gds
quit -noprompt
