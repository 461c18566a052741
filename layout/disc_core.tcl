set ::allpass_standalone 0
set ::gilbert_standalone 0
source layout/allpass.tcl
source layout/gilbert.tcl

proc draw_disc_core {} {
    draw_allpass
    draw_gilbert

    set rect {{layer x1 y1 x2 y2} {
        box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
            [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
        paint $layer
    }}
    set via {{kind x y} {
        switch $kind {
            via1 {set layers {m1 m2}; set cut 0.26; set pad 0.32}
            via2 {set layers {m2 m3}; set cut 0.28; set pad 0.37}
        }
        foreach layer [concat $layers $kind] {
            set h [expr {$layer eq $kind ? $cut / 2.0 : ($layer eq "m3" ? 0.25 : $pad / 2.0)}]
            box values [format %.3fum [expr {$x - $h}]] [format %.3fum [expr {$y - $h}]] \
                [format %.3fum [expr {$x + $h}]] [format %.3fum [expr {$y + $h}]]
            paint $layer
        }
    }}
    set pin {{name layer x1 y1 x2 y2 {order 0}} {
        box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        paint $layer
        label $name c $layer
        if {$order > 0} {port make $order}
    }}

    box values 0 0 0 0
    cellname create disc_core
    load disc_core
    select top cell

    # lattice axis on the rf pair's shield, multiplier to its right
    set lattice_y -8.1
    set multiplier_x 106.1
    box position 0um ${lattice_y}um
    select cell [getcell allpass]
    identify lattice
    box position ${multiplier_x}um 0um
    select cell [getcell gilbert]
    identify multiplier
    select clear

    # lattice outputs to the rf pair, converging symmetrically about the shield
    set jog_x 104.1
    set via_x [expr {$multiplier_x - 0.4}]
    foreach {net y_out y_rf} {APP 15.25 12.7 APN 8.75 11.3} {
        apply $rect m3 102.6 [expr {$y_out - 0.25}] [expr {$jog_x + 0.5}] [expr {$y_out + 0.25}]
        apply $rect m3 $jog_x $y_out [expr {$jog_x + 0.5}] $y_rf
        apply $rect m3 $jog_x [expr {$y_rf - 0.2}] [expr {$via_x + 0.25}] [expr {$y_rf + 0.2}]
        apply $via via2 $via_x $y_rf
        apply $rect m2 [expr {$via_x - 0.2}] [expr {$y_rf - 0.2}] [expr {$multiplier_x + 0.5}] [expr {$y_rf + 0.2}]
        box values [format %.3fum [expr {$jog_x + 0.5}]] [format %.3fum [expr {$y_rf - 0.2}]] \
            [format %.3fum [expr {$jog_x + 1.0}]] [format %.3fum [expr {$y_rf + 0.2}]]
        label $net c metal3
    }
    apply $rect m3 102.6 11.8 [expr {$via_x - 0.6}] 12.2

    # lo pair over the lattice, from the left edge to the multiplier's lo pins
    set left -4.0
    set column(INP) -3.0
    set column(INN) -2.0
    set channel(INP) 33.4
    set channel(INN) 32.4
    set drop(INP) 105.5
    set drop(INN) 104.7
    set lo(INP) 24.7
    set lo(INN) 23.8
    set lattice_pin(INP) [expr {17.1 + $lattice_y}]
    set lattice_pin(INN) [expr {23.1 + $lattice_y}]
    foreach net {INP INN} order {3 4} {
        set x $column($net)
        apply $rect m2 [expr {$x - 0.2}] $lattice_pin($net) [expr {$x + 0.2}] [expr {$channel($net) + 0.2}]
        apply $via via1 $x $lattice_pin($net)
        apply $rect m1 $x [expr {$lattice_pin($net) - 0.2}] 1.0 [expr {$lattice_pin($net) + 0.2}]
        apply $rect m2 [expr {$x - 0.2}] [expr {$channel($net) - 0.2}] [expr {$drop($net) + 0.2}] [expr {$channel($net) + 0.2}]
        apply $rect m2 [expr {$drop($net) - 0.2}] [expr {$lo($net) - 0.2}] [expr {$drop($net) + 0.2}] [expr {$channel($net) + 0.2}]
        apply $rect m2 [expr {$drop($net) - 0.2}] [expr {$lo($net) - 0.2}] [expr {$multiplier_x + 0.5}] [expr {$lo($net) + 0.2}]
        apply $pin $net m1 $left [expr {$lattice_pin($net) - 0.2}] 1.0 [expr {$lattice_pin($net) + 0.2}] $order
    }

    # supplies joined in the gap
    set top [expr {$lattice_y + 39.0}]
    apply $rect m1 102.1 [expr {$top - 0.8}] 104.1 51.0
    apply $rect m1 102.1 49.4 [expr {$multiplier_x + 1.0}] 51.0
    apply $rect m1 102.1 $lattice_y 104.6 [expr {$lattice_y + 0.8}]
    apply $rect m1 103.6 $lattice_y 104.6 1.6
    apply $rect m1 103.6 0 [expr {$multiplier_x + 1.0}] 1.6

    # bias channel under the lattice and the multiplier
    set bottom [expr {$lattice_y - 3.0}]
    set bias_y [expr {$lattice_y - 2.0}]
    set bias_x(lattice) 45.7
    set bias_x(multiplier) [expr {$multiplier_x + 13.11}]
    apply $rect m2 [expr {$bias_x(lattice) - 0.15}] $bias_y [expr {$bias_x(lattice) + 0.15}] [expr {$lattice_y + 0.5}]
    apply $rect m2 [expr {$bias_x(multiplier) - 0.2}] $bias_y [expr {$bias_x(multiplier) + 0.2}] 0.4
    apply $rect m2 [expr {$bias_x(lattice) - 0.15}] [expr {$bias_y - 0.2}] [expr {$bias_x(multiplier) + 0.2}] [expr {$bias_y + 0.2}]
    apply $pin NBIAS m2 [expr {$bias_x(lattice) - 0.15}] $bottom [expr {$bias_x(lattice) + 0.15}] $bias_y 9

    # trim pins down to the edge
    foreach net {TRIM2 TRIM1 TRIM0 TRIMH} x {20.93 26.43 31.93 37.43} order {5 6 7 8} {
        apply $pin $net m2 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$lattice_y + 0.5}] $order
    }

    # remaining ports on the children's own pins
    set right [expr {$multiplier_x + 60.2}]
    apply $pin VDD m1 102.1 49.4 104.1 51.0 1
    apply $pin VSS m1 103.6 $lattice_y 104.6 1.6 2
    apply $pin OUTP m4 [expr {$right - 0.5}] 0.5 $right 1.1 10
    apply $pin OUTN m4 [expr {$right - 0.5}] 49.9 $right 50.5 11

    select clear
    box values 0 0 0 0
}

if {![info exists ::disc_core_standalone]} {
    set ::disc_core_standalone 1
}
if {$::disc_core_standalone} {
    drc off
    draw_disc_core
    file mkdir build/layout
    gds write build/layout/disc_core.gds
    quit -noprompt
}
