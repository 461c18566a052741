source layout/draw.tcl

proc draw_gilbert {} {
    if {[cellname list exists gilbert]} {
        error "cell gilbert already exists in this session"
    }

    set rect {args {draw_rect {*}$args}}
    set via {args {draw_via {*}$args}}
    set generate {{name device parameters} {draw_device gilbert $name $device $parameters}}
    set place {args {draw_place {*}$args}}
    set tap {args {draw_tap {*}$args}}

    box values 0 0 0 0
    cellname create gilbert
    load gilbert

    # floorplan in um from the lower left corner, with row offsets taken from the generated devices
    set width 60.2
    set height 51.0
    set ring_left 1.0
    set rf_ring_top 17.3
    set rf_ring_right 24.32
    set quad_ring_top 30.3
    set quad_ring_right 18.47
    set tail_y 4.435
    set tail_x 13.11
    set rf_y 12.0
    set quad_y 24.25
    set load_x 15.6
    set load_y 38.5
    set mim_x 47.0
    set mim_low_y 13.2
    set mim_high_y 37.8
    set route_low_y 0.8
    set route_high_y 50.2
    set strap(TAIL) 26.2
    set strap(SP) 27.3
    set strap(SN) 28.4
    set strap(OUTP) 30.8
    set strap(OUTN) 31.9
    set shield_left 29.7
    set shield_right 33.0

    # device cells
    apply $generate gilbert_quad_unit nfet_01v8_lvt {w 4 l 0.5 nf 2 guard 0 topc 1 botc 0}
    apply $generate gilbert_rf_unit nfet_01v8 {w 3 l 0.15 nf 1 guard 0 topc 1 botc 0}
    apply $generate gilbert_tail nfet_01v8 {w 4 l 1 nf 13 guard 0 topc 0 botc 1}
    apply $generate gilbert_tail_dummy nfet_01v8 {w 4 l 1 nf 1 guard 0 topc 0 botc 1}
    apply $generate gilbert_loads res_high_po_2p85 {l 25 nx 4 guard 0}
    apply $generate gilbert_mim cap_mim_m3_1 {w 23 l 23}

    # rails
    apply $rect metal1 0 0 $width 1.6
    apply $rect metal1 0 [expr {$height - 1.6}] $width $height
    apply $tap 0.4 0.35 [expr {$width - 0.4}] 1.25

    # guard rings, rf pair and tail below, quad above
    set ring 0.9
    apply $tap $ring_left 0.35 [expr {$ring_left + $ring}] [expr {$quad_ring_top + $ring}]
    apply $tap $ring_left $rf_ring_top [expr {$rf_ring_right + $ring}] [expr {$rf_ring_top + $ring}]
    apply $tap $rf_ring_right 0.35 [expr {$rf_ring_right + $ring}] [expr {$rf_ring_top + $ring}]
    apply $tap $ring_left $quad_ring_top [expr {$quad_ring_right + $ring}] [expr {$quad_ring_top + $ring}]
    apply $tap $quad_ring_right $rf_ring_top [expr {$quad_ring_right + $ring}] [expr {$quad_ring_top + $ring}]
    set ring_inner_left [expr {$ring_left + $ring}]
    set ring_centre [expr {$ring_left + $ring / 2}]

    # tail and its dummies
    apply $place gilbert_tail gilbert_tail $tail_x $tail_y 0
    # half the tail, a 0.5 um gap and half a dummy
    set dummy_offset [expr {8.53 + 0.5 + 0.79}]
    foreach {name x} [list gilbert_tail_dummy_left [expr {$tail_x - $dummy_offset}] \
                          gilbert_tail_dummy_right [expr {$tail_x + $dummy_offset}]] {
        apply $place gilbert_tail_dummy $name $x $tail_y 0
        apply $rect metal1 [expr {$x - 0.76}] [expr {$tail_y - 2.235}] [expr {$x + 0.76}] [expr {$tail_y - 1.845}]
        apply $via via1 [expr {$x - 0.645}] [expr {$tail_y - 0.745}]
        apply $via via1 [expr {$x + 0.645}] [expr {$tail_y - 0.745}]
    }
    set tail_vss_y [expr {$tail_y - 0.745}]
    set tail_net_y [expr {$tail_y + 1.055}]
    set ring_right_centre [expr {$rf_ring_right + $ring / 2}]
    apply $rect metal2 $ring_centre [expr {$tail_vss_y - 0.3}] $ring_right_centre [expr {$tail_vss_y + 0.3}]
    apply $via via1 $ring_centre $tail_vss_y
    apply $via via1 $ring_right_centre $tail_vss_y
    for {set strip 0} {$strip < 14} {incr strip} {
        set x [expr {$tail_x + ($strip - 6.5) * 1.29}]
        if {$strip % 2 == 0} {
            apply $via via1 $x $tail_vss_y
        } else {
            apply $via via1 $x $tail_net_y
        }
    }
    set first_drain [expr {$tail_x - 5.5 * 1.29}]
    apply $rect metal2 [expr {$first_drain - 0.3}] [expr {$tail_net_y - 0.3}] \
        [expr {$strap(TAIL) + 0.3}] [expr {$tail_net_y + 0.3}]
    set track(TAIL,tail) $tail_net_y

    # tail gate bar and NBIAS down to the bottom edge
    apply $rect metal1 [expr {$tail_x - 8.22}] [expr {$tail_y - 2.235}] \
        [expr {$tail_x + 8.22}] [expr {$tail_y - 2.005}]
    apply $via via1 $tail_x [expr {$tail_y - 2.12}]
    apply $rect metal2 [expr {$tail_x - 0.2}] 0 [expr {$tail_x + 0.2}] [expr {$tail_y - 1.99}]

    # rf pair in two rows of single fingers, A B B A over B A A B, gates facing the channel
    set channel(RFP) [expr {$rf_y + 0.7}]
    set channel(VSS) $rf_y
    set channel(RFN) [expr {$rf_y - 0.7}]
    set device(A) {SP RFP TAIL}
    set device(B) {SN RFN TAIL}
    set rf_pitch 1.1
    set rf_first [expr {$ring_inner_left + 0.6 + 0.365}]
    foreach row {upper lower} side {1 -1} orientation {v 0} order {{D A B B A D} {D B A A B D}} {
        set y [expr {$rf_y + $side * 2.935}]
        # tracks over the diffusion, top to bottom SP TAIL SN in both rows
        set centre [expr {$y + $side * 0.155}]
        set track(SP,rf_$row) [expr {$centre + 0.9}]
        set track(TAIL,rf_$row) $centre
        set track(SN,rf_$row) [expr {$centre - 0.9}]
        set pad_near [expr {$rf_y + $side * 1.2}]
        set pad_far [expr {$rf_y + $side * 1.43}]
        set position 0
        foreach kind $order {
            set x [expr {$rf_first + $position * $rf_pitch}]
            apply $place gilbert_rf_unit gilbert_rf_${row}_$position $x $y $orientation
            if {$kind eq "D"} {
                set jx [expr {$x - $side * 0.3}]
                apply $rect metal1 [expr {$x - 0.335}] $pad_near [expr {$x + 0.335}] \
                    [expr {$rf_y + $side * 1.59}]
                apply $rect metal1 [expr {$jx - $side * 0.13}] $pad_near $x $pad_far
                apply $rect metal1 [expr {$jx - 0.13}] $pad_near [expr {$jx + 0.13}] $channel(VSS)
                apply $via via1 $jx $channel(VSS)
            } else {
                lassign $device($kind) drain gate source
                apply $via via1 [expr {$x - 0.22}] $track($drain,rf_$row)
                apply $via via1 [expr {$x + 0.22}] $track($source,rf_$row)
            }
            incr position
        }
    }

    # the outer rf fingers of each row reach their near track, and the inner pair is linked
    # along the pad line to one riser. The two risers sit at opposite ends to keep RFP and
    # RFN apart.
    set upper_near [expr {$rf_y + 1.2}]
    set upper_far [expr {$rf_y + 1.43}]
    set lower_near [expr {$rf_y - 1.2}]
    set lower_far [expr {$rf_y - 1.43}]
    set x1 [expr {$rf_first + $rf_pitch}]
    set x3 [expr {$rf_first + 3 * $rf_pitch}]
    set x4 [expr {$rf_first + 4 * $rf_pitch}]
    set rfp_riser [expr {$x4 - 0.45}]
    set rfn_riser [expr {$x1 + 0.45}]
    apply $rect metal1 [expr {$x1 - 0.43}] $upper_near [expr {$x1 + 0.145}] $upper_far
    apply $rect metal1 [expr {$x1 - 0.43}] $upper_far [expr {$x1 - 0.17}] $channel(RFP)
    apply $via via1 [expr {$x1 - 0.3}] $channel(RFP)
    apply $rect metal1 [expr {$x4 - 0.145}] $lower_near [expr {$x4 + 0.43}] $lower_far
    apply $rect metal1 [expr {$x4 + 0.17}] $lower_far [expr {$x4 + 0.43}] $channel(RFN)
    apply $via via1 [expr {$x4 + 0.3}] $channel(RFN)
    apply $rect metal1 [expr {$rfn_riser - 0.13}] $upper_near [expr {$x3 + 0.145}] $upper_far
    apply $rect metal1 [expr {$x1 - 0.145}] $lower_near [expr {$rfn_riser + 0.13}] $lower_far
    apply $rect metal1 [expr {$rfn_riser - 0.13}] $lower_far [expr {$rfn_riser + 0.13}] $upper_far
    apply $via via1 $rfn_riser $channel(RFN)
    apply $rect metal1 [expr {$x1 + $rf_pitch - 0.145}] $lower_near [expr {$rfp_riser + 0.13}] $lower_far
    apply $rect metal1 [expr {$rfp_riser - 0.13}] $upper_near [expr {$x4 + 0.145}] $upper_far
    apply $rect metal1 [expr {$rfp_riser - 0.13}] $lower_far [expr {$rfp_riser + 0.13}] $upper_far
    apply $via via1 $rfp_riser $channel(RFP)

    set rf_last [expr {$rf_first + 5 * $rf_pitch}]
    set rf_end [expr {$rf_first + 4 * $rf_pitch + 0.6}]
    apply $rect metal2 0 [expr {$channel(RFP) - 0.2}] $rf_end [expr {$channel(RFP) + 0.2}]
    apply $rect metal2 0 [expr {$channel(RFN) - 0.2}] $rf_end [expr {$channel(RFN) + 0.2}]
    apply $rect metal2 0 [expr {$channel(VSS) - 0.2}] [expr {$rf_last + 0.6}] [expr {$channel(VSS) + 0.2}]
    apply $via via1 $ring_centre $channel(VSS)
    set rf_start [expr {$rf_first + $rf_pitch - 0.6}]
    foreach row {upper lower} {
        foreach net {SP SN TAIL} {
            set end [expr {$net eq "TAIL" ? $strap(TAIL) : $strap(SN)}]
            apply $rect metal2 $rf_start [expr {$track($net,rf_$row) - 0.25}] \
                [expr {$end + 0.3}] [expr {$track($net,rf_$row) + 0.25}]
        }
    }

    # switching quad, two fingers a unit, in common centroid over two rows with a dummy unit at each row end
    set channel(LOP) [expr {$quad_y + 0.45}]
    set channel(LON) [expr {$quad_y - 0.45}]
    set device(M3) {OUTN LOP SP}
    set device(M4) {OUTP LON SP}
    set device(M5) {OUTN LON SN}
    set device(M6) {OUTP LOP SN}
    set quad_pitch 2.7
    set quad_first [expr {$ring_inner_left + 0.6 + 0.935}]
    foreach row {upper lower} side {1 -1} orientation {v 0} order {{D M3 M4 M6 M5 D} {D M5 M6 M4 M3 D}} \
            nets {{SP OUTP OUTN SN} {SP OUTN OUTP SN}} {
        set y [expr {$quad_y + $side * 3.235}]
        set centre [expr {$y + $side * 0.155}]
        foreach net $nets offset {1.5 0.5 -0.5 -1.5} {
            set track($net,quad_$row) [expr {$centre + $offset}]
        }
        set pad_near [expr {$quad_y + $side * 1.0}]
        set pad_far [expr {$quad_y + $side * 1.23}]
        set strip_end [expr {$quad_y + $side * 1.39}]
        set jumper_x [expr {-$side * 0.395}]
        set position 0
        foreach kind $order {
            set x [expr {$quad_first + $position * $quad_pitch}]
            apply $place gilbert_quad_unit gilbert_quad_${row}_$position $x $y $orientation
            if {$kind eq "D"} {
                apply $rect metal1 [expr {$x - 0.905}] $pad_near [expr {$x + 0.905}] $strip_end
                if {$position == 0} {
                    apply $rect metal1 $ring_centre $pad_near $x $pad_far
                } else {
                    apply $rect metal1 $x $pad_near [expr {$quad_ring_right + $ring / 2}] $pad_far
                }
            } else {
                lassign $device($kind) drain gate source
                apply $rect metal1 [expr {$x - 0.625}] $pad_near [expr {$x + 0.625}] $pad_far
                set jx [expr {$x + $jumper_x}]
                apply $rect metal1 [expr {$jx - 0.13}] $pad_near [expr {$jx + 0.13}] $channel($gate)
                apply $via via1 $jx $channel($gate)
                apply $via via1 $x $track($drain,quad_$row)
                apply $via via1 [expr {$x - 0.79}] $track($source,quad_$row)
                apply $via via1 [expr {$x + 0.79}] $track($source,quad_$row)
            }
            incr position
        }
        set start [expr {$quad_first + $quad_pitch - 1.1}]
        foreach net $nets {
            set end [expr {$net in {SP SN} ? $strap(SN) : $strap(OUTN)}]
            apply $rect metal2 $start [expr {$track($net,quad_$row) - 0.25}] \
                [expr {$end + 0.3}] [expr {$track($net,quad_$row) + 0.25}]
        }
    }
    set quad_end [expr {$quad_first + 4 * $quad_pitch + 0.395 + 0.3}]
    foreach net {LOP LON} {
        apply $rect metal2 0 [expr {$channel($net) - 0.2}] $quad_end [expr {$channel($net) + 0.2}]
    }

    # loads as four strips along x, R1 (OUTP) and R2 (OUTN) between two VDD dummies
    apply $place gilbert_loads gilbert_loads $load_x $load_y 90
    foreach strip {0 1 2 3} {
        set load($strip) [expr {$load_y + ($strip - 1.5) * 3.33}]
    }
    set load_left [expr {$load_x - 14.52}]
    set load_right [expr {$load_x + 14.52}]
    apply $rect metal1 $load_left [expr {$load(0) - 1.405}] [expr {$load_left + 0.6}] [expr {$height - 1.6}]
    apply $rect metal1 [expr {$load_right - 0.6}] $load(3) $load_right [expr {$height - 1.6}]
    set dummy_link_x [expr {$load_right - 1.1}]
    apply $via via1 $dummy_link_x $load(0)
    apply $via via1 $dummy_link_x $load(3)
    apply $rect metal2 [expr {$dummy_link_x - 0.16}] $load(0) [expr {$dummy_link_x + 0.16}] $load(3)
    foreach strip {1 2} net {OUTP OUTN} {
        apply $rect metal1 [expr {$load_right - 0.1}] [expr {$load($strip) - 0.3}] \
            [expr {$strap(OUTN) + 0.3}] [expr {$load($strip) + 0.3}]
        apply $via via1 $strap($net) $load($strip)
        apply $via via2 $strap($net) $load($strip)
    }

    # straps down the right side of the transistors
    apply $rect metal3 [expr {$strap(TAIL) - 0.3}] [expr {$track(TAIL,tail) - 0.3}] \
        [expr {$strap(TAIL) + 0.3}] [expr {$track(TAIL,rf_upper) + 0.3}]
    foreach net {SP SN} {
        apply $rect metal3 [expr {$strap($net) - 0.3}] [expr {$track(SN,rf_lower) - 0.3}] \
            [expr {$strap($net) + 0.3}] [expr {$track(SP,quad_upper) + 0.3}]
    }
    foreach net {OUTP OUTN} {
        apply $rect metal3 [expr {$strap($net) - 0.3}] [expr {$route_low_y - 0.3}] \
            [expr {$strap($net) + 0.3}] [expr {$route_high_y + 0.3}]
    }
    # grounded straps either side of the outputs, so both see the same neighbours
    foreach x [list $shield_left $shield_right] {
        apply $rect metal3 [expr {$x - 0.3}] [expr {$route_low_y - 0.3}] [expr {$x + 0.3}] [expr {$route_high_y + 0.3}]
        apply $rect metal1 [expr {$x - 0.3}] 1.5 [expr {$x + 0.3}] 2.3
        apply $via via1 $x 2.0
        apply $via via2 $x 2.0
    }
    foreach name [array names track] {
        apply $via via2 $strap([lindex [split $name ,] 0]) $track($name)
    }

    # load capacitors, the lower one flipped so that each output has one top and one bottom plate
    apply $place gilbert_mim gilbert_mim_high $mim_x $mim_high_y 0
    apply $place gilbert_mim gilbert_mim_low $mim_x $mim_low_y v
    set plate_left [expr {$mim_x - 12.035 + 0.5}]
    set stub_left [expr {$strap(OUTP) - 0.3}]
    foreach net {OUTP OUTN} y [list $mim_high_y $mim_low_y] {
        apply $rect metal4 $stub_left [expr {$y - 0.3}] $plate_left [expr {$y + 0.3}]
        apply $via via3 $strap($net) $y
    }
    set bottom_strip_left [expr {$mim_x + 11.93}]
    set bottom_strip_right [expr {$mim_x + 12.41}]
    foreach net {OUTP OUTN} y [list $route_low_y $route_high_y] plate [list $mim_low_y $mim_high_y] \
            side {1 -1} {
        apply $rect metal4 $stub_left [expr {$y - 0.3}] $width [expr {$y + 0.3}]
        apply $via via3 $strap($net) $y
        apply $rect metal4 $bottom_strip_left $y $bottom_strip_right [expr {$plate - $side * 11.3}]
    }

    # pins
    set pins [list \
        VDD metal1 0 [expr {$height - 1.6}] $width $height \
        VSS metal1 0 0 $width 1.6 \
        LOP metal2 0 [expr {$channel(LOP) - 0.2}] 0.5 [expr {$channel(LOP) + 0.2}] \
        LON metal2 0 [expr {$channel(LON) - 0.2}] 0.5 [expr {$channel(LON) + 0.2}] \
        RFP metal2 0 [expr {$channel(RFP) - 0.2}] 0.5 [expr {$channel(RFP) + 0.2}] \
        RFN metal2 0 [expr {$channel(RFN) - 0.2}] 0.5 [expr {$channel(RFN) + 0.2}] \
        NBIAS metal2 [expr {$tail_x - 0.2}] 0 [expr {$tail_x + 0.2}] 0.5 \
        OUTP metal4 [expr {$width - 0.5}] [expr {$route_low_y - 0.3}] $width [expr {$route_low_y + 0.3}] \
        OUTN metal4 [expr {$width - 0.5}] [expr {$route_high_y - 0.3}] $width [expr {$route_high_y + 0.3}] \
        VSS metal2 0 [expr {$channel(VSS) - 0.2}] 0.5 [expr {$channel(VSS) + 0.2}]]
    draw_pins $pins

    select clear
    box values 0 0 0 0
}

if {![info exists ::gilbert_standalone]} {
    set ::gilbert_standalone 1
}
if {$::gilbert_standalone} {
    draw_standalone gilbert
}
