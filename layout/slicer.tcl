source layout/draw.tcl

# input pair, per device: fingers (even) and finger width in um
set pair_fingers 6
set pair_finger_width 4

proc draw_slicer {} {
    global pair_fingers pair_finger_width
    if {[cellname list exists slicer]} {
        error "cell slicer already exists in this session"
    }
    if {$pair_fingers % 2 != 0 || $pair_fingers < 2} {
        error "pair_fingers must be even, got $pair_fingers"
    }

    set rect {args {draw_rect {*}$args}}
    set via {args {draw_via {*}$args}}
    set generate {{name device parameters} {draw_device slicer $name $device $parameters}}
    set place {args {draw_place {*}$args}}

    # the same shape and its mirror image about the axis
    set both {{layer x1 y1 x2 y2} {
        upvar rect rect
        apply $rect $layer $x1 $y1 $x2 $y2
        apply $rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
    }}

    set stack {{x y} {
        upvar via via
        apply $via via1 $x $y
        apply $via via2 $x $y
    }}

    # tap strip, contacts kept clear of the ends
    set tap {{kind x1 y1 x2 y2} {
        lassign [expr {$kind eq "n" ? {nsubdiff nsc} : {psubdiff psc}}] diffusion contact
        foreach layer [list $diffusion locali metal1] {
            box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
            paint $layer
        }
        if {$x2 - $x1 > $y2 - $y1} {
            set middle [expr {($y1 + $y2) / 2.0}]
            set contacts [list $contact [expr {$x1 + 0.3}] [expr {$middle - 0.085}] [expr {$x2 - 0.3}] [expr {$middle + 0.085}] \
                mcon [expr {$x1 + 0.3}] [expr {$middle - 0.085}] [expr {$x2 - 0.3}] [expr {$middle + 0.085}]]
        } else {
            set middle [expr {($x1 + $x2) / 2.0}]
            set contacts [list $contact [expr {$middle - 0.085}] [expr {$y1 + 0.3}] [expr {$middle + 0.085}] [expr {$y2 - 0.3}] \
                mcon [expr {$middle - 0.085}] [expr {$y1 + 0.3}] [expr {$middle + 0.085}] [expr {$y2 - 0.3}]]
        }
        foreach {layer a b c d} $contacts {
            box values {*}[lmap value [list $a $b $c $d] {format %.3fum $value}]
            paint $layer
        }
    }}

    box values 0 0 0 0
    cellname create slicer
    load slicer

    # device cells
    set w $pair_finger_width
    set n $pair_fingers
    apply $generate slicer_pair_row nfet_01v8 [list w $w l 0.5 nf $n guard 0 topc 1 botc 0]
    apply $generate slicer_pair_dummy nfet_01v8 [list w $w l 0.5 nf 1 guard 0 topc 1 botc 0]
    apply $generate slicer_tail nfet_01v8 {w 1 l 0.5 nf 1 guard 0 topc 1 botc 1}
    apply $generate slicer_latch_n nfet_01v8 {w 4 l 0.5 nf 1 guard 0 topc 1 botc 0}
    apply $generate slicer_latch_p pfet_01v8 {w 2 l 0.5 nf 1 guard 0 topc 1 botc 0}
    apply $generate slicer_n042 nfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}
    apply $generate slicer_n084 nfet_01v8 {w 0.84 l 0.15 nf 1 guard 0 topc 1 botc 0}
    apply $generate slicer_p042 pfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}
    apply $generate slicer_p084 pfet_01v8 {w 0.84 l 0.15 nf 1 guard 0 topc 1 botc 0}
    apply $generate slicer_p168 pfet_01v8 {w 1.68 l 0.15 nf 1 guard 0 topc 1 botc 0}

    # floorplan in um, x from the axis, y from the bottom edge; the generated devices put
    # the diffusion of an nfet 0.155 um and of a pfet 0.18 um below the cell origin, the
    # gate pad 0.275 um (nfet) or 0.32 um (pfet) beyond the diffusion, and the source and
    # drain 0.395 um (l 0.5) or 0.22 um (l 0.15) either side of the gate
    set pitch 0.79
    set long 0.395
    set short 0.22
    set row_half [expr {$pitch * $n / 2.0 + 0.145}]
    set last_finger [expr {$pitch * ($n - 1) / 2.0}]
    set dummy_x [expr {$row_half + 0.3 + 0.54}]
    set tap_inner [expr {$dummy_x + 0.54 + 0.35}]
    set tap_outer [expr {$tap_inner + 0.5}]
    set edge_strap [expr {max(($tap_inner + $tap_outer) / 2.0, 4.5)}]
    set half [expr {$edge_strap + 0.3}]
    set rail 0.9
    set track [expr {0.3 * $w}]
    set line_end [expr {max(2.6, $last_finger + 0.3)}]
    set latch_x -1.195
    set strap(DP) [expr {$latch_x + $long}]
    set strap(SN) [expr {$latch_x - $long}]
    set strap(TAIL) -1.6
    set strap(INP) -2.4
    set reset_in [expr {-$strap(DP) - $short}]
    set reset_out [expr {-$strap(SN) + $short}]
    set column(SN) -3.85
    set column(QB) -2.82
    set column(CLK) -0.51
    set column(CKB) 0.51
    set column(DATA) 1.65
    set column(Q) 2.82
    set column(RN) 3.85

    # vertical stack, bottom to top
    set tail_y 1.85
    set row_bottom(1) [expr {$tail_y + 1.14}]
    set pad(1) [expr {$row_bottom(1) + $w + 0.275}]
    set pad(2) [expr {$pad(1) + 2.5}]
    set row_bottom(2) [expr {$pad(2) + 0.275}]
    set latch_bottom [expr {$row_bottom(2) + $w + 0.6}]
    set latch_pad [expr {$latch_bottom + 4.275}]
    set shield_low [expr {$latch_pad + 0.3}]
    set line(SN) [expr {$latch_pad + 0.8}]
    set line(RN) [expr {$latch_pad + 1.3}]
    set shield_high [expr {$latch_pad + 1.8}]
    set reset_pad [expr {$latch_pad + 2.3}]
    set reset_bottom [expr {$reset_pad + 0.32}]
    set reset_top [expr {$reset_bottom + 0.42}]
    set load_pad [expr {$reset_top + 0.45}]
    set load_bottom [expr {$load_pad + 0.32}]
    set load_top [expr {$load_bottom + 2.0}]
    set vdd_bottom [expr {$load_top + 0.45}]
    set vdd_top [expr {$vdd_bottom + $rail}]
    set upper_p_top [expr {$vdd_top + 0.45 + 1.68}]
    set upper_p_pad [expr {$upper_p_top + 0.32}]
    for {set level 1} {$level <= 5} {incr level} {
        set channel($level) [expr {$upper_p_pad + 0.5 * $level}]
    }
    set upper_n_pad [expr {$channel(5) + 0.5}]
    set upper_n_bottom [expr {$upper_n_pad + 0.275}]
    set vss_bottom [expr {$upper_n_bottom + 0.84 + 0.45}]
    set height [expr {$vss_bottom + $rail}]
    set upper_p_via [expr {$upper_p_top - 0.21}]
    set upper_n_via [expr {$upper_n_bottom + 0.21}]

    # rails and taps
    apply $rect metal1 -$half 0 $half $rail
    apply $tap p [expr {0.2 - $half}] 0.15 [expr {$half - 0.2}] [expr {$rail - 0.1}]
    apply $rect metal1 -$half $vss_bottom $half $height
    apply $tap p [expr {0.2 - $half}] [expr {$vss_bottom + 0.1}] [expr {$half - 0.2}] [expr {$height - 0.15}]
    apply $rect metal1 -$half $vdd_bottom $half $vdd_top
    apply $tap n [expr {0.2 - $half}] [expr {$vdd_bottom + 0.1}] [expr {$half - 0.2}] [expr {$vdd_top - 0.1}]
    apply $rect nwell -$half [expr {$reset_bottom - 0.6}] $half [expr {$upper_p_top + 0.6}]
    set side_tap_top [expr {$reset_bottom - 1.0}]
    apply $tap p -$tap_outer [expr {$rail - 0.1}] -$tap_inner $side_tap_top
    apply $tap p $tap_inner [expr {$rail - 0.1}] $tap_outer $side_tap_top
    foreach x [list -$edge_strap $edge_strap] {
        apply $rect metal2 [expr {$x - 0.2}] 0.1 [expr {$x + 0.2}] [expr {$height - 0.1}]
        apply $via via1 $x [expr {$rail / 2.0}]
        apply $via via1 $x [expr {$vss_bottom + $rail / 2.0}]
    }

    # tail on the axis, turned so that its source faces VSS and its drain the pair
    apply $place slicer_tail slicer_tail 0 $tail_y 90
    apply $rect metal1 -0.4 [expr {$rail - 0.1}] 0.4 [expr {$tail_y - $long}]
    apply $rect metal1 -0.115 [expr {$tail_y + $long}] 0.115 $row_bottom(1)
    apply $rect metal2 -0.935 [expr {$tail_y - 0.15}] 0.935 [expr {$tail_y + 0.15}]
    apply $via via1 -0.775 $tail_y
    apply $via via1 0.775 $tail_y
    apply $via via2 0 $tail_y

    # input pair in two rows, the upper one flipped and with the devices exchanged, so
    # that the gate channel between them looks the same from INP and from INN; the centre
    # diffusion of each row is a source, so the clock strap passes over the tail only
    set line_y(INP,1) [expr {$pad(1) + 0.5}]
    set line_y(INN,1) [expr {$pad(1) + 1.0}]
    set line_y(INP,2) [expr {$pad(2) - 1.0}]
    set line_y(INN,2) [expr {$pad(2) - 0.5}]
    foreach name [array names line_y] {
        apply $rect metal2 -$line_end [expr {$line_y($name) - 0.15}] $line_end [expr {$line_y($name) + 0.15}]
    }
    set track_end [expr {max($row_half, -$strap(TAIL) + 0.2)}]
    foreach row {1 2} orientation {0 v} side {1 -1} drain_net {{DP DN} {DN DP}} gate_net {{INP INN} {INN INP}} \
            order {{TAIL DP DN} {TAIL DN DP}} {
        set bottom $row_bottom($row)
        set centre [expr {$bottom + $w / 2.0}]
        set origin [expr {$centre + $side * 0.155}]
        apply $place slicer_pair_row slicer_pair_row$row 0 $origin $orientation
        foreach x [list -$dummy_x $dummy_x] name {left right} {
            apply $place slicer_pair_dummy slicer_pair_dummy${row}_$name $x $origin $orientation
            apply $rect metal1 [expr {$x - 0.51}] [expr {$centre - $side * $w / 2.0}] \
                [expr {$x + 0.51}] [expr {$pad($row) + $side * 0.115}]
        }
        foreach net $order offset {-1 0 1} {
            set track_y($net,$row) [expr {$centre + $side * $offset * $track}]
            apply $rect metal2 -$track_end [expr {$track_y($net,$row) - 0.15}] $track_end [expr {$track_y($net,$row) + 0.15}]
        }
        set drains 0
        for {set stripe 0} {$stripe <= $n} {incr stripe} {
            set x [expr {$pitch * ($stripe - $n / 2.0)}]
            if {($stripe - $n / 2) % 2 == 0} {
                set stripe_net($stripe) TAIL
            } else {
                set stripe_net($stripe) [lindex $drain_net [expr {$drains % 2}]]
                incr drains
            }
            apply $via via1 $x $track_y($stripe_net($stripe),$row)
        }
        for {set finger 0} {$finger < $n} {incr finger} {
            set x [expr {$pitch * ($finger - ($n - 1) / 2.0)}]
            set left $stripe_net($finger)
            set drain [expr {$left eq "TAIL" ? $stripe_net([expr {$finger + 1}]) : $left}]
            set gate [lindex $gate_net [lsearch $drain_net $drain]]
            apply $rect metal1 [expr {$x - 0.13}] [expr {$pad($row) - $side * 0.115}] [expr {$x + 0.13}] $line_y($gate,$row)
            apply $via via1 $x $line_y($gate,$row)
        }
    }
    foreach x [list -$dummy_x $dummy_x] {
        apply $rect metal1 [expr {$x - 0.2}] [expr {$rail - 0.1}] [expr {$x + 0.2}] $row_bottom(1)
        apply $rect metal1 [expr {$x - 0.2}] $pad(1) [expr {$x + 0.2}] $pad(2)
    }

    # straps over the pair
    set input_top [expr {$line_y(INN,2) + 0.25}]
    foreach {net x} [list INP $strap(INP) INN [expr {-$strap(INP)}]] {
        apply $rect metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $input_top
        apply $via via2 $x $line_y($net,1)
        apply $via via2 $x $line_y($net,2)
    }
    foreach x [list $strap(TAIL) [expr {-$strap(TAIL)}]] {
        apply $rect metal3 [expr {$x - 0.2}] [expr {$track_y(TAIL,1) - 0.2}] [expr {$x + 0.2}] [expr {$track_y(TAIL,2) + 0.2}]
        apply $via via2 $x $track_y(TAIL,1)
        apply $via via2 $x $track_y(TAIL,2)
    }
    set reset_via [expr {$reset_bottom + 0.21}]
    # both drain straps start on the lower drain track, so that they are equally long
    set drain_strap_bottom [expr {min($track_y(DP,1), $track_y(DN,1))}]
    foreach {net x} [list DP $strap(DP) DN [expr {-$strap(DP)}]] {
        apply $rect metal3 [expr {$x - 0.2}] [expr {$drain_strap_bottom - 0.2}] [expr {$x + 0.2}] [expr {$reset_via + 0.2}]
        apply $via via2 $x $track_y($net,1)
        apply $via via2 $x $track_y($net,2)
        apply $stack $x [expr {$latch_bottom + 2.0}]
        apply $stack $x $reset_via
    }

    # latch: nfets over the pair, reset pfets and the pfet loads above, mirrored
    foreach side {-1 1} name {left right} {
        set x [expr {$side * -$latch_x}]
        apply $place slicer_latch_n slicer_latch_n_$name $x [expr {$latch_bottom + 2.155}] 0
        apply $place slicer_latch_p slicer_latch_p_$name $x [expr {$load_pad + 1.14}] v
        apply $place slicer_p042 slicer_reset_out_$name [expr {$side * $reset_out}] [expr {$reset_pad + 0.35}] v
        apply $place slicer_p042 slicer_reset_in_$name [expr {$side * $reset_in}] [expr {$reset_pad + 0.35}] v
        apply $rect metal1 [expr {$x - 0.085}] $latch_pad [expr {$x + 0.085}] $load_pad
    }
    foreach x [list [expr {$reset_in - $short}] [expr {$reset_out + $short}]] {
        apply $both metal1 [expr {$x - 0.115}] $reset_top [expr {$x + 0.115}] $vdd_bottom
    }
    apply $both metal1 [expr {-$strap(DP) - 0.115}] $load_top [expr {-$strap(DP) + 0.115}] $vdd_bottom
    apply $rect metal2 [expr {-$reset_out - 0.2}] [expr {$reset_pad - 0.15}] [expr {$reset_out + 0.2}] [expr {$reset_pad + 0.15}]
    foreach x [list -$reset_out -$reset_in $reset_in $reset_out] {
        apply $via via1 $x $reset_pad
    }
    apply $via via2 0 $reset_pad

    # cross-coupled gates, each line between the other and a grounded shield, so that the
    # clock bar above sees neither
    apply $rect metal2 [expr {$strap(SN) - 0.2}] [expr {$line(SN) - 0.15}] [expr {-$latch_x + 0.16}] [expr {$line(SN) + 0.15}]
    apply $via via2 $strap(SN) $line(SN)
    apply $via via1 [expr {-$latch_x}] $line(SN)
    apply $rect metal2 [expr {$latch_x - 0.16}] [expr {$line(RN) - 0.15}] [expr {-$strap(SN) + 0.2}] [expr {$line(RN) + 0.15}]
    apply $via via2 [expr {-$strap(SN)}] $line(RN)
    apply $via via1 $latch_x $line(RN)
    foreach y [list $shield_low $shield_high] {
        apply $rect metal2 -$edge_strap [expr {$y - 0.15}] $edge_strap [expr {$y + 0.15}]
    }

    # SN and RN step out on the loads to the far ends of the logic row, clear of the clock buffer
    set load_via [expr {$load_bottom + 1.0}]
    foreach side {-1 1} {
        set x [expr {$side * -$strap(SN)}]
        set outer [expr {$side * $column(RN)}]
        apply $rect metal3 [expr {$x - 0.2}] [expr {$latch_bottom + 1.8}] [expr {$x + 0.2}] [expr {$load_via + 0.2}]
        apply $stack $x [expr {$latch_bottom + 2.0}]
        apply $stack $x $reset_via
        apply $stack $x $load_via
        apply $rect metal2 [expr {min($x, $outer) - 0.2}] [expr {$load_via - 0.15}] [expr {max($x, $outer) + 0.2}] [expr {$load_via + 0.15}]
        apply $via via2 $outer $load_via
        apply $rect metal3 [expr {$outer - 0.2}] [expr {$load_via - 0.2}] [expr {$outer + 0.2}] [expr {$channel(1) + 0.2}]
        apply $stack $outer $channel(1)
    }

    # clock on the axis, from the tail to the buffer
    apply $rect metal3 -0.15 [expr {$tail_y - 0.2}] 0.15 [expr {$channel(2) + 0.2}]

    # logic row: set-reset latch halves at the ends, clock buffer on the axis, output inverter
    set upper_p {SN slicer_p042 M16 QB slicer_p042 M17 CLK slicer_p084 M2 CKB slicer_p168 M4 \
        DATA slicer_p168 M25 Q slicer_p042 M21 RN slicer_p042 M20}
    set upper_n {SN slicer_n042 M19 QB slicer_n042 M18 CLK slicer_n042 M1 CKB slicer_n084 M3 \
        DATA slicer_n084 M24 Q slicer_n042 M22 RN slicer_n042 M23}
    set width(slicer_p042) 0.42
    set width(slicer_p084) 0.84
    set width(slicer_p168) 1.68
    set width(slicer_n042) 0.42
    set width(slicer_n084) 0.84
    foreach {key cell device} $upper_p {
        set x $column($key)
        apply $place $cell slicer_$device $x [expr {$upper_p_top - $width($cell) / 2.0 + 0.18}] 0
        set p_bottom($key) [expr {$upper_p_top - $width($cell)}]
        apply $rect metal1 [expr {$x - 0.085}] $upper_p_pad [expr {$x + 0.085}] $upper_n_pad
    }
    foreach {key cell device} $upper_n {
        set x $column($key)
        apply $place $cell slicer_$device $x [expr {$upper_n_bottom + $width($cell) / 2.0 - 0.155}] v
        set n_top($key) [expr {$upper_n_bottom + $width($cell)}]
    }

    # sources to the rails
    foreach {key side} {SN -1 QB 1 CLK 1 CKB -1 DATA 1 Q -1 RN 1} {
        set x [expr {$column($key) + $side * $short}]
        apply $rect metal1 [expr {$x - 0.115}] $vdd_top [expr {$x + 0.115}] $p_bottom($key)
    }
    foreach {key side} {SN -1 CLK 1 CKB -1 DATA 1 RN 1} {
        set x [expr {$column($key) + $side * $short}]
        apply $rect metal1 [expr {$x - 0.115}] $n_top($key) [expr {$x + 0.115}] $vss_bottom
    }

    # parallel pfets joined under the row, series nfets over it
    set inner [expr {$column(SN) + $short}]
    set outer [expr {$column(QB) - $short}]
    set under [expr {$upper_p_top - 0.42 - 0.3}]
    set over [expr {$upper_n_bottom + 0.42 + 0.3}]
    foreach x [list $inner $outer] {
        apply $both metal1 [expr {$x - 0.115}] [expr {$under - 0.115}] [expr {$x + 0.115}] $upper_p_top
        apply $both metal1 [expr {$x - 0.115}] $upper_n_bottom [expr {$x + 0.115}] [expr {$over + 0.115}]
    }
    apply $both metal1 [expr {$inner - 0.115}] [expr {$under - 0.115}] [expr {$outer + 0.115}] [expr {$under + 0.115}]
    apply $both metal1 [expr {$inner - 0.115}] [expr {$over - 0.115}] [expr {$outer + 0.115}] [expr {$over + 0.115}]

    # risers: Q and QB, the inverter outputs and DATA
    set q_riser [expr {$column(QB) + $short}]
    foreach side {-1 1} {
        set x [expr {$side * -$q_riser}]
        set stub [expr {$side * -$outer}]
        apply $rect metal3 [expr {$x - 0.15}] [expr {$upper_p_via - 0.2}] [expr {$x + 0.15}] [expr {$upper_n_via + 0.2}]
        apply $rect metal2 [expr {min($x, $stub) - 0.16}] [expr {$upper_p_via - 0.15}] [expr {max($x, $stub) + 0.16}] [expr {$upper_p_via + 0.15}]
        apply $via via1 $stub $upper_p_via
        apply $via via2 $x $upper_p_via
        apply $stack $x $upper_n_via
    }
    set ckb_riser [expr {$column(CLK) - $short}]
    set ck_riser [expr {$column(CKB) + $short}]
    foreach x [list $ckb_riser $ck_riser] {
        apply $rect metal3 [expr {$x - 0.15}] [expr {$upper_p_via - 0.2}] [expr {$x + 0.15}] [expr {$upper_n_via + 0.2}]
        apply $stack $x $upper_p_via
        apply $stack $x $upper_n_via
    }
    set data_x [expr {$column(DATA) - $short}]
    apply $rect metal3 [expr {$data_x - 0.15}] [expr {$upper_p_via - 0.2}] [expr {$data_x + 0.15}] $height
    apply $stack $data_x $upper_p_via
    apply $stack $data_x $upper_n_via

    # channel lines: CKB, CK, Q, CLK, QB
    apply $rect metal2 [expr {$ckb_riser - 0.2}] [expr {$channel(1) - 0.15}] [expr {$column(CKB) + 0.16}] [expr {$channel(1) + 0.15}]
    apply $via via2 $ckb_riser $channel(1)
    apply $via via1 $column(CKB) $channel(1)
    apply $rect metal2 -0.2 [expr {$channel(2) - 0.15}] [expr {$ck_riser + 0.2}] [expr {$channel(2) + 0.15}]
    apply $via via2 0 $channel(2)
    apply $via via2 $ck_riser $channel(2)
    apply $rect metal2 [expr {$q_riser - 0.2}] [expr {$channel(3) - 0.15}] [expr {$column(Q) + 0.16}] [expr {$channel(3) + 0.15}]
    apply $via via2 $q_riser $channel(3)
    apply $via via1 $column(Q) $channel(3)
    apply $rect metal2 [expr {$column(CLK) - 0.16}] [expr {$channel(4) - 0.15}] 0.25 [expr {$channel(4) + 0.15}]
    apply $via via1 $column(CLK) $channel(4)
    apply $via via2 0 $channel(4)
    apply $via via3 0 $channel(4)
    apply $rect metal4 -0.25 $channel(4) 0.25 $height
    apply $rect metal2 [expr {$column(QB) - 0.16}] [expr {$channel(5) - 0.15}] [expr {-$q_riser + 0.2}] [expr {$channel(5) + 0.15}]
    apply $via via1 $column(QB) $channel(5)
    apply $via via1 $column(DATA) $channel(5)
    apply $via via2 [expr {-$q_riser}] $channel(5)

    # pins
    set pins [list \
        VDD metal1 -$half $vdd_bottom $half $vdd_top \
        VSS metal1 -$half 0 $half $rail \
        INP metal3 [expr {$strap(INP) - 0.2}] 0 [expr {$strap(INP) + 0.2}] 0.5 \
        INN metal3 [expr {-$strap(INP) - 0.2}] 0 [expr {-$strap(INP) + 0.2}] 0.5 \
        CLK metal4 -0.25 [expr {$height - 0.5}] 0.25 $height \
        DATA metal3 [expr {$data_x - 0.15}] [expr {$height - 0.5}] [expr {$data_x + 0.15}] $height \
        VSS metal1 -$half $vss_bottom $half $height]
    draw_pins $pins

    select clear
    box values 0 0 0 0
}

if {![info exists ::slicer_standalone]} {
    set ::slicer_standalone 1
}
if {$::slicer_standalone} {
    draw_standalone slicer
}
