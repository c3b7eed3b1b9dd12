# OTA1 layout

# Device sizes: width per finger, length, fingers
set in_w 20.0;   set in_l 2.0;   set in_nf 32;  set in_rows 2
set tail_w 4.12; set tail_l 1.05; set tail_nf 17
set tailc_w 4.0; set tailc_l 1.0; set tailc_nf 9
set bias_w 4.0;  set bias_l 1.0
set prd_w 6.0
set load_w 1.5;  set load_l 2.0; set load_nf 14
set casc_w 20.0; set casc_l 0.5; set casc_nf 4
set outp_w 4.0;  set outp_l 1.0; set outp_nf 15
set outn_w 4.0;  set outn_l 0.5; set outn_nf 5
set nref_w 1.5;  set nref_l 2.0
set ncs_w 1.0;   set ncs_l 2.0
set nrp_w 1.5;   set nrp_l 4.0
set nc_w 1.5;    set nc_l 2.0;   set nc_nf 2
set nr1_w 4.0;   set nr1_l 0.5
set swn_w 0.42;  set swp_w 0.84; set sw_l 0.15
set cm_w 29.5;   set cb_w 15.7;  set cbr_w 7.0;  set cs_w 11.0;  set cr_w 7.0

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

# Substrate and well taps with a met1 rail
proc tap {kind x0 x1 y} {
    set diff [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set cont [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    rect $diff $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    rect $cont [expr {$x0 + 0.15}] [expr {$y - 0.085}] [expr {$x1 - 0.15}] [expr {$y + 0.085}]
    rect locali [expr {$x0 + 0.07}] [expr {$y - 0.085}] [expr {$x1 - 0.07}] [expr {$y + 0.085}]
    rect viali [expr {$x0 + 0.25}] [expr {$y - 0.085}] [expr {$x1 - 0.25}] [expr {$y + 0.085}]
}
proc mrail {x0 x1 y} {rect metal1 $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]}

set xVDD0 -51.6; set xVDD1 -50.1
set xVSS0 50.1;  set xVSS1 51.6

# Row D: cascodes, NMOS outputs, XMNRP and XMNC
puts "ota1: row D, cascodes and NMOS outputs"
set tapD 0.25
set ybD 1.1
set half [expr {$casc_nf * ($casc_l + 0.29) / 2.0}]
dev XMCP $n $casc_w $casc_l $casc_nf [expr {-1.84 - $half}] $ybD
dev XMCN $n $casc_w $casc_l $casc_nf [expr {1.84 + $half}] $ybD
dev XMOPN $nl $outn_w $outn_l $outn_nf -40.0 $ybD
dev XMONN $nl $outn_w $outn_l $outn_nf 40.0 $ybD
dev XMNRP $n $nrp_w $nrp_l 1 22.0 $ybD
dev XMNC $n $nc_w $nc_l $nc_nf 29.0 $ybD

set dD1 [expr {$ybD + 0.7}]
set dD2 [expr {$ybD + 2.1}]
set gD1 [expr {[gy XMCP] + 0.9}]
set gD2 [expr {$gD1 + 0.7}]
set gD3 [expr {$gD2 + 0.7}]
set gD4 [expr {$gD3 + 0.7}]

tap p -43 44 $tapD
mrail -49.3 $xVSS1 $tapD
set xR_sp -9.5; set xR_sn 9.5
set xR_xp -36.2; set xR_xn 36.2
set xR_vcas -17.3; set xR_vref -20.2; set xR_vx -23.1
set xR_gr 23.1; set xR_vc 26.7; set xR_ibias -26.66
set xR_tail1 -5.0; set xR_tail2 15.0

# Put the cascodes' even strips on sp/sn and the odd ones on xp/xn
foreach {name rs rd} {XMCP -9.5 -36.2 XMCN 9.5 36.2} {
    set xs {}
    set xd {}
    for {set k 0} {$k <= $casc_nf} {incr k} {
        if {$k % 2 == 0} {lappend xs [sd $name $k $dD1]} else {lappend xd [sd $name $k $dD2]}
    }
    track $dD1 {*}$xs $rs
    stop $rs $dD1
    track $dD2 {*}$xd $rd
    stop $rd $dD2
    bar $name 0 [expr {$casc_nf - 1}]
    gate $name [expr {$casc_nf / 2}] $gD1
}
track $gD1 [gx XMCP [expr {$casc_nf / 2}]] [gx XMCN [expr {$casc_nf / 2}]] $xR_vcas
stop $xR_vcas $gD1

# Tie the NMOS outputs' even strips to VSS and the odd ones to the output
foreach {name rg side} {XMOPN -36.2 -1 XMONN 36.2 1} {
    set xd {}
    for {set k 0} {$k <= $outn_nf} {incr k} {
        if {$k % 2 == 0} {rail $name $k $tapD} else {lappend xd [sd $name $k $dD1]}
    }
    set xo [expr {$side * 52.6}]
    track $dD1 {*}$xd $xo
    stop $xo $dD1
    bar $name 0 [expr {$outn_nf - 1}]
    set g [gate $name [expr {$outn_nf / 2}] $gD2]
    track $gD2 $g $rg
    stop $rg $gD2
}

# Wire XMNRP (gr) and XMNC (vc)
rail XMNRP 0 $tapD
sd XMNRP 1 $dD1
track $dD1 [sx XMNRP 1] $xR_gr
stop $xR_gr $dD1
gate XMNRP 0 $gD3
track $gD3 [gx XMNRP 0] $xR_vref
stop $xR_vref $gD3
rail XMNC 0 $tapD
rail XMNC 2 $tapD
sd XMNC 1 $dD1
track $dD1 [sx XMNC 1] $xR_vc
stop $xR_vc $dD1
bar XMNC 0 1
set g [gate XMNC 0 $gD4]
track $gD4 $g 55.3
stop 55.3 $gD4

# Row C: loads and NMOS reference diodes
puts "ota1: row C, loads and NMOS references"
set tapC [expr {$gD4 + 1.0}]
set ybC [expr {$tapC + 0.85}]
set load_f [expr {2 * $load_nf + 2}]
dev XMLX $n $load_w $load_l $load_f 0.0 $ybC
dev XMNREF $n $nref_w $nref_l 1 -37.3 $ybC
dev XMNR1 $nl $nr1_w $nr1_l 1 -40.5 $ybC
dev XMNCS $n $ncs_w $ncs_l 1 -44.0 $ybC

set cC1 [expr {$ybC + 0.35}]
set cC2 [expr {$ybC + 1.15}]
set gC1 [expr {max([gy XMNR1], [gy XMLX]) + 0.9}]
set gC2 [expr {$gC1 + 0.7}]
set gC3 [expr {$gC2 + 0.7}]
tap p -46 36 $tapC
mrail -46 $xVSS1 $tapC

# Interdigitate the loads in two-finger groups around a shared drain, with a dummy at each end.
# Seven groups a side allow no exact centroid, so this order leaves 1/7 of a group between them.
set order {A B B A A B B A A B B A A B}
set xa {}
set xb {}
for {set k 0} {$k <= $load_f} {incr k} {
    if {$k % 2 == 1 || $k == 0 || $k == $load_f} {
        rail XMLX $k $tapC
    } else {
        set group [lindex $order [expr {$k / 2 - 1}]]
        if {$group eq "A"} {lappend xa [sd XMLX $k $cC1]} else {lappend xb [sd XMLX $k $cC2]}
    }
}
bridge XMLX 0 0
bridge XMLX $load_f [expr {$load_f - 1}]
bar XMLX 1 [expr {$load_f - 2}]
set gL [gate XMLX [expr {$load_f / 2}] $gC1]
track $cC1 {*}$xa $xR_sp -54.4
stop $xR_sp $cC1
stop -54.4 $cC1
track $cC2 {*}$xb $xR_sn 54.4
stop $xR_sn $cC2
stop 54.4 $cC2

# Wire the reference diodes
foreach {name net y r} {XMNREF vref gC1 -20.2 XMNR1 vx gC2 -23.1 XMNCS vcas gC3 -17.3} {
    rail $name 0 $tapC
    bridge $name 1 0
    set g [gate $name 0 [set $y]]
    track [set $y] $g $r
    stop $r [set $y]
}
track $gC1 [gx XMNREF 0] $gL $xR_vref

# Input pair rows
puts "ota1: input pair, $in_rows rows"
set pair_f [expr {2 * $in_nf / $in_rows + 2}]
set rowB {}
set yb [expr {$gC3 + 1.3}]
set nwell0 [expr {$yb - 0.5}]
for {set r 0} {$r < $in_rows} {incr r} {
    set tapB [expr {$yb + 0.25}]
    set ybB [expr {$tapB + 0.85}]
    dev XMI$r $pl $in_w $in_l $pair_f 0.0 $ybB
    set tB [expr {$ybB + 1.0}]
    set pB [expr {$ybB + 4.0}]
    set nB [expr {$ybB + 7.0}]
    set g1 [expr {[gy XMI$r] + 0.9}]
    set g2 [expr {$g1 + 0.7}]
    tap n -40 40 $tapB
    mrail $xVDD0 40 $tapB

    # ABBA groups, the mirror order in the middle rows, so the pair is common-centroid in both axes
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
            set a [expr {($j % 4 == 0 || $j % 4 == 3) != ($r == 1 || $r == 2)}]
            if {$a} {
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
    track $tB {*}$xt
    stop $xR_tail1 $tB
    stop $xR_tail2 $tB
    track $pB {*}$xp $xR_xp
    stop $xR_xp $pB
    track $nB {*}$xn $xR_xn
    stop $xR_xn $nB
    track $g1 {*}$ginp -40.5
    stop -40.5 $g1
    track $g2 {*}$ginn 40.5
    stop 40.5 $g2
    lappend rowB $g1
    set yb [expr {$g2 + 0.6}]
}
set yINP [lindex $rowB 0]

# Row A: PMOS outputs, bias mirrors and tail
puts "ota1: row A, PMOS tail, bias and outputs"
set tapA [expr {$yb + 0.25}]
set ybA [expr {$tapA + 0.85}]
set x -48.9
foreach {name model w l nf} [list \
    XMOPP $pl $outp_w $outp_l $outp_nf \
    XMPB $pl $bias_w $bias_l 2 \
    XMPZ $pl $bias_w $bias_l 1 \
    XMPR $pl $bias_w $bias_l 1 \
    XMPCS $pl $bias_w $bias_l 1 \
    XMPT $pl $tail_w $tail_l $tail_nf \
    XMPTC $pl $tailc_w $tailc_l $tailc_nf \
    XMPRD $pl $prd_w $bias_l 1 \
    XMPC $pl $bias_w $bias_l 2 \
    XMONP $pl $outp_w $outp_l $outp_nf] {
    set span [expr {$nf * ($l + 0.29)}]
    dev $name $model $w $l $nf [expr {$x + $span / 2.0}] $ybA
    set x [expr {$x + $span + 1.6}]
}
set aD1 [expr {$ybA + 0.5}]
set aD2 [expr {$ybA + 1.3}]
set aD3 [expr {$ybA + 2.1}]
set aD4 [expr {$ybA + 2.9}]
set gA1 [expr {max([gy XMOPP], [gy XMPT], [gy XMPTC], [gy XMPRD]) + 0.9}]
tap n -49 49 $tapA
mrail $xVDD0 49.3 $tapA

# Tie the even strips to VDD and join each device's gates
foreach name {XMOPP XMPB XMPZ XMPR XMPCS XMPT XMPTC XMPRD XMPC XMONP} {
    set nf [dict get $D($name) nf]
    for {set k 0} {$k <= $nf} {incr k 2} {rail $name $k $tapA}
    bar $name 0 [expr {$nf - 1}]
}
foreach {name side} {XMOPP -1 XMONP 1} {
    set xd {}
    for {set k 1} {$k <= $outp_nf} {incr k 2} {lappend xd [sd $name $k $aD1]}
    track $aD1 {*}$xd [expr {$side * 52.6}]
    stop [expr {$side * 52.6}] $aD1
    set g [gate $name [expr {$outp_nf / 2}] $gA1]
    track $gA1 $g [expr {$side * 53.5}]
    stop [expr {$side * 53.5}] $gA1
}
set xd {}
for {set k 1} {$k <= $tail_nf} {incr k 2} {lappend xd [sd XMPT $k $aD1]}
for {set k 1} {$k <= $tailc_nf} {incr k 2} {lappend xd [sd XMPTC $k $aD1]}
track $aD1 {*}$xd
stop $xR_tail1 $aD1
stop $xR_tail2 $aD1

# Wire the bias mirrors from IBIAS
bridge XMPB 1 0
bridge XMPRD 1 0
bridge XMPC 1 0
set gi {}
foreach name {XMPB XMPZ XMPR XMPCS} {lappend gi [gate $name 0 $gA1]}
lappend gi [gate XMPT [expr {$tail_nf / 2}] $gA1]
track $gA1 {*}$gi $xR_ibias
stop $xR_ibias $gA1
foreach {name y r} [list XMPZ $aD2 $xR_vx XMPR $aD3 $xR_vref XMPCS $aD4 $xR_vcas XMPRD $aD2 $xR_gr] {
    track $y [sd $name 1 $y] $r
    stop $r $y
}
set g1 [gate XMPTC [expr {$tailc_nf / 2}] $gA1]
set g2 [gate XMPC 0 $gA1]
track $gA1 $g1 $g2 $xR_vc
stop $xR_vc $gA1

# Cover the pair and row A with one n-well
set nwell1 [expr {$gA1 - 0.3}]
rect nwell -50 $nwell0 50 $nwell1

# Switch rows, NMOS below and PMOS above a shared channel
puts "ota1: switch rows"
set tapS [expr {$gA1 + 1.4}]
set sP1 [expr {$tapS + 0.8}]
set sP2 [expr {$sP1 + 0.7}]
set ybSN [expr {$sP2 + 0.9}]
# Place the transmission gates in pairs: P1 gate from a to m, P2 gate from m to b
# Each switch is a single finger, because the kit's generator moves every other gate contact of a
# multi-finger L=0.15 device to the far side of the diffusion.
set sw {
    S1P -10 vx bap xp    S2P -14 gr bbp gp    S3P -18 VCM cap OUTP    S4P -22 vref cbp vcmfb
    S1N 10 vx ban xn     S2N 14 gr bbn gn     S3N 18 VCM can OUTN     S4N 22 vref cbn vcmfb
}
foreach {name x a m b} $sw {
    dev ${name}n1 $n $swn_w $sw_l 1 [expr {$x - 0.8}] $ybSN 1
    dev ${name}n2 $n $swn_w $sw_l 1 [expr {$x + 0.8}] $ybSN 1
}
set chan0 [expr {[top S1Pn1] + 0.6}]
set nets {vx gr vref vcmfb VCM xp gp OUTP bap bbp cap cbp}
set k 0
foreach net $nets {
    set ch($net) [expr {$chan0 + 0.6 * $k}]
    incr k
}
foreach {a b} {xp xn gp gn OUTP OUTN bap ban bbp bbn cap can cbp cbn} {set ch($b) $ch($a)}
set ybSP [expr {$ch(cbp) + 0.6}]
foreach {name x a m b} $sw {
    dev ${name}p1 $p $swp_w $sw_l 1 [expr {$x - 0.8}] $ybSP
    dev ${name}p2 $p $swp_w $sw_l 1 [expr {$x + 0.8}] $ybSP
}
set sP1B [expr {[gy S1Pp1] + 0.8}]
set sP2B [expr {$sP1B + 0.7}]
set ntapS [expr {$sP2B + 0.9}]

# Join each NMOS strip to the PMOS strip above it and drop it on its net's track
foreach {name x a m b} $sw {
    foreach {half k net} [list 1 0 $a 1 1 $m 2 0 $m 2 1 $b] {
        set xs [sx ${name}n$half $k]
        rect metal1 [expr {$xs - 0.115}] [expr {[top ${name}n$half] - 0.2}] [expr {$xs + 0.115}] [expr {[bot ${name}p$half] + 0.2}]
        via1 $xs $ch($net)
        lappend at($net) $xs
    }
    gate ${name}n1 0 $sP1
    gate ${name}n2 0 $sP2
    gate ${name}p1 0 $sP1B
    gate ${name}p2 0 $sP2B
}
tap p -25 25 $tapS
mrail -25 $xVSS1 $tapS
tap n -25 25 $ntapS
rect nwell -25.6 [expr {$ybSP - 0.6}] 25.6 [expr {$ntapS + 0.6}]

# Lay the channel tracks and their exits
track $ch(vx) {*}$at(vx) $xR_vx
stop $xR_vx $ch(vx)
track $ch(gr) {*}$at(gr) $xR_gr
stop $xR_gr $ch(gr)
track $ch(vref) {*}$at(vref) $xR_vref
stop $xR_vref $ch(vref)
track $ch(vcmfb) {*}$at(vcmfb) -55.3 55.3
stop -55.3 $ch(vcmfb)
stop 55.3 $ch(vcmfb)
track $ch(VCM) {*}$at(VCM) 0
stop 0 $ch(VCM)
track $ch(xp) {*}$at(xp) $xR_xp
stop $xR_xp $ch(xp)
track $ch(xn) {*}$at(xn) $xR_xn
stop $xR_xn $ch(xn)
foreach {net bus} {gp 53.5 OUTP 52.6 bap 56.2 bbp 57.1 cap 58.0 cbp 58.9} {
    track $ch($net) {*}$at($net) -$bus
    stop -$bus $ch($net)
}
foreach {net bus} {gn 53.5 OUTN 52.6 ban 56.2 bbn 57.1 can 58.0 cbn 58.9} {
    track $ch($net) {*}$at($net) $bus
    stop $bus $ch($net)
}
# Lay the clock tracks
foreach {net y x} [list P1 $sP1 -3 P2 $sP2 3 P1B $sP1B -5 P2B $sP2B 5] {
    set xs {}
    foreach {name x0 a m b} $sw {
        lappend xs [gx ${name}[expr {[string match *B $net] ? "p" : "n"}][expr {[string match P1* $net] ? 1 : 2}] 0]
    }
    track $y {*}$xs $x
    stop $x $y
    set clock($net) $x
}

# Switch n-tap rail to the VDD strap
set ytopCore [expr {$ntapS + 0.25}]
mrail $xVDD0 25 $ntapS

# MIM capacitors, one column at each side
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
set xMIM 61.0
set ym 0.0
foreach {name w top bottom} [list XCM1 $cm_w sp OUTP XCM2 $cm_w sp OUTP XCS $cs_w OUTP vcmfb \
        XCB $cb_w xp gp XCR $cr_w cap cbp XCBR $cbr_w bap bbp] {
    set half [expr {$w / 2.0}]
    set yc [expr {$ym + $half + 0.2}]
    mim ${name}P $w [expr {-$xMIM - $half - 0.93}] $yc 0
    mim ${name}N $w [expr {$xMIM + $half + 0.93}] $yc 1
    set ym [expr {$yc + $half + 2.2}]
    set mimnets(${name}) [list $top $bottom]
}
set busx(P,OUTP) -52.6; set busx(P,gp) -53.5; set busx(P,sp) -54.4; set busx(P,vcmfb) -55.3
set busx(P,bap) -56.2;  set busx(P,bbp) -57.1; set busx(P,cap) -58.0; set busx(P,cbp) -58.9
set busx(P,xp) $xR_xp
foreach {a b} {OUTP OUTN gp gn sp sn vcmfb vcmfb bap ban bbp bbn cap can cbp cbn} {
    set busx(N,$b) [expr {-$busx(P,$a)}]
}
set busx(N,xn) $xR_xn
foreach name {XCM1 XCM2 XCS XCB XCR XCBR} {
    lassign $mimnets($name) top bottom
    mimwire ${name}P $busx(P,$top) $busx(P,$bottom)
    set ntop [string map {p n P N} $top]
    set nbot [string map {p n P N} $bottom]
    if {$top eq "vcmfb"} {set ntop vcmfb}
    if {$bottom eq "vcmfb"} {set nbot vcmfb}
    mimwire ${name}N $busx(N,$ntop) $busx(N,$nbot)
}
set ytop [expr {max($ytopCore, $ym)}]

# Met3 risers from every collected stop
puts "ota1: risers"
foreach net {P1 P2 P1B P2B} {lappend risers($clock($net)) $ytop}
lappend risers(0) $ytop
lappend risers($xR_ibias) $ytop
foreach x [array names risers] {
    set ys $risers($x)
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    set hi [expr {$hi == $ytop ? $ytop : $hi + 0.3}]
    rect metal3 [expr {$x - 0.2}] [expr {$lo - 0.3}] [expr {$x + 0.2}] $hi
}

# Draw the supply straps, VDD at the left and VSS at the right of the core
rect metal1 $xVDD0 [expr {$nwell0}] $xVDD1 $ytop
rect metal1 $xVSS0 0.0 $xVSS1 $tapS

# Ports at the cell edge, in the schematic's order
puts "ota1: ports"
set xL [expr {-$xMIM - 2 * (0.5 * $cm_w + 0.93)}]
set xR [expr {-$xL}]
track $yINP $xL -40.5
track [expr {[lindex $rowB 0] + 0.7}] 40.5 $xR
track $dD1 $xL -52.6
track $dD1 52.6 $xR
proc pin {name layer x0 y0 x1 y1} {
    box [i $x0] [i $y0] [i $x1] [i $y1]
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}
set y2 [expr {[lindex $rowB 0] + 0.7}]
pin INP metal2 $xL [expr {$yINP - 0.15}] [expr {$xL + 0.4}] [expr {$yINP + 0.15}]
pin INN metal2 [expr {$xR - 0.4}] [expr {$y2 - 0.15}] $xR [expr {$y2 + 0.15}]
pin OUTP metal2 $xL [expr {$dD1 - 0.15}] [expr {$xL + 0.4}] [expr {$dD1 + 0.15}]
pin OUTN metal2 [expr {$xR - 0.4}] [expr {$dD1 - 0.15}] $xR [expr {$dD1 + 0.15}]
foreach {name x} [list VCM 0 IBIAS $xR_ibias P1 $clock(P1) P1B $clock(P1B) P2 $clock(P2) P2B $clock(P2B)] {
    pin $name metal3 [expr {$x - 0.2}] [expr {$ytop - 0.4}] [expr {$x + 0.2}] $ytop
}
pin VDD metal1 $xVDD0 [expr {$ytop - 0.4}] $xVDD1 $ytop
pin VSS metal1 $xVSS0 0.0 $xVSS1 0.4

puts "ota1: writing ota1.gds"
gds write ota1.gds
quit -noprompt
