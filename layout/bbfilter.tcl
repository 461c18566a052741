source layout/draw.tcl

# shunt mim side in um, as in the schematic
set bbfilter_mim_side 19

proc draw_bbfilter {} {
    if {[cellname list exists bbfilter]} {
        error "cell bbfilter already exists in this session"
    }

    set rect {args {draw_rect {*}$args}}
    set via {args {draw_via {*}$args}}
    set generate {{name device parameters} {draw_device bbfilter $name $device $parameters}}
    set place {args {draw_place {*}$args}}
    set half_size {{cell} {draw_half_size bbfilter $cell}}
    set tap {args {draw_tap {*}$args}}

    box values 0 0 0 0
    cellname create bbfilter
    load bbfilter

    set mim_side [expr {double($::bbfilter_mim_side)}]
    set arm_length 86.0
    set strip_width 1.41
    set strip_pitch [expr {$strip_width + 0.48}]

    # each arm is two strips in series
    set segment [expr {$arm_length / 2}]

    apply $generate bbfilter_arms res_high_po_1p41 [list l $segment nx 6 guard 0]
    apply $generate bbfilter_mim cap_mim_m3_1 [list w $mim_side l $mim_side]

    # floorplan in um from the lower left corner; P below the axis, N above it
    set ring 0.9
    set track_gap 0.7
    set res_gap 1.2
    set mim_gap 1.4
    set plate_gap 1.3
    set edge_gap 0.6

    lassign [apply $half_size bbfilter_arms] arms_half_width arms_half_height
    set head [expr {$arms_half_height - 1.08}]
    set edge_track [expr {$ring + $track_gap}]
    set height [expr {2 * ($edge_track + $track_gap + $arms_half_height)}]
    set axis [expr {$height / 2}]
    set arms_x [expr {$ring + $res_gap + $arms_half_width}]
    set channel_x [expr {$arms_x + $arms_half_width + 1.0}]
    set mim_offset [expr {$mim_side / 2 + $mim_gap / 2}]
    set plate_half_width [expr {$mim_side / 2 + 0.93}]
    set mim_x [expr {$channel_x + 0.25 + $plate_gap + $plate_half_width}]
    set width [expr {$mim_x + $plate_half_width + $edge_gap + $ring}]

    apply $place bbfilter_arms bbfilter_arms $arms_x $axis 0
    for {set position 0} {$position < 6} {incr position} {
        set strip($position) [expr {$arms_x + ($position - 2.5) * $strip_pitch}]
    }
    set low_head [expr {$axis - $head}]
    set high_head [expr {$axis + $head}]
    set low_track $edge_track
    set high_track [expr {$height - $edge_track}]

    # substrate ring
    apply $tap 0 0 $width $ring
    apply $tap 0 [expr {$height - $ring}] $width $height
    apply $tap 0 0 $ring $height
    apply $tap [expr {$width - $ring}] 0 $width $height

    # strips D P N P N D; each arm's link runs over the other arm's head
    foreach position {0 5} {
        set x $strip($position)
        apply $rect metal1 [expr {$x - 0.25}] [expr {$ring - 0.1}] [expr {$x + 0.25}] $low_head
        apply $rect metal1 [expr {$x - 0.25}] $high_head [expr {$x + 0.25}] [expr {$height - $ring + 0.1}]
    }
    foreach {from to y} [list 1 3 $high_head 2 4 $low_head] {
        apply $via via1 $strip($from) $y
        apply $via via1 $strip($to) $y
        apply $rect metal2 $strip($from) [expr {$y - 0.2}] $strip($to) [expr {$y + 0.2}]
    }
    foreach {net position y track end} [list \
            INP 1 $low_head $low_track 0 \
            OUTP 3 $low_head $low_track $width \
            INN 2 $high_head $high_track 0 \
            OUTN 4 $high_head $high_track $width] {
        set x $strip($position)
        apply $rect metal1 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $track
        apply $via via1 $x $track
        apply $rect metal2 $x [expr {$track - 0.2}] $end [expr {$track + 0.2}]
    }

    # shunt capacitors, the lower one flipped, bottom plates joined across the axis
    set low_mim [expr {$axis - $mim_offset}]
    set high_mim [expr {$axis + $mim_offset}]
    apply $place bbfilter_mim bbfilter_mim_high $mim_x $high_mim 0
    apply $place bbfilter_mim bbfilter_mim_low $mim_x $low_mim v
    set plate_left [expr {$mim_x - $plate_half_width}]
    set plate_right [expr {$mim_x + $plate_half_width}]
    apply $rect metal3 $plate_left [expr {$low_mim + $mim_side / 2}] $plate_right [expr {$high_mim - $mim_side / 2}]

    # top plates to the output tracks through the channel
    set top_plate_left [expr {$mim_x - $mim_side / 2 - 0.53}]
    foreach {track y} [list $low_track $low_mim $high_track $high_mim] {
        apply $rect metal2 [expr {$channel_x - 0.2}] $track [expr {$channel_x + 0.2}] $y
        apply $via via2 $channel_x $y
        apply $via via3 $channel_x $y
        apply $rect metal4 [expr {$channel_x - 0.25}] [expr {$y - 0.3}] [expr {$top_plate_left + 0.5}] [expr {$y + 0.3}]
    }

    # bottom plates to the ring on the right
    set ring_x [expr {$width - $ring / 2}]
    foreach y [list $low_mim $axis $high_mim] {
        apply $rect metal3 $plate_right [expr {$y - 0.3}] [expr {$ring_x + 0.2}] [expr {$y + 0.3}]
        apply $via via2 $ring_x $y
        apply $via via1 $ring_x $y
    }

    # pins
    set pins [list \
        VSS metal1 0 0 $width $ring \
        INP metal2 0 [expr {$low_track - 0.2}] 0.5 [expr {$low_track + 0.2}] \
        INN metal2 0 [expr {$high_track - 0.2}] 0.5 [expr {$high_track + 0.2}] \
        OUTP metal2 [expr {$width - 0.5}] [expr {$low_track - 0.2}] $width [expr {$low_track + 0.2}] \
        OUTN metal2 [expr {$width - 0.5}] [expr {$high_track - 0.2}] $width [expr {$high_track + 0.2}]]
    draw_pins $pins

    select clear
    box values 0 0 0 0
}

if {![info exists ::bbfilter_standalone]} {
    set ::bbfilter_standalone 1
}
if {$::bbfilter_standalone} {
    draw_standalone bbfilter
}
