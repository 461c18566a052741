source layout/draw.tcl

proc draw_bias {} {
    if {[cellname list exists bias]} {
        error "cell bias already exists in this session"
    }

    set rect {args {draw_rect {*}$args}}
    set via {args {draw_via {*}$args}}
    set generate {{name device parameters} {draw_device bias $name $device $parameters}}
    set place {args {draw_place {*}$args}}
    set half_size {{cell} {draw_half_size bias $cell}}

    # tap strip along x, contacts kept clear of the ends
    set tap {{kind x1 y1 x2 y2} {
        switch $kind {
            p { set layers {psubdiff psc} }
            n { set layers {nsubdiff nsc} }
        }
        lassign $layers diffusion contact
        foreach layer [list $diffusion locali metal1] {
            box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
            paint $layer
        }
        foreach {layer low high} [list $contact 0.12 0.29 mcon 0.55 0.72] {
            box values [format %.3fum [expr {$x1 + 1.0}]] [format %.3fum [expr {$y1 + $low}]] \
                [format %.3fum [expr {$x2 - 1.0}]] [format %.3fum [expr {$y1 + $high}]]
            paint $layer
        }
    }}

    box values 0 0 0 0
    cellname create bias
    load bias

    # floorplan in um from the lower left corner: nfets and R2 above VSS, the routing
    # channel, then R1 and the pfets under VDD, with both MIMs over all of it
    set width 47.1
    set height 21.0
    set rail 0.9
    set mim_side 20.0
    set mim_y [expr {$height / 2}]
    set mim_left_x 12.88
    # the right MIM is mirrored and placed so that both bottom-plate contact strips coincide
    set mim_right_x [expr {$mim_left_x + $mim_side + 1.34}]
    set stack_left 0.45
    set stack_right [expr {$width - 0.45}]
    set n_y 3.605
    set nfet_x {1.6 3.8 6.0 8.2}
    set m5_x 10.4
    set r2_x 11.6
    set r2_y {3.015 4.185}
    set r1_x 1.2
    set r1_y {10.8 12.69}
    set p_y 11.8
    set pfet_x {28.0 30.2 32.4 34.6}
    set well_left 26.4
    set well_right 36.2
    set track(IBIAS) 6.4
    set track(NBIAS) 7.2
    set track(PGATE) 8.0
    set track(VCMI) 8.8

    # source and drain strips sit 0.645 um from the device centre at l = 1, 0.295 um at l = 0.3
    set side 0.645
    set side_short 0.295

    # device cells
    apply $generate bias_nunit nfet_01v8 {w 4 l 1 nf 1 guard 0 topc 1 botc 0}
    apply $generate bias_nhalf nfet_01v8 {w 2 l 1 nf 1 guard 0 topc 1 botc 0}
    apply $generate bias_replica nfet_01v8 {w 4 l 0.3 nf 1 guard 0 topc 1 botc 0}
    apply $generate bias_punit pfet_01v8 {w 4 l 1 nf 1 guard 0 topc 1 botc 0}
    apply $generate bias_r1 res_high_po_1p41 {l 20 nx 2 guard 0}
    apply $generate bias_r2 res_high_po_0p69 {l 27.5 nx 2 guard 0}
    apply $generate bias_mim cap_mim_m3_1 [list w $mim_side l $mim_side]
    set r1_half [lindex [apply $half_size bias_r1] 1]
    set r2_half [lindex [apply $half_size bias_r2] 1]

    # rails
    apply $tap p 0 0 $width $rail
    apply $rect metal1 0 [expr {$height - $rail}] $width $height
    apply $tap n [expr {$well_left + 0.4}] [expr {$height - 2 * $rail}] [expr {$well_right - 0.4}] [expr {$height - $rail}]
    apply $rect nwell $well_left [expr {$p_y - 2.5}] $well_right $height

    # nbias row: dummy, M1, M2, dummy, gates on one bar
    set gate_y [expr {$n_y + 2.12}]
    set diffusion_low [expr {$n_y - 2.155}]
    foreach kind {dummy unit half dummy} x $nfet_x index {0 1 2 3} {
        set cell [expr {$kind eq "half" ? "bias_nhalf" : "bias_nunit"}]
        set y [expr {$kind eq "half" ? $n_y + 1.0 : $n_y}]
        apply $place $cell bias_n$index $x $y 0
    }
    foreach x [list [lindex $nfet_x 0] [lindex $nfet_x 3]] {
        apply $rect metal1 [expr {$x - 0.76}] $rail [expr {$x + 0.76}] [expr {$diffusion_low + 0.1}]
        apply $rect metal1 [expr {$x - 0.76}] [expr {$gate_y - 0.115}] $x [expr {$gate_y + 0.115}]
        apply $rect metal1 [expr {$x - 0.76}] [expr {$gate_y - 0.4}] [expr {$x - 0.53}] [expr {$gate_y + 0.115}]
    }
    foreach x [lrange $nfet_x 1 2] {
        apply $rect metal1 [expr {$x - 0.76}] $rail [expr {$x - 0.53}] [expr {$n_y + 1.0}]
    }
    set m1_x [lindex $nfet_x 1]
    set m2_x [lindex $nfet_x 2]
    apply $rect metal1 [expr {$m1_x - 0.48}] [expr {$gate_y - 0.115}] [expr {$m2_x + 0.48}] [expr {$gate_y + 0.115}]
    set nbias_drop [expr {($m1_x + $m2_x) / 2}]
    apply $via via1 $nbias_drop $gate_y
    apply $rect metal2 [expr {$nbias_drop - 0.15}] $gate_y [expr {$nbias_drop + 0.15}] $track(NBIAS)
    foreach {net x y} [list IBIAS [expr {$m1_x + $side}] $n_y PGATE [expr {$m2_x + $side}] [expr {$n_y + 1.0}]] {
        apply $via via1 $x $y
        apply $rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $track($net)
    }

    # vcmi diode M5 and the tail resistor R2, two strips in series joined at the far end
    apply $place bias_replica bias_m5 $m5_x $n_y 0
    set m5_drain [expr {$m5_x - $side_short}]
    apply $rect metal1 [expr {$m5_drain - 0.115}] [expr {$gate_y - 0.4}] [expr {$m5_drain + 0.115}] [expr {$gate_y + 0.115}]
    apply $rect metal1 [expr {$m5_drain - 0.115}] [expr {$gate_y - 0.115}] [expr {$m5_x + 0.145}] [expr {$gate_y + 0.115}]
    apply $rect metal1 [expr {$m5_drain - 0.115}] $gate_y [expr {$m5_drain + 0.185}] $track(VCMI)
    apply $via via1 [expr {$m5_drain + 0.035}] $track(VCMI)
    lassign $r2_y r2_ground r2_tail
    apply $place bias_r2 bias_r2 [expr {$r2_x + $r2_half}] [expr {($r2_ground + $r2_tail) / 2}] 90
    set r2_near [expr {$r2_x + 1.08}]
    set r2_far [expr {$r2_x + 2 * $r2_half - 1.08}]
    apply $rect metal1 [expr {$m5_x + $side_short - 0.115}] [expr {$r2_tail - 0.15}] $r2_near [expr {$r2_tail + 0.15}]
    apply $rect metal1 [expr {$r2_near - 0.25}] $rail [expr {$r2_near + 0.25}] $r2_ground
    apply $rect metal1 [expr {$r2_far - 0.25}] $r2_ground [expr {$r2_far + 0.25}] $r2_tail

    # nbias filter resistor R1, two strips in series with both ends at M1
    lassign $r1_y r1_ibias r1_nbias
    apply $place bias_r1 bias_r1 [expr {$r1_x + $r1_half}] [expr {($r1_ibias + $r1_nbias) / 2}] 90
    set r1_near [expr {$r1_x + 1.08}]
    set r1_far [expr {$r1_x + 2 * $r1_half - 1.08}]
    apply $rect metal1 [expr {$r1_far - 0.25}] $r1_ibias [expr {$r1_far + 0.25}] $r1_nbias
    apply $rect metal1 [expr {$r1_near - 0.45}] $track(IBIAS) [expr {$r1_near - 0.05}] $r1_ibias
    apply $via via1 [expr {$r1_near - 0.25}] $track(IBIAS)
    apply $via via1 [expr {$r1_near + 0.5}] $r1_nbias
    apply $rect metal2 [expr {$r1_near + 0.35}] $track(NBIAS) [expr {$r1_near + 0.65}] $r1_nbias

    # vcmi mirror: dummy, M3, M4, dummy, gates facing the channel
    set pgate_y [expr {$p_y - 2.14}]
    foreach x $pfet_x index {0 1 2 3} {
        apply $place bias_punit bias_p$index $x $p_y v
    }
    set top_strip [expr {$height - $rail}]
    foreach x $pfet_x index {0 1 2 3} {
        apply $rect metal1 [expr {$x - 0.76}] [expr {$p_y + 1.5}] [expr {$x - 0.53}] $top_strip
        if {$index != 1 && $index != 2} {
            apply $rect metal1 [expr {$x + 0.53}] [expr {$p_y + 1.5}] [expr {$x + 0.76}] $top_strip
            apply $rect metal1 [expr {$x + 0.53}] [expr {$pgate_y - 0.115}] [expr {$x + 0.76}] [expr {$p_y - 1.4}]
            apply $rect metal1 [expr {$x - 0.48}] [expr {$pgate_y - 0.115}] [expr {$x + 0.76}] [expr {$pgate_y + 0.115}]
        }
    }
    set m3_x [lindex $pfet_x 1]
    set m4_x [lindex $pfet_x 2]
    apply $rect metal1 [expr {$m3_x - 0.48}] [expr {$pgate_y - 0.115}] [expr {$m4_x + 0.48}] [expr {$pgate_y + 0.115}]
    apply $rect metal1 [expr {$m3_x + 0.53}] [expr {$pgate_y - 0.115}] [expr {$m3_x + 0.76}] [expr {$p_y - 1.4}]
    apply $rect metal1 [expr {$m3_x - 0.15}] $track(PGATE) [expr {$m3_x + 0.15}] $pgate_y
    apply $via via1 $m3_x $track(PGATE)
    set m4_drain [expr {$m4_x + $side}]
    apply $via via1 $m4_drain $p_y
    apply $rect metal2 [expr {$m4_drain - 0.15}] $track(VCMI) [expr {$m4_drain + 0.15}] $p_y

    # channel tracks
    apply $rect metal2 0 [expr {$track(IBIAS) - 0.2}] [expr {$m1_x + $side + 0.15}] [expr {$track(IBIAS) + 0.2}]
    apply $rect metal2 0 [expr {$track(NBIAS) - 0.2}] [expr {$nbias_drop + 0.15}] [expr {$track(NBIAS) + 0.2}]
    apply $rect metal2 [expr {$m2_x + $side - 0.15}] [expr {$track(PGATE) - 0.2}] [expr {$m3_x + 0.2}] [expr {$track(PGATE) + 0.2}]
    apply $rect metal2 [expr {$m5_drain - 0.15}] [expr {$track(VCMI) - 0.2}] $width [expr {$track(VCMI) + 0.2}]

    # filter capacitors over the devices, top plates to the edge stacks, bottom plates to VSS
    apply $place bias_mim bias_c1 $mim_left_x $mim_y 0
    apply $place bias_mim bias_c2 $mim_right_x $mim_y h
    foreach {x plate_edge net} [list $stack_left [expr {$mim_left_x - $mim_side / 2 - 0.53}] NBIAS \
            $stack_right [expr {$mim_right_x + $mim_side / 2 + 0.53}] VCMI] {
        set y $track($net)
        apply $via via2 $x $y
        apply $via via3 $x $y
        set inside [expr {$plate_edge + ($x < $plate_edge ? 0.5 : -0.5)}]
        apply $rect metal4 [expr {$x - 0.25}] [expr {$y - 0.3}] $inside [expr {$y + 0.3}]
    }
    set plates_middle [expr {($mim_left_x + $mim_right_x) / 2}]
    foreach x [list [expr {$plates_middle - 0.95}] [expr {$plates_middle + 0.95}]] {
        apply $via via2 $x [expr {$rail / 2}]
        apply $via via1 $x [expr {$rail / 2}]
    }

    # pins
    set pins [list \
        VDD metal1 0 [expr {$height - $rail}] $width $height \
        VSS metal1 0 0 $width $rail \
        IBIAS metal2 0 [expr {$track(IBIAS) - 0.2}] 0.5 [expr {$track(IBIAS) + 0.2}] \
        NBIAS metal2 0 [expr {$track(NBIAS) - 0.2}] 0.5 [expr {$track(NBIAS) + 0.2}] \
        VCMI metal2 [expr {$width - 0.5}] [expr {$track(VCMI) - 0.2}] $width [expr {$track(VCMI) + 0.2}]]
    draw_pins $pins

    select clear
    box values 0 0 0 0
}

if {![info exists ::bias_standalone]} {
    set ::bias_standalone 1
}
if {$::bias_standalone} {
    draw_standalone bias
}
