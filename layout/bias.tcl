# Bias mirror layout

# Width per finger and length, shared by the diode and the outputs.
# Each drain strip serves the two fingers beside it, so every device needs an even finger count.
# Fingers of 1 um give ten to the diode and four to each output.
set finger_w 1.0
set finger_l 4.0

# Assign the finger pairs from left to right, each pair around its own drain strip.
# Every output pair sits between diode pairs, and the order is a palindrome, so every device
# is centred on the row.
set order {XM1 XMD XM2 XMD XM3 XMD XM3 XMD XM2 XMD XM1}

load bias
snap internal
box 0 0 0 0

# Read the procedures shared with the switch cells
source [file join [file dirname [info script]] lib switch_rows.tcl]

# Place one row of fingers, with a dummy at each end
puts "bias: placing [llength $order] finger pairs and two dummies"
set nf [expr {2 * [llength $order] + 2}]
magic::gencell sky130::sky130_fd_pr__nfet_01v8 XM w $finger_w l $finger_l nf $nf guard 0 topc 1 botc 0
select cell XM
lassign [box values] bx0 by0 bx1 by1
set def [instance list celldef]
select clear

# Read the strip and gate contact extents from the generated cell
load $def
select top cell
lassign [box values] cx0 cy0
foreach layer {ndiffc polycont} {
    select clear
    box values -2000000 -2000000 2000000 2000000
    select area $layer
    set extent($layer) [lmap v [select bbox] {expr {$v / 200.0}}]
}
load bias
set dx [expr {($bx0 - $cx0) / 200.0}]
set dy [expr {($by0 - $cy0) / 200.0}]
lassign $extent(ndiffc) sx0 sy0 sx1 sy1
set pitch [expr {($sx1 - $sx0 - 0.17) / $nf}]
set xS0 [expr {$sx0 + 0.085 + $dx}]
set yBot [expr {$sy0 + $dy}]
set yTop [expr {$sy1 + $dy}]
set yGate0 [expr {[lindex $extent(polycont) 1] + $dy - 0.03}]
set yGate1 [expr {[lindex $extent(polycont) 3] + $dy + 0.03}]

proc sx {k} {global xS0 pitch; return [expr {$xS0 + $k * $pitch}]}
proc gx {f} {global xS0 pitch; return [expr {$xS0 + ($f + 0.5) * $pitch}]}

# Set the tracks below the row and the tap ring around it
set tracks {XM1 -1.3 XM2 -1.9 XM3 -2.5}
set yRailB -3.3
set yRailT [expr {$yGate1 + 0.75}]
set xRingL [expr {[sx 0] - 1.0}]
set xRingR [expr {[sx $nf] + 1.0}]

# Run strip k down to a track and drop a via there
proc drain {k y} {
    global yBot
    set x [sx $k]
    rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$yBot + 0.2}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
    rect metal2 [expr {$x - 0.17}] [expr {$y - 0.15}] [expr {$x + 0.17}] [expr {$y + 0.15}]
    via1 $x $y
    return $x
}

# Run strip k down onto the VSS rail
proc ground {k} {
    global yBot yRailB
    set x [sx $k]
    rect metal1 [expr {$x - 0.115}] $yRailB [expr {$x + 0.115}] [expr {$yBot + 0.2}]
}

# Raise strip k into the gate bar above it
proc diode {k} {
    global yTop yGate0
    set x [sx $k]
    rect metal1 [expr {$x - 0.115}] [expr {$yTop - 0.2}] [expr {$x + 0.115}] [expr {$yGate0 + 0.1}]
}

# Draw a p-tap strip with contacts and local interconnect
proc ptap {x0 y0 x1 y1} {
    rect psubdiff $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        set ym [expr {($y0 + $y1) / 2.0}]
        rect psubdiffcont [expr {$x0 + 0.15}] [expr {$ym - 0.085}] [expr {$x1 - 0.15}] [expr {$ym + 0.085}]
        rect locali [expr {$x0 + 0.07}] [expr {$ym - 0.085}] [expr {$x1 - 0.07}] [expr {$ym + 0.085}]
    } else {
        set xm [expr {($x0 + $x1) / 2.0}]
        rect psubdiffcont [expr {$xm - 0.085}] [expr {$y0 + 0.6}] [expr {$xm + 0.085}] [expr {$y1 - 0.6}]
        rect locali [expr {$xm - 0.085}] [expr {$y0 + 0.07}] [expr {$xm + 0.085}] [expr {$y1 - 0.07}]
    }
}

# Wire the pairs: sources on the odd strips, drains on the even ones
puts "bias: wiring"
for {set k 1} {$k < $nf} {incr k 2} {ground $k}
set at(XM1) {}
set at(XM2) {}
set at(XM3) {}
set pair 0
foreach name $order {
    set k [expr {2 * $pair + 2}]
    if {$name eq "XMD"} {
        diode $k
    } else {
        lappend at($name) [drain $k [dict get $tracks $name]]
    }
    incr pair
}
dict for {name y} $tracks {seg $y $xRingL {*}$at($name)}

# Join the active gates in one bar, which carries IBIAS
rect metal1 [expr {[gx 1] - $finger_l / 2 + 0.02}] $yGate0 [expr {[gx [expr {$nf - 2}]] + $finger_l / 2 - 0.02}] $yGate1

# Tie each dummy's gate and outer strip to VSS
ground 0
ground $nf
foreach {k f} [list 0 0 $nf [expr {$nf - 1}]] {
    rect metal1 [expr {min([sx $k] - 0.115, [gx $f])}] [expr {$yTop - 0.2}] [expr {max([sx $k] + 0.115, [gx $f])}] [expr {$yGate0 + 0.1}]
}

# Surround the row with a p-tap ring, with met1 on the long sides
puts "bias: tap ring"
ptap [expr {$xRingL - 0.25}] [expr {$yRailB - 0.25}] [expr {$xRingR + 0.25}] [expr {$yRailB + 0.25}]
ptap [expr {$xRingL - 0.25}] [expr {$yRailT - 0.25}] [expr {$xRingR + 0.25}] [expr {$yRailT + 0.25}]
ptap [expr {$xRingL - 0.25}] [expr {$yRailB - 0.25}] [expr {$xRingL + 0.25}] [expr {$yRailT + 0.25}]
ptap [expr {$xRingR - 0.25}] [expr {$yRailB - 0.25}] [expr {$xRingR + 0.25}] [expr {$yRailT + 0.25}]
foreach y [list $yRailB $yRailT] {
    rect metal1 [expr {$xRingL - 0.25}] [expr {$y - 0.25}] [expr {$xRingR + 0.25}] [expr {$y + 0.25}]
    rect viali [expr {$xRingL + 0.1}] [expr {$y - 0.085}] [expr {$xRingR - 0.1}] [expr {$y + 0.085}]
}

# Label the ports in the order of the schematic
puts "bias: labelling ports"
foreach {name x y layer} [list \
    IBIAS [gx 1] [expr {($yGate0 + $yGate1) / 2.0}] metal1 \
    IB1 $xRingL [dict get $tracks XM1] metal2 \
    IB2 $xRingL [dict get $tracks XM2] metal2 \
    IB3 $xRingL [dict get $tracks XM3] metal2 \
    VSS $xRingL $yRailB metal1] {
    box [i [expr {$x - 0.1}]] [i [expr {$y - 0.1}]] [i [expr {$x + 0.1}]] [i [expr {$y + 0.1}]]
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}

puts "bias: [format %.2f [expr {$xRingR - $xRingL + 0.5}]] um by [format %.2f [expr {$yRailT - $yRailB + 0.5}]] um"
puts "bias: writing bias.gds"
gds write bias.gds
quit -noprompt
