# DAC unit-capacitor array

# Map the units, row 0 at the top, one letter a site:
#   P  Cd side P (DP_A, DP_B)       N  Cd side N (DN_A, DN_B)
#   p  Cdamp side P (MP_A, MP_B)    n  Cdamp side N (MN_A, MN_B)
#   .  dummy, both plates on VSS
# The inner 6 x 7 sites are point-mirrored about the centre with P and N exchanged, and each row is
# a palindrome. Cd sits on the centre, and Cdamp 1/18 of a row pitch off it because 9 is odd.
set map {
    .........
    ..NpPpN..
    .nPnpnPn.
    .NnPNPnN.
    .PpNPNpP.
    .pNpnpNp.
    ..PnNnP..
    .........
}
array set nets {P {DP_A DP_B} N {DN_A DN_B} p {MP_A MP_B} n {MN_A MN_B} . {VSS VSS}}

# Each unit is a cap_mim_m3_1 (met3 = X_A, met4 = X_B) under a cap_mim_m3_2 (met4 = X_B,
# met5 = X_A). It drops a met3 tab (X_A) and a met4 tab (X_B) across every met2 track of the channel
# below its row, and only the track that takes the via depends on the group, so every unit is wired
# alike. VSS tracks at both ends shield the signal tracks from the plates, and no group's A and B
# tracks or collectors lie side by side, so the wiring adds no A-B capacitance out of proportion to
# a group's unit count.
set tracks {VSS DP_A MP_A MN_A DN_A VSS DN_B MN_B MP_B DP_B VSS}
set collectors {DP_A MP_A MN_A DN_A VSS DN_B MN_B MP_B DP_B}
set ports {DP_A DP_B DN_A DN_B MP_A MP_B MN_A MN_B VSS}

# Dimensions in um, from a unit's centre. The pitches keep every other net's met3 and met4
# (tracks, pads, islands, neighbours) 1.34 um from a MIM, as Magic's capm.11 and cap2m.11 ask.
set px 14.8           ;# column pitch
set py 20.2           ;# row pitch
set hc 5.195          ;# half of W = L = 10.39
set hp 5.395          ;# met3/met4 plates: 0.2 beyond the MIM layers
set t0 -6.9           ;# first track's centre
set tp 0.6            ;# track pitch (met2 0.3 wide)
set tabend -13.2      ;# tabs reach past the last track
set cp 0.8            ;# collector pitch (met3 0.4 wide)

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# Paint a square contact of side s centred on x y
proc via {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
# Pick the middle one of a net's tracks
proc track {net} {
    set all [lsearch -exact -all $::tracks $net]
    return [lindex $all [expr {[llength $all] / 2}]]
}

proc unit {x y ka kb} {
    global hc hp t0 tp tabend
    # Draw cap_mim_m3_1, its met3 plate running on under the via stack
    rect metal3 [expr {$x - $hp}] [expr {$y - $hp}] [expr {$x + 7.8}] [expr {$y + $hp}]
    rect mimcap [expr {$x - $hc}] [expr {$y - $hc}] [expr {$x + $hc}] [expr {$y + $hc}]
    rect mimcc [expr {$x - 4.995}] [expr {$y - 4.995}] [expr {$x + 4.995}] [expr {$y + 4.995}]
    # Draw cap_mim_m3_2 on the shared met4 plate
    rect metal4 [expr {$x - $hp}] [expr {$y - $hp}] [expr {$x + $hp}] [expr {$y + $hp}]
    rect mimcap2 [expr {$x - $hc}] [expr {$y - $hc}] [expr {$x + $hc}] [expr {$y + $hc}]
    rect mim2cc [expr {$x - 4.995}] [expr {$y - 4.995}] [expr {$x + 4.995}] [expr {$y + 4.995}]
    rect metal5 [expr {$x - 5.115}] [expr {$y - 5.115}] [expr {$x + 5.115}] [expr {$y + 5.115}]
    # Join met5 to met3 on a met4 island
    rect metal5 [expr {$x + 5.0}] [expr {$y - 0.8}] [expr {$x + 7.86}] [expr {$y + 0.8}]
    via via4 [expr {$x + 7.15}] $y 1.18
    via via3 [expr {$x + 7.15}] $y 0.32
    # Drop the X_A tab to its track
    set ya [expr {$y + $t0 - $tp * $ka}]
    rect metal3 [expr {$x + 7.0}] [expr {$y + $tabend}] [expr {$x + 7.8}] [expr {$y - $hp}]
    via via2 [expr {$x + 7.4}] $ya 0.28
    # Drop the X_B tab to its track through a met3 pad
    set yb [expr {$y + $t0 - $tp * $kb}]
    rect metal4 [expr {$x + 4.395}] [expr {$y + $tabend}] [expr {$x + $hp}] [expr {$y - $hp}]
    rect metal3 [expr {$x + 4.645}] [expr {$yb - 0.25}] [expr {$x + 5.145}] [expr {$yb + 0.25}]
    via via3 [expr {$x + 4.895}] $yb 0.32
    via via2 [expr {$x + 4.895}] $yb 0.28
}

cellname rename (UNNAMED) dac_array
snap internal
set rows [llength $map]
set cols [string length [lindex $map 0]]
set xl [expr {-7.4 - $cp * ([llength $collectors] - 1)}]
set xr [expr {($cols - 1) * $px + 7.8}]
set ytop 6.0
set ybot [expr {-($rows - 1) * $py + $tabend}]

for {set r 0} {$r < $rows} {incr r} {
    set line [lindex $map $r]
    set y [expr {-$r * $py}]
    for {set c 0} {$c < $cols} {incr c} {
        lassign $nets([string index $line $c]) na nb
        unit [expr {$c * $px}] $y [track $na] [track $nb]
    }
    # Run the row's channel
    for {set k 0} {$k < [llength $tracks]} {incr k} {
        set yt [expr {$y + $t0 - $tp * $k}]
        rect metal2 $xl [expr {$yt - 0.15}] $xr [expr {$yt + 0.15}]
    }
}

# Join each net's tracks on a met3 collector, with its port at the top edge
for {set k 0} {$k < [llength $collectors]} {incr k} {
    set name [lindex $collectors $k]
    set xc [expr {$xl + 0.2 + $cp * $k}]
    rect metal3 [expr {$xc - 0.2}] $ybot [expr {$xc + 0.2}] $ytop
    for {set r 0} {$r < $rows} {incr r} {
        foreach t [lsearch -exact -all $tracks $name] {
            via via2 $xc [expr {-$r * $py + $t0 - $tp * $t}] 0.28
        }
    }
    box [expr {$xc - 0.2}]um [expr {$ytop - 0.4}]um [expr {$xc + 0.2}]um ${ytop}um
    label $name c metal3
    port make [expr {[lsearch $ports $name] + 1}]
    port use [expr {$name eq "VSS" ? "ground" : "signal"}]
    port class inout
}

select top cell
save dac_array
gds write dac_array
quit -noprompt
