proc draw_allpass {} {
    set saved_units [units]
    set saved_drc [drc status]
    set previous [cellname list window]
    set saved_box [box values]
    drc off

    # device cells
    set devices {
        res   sky130_fd_pr__res_high_po_0p69 {w 0.69 l 42 nx 5 guard 1}
        sink  sky130_fd_pr__nfet_01v8        {w 2 l 2 nf 1 guard 1 topc 0 botc 1}
        sw1   sky130_fd_pr__pfet_01v8_lvt    {w 2 l 0.35 nf 1 guard 1 topc 0 botc 1}
        sw2   sky130_fd_pr__pfet_01v8_lvt    {w 2 l 0.35 nf 2 guard 1 topc 0 botc 1}
        sw4   sky130_fd_pr__pfet_01v8_lvt    {w 2 l 0.35 nf 4 guard 1 topc 0 botc 1}
        invp  sky130_fd_pr__pfet_01v8        {w 1 l 0.15 nf 1 guard 1 topc 1 botc 0}
        invn  sky130_fd_pr__nfet_01v8        {w 0.5 l 0.15 nf 1 guard 1 topc 1 botc 0}
        cfix  sky130_fd_pr__cap_mim_m3_1     {w 3.4 l 2.8}
        cbit  sky130_fd_pr__cap_mim_m3_1     {w 2 l 2.4}
    }
    if {[cellname list exists allpass] eq "0"} {
        cellname create allpass
    }
    load allpass
    foreach {role generator parameters} $devices {
        if {[cellname list exists allpass_$role] ne "0"} continue
        # an extra key changes the generator's cell hash, which keeps other callers from sharing the cell
        set made [magic::gencell_makecell sky130::$generator {*}$parameters owner allpass]
        cellname rename $made allpass_$role
    }

    # reload before placing, because the generator leaves the box in its own cell
    load allpass
    select top cell
    select area
    delete
    box values 0 0 0 0

    # drawn about the lattice axis at y = 0, shifted so the cell starts at y = 0
    set yp 6.0
    set yt 10.0
    set oy [expr {$yt + 10.1}]
    set top [expr {$yt + 8.9}]
    set bottom [expr {-$oy}]
    set width 103.1

    set rect [list {layer x1 y1 x2 y2} [string map [list @OY $oy] {
        set xl [expr {min($x1, $x2)}]
        set xh [expr {max($x1, $x2)}]
        set yl [expr {min($y1, $y2) + @OY}]
        set yh [expr {max($y1, $y2) + @OY}]
        box values ${xl}um ${yl}um ${xh}um ${yh}um
        paint $layer
    }]]
    set via [list {kind x y} [string map [list @OY $oy] {
        switch $kind {
            mcon {set layers {li m1}; set cut 0.17; set pad 0.29}
            via1 {set layers {m1 m2}; set cut 0.26; set pad 0.32}
            via2 {set layers {m2 m3}; set cut 0.28; set pad 0.37}
            via3 {set layers {m3 m4}; set cut 0.32; set pad 0.4}
        }
        foreach layer [concat $layers $kind] {
            set h [expr {$layer eq $kind ? $cut / 2.0 : ($layer eq "m3" ? 0.25 : $pad / 2.0)}]
            box values [expr {$x - $h}]um [expr {$y - $h + @OY}]um [expr {$x + $h}]um [expr {$y + $h + @OY}]um
            paint $layer
        }
    }]]
    set place [list {cell name x y {orient 0}} [string map [list @OY $oy] {
        box position ${x}um [expr {$y + @OY}]um
        set instance [getcell $cell $orient child 0 0]
        select cell $instance
        identify $name
    }]]

    # series arms with dummy strips round and between them, R1 at y 1.17, R2 at y -1.17
    set xg 26.2
    set ring 3.335
    apply $place allpass_res allpass_r $xg 0 90
    foreach end {-1 1} {
        set xc [expr {$xg + $end * 22.0}]
        foreach s {1 -1} {
            apply $rect li [expr {$xc - 0.6}] [expr {$s * 2.6}] [expr {$xc + 0.6}] [expr {$s * $ring}]
        }
        apply $rect li [expr {$xg + $end * 22.8}] -0.2 [expr {$xg + $end * 23.7}] 0.2
    }

    # input crossing at the left end
    set x1 0.8
    set x2 1.6
    set ybus [expr {$yt + 7.4}]
    set xbus 98.9
    foreach {s xv} [list 1 $x1 -1 $x2] {
        set yr [expr {$s * 1.17}]
        set yb [expr {-$s * $ybus}]
        apply $via via1 4.0 $yr
        apply $rect m2 [expr {$xv - 0.16}] [expr {$yr - 0.15}] 4.16 [expr {$yr + 0.15}]
        apply $via via1 $xv $yr
        apply $rect m1 [expr {$xv - 0.15}] $yr [expr {$xv + 0.15}] $yb
        apply $via via1 $xv $yb
        apply $via via2 $xv $yb
        apply $rect m3 [expr {$xv - 0.25}] [expr {$yb - 0.2}] $xbus [expr {$yb + 0.2}]
        apply $rect m1 0 [expr {-$s * 2.8}] [expr {$x2 + 0.15}] [expr {-$s * 3.2}]
    }

    # output ends and level-shift sinks, mirrored about the axis
    set xo 48.8
    set xm [expr {$xo - 1.145}]
    set ym 5.4
    set yspine 3.25
    apply $place allpass_sink allpass_m1 $xm $ym
    apply $place allpass_sink allpass_m2 $xm [expr {-$ym}] v
    foreach s {1 -1} {
        apply $via via1 $xo [expr {$s * 1.17}]
        apply $via via1 $xo [expr {$s * ($ym + 0.155)}]
        apply $rect m2 [expr {$xo - 0.15}] [expr {$s * 1.01}] [expr {$xo + 0.15}] [expr {$s * ($ym + 0.315)}]
        apply $via via2 $xo [expr {$s * $yspine}]
        apply $via via3 $xo [expr {$s * $yspine}]
        apply $rect li 46.0 [expr {$s * ($ring - 0.05)}] 46.3 [expr {$s * ($ym - 1.7)}]
        apply $rect li 45.855 [expr {$s * ($ym - 0.5)}] 46.595 [expr {$s * ($ym + 0.5)}]
    }

    # middle dummy to the capacitor ring
    apply $rect m1 47.1 -0.08 49.76 0.08
    apply $via via1 49.6 0
    apply $via via2 49.6 0
    apply $rect m3 49.35 -0.3 50.8 0.3

    # bias to both sinks, over the resistor bodies
    set xb 45.7
    set yg [expr {$ym - 1.12}]
    apply $rect m2 [expr {$xb - 0.15}] $bottom [expr {$xb + 0.15}] [expr {$yt + 7.85}]
    foreach s {1 -1} {
        apply $via via1 $xm [expr {$s * $yg}]
        apply $rect m2 [expr {$xb - 0.15}] [expr {$s * ($yg - 0.15)}] $xm [expr {$s * ($yg + 0.15)}]
    }

    # capacitor array, rows T P F N B; the ring of dummies has both plates on VSS
    # plates of different nets stay 1.2 um apart and 1.34 um from another plate's capm
    set xa 52.4
    set pitch 5.1
    set fpitch 7.88
    set xr [expr {$xa + 9 * $pitch}]
    set bits {D 0 1 1 2 2 2 2 H D}
    foreach {row y} [list T $yt P $yp N [expr {-$yp}] B [expr {-$yt}]] {
        for {set c 0} {$c < 10} {incr c} {
            set x [expr {$xa + $c * $pitch}]
            apply $place allpass_cbit allpass_c$row$c $x $y
            if {$row in {T B} || [lindex $bits $c] eq "D"} {
                apply $rect m4 $x [expr {$y - 0.5}] [expr {$x + 1.5}] [expr {$y + 0.5}]
            } else {
                set s [expr {$y > 0 ? 1 : -1}]
                apply $rect m4 [expr {$x - 1.03}] [expr {$s * ($yspine - 0.2)}] [expr {$x - 0.43}] [expr {$y - $s * 0.9}]
            }
        }
    }
    # the fixed row keeps its place under the first nine columns
    set fixed {D A B B A D}
    set xf {}
    for {set k 0} {$k < 6} {incr k} {
        set x [expr {$xa + 4 * $pitch + ($k - 2.5) * $fpitch}]
        lappend xf $x
        apply $place allpass_cfix allpass_cF$k $x 0
        switch [lindex $fixed $k] {
            D {apply $rect m4 [expr {$x + 0.7}] -0.5 [expr {$x + 2.2}] 0.5}
            B {apply $rect m4 [expr {$x - 1.03}] 1.0 [expr {$x - 0.43}] [expr {$yspine + 0.2}]}
            A {apply $rect m4 [expr {$x - 1.03}] -1.0 [expr {$x - 0.43}] [expr {-$yspine - 0.2}]}
        }
    }

    # ring plates joined; only a narrow strip passes under each spine
    set left [expr {$xa - 1.93}]
    set right [expr {$xr + 1.93}]
    foreach s {1 -1} {
        apply $rect m3 $left [expr {$s * ($yt - 1.4)}] $right [expr {$s * ($yt + 1.4)}]
        apply $rect m3 $left [expr {$s * $yp}] [expr {$xa + 1.93}] [expr {$s * $yt}]
        apply $rect m3 [expr {$xr - 1.93}] [expr {$s * $yp}] $right [expr {$s * $yt}]
        apply $rect m3 $left [expr {$s * 1.0}] [expr {$left + 0.4}] [expr {$s * $yp}]
        apply $rect m3 [expr {$right - 0.4}] [expr {$s * 0.4}] $right [expr {$s * $yp}]
        foreach c {3 5 6 7} {
            set x [expr {$xa + $c * $pitch - 1.93}]
            apply $rect m3 [expr {$x - $pitch + 3.86}] [expr {$s * ($yp - 1.4)}] $x [expr {$s * ($yp + 1.4)}]
        }
    }

    # top-plate spines, out to the right edge with the shield between
    set xe [expr {$right + 1.6}]
    foreach s {1 -1} {
        apply $rect m4 [expr {$xo - 0.2}] [expr {$s * ($yspine - 0.2)}] [expr {$xe + 0.2}] [expr {$s * ($yspine + 0.2)}]
        apply $via via3 $xe [expr {$s * $yspine}]
        apply $rect m3 [expr {$xe - 0.25}] [expr {$s * ($yspine - 0.25)}] $width [expr {$s * ($yspine + 0.25)}]
    }
    # the shield starts at the last fixed dummy, which reaches VSS through it
    apply $rect m3 [expr {[lindex $xf end] + 2.63}] -0.4 $width 0.4

    # fixed units to the inputs through both ring columns: INP from below to A, INN from above to B
    foreach {s k1 k2} {-1 1 4 1 2 3} {
        set yl [expr {$s * 0.5}]
        foreach xc [list [expr {$xa - 1.4}] [expr {$xr + 0.4}]] {
            apply $via via2 $xc [expr {$s * $ybus}]
            apply $rect m2 [expr {$xc - 0.15}] [expr {$s * $ybus}] [expr {$xc + 0.15}] $yl
        }
        apply $rect m2 [expr {$xa - 1.55}] [expr {$yl - 0.15}] [expr {$xr + 0.55}] [expr {$yl + 0.15}]
        foreach k [list $k1 $k2] {
            apply $via via2 [expr {[lindex $xf $k] + 1.55}] $yl
        }
    }

    # trim switches above and below their bit units
    set ys [expr {$yt + 4.8}]
    set xs0 [expr {$xa + $pitch}]
    set xs1 [expr {$xa + 2.5 * $pitch}]
    set xs2 [expr {$xa + 5.5 * $pitch}]
    set xsH [expr {$xa + 8 * $pitch}]
    set switches [list \
        0 sw1 $xs0 {0.32} {-0.32} {0} \
        1 sw2 $xs1 {0} {-0.64 0.64} {-0.32 0.32} \
        2 sw4 $xs2 {-0.64 0.64} {-1.28 0 1.28} {-0.96 -0.32 0.32 0.96} \
        H sw1 $xsH {0.32} {-0.32} {0} ]
    set half {sw1 0.975 sw2 1.295 sw4 1.935}
    set line [list 0 [expr {$yt + 2.7}] 1 [expr {$yt + 2.1}] 2 [expr {$yt + 1.5}] H [expr {$yt + 0.9}]]
    set land [list 0 [expr {$xs0 + 0.8}] 1 $xs1 2 $xs2 H [expr {$xsH + 0.8}]]
    set ytie [expr {$yt + 8.5}]
    foreach s {1 -1} {
        foreach {bit cell x drains sources gates} $switches {
            set yc [expr {$s * $ys}]
            apply $place allpass_$cell [expr {$s > 0 ? "allpass_sp$bit" : "allpass_sn$bit"}] $x $yc [expr {$s > 0 ? 0 : "v"}]

            # gate bar to its trim line
            set gx1 [expr {$x + [lindex $gates 0] - 0.155}]
            set gx2 [expr {$x + [lindex $gates end] + 0.155}]
            apply $rect m1 $gx1 [expr {$yc - $s * 1.255}] $gx2 [expr {$yc - $s * 1.025}]
            apply $rect m1 [expr {$x - 0.15}] [expr {$s * ([dict get $line $bit] - 0.15)}] [expr {$x + 0.15}] [expr {$yc - $s * 1.025}]

            # drains to the bit units
            set yd [expr {$yc + $s * 0.18}]
            foreach d $drains {apply $via via1 [expr {$x + $d}] $yd}
            set xl [dict get $land $bit]
            set dx1 [expr {min($x + [lindex $drains 0] - 0.16, $xl - 0.15)}]
            set dx2 [expr {max($x + [lindex $drains end] + 0.16, $xl + 0.15)}]
            apply $rect m2 $dx1 [expr {$yd - 0.15}] $dx2 [expr {$yd + 0.15}]
            set yl [expr {$s * ($yp + 0.8)}]
            apply $rect m2 [expr {$xl - 0.15}] $yl [expr {$xl + 0.15}] $yd
            apply $via via2 $xl $yl

            # sources to the input bus
            foreach src $sources {
                set sx [expr {$x + $src}]
                apply $rect m1 [expr {$sx - 0.115}] $yc [expr {$sx + 0.115}] [expr {$yc + $s * 1.66}]
            }
            set sx1 [expr {$x + [lindex $sources 0] - 0.16}]
            set sx2 [expr {$x + [lindex $sources end] + 0.16}]
            apply $rect m1 $sx1 [expr {$yc + $s * 1.34}] $sx2 [expr {$yc + $s * 1.66}]
            set sx [expr {$x + [lindex $sources [expr {[llength $sources] / 2}]]}]
            apply $via via1 $sx [expr {$yc + $s * 1.5}]
            apply $rect m2 [expr {$sx - 0.15}] [expr {$yc + $s * 1.5}] [expr {$sx + 0.15}] [expr {$s * $ybus}]
            apply $via via2 $sx [expr {$s * $ybus}]

            # well tie
            set tx [expr {$x - [dict get $half $cell] + 0.3}]
            apply $rect li [expr {$tx - 0.15}] [expr {$yc + $s * 1.6}] [expr {$tx + 0.15}] [expr {$s * $ytie}]
            apply $via mcon $tx [expr {$s * $ytie}]
        }
        apply $rect nwell [expr {$xs0 - 1.155}] [expr {$s * ($ys - 1.92)}] [expr {$xsH + 1.155}] [expr {$s * ($ys + 1.92)}]
    }

    # inverters making TRIMB from TRIM, pins on the bottom edge
    set yi [expr {-$ys}]
    set yvss [expr {-$yt - 9.7}]
    set trimpins {}
    foreach {bit xp} {2 20.0 1 25.5 0 31.0 H 36.5} {
        set xn [expr {$xp + 2.455}]
        apply $place allpass_invp allpass_ip$bit $xp $yi
        apply $place allpass_invn allpass_in$bit $xn $yi
        apply $rect m1 [expr {$xp + 0.105}] [expr {$yi - 0.3}] [expr {$xn - 0.105}] [expr {$yi - 0.1}]
        apply $rect m1 [expr {$xn - 0.145}] [expr {$yi + 0.4}] [expr {$xn + 0.145}] [expr {$yi + 0.97}]
        apply $rect m1 [expr {$xp - 0.145}] [expr {$yi + 0.63}] [expr {$xn + 0.145}] [expr {$yi + 0.97}]
        apply $rect li [expr {$xp - 0.875}] [expr {$yi - 0.5}] [expr {$xp - 0.135}] [expr {$yi - 0.1}]
        apply $rect li [expr {$xn + 0.135}] [expr {$yi - 0.4}] [expr {$xn + 0.875}] [expr {$yi - 0.1}]
        apply $rect li [expr {$xp - 0.15}] [expr {-$ytie}] [expr {$xp + 0.15}] [expr {$yi - 1.07}]
        apply $via mcon $xp [expr {-$ytie}]
        apply $rect li [expr {$xn - 0.15}] [expr {$yi + 0.795}] [expr {$xn + 0.15}] [expr {-$ring + 0.1}]

        set xin [expr {$xp + 0.93}]
        set xout [expr {$xp + 1.53}]
        lappend trimpins TRIM$bit m2 [expr {$xin - 0.15}] $bottom [expr {$xin + 0.15}] [expr {$bottom + 1.0}]
        apply $via via1 $xin [expr {$yi + 0.8}]
        apply $rect m2 [expr {$xin - 0.15}] $bottom [expr {$xin + 0.15}] [expr {$yi + 0.8}]
        set yl [dict get $line $bit]
        apply $via via1 $xout [expr {$yi - 0.2}]
        # carried past the INN bus to match the TRIM crossings of the INP bus
        apply $rect m2 [expr {$xout - 0.15}] [expr {$yi - 0.36}] [expr {$xout + 0.15}] [expr {$ybus + 0.45}]
        set xgate [expr {[set xs$bit] + 0.15}]
        foreach s {1 -1} {
            if {$bit ne "H" || $s < 0} {
                apply $via via1 $xout [expr {$s * $yl}]
            }
            apply $rect m1 [expr {$xout - 0.16}] [expr {$s * $yl - 0.15}] $xgate [expr {$s * $yl + 0.15}]
        }
    }

    # supply rails and ties
    apply $rect m1 0 [expr {$top - 0.8}] $width $top
    apply $rect m1 0 $bottom $width [expr {$bottom + 0.8}]
    apply $rect m1 0 [expr {-$ytie - 0.4}] $width [expr {-$ytie + 0.4}]
    set xv 42.0
    apply $via via1 $xv $ytie
    apply $via via1 $xv [expr {-$ytie}]
    apply $rect m2 [expr {$xv - 0.15}] [expr {-$ytie}] [expr {$xv + 0.15}] $ytie

    # the balance switch's line mirrors TRIMBH but is held on VDD, so that switch stays off
    apply $via via1 $xv [dict get $line H]

    set xd [expr {$right + 1.5}]
    apply $rect m3 [expr {$right - 0.5}] [expr {-$yt - 0.25}] [expr {$xd + 0.25}] [expr {-$yt + 0.25}]
    apply $via via2 $xd [expr {-$yt}]
    apply $rect m2 [expr {$xd - 0.15}] $yvss [expr {$xd + 0.15}] [expr {-$yt}]
    apply $via via1 $xd $yvss

    # pins, in the schematic's port order
    set pins [concat [list \
        VDD   m1 0 [expr {$top - 0.8}] $width $top \
        VSS   m1 0 $bottom $width [expr {$bottom + 0.8}] \
        INP   m1 0 -3.2 [expr {$x2 + 0.15}] -2.8 \
        INN   m1 0 2.8 [expr {$x2 + 0.15}] 3.2 ] \
        $trimpins [list \
        NBIAS m2 [expr {$xb - 0.15}] $bottom [expr {$xb + 0.15}] [expr {$bottom + 1.0}] \
        OUTP  m3 [expr {$width - 1.0}] [expr {$yspine - 0.25}] $width [expr {$yspine + 0.25}] \
        OUTN  m3 [expr {$width - 1.0}] [expr {-$yspine - 0.25}] $width [expr {-$yspine + 0.25}] ]]
    set index 1
    foreach {name layer x1 y1 x2 y2} $pins {
        box values ${x1}um [expr {$y1 + $oy}]um ${x2}um [expr {$y2 + $oy}]um
        label $name c $layer
        port make $index
        incr index
    }

    # in a session without a window only a selection moves the box back to the loaded cell
    if {$previous ne "" && $previous ne "allpass" && [cellname list exists $previous] ne "0"} {
        load $previous
        select top cell
    }
    select clear
    units {*}$saved_units
    box values {*}$saved_box
    if {$saved_drc} {drc on}
    return allpass
}

if {![info exists ::allpass_standalone]} {
    set ::allpass_standalone 1
}
if {$::allpass_standalone} {
    draw_allpass
    load allpass
    file mkdir build/layout
    gds write build/layout/allpass.gds
    quit -noprompt
}
