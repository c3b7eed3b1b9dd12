# First integrator: Cint1 and its switches

load integrator
snap internal
box 0 0 0 0

# Read the procedures shared with the other switch cell
source [file join [file dirname [info script]] lib switch_rows.tcl]

# Set the switch rows and tracks
set yNtop 0.0
for {set k 1} {$k <= 6} {incr k} {set m$k [expr {0.6 + ($k - 1) * 0.5}]}
set yPbot [expr {$m6 + 0.6}]
set b1 -6.0
set b2 -6.5
set b3 -7.0
set yVSS -7.6
set yB -8.4
set t1 [expr {$yPbot + 9.48 + 0.57}]
set t2 [expr {$t1 + 0.5}]
set yVDD [expr {$t2 + 0.6}]
set xs 0.0

# Place the switches as mirror images about xs, the LVT devices in the middle
puts "integrator: placing switches"
set n sky130_fd_pr__nfet_01v8
set p sky130_fd_pr__pfet_01v8
mos XMTGP $n 4 0.15 [expr {$xs - 7.875}]
mos XMTCP $n 2 0.15 [expr {$xs - 5.825}]
mos XMNSAN ${n}_lvt 4 0.15 [expr {$xs - 3.075}]
mos XMNSH ${n}_lvt 4 0.15 [expr {$xs - 1.025}]
mos XMNCM ${n}_lvt 4 0.15 [expr {$xs + 1.025}]
mos XMNSAP ${n}_lvt 4 0.15 [expr {$xs + 3.075}]
mos XMTCN $n 2 0.15 [expr {$xs + 5.825}]
mos XMTGN $n 4 0.15 [expr {$xs + 7.875}]
mos XMPSAN ${p}_lvt 8 0.35 [expr {$xs - 3.375}]
mos XMPSH ${p}_lvt 8 0.35 [expr {$xs - 1.125}]
mos XMPCM ${p}_lvt 8 0.35 [expr {$xs + 1.125}]
mos XMPSAP ${p}_lvt 8 0.35 [expr {$xs + 3.375}]

# Tie every guard ring to its supply track
puts "integrator: wiring switches"
foreach name [array names dev] {
    taps $name [expr {[dict get $dev($name) row] eq "n" ? $yVSS : $yVDD}]
}
rect metal2 [expr {$xs - 9.8}] [expr {$yVSS - 0.2}] [expr {$xs + 9.8}] [expr {$yVSS + 0.2}]
rect metal2 [expr {$xs - 9.8}] [expr {$yVDD - 0.2}] [expr {$xs + 9.8}] [expr {$yVDD + 0.2}]

# Switch gates
foreach {name track} {XMTGP m2 XMTCP m1 XMNSAN m3 XMNSH m4 XMNCM m4 XMNSAP m3 XMTCN m1 XMTGN m2
                      XMPSAN m5 XMPSH m6 XMPCM m6 XMPSAP m5} {
    gate $name [set $track]
}
seg $m1 [expr {$xs - 5.825}] [expr {$xs + 5.825}] [expr {$xs - 5.2}]
seg $m2 [expr {$xs - 7.875}] [expr {$xs + 7.875}] [expr {$xs + 5.2}]
seg $m3 [expr {$xs - 3.075}] [expr {$xs + 3.075}] [expr {$xs + 3.6}]
seg $m4 [expr {$xs - 1.025}] [expr {$xs + 1.025}] [expr {$xs - 0.5}]
seg $m5 [expr {$xs - 3.375}] [expr {$xs + 3.375}] [expr {$xs - 2.8}]
seg $m6 [expr {$xs - 1.125}] [expr {$xs + 1.125}] [expr {$xs + 2.8}]

# Route the NMOS terminals below the row
seg $b1 [sd XMTGP R $b1] [sd XMTCP L $b1] [expr {$xs - 6.85}]
seg $b1 [sd XMNSAN L $b1] [expr {$xs - 4.3}]
seg $b1 [sd XMNSAN R $b1] [sd XMNSH L $b1] [expr {$xs - 2.05}]
seg $b1 [sd XMNSH R $b1] [sd XMNCM R $b1] [sd XMNSAP L $b1] [expr {$xs + 2.05}]
seg $b1 [sd XMNSAP R $b1] [expr {$xs + 4.3}]
seg $b1 [sd XMTCN R $b1] [sd XMTGN L $b1] [expr {$xs + 6.85}]
seg $b2 [sd XMTGP L $b2] [expr {$xs - 8.6}]
seg $b2 [sd XMTCP R $b2] [sd XMTCN L $b2] [expr {$xs + 1.3}]
seg $b2 [sd XMTGN R $b2] [expr {$xs + 8.6}]
seg $b3 [sd XMNCM L $b3] [expr {$xs + 0.255}]

# Route the PMOS terminals above the row
seg $t1 [sd XMPSAN L $t1] [expr {$xs - 4.3}]
seg $t1 [sd XMPSAN R $t1] [sd XMPSH L $t1] [expr {$xs - 2.05}]
seg $t1 [sd XMPSH R $t1] [sd XMPCM R $t1] [sd XMPSAP L $t1] [expr {$xs + 2.05}]
seg $t1 [sd XMPSAP R $t1] [expr {$xs + 4.3}]
seg $t2 [sd XMPCM L $t2] [expr {$xs + 0.255}]

# Set the capacitor arrays: 10 columns of 11 units and one more, with a pitch of 10.39 + 1.2 um
set unit 10.39
set pitch 11.59
set yA [expr {$yVDD + 3.0}]
set yC [expr {$yA + 0.6}]
set xIn [expr {$xs + 2.1}]
set span [expr {9 * $pitch + $unit}]
set height [expr {10 * $pitch + $unit}]

# Draw one side of Cint1; side is -1 for P (left) and +1 for N (right)
proc cint {side} {
    global unit pitch yA yC xIn span height xs
    set inner [expr {$xs + $side * ($xIn - $xs)}]

    # Map a distance from the inner capacitor edge to x on this side
    set xat [list apply {{side inner d} {expr {$inner + $side * $d}}} $side $inner]

    # Spread the output plates (met3, met5) over the virtual ground plate (met4)
    foreach layer {metal3 metal5} {
        rect $layer [{*}$xat -0.6] $yA [{*}$xat [expr {$span + 4.6}]] [expr {$yC + $height + 0.6}]
        rect $layer [{*}$xat [expr {$span - $unit - 0.6}]] $yA [{*}$xat [expr {$span + 4.6}]] [expr {$yC + $pitch + $height + 0.6}]
    }
    rect metal4 [{*}$xat -0.4] [expr {$yC - 0.4}] [{*}$xat [expr {$span + 0.4}]] [expr {$yC + $height + 0.4}]
    rect metal4 [{*}$xat [expr {$span - $unit - 0.4}]] [expr {$yC - 0.4}] [{*}$xat [expr {$span + 0.4}]] [expr {$yC + $pitch + $height + 0.4}]

    # Join met5 to met3 through a met4 island beyond the outer column
    rect metal4 [{*}$xat [expr {$span + 1.8}]] $yC [{*}$xat [expr {$span + 4.2}]] [expr {$yC + $height}]
    rect via3 [{*}$xat [expr {$span + 3.45}]] [expr {$yC + 0.2}] [{*}$xat [expr {$span + 4.05}]] [expr {$yC + $height - 0.2}]
    rect via4 [{*}$xat [expr {$span + 1.95}]] [expr {$yC + 0.2}] [{*}$xat [expr {$span + 3.2}]] [expr {$yC + $height - 0.2}]

    # Stack the two MIM units of every site
    set sites {}
    for {set column 0} {$column < 10} {incr column} {
        for {set row 0} {$row < 11} {incr row} {lappend sites $column $row}
    }
    lappend sites 9 11
    foreach {column row} $sites {
        set x0 [{*}$xat [expr {$column * $pitch}]]
        set x1 [{*}$xat [expr {$column * $pitch + $unit}]]
        set y0 [expr {$yC + $row * $pitch}]
        set y1 [expr {$y0 + $unit}]
        set l [expr {min($x0, $x1)}]
        set r [expr {max($x0, $x1)}]
        rect mimcap $l $y0 $r $y1
        rect mimcc [expr {$l + 0.2}] [expr {$y0 + 0.2}] [expr {$r - 0.2}] [expr {$y1 - 0.2}]
        rect mimcap2 $l $y0 $r $y1
        rect mim2cc [expr {$l + 0.2}] [expr {$y0 + 0.2}] [expr {$r - 0.2}] [expr {$y1 - 0.2}]
    }
    return [llength $sites]
}
puts "integrator: drawing Cint1P, [expr {[cint -1] / 2}] units"
puts "integrator: drawing Cint1N, [expr {[cint 1] / 2}] units"

# Drop the virtual grounds from the met4 plates to their risers
foreach side {-1 1} {
    set x [expr {$xs + $side * 8.6}]
    rect metal4 [expr {$x - 0.4}] [expr {$yA - 2.1}] [expr {$x + 0.4}] [expr {$yC}]
    rect via3 [expr {$x - 0.2}] [expr {$yA - 2.0}] [expr {$x + 0.2}] [expr {$yA - 1.6}]
}

# Carry the switch nets across the rows and into the arrays
riser [expr {$xs - 2.05}] $yB [expr {$t1 + 0.2}] $b1 $t1
riser [expr {$xs + 2.05}] $yB [expr {$t1 + 0.2}] $b1 $t1
riser [expr {$xs + 0.255}] $yB [expr {$t2 + 0.2}] $b3 $t2
riser [expr {$xs - 4.3}] $yB [expr {$yA + 0.6}] $b1 $t1
riser [expr {$xs + 4.3}] $yB [expr {$yA + 0.6}] $b1 $t1
riser [expr {$xs - 8.6}] $yB [expr {$yA - 1.5}] $b2
riser [expr {$xs + 8.6}] $yB [expr {$yA - 1.5}] $b2

# Bring the remaining ports to the bottom edge
riser [expr {$xs - 6.85}] $yB [expr {$b1 + 0.2}] $b1
riser [expr {$xs + 6.85}] $yB [expr {$b1 + 0.2}] $b1
riser [expr {$xs + 1.3}] $yB [expr {$b2 + 0.2}] $b2
riser [expr {$xs - 5.2}] $yB [expr {$m1 + 0.2}] $m1
riser [expr {$xs + 5.2}] $yB [expr {$m2 + 0.2}] $m2
riser [expr {$xs + 3.6}] $yB [expr {$m3 + 0.2}] $m3
riser [expr {$xs - 0.5}] $yB [expr {$m4 + 0.2}] $m4
riser [expr {$xs - 2.8}] $yB [expr {$m5 + 0.2}] $m5
riser [expr {$xs + 2.8}] $yB [expr {$m6 + 0.2}] $m6
riser [expr {$xs - 9.4}] $yB [expr {$yVSS + 0.2}] $yVSS
riser [expr {$xs + 9.4}] $yB [expr {$yVDD + 0.2}] $yVDD

# Give the unused clock phases a pad at the bottom edge
rect metal3 [expr {$xs - 10.8}] $yB [expr {$xs - 10.2}] [expr {$yB + 0.8}]
rect metal3 [expr {$xs + 10.2}] $yB [expr {$xs + 10.8}] [expr {$yB + 0.8}]

# Label the ports in the order of the schematic
puts "integrator: labelling ports"
set pins {
    VGP -8.6 VGN 8.6 OUTP -4.3 OUTN 4.3 MP_A 2.05 MP_B -6.85 MN_A -2.05 MN_B 6.85
    VCM 0.255 VCMI 1.3 P1 -5.2 P1B -10.5 P1D 3.6 P1DB -2.8 P2 5.2 P2B 10.5 P2D -0.5 P2DB 2.8
    VDD 9.4 VSS -9.4
}
foreach {name offset} $pins {
    set x [expr {$xs + $offset}]
    box [i [expr {$x - 0.17}]] [i $yB] [i [expr {$x + 0.17}]] [i [expr {$yB + 0.4}]]
    label $name FreeSans 0.2 0 0 0 c metal3
    port make
}

puts "integrator: writing integrator.gds"
gds write integrator.gds
quit -noprompt
