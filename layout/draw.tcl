proc draw_rect {layer x1 y1 x2 y2} {
    set corners [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    box values {*}[lmap value $corners {format %.3fum $value}]
    paint $layer
}

# pads first, then the cut, so that the via type wins
proc draw_via {kind x y} {
    switch $kind {
        via1 { set pads {metal1 0.13 0.16 metal2 0.16 0.13}; set cut 0.13 }
        via2 { set pads {metal2 0.2 0.2 metal3 0.2 0.2}; set cut 0.14 }
        via3 { set pads {metal3 0.25 0.25 metal4 0.25 0.25}; set cut 0.16 }
    }
    foreach {layer half_x half_y} [concat $pads [list $kind $cut $cut]] {
        box values [format %.3fum [expr {$x - $half_x}]] [format %.3fum [expr {$y - $half_y}]] \
            [format %.3fum [expr {$x + $half_x}]] [format %.3fum [expr {$y + $half_y}]]
        paint $layer
    }
}

# each device cell is renamed after generation, or copied when another script made the
# same device first, so that neither script's cells change name under it
proc draw_device {top name device parameters} {
    set before [cellname list allcells]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device ${top}_new {*}$parameters
    select cell ${top}_new
    set generated [instance list celldef ${top}_new]
    delete
    if {$generated in $before} {
        load $generated
        flatten $name
        load $top
    } else {
        cellname rename $generated $name
    }
}

proc draw_place {cell name x y orientation} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
}

# half width and half height of a device cell, in um
proc draw_half_size {top cell} {
    load $cell
    select top cell
    set saved [units]
    units microns
    lassign [select bbox] x1 y1 x2 y2
    units {*}$saved
    load $top
    list [expr {($x2 - $x1) / 2.0}] [expr {($y2 - $y1) / 2.0}]
}

# ptap strip, contacts kept clear of the ends
proc draw_tap {x1 y1 x2 y2} {
    foreach layer {psubdiff locali metal1} {
        box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
        paint $layer
    }
    if {$x2 - $x1 > $y2 - $y1} {
        set contacts [list psc $x1 [expr {$y1 + 0.12}] $x2 [expr {$y1 + 0.29}] \
            mcon $x1 [expr {$y1 + 0.55}] $x2 [expr {$y1 + 0.72}]]
        set inset {1.0 0}
    } else {
        set contacts [list psc [expr {$x1 + 0.12}] $y1 [expr {$x1 + 0.29}] $y2 \
            mcon [expr {$x1 + 0.55}] $y1 [expr {$x1 + 0.72}] $y2]
        set inset {0 1.0}
    }
    lassign $inset inset_x inset_y
    foreach {layer a b c d} $contacts {
        box values [format %.3fum [expr {$a + $inset_x}]] [format %.3fum [expr {$b + $inset_y}]] \
            [format %.3fum [expr {$c - $inset_x}]] [format %.3fum [expr {$d - $inset_y}]]
        paint $layer
    }
}

# labels on metal in the top cell, numbered as ports in the order their names first appear
proc draw_pins {pins} {
    set order {}
    foreach {name layer x1 y1 x2 y2} $pins {
        if {![dict exists $order $name]} {
            dict set order $name [expr {[dict size $order] + 1}]
        }
        box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        label $name c $layer
        port make [dict get $order $name]
    }
}

# a cell drawn alone is written to build/layout and magic quits
proc draw_standalone {name} {
    drc off
    draw_$name
    file mkdir build/layout
    gds write build/layout/$name.gds
    quit -noprompt
}
