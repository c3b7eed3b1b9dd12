# Shared procedures of the switch rows

# Convert um to internal units of 5 nm
proc i {v} {return [expr {round($v * 200.0)}]}

# Paint a rectangle given in um
proc rect {layer x0 y0 x1 y1} {
    box [i [expr {min($x0, $x1)}]] [i [expr {min($y0, $y1)}]] [i [expr {max($x0, $x1)}]] [i [expr {max($y0, $y1)}]]
    paint $layer
}

proc via1 {x y} {rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]}
# Give every via2 a met2 pad that encloses it on both ends of the track
proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Draw a met2 track piece over the given via positions
proc seg {y args} {
    set lo [tcl::mathfunc::min {*}$args]
    set hi [tcl::mathfunc::max {*}$args]
    rect metal2 [expr {$lo - 0.14}] [expr {$y - 0.16}] [expr {$hi + 0.14}] [expr {$y + 0.16}]
}

# Draw a met3 riser from y0 to y1 with via2 on the given tracks
proc riser {x y0 y1 args} {
    rect metal3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
    foreach y $args {via2 $x $y}
}

# Place a transistor with its guard ring; NMOS rings are top-aligned, PMOS rings bottom-aligned
proc mos {name model w l x} {
    global dev yNtop yPbot
    set row [expr {[string match *nfet* $model] ? "n" : "p"}]
    set contacts [expr {$row eq "n" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    box 0 0 0 0
    magic::gencell sky130::$model $name w $w l $l nf 1 {*}$contacts
    select cell $name
    lassign [box values] bx0 by0 bx1 by1
    set height [expr {($by1 - $by0) / 200.0 - 0.36}]
    set cy [expr {$row eq "n" ? $yNtop - $height / 2 : $yPbot + $height / 2}]
    move [expr {[i $x] - ($bx0 + $bx1) / 2}] [expr {[i $cy] - ($by0 + $by1) / 2}]
    select clear
    set dev($name) [dict create row $row w $w l $l x $x \
        bot [expr {$cy - $height / 2}] top [expr {$cy + $height / 2}]]
}

# Run a source or drain strip (L or R) out to a track
proc sd {name side y} {
    global dev
    dict with dev($name) {
        set sx [expr {$side eq "L" ? $x - $l / 2 - 0.145 : $x + $l / 2 + 0.145}]
        if {$row eq "n"} {
            rect metal1 [expr {$sx - 0.115}] $y [expr {$sx + 0.115}] [expr {$bot + 0.86}]
        } else {
            rect metal1 [expr {$sx - 0.115}] [expr {$top - 0.86}] [expr {$sx + 0.115}] $y
        }
    }

    # Widen the pad on the outer side only, to keep clear of the other strip
    if {$side eq "L"} {
        rect metal1 [expr {$sx - 0.16}] [expr {$y - 0.16}] [expr {$sx + 0.13}] [expr {$y + 0.16}]
    } else {
        rect metal1 [expr {$sx - 0.13}] [expr {$y - 0.16}] [expr {$sx + 0.16}] [expr {$y + 0.16}]
    }
    via1 $sx $y
    return $sx
}

# Run the gate contact out to a track in the middle channel
proc gate {name y} {
    global dev
    dict with dev($name) {
        if {$row eq "n"} {
            rect metal1 [expr {$x - 0.115}] [expr {$top - 0.695}] [expr {$x + 0.115}] $y
        } else {
            rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$bot + 0.7}]
        }
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
    via1 $x $y
}

# Tie both outer corners of a guard ring to a supply track
proc taps {name y} {
    global dev
    dict with dev($name) {
        foreach cx [list [expr {$x - $l / 2 - 0.715}] [expr {$x + $l / 2 + 0.715}]] {
            if {$row eq "n"} {
                rect mcon [expr {$cx - 0.085}] $bot [expr {$cx + 0.085}] [expr {$bot + 0.17}]
                rect metal1 [expr {$cx - 0.16}] [expr {$y - 0.16}] [expr {$cx + 0.16}] [expr {$bot + 0.2}]
            } else {
                rect mcon [expr {$cx - 0.085}] [expr {$top - 0.17}] [expr {$cx + 0.085}] $top
                rect metal1 [expr {$cx - 0.16}] [expr {$top - 0.2}] [expr {$cx + 0.16}] [expr {$y + 0.16}]
            }
            via1 $cx $y
        }
    }
}
