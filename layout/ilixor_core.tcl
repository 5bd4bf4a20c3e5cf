# PARAMETERS
set pass_finger_w 35    ;# um
set pass_fingers 40     ;# in one row, split as 2 x nf/2 in the schematic
set cdec_side 27.3      ;# um, four units under one plate
set cdec_units 4
set cc_side 19          ;# um, six units in three columns beside the OTA
set cc_units 6

# small devices, w and l in um
set mirror_w 2          ;# unit of the buffer's mirrors: MPD 2, MPS 6, MPN 2, MND 8, MBS 24, MCS 4 units
set mirror_l 2
set nmirror_block {bs nd bs bs cs bs bs nd bs}   ;# nfet mirror units, four blocks in one row
set nmirror_blocks 4
set mbb_w 8             ;# buffer boost, per finger
set mbb_l 0.5
set mbv_w 8             ;# cascode-gate pull-down at start-up, per finger
set mcg_w 5             ;# common gate, four units
set mcg_l 0.5
set mcgr_w 6.67         ;# common gate's replica, one unit at the common gate's current density
set mcgr_l 0.5
set mcr_w 4             ;# cascode-gate replica, two units
set mcr_l 0.17
set ccb_w 10            ;# cascode-gate bypass
set ccb_l 4
set ccb_fingers 10
set mak_w 1
set mak_l 2
set mai_w 1
set mai_l 0.5
set mab_w 4
set mab_l 0.15
set sg_w 4
set sg_l 0.15
set sp_w 1
set sp_l 0.15
set scs_w 2
set scs_l 0.15
set sv_w 1
set sv_l 0.15
set sn_w 1
set sn_l 0.15
set ss_w 1
set ss_l 0.15
set sr_w 1
set sr_l 0.15
set rcd_segments 12     ;# cascode-gate resistor, 108 um in series segments
set rcd_l 9
set cdm_l 4             ;# rail MOS capacitor, 800 um in all:
set cdm_w 18.05         ;# one row of 40 fingers below the OTA
set cdm_fingers 40
set cdm_mim_w 6         ;# and 13 fingers under the pass device's MIM
set cdm_mim_fingers 13

# SHAPES IN MICRONS
proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name FreeSans 0.1 0 0 0 c $layer
    port make
}

# kit generator cell, its own origin at (x, y)
proc place {inst device x y args} {
    box 0 0 0 0
    set cell [magic::gencell_makecell sky130::$device {*}$args]
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $inst
    return $cell
}

# via stack centred on (x, y) between two routing layers of li1 met1 met2 met3 met4
proc vias {x y from to} {
    set order {li1 met1 met2 met3 met4}
    set cut  {li1 mcon met1 via1 met2 via2 met3 via3}
    set csize {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
    set msize {li1 0.33 met1 0.38 met2 0.38 met3 0.5 met4 0.5}
    set i [lsearch $order $from]
    set j [lsearch $order $to]
    if {$i > $j} {set k $i; set i $j; set j $k}
    for {set k $i} {$k <= $j} {incr k} {
        set layer [lindex $order $k]
        set h [expr {[dict get $msize $layer] / 2.0}]
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        if {$k < $j} {
            set c [dict get $cut $layer]
            set h [expr {[dict get $csize $c] / 2.0}]
            rect $c [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        }
    }
}

# SMALL DEVICES
# A kit transistor with its gate contacts on top only, centred on (cx, cy). Its guard-ring
# bars lie on the edges of the generator's fixed box, so cells placed edge to edge share them.
proc fet {inst device w l nf cx cy} {
    set pmos [string match *pfet* $device]
    set pitch [expr {$l + 0.29}]
    set hw [expr {$nf * $pitch / 2.0 + 0.57}]
    set hh [expr {$w / 2.0 + ($pmos ? 0.655 : 0.63)}]
    place $inst sky130_fd_pr__$device [expr {$cx - $hw}] [expr {$cy - $hh}] w $w l $l nf $nf topc 1 botc 0
    return [dict create cx $cx cy $cy hw $hw hh $hh pitch $pitch nf $nf \
        bottom [expr {$cy - $w / 2.0 - ($pmos ? 0.18 : 0.155)}] \
        pad [expr {$cy + $w / 2.0 + ($pmos ? 0.14 : 0.12)}]]
}

# source or drain column k of a fet down to a track at y
proc column_to {g k y} {
    set x [expr {[dict get $g cx] + ($k - [dict get $g nf] / 2.0) * [dict get $g pitch]}]
    rect met1 [expr {$x - 0.085}] [expr {$y - 0.19}] [expr {$x + 0.085}] [expr {[dict get $g bottom] + 0.1}]
    vias $x $y met1 met2
    return $x
}

# every gate pad of a fet joined, then up to a track at y
proc gate_to {g y} {
    set cx [dict get $g cx]
    set pad [dict get $g pad]
    set nf [dict get $g nf]
    set pitch [dict get $g pitch]
    if {$nf > 1} {
        set half [expr {($nf / 2.0) * $pitch - 0.165}]
        rect met1 [expr {$cx - $half}] [expr {$pad - 0.115}] [expr {$cx + $half}] [expr {$pad + 0.115}]
    }
    rect met1 [expr {$cx - 0.145}] [expr {$pad - 0.115}] [expr {$cx + 0.145}] [expr {$pad + 0.115}]
    rect met1 [expr {$cx - 0.085}] $pad [expr {$cx + 0.085}] [expr {$y + 0.19}]
    vias $cx $y met1 met2
}

# guard ring, at its lower left corner, down to a track at y
proc ring_to {g y} {
    set x [expr {[dict get $g cx] - [dict get $g hw]}]
    set yc [expr {[dict get $g cy] - [dict get $g hh]}]
    vias $x $yc li1 met1
    rect met1 [expr {$x - 0.085}] [expr {$y - 0.19}] [expr {$x + 0.085}] $yc
    vias $x $y met1 met2
}

# A row of nf 1 fets edge to edge from x0, centred on cy. Each entry is
# {inst device w l gate left right body}, the last four being nets; tracks maps each net
# to its y, above the row for gates and below it for the rest. Returns the x after the row
# and, per net, the x of every via dropped on its track.
proc fet_row {x0 cy entries tracks} {
    set x $x0
    set taps [dict create]
    foreach entry $entries {
        lassign $entry inst device w l gate left right body
        set hw [expr {$l / 2.0 + 0.715}]
        set g [fet $inst $device $w $l 1 [expr {$x + $hw}] $cy]
        dict lappend taps "above $gate" [dict get $g cx]
        gate_to $g [dict get $tracks above $gate]
        dict lappend taps "below $left" [column_to $g 0 [dict get $tracks below $left]]
        dict lappend taps "below $right" [column_to $g 1 [dict get $tracks below $right]]
        ring_to $g [dict get $tracks below $body]
        dict lappend taps "below $body" $x
        set x [expr {$x + 2 * $hw}]
    }
    return [list $x $taps]
}

# met2 track at y through every x given
proc track {y xs} {
    set xs [lsort -real $xs]
    rect met2 [expr {[lindex $xs 0] - 0.19}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.19}] [expr {$y + 0.15}]
}

proc draw_ring {x0 y0} {
    set pitch 4.1                        ;# MP2 with its ring plus MP1, 0.27 um from the taps on both sides
    set yres [expr {$y0 + 1.0}]
    set ypd [expr {$yres + 23.71}]
    set ynd [expr {$ypd + 3.01}]
    set ynmos [expr {$ynd + 4.75}]
    set ypmos [expr {$ynmos + 6.8}]
    set y1 [expr {$ypmos + 4.7}]
    set x1 [format %.3f [expr {$x0 + 7 * $pitch + 0.8}]]

    set shape {{ox oy layer a b c d} {
        rect $layer [expr {$ox + $a}] [expr {$oy + $b}] [expr {$ox + $c}] [expr {$oy + $d}]
    }}

    # Folded order 2 3 1 4 5 keeps every ring wire within two pitches; stage 5 sits at the
    # right so that tap leaves on the right edge.
    set columns {{end {}} {stage 2} {stage 3} {stage 1} {stage 4} {stage 5} {end {}}}
    set output {1 n1 2 n2 3 n3 4 n4 5 tap}
    set input {1 tap 2 n1 3 n2 4 n3 5 n4}
    set track {n1 6.9 n2 5.3 n3 6.1 n4 6.9 tap 5.3}   ;# n3 in the middle: least run beside its neighbours in the ring

    # CONTINUOUS N-WELL ON THE RAIL
    rect nwell [expr {$x0 + 0.135}] [expr {$ypmos - 0.265}] [expr {$x1 - 0.135}] [expr {$ypmos + 4.075}]

    set i 0
    foreach column $columns {
        lassign $column kind stage
        set cx [expr {$x0 + 0.4 + $i * $pitch}]
        set xmp1 [expr {$cx + 2.595}]
        set ymp1 [expr {$ypmos + 0.185}]
        set live [expr {$kind eq "stage"}]
        set loaded [expr {$live && $stage != 5}]
        set name [expr {$live ? "s$stage" : "e$i"}]

        # XOR STAGE
        place xmp2_$name sky130_fd_pr__pfet_01v8_lvt $cx $ypmos w 2.5 l 0.35 nf 2 topc 0
        place xmp1_$name sky130_fd_pr__pfet_01v8_lvt $xmp1 $ymp1 w 0.42 l 0.35 nf 1 botc 0 guard 0   ;# well tapped by the MP2 rings on both sides
        place xmn1_$name sky130_fd_pr__nfet_01v8_lvt $cx $ynmos w 5 l 0.35 nf 2 botc 0

        foreach x {0.57 1.85} {
            apply $shape $cx $ypmos met1 [expr {$x - 0.115}] 3.3 [expr {$x + 0.115}] 3.7
            apply $shape $cx $ynmos met1 [expr {$x - 0.115}] 0.0 [expr {$x + 0.115}] 0.5
        }
        foreach x {0.3 1.21 2.12} {
            apply $shape $cx $ypmos mcon [expr {$x - 0.085}] 3.725 [expr {$x + 0.085}] 3.895
            apply $shape $cx $ynmos mcon [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.085
        }
        apply $shape $xmp1 $ymp1 met1 0.49 0.935 0.8 [expr {$ypmos + 3.7 - $ymp1}]

        if {$live} {
            set ylow [expr {min(5.635, [dict get $track [dict get $input $stage]] - 0.19)}]
            apply $shape $cx $ypmos met1 0.735 0.4 3.11 0.63
            apply $shape $cx $ynmos met1 0.735 5.635 3.11 5.865
            apply $shape $cx 0 met1 2.73 [expr {$ynmos + $ylow}] 3.11 [expr {$ymp1 + 0.73}]
            vias [expr {$cx + 1.21}] [expr {$ynmos + 5.2}] met1 met2
            vias [expr {$cx + 1.21}] [expr {$ypmos + 1.0}] met1 met2
            vias [expr {$xmp1 + 0.965}] [expr {$ymp1 + 0.52}] met1 met2
            apply $shape $cx 0 met2 1.06 [expr {$ynmos + 5.2}] 1.36 [expr {$ypmos + 1.0}]
            apply $shape $cx $ypmos met2 1.02 0.6 3.75 0.9

            # VSS DOWN TO THE BOTTOM STRAP
            apply $shape $cx 0 met2 3.45 [expr {$y0 + 0.4}] 3.85 [expr {$ynmos + 0.1}]
            vias [expr {$cx + 3.65}] [expr {$ynmos - 0.2}] met1 met2
            vias [expr {$cx + 3.65}] [expr {$y0 + 0.6}] met2 met3
        } else {
            # END DUMMY, EVERY TERMINAL SHORTED
            apply $shape $cx $ypmos met1 0.455 0.4 1.965 3.335
            apply $shape $xmp1 $ymp1 met1 0.21 0.31 1.08 1.165
            apply $shape $cx $ynmos met1 0.455 0.0 1.965 5.865

            # RAIL DOWN TO THE DUMMY WELLS
            apply $shape $cx 0 met2 3.45 [expr {$ynd - 1.1}] 3.85 [expr {$ypmos + 4.2}]
            vias [expr {$cx + 3.65}] [expr {$ynd - 0.86}] met1 met2
        }

        if {$loaded} {
            # BUFFER INPUT DUMMY
            # The MIM is turned so that its bottom-plate strip lies over MN1 and y drops
            # straight from the drain onto the plate.
            set xgate [expr {$cx + 1.56}]
            set xres [expr {$cx + 0.325}]
            vias [expr {$cx + 1.21}] [expr {$ynmos + 0.8}] met1 met3
            place xc8_$name sky130_fd_pr__cap_mim_m3_1 $cx [expr {$ynmos - 1.86}] w 1.8 l 1.8
            select cell xc8_$name
            rotate 270
            vias $xgate [expr {$ynd + 1.435}] met2 met4
            apply $shape $xgate 0 met4 -0.25 [expr {$ynd + 1.185}] 0.25 [expr {$ynmos - 1.2}]

            place xmnd_$name sky130_fd_pr__nfet_01v8_lvt $cx $ynd w 0.84 l 0.70 nf 1 topc 0
            place xmpd_$name sky130_fd_pr__pfet_01v8_lvt $cx $ypd w 0.84 l 0.70 nf 1 topc 0
            place xr_$name sky130_fd_pr__res_high_po_0p35 $xres $yres w 0.35 l 17.765 nx 3

            # The gate pad lies between the columns of MND and the vss strip, so the columns
            # reach the guard ring on li1 and the gate leaves on met2.
            apply $shape $cx $ynd li1 0.0 0.9 0.655 1.5
            apply $shape $cx $ynd li1 1.475 0.9 2.13 1.5
            vias [expr {$cx + 1.065}] [expr {$ynd + 0.51}] met1 met2
            apply $shape $cx $ynd met2 1.065 0.36 1.71 0.66
            foreach x {0.57 1.56} {
                apply $shape $cx $ypd met1 [expr {$x - 0.115}] 1.6 [expr {$x + 0.115}] 2.3
            }
            foreach x {0.2 1.065 1.93} {
                apply $shape $cx $ynd mcon [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.085
                apply $shape $cx $ypd mcon [expr {$x - 0.085}] 2.065 [expr {$x + 0.085}] 2.235
            }
            apply $shape $cx $ynd met1 0.0 -0.45 3.85 0.15
            vias [expr {$cx + 3.65}] [expr {$ynd - 0.15}] met1 met2

            apply $shape $xgate 0 met2 -0.15 [expr {$ypd + 0.29}] 0.15 [expr {$ynd + 1.435}]
            apply $shape $xgate $ypd met2 -0.55 0.29 0.15 0.67
            vias [expr {$xgate - 0.36}] [expr {$ypd + 0.48}] met1 met2
            apply $shape $xres 0 met1 0.615 [expr {$yres + 22.2}] 0.865 [expr {$ypd + 0.6}]

            # Three series segments of 17.765 um, merged by LVS.
            apply $shape $xres $yres met1 0.615 0.595 1.695 0.9
            apply $shape $xres $yres met1 1.445 22.16 2.525 22.465
            apply $shape $xres $yres met1 2.275 [expr {$y0 + 0.41 - $yres}] 2.525 0.7
            apply $shape $xres $yres mcon 2.315 -0.085 2.485 0.085
            vias [expr {$xres + 2.4}] [expr {$y0 + 0.6}] met1 met3
        }
        incr i
    }

    # RING WIRING
    dict for {stage net} $output {
        set next [expr {$stage % 5 + 1}]
        set ytrack [expr {$ynmos + [dict get $track $net]}]
        set xout [expr {$x0 + 0.4 + [lsearch $columns "stage $stage"] * $pitch + 1.21}]
        set xin [expr {$x0 + 0.4 + [lsearch $columns "stage $next"] * $pitch + 2.92}]
        vias $xout $ytrack met2 met3
        vias $xin $ytrack met1 met3
        set lo [expr {min($xout, $xin) - 0.25}]
        set hi [expr {$net eq "tap" ? $x1 : max($xout, $xin) + 0.25}]
        rect met3 $lo [expr {$ytrack - 0.15}] $hi [expr {$ytrack + 0.15}]
    }
    set ytap [expr {$ynmos + [dict get $track tap]}]

    # RAIL, VSS AND TAP TERMINALS
    rect met1 [expr {$x0 + 0.3}] [expr {$ypmos + 3.6}] [expr {$x1 - 0.3}] [expr {$ypmos + 4.4}]
    rect met3 $x0 [expr {$ypmos + 3.5}] $x1 $y1
    for {set i 0} {$i < 7} {incr i} {
        foreach dx {0.6 2.1 3.65} {
            vias [expr {$x0 + 0.4 + $i * $pitch + $dx}] [expr {$ypmos + 4.0}] met1 met3
        }
    }
    rect met1 [expr {$x0 + 0.3}] [expr {$ynmos - 0.55}] [expr {$x1 - 0.3}] [expr {$ynmos + 0.15}]
    rect met1 [expr {$x0 + 0.3}] [expr {$ynd - 1.1}] [expr {$x1 - 0.3}] [expr {$ynd - 0.62}]
    rect met3 $x0 $y0 $x1 [expr {$y0 + 1.2}]
    rect met3 [expr {$x1 - 1.2}] [expr {$ytap - 0.5}] $x1 [expr {$ytap + 0.5}]

    return [dict create bbox [list $x0 $y0 $x1 $y1] terms [dict create \
        rail [list [list met3 $x0 [expr {$ypmos + 3.5}] $x1 $y1]] \
        vss [list [list met3 $x0 $y0 $x1 [expr {$y0 + 1.2}]]] \
        tap [list [list met3 [expr {$x1 - 1.2}] [expr {$ytap - 0.5}] $x1 [expr {$ytap + 0.5}]]]]]
}

proc draw_pass {x0 y0} {
    global pass_finger_w pass_fingers cdec_side cdec_units cdm_l cdm_mim_w cdm_mim_fingers
    set w $pass_finger_w
    set nf $pass_fingers
    set l 0.17

    # MIM ARRAY GEOMETRY
    set cols [expr {int(ceil(sqrt($cdec_units)))}]
    set rows [expr {int(ceil(double($cdec_units) / $cols))}]
    set unitw [expr {$cdec_side + 1.86}]
    set unith [expr {$cdec_side + 0.4}]
    set mx0 [expr {$x0 + 1.0}]
    set my0 [expr {$y0 + 3.1}]
    set mx1 [expr {round(1000 * ($mx0 + $cols * $unitw + ($cols - 1) * 1.2)) / 1000.0}]
    set my1 [expr {round(1000 * ($my0 + $rows * $unith + ($rows - 1) * 1.2)) / 1000.0}]
    set x1 [expr {round(1000 * ($mx1 + 2.0)) / 1000.0}]
    set y1 [expr {round(1000 * ($my1 + 2.7)) / 1000.0}]

    # PASS DEVICE AND CASCODE GEOMETRY
    # At this L the generator contacts each finger at one end only, so a second
    # contact row is drawn at the other end and the guard ring is moved out to make room.
    # The cascode sits left of the pass device, the two sharing one guard-ring bar.
    set pitch [expr {$l + 0.31}]
    set gx [expr {1.14 + $nf * $pitch}]
    set cnf [expr {$nf / 2}]
    set cgx [expr {1.14 + $cnf * $pitch}]
    set gy [expr {$w + 3.17}]
    set rowgap [expr {$my0 + $unith + 0.6}]
    set ydc [expr {$rows > 1 ? $rowgap : ($my0 + $my1) / 2.0}]
    set span [expr {3.0 + $cgx + $gx + 4.8}]
    set cdx [expr {round(20 * (($mx0 + $mx1) / 2.0 - $span / 2.0 + 3.0)) / 20.0}]
    set dx [expr {$cdx + $cgx}]
    set dy [expr {round(20 * ($ydc - $gy / 2.0)) / 20.0}]
    set ydc [expr {$dy + $gy / 2.0}]
    set yd0 [expr {$dy + 1.585}]
    set yd1 [expr {$yd0 + $w}]
    set xr [expr {$dx + $gx}]
    set px0 [expr {$dx + 0.81}]
    set pxn [expr {$dx + 0.81 + ($nf - 1) * $pitch}]
    set cpx0 [expr {$cdx + 0.81}]
    set cpxn [expr {$cdx + 0.81 + ($cnf - 1) * $pitch}]

    place xmp sky130_fd_pr__pfet_01v8 $dx $dy w $w l $l nf $nf \
        viagl 100 viagr 100 set_y_to_guard 1.1
    place xmc sky130_fd_pr__pfet_01v8 $cdx $dy w $w l $l nf $cnf \
        viagl 100 viagr 100 set_y_to_guard 1.1

    # SECOND GATE CONTACT ROW
    set fingers {}
    for {set k 0} {$k < $cnf} {incr k} {lappend fingers $k [expr {$cpx0 + $k * $pitch}]}
    for {set k 0} {$k < $nf} {incr k} {lappend fingers $k [expr {$px0 + $k * $pitch}]}
    foreach {k px} $fingers {
        if {$k % 2 == 0} {
            set y0p [expr {$yd1 + 0.13}]
            set ya [expr {$yd1 + 0.72}]
        } else {
            set y0p [expr {$yd0 - 0.13}]
            set ya [expr {$yd0 - 1.05}]
        }
        set yb [expr {$ya + 0.33}]
        rect poly [expr {$px - 0.085}] [expr {min($y0p, $ya)}] [expr {$px + 0.085}] [expr {max($y0p, $yb)}]
        rect poly [expr {$px - 0.165}] $ya [expr {$px + 0.165}] $yb
        rect li1 [expr {$px - 0.165}] [expr {$ya + 0.08}] [expr {$px + 0.165}] [expr {$yb - 0.08}]
        rect pc [expr {$px - 0.085}] [expr {$ya + 0.08}] [expr {$px + 0.085}] [expr {$yb - 0.08}]
        rect mcon [expr {$px - 0.085}] [expr {$ya + 0.08}] [expr {$px + 0.085}] [expr {$yb - 0.08}]
    }

    # GATE STRAPS
    set sx0 [expr {$px0 - 0.145}]
    set sx1 [expr {$pxn + 0.145}]
    set gvx0 [expr {$xr + 3.0}]
    set gvx1 [expr {$xr + 3.8}]
    foreach {ga gb ba bb} [list [expr {$yd1 + 0.205}] [expr {$yd1 + 1.0}] [expr {$yd1 + 0.35}] [expr {$yd1 + 1.0}] \
                               [expr {$yd0 - 1.0}] [expr {$yd0 - 0.205}] [expr {$yd0 - 1.0}] [expr {$yd0 - 0.35}]] {
        rect met1 $sx0 $ga $sx1 $gb
        rect via1 [expr {$sx0 + 0.1}] [expr {$ba + 0.09}] [expr {$sx1 - 0.1}] [expr {$bb - 0.09}]
        rect met2 $sx0 $ba $gvx1 $bb
    }
    rect met2 $gvx0 [expr {$yd0 - 1.0}] $gvx1 [expr {$yd1 + 1.0}]
    rect met2 $gvx0 [expr {$ydc - 0.4}] [expr {$x1 - 0.5}] [expr {$ydc + 0.4}]
    vias [expr {$x1 - 0.7}] $ydc met2 met3
    rect met3 [expr {$x1 - 1.4}] [expr {$ydc - 1.0}] $x1 [expr {$ydc + 1.0}]

    # CASCODE GATE STRAPS
    # One met2 strap on top, which also carries vcas over the pass device to the right edge.
    set csx0 [expr {$cpx0 - 0.145}]
    set csx1 [expr {$cpxn + 0.145}]
    rect met1 $csx0 [expr {$yd1 + 0.205}] $csx1 [expr {$yd1 + 1.0}]
    rect met1 $csx0 [expr {$yd0 - 1.0}] $csx1 [expr {$yd0 - 0.205}]
    rect via1 [expr {$csx0 + 0.1}] [expr {$yd1 + 0.44}] [expr {$csx1 - 0.1}] [expr {$yd1 + 0.91}]
    rect met2 $csx0 [expr {$yd1 + 0.35}] $csx1 [expr {$yd1 + 1.95}]
    set yvcas [expr {$yd1 + 1.7}]
    rect met2 $csx1 [expr {$yvcas - 0.25}] $x1 [expr {$yvcas + 0.25}]

    # SOURCE AND DRAIN STRIPS
    # Odd strips carry x from the pass drains to the cascode sources. Even strips are vdd
    # over the pass device, fed from the right-hand guard-ring spine, and the rail over
    # the cascode, fed from a spine on its left. The cascode's 20 fingers drain into 10
    # columns, the fewest that they can share.
    set nstrip [expr {2 * int($w / 8.0) + 1}]
    set sgap 0.6
    set sh [expr {($w - ($nstrip - 1) * $sgap) / $nstrip}]
    for {set j 0} {$j < $nstrip} {incr j} {
        set ys0 [expr {$yd0 + $j * ($sh + $sgap)}]
        set ys1 [expr {$ys0 + $sh}]
        if {$j % 2 == 0} {
            rect met2 [expr {$dx + 0.3}] $ys0 [expr {$xr + 0.6}] $ys1
            rect via1 [expr {$xr - 0.1}] [expr {$ys0 + 0.1}] [expr {$xr + 0.4}] [expr {$ys1 - 0.1}]
            rect met2 [expr {$cdx - 2.0}] $ys0 [expr {$cdx + 0.57 + ($cnf - 1) * $pitch + 0.2}] $ys1
        } else {
            rect met2 [expr {$cdx + 0.3}] $ys0 [expr {$xr - 0.3}] $ys1
            if {$j == 1} {set xstrip [list met2 [expr {$cdx + 0.3}] $ys0 [expr {$xr - 0.3}] $ys1]}
        }
        set columns {}
        for {set i [expr {$j % 2}]} {$i <= $nf} {incr i 2} {lappend columns [expr {$dx + 0.57 + $i * $pitch}]}
        for {set i [expr {($j + 1) % 2}]} {$i <= $cnf} {incr i 2} {lappend columns [expr {$cdx + 0.57 + $i * $pitch}]}
        foreach cx $columns {
            rect met1 [expr {$cx - 0.13}] [expr {$ys0 + 0.03}] [expr {$cx + 0.13}] [expr {$ys1 - 0.03}]
            rect via1 [expr {$cx - 0.13}] [expr {$ys0 + 0.06}] [expr {$cx + 0.13}] [expr {$ys1 - 0.06}]
        }
        if {$j == 1} {set ydr0 $ys0}
        if {$j == $nstrip - 2} {set ydr1 $ys1}
    }

    # VDD SPINES ON THE GUARD RING
    set yv [expr {$my1 + 1.95}]
    rect met1 [expr {$cdx - 0.6}] $dy [expr {$cdx + 0.3}] $yv
    rect met1 [expr {$xr - 0.3}] $dy [expr {$xr + 0.6}] $yv
    vias $cdx $yv met1 met3
    vias $xr $yv met1 met3
    rect met3 [expr {$x0 + 5.6}] [expr {$my1 + 1.2}] $x1 $y1
    rect met3 [expr {$x1 - 1.4}] [expr {$ydc + 4.0}] $x1 $y1

    # RAIL SPINE
    set yr [expr {$y0 + 1.5}]
    rect met2 [expr {$cdx - 2.0}] [expr {$yr - 0.19}] [expr {$cdx - 1.2}] $ydr1
    vias [expr {$cdx - 1.6}] $yr met2 met4

    # P-TAP GUARD ON VSS
    set tx0 [expr {$cdx - 3.0}]
    set tx1 [expr {$xr + 4.8}]
    set ty0 [expr {$dy - 1.5}]
    set ty1 [expr {$dy + $gy + 1.5}]
    foreach {ax0 ay0 ax1 ay1} [list $tx0 $ty0 $tx1 $ty0  $tx0 $ty1 $tx1 $ty1  $tx0 $ty0 $tx0 $ty1  $tx1 $ty0 $tx1 $ty1] {
        rect psd [expr {$ax0 - 0.25}] [expr {$ay0 - 0.25}] [expr {$ax1 + 0.25}] [expr {$ay1 + 0.25}]
        rect li1 [expr {$ax0 - 0.165}] [expr {$ay0 - 0.165}] [expr {$ax1 + 0.165}] [expr {$ay1 + 0.165}]
        rect psc [expr {$ax0 - 0.085}] [expr {$ay0 - 0.085}] [expr {$ax1 + 0.085}] [expr {$ay1 + 0.085}]
    }
    # Ties to the MIM bottom plate only in the gaps between units, because via2 may not sit under capm.
    set colgap [expr {$mx0 + $unitw + 0.7}]
    vias $colgap $ty0 li1 met3
    vias $colgap $ty1 li1 met3
    if {$rows > 1} {vias $tx0 $ydc li1 met3}

    # RAIL MOS CAPACITOR UNDER THE MIM
    # One row between the guard ring and the MIM's lower edge. The gate strap meets the
    # cascode's rail spine; sources, drains and the ring join a met1 strap below, which
    # reaches the vss tie in the column gap on met2.
    set hh [expr {$cdm_mim_w / 2.0 + 0.63}]
    set g [fet xcdm_2 nfet_01v8 $cdm_mim_w $cdm_l $cdm_mim_fingers [expr {($mx0 + $mx1) / 2.0}] [expr {$ty0 - 0.605 - $hh}]]
    set cx [dict get $g cx]
    set hw [dict get $g hw]
    set pad [dict get $g pad]
    set half [expr {$hw - 0.57 - 0.165}]
    rect met1 [expr {$cx - $half}] [expr {$pad - 0.115}] [expr {$cx + $half}] [expr {$pad + 0.115}]
    vias [expr {$cdx - 1.6}] $pad met1 met2
    set ybar [expr {$ty0 - 0.605 - 2 * $hh}]
    rect met1 [expr {$cx - $hw - 0.19}] [expr {$ybar - 0.5}] [expr {$cx + $hw + 0.19}] [expr {$ybar + 0.19}]
    for {set k 0} {$k <= $cdm_mim_fingers} {incr k} {
        set xs [expr {$cx - $hw + 0.57 + $k * ($cdm_l + 0.29)}]
        rect met1 [expr {$xs - 0.115}] $ybar [expr {$xs + 0.115}] [dict get $g bottom]
        if {$k < $cdm_mim_fingers} {vias [expr {$xs + ($cdm_l + 0.29) / 2.0}] $ybar li1 met1}
    }
    vias [expr {$cx - $hw}] $ybar li1 met1
    vias [expr {$cx + $hw}] $ybar li1 met1
    vias $colgap [expr {$ybar - 0.25}] met1 met2
    rect met2 [expr {$colgap - 0.19}] [expr {$ybar - 0.44}] [expr {$colgap + 0.19}] $ty0

    # DECOUPLING MIM
    for {set u 0} {$u < $cdec_units} {incr u} {
        set ux [expr {$mx0 + ($u % $cols) * ($unitw + 1.2)}]
        set uy [expr {$my0 + ($u / $cols) * ($unith + 1.2)}]
        place xcd[expr {$u + 1}] sky130_fd_pr__cap_mim_m3_1 $ux $uy w $cdec_side l $cdec_side
    }
    rect met3 $mx0 $my0 $mx1 $my1
    rect met3 $x0 [expr {$ydc - 8.0}] [expr {$mx0 + 0.5}] [expr {$ydc - 2.0}]
    rect met3 $mx0 [expr {$my1 - 0.5}] [expr {$x0 + 5.0}] $y1
    for {set c 0} {$c < $cols} {incr c} {
        set ux [expr {$mx0 + $c * ($unitw + 1.2)}]
        rect met4 [expr {$ux + 0.395}] [expr {$y0 + 1.0}] [expr {$ux + $cdec_side + 0.005}] [expr {$my1 - 0.395}]
    }
    rect met4 $mx0 $y0 $x1 [expr {$y0 + 2.5}]
    rect met4 [expr {$x1 - 1.4}] $y0 $x1 [expr {$y0 + 6.0}]

    return [dict create bbox [list $x0 $y0 $x1 $y1] terms [dict create \
        rail [list [list met4 $mx0 $y0 $x1 [expr {$y0 + 2.5}]] [list met4 [expr {$x1 - 1.4}] $y0 $x1 [expr {$y0 + 6.0}]]] \
        gate [list [list met3 [expr {$x1 - 1.4}] [expr {$ydc - 1.0}] $x1 [expr {$ydc + 1.0}]]] \
        vcas [list [list met2 [expr {$x1 - 1.0}] [expr {$yvcas - 0.25}] $x1 [expr {$yvcas + 0.25}]]] \
        x [list $xstrip] \
        vdd [list [list met3 [expr {$x1 - 1.4}] [expr {$ydc + 4.0}] $x1 $y1] [list met3 [expr {$x0 + 5.6}] [expr {$my1 + 1.2}] $x1 $y1]] \
        vss [list [list met3 $x0 [expr {$ydc - 8.0}] [expr {$mx0 + 0.5}] [expr {$ydc - 2.0}]] [list met3 $mx0 [expr {$my1 - 0.5}] [expr {$x0 + 5.0}] $y1]]]]
}
proc draw_ota {x0 y0} {
    global cc_side sr_w sr_l mirror_w mirror_l nmirror_block nmirror_blocks mbb_w mbb_l mbv_w mcg_w mcg_l \
        mcgr_w mcgr_l mcr_w mcr_l ccb_w ccb_l ccb_fingers \
        mak_w mak_l mai_w mai_l mab_w mab_l sg_w sg_l sp_w sp_l scs_w scs_l sv_w sv_l sn_w sn_l \
        ss_w ss_l rcd_segments rcd_l cdm_w cdm_l cdm_fingers
    # shapes, vias and devices relative to the corner
    set map [list @X $x0 @Y $y0]
    set R [list {layer a b c d} [string map $map {
        rect $layer [expr {@X + $a}] [expr {@Y + $b}] [expr {@X + $c}] [expr {@Y + $d}]
    }]]
    set V [list {x y from to} [string map $map {
        vias [expr {@X + $x}] [expr {@Y + $y}] $from $to
    }]]
    set P [list {inst device x y args} [string map $map {
        place $inst sky130_fd_pr__$device [expr {@X + $x}] [expr {@Y + $y}] {*}$args
    }]]
    # tap ring with a 0.43 band, outer edge a b c d
    set ring [list {diff cont a b c d} [string map $map {
        foreach {p q r s} [list $a $b $c [expr {$b + 0.43}] $a [expr {$d - 0.43}] $c $d \
                $a $b [expr {$a + 0.43}] $d [expr {$c - 0.43}] $b $c $d] {
            rect $diff [expr {@X + $p}] [expr {@Y + $q}] [expr {@X + $r}] [expr {@Y + $s}]
            rect $cont [expr {@X + $p + 0.13}] [expr {@Y + $q + 0.13}] \
                [expr {@X + $r - 0.13}] [expr {@Y + $s - 0.13}]
            rect li1 [expr {@X + $p + 0.05}] [expr {@Y + $q + 0.05}] \
                [expr {@X + $r - 0.05}] [expr {@Y + $s - 0.05}]
        }
    }]]

    set width 153.5
    set height 54.0
    set yenb 4.25
    set yen 5.25

    # The compensation capacitor's third column lies left of the corner, out to xl.
    set xl -22.06

    # SUPPLY BUSES
    # vdd stops short of the capacitor, so that s can rise past it on met4.
    apply $R met4 $xl 1.0 $width 3.5
    apply $R met4 45.5 50.5 $width 53.0

    # COMPENSATION CAPACITOR, SIX UNITS ON ONE BOTTOM PLATE (THE RAIL)
    set ax 1.5
    set ay 6.0
    foreach {name i j} {xcc1 -1 0 xcc2 0 0 xcc3 1 0 xcc4 -1 1 xcc5 0 1 xcc6 1 1} {
        apply $P $name cap_mim_m3_1 [expr {$ax + 22.06 * $i}] [expr {$ay + 21.4 * $j}] w $cc_side l $cc_side
    }
    apply $R met3 [expr {$ax - 22.06}] $ay [expr {$ax + 42.92}] [expr {$ay + 40.8}]
    apply $R met3 $xl 12.0 [expr {$xl + 2.0}] 40.0
    foreach i {-1 0 1} {
        set cx [expr {$ax + 22.06 * $i}]
        apply $R met4 [expr {$cx + 2}] [expr {$ay + 18.9}] [expr {$cx + 17}] [expr {$ay + 21.9}]
    }
    set ncc [expr {$ay + 20.4}]
    apply $R met4 [expr {$ax - 20.06}] [expr {$ncc - 0.5}] [expr {$ax + 39.06}] [expr {$ncc + 0.5}]

    # RAIL PULL-DOWN
    # drain to the capacitor's bottom plate on met3, source and ring down to the vss bus,
    # gate onto the enb riser
    set hh [expr {$sr_w / 2.0 + 0.63}]
    set g [fet xsr nfet_01v8 $sr_w $sr_l 1 [expr {$x0 + 46.6}] [expr {$y0 + 6.77 + $hh}]]
    set xd [column_to $g 0 [expr {$y0 + 6.2}]]
    vias $xd [expr {$y0 + 6.2}] met2 met3
    rect met3 [expr {$x0 + 44.0}] [expr {$y0 + 5.95}] [expr {$xd + 0.25}] [expr {$y0 + 6.45}]
    set xs [column_to $g 1 [expr {$y0 + 2.25}]]
    vias $xs [expr {$y0 + 2.25}] met2 met4
    ring_to $g [expr {$y0 + 2.25}]
    vias [expr {[dict get $g cx] - [dict get $g hw]}] [expr {$y0 + 2.25}] met2 met4
    set yg [expr {6.77 + 2 * $hh + 0.5}]
    gate_to $g [expr {$y0 + $yg}]
    apply $R met2 45.0 [expr {$yg - 0.15}] [expr {[dict get $g cx] - $x0}] [expr {$yg + 0.15}]

    # en and enb rise to the buffer's switches above the OTA, crossing the gate line on met2.
    apply $R met3 49.4 0 50.0 47.35
    apply $R met3 49.2 0 50.2 2.0
    apply $V 49.7 $yen met2 met3
    apply $V 49.7 47.1 met2 met3
    apply $R met2 49.5 46.9 49.9 50.3
    apply $V 49.7 50.1 met2 met3
    apply $R met3 47.7 0 48.7 4.5
    apply $V 48.2 $yenb met2 met3
    apply $R met2 45.0 [expr {$yenb - 0.25}] 45.4 50.3
    apply $V 45.2 50.1 met2 met3

    # INPUT PAIR
    # One row of 2-finger groups, A B B A, centred under the mirror, with a dummy at each end.
    set px 55.0
    set qw 11.14
    set qx [expr {$px + 21.37 - $qw / 2.0}]
    set ry 7.1
    set ya [expr {$ry + 30.9}]
    set yb [expr {$ry + 31.6}]
    set xd1 [expr {$px + 45.04}]
    set xinn [expr {$px + 46.54}]
    set xtail [expr {$px + 48.04}]
    set xout [expr {$px - 2.3}]
    set xinp [expr {$px - 3.6}]
    # each drain net has a strap near each end of the fingers
    set straps {d1 {3.0 27.0} out {5.5 24.5} tail {15.0}}
    set stubs {}
    foreach k {0 1 2 3} type {A B B A} {
        set xi [expr {$qx + 1.38 + 2.17 * $k}]
        set name [expr {$type eq "A" ? "xm1" : "xm2"}]
        apply $P ${name}_$k nfet_01v8_lvt $xi $ry w 30 l 0.5 nf 2 guard 0 botc 0
        apply $R met1 [expr {$xi + 0.31}] [expr {$ry + 30.29}] [expr {$xi + 1.56}] [expr {$ry + 30.52}]
        # gate stub to its line
        set yg [expr {$type eq "A" ? $ya : $yb}]
        set xs [expr {$xi + 0.935}]
        lappend stubs $xs
        apply $R met1 [expr {$xs - 0.19}] [expr {$ry + 30.29}] [expr {$xs + 0.19}] [expr {$yg + 0.19}]
        apply $V $xs $yg met1 met2
        # drains odd, sources even
        set drain [expr {$type eq "A" ? "d1" : "out"}]
        for {set j 0} {$j <= 2} {incr j} {
            set xc [expr {$xi + 0.145 + 0.79 * $j}]
            foreach h [dict get $straps [expr {$j % 2 ? $drain : "tail"}]] {
                apply $V $xc [expr {$ry + $h}] met1 met2
            }
        }
    }
    foreach {name xd xr} [list xdp_0 $qx [expr {$qx - 0.985}] \
            xdp_1 [expr {$qx + $qw - 1.08}] [expr {$qx + $qw + 0.985}]] {
        apply $P $name nfet_01v8_lvt $xd $ry w 30 l 0.5 nf 1 guard 0 botc 0
        set yt [expr {$ry + 30.19}]
        apply $R met1 [expr {$xd + 0.03}] [expr {$ry + 29.9}] [expr {$xd + 1.05}] [expr {$ry + 30.52}]
        apply $R met1 [expr {$xr < $xd ? $xr - 0.19 : $xd + 0.03}] [expr {$yt - 0.19}] \
            [expr {$xr < $xd ? $xd + 1.05 : $xr + 0.19}] [expr {$yt + 0.19}]
        apply $V $xr $yt li1 met1
    }
    foreach h [dict get $straps d1] {
        apply $R met2 [expr {$qx + 1.3}] [expr {$ry + $h - 0.25}] [expr {$xd1 + 0.3}] [expr {$ry + $h + 0.25}]
        apply $V $xd1 [expr {$ry + $h}] met2 met3
    }
    foreach h [dict get $straps out] {
        apply $R met2 [expr {$xout - 0.3}] [expr {$ry + $h - 0.25}] [expr {$qx + $qw - 1.3}] [expr {$ry + $h + 0.25}]
        apply $V $xout [expr {$ry + $h}] met2 met3
    }
    set ytail [expr {$ry + 15.0}]
    apply $R met2 [expr {$qx + 1.3}] [expr {$ytail - 0.25}] [expr {$xtail + 0.3}] [expr {$ytail + 0.25}]
    apply $V $xtail $ytail met2 met3
    apply $R met2 [expr {$xinp - 0.3}] [expr {$ya - 0.25}] [expr {[lindex $stubs end] + 0.19}] [expr {$ya + 0.25}]
    apply $R met2 [expr {[lindex $stubs 0] - 0.19}] [expr {$yb - 0.25}] [expr {$xinn + 0.3}] [expr {$yb + 0.25}]
    apply $V $xinp $ya met2 met3
    apply $V $xinn $yb met2 met3
    apply $ring psd psc [expr {$qx - 1.2}] [expr {$ry - 1.03}] [expr {$qx + $qw + 1.2}] [expr {$ry + 32.3}]
    foreach xv [list [expr {$qx + 1.0}] [expr {$qx + $qw - 1.0}]] {
        apply $V $xv [expr {$ry - 0.815}] li1 met1
        apply $R met1 [expr {$xv - 0.19}] 2.06 [expr {$xv + 0.19}] [expr {$ry - 0.625}]
        apply $V $xv 2.25 met1 met4
    }

    # MIRROR
    set my 41.3
    foreach k {0 1 2 3} name {xm3_0 xm4_0 xm4_1 xm3_1} {
        set xm [expr {$px + 1.36 + 10.07 * $k}]
        apply $P $name pfet_01v8_lvt $xm $my w 6 l 2 nf 4 guard 0 topc 0
        set sdrain [expr {$k == 0 || $k == 3 ? 1.75 : 5.25}]
        for {set j 0} {$j <= 4} {incr j} {
            apply $V [expr {$xm + 0.325 + 2.29 * $j}] [expr {$my + ($j % 2 ? $sdrain : 3.5)}] met1 met2
        }
        apply $V [expr {$xm + 4.905}] [expr {$my + 0.1}] met1 met2
    }
    foreach name {xdm_0 xdm_1} xd [list [expr {$px - 1.52}] [expr {$px + 41.32}]] {
        apply $P $name pfet_01v8_lvt $xd $my w 6 l 2 nf 1 guard 0 topc 0
        apply $R met1 [expr {$xd + 0.21}] [expr {$my + 0.065}] [expr {$xd + 0.6}] [expr {$my + 0.6}]
        apply $V [expr {$xd + 0.325}] [expr {$my + 3.5}] met1 met2
        apply $V [expr {$xd + 2.615}] [expr {$my + 3.5}] met1 met2
    }
    apply $R met1 [expr {$px + 1.85}] [expr {$my + 0.065}] [expr {$px + 40.89}] [expr {$my + 0.295}]
    apply $R met2 [expr {$px + 6.015}] [expr {$my - 0.15}] [expr {$xd1 + 0.3}] [expr {$my + 0.35}]
    apply $V $xd1 [expr {$my + 0.1}] met2 met3
    apply $R met2 [expr {$px - 1.34}] [expr {$my + 1.5}] [expr {$xd1 + 0.3}] [expr {$my + 2.0}]
    apply $R met2 [expr {$xout - 0.3}] [expr {$my + 5.0}] [expr {$px + 44.08}] [expr {$my + 5.5}]
    apply $R met2 [expr {$px - 1.34}] [expr {$my + 3.25}] [expr {$px + 44.08}] [expr {$my + 3.75}]
    apply $V $xd1 [expr {$my + 1.75}] met2 met3
    apply $V $xout [expr {$my + 5.25}] met2 met3
    apply $R nwell [expr {$px - 2.55}] [expr {$my - 1.03}] [expr {$px + 45.29}] [expr {$my + 7.66}]
    apply $ring nsd nsc [expr {$px - 2.37}] [expr {$my - 0.85}] [expr {$px + 45.11}] [expr {$my + 7.48}]
    foreach xv [list [expr {$px + 6.2}] [expr {$px + 21.37}] [expr {$px + 36.5}]] {
        apply $V $xv [expr {$my + 3.5}] met2 met4
        apply $V $xv [expr {$my + 7.265}] li1 met4
        apply $R met4 [expr {$xv - 0.5}] [expr {$my + 3.25}] [expr {$xv + 0.5}] 51.0
    }

    # OTA LINES
    apply $R met3 [expr {$xinp - 0.3}] 0 [expr {$xinp + 0.3}] [expr {$ya + 0.3}]
    apply $R met3 [expr {$xinp - 0.5}] 0 [expr {$xinp + 0.5}] 2.0
    apply $R met3 [expr {$xout - 0.3}] [expr {$ry + 5.2}] [expr {$xout + 0.3}] 49.15
    apply $R met3 $xl 47.95 [expr {$xout + 0.3}] 49.15
    apply $R met3 [expr {$xd1 - 0.3}] [expr {$ry + 2.7}] [expr {$xd1 + 0.3}] [expr {$my + 2.05}]
    apply $R met3 [expr {$xd1 - 0.5}] 25.0 [expr {$xd1 + 0.5}] 26.0
    apply $R met3 [expr {$xinn - 0.3}] 0 [expr {$xinn + 0.3}] [expr {$yb + 0.3}]
    apply $R met3 [expr {$xinn - 0.5}] 0 [expr {$xinn + 0.5}] 2.0
    apply $R met3 [expr {$xtail - 0.3}] 0 [expr {$xtail + 0.3}] [expr {$ytail + 0.3}]
    apply $R met3 [expr {$xtail - 0.5}] 0 [expr {$xtail + 0.5}] 2.0

    # BOOST MIRROR
    set bx 103.9                      ;# keeps the en line 1.34 um from the xck plate (capm.11)
    set mbx [expr {$bx + 0.4}]
    set mdx [expr {$mbx + 3.3}]
    set my0 6.9
    set ysrc [expr {$my0 + 8.0}]
    set rbx [expr {$mdx + 3.3}]
    foreach name {xmb xmd} xm [list $mbx $mdx] {
        apply $P $name nfet_01v8_lvt $xm $my0 w 25 l 0.5 nf 2
        apply $R met1 [expr {$xm + 0.735}] [expr {$my0 + 0.395}] [expr {$xm + 1.985}] [expr {$my0 + 0.625}]
        apply $V [expr {$xm + 1.36}] [expr {$my0 + 0.27}] met1 met2
        foreach xs {0.57 2.15} {
            apply $V [expr {$xm + $xs}] $ysrc met1 met2
        }
        apply $V $xm $ysrc li1 met2
        apply $V [expr {$xm + 2.72}] $ysrc li1 met2
    }
    apply $R met1 [expr {$mdx + 1.245}] [expr {$my0 + 0.6}] [expr {$mdx + 1.475}] [expr {$my0 + 0.8}]
    apply $V [expr {$mbx + 1.36}] $ytail met1 met2
    apply $R met2 [expr {$xtail - 0.3}] [expr {$ytail - 0.25}] [expr {$mbx + 1.55}] [expr {$ytail + 0.25}]
    apply $R met2 [expr {$mbx - 0.19}] [expr {$ysrc - 0.25}] [expr {$rbx + 0.19}] [expr {$ysrc + 0.25}]
    apply $V $mbx $my0 li1 met1
    apply $R met1 [expr {$mbx - 0.19}] 2.06 [expr {$mbx + 0.19}] [expr {$my0 + 0.19}]
    apply $V $mbx 2.25 met1 met4

    # BUFFER BOOST AND CASCODE-GATE PULL-DOWN
    # Two more copies of MD, one and two pitches left of MB, their gates on the same bd strap and
    # their sources on MB's source strap. The buffer boost's drain leaves on met2 at ybb and rises
    # on met3 to the buffer's ibias link; the pull-down's leaves at yvd, between the gate strap and
    # the d1 strap, to a met3 riser at xvr that reaches the buffer row's vcas track.
    set bbx [expr {$mbx - 3.3}]
    set bvx [expr {$bbx - 3.3}]
    set ybb [expr {$my0 + 5.6}]
    set yvd [expr {$my0 + 1.9}]
    set xvr 96.0
    foreach {inst cx nx yd w} [list xmbb $bbx $mbx $ybb $mbb_w xmbv $bvx $bbx $yvd $mbv_w] {
        apply $P $inst nfet_01v8_lvt $cx $my0 w $w l $mbb_l nf 2
        apply $R met1 [expr {$cx + 0.735}] [expr {$my0 + 0.395}] [expr {$cx + 1.985}] [expr {$my0 + 0.625}]
        apply $V [expr {$cx + 1.36}] [expr {$my0 + 0.27}] met1 met2
        apply $R met2 [expr {$cx + 1.17}] [expr {$my0 + 0.02}] [expr {$nx + 1.55}] [expr {$my0 + 0.52}]
        foreach xs {0.57 2.15} {
            apply $V [expr {$cx + $xs}] $ysrc met1 met2
        }
        apply $V $cx $ysrc li1 met2
        apply $R met2 [expr {$cx - 0.19}] [expr {$ysrc - 0.25}] [expr {$nx + 0.19}] [expr {$ysrc + 0.25}]
        apply $V [expr {$cx + 1.36}] $yd met1 met2
    }
    apply $R met2 [expr {$xvr - 0.25}] [expr {$yvd - 0.25}] [expr {$bvx + 1.55}] [expr {$yvd + 0.25}]
    apply $V $xvr $yvd met2 met3

    # BOOST RESISTOR AND SWITCHES
    # Segments 1-2 are joined below and 2-3 above, which puts bp at the head of segment 1,
    # right under the switches.
    set rby $my0
    apply $P xrb res_high_po_0p35 $rbx $rby w 0.35 l 10 nx 3
    apply $V $rbx $ysrc li1 met2
    apply $R met1 [expr {$rbx + 0.615}] [expr {$rby + 1.6}] [expr {$rbx + 1.695}] [expr {$rby + 2.0}]
    apply $R met1 [expr {$rbx + 1.445}] [expr {$rby + 13.4}] [expr {$rbx + 2.525}] [expr {$rby + 13.8}]
    apply $V [expr {$rbx + 2.4}] [expr {$rby + 1.2}] met1 met2
    apply $R met2 [expr {$mbx + 1.17}] [expr {$my0 + 0.02}] [expr {$rbx + 2.59}] [expr {$my0 + 0.52}]
    apply $R met2 [expr {$rbx + 2.21}] [expr {$my0 + 0.02}] [expr {$rbx + 2.59}] [expr {$rby + 1.39}]
    apply $V [expr {$rbx + 3.14}] $rby li1 met1
    apply $R met1 [expr {$rbx + 2.95}] 2.06 [expr {$rbx + 3.33}] [expr {$rby + 0.19}]
    apply $V [expr {$rbx + 3.14}] 2.25 met1 met4

    set mpx [expr {$rbx + 0.49}]
    set mkx [expr {$mpx + 2.11}]
    set sy 31.0
    set ykb 29.7
    apply $P xmps pfet_01v8 $mpx $sy w 1 l 0.15
    apply $P xmkr pfet_01v8 $mkx $sy w 0.42 l 0.15
    apply $R met1 [expr {$rbx + 0.59}] [expr {$rby + 14.0}] [expr {$rbx + 0.89}] [expr {$sy + 1.6}]
    apply $R met1 [expr {$mpx + 0.1}] [expr {$sy + 0.83}] [expr {$mpx + 0.685}] [expr {$sy + 1.6}]
    apply $R li1 [expr {$mpx + 0.925}] 32.1 [expr {$mpx + 1.665}] 32.5
    apply $R li1 [expr {$mkx + 0.925}] 31.9 [expr {$mkx + 1.665}] 32.2
    apply $R met1 [expr {$mpx + 0.65}] [expr {$ykb - 0.19}] [expr {$mpx + 0.93}] [expr {$sy + 0.625}]
    apply $V [expr {$mpx + 0.79}] $ykb met1 met2
    apply $V [expr {$mkx + 0.52}] [expr {$sy + 1.04}] met1 met2
    apply $R met2 [expr {$mkx + 0.33}] [expr {$ykb - 0.25}] [expr {$mkx + 0.71}] [expr {$sy + 1.23}]
    apply $R met1 [expr {$mpx + 0.5}] [expr {$sy + 2.035}] [expr {$mpx + 1.08}] [expr {$sy + 2.265}]
    apply $R met1 [expr {$mkx + 0.5}] [expr {$sy + 1.455}] [expr {$mkx + 1.08}] [expr {$sy + 1.685}]
    apply $R met1 [expr {$mkx + 0.645}] [expr {$sy + 0.395}] [expr {$mkx + 2.39}] [expr {$sy + 0.625}]
    apply $V [expr {$mkx + 2.2}] [expr {$sy + 0.51}] met1 met3
    apply $R met3 [expr {$mkx + 1.9}] [expr {$yen - 0.25}] [expr {$mkx + 2.5}] [expr {$sy + 0.76}]
    apply $V [expr {$mkx + 2.2}] $yen met2 met3
    apply $V [expr {$mpx + 0.79}] [expr {$sy + 2.66}] li1 met4
    apply $V [expr {$mkx + 0.79}] [expr {$sy + 2.08}] li1 met4
    apply $R met4 [expr {$mpx + 0.29}] [expr {$sy + 1.83}] [expr {$mkx + 1.29}] 51.0

    # BOOST CAPACITOR AND RK
    set ckx [expr {$bx + 13.3}]
    set cky 6.5
    apply $P xck cap_mim_m3_1 $ckx $cky w 22 l 22
    # kb via kept 1.4 um from the capm edge
    apply $R met4 [expr {$ckx + 0.5}] 28.0 [expr {$ckx + 1.5}] 30.55
    apply $V [expr {$ckx + 1.0}] 30.3 met2 met4
    apply $R met2 [expr {$ckx + 0.81}] [expr {$ykb - 0.25}] [expr {$ckx + 1.19}] 30.49
    apply $R met3 [expr {$ckx + 0.5}] [expr {$yenb - 0.25}] [expr {$ckx + 1.1}] [expr {$cky + 0.2}]
    apply $V [expr {$ckx + 0.8}] $yenb met2 met3

    # folded in 40 segments of 12.5 um
    set rkx $ckx
    set rky 30.6
    apply $P xrk res_high_po_0p35 $rkx $rky w 0.35 l 12.5 nx 40
    for {set s 0} {$s < 39} {incr s} {
        set ys [expr {$rky + ($s % 2 ? 1.6 : 16.0)}]
        apply $R met1 [expr {$rkx + 0.615 + 0.83 * $s}] $ys [expr {$rkx + 1.695 + 0.83 * $s}] [expr {$ys + 0.4}]
    }
    apply $V [expr {$rkx + 0.74}] [expr {$rky + 1.0}] met1 met2
    apply $R met2 [expr {$rkx + 0.55}] [expr {$ykb - 0.25}] [expr {$rkx + 0.93}] [expr {$rky + 1.19}]
    apply $R met2 [expr {$mpx + 0.6}] [expr {$ykb - 0.25}] [expr {$rkx + 0.93}] [expr {$ykb + 0.25}]
    apply $V [expr {$rkx + 33.11}] [expr {$rky + 1.0}] met1 met2
    apply $R met2 [expr {$rkx + 32.92}] [expr {$rky + 0.81}] [expr {$rkx + 34.6}] [expr {$rky + 1.19}]
    apply $R met2 [expr {$rkx + 34.2}] [expr {$rky + 0.81}] [expr {$rkx + 34.6}] 51.94
    apply $V [expr {$rkx + 34.4}] 51.75 met2 met4
    apply $V [expr {$rkx + 33.85}] [expr {$rky + 2.4}] li1 met1
    apply $R met1 [expr {$rkx + 33.66}] 2.06 [expr {$rkx + 34.04}] [expr {$rky + 2.59}]
    apply $V [expr {$rkx + 33.85}] 2.25 met1 met4

    # EN AND ENB TRACKS
    apply $R met2 45.0 [expr {$yenb - 0.25}] [expr {$ckx + 1.0}] [expr {$yenb + 0.25}]
    apply $R met2 49.5 [expr {$yen - 0.25}] [expr {$mkx + 2.39}] [expr {$yen + 0.25}]


    # BUFFER, CASCODE GATE, SLEW CLAMP AND SWITCHES
    # One row above the OTA, nfets on the left over the capacitor and pfets on the right over
    # the vdd bus. Sources and drains drop to met2 tracks below the row, gates rise to tracks
    # above it, and met3 links join a net's two tracks.
    set cy [expr {$y0 + 66.3}]
    set below [dict create vss 53.9 vdd 53.9 gate 54.6 vdd_s 55.3 nb 56.0 r 56.7 s 57.4 k 58.1 vcas 58.8 ibias 59.5 \
        ndr 60.2]
    set above [dict create ibias 72.6 nb 73.3 s 74.0 k 74.7 en 75.4 enb 76.1 vcas 76.8]
    dict for {net y} $below {dict set below $net [expr {$y0 + $y}]}
    dict for {net y} $above {dict set above $net [expr {$y0 + $y}]}
    set tracks [dict create below $below above $above]
    set taps [dict create]
    set groups {}

    # the common gate's four units with its replica in the middle, all lvt at L 0.5
    set mcg {}
    foreach k {0 1 2 3} {
        if {$k == 2} {lappend mcg [list xmcgr nfet_01v8_lvt $mcgr_w $mcgr_l nb nb ndr vss]}
        lappend mcg [list xmcg_$k nfet_01v8_lvt $mcg_w $mcg_l nb gate s vss]
    }
    set nswitch [list [list xsv nfet_01v8 $sv_w $sv_l enb vcas vss vss] \
        [list xsn nfet_01v8 $sn_w $sn_l enb nb vss vss] [list xss nfet_01v8 $ss_w $ss_l enb s vss vss]]
    # pfet mirror units, common centroid: PS PS PD PS PN PN PS PD PS PS, then the clamp's source
    set pmirror {}
    foreach unit {ps ps pd ps pn pn ps pd ps ps} k {0 1 2 3 4 5 6 7 8 9} {
        set drain [dict get {ps gate pd ibias pn nb} $unit]
        lappend pmirror [list xm${unit}_$k pfet_01v8 $mirror_w $mirror_l ibias $drain vdd vdd]
    }
    lappend pmirror [list xmak pfet_01v8 $mak_w $mak_l ibias k vdd vdd]
    set pswitch [list [list xsg pfet_01v8 $sg_w $sg_l en gate vdd vdd] \
        [list xsp pfet_01v8 $sp_w $sp_l en ibias vdd vdd] [list xscs pfet_01v8 $scs_w $scs_l enb vdd_s vdd vdd] \
        [list xmab pfet_01v8 $mab_w $mab_l k gate vdd vdd]]
    set mcr [list [list xmcr_0 pfet_01v8 $mcr_w $mcr_l vcas vcas r vdd] [list xmcr_1 pfet_01v8 $mcr_w $mcr_l vcas r vcas vdd]]

    # nfets from x -10 on, links in the gaps; pfets from 51.5 on
    set x [expr {$x0 - 10.0}]
    set links {}
    foreach group [list $mcg [list [list xmai nfet_01v8 $mai_w $mai_l s k vss vss]] $nswitch] link {k {} {}} {
        lassign [fet_row $x $cy $group $tracks] x t
        dict for {key xs} $t {dict lappend taps $key {*}$xs}
        if {$link ne ""} {lappend links $link [expr {$x + 0.75}]}
        set x [expr {$x + 1.5}]
    }
    set nend $x
    set x [expr {$x0 + 51.5}]
    set pstart $x
    foreach group [list $pmirror $pswitch $mcr] link {ibias {} {}} {
        lassign [fet_row $x $cy $group $tracks] x t
        dict for {key xs} $t {dict lappend taps $key {*}$xs}
        if {$link ne ""} {lappend links $link [expr {$x + 0.75}]}
        set x [expr {$x + 1.5}]
    }

    # cascode-gate bypass: one multi-finger pfet, gate on vcas, every column and the ring on vdd
    set nf $ccb_fingers
    set g [fet xccb pfet_01v8 $ccb_w $ccb_l $nf [expr {$x + $nf * ($ccb_l + 0.29) / 2.0 + 0.57}] $cy]
    for {set k 0} {$k <= $nf} {incr k} {
        dict lappend taps "below vdd" [column_to $g $k [dict get $below vdd]]
    }
    gate_to $g [dict get $above vcas]
    dict lappend taps "above vcas" [dict get $g cx]
    ring_to $g [dict get $below vdd]
    set pend [expr {[dict get $g cx] + [dict get $g hw]}]
    apply $R nwell [expr {$pstart - $x0 - 0.265}] [expr {66.3 - [dict get $g hh] - 0.265}] \
        [expr {$pend - $x0 + 0.265}] [expr {66.3 + [dict get $g hh] + 0.265}]

    # NFET MIRROR ROW
    # Every unit of MND, MBS and MCS in one row above the buffer row, drains on the left column
    # and gates on nb, with its own tracks. Risers at 14, 16, 18 and 20 um join its nb, s, vss
    # and ndr tracks to the buffer row's; the vcas riser at -12 um reaches its vcas track.
    set mcy [expr {$y0 + 82.3}]
    set mbelow [dict create vss 77.5 ndr 78.2 s 78.9 vcas 79.6]
    dict for {net y} $mbelow {dict set mbelow $net [expr {$y0 + $y}]}
    set mtracks [dict create below $mbelow above [dict create nb [expr {$y0 + 84.6}]]]
    set mtaps [dict create]
    set units {}
    for {set b 0} {$b < $nmirror_blocks} {incr b} {lappend units {*}$nmirror_block}
    set x [expr {$x0 - 24.0}]
    set hw [expr {$mirror_l / 2.0 + 0.715}]
    # end dummies: gate tied up to the ring on li, both columns and the ring on vss
    set dummy {{inst x} {
        upvar mirror_w mirror_w mirror_l mirror_l mcy mcy mbelow mbelow mtaps mtaps hw hw
        set g [fet $inst nfet_01v8 $mirror_w $mirror_l 1 [expr {$x + $hw}] $mcy]
        foreach k {0 1} {dict lappend mtaps "below vss" [column_to $g $k [dict get $mbelow vss]]}
        ring_to $g [dict get $mbelow vss]
        dict lappend mtaps "below vss" $x
        rect li1 [expr {$x + $hw - 0.085}] [expr {[dict get $g pad] - 0.085}] [expr {$x + $hw + 0.085}] \
            [expr {$mcy + [dict get $g hh]}]
        return [expr {$x + 2 * $hw}]
    }}
    set x [apply $dummy xmnx_0 $x]
    set entries {}
    foreach unit $units {
        set k [llength $entries]
        set drain [dict get {nd ndr bs s cs vcas} $unit]
        lappend entries [list xm${unit}_$k nfet_01v8 $mirror_w $mirror_l nb $drain vss vss]
    }
    lassign [fet_row $x $mcy $entries $mtracks] x t
    dict for {key xs} $t {dict lappend mtaps $key {*}$xs}
    apply $dummy xmnx_1 $x
    foreach {net xr ya yb} [list nb 14.0 56.0 84.6 s 16.0 74.0 78.9 vss 18.0 53.9 77.5 ndr 20.0 60.2 78.2] {
        apply $R met3 [expr {$xr - 0.25}] $ya [expr {$xr + 0.25}] $yb
        apply $V $xr $ya met2 met3
        apply $V $xr $yb met2 met3
        set band [expr {$ya < 70 ? "below" : "above"}]
        dict lappend taps "$band $net" [expr {$x0 + $xr}]
        dict lappend mtaps "[expr {$net eq "nb" ? "above" : "below"}] $net" [expr {$x0 + $xr}]
    }
    apply $V 14.0 73.3 met2 met3
    dict lappend taps "above nb" [expr {$x0 + 14.0}]
    dict lappend mtaps "below vcas" [expr {$x0 - 12.0}]
    dict for {key xs} $mtaps {
        lassign $key band net
        track [dict get [dict get $mtracks $band] $net] $xs
    }

    # cascode-gate resistor: series segments, both ends at the bottom
    set rx [expr {-18.4}]
    set ryc 61.5
    set nseg $rcd_segments
    apply $P xrcd res_high_po_0p35 [expr {$rx - ($nseg * 0.83 + 0.65) / 2.0}] [expr {$ryc - ($rcd_l + 5.29) / 2.0}] \
        w 0.35 l $rcd_l nx $nseg
    set seg0 [expr {$rx - ($nseg - 1) * 0.415}]
    set rtop [expr {$rcd_l / 2.0 + 1.55}]
    for {set k 0} {$k < $nseg - 1} {incr k} {
        set xa [expr {$seg0 + 0.83 * $k - 0.125}]
        set yj [expr {$k % 2 ? -$rtop : $rtop - 0.4}]
        apply $R met1 $xa [expr {$ryc + $yj}] [expr {$xa + 1.08}] [expr {$ryc + $yj + 0.4}]
    }
    vias [expr {$x0 + $seg0}] [dict get $below vdd_s] met1 met2
    dict lappend taps "below vdd_s" [expr {$x0 + $seg0}]
    set segn [expr {$x0 + $seg0 + 0.83 * ($nseg - 1)}]
    vias $segn [dict get $below r] met1 met2
    dict lappend taps "below r" $segn
    set corner [expr {$x0 + $rx + ($nseg * 0.83 + 0.65) / 2.0}]
    vias $corner [expr {$y0 + $ryc - ($rcd_l + 5.29) / 2.0}] li1 met1
    rect met1 [expr {$corner - 0.19}] [expr {[dict get $below vss] - 0.19}] [expr {$corner + 0.19}] \
        [expr {$y0 + $ryc - ($rcd_l + 5.29) / 2.0}]
    vias $corner [dict get $below vss] met1 met2
    dict lappend taps "below vss" $corner

    # links and risers
    foreach {net xk} $links {
        set ya [dict get $above $net]
        set yb [dict get $below $net]
        vias $xk $ya met2 met3
        vias $xk $yb met2 met3
        rect met3 [expr {$xk - 0.25}] $yb [expr {$xk + 0.25}] $ya
        dict lappend taps "above $net" $xk
        dict lappend taps "below $net" $xk
        set linkx($net) $xk
    }
    # the buffer boost's drain up the ibias link
    set xk $linkx(ibias)
    apply $R met2 [expr {$xk - $x0 - 0.25}] [expr {$ybb - 0.25}] [expr {$bbx + 1.55}] [expr {$ybb + 0.25}]
    vias $xk [expr {$y0 + $ybb}] met2 met3
    rect met3 [expr {$xk - 0.25}] [expr {$y0 + $ybb}] [expr {$xk + 0.25}] [dict get $below ibias]
    set xv [expr {$x0 - 12.0}]
    apply $V -12.0 58.8 met2 met3
    apply $V -12.0 76.8 met2 met3
    apply $V -12.0 79.6 met2 met3
    apply $R met3 -12.25 58.8 -11.75 79.6
    dict lappend taps "above vcas" $xv
    dict lappend taps "below vcas" $xv
    # the cascode-gate pull-down's drain up to the vcas track
    apply $R met3 [expr {$xvr - 0.25}] $yvd [expr {$xvr + 0.25}] 58.8
    apply $V $xvr 58.8 met2 met3
    dict lappend taps "below vcas" [expr {$x0 + $xvr}]
    # s from the capacitor's top plate on met4
    apply $R met4 9.5 40.0 12.5 74.25
    apply $V 11.0 57.4 met2 met4
    apply $V 11.0 74.0 met2 met4
    dict lappend taps "above s" [expr {$x0 + 11.0}]
    dict lappend taps "below s" [expr {$x0 + 11.0}]
    # gate up from the OTA's gate line
    apply $R met3 41.55 48.55 42.05 54.6
    apply $V 41.8 54.6 met2 met3
    dict lappend taps "below gate" [expr {$x0 + 41.8}]
    # en and enb from the switches' risers, vss down to the OTA's bus, vdd onto its bus
    apply $R met3 49.45 50.1 49.95 75.4
    apply $V 49.7 75.4 met2 met3
    dict lappend taps "above en" [expr {$x0 + 49.7}]
    apply $R met3 44.95 50.1 45.45 76.1
    apply $V 45.2 76.1 met2 met3
    dict lappend taps "above enb" [expr {$x0 + 45.2}]
    apply $R met2 -11.2 2.25 -10.8 53.9
    apply $V -11.0 2.25 met2 met4
    dict lappend taps "below vss" [expr {$x0 - 11.0}]
    foreach xt [list [expr {$pstart - 0.8}] [expr {$pend + 0.8}] [expr {$x0 + 100.0}] [expr {$x0 + 120.0}]] {
        vias $xt [dict get $below vdd] met2 met4
        rect met4 [expr {$xt - 0.25}] [expr {$y0 + 52.5}] [expr {$xt + 0.25}] [dict get $below vdd]
        dict lappend taps "below vdd" $xt
    }

    # tracks
    dict for {key xs} $taps {
        lassign $key band net
        track [dict get [dict get $tracks $band] $net] $xs
    }

    # vdd from the pass device over the top, down to the bus
    apply $R met4 -27.46 77.6 48.5 80.3
    apply $R met4 46.0 50.5 48.5 80.3

    # RAIL MOS CAPACITOR
    # One row under the OTA, in the height that two rows of half-width fingers took: every
    # finger is a device that the simulator evaluates at each step, and at 18 um the gate's
    # poly still charges in about 45 ps (by hand: 4.5 squares from one end, 0.6 pF a finger).
    # The rail comes down from the capacitor's bottom plate on met3 and runs along the gate
    # strap; sources, drains and the ring go to vss on met2.
    set chw [expr {$cdm_fingers * ($cdm_l + 0.29) / 2.0 + 0.57}]
    set chh [expr {$cdm_w / 2.0 + 0.63}]
    set ccx 65.5
    apply $R met3 25.0 [expr {-0.6 - $chh + $cdm_w / 2.0 - 0.13}] 40.0 6.5
    foreach row {0} {
        set ccy [expr {-0.6 - $chh - $row * (2 * $chh + 1.0)}]
        set g [fet xcdm_$row nfet_01v8 $cdm_w $cdm_l $cdm_fingers [expr {$x0 + $ccx}] [expr {$y0 + $ccy}]]
        set pad [expr {[dict get $g pad] - $y0}]
        set half [expr {$chw - 0.57 - 0.165}]
        apply $R met1 [expr {$ccx - $half}] [expr {$pad - 0.115}] [expr {$ccx + $half}] [expr {$pad + 0.115}]
        apply $R met3 [expr {$ccx - $half}] [expr {$pad - 0.25}] [expr {$ccx + $half}] [expr {$pad + 0.45}]
        for {set k 0} {$k < $cdm_fingers} {incr k 4} {
            apply $V [expr {$ccx - $chw + 0.57 + ($k + 0.5) * ($cdm_l + 0.29)}] $pad met1 met3
        }
        foreach ys [list [expr {$ccy - 3.0}] [expr {$ccy + 1.0}]] {
            apply $R met2 -24.3 [expr {$ys - 0.5}] 153.15 [expr {$ys + 0.5}]
            for {set k 0} {$k <= $cdm_fingers} {incr k} {
                apply $V [expr {$ccx - $chw + 0.57 + $k * ($cdm_l + 0.29)}] $ys met1 met2
            }
            apply $V [expr {$ccx - $chw}] $ys li1 met2
            apply $V [expr {$ccx + $chw}] $ys li1 met2
            apply $V -24.06 $ys met2 met4
            apply $V 152.9 $ys met2 met4
        }
    }
    apply $R met4 152.4 [expr {-0.6 - $chh - 3.3}] 153.4 3.5

    # TERMINALS
    set at [list apply [list {layer a b c d} [string map $map {
        list $layer [expr {@X + $a}] [expr {@Y + $b}] [expr {@X + $c}] [expr {@Y + $d}]
    }]]]
    set terms [dict create \
        vdd [list [{*}$at met4 45.5 50.5 48.5 53.0] [{*}$at met4 [expr {$width - 3.0}] 50.5 $width 53.0]] \
        vss [list [{*}$at met4 $xl 1.0 [expr {$xl + 3.0}] 3.5] [{*}$at met4 [expr {$width - 3.0}] 1.0 $width 3.5]] \
        gate [list [{*}$at met3 $xl 47.95 [expr {$xl + 2.0}] 49.15]] \
        rail [list [{*}$at met3 $xl 12.0 [expr {$xl + 2.0}] 40.0]] \
        fb [list [{*}$at met3 [expr {$xinp - 0.5}] 0 [expr {$xinp + 0.5}] 2.0]] \
        vctrl [list [{*}$at met3 [expr {$xinn - 0.5}] 0 [expr {$xinn + 0.5}] 2.0]] \
        itail [list [{*}$at met3 [expr {$xtail - 0.5}] 0 [expr {$xtail + 0.5}] 2.0]] \
        en [list [{*}$at met3 49.2 0 50.2 2.0]] \
        enb [list [{*}$at met3 47.7 0 48.7 2.0]] \
        d1 [list [{*}$at met3 [expr {$xd1 - 0.5}] 25.0 [expr {$xd1 + 0.5}] 26.0]] \
        ibias [list [list met3 [expr {$linkx(ibias) - 0.25}] [expr {$y0 + 65.5}] [expr {$linkx(ibias) + 0.25}] [expr {$y0 + 66.5}]]] \
        s [list [{*}$at met4 9.5 60.0 12.5 62.0]] \
        vcas [list [{*}$at met3 -12.25 60.0 -11.75 62.0]]]
    return [dict create bbox [list $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $height}]] terms $terms]
}


# TOP CELL
# The ring row sits under the pass device and its Cdec; the OTA sits to their right, raised so
# that its gate terminal (48.55 um above its corner) lines up with the pass device's. The
# buffer row and the nfet mirror row lie above the OTA, the rail MOS capacitor below it.
load ilixor_core

set ring [draw_ring 0 0]
set ring_top [lindex [dict get $ring bbox] 3]
set pass [draw_pass 0 $ring_top]
set pass_right [lindex [dict get $pass bbox] 2]
lassign [lindex [dict get $pass terms gate] 0] - - gate_y0 - gate_y1
set xo [expr {$pass_right + 4.0 + 22.06}]
set yo [expr {($gate_y0 + $gate_y1) / 2.0 - 48.55}]
set ota [draw_ota $xo $yo]

# RAIL: ring strap up to the pass piece's met4 rail, and across to the OTA's rail terminal
lassign [lindex [dict get $ring terms rail] 0] - rx0 ry0 rx1 ry1
rect met4 [expr {$rx0 + 1.0}] $ry0 $rx1 $ring_top
for {set x [expr {$rx0 + 2.0}]} {$x < $rx1 - 0.5} {set x [expr {$x + 2.0}]} {
    vias $x [expr {($ry0 + $ry1) / 2.0}] met3 met4
}
lassign [lindex [dict get $pass terms rail] 1] - px0 py0 px1 py1
lassign [lindex [dict get $ota terms rail] 0] - ox0 oy0 ox1 oy1
set y0 [expr {max($py0, $oy0) + 0.5}]
set y1 [expr {min($py1, $oy1) - 0.5}]
rect met4 $px0 $y0 [expr {$ox0 + 1.0}] $y1
for {set y [expr {$y0 + 0.6}]} {$y < $y1 - 0.5} {set y [expr {$y + 1.3}]} {
    vias [expr {$ox0 + 0.5}] $y met3 met4
}

# GATE
lassign [lindex [dict get $ota terms gate] 0] - gx0 gy0 gx1 gy1
rect met3 $pass_right $gy0 $gx0 $gy1

# VDD: the pass piece's right-hand terminal onto the strap over the buffer row
lassign [lindex [dict get $pass terms vdd] 0] - qx0 qy0 qx1 qy1
for {set y [expr {$yo + 77.9}]} {$y < min($qy1, $yo + 80.3) - 0.3} {set y [expr {$y + 0.7}]} {
    vias [expr {($qx0 + $qx1) / 2.0}] $y met3 met4
}

# VCAS: the pass piece's right edge to the buffer row's vcas link, over the resistor on met3
lassign [lindex [dict get $pass terms vcas] 0] - cx0 cy0 cx1 cy1
set yv [expr {($cy0 + $cy1) / 2.0}]
rect met2 $cx0 $cy0 [expr {$xo - 24.8}] $cy1
vias [expr {$xo - 25.0}] $yv met2 met3
rect met3 [expr {$xo - 25.25}] [expr {$yv - 0.25}] [expr {$xo - 11.75}] [expr {$yv + 0.25}]

# VSS: the OTA down the gap, the pass piece down the left side, both to the ring's strap
lassign [lindex [dict get $ring terms vss] 0] - sx0 sy0 sx1 sy1
lassign [lindex [dict get $ota terms vss] 0] - wx0 wy0 wx1 wy1
set gap_x [expr {$pass_right + 1.0}]
rect met3 $sx1 $sy0 [expr {$gap_x + 2.0}] $sy1
rect met4 $gap_x $sy0 [expr {$gap_x + 2.0}] $wy1
rect met4 $gap_x $wy0 [expr {$wx0 + 1.0}] $wy1
vias [expr {$gap_x + 1.0}] [expr {($sy0 + $sy1) / 2.0}] met3 met4
lassign [lindex [dict get $pass terms vss] 0] - tx0 ty0 tx1 ty1
rect met3 [expr {$sx0 - 2.0}] $sy0 $sx0 $sy1
rect met3 [expr {$sx0 - 2.0}] $sy0 [expr {$sx0 - 0.5}] $ty1
rect met3 [expr {$sx0 - 2.0}] $ty0 [expr {$tx0 + 0.75}] $ty1

# PORTS AND PROBED NETS
foreach {piece net} {ota vdd ring vss ota vctrl ota en ota enb ota itail ota ibias ring rail ring tap ota fb} {
    pin $net {*}[lindex [dict get [set $piece] terms $net] 0]
}
foreach {piece net name} {pass gate gate ota d1 xota_d1 pass x x ota vcas vcas ota s s} {
    set shape [lindex [dict get [set $piece] terms $net] 0]
    rect {*}$shape
    label $name FreeSans 0.1 0 0 0 c [lindex $shape 0]
}

select top cell
puts "bounding box (um): [lmap v [box values] {expr {$v / 200.0}}]"
gds write ilixor_core.gds
quit -noprompt
