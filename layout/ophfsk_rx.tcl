foreach name {preamp bias disc_core bbfilter slicer} {
    set ::${name}_standalone 0
}
foreach name {preamp bias disc_core bbfilter slicer} {
    source layout/$name.tcl
}

# bounding box of a drawn cell, in its own um
proc cell_box {cell} {
    load $cell
    select top cell
    set bounds [select bbox]
    select clear
    return $bounds
}

# a pin's rectangle in its cell's own um; findlabel leaves the box alone when the label is missing
proc cell_pin {cell name} {
    load $cell
    select top cell
    select clear
    box values -1000um -1000um -1000um -1000um
    findlabel $name
    set pin [box values]
    if {[lindex $pin 0] == -1000} {
        error "cell $cell has no label $name"
    }
    return $pin
}

# lower right corner of a net's metal2 in a leaf cell: the net's east edge, and the lowest metal2
# met on that edge inside the net's extent
proc net_corner {cell name} {
    cell_pin $cell $name
    select net
    lassign [select bbox] left bottom right top
    select clear
    box values [format %.3fum [expr {$right - 0.01}]] [format %.3fum $bottom] \
        [format %.3fum $right] [format %.3fum $top]
    select area metal2
    set found [select bbox]
    select clear
    if {$found eq "" || [lindex $found 2] != $right} {
        error "net $name of $cell does not end east on metal2"
    }
    list $right [lindex $found 1]
}

# a point of a child placed at origin x y, for the orientations used here
proc to_parent {orientation x y point} {
    lassign $point u v
    switch $orientation {
        0 { list [expr {$x + $u}] [expr {$y + $v}] }
        90 { list [expr {$x + $v}] [expr {$y - $u}] }
        180 { list [expr {$x - $u}] [expr {$y - $v}] }
    }
}

proc rect_to_parent {orientation x y rect} {
    lassign $rect x1 y1 x2 y2
    lassign [to_parent $orientation $x $y [list $x1 $y1]] a b
    lassign [to_parent $orientation $x $y [list $x2 $y2]] c d
    list [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]
}

proc rect_middle {rect} {
    lassign $rect x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

# via4 with its metal4 and metal5 pads
proc draw_via4 {x y} {
    draw_rect metal4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    draw_rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    draw_rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# stacked vias from metal1 up to metal4 (or metal5)
proc draw_stack {x y {top 4}} {
    draw_via via1 $x $y
    draw_via via2 $x $y
    draw_via via3 $x $y
    if {$top == 5} {
        draw_via4 $x $y
    }
}

proc draw_ophfsk_rx {} {
    if {[cellname list exists ophfsk_rx]} {
        error "cell ophfsk_rx already exists in this session"
    }
    draw_preamp
    draw_bias
    draw_disc_core
    draw_bbfilter
    draw_slicer
    units microns

    set rect {args {draw_rect {*}$args}}
    set via {args {draw_via {*}$args}}
    set place {args {draw_place {*}$args}}

    # leaf outlines and pins, each in its own um
    foreach cell {preamp bias disc_core bbfilter slicer} {
        set box($cell) [cell_box $cell]
    }
    foreach {cell names} {
        preamp {VDD VSS INP INN OUTP OUTN}
        bias {VDD VSS IBIAS NBIAS VCMI}
        disc_core {VDD VSS INP INN OUTP OUTN NBIAS TRIM2 TRIM1 TRIM0 TRIMH APP APN}
        bbfilter {VSS INP INN OUTP OUTN}
        slicer {VDD VSS INP INN CLK DATA}
    } {
        foreach name $names {
            set pin($cell,$name) [cell_pin $cell $name]
        }
    }
    # the bias nets enter the preamp from below, at the foot of their east metal2
    set corner(VCMI) [net_corner preamp VCMI]
    set corner(NBIAS) [net_corner preamp NBIAS]

    box values 0 0 0 0
    cellname create ophfsk_rx
    load ophfsk_rx
    select top cell

    # floorplan: supply rails on metal5, cells kept clear of the rails and of each other
    set rail 3.0
    set rail_gap 1.6
    set clearance 1.2
    set gap(core) 6.0
    set gap(filter) 2.5
    set gap(slicer) 3.0
    set vss_low 0.0
    set vss_high $rail
    set vdd_low [expr {$vss_high + $rail_gap}]
    set vdd_high [expr {$vdd_low + $rail}]

    # bias turned over, so that its VSS rail meets the preamp's and its VDD rail faces the south rails;
    # its VCMI pin then faces west, under the preamp's VCMI riser
    lassign $box(preamp) px1 py1 px2 py2
    lassign $box(bias) bx1 by1 bx2 by2
    set riser(VCMI) [expr {[lindex $corner(VCMI) 0] - 0.2 - $px1}]
    set bias_x [expr {$riser(VCMI) + 1.1 + [lindex $pin(bias,VCMI) 2]}]
    set bias_y [expr {$vdd_high + $clearance + $by2}]
    set bias_top [expr {$bias_y - $by1}]

    set preamp_x [expr {-$px1}]
    set preamp_y [expr {$bias_top + $clearance - $py1}]
    set preamp_right [expr {$preamp_x + $px2}]

    foreach name {OUTP OUTN INP INN VDD VSS} {
        set at(preamp,$name) [rect_to_parent 0 $preamp_x $preamp_y $pin(preamp,$name)]
    }
    set pre_middle [expr {([lindex [rect_middle $at(preamp,OUTP)] 1] + [lindex [rect_middle $at(preamp,OUTN)] 1]) / 2.0}]

    # core on the pre pair's axis
    lassign $box(disc_core) cx1 cy1 cx2 cy2
    set core_x [expr {$preamp_right + $gap(core) - $cx1}]
    set core_in [expr {([lindex [rect_middle $pin(disc_core,INP)] 1] + [lindex [rect_middle $pin(disc_core,INN)] 1]) / 2.0}]
    set core_y [expr {$pre_middle - $core_in}]
    foreach name {VDD VSS INP INN OUTP OUTN NBIAS TRIM2 TRIM1 TRIM0 TRIMH APP APN} {
        set at(core,$name) [rect_to_parent 0 $core_x $core_y $pin(disc_core,$name)]
    }
    set core_right [expr {$core_x + $cx2}]

    # filter on the mix pair's axis
    lassign $box(bbfilter) fx1 fy1 fx2 fy2
    set filter_x [expr {$core_right + $gap(filter) - $fx1}]
    set mix_middle [expr {([lindex [rect_middle $at(core,OUTP)] 1] + [lindex [rect_middle $at(core,OUTN)] 1]) / 2.0}]
    set filter_in [expr {([lindex [rect_middle $pin(bbfilter,INP)] 1] + [lindex [rect_middle $pin(bbfilter,INN)] 1]) / 2.0}]
    set filter_y [expr {$mix_middle - $filter_in}]
    foreach name {VSS INP INN OUTP OUTN} {
        set at(filter,$name) [rect_to_parent 0 $filter_x $filter_y $pin(bbfilter,$name)]
    }
    set filter_right [expr {$filter_x + $fx2}]

    # slicer turned a quarter clockwise, inputs facing the filter and the clock the east edge
    lassign $box(slicer) sx1 sy1 sx2 sy2
    set slicer_x [expr {$filter_right + $gap(slicer) - $sy1}]
    set bb_middle [expr {([lindex [rect_middle $at(filter,OUTP)] 1] + [lindex [rect_middle $at(filter,OUTN)] 1]) / 2.0}]
    set slicer_in [expr {-([lindex [rect_middle $pin(slicer,INP)] 0] + [lindex [rect_middle $pin(slicer,INN)] 0]) / 2.0}]
    set slicer_y [expr {$bb_middle - $slicer_in}]
    foreach name {VDD VSS INP INN CLK DATA} {
        set at(slicer,$name) [rect_to_parent 90 $slicer_x $slicer_y $pin(slicer,$name)]
    }
    set slicer_right [expr {$slicer_x + $sy2}]
    set slicer_low [expr {$slicer_y - $sx2}]
    set slicer_high [expr {$slicer_y - $sx1}]

    # north rail over the highest cell, east edge past the east supply strap and the pin stubs
    set row_top [expr {max($preamp_y + $py2, $core_y + $cy2, $filter_y + $fy2, $slicer_high)}]
    set north_low [expr {$row_top + $clearance}]
    set north_high [expr {$north_low + $rail}]
    set strap_left [expr {$slicer_right + 1.5}]
    set strap_right [expr {$strap_left + 2.0}]
    set east [expr {$strap_right + 1.5}]

    apply $place preamp preamp $preamp_x $preamp_y 0
    apply $place bias bias $bias_x $bias_y 180
    apply $place disc_core core $core_x $core_y 0
    apply $place bbfilter filter $filter_x $filter_y 0
    apply $place slicer slicer $slicer_x $slicer_y 90
    select clear

    # supply rails, the south VDD rail joined to the north one beyond the slicer
    apply $rect metal5 0 $vss_low $east $vss_high
    apply $rect metal5 0 $vdd_low $strap_right $vdd_high
    apply $rect metal5 0 $north_low $east $north_high
    apply $rect metal5 $strap_left $vdd_low $strap_right $north_high
    set vss_tap [expr {($vss_low + $vss_high) / 2.0}]
    set vdd_tap [expr {($vdd_low + $vdd_high) / 2.0}]
    set north_tap [expr {($north_low + $north_high) / 2.0}]

    # bias and preamp share their VSS rails across the gap
    set bias_vss [rect_to_parent 180 $bias_x $bias_y $pin(bias,VSS)]
    set bias_left [expr {$bias_x - $bx2}]
    set bias_right [expr {$bias_x - $bx1}]
    set fill_right [expr {min($bias_right, $preamp_right)}]
    apply $rect metal1 $bias_left [lindex $bias_vss 3] $fill_right [lindex $at(preamp,VSS) 1]

    # bias VDD taps outside the bias, into the south VDD rail
    set bias_vdd [rect_to_parent 180 $bias_x $bias_y $pin(bias,VDD)]
    foreach offset {0.1 0.5 0.9} {
        set x [expr {$bias_left + 1.0 + $offset * ($bias_right - $bias_left - 2.0)}]
        apply $rect metal1 [expr {$x - 0.3}] [expr {$vdd_tap - 0.3}] [expr {$x + 0.3}] [expr {[lindex $bias_vdd 1] + 0.3}]
        draw_stack $x $vdd_tap 5
    }

    # preamp supplies: VSS down to the south rail west of the bias, VDD up to the north rail
    set preamp_vss [lindex [rect_middle $at(preamp,VSS)] 1]
    set preamp_vdd [lindex [rect_middle $at(preamp,VDD)] 1]
    set west [expr {$preamp_x + 10.0}]
    set span [expr {$riser(VCMI) - 12.0 - $west}]
    foreach step {0 1 2} {
        set x [expr {$west + $step * $span / 2.0}]
        draw_stack $x $preamp_vss
        apply $rect metal4 [expr {$x - 0.6}] $vss_low [expr {$x + 0.6}] [expr {$preamp_vss + 0.3}]
        draw_via4 $x $vss_tap
    }
    set span [expr {$preamp_right - 10.0 - $west}]
    foreach step {0 1 2 3 4} {
        set x [expr {$west + $step * $span / 4.0}]
        draw_stack $x $preamp_vdd
        apply $rect metal4 [expr {$x - 0.6}] [expr {$preamp_vdd - 0.3}] [expr {$x + 0.6}] $north_high
        draw_via4 $x $north_tap
    }

    # VCMI: from the bias's pin west and up to the preamp's riser foot, a VSS shield on its west side
    set vcmi_pin [rect_to_parent 180 $bias_x $bias_y $pin(bias,VCMI)]
    set vcmi_y [lindex [rect_middle $vcmi_pin] 1]
    set vcmi_top [expr {$preamp_y + [lindex $corner(VCMI) 1] + 0.2}]
    set x $riser(VCMI)
    apply $rect metal2 [expr {$x - 0.2}] [expr {$vcmi_y - 0.2}] [lindex $vcmi_pin 2] [expr {$vcmi_y + 0.2}]
    apply $via via2 $x $vcmi_y
    apply $via via3 $x $vcmi_y
    apply $rect metal4 [expr {$x - 0.3}] [expr {$vcmi_y - 0.3}] [expr {$x + 0.3}] [expr {$vcmi_top + 0.3}]
    apply $via via3 $x $vcmi_top
    apply $via via2 $x $vcmi_top
    set shield [expr {$x - 1.1}]
    apply $rect metal4 [expr {$shield - 0.3}] [expr {$vcmi_y - 0.3}] [expr {$shield + 0.3}] [expr {$vcmi_top + 0.3}]
    draw_stack $shield $preamp_vss

    # NBIAS: one run over the preamp's VSS rail from the preamp's bias track to the core's pin,
    # fed from the bias's pin below it, with a VSS shield on each side
    set run [expr {$preamp_vss + 0.2}]
    set tap_x [expr {$preamp_x + [lindex $corner(NBIAS) 0] - 0.2}]
    set tap_y [expr {$preamp_y + [lindex $corner(NBIAS) 1] + 0.2}]
    set core_bias [lindex [rect_middle $at(core,NBIAS)] 0]
    set core_bias_y [expr {[lindex $at(core,NBIAS) 3] - 0.2}]
    apply $rect metal4 [expr {$tap_x - 0.3}] [expr {$run - 0.3}] [expr {$core_bias + 0.3}] [expr {$run + 0.3}]
    apply $rect metal4 [expr {$tap_x - 0.3}] [expr {$run - 0.3}] [expr {$tap_x + 0.3}] [expr {$tap_y + 0.25}]
    apply $via via3 $tap_x $tap_y
    apply $via via2 $tap_x $tap_y
    apply $rect metal4 [expr {$core_bias - 0.3}] [expr {$run - 0.3}] [expr {$core_bias + 0.3}] [expr {$core_bias_y + 0.25}]
    apply $via via3 $core_bias $core_bias_y
    apply $via via2 $core_bias $core_bias_y

    set nbias_pin [rect_to_parent 180 $bias_x $bias_y $pin(bias,NBIAS)]
    set nbias_y [lindex [rect_middle $nbias_pin] 1]
    set feed [expr {$bias_right + 0.9}]
    apply $rect metal2 [lindex $nbias_pin 0] [expr {$nbias_y - 0.2}] [expr {$feed + 0.2}] [expr {$nbias_y + 0.2}]
    apply $via via2 $feed $nbias_y
    apply $via via3 $feed $nbias_y
    apply $rect metal4 [expr {$feed - 0.3}] [expr {$nbias_y - 0.3}] [expr {$feed + 0.3}] [expr {$run + 0.3}]

    set south [expr {$run - 1.3}]
    set north [expr {$run + 1.2}]
    apply $rect metal4 [expr {$tap_x - 0.3}] [expr {$south - 0.3}] [expr {$feed - 0.6}] [expr {$south + 0.3}]
    apply $rect metal4 [expr {$feed + 0.6}] [expr {$south - 0.3}] [expr {$core_bias + 1.0}] [expr {$south + 0.3}]
    apply $rect metal4 [expr {$tap_x + 0.6}] [expr {$north - 0.3}] [expr {$core_bias - 0.6}] [expr {$north + 0.3}]
    # the tie sits high on the shield to keep its metal3 1.2 um off the bias's MIM plates
    draw_stack [expr {$preamp_right - 2.3}] [expr {$south + 0.35}]

    # the north shield takes VSS from the lattice's bottom rail
    set lattice_vss [expr {[lindex $at(core,VSS) 1] + 0.4}]
    set core_left [expr {$core_x + $cx1}]
    foreach x [list [expr {$core_left + 10.0}] [expr {$core_left + 18.0}]] {
        apply $rect metal4 [expr {$x - 0.3}] [expr {$north - 0.3}] [expr {$x + 0.3}] [expr {$lattice_vss + 0.25}]
        draw_stack $x $lattice_vss
    }

    # trim bits: the core's trim pins lie between the bias cell and its NBIAS pin, so they must
    # cross the NBIAS run; they pass under it at right angles with a VSS plate between, then run
    # east to the edge, the westmost lowest so that none crosses another
    set level [expr {$south - 1.6}]
    set trims {TRIMH TRIM0 TRIM1 TRIM2}
    foreach name $trims {
        set trim_x($name) [lindex [rect_middle $at(core,$name)] 0]
        set trim_y($name) $level
        apply $rect metal2 [expr {$trim_x($name) - 0.15}] [expr {$trim_y($name) - 0.2}] [expr {$trim_x($name) + 0.15}] [lindex $at(core,$name) 1]
        apply $via via2 $trim_x($name) $trim_y($name)
        apply $rect metal3 $trim_x($name) [expr {$trim_y($name) - 0.15}] $east [expr {$trim_y($name) + 0.15}]
        set level [expr {$level - 0.8}]
    }
    set plate_left [expr {$trim_x(TRIM2) - 1.2}]
    set plate_right [expr {$trim_x(TRIMH) + 1.2}]
    apply $rect metal3 $plate_left [expr {$south - 0.3}] $plate_right [expr {$north + 0.3}]
    foreach first {TRIM2 TRIM1 TRIM0} second {TRIM1 TRIM0 TRIMH} {
        set x [expr {($trim_x($first) + $trim_x($second)) / 2.0}]
        apply $via via3 $x $south
        apply $via via3 $x $north
    }
    set shield_y [expr {$trim_y(TRIMH) + 0.8}]
    apply $rect metal3 [expr {$plate_right + 0.5}] [expr {$shield_y - 0.2}] [expr {$east - 1.0}] [expr {$shield_y + 0.2}]

    # VSS straps from the core, the filter and the slicer to the south rail, tied to the trim shield;
    # the core's taps sit on its bottom rails between the NBIAS pin and the multiplier's MIMs
    set straps {}
    foreach offset {60 90} {
        lappend straps [expr {$core_x + $offset}] $lattice_vss
    }
    set multiplier_vss [expr {$core_y + [lindex $pin(disc_core,VSS) 3] - 0.8}]
    foreach offset {115 130} {
        lappend straps [expr {$core_x + $offset}] $multiplier_vss
    }
    set filter_vss [lindex [rect_middle $at(filter,VSS)] 1]
    foreach offset {12 26} {
        lappend straps [expr {$filter_x + $offset}] $filter_vss
    }
    set slicer_vss [expr {$slicer_low - 0.9}]
    set rail_width [expr {[lindex $pin(slicer,VSS) 3] - [lindex $pin(slicer,VSS) 1]}]
    foreach own [list [list $sx1 $sy1 $sx2 [expr {$sy1 + $rail_width}]] [list $sx1 [expr {$sy2 - $rail_width}] $sx2 $sy2]] {
        set bar [rect_to_parent 90 $slicer_x $slicer_y $own]
        apply $rect metal1 [lindex $bar 0] [expr {$slicer_vss - 0.4}] [lindex $bar 2] $slicer_low
    }
    apply $rect metal1 $slicer_x [expr {$slicer_vss - 0.4}] $slicer_right [expr {$slicer_vss + 0.4}]
    foreach offset {10 30} {
        lappend straps [expr {$slicer_x + $offset}] $slicer_vss
    }
    foreach {x y} $straps {
        draw_stack $x $y
        apply $rect metal4 [expr {$x - 0.6}] $vss_low [expr {$x + 0.6}] [expr {$y + 0.3}]
        apply $via via3 $x $shield_y
        draw_via4 $x $vss_tap
    }

    # VDD straps from the multiplier and the slicer to the north rail
    set core_vdd [lindex [rect_middle $at(core,VDD)] 1]
    set taps {}
    foreach offset {108 119 130} {
        lappend taps [expr {$core_x + $offset}] $core_vdd
    }
    set slicer_vdd [lindex [rect_middle $at(slicer,VDD)] 0]
    apply $rect metal1 [lindex $at(slicer,VDD) 0] $slicer_high [lindex $at(slicer,VDD) 2] [expr {$slicer_high + 1.3}]
    lappend taps $slicer_vdd [expr {$slicer_high + 0.9}]
    foreach {x y} $taps {
        draw_stack $x $y
        apply $rect metal4 [expr {$x - 0.6}] [expr {$y - 0.3}] [expr {$x + 0.6}] $north_high
        draw_via4 $x $north_tap
    }

    # pre pair: equal jogs onto the core's axis in the gap
    set jog [expr {$preamp_right + 3.0}]
    foreach name {OUTP OUTN} target {INP INN} net {PREP PREN} {
        lassign $at(preamp,$name) x1 y1 x2 y2
        set from [lindex [rect_middle $at(preamp,$name)] 1]
        set to [lindex [rect_middle $at(core,$target)] 1]
        apply $rect metal4 $x1 $y1 [expr {$jog + 0.3}] $y2
        apply $rect metal4 [expr {$jog - 0.3}] [expr {min($from, $to) - 0.3}] [expr {$jog + 0.3}] [expr {max($from, $to) + 0.3}]
        draw_stack $jog $to
        apply $rect metal1 [expr {$jog - 0.13}] [expr {$to - 0.2}] [expr {[lindex $at(core,$target) 0] + 0.5}] [expr {$to + 0.2}]
        set middle [expr {($from + $to) / 2.0}]
        box values [format %.3fum [expr {$jog - 0.3}]] [format %.3fum [expr {$middle - 0.3}]] \
            [format %.3fum [expr {$jog + 0.3}]] [format %.3fum [expr {$middle + 0.3}]]
        label $net c metal4
    }

    # mix pair: metal4 off the core, down to the filter's metal2 inputs
    set step [expr {$core_right + $gap(filter) / 2.0}]
    foreach name {OUTP OUTN} target {INP INN} net {MIXP MIXN} {
        lassign $at(core,$name) x1 y1 x2 y2
        set from [lindex [rect_middle $at(core,$name)] 1]
        set to [lindex [rect_middle $at(filter,$target)] 1]
        apply $rect metal4 $x1 $y1 [expr {$step + 0.25}] $y2
        apply $via via3 $step $from
        apply $rect metal3 [expr {$step - 0.2}] [expr {min($from, $to) - 0.2}] [expr {$step + 0.2}] [expr {max($from, $to) + 0.2}]
        apply $via via2 $step $to
        apply $rect metal2 [expr {$step - 0.2}] [expr {$to - 0.2}] [lindex $at(filter,$target) 2] [expr {$to + 0.2}]
        box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        label $net c metal4
    }

    # bb pair: metal3 risers in the gap to the slicer's inputs, BBN to the slicer's INP
    set riser_x [expr {$filter_right + 1.5}]
    foreach name {OUTP OUTN} target {INN INP} net {BBP BBN} {
        lassign $at(filter,$name) x1 y1 x2 y2
        set from [lindex [rect_middle $at(filter,$name)] 1]
        set to [lindex [rect_middle $at(slicer,$target)] 1]
        apply $rect metal2 $x1 $y1 [expr {$riser_x + 0.2}] $y2
        apply $via via2 $riser_x $from
        apply $rect metal3 [expr {$riser_x - 0.2}] [expr {min($from, $to) - 0.2}] [expr {$riser_x + 0.2}] [expr {max($from, $to) + 0.2}]
        apply $rect metal3 [expr {$riser_x - 0.2}] [expr {$to - 0.2}] [lindex $at(slicer,$target) 2] [expr {$to + 0.2}]
        set middle [expr {($from + $to) / 2.0}]
        box values [format %.3fum [expr {$riser_x - 0.2}]] [format %.3fum [expr {$middle - 0.2}]] \
            [format %.3fum [expr {$riser_x + 0.2}]] [format %.3fum [expr {$middle + 0.2}]]
        label $net c metal3
    }

    # clock and data out to the east edge
    lassign $at(slicer,CLK) x1 y1 x2 y2
    apply $rect metal4 $x1 $y1 $east $y2
    set clock $at(slicer,CLK)
    lassign $at(slicer,DATA) x1 y1 x2 y2
    apply $rect metal3 $x1 $y1 $east $y2
    set data $at(slicer,DATA)

    # IBIAS: east out of the bias, under the NBIAS feed, and down to the south edge
    set ibias_pin [rect_to_parent 180 $bias_x $bias_y $pin(bias,IBIAS)]
    set ibias_y [lindex [rect_middle $ibias_pin] 1]
    set ibias_x [expr {$feed + 0.8}]
    apply $rect metal2 [lindex $ibias_pin 0] [expr {$ibias_y - 0.2}] [expr {$ibias_x + 0.2}] [expr {$ibias_y + 0.2}]
    apply $rect metal2 [expr {$ibias_x - 0.2}] 0 [expr {$ibias_x + 0.2}] [expr {$ibias_y + 0.2}]

    # inner nets named in the top cell, the lattice outputs on the core's own metal3
    foreach net {APP APN} {
        box values {*}[lmap value $at(core,$net) {format %.3fum $value}]
        label $net c metal3
    }
    box values [format %.3fum [expr {($tap_x + $feed) / 2.0 - 0.3}]] [format %.3fum [expr {$run - 0.3}]] \
        [format %.3fum [expr {($tap_x + $feed) / 2.0 + 0.3}]] [format %.3fum [expr {$run + 0.3}]]
    label NBIAS c metal4
    set middle [expr {($vcmi_y + $vcmi_top) / 2.0}]
    box values [format %.3fum [expr {$riser(VCMI) - 0.3}]] [format %.3fum [expr {$middle - 0.3}]] \
        [format %.3fum [expr {$riser(VCMI) + 0.3}]] [format %.3fum [expr {$middle + 0.3}]]
    label VCMI c metal4

    # ports, at the edges
    set input(INP) [lindex [rect_middle $at(preamp,INP)] 1]
    set input(INN) [lindex [rect_middle $at(preamp,INN)] 1]
    foreach name {INP INN} {
        apply $rect metal4 0 [expr {$input($name) - 0.3}] 0.5 [expr {$input($name) + 0.3}]
    }
    set pins [list \
        VDD metal5 0 $north_low $east $north_high \
        VSS metal5 0 $vss_low $east $vss_high \
        INP metal4 0 [expr {$input(INP) - 0.3}] 0.5 [expr {$input(INP) + 0.3}] \
        INN metal4 0 [expr {$input(INN) - 0.3}] 0.5 [expr {$input(INN) + 0.3}] \
        IBIAS metal2 [expr {$ibias_x - 0.2}] 0 [expr {$ibias_x + 0.2}] 0.5 \
        CLK metal4 [expr {$east - 0.5}] [lindex $clock 1] $east [lindex $clock 3]]
    foreach name {TRIM2 TRIM1 TRIM0 TRIMH} {
        lappend pins $name metal3 [expr {$east - 0.5}] [expr {$trim_y($name) - 0.15}] $east [expr {$trim_y($name) + 0.15}]
    }
    lappend pins DATA metal3 [expr {$east - 0.5}] [lindex $data 1] $east [lindex $data 3]
    draw_pins $pins

    select clear
    box values 0 0 0 0
}

drc off
draw_ophfsk_rx
file mkdir build/layout
gds write build/layout/ophfsk_rx.gds
lef write build/layout/ophfsk_rx.lef -hide
quit -noprompt
