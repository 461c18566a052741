source layout/draw.tcl

proc draw_preamp {} {
    if {[cellname list exists preamp]} {
        error "cell preamp already exists in this session"
    }

    # device sizes, stage 1 and stage 2
    set pair_fingers(1) 8
    set pair_fingers(2) 9
    set pair_finger_width(1) 5
    set pair_finger_width(2) 5
    set pair_length(1) 0.3
    set pair_length(2) 0.15
    set unit_fingers(1) 2
    set unit_fingers(2) 1
    set tail_fingers(1) 8
    set tail_fingers(2) 12
    set tail_finger_width(1) 5
    set tail_finger_width(2) 5
    set tail_length 1
    set load_length(1) 25
    set load_length(2) 18.5
    set load_device(1) res_high_po_1p41
    set load_device(2) res_high_po_2p85
    set load_width(1) 1.41
    set load_width(2) 2.85
    set bias_length 85
    set bias_strips 4
    set mim_side 22

    set rect {args {draw_rect {*}$args}}
    set via {args {draw_via {*}$args}}
    set generate {{name device parameters} {draw_device preamp $name $device $parameters}}
    set place {args {draw_place {*}$args}}
    set tap {args {draw_tap {*}$args}}

    box values 0 0 0 0
    cellname create preamp
    load preamp

    # device cells
    foreach stage {1 2} {
        apply $generate preamp_pair$stage nfet_01v8 [list w $pair_finger_width($stage) l $pair_length($stage) \
            nf $unit_fingers($stage) guard 0 topc 1 botc 0]
        apply $generate preamp_tail$stage nfet_01v8 [list w $tail_finger_width($stage) l $tail_length \
            nf [expr {$tail_fingers($stage) / 2}] guard 0 topc 1 botc 0]
        apply $generate preamp_tail_dummy$stage nfet_01v8 [list w $tail_finger_width($stage) l $tail_length \
            nf 1 guard 0 topc 1 botc 0]
        apply $generate preamp_loads$stage $load_device($stage) [list l $load_length($stage) nx 4 guard 0]
    }
    # each bias resistor is one snake, so that no contact heads are added in series
    apply $generate preamp_bias res_high_po_0p69 [list l [expr {$bias_length / double($bias_strips)}] \
        nx $bias_strips snake 1 guard 0]
    apply $generate preamp_mim cap_mim_m3_1 [list w $mim_side l $mim_side]

    # floorplan in um from the lower left corner, mirrored about the axis with the INP side above it
    set rail 1.6
    set ring 0.9
    set mim_edge 3.0
    set axis_gap 2.0
    set mim_half_x [expr {$mim_side / 2.0 + 0.2}]
    set mim_half_y [expr {$mim_side / 2.0 + 0.93}]
    set mim_pitch [expr {$mim_side + 1.2}]
    set block_width [expr {$mim_pitch + 2 * $mim_half_x}]
    set axis [expr {$mim_edge + 2 * $mim_half_y + $axis_gap / 2}]
    set height [expr {2 * $axis}]
    set run_low 2.2
    set run_high [expr {$height - $run_low}]
    set mim_offset [expr {$axis_gap / 2 + $mim_half_y}]
    set gate_line [expr {$axis_gap / 2 + 0.5}]
    set channel 0.45
    set pad_gap 1.0
    set bias_half [expr {$bias_length / double($bias_strips) / 2 + 1.34}]

    # columns: pair rows, tail halves beyond them, straps inside the ring
    foreach stage {1 2} {
        set finger_pitch [expr {$pair_length($stage) + 0.29}]
        set unit_half($stage) [expr {$unit_fingers($stage) * $finger_pitch / 2 + 0.145}]
        set unit_pitch($stage) [expr {2 * $unit_half($stage) + 0.4}]
        set units($stage) [expr {$pair_fingers($stage) / $unit_fingers($stage)}]
        set row_width [expr {($units($stage) + 1) * $unit_pitch($stage) + 2 * $unit_half($stage)}]
        set tail_pitch [expr {$tail_length + 0.29}]
        set tail_half($stage) [expr {$tail_fingers($stage) / 2 * $tail_pitch / 2 + 0.145}]
        set dummy_half [expr {$tail_pitch / 2 + 0.145}]
        set dummy_offset($stage) [expr {$tail_half($stage) + 0.5 + $dummy_half}]
        set tail_row_width [expr {2 * ($dummy_offset($stage) + $dummy_half)}]
        set content($stage) [expr {max($row_width, $tail_row_width)}]
        set load_half($stage) [expr {$load_length($stage) / 2.0 + 2.08}]
        set load_pitch($stage) [expr {$load_width($stage) + 0.48}]
    }

    # x positions, left to right
    set block_left(1) 1.0
    set block_right(1) [expr {$block_left(1) + $block_width}]
    set vcmi_x(1) [expr {$block_right(1) + 2.9}]
    set gate_x(1) [expr {$block_right(1) + 3.7}]
    set column_left(1) [expr {$block_right(1) + 4.5}]
    set column_right(1) [expr {$column_left(1) + $content(1) + 4.6}]
    set strap_top(1) [expr {$column_right(1) + 0.8}]
    set strap_bottom(1) [expr {$strap_top(1) + 0.8}]
    # unrelated metal3 stays 1.34 um from a MIM (capm.11)
    set block_left(2) [expr {$strap_bottom(1) + 1.5}]
    set block_right(2) [expr {$block_left(2) + $block_width}]
    set vcmi_x(2) [expr {$block_right(2) + 2.9}]
    set load_left(1) [expr {$block_left(2) - 1.0}]
    set load_left(2) [expr {$block_right(2) + 2.3}]
    set vdd_x [expr {$load_left(2) + 1.08}]
    set load_right(2) [expr {$load_left(2) + 2 * $load_half(2)}]
    set out_x [expr {$load_right(2) - 0.6}]
    set gate_x(2) [expr {$load_right(2) + 0.6}]
    set column_left(2) [expr {$gate_x(2) + 0.8}]
    set column_right(2) [expr {$column_left(2) + $content(2) + 4.6}]
    set strap_top(2) [expr {$column_right(2) + 0.8}]
    set strap_bottom(2) [expr {$strap_top(2) + 0.8}]
    set width [expr {$strap_bottom(2) + 0.8}]

    # device A drains the upper net (O1N, OUTN), and its gate is G1P in stage 1 but G2P in stage 2
    set gate_a(1) gate_top
    set gate_a(2) gate_bottom

    # rails
    apply $rect metal1 0 0 $width $rail
    apply $rect metal1 0 [expr {$height - $rail}] $width $height
    apply $tap 0.4 0.35 [expr {$width - 0.4}] 1.25

    # coupling blocks: two MIMs a side, bottom plates joined by metal3 between them and top
    # plates by metal4, the bias snake under the inner MIM with both ends outside the block
    foreach index {1 2} {
        set outer [expr {$block_left($index) + $mim_half_x}]
        set inner [expr {$outer + $mim_pitch}]
        foreach side {1 -1} orientation {270 90} snake_orientation {270 270v} half {top bottom} {
            set y [expr {$axis + $side * $mim_offset}]
            apply $place preamp_mim preamp_c${index}_${half}_outer $outer $y $orientation
            apply $place preamp_mim preamp_c${index}_${half}_inner $inner $y $orientation
            apply $rect metal3 [expr {$outer + $mim_half_x - 0.1}] [expr {$y - $mim_half_y}] \
                [expr {$inner - $mim_half_x + 0.1}] [expr {$y + $mim_half_y}]
            set plate_middle [expr {$y - $side * 0.73}]
            set plate_middle_y($index,$side) $plate_middle
            apply $rect metal4 [expr {$outer + $mim_side / 2.0 - 0.7}] [expr {$plate_middle - 1.5}] \
                [expr {$inner - $mim_side / 2.0 + 0.7}] [expr {$plate_middle + 1.5}]

            set ends [expr {$block_right($index) + 1.2}]
            apply $place preamp_bias preamp_r${index}_$half [expr {$ends - $bias_half + 1.08}] $y $snake_orientation
            # the generator leaves a snake's end contacts bare, so local interconnect and metal1 go on here
            foreach end {-1 1} {
                set end_y [expr {$y + $end * 1.755}]
                foreach {layer inset_x inset_y} {locali 0 0 mcon 0.085 0.08 metal1 0.025 0.05} {
                    apply $rect $layer [expr {$ends - 1.08 + $inset_x}] [expr {$end_y - 0.345 + $inset_y}] \
                        [expr {$ends + 1.08 - $inset_x}] [expr {$end_y + 0.345 - $inset_y}]
                }
            }
            set gate_end [expr {$y - $side * 1.755}]
            apply $via via1 $ends $gate_end
            apply $via via2 $ends $gate_end
            apply $rect metal3 [expr {$block_right($index) - 0.5}] [expr {$gate_end - 0.2}] \
                [expr {$ends + 0.2}] [expr {$gate_end + 0.2}]
            set vcmi_end [expr {$y + $side * 1.755}]
            apply $via via1 $ends $vcmi_end
            apply $rect metal2 [expr {$ends - 0.16}] [expr {$vcmi_end - 0.2}] \
                [expr {$vcmi_x($index) + 0.2}] [expr {$vcmi_end + 0.2}]

            # gate line out of the inner plate to the next column
            set line [expr {$axis + $side * $gate_line}]
            apply $rect metal3 [expr {$block_right($index) - 0.5}] [expr {$line - 0.2}] \
                [expr {$gate_x($index) + 0.2}] [expr {$line + 0.2}]
        }
        set vcmi_low [expr {$axis - $mim_offset - 1.755}]
        apply $rect metal2 [expr {$vcmi_x($index) - 0.2}] [expr {$vcmi_low - 0.2}] \
            [expr {$vcmi_x($index) + 0.2}] [expr {$run_high + 0.2}]
    }
    apply $rect metal2 0 [expr {$run_high - 0.2}] [expr {$vcmi_x(2) + 0.2}] [expr {$run_high + 0.2}]

    # loads, four strips along x: a dummy, the upper net, the lower net, a dummy
    foreach stage {1 2} {
        set x [expr {$load_left($stage) + $load_half($stage)}]
        apply $place preamp_loads$stage preamp_loads$stage $x $axis 270
        set near_pad [expr {$load_left($stage) + 1.08}]
        set far_pad [expr {$load_left($stage) + 2 * $load_half($stage) - 1.08}]
        set strip_half [expr {$load_width($stage) / 2 - 0.05}]
        foreach strip {0 1 2 3} {
            set load_y($strip) [expr {$axis + ($strip - 1.5) * $load_pitch($stage)}]
        }
        foreach strip {0 3} {
            apply $rect metal1 [expr {$near_pad - 0.9}] [expr {$load_y($strip) - $strip_half}] \
                [expr {$far_pad + 0.9}] [expr {$load_y($strip) + $strip_half}]
        }
        if {$stage == 1} {
            # supply end under the coupling block, tied along the axis to the supply strap
            apply $rect metal1 [expr {$far_pad - 0.3}] [expr {$load_y(0) - $strip_half}] \
                [expr {$far_pad + 1.02}] [expr {$load_y(3) + $strip_half}]
            apply $rect metal1 $far_pad [expr {$axis - 0.1}] $vdd_x [expr {$axis + 0.1}]
            set pad_x [expr {$block_left(2) - 0.4}]
            foreach strip {2 1} strap [list $strap_top(1) $strap_bottom(1)] {
                apply $via via1 $pad_x $load_y($strip)
                apply $rect metal2 [expr {$strap_top(1) - 0.2}] [expr {$load_y($strip) - 0.2}] \
                    [expr {$pad_x + 0.16}] [expr {$load_y($strip) + 0.2}]
                apply $via via2 $strap $load_y($strip)
            }
        } else {
            set row_offset [expr {$pad_gap + 0.39 + $pair_finger_width(2) / 2.0}]
            set track_offset [expr {min(1.4, $pair_finger_width(2) / 2.0 - 0.3)}]
            foreach strip {2 1} side {1 -1} {
                apply $via via1 $out_x $load_y($strip)
                apply $rect metal2 [expr {$out_x - 0.2}] $load_y($strip) [expr {$out_x + 0.2}] \
                    [expr {$axis + $side * ($row_offset + $track_offset + 0.23)}]
            }
        }
    }
    apply $rect metal1 [expr {$vdd_x - 0.3}] [expr {$run_low + 0.4}] [expr {$vdd_x + 0.3}] [expr {$height - $rail}]

    # stage columns
    foreach stage {1 2} {
        set left $column_left($stage)
        set right $column_right($stage)
        set pair_width $pair_finger_width($stage)
        set tail_width $tail_finger_width($stage)
        set finger_pitch [expr {$pair_length($stage) + 0.29}]
        set pad_half [expr {max($pair_length($stage) - 0.04, 0.29) / 2}]
        set fingers $unit_fingers($stage)
        set first [expr {$left + $ring + 0.6 + $unit_half($stage)}]
        set last [expr {$first + ($units($stage) + 1) * $unit_pitch($stage)}]
        set centre [expr {($first + $last) / 2}]
        set tail_strap [expr {$right - $ring - 1.5}]
        set bias_strap [expr {$right - $ring - 0.6}]
        set row_offset [expr {$pad_gap + 0.39 + $pair_width / 2.0}]
        set track_offset [expr {min(1.4, $pair_width / 2.0 - 0.3)}]
        set edge [expr {$pad_gap + 0.39 + $pair_width}]
        set tail_pitch [expr {$tail_length + 0.29}]
        set tail_count [expr {$tail_fingers($stage) / 2}]
        set ring_offset [expr {$edge + 0.7 + $tail_width + 0.39 + 0.6 + $ring}]

        # guard ring, tied down to the VSS rail
        set low [expr {$axis - $ring_offset}]
        set high [expr {$axis + $ring_offset}]
        apply $tap $left $low $right [expr {$low + $ring}]
        apply $tap $left [expr {$high - $ring}] $right $high
        apply $tap $left $low [expr {$left + $ring}] $high
        apply $tap [expr {$right - $ring}] $low $right $high
        apply $rect metal1 $left [expr {$rail - 0.1}] [expr {$left + $ring}] [expr {$low + 0.5}]

        # gate tracks between the rows, entered from the coupling block
        set unit_last [expr {$last - $unit_pitch($stage)}]
        foreach side {1 -1} name {gate_top gate_bottom} {
            set y [expr {$axis + $side * $channel}]
            set track($name) $y
            apply $via via2 $gate_x($stage) $y
            apply $rect metal3 [expr {$gate_x($stage) - 0.2}] $y [expr {$gate_x($stage) + 0.2}] \
                [expr {$axis + $side * ($gate_line + 0.2)}]
            apply $rect metal2 [expr {$gate_x($stage) - 0.2}] [expr {$y - 0.2}] \
                [expr {$unit_last + 0.5}] [expr {$y + 0.2}]
        }

        # pair in two rows, common centroid, gates facing the channel, a dummy at each row end
        foreach side {1 -1} orientation {v 0} {
            set y [expr {$axis + $side * ($pad_gap + 0.235 + $pair_width / 2.0)}]
            set middle [expr {$axis + $side * $row_offset}]
            set far [expr {$middle + $side * $track_offset}]
            set near [expr {$middle - $side * $track_offset}]
            set pad_low [expr {$axis + $side * $pad_gap}]
            set pad_high [expr {$axis + $side * ($pad_gap + 0.23)}]
            if {$side > 0} {
                set drain(A) $far
                set drain(B) $near
            } else {
                set drain(A) $near
                set drain(B) $far
            }
            set row_track($side) $middle
            set gate(A) $track($gate_a($stage))
            set gate(B) $track([expr {$gate_a($stage) eq "gate_top" ? "gate_bottom" : "gate_top"}])
            for {set position 0} {$position <= $units($stage) + 1} {incr position} {
                set x [expr {$first + $position * $unit_pitch($stage)}]
                apply $place preamp_pair$stage preamp_m${stage}_${side}_$position $x $y $orientation
                if {$position == 0 || $position == $units($stage) + 1} {
                    apply $rect metal1 [expr {$x - $unit_half($stage) + 0.03}] $pad_low \
                        [expr {$x + $unit_half($stage) - 0.03}] [expr {$axis + $side * ($pad_gap + 0.69)}]
                    set ring_edge [expr {$position == 0 ? $left + $ring - 0.1 : $right - $ring + 0.1}]
                    apply $rect metal1 $ring_edge $pad_low $x $pad_high
                    continue
                }
                set index [expr {$position - 1}]
                # an odd unit count cannot be shared evenly by the rows, so it is laid as a
                # checkerboard, with device A one unit heavier in the upper row
                if {$units($stage) % 2} {
                    set device [expr {$index % 2 == 0 ? "A" : "B"}]
                } else {
                    set device [expr {$index % 4 == 0 || $index % 4 == 3 ? "A" : "B"}]
                }
                if {$side < 0} {
                    set device [expr {$device eq "A" ? "B" : "A"}]
                }
                for {set strip 0} {$strip <= $fingers} {incr strip} {
                    set strip_x [expr {$x + ($strip - $fingers / 2.0) * $finger_pitch}]
                    apply $via via1 $strip_x [expr {$strip % 2 ? $drain($device) : $middle}]
                }
                set jumper [expr {$x - $side * 0.3}]
                set bar_left [expr {min($x - ($fingers / 2.0 - 0.5) * $finger_pitch - $pad_half, $jumper - 0.13)}]
                set bar_right [expr {max($x + ($fingers / 2.0 - 0.5) * $finger_pitch + $pad_half, $jumper + 0.13)}]
                apply $rect metal1 $bar_left $pad_low $bar_right $pad_high
                apply $rect metal1 [expr {$jumper - 0.13}] [expr {$gate($device) - $side * 0.16}] \
                    [expr {$jumper + 0.13}] $pad_low
                apply $via via1 $jumper $gate($device)
            }
            set start [expr {$first + $unit_pitch($stage) - $unit_half($stage)}]
            apply $rect metal2 $start [expr {$middle - 0.23}] [expr {$tail_strap + 0.2}] [expr {$middle + 0.23}]
            foreach y_track [list $far $near] {
                set from [expr {$stage == 2 && $y_track == $far ? $out_x - 0.2 : $start}]
                apply $rect metal2 $from [expr {$y_track - 0.23}] [expr {$strap_bottom($stage) + 0.2}] \
                    [expr {$y_track + 0.23}]
            }
        }

        # tail halves beyond the rows, sources down to a VSS bar, gates out to NBIAS
        foreach side {1 -1} orientation {0 v} {
            set near_edge [expr {$axis + $side * ($edge + 0.7)}]
            set y [expr {$axis + $side * ($edge + 0.7 + $tail_width / 2.0 + 0.155)}]
            set middle [expr {$axis + $side * ($edge + 0.7 + $tail_width / 2.0)}]
            set pad_low [expr {$axis + $side * ($edge + 0.7 + $tail_width + 0.16)}]
            set pad_high [expr {$axis + $side * ($edge + 0.7 + $tail_width + 0.39)}]
            set bar_low [expr {$axis + $side * ($edge + 0.2)}]
            set bar_high [expr {$axis + $side * ($edge + 0.5)}]
            apply $place preamp_tail$stage preamp_m${stage}t_$side $centre $y $orientation
            apply $rect metal1 [expr {$left + $ring - 0.1}] $bar_low [expr {$right - $ring + 0.1}] $bar_high
            for {set strip 0} {$strip <= $tail_count} {incr strip} {
                set strip_x [expr {$centre + ($strip - $tail_count / 2.0) * $tail_pitch}]
                if {$strip % 2} {
                    apply $via via1 $strip_x $middle
                } else {
                    apply $rect metal1 [expr {$strip_x - 0.115}] $bar_low [expr {$strip_x + 0.115}] \
                        [expr {$near_edge + $side * 0.3}]
                }
            }
            set pad_reach [expr {($tail_count / 2.0 - 0.5) * $tail_pitch + 0.48}]
            apply $rect metal1 [expr {$centre - $pad_reach}] $pad_low [expr {$centre + $pad_reach}] $pad_high
            foreach direction {-1 1} {
                set x [expr {$centre + $direction * $dummy_offset($stage)}]
                apply $place preamp_tail_dummy$stage preamp_m${stage}t_${side}_dummy$direction $x $y $orientation
                apply $rect metal1 [expr {$x - $tail_pitch / 2 - 0.115}] $bar_low \
                    [expr {$x + $tail_pitch / 2 + 0.115}] $pad_high
            }
            set track_half [expr {min(0.23, $tail_width / 2.0 - 0.02)}]
            set first_drain [expr {$centre + (1 - $tail_count / 2.0) * $tail_pitch}]
            apply $rect metal2 [expr {$first_drain - 0.16}] [expr {$middle - $track_half}] \
                [expr {$tail_strap + 0.2}] [expr {$middle + $track_half}]
            set tail_track($side) $middle
            set gate_x_last [expr {$centre + ($tail_count / 2.0 - 0.5) * $tail_pitch}]
            set nbias_y [expr {($pad_low + $pad_high) / 2 + $side * 0.045}]
            set nbias_track($side) $nbias_y
            apply $via via1 $gate_x_last $nbias_y
            apply $rect metal2 [expr {$gate_x_last - 0.16}] [expr {$nbias_y - 0.2}] \
                [expr {$bias_strap + 0.2}] [expr {$nbias_y + 0.2}]
        }

        # tail node and bias straps inside the ring
        apply $rect metal3 [expr {$tail_strap - 0.2}] [expr {$tail_track(-1) - 0.2}] \
            [expr {$tail_strap + 0.2}] [expr {$tail_track(1) + 0.2}]
        foreach y [list $tail_track(-1) $tail_track(1) $row_track(-1) $row_track(1)] {
            apply $via via2 $tail_strap $y
        }
        apply $rect metal3 [expr {$bias_strap - 0.2}] [expr {$run_low - 0.2}] \
            [expr {$bias_strap + 0.2}] [expr {$nbias_track(1) + 0.2}]
        foreach y [list $run_low $nbias_track(-1) $nbias_track(1)] {
            apply $via via2 $bias_strap $y
        }

        # drain straps outside the ring, each joining its net's track in both rows
        set far_y [expr {$row_offset + $track_offset}]
        set near_y [expr {$row_offset - $track_offset}]
        foreach strap [list $strap_top($stage) $strap_bottom($stage)] sign {1 -1} {
            apply $rect metal3 [expr {$strap - 0.2}] [expr {$axis - $sign * ($near_y + 0.23)}] \
                [expr {$strap + 0.2}] [expr {$axis + $sign * ($far_y + 0.23)}]
            apply $via via2 $strap [expr {$axis + $sign * $far_y}]
            apply $via via2 $strap [expr {$axis - $sign * $near_y}]
            apply $via via3 $strap [expr {$axis + $sign * $far_y}]
        }
        if {$stage == 1} {
            set reach [expr {$block_left(2) + $mim_half_x - $mim_side / 2.0 + 0.2 + 1.0}]
        } else {
            set reach $width
        }
        foreach sign {1 -1} {
            set y [expr {$axis + $sign * $far_y}]
            apply $rect metal4 [expr {$strap_top($stage) - 0.25}] [expr {$y - 0.3}] $reach [expr {$y + 0.3}]
        }
    }
    apply $rect metal2 0 [expr {$run_low - 0.2}] [expr {$column_right(2) - $ring - 0.4}] [expr {$run_low + 0.2}]

    # pins
    set input_x [expr {$block_left(1) + $mim_half_x - $mim_side / 2.0 + 0.2 + 1.0}]
    set output_y [expr {$pad_gap + 0.39 + $pair_finger_width(2) / 2.0 + min(1.4, $pair_finger_width(2) / 2.0 - 0.3)}]
    apply $rect metal4 0 [expr {$plate_middle_y(1,1) - 0.3}] $input_x [expr {$plate_middle_y(1,1) + 0.3}]
    apply $rect metal4 0 [expr {$plate_middle_y(1,-1) - 0.3}] $input_x [expr {$plate_middle_y(1,-1) + 0.3}]
    set pins [list \
        VDD metal1 0 [expr {$height - $rail}] $width $height \
        VSS metal1 0 0 $width $rail \
        INP metal4 0 [expr {$plate_middle_y(1,1) - 0.3}] 0.5 [expr {$plate_middle_y(1,1) + 0.3}] \
        INN metal4 0 [expr {$plate_middle_y(1,-1) - 0.3}] 0.5 [expr {$plate_middle_y(1,-1) + 0.3}] \
        VCMI metal2 0 [expr {$run_high - 0.2}] 0.5 [expr {$run_high + 0.2}] \
        NBIAS metal2 0 [expr {$run_low - 0.2}] 0.5 [expr {$run_low + 0.2}] \
        OUTP metal4 [expr {$width - 0.5}] [expr {$axis - $output_y - 0.3}] $width [expr {$axis - $output_y + 0.3}] \
        OUTN metal4 [expr {$width - 0.5}] [expr {$axis + $output_y - 0.3}] $width [expr {$axis + $output_y + 0.3}]]
    draw_pins $pins

    select clear
    box values 0 0 0 0
}

if {![info exists ::preamp_standalone]} {
    set ::preamp_standalone 1
}
if {$::preamp_standalone} {
    draw_standalone preamp
}
