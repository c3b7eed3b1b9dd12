# DAC switches and gate drivers

load dac
snap internal
box 0 0 0 0

# Read the procedures shared with the other switch cell
source [file join [file dirname [info script]] lib switch_rows.tcl]

# Set the rows and tracks
set yNtop 0.0
for {set k 1} {$k <= 8} {incr k} {set m$k [expr {0.6 + ($k - 1) * 0.5}]}
set yPbot [expr {$m8 + 0.6}]
set b1 -6.0
set b2 -6.5
set b3 -7.0
set yVSS -7.6
set yB -8.4
set t1 [expr {$yPbot + 9.48 + 0.57}]
set t2 [expr {$t1 + 0.5}]
set yVDD [expr {$t2 + 0.6}]
set yT [expr {$yVDD + 0.8}]

for {set k 1} {$k <= 10} {incr k} {set c$k [expr {2.5 + ($k - 1) * 2.05}]}
set xs [expr {$c10 + 9.6}]
set xL [expr {$c1 - 1.6}]
set xR [expr {$xs + 8.4}]

# Place the gate drivers, one column each, NMOS below and PMOS above
puts "dac: placing devices"
set n sky130_fd_pr__nfet_01v8
set p sky130_fd_pr__pfet_01v8
foreach {k nname nw pname pw} {
    1 XMNI1 0.5 XMPI1 1.0
    2 XMNI2 0.5 XMPI2 1.0
    3 XMNAGPP 1.0 XMPAGPP 1.0
    4 XMNBGPP 1.0 XMPBGPP 1.0
    5 XMNBGNP 0.5 XMPBGNP 2.0
    6 XMNAGNP 0.5 XMPAGNP 2.0
    7 XMNAGNN 0.5 XMPAGNN 2.0
    8 XMNBGNN 0.5 XMPBGNN 2.0
    9 XMNBGPN 1.0 XMPBGPN 1.0
    10 XMNAGPN 1.0 XMPAGPN 1.0
} {
    mos $nname $n $nw 0.15 [set c$k]
    mos $pname $p $pw 0.15 [set c$k]
}

# Place the switches as mirror images about xs
mos XMTGP $n 4 0.15 [expr {$xs - 6.85}]
mos XMTCP $n 2 0.15 [expr {$xs - 4.8}]
mos XMRNP $n 2 0.15 [expr {$xs - 2.75}]
mos XMNSH ${n}_lvt 4 0.15 $xs
mos XMRNN $n 2 0.15 [expr {$xs + 2.75}]
mos XMTCN $n 2 0.15 [expr {$xs + 4.8}]
mos XMTGN $n 4 0.15 [expr {$xs + 6.85}]
mos XMRPP $p 4 0.15 [expr {$xs - 3.55}]
mos XMPSH ${p}_lvt 8 0.35 $xs
mos XMRPN $p 4 0.15 [expr {$xs + 3.55}]

# Tie every guard ring to its supply track
puts "dac: wiring"
foreach name [array names dev] {
    taps $name [expr {[dict get $dev($name) row] eq "n" ? $yVSS : $yVDD}]
}
rect metal2 $xL [expr {$yVSS - 0.2}] $xR [expr {$yVSS + 0.2}]
rect metal2 $xL [expr {$yVDD - 0.2}] $xR [expr {$yVDD + 0.2}]

# Connect the driver sources to the supplies
foreach {name side} {XMNI1 R XMNI2 L XMNBGPP R XMNBGNP L XMNAGNP R XMNAGNN L XMNBGNN R XMNBGPN L} {
    sd $name $side $yVSS
}
foreach {name side} {XMPI1 R XMPI2 L XMPAGPP R XMPBGPP L XMPAGNP R XMPAGNN L XMPBGPN R XMPAGPN L} {
    sd $name $side $yVDD
}

# Join the driver gates in each column
foreach {k track} {1 m1 2 m2 3 m3 4 m1 5 m1 6 m1 7 m1 8 m2 9 m2 10 m3} {
    set column [lindex {XMNI1 XMNI2 XMNAGPP XMNBGPP XMNBGNP XMNAGNP XMNAGNN XMNBGNN XMNBGPN XMNAGPN} [expr {$k - 1}]]
    set pcolumn [string map {XMN XMP} $column]
    gate $column [set $track]
    gate $pcolumn [set $track]
}

# Route the driver outputs below the NMOS row
set x1 [sd XMNI1 L $b1];   seg $b1 $x1 [expr {$c1 - 1.0}]
set x1 [sd XMNI2 R $b1];   seg $b1 $x1 [expr {$c2 - 0.3}]
set x1 [sd XMNAGPP L $b1]; seg $b1 $x1 [expr {$c3 - 0.77}]
seg $b1 [sd XMNAGPP R $b1] [sd XMNBGPP L $b1]
seg $b1 [sd XMNBGNP R $b1] [sd XMNAGNP L $b1] [expr {$c5 - 0.77}]
seg $b1 [sd XMNAGNN R $b1] [sd XMNBGNN L $b1] [expr {$c8 + 0.77}]
seg $b1 [sd XMNBGPN R $b1] [sd XMNAGPN L $b1]
set x1 [sd XMNAGPN R $b1]; seg $b1 $x1 [expr {$c10 + 0.77}]

# Route the driver outputs above the PMOS row
set x1 [sd XMPI1 L $t1]; seg $t1 $x1 [expr {$c1 - 1.0}]
set x1 [sd XMPI2 R $t1]; seg $t1 $x1 [expr {$c2 - 0.3}]
seg $t1 [sd XMPAGPP L $t1] [sd XMPBGPP R $t1] [expr {$c3 - 0.77}]
set x1 [sd XMPBGNP L $t1]; seg $t1 $x1 [expr {$c5 - 0.77}]
seg $t1 [sd XMPBGNP R $t1] [sd XMPAGNP L $t1]
seg $t1 [sd XMPAGNN R $t1] [sd XMPBGNN L $t1]
set x1 [sd XMPBGNN R $t1]; seg $t1 $x1 [expr {$c8 + 0.77}]
seg $t1 [sd XMPBGPN L $t1] [sd XMPAGPN R $t1] [expr {$c10 + 0.77}]

# Carry the driver outputs across the rows
riser [expr {$c1 - 1.0}] [expr {$b1 - 0.2}] [expr {$t1 + 0.2}] $b1 $m2 $t1
riser [expr {$c2 - 0.3}] [expr {$b1 - 0.2}] [expr {$t1 + 0.2}] $b1 $m1 $t1
riser [expr {$c3 - 0.77}] [expr {$b1 - 0.2}] [expr {$t1 + 0.2}] $b1 $m6 $t1
riser [expr {$c5 - 0.77}] [expr {$b1 - 0.2}] [expr {$t1 + 0.2}] $b1 $m4 $t1
riser [expr {$c8 + 0.77}] [expr {$b1 - 0.2}] [expr {$t1 + 0.2}] $b1 $m5 $t1
riser [expr {$c10 + 0.77}] [expr {$b1 - 0.2}] [expr {$t1 + 0.2}] $b1 $m8 $t1

# Lay the gate tracks of the middle channel
seg $m1 $c1 [expr {$c1 + 0.55}]
seg $m1 [expr {$c2 - 0.3}] $c4 $c5
seg $m1 $c6 $c7 [expr {$c6 + 0.79}]
seg $m2 [expr {$c1 - 1.0}] $c2 $c8 $c9
seg $m3 $c3 $c10 [expr {$c3 + 0.55}]
seg $m4 [expr {$c5 - 0.77}] [expr {$xs - 2.75}]
seg $m5 [expr {$c8 + 0.77}] [expr {$xs + 2.75}]
seg $m6 [expr {$c3 - 0.77}] [expr {$xs - 3.55}]
seg $m8 [expr {$c10 + 0.77}] [expr {$xs + 3.55}]
seg $m1 [expr {$xs - 4.8}] [expr {$xs + 4.8}] [expr {$xs + 5.35}]
seg $m2 [expr {$xs - 6.85}] [expr {$xs + 6.85}] [expr {$xs - 7.4}]

# Switch gates
foreach {name track} {XMTGP m2 XMTCP m1 XMRNP m4 XMNSH m3 XMRNN m5 XMTCN m1 XMTGN m2 XMRPP m6 XMPSH m7 XMRPN m8} {
    gate $name [set $track]
}

# Step P2D up one track and P2DB down one, to keep their via2 off the via1
seg $m3 $xs
seg $m4 $xs
rect metal2 [expr {$xs - 0.13}] $m3 [expr {$xs + 0.13}] $m4
seg $m7 $xs
seg $m6 $xs
rect metal2 [expr {$xs - 0.13}] $m6 [expr {$xs + 0.13}] $m7

# Route the switch terminals below the NMOS row
seg $b1 [sd XMTGP R $b1] [sd XMTCP L $b1] [expr {$xs - 5.825}]
seg $b1 [sd XMRNP R $b1] [sd XMNSH L $b1] [expr {$xs - 1.4}]
seg $b1 [sd XMNSH R $b1] [sd XMRNN L $b1] [expr {$xs + 1.4}]
seg $b1 [sd XMTCN R $b1] [sd XMTGN L $b1] [expr {$xs + 5.825}]
set x1 [sd XMTGP L $b2]; seg $b2 $x1 [expr {$xs - 7.62}]
set x1 [sd XMTGN R $b2]; seg $b2 $x1 [expr {$xs + 7.62}]
seg $b2 [sd XMTCP R $b2] [sd XMTCN L $b2] [expr {$xs - 3.4}]
seg $b3 [sd XMRNP L $b3] [sd XMRNN R $b3] [expr {$xs + 3.4}]

# Route the switch terminals above the PMOS row
seg $t1 [sd XMRPP R $t1] [sd XMPSH L $t1] [expr {$xs - 1.4}]
seg $t1 [sd XMPSH R $t1] [sd XMRPN L $t1] [expr {$xs + 1.4}]
seg $t2 [sd XMRPP L $t2] [sd XMRPN R $t2] [expr {$xs - 4.4}]

# Bring the ports to the top and bottom edges
riser [expr {$c1 + 0.55}] [expr {$m1 - 0.2}] $yT $m1
riser [expr {$c3 + 0.55}] [expr {$m3 - 0.2}] $yT $m3
riser [expr {$c6 + 0.79}] [expr {$m1 - 0.2}] $yT $m1
riser [expr {$xs + 5.35}] [expr {$m1 - 0.2}] $yT $m1
riser [expr {$xs - 7.4}] [expr {$m2 - 0.2}] $yT $m2
riser $xs [expr {$m6 - 0.2}] $yT $m6
riser [expr {$xs - 1.4}] [expr {$b1 - 0.2}] $yT $b1 $t1
riser [expr {$xs + 1.4}] [expr {$b1 - 0.2}] $yT $b1 $t1
riser [expr {$xs - 4.4}] [expr {$t2 - 0.2}] $yT $t2
riser $xs $yB [expr {$m4 + 0.2}] $m4
riser [expr {$xs - 5.825}] $yB [expr {$b1 + 0.2}] $b1
riser [expr {$xs + 5.825}] $yB [expr {$b1 + 0.2}] $b1
riser [expr {$xs - 7.62}] $yB [expr {$b2 + 0.2}] $b2
riser [expr {$xs + 7.62}] $yB [expr {$b2 + 0.2}] $b2
riser [expr {$xs - 3.4}] $yB [expr {$b2 + 0.2}] $b2
riser [expr {$xs + 3.4}] $yB [expr {$b3 + 0.2}] $b3

# Give the unused clock phases a pad at the top edge
rect metal3 [expr {$xs + 6.3}] [expr {$yT - 0.8}] [expr {$xs + 6.9}] $yT
rect metal3 [expr {$xs + 7.3}] [expr {$yT - 0.8}] [expr {$xs + 7.9}] $yT

# Label the ports in the order of the schematic
puts "dac: labelling ports"
set top [list [expr {$yT - 0.4}] $yT metal3]
set bottom [list $yB [expr {$yB + 0.4}] metal3]
set pins [dict create \
    BIT [list [expr {$c1 + 0.55}] {*}$top] \
    VREFP [list [expr {$xs - 4.4}] {*}$top] \
    VREFN [list [expr {$xs + 3.4}] {*}$bottom] \
    VCMI [list [expr {$xs - 3.4}] {*}$bottom] \
    VGP [list [expr {$xs - 7.62}] {*}$bottom] \
    VGN [list [expr {$xs + 7.62}] {*}$bottom] \
    DP_A [list [expr {$xs - 1.4}] {*}$top] \
    DP_B [list [expr {$xs - 5.825}] {*}$bottom] \
    DN_A [list [expr {$xs + 1.4}] {*}$top] \
    DN_B [list [expr {$xs + 5.825}] {*}$bottom] \
    P1 [list [expr {$xs + 5.35}] {*}$top] \
    P1B [list [expr {$xs + 6.6}] {*}$top] \
    P1D [list [expr {$c3 + 0.55}] {*}$top] \
    P1DB [list [expr {$c6 + 0.79}] {*}$top] \
    P2 [list [expr {$xs - 7.4}] {*}$top] \
    P2B [list [expr {$xs + 7.6}] {*}$top] \
    P2D [list $xs {*}$bottom] \
    P2DB [list $xs {*}$top] \
    VDD [list [expr {$xL + 0.17}] [expr {$yVDD - 0.2}] [expr {$yVDD + 0.2}] metal2] \
    VSS [list [expr {$xL + 0.17}] [expr {$yVSS - 0.2}] [expr {$yVSS + 0.2}] metal2]]
dict for {name pin} $pins {
    lassign $pin x y0 y1 layer
    box [i [expr {$x - 0.17}]] [i $y0] [i [expr {$x + 0.17}]] [i $y1]
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}

puts "dac: writing dac.gds"
gds write dac.gds
quit -noprompt
