set root [file normalize [file dirname [info script]]/..]
file mkdir $root/build/layout
cd $root/build/layout
units internal
snap internal
drc off

# um to Magic's 5 nm grid

proc grid_units {value} {
    return [expr {int(round($value * 200.0))}]
}

proc on_grid {value} {
    return [format %.3f [expr {[grid_units $value] / 200.0}]]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [grid_units $x1] [grid_units $y1] [grid_units $x2] [grid_units $y2]
    paint $layer
}

proc port_box {name layer x1 y1 x2 y2 {use signal}} {
    paint_box $layer $x1 $y1 $x2 $y2
    box values [grid_units $x1] [grid_units $y1] [grid_units $x2] [grid_units $y2]
    label $name c $layer
    port make
    port use $use
    port class inout
}

proc via2_box {x1 y1 x2 y2} {
    paint_box via2 $x1 $y1 $x2 $y2
    paint_box m2 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    paint_box m3 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

# 2x mirrors and reference legs

# via1 on a metal1 pad that is long in y
proc mirrors_via {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# finger width on the 0.01 um grid, so that its half stays on the manufacturing grid
proc mirrors_finger {width fingers} {
    return [expr {round(100.0 * $width / $fingers) / 100.0}]
}

# left end of a metal2 line of a net: its spine, or the block edge for a port
proc mirrors_reach {net y xleft} {
    global mirrors
    if {[dict exists $mirrors(spines) $net]} {
        set x [dict get $mirrors(spines) $net]
        mirrors_via $x $y
        dict lappend mirrors(taps) $net $y
        set xleft [expr {$x - 0.2}]
    }
    if {$net in $mirrors(ports) && $net ni $mirrors(labelled)} {
        lappend mirrors(labelled) $net
        port_box $net metal2 0 [expr {$y - 0.2}] 0.4 [expr {$y + 0.2}]
        set xleft 0
    }
    return $xleft
}

proc mirrors_line {net y xs} {
    set xleft [mirrors_reach $net $y [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]]
    set xright [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    paint_box metal2 $xleft [expr {$y - 0.2}] $xright [expr {$y + 0.2}]
}

# one kit device of nf fingers on a shared diffusion in its own guard ring,
# regions and gates listed left to right, one metal2 level per entry of levels
proc mirrors_device {model yc w l gates regions levels} {
    global mirrors
    set nf [llength $gates]

    # offsets as the kit generator draws them: regions every l + 0.29 um, the
    # ring contact 0.57 um outside the end regions
    set pitch [expr {$l + 0.29}]
    set ring $mirrors(ring)
    set xc [expr {$ring + 0.57 + $nf * $pitch / 2.0}]
    if {[string match *pfet* $model]} {
        set body VDD
        set contact 0.32
    } else {
        set body VSS
        set contact 0.275
    }

    set key [list $model $w $l $nf]
    if {![dict exists $mirrors(cells) $key]} {
        dict set mirrors(cells) $key [magic::gencell_makecell sky130::$model \
            w $w l $l nf $nf guard 1 full_metal 1 viagl 100 viagr 100]
    }
    getcell [dict get $mirrors(cells) $key] child 0 0 \
        parent [on_grid $xc]um [on_grid $yc]um

    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend xs [expr {$xc + ($i - $nf / 2.0) * $pitch}]
    }
    set top [expr {$yc + $w / 2.0}]
    set bottom [expr {$yc - $w / 2.0}]
    set span [expr {$w / 2.0 + $contact + 0.115}]

    # dummies tied to the ring by thin bars, since a plate over the gate would be wide metal
    set low [expr {$yc - $span}]
    set high [expr {$yc + $span}]
    set bars [list [expr {$yc - 0.15}] [expr {$yc + 0.15}] $low [expr {$low + 0.23}] [expr {$high - 0.23}] $high]
    if {[lindex $gates 0] eq $body} {
        set x [lindex $xs 1]
        foreach {y0 y1} $bars right [list [expr {$x + 0.115}] [expr {$x - 0.165}] [expr {$x - 0.165}]] {
            paint_box metal1 [expr {$ring - 0.15}] $y0 $right $y1
        }
    }
    if {[lindex $gates end] eq $body} {
        set x [lindex $xs end-1]
        set edge [expr {[lindex $xs end] + 0.57 + 0.15}]
        foreach {y0 y1} $bars left [list [expr {$x - 0.115}] [expr {$x + 0.165}] [expr {$x + 0.165}]] {
            paint_box metal1 $left $y0 $edge $y1
        }
    }

    # source and drain levels
    set count [llength $levels]
    for {set k 0} {$k < $count} {incr k} {
        set y [on_grid [expr {$bottom + $w * ($k + 0.5) / $count}]]
        foreach net [lindex $levels $k] {
            set taps {}
            foreach i [lsearch -all -exact $regions $net] {
                set x [lindex $xs $i]
                mirrors_via $x $y
                lappend taps $x
            }
            if {$taps ne {}} {
                mirrors_line $net $y $taps
            }
        }
    }

    # gate line over the upper poly contacts
    set y [on_grid [expr {$top + $contact + 0.015}]]
    set taps {}
    for {set j 0} {$j < $nf} {incr j} {
        set net [lindex $gates $j]
        if {$net eq $body} continue
        set x [expr {$xc + ($j + 0.5 - $nf / 2.0) * $pitch}]
        paint_box metal1 [expr {$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]
        paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        lappend taps $x
        set gate $net
    }
    mirrors_line $gate $y $taps

    dict lappend mirrors(taps) $body $yc
    set mirrors(right) [expr {max($mirrors(right), [lindex $xs end] + 0.57)}]
}

# devices are {model w l gates regions levels}, drawn bottom to top in their
# guard rings, with a metal1 spine at the left for every net that joins two
proc mirrors_block {name devices ports} {
    global mirrors
    cellname create $name
    load $name

    set counts [dict create]
    foreach device $devices {
        lassign $device model w l gates regions levels
        foreach net [lsort -unique [concat $gates $regions]] {
            dict incr counts $net
        }
    }
    set mirrors(spines) [dict create]
    set x 0.8
    dict for {net count} $counts {
        if {$count > 1 && $net ni {VDD VSS}} {
            dict set mirrors(spines) $net $x
            set x [expr {$x + 0.8}]
        }
    }
    set mirrors(ring) [expr {$x + 0.4}]
    dict set mirrors(spines) VSS $mirrors(ring)
    dict set mirrors(spines) VDD $mirrors(ring)
    set mirrors(taps) [dict create]
    set mirrors(ports) [lsearch -all -inline -not -regexp $ports {^(VDD|VSS)$}]
    if {![info exists mirrors(cells)]} {
        set mirrors(cells) [dict create]
    }
    set mirrors(labelled) {}
    set mirrors(right) 0

    # stack
    set ground [expr {"VSS" in $ports}]
    set y [expr {$ground ? 3.0 : 0.0}]
    set previous ""
    set wells {}
    foreach device $devices {
        lassign $device model w l gates regions levels
        set well [string match *pfet* $model]
        if {$previous ne "" && $previous != $well} {
            set y [expr {$y + 1.5}]
        }
        set half [expr {$w / 2.0 + ($well ? 0.83 : 0.785) + 0.3}]
        set yc [expr {$y + $half}]
        mirrors_device $model $yc $w $l $gates $regions $levels
        if {$well} {
            lappend wells $y [expr {$y + 2 * $half - 0.1}]
        }
        set y [expr {$y + 2 * $half + 0.5}]
        set previous $well
    }
    set width [expr {$mirrors(right) + 0.6}]
    set height [expr {$y + 2.5}]

    # one well over every pmos ring
    if {$wells ne {}} {
        paint_box nwell [expr {$mirrors(ring) - 0.5}] [tcl::mathfunc::min {*}$wells] \
            [expr {$mirrors(right) + 0.5}] [tcl::mathfunc::max {*}$wells]
    }

    # supply straps
    if {$ground} {
        port_box VSS metal2 0 0 $width 2 ground
        mirrors_via $mirrors(ring) 1
        dict lappend mirrors(taps) VSS 1
    }
    port_box VDD metal2 0 [expr {$height - 2}] $width $height power
    mirrors_via $mirrors(ring) [expr {$height - 1}]
    dict lappend mirrors(taps) VDD [expr {$height - 1}]

    # spines
    dict for {net taps} $mirrors(taps) {
        set x [dict get $mirrors(spines) $net]
        paint_box metal1 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$taps] - 0.2}] \
            [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$taps] + 0.2}]
    }

    writeall force $name {*}[dict values $mirrors(cells)]
    return [list [on_grid $width] [on_grid $height]]
}

# input pairs A and output pairs O of the 2x mirror, each pair two stacked
# fingers mirrored about their drain; P is an output pair flipped, so that
# both output stacks get fingers of either orientation
proc mirrors_pair_row {pairs} {
    set gates {VSS}
    set regions {VSS VSS}
    foreach pair $pairs {
        switch $pair {
            A {lappend regions S1 N1 S1 VSS}
            O {lappend regions S2 N2 S3 VSS}
            P {lappend regions S3 N2 S2 VSS}
        }
        lappend gates IN IN IN IN
    }
    lappend gates VSS
    lappend regions VSS
    return [list $gates $regions]
}

proc mirrors_pmos_row {units gate middle drain} {
    set gates {VDD}
    set regions {VDD VDD}
    foreach unit $units {
        lappend regions $middle$unit $drain$unit $middle$unit VDD
        lappend gates $gate $gate $gate $gate
    }
    lappend gates VDD
    lappend regions VDD
    return [list $gates $regions]
}

proc mirrors_cascode {model w l nf gate source drain} {
    set gates [lrepeat $nf $gate]
    set regions {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend regions [expr {$i % 2 ? $drain : $source}]
    }
    return [list $model $w $l $gates $regions [list $drain $source]]
}

proc mirrors_gain_mirror {name mirror_w mirror_l mirror_fingers rows cascode_w cascode_l cascode_nf \
        unit_w unit_l unit_fingers unit_order top_w top_l top_nf} {
    set finger [mirrors_finger $mirror_w $mirror_fingers]
    set pairs [concat {*}$rows]
    if {[llength [lsearch -all $pairs A]] * 2 != $mirror_fingers
            || [llength [lsearch -all $pairs O]] != $mirror_fingers} {
        error "$name: pattern does not hold $mirror_fingers fingers a device"
    }
    set nmos sky130_fd_pr__nfet_01v8
    set pmos sky130_fd_pr__pfet_01v8
    set lvt sky130_fd_pr__pfet_01v8_lvt

    set flip 0
    set devices {}
    foreach row $rows {
        set row [lmap pair $row {expr {$pair eq "O" && [incr flip] % 2 == 0 ? "P" : $pair}}]
        lassign [mirrors_pair_row $row] gates regions
        lappend devices [list $nmos $finger $mirror_l $gates $regions {VSS S1 N1 S2 S3 N2}]
    }
    set cascode [mirrors_finger $cascode_w $cascode_nf]
    lappend devices [mirrors_cascode $nmos $cascode $cascode_l $cascode_nf VBNC N1 IN]
    lappend devices [mirrors_cascode $nmos $cascode $cascode_l [expr {2 * $cascode_nf}] VBNC N2 OUT]

    if {$unit_fingers != 2} {
        error "$name: one pair a standing-current unit"
    }
    lassign [mirrors_pmos_row $unit_order VBP B X] gates regions
    lappend devices [list $pmos [mirrors_finger $unit_w $unit_fingers] $unit_l $gates $regions \
        {VDD {B1 B2 B3} X1 X2 X3}]
    set top [mirrors_finger $top_w $top_nf]
    foreach unit {1 2 3} drain {IN OUT OUT} {
        lappend devices [mirrors_cascode $lvt $top $top_l $top_nf VBPC X$unit $drain]
    }
    return [mirrors_block $name $devices {IN OUT VBNC VBP VBPC VDD VSS}]
}

proc draw_gain_mirror_b {} {
    set mirror_w 100
    set mirror_l 10
    set mirror_fingers 4 ;# 25 um fingers keep the middle of each within 15 um of its ring taps
    set cascode_w 20
    set cascode_l 1
    set cascode_nf 4
    set unit_w 24
    set unit_l 20
    set unit_fingers 2 ;# one pair a unit
    set top_w 8
    set top_l 2
    set top_nf 4

    # one row, input pairs at a third and two thirds
    set rows {{O A O O A O}}
    return [mirrors_gain_mirror gain_mirror_b $mirror_w $mirror_l $mirror_fingers $rows \
        $cascode_w $cascode_l $cascode_nf $unit_w $unit_l $unit_fingers {2 1 3} $top_w $top_l $top_nf]
}

proc draw_gain_mirror_a {} {
    set mirror_w 140
    set mirror_l 14
    set mirror_fingers 6 ;# 23.33 um, the fewest even count under the 15 um tap reach
    set cascode_w 20
    set cascode_l 1
    set cascode_nf 4
    set unit_w 48
    set unit_l 20
    set unit_fingers 2 ;# one pair a unit
    set top_w 8
    set top_l 2
    set top_nf 4

    # input pairs on the diagonal of a 3 by 3 array
    set rows {{A O O} {O A O} {O O A}}
    return [mirrors_gain_mirror gain_mirror_a $mirror_w $mirror_l $mirror_fingers $rows \
        $cascode_w $cascode_l $cascode_nf $unit_w $unit_l $unit_fingers {2 1 3} $top_w $top_l $top_nf]
}

proc draw_ref_legs {} {
    set leg_w 245
    set leg_l 20
    set leg_fingers 10 ;# 24.5 um, under the 15 um tap reach, five pairs a leg
    set top_w 32
    set top_l 2
    set top_nf 16

    # each row holds one pair of every leg; the column of each leg averages to the middle
    set rows {{1 2 3} {2 3 1} {3 2 1} {3 1 2} {1 2 3}}
    foreach row $rows {
        if {[lsort $row] ne {1 2 3}} {
            error "ref_legs: row $row lacks a leg"
        }
    }
    if {[llength $rows] * 2 != $leg_fingers} {
        error "ref_legs: $leg_fingers fingers need [expr {$leg_fingers / 2}] rows"
    }

    set devices {}
    foreach row $rows {
        lassign [mirrors_pmos_row $row VBP m x] gates regions
        lappend devices [list sky130_fd_pr__pfet_01v8 [mirrors_finger $leg_w $leg_fingers] $leg_l \
            $gates $regions {VDD m1 m2 m3 x1 x2 x3}]
    }
    foreach leg {1 2 3} {
        lappend devices [mirrors_cascode sky130_fd_pr__pfet_01v8_lvt [mirrors_finger $top_w $top_nf] $top_l $top_nf \
            VBPC x$leg OUT$leg]
    }
    return [mirrors_block ref_legs $devices {OUT1 OUT2 OUT3 VBP VBPC VDD}]
}

# restorer and fold cells

# contact stacks

proc cells_mcon {x1 y1 x2 y2} {
    paint_box li $x1 $y1 $x2 $y2
    paint_box mcon $x1 $y1 $x2 $y2
    paint_box m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
}

proc cells_via1 {x1 y1 x2 y2} {
    paint_box via1 $x1 $y1 $x2 $y2
    paint_box m1 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    paint_box m2 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
}

# via1 centred on a point, li to met2 when asked
proc cells_drop {x y {from m1}} {
    if {$from eq "li"} {
        cells_mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
    cells_via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# taps

proc cells_tap {kind x1 y1 x2 y2 {metal 1}} {
    if {$kind eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    paint_box $diffusion $x1 $y1 $x2 $y2
    set cx1 [expr {$x1 + 0.15}]
    set cx2 [expr {$x2 - 0.15}]
    set cy1 [expr {$y1 + 0.15}]
    set cy2 [expr {$y2 - 0.15}]
    paint_box $contact $cx1 $cy1 $cx2 $cy2
    paint_box li [expr {$cx1 - 0.08}] $cy1 [expr {$cx2 + 0.08}] $cy2
    if {!$metal} {
        return
    }
    if {[expr {$cx2 - $cx1}] >= [expr {$cy2 - $cy1}]} {
        cells_mcon [expr {$cx1 + 0.06}] $cy1 [expr {$cx2 - 0.06}] $cy2
    } else {
        cells_mcon $cx1 [expr {$cy1 + 0.06}] $cx2 [expr {$cy2 - 0.06}]
    }
}

# fingers on one diffusion from its lower left corner, gate bar above or below
proc cells_mos {kind x y w l nf {gate top} {bars all}} {
    switch $kind {
        n    {set diffusion ndiff; set contact ndc; set channel ""}
        nlvt {set diffusion ndiff; set contact ndc; set channel nfetlvt}
        p    {set diffusion pdiff; set contact pdc; set channel ""}
        plvt {set diffusion pdiff; set contact pdc; set channel pfetlvt}
    }
    set pitch [expr {$l + 0.29}]
    set width [expr {$nf * $l + ($nf + 1) * 0.29}]
    set x2 [expr {$x + $width}]
    set y2 [expr {$y + $w}]
    paint_box $diffusion $x $y $x2 $y2

    set columns {}
    for {set j 0} {$j <= $nf} {incr j} {
        set left [expr {$x + $j * $pitch}]
        lappend columns [expr {$left + 0.145}]
        paint_box $contact [expr {$left + 0.06}] [expr {$y + 0.06}] [expr {$left + 0.23}] [expr {$y2 - 0.06}]
        paint_box li [expr {$left + 0.06}] [expr {$y - 0.02}] [expr {$left + 0.23}] [expr {$y2 + 0.02}]
        paint_box mcon [expr {$left + 0.06}] [expr {$y + 0.06}] [expr {$left + 0.23}] [expr {$y2 - 0.06}]
        paint_box m1 [expr {$left + 0.03}] $y [expr {$left + 0.26}] $y2
    }

    set bottom [expr {$y - 0.13}]
    set top [expr {$y2 + 0.13}]
    if {$gate eq "top"} {
        set bar1 [expr {$y2 + 0.155}]
        set top [expr {$bar1 + 0.33}]
    } elseif {$gate eq "bottom"} {
        set bar1 [expr {$y - 0.485}]
        set bottom $bar1
    }
    set fingers {}
    for {set i 0} {$i < $nf} {incr i} {
        set fx [expr {$x + 0.29 + $i * $pitch}]
        lappend fingers [list $fx [expr {$fx + $l}]]
        paint_box poly $fx $bottom [expr {$fx + $l}] $top
        if {$channel ne ""} {
            paint_box $channel $fx $y [expr {$fx + $l}] $y2
        }
    }

    set result [dict create columns $columns diffusion [list $x $y $x2 $y2] fingers $fingers side $gate]
    if {$gate ne "none"} {
        dict set result bar $bar1
        if {$bars eq "all"} {
            dict set result gate [cells_gatebar $result 0 [expr {$nf - 1}]]
        }
    }
    return $result
}

# poly bar with its contact over fingers first to last; returns the li box
proc cells_gatebar {device first last} {
    set bar1 [dict get $device bar]
    set gx1 [lindex [dict get $device fingers] $first 0]
    set gx2 [lindex [dict get $device fingers] $last 1]
    if {$gx2 - $gx1 < 0.33} {
        set middle [expr {($gx1 + $gx2) / 2.0}]
        set gx1 [expr {$middle - 0.165}]
        set gx2 [expr {$middle + 0.165}]
    }
    paint_box poly $gx1 $bar1 $gx2 [expr {$bar1 + 0.33}]
    paint_box pc [expr {$gx1 + 0.08}] [expr {$bar1 + 0.08}] [expr {$gx2 - 0.08}] [expr {$bar1 + 0.25}]
    paint_box li $gx1 [expr {$bar1 + 0.08}] $gx2 [expr {$bar1 + 0.25}]
    return [list $gx1 [expr {$bar1 + 0.08}] $gx2 [expr {$bar1 + 0.25}]]
}

proc cells_column {device index} {
    return [lindex [dict get $device columns] $index]
}

# met1 strap along a source or drain column, from the diffusion to y
proc cells_strap {device index y} {
    set x [cells_column $device $index]
    lassign [dict get $device diffusion] dx1 dy1 dx2 dy2
    if {$y < $dy1} {
        paint_box m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $dy2
    } else {
        paint_box m1 [expr {$x - 0.115}] $dy1 [expr {$x + 0.115}] $y
    }
}

# routing channels: met2 tracks 0.8 um apart, listed from the bottom

proc cells_channel {channel y0 nets} {
    set k 0
    foreach net $nets {
        set ::cells_track($channel,$net) [expr {$y0 + 0.8 * $k}]
        set ::cells_reach($channel,$net) {}
        incr k
    }
}

proc cells_track_y {channel net} {
    return $::cells_track($channel,$net)
}

proc cells_reach {channel net x} {
    lappend ::cells_reach($channel,$net) $x
}

# metal line kept with its net, so later lines can avoid it
proc cells_line {net layer x1 y1 x2 y2} {
    paint_box $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    lappend ::cells_lines [list $net $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc cells_vline {net x y1 y2} {
    cells_line $net m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

proc cells_hline {net y x1 x2} {
    cells_line $net m2 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.16}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.16}]
}

# source or drain column to a track
proc cells_tie {device index channel net} {
    set x [cells_column $device $index]
    set y [cells_track_y $channel $net]
    lassign [dict get $device diffusion] dx1 dy1 dx2 dy2
    if {$y < $dy1} {
        cells_vline $net $x $y $dy1
    } else {
        cells_vline $net $x $dy2 $y
    }
    cells_drop $x $y
    cells_reach $channel $net $x
}

# gate contact at x on the bar, met1 from there to y
proc cells_gate_to {device x net y {gate {}}} {
    if {$gate eq ""} {
        set gate [dict get $device gate]
    }
    lassign $gate gx1 gy1 gx2 gy2
    set middle [expr {($gy1 + $gy2) / 2.0}]
    paint_box li [expr {min($gx1, $x - 0.085)}] $gy1 [expr {max($gx2, $x + 0.085)}] $gy2
    cells_mcon [expr {$x - 0.085}] [expr {$middle - 0.085}] [expr {$x + 0.085}] [expr {$middle + 0.085}]
    cells_vline $net $x $middle $y
}

proc cells_gate {device x channel net {gate {}}} {
    set y [cells_track_y $channel $net]
    cells_gate_to $device $x $net $y $gate
    cells_drop $x $y
    cells_reach $channel $net $x
}

proc cells_finger_middle {device index} {
    lassign [lindex [dict get $device fingers] $index] x1 x2
    return [expr {($x1 + $x2) / 2.0}]
}

# tracks from their first to their last drop, or out to an edge for a port
proc cells_tracks {channel nets {ports {}} {width 0}} {
    foreach net $nets {
        set reach $::cells_reach($channel,$net)
        if {$reach eq ""} {
            continue
        }
        set y [cells_track_y $channel $net]
        set x1 [tcl::mathfunc::min {*}$reach]
        set x2 [tcl::mathfunc::max {*}$reach]
        if {[dict exists $ports $net]} {
            if {[dict get $ports $net] eq "left"} {
                set x1 0.16
                port_box $net m2 0 [expr {$y - 0.16}] 0.5 [expr {$y + 0.16}]
            } else {
                set x2 [expr {$width - 0.16}]
                port_box $net m2 [expr {$width - 0.5}] [expr {$y - 0.16}] $width [expr {$y + 0.16}]
            }
        }
        cells_hline $net $y $x1 $x2
    }
}

# no recorded met1 of another net near a vertical line at x from y1 to y2
proc cells_free {net x y1 y2} {
    foreach line $::cells_lines {
        lassign $line other layer u1 v1 u2 v2
        if {$other eq $net || $layer ne "m1"} {
            continue
        }
        set dx [expr {max($u1 - $x - 0.115, $x - 0.115 - $u2)}]
        set dy [expr {max($v1 - max($y1, $y2), min($y1, $y2) - $v2)}]
        if {max($dx, $dy) < 0.3} {
            return 0
        }
    }
    return 1
}

# supply straps along the bottom (VSS) and top (VDD) edges, taps beneath
proc cells_rails {width height} {
    port_box VSS m2 0 0 $width 2.0 ground
    port_box VDD m2 0 [expr {$height - 2.0}] $width $height power
    cells_tap p 0.3 0.76 [expr {$width - 0.3}] 1.23
    cells_tap n 0.3 [expr {$height - 1.23}] [expr {$width - 0.3}] [expr {$height - 0.76}]
    foreach y [list 1.0 [expr {$height - 1.0}]] {
        paint_box m1 0.3 [expr {$y - 0.3}] [expr {$width - 0.3}] [expr {$y + 0.3}]
        for {set x 0.8} {$x < $width - 0.6} {set x [expr {$x + 1.0}]} {
            cells_drop $x $y
        }
    }
}

# recorded lines of two nets closer than the metal spacing
set ::cells_errors 0
proc cells_check {name} {
    set count [llength $::cells_lines]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $::cells_lines $i] net layer x1 y1 x2 y2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $::cells_lines $j] other layer2 u1 v1 u2 v2
            if {$net eq $other || $layer ne $layer2} {
                continue
            }
            if {max($u1 - $x2, $x1 - $u2, $v1 - $y2, $y1 - $v2) < 0.14} {
                puts stderr "$name: $net and $other on $layer near [format %.2f $x1] [format %.2f $y1]"
                incr ::cells_errors
            }
        }
    }
}

# a fresh cell in memory, never the copy saved by an earlier run
proc cells_start {name} {
    if {[cellname list exists $name] ne "0"} {
        cellname delete $name
    }
    cellname create $name
    load $name
    units internal
    snap internal
    box values 0 0 0 0
}

proc cells_finish {name} {
    select clear
    foreach child [cellname list children $name] {
        save $child
    }
    save $name
}

# deep n-well pocket and ring, open at the top to join a well above
proc cells_pocket {x1 y1 x2 y2 {top 1}} {
    paint_box dnwell $x1 $y1 $x2 $y2
    set out 0.4
    set in 1.03
    paint_box nwell [expr {$x1 - $out}] [expr {$y1 - $out}] [expr {$x2 + $out}] [expr {$y1 + $in}]
    paint_box nwell [expr {$x1 - $out}] [expr {$y1 - $out}] [expr {$x1 + $in}] [expr {$y2 + $out}]
    paint_box nwell [expr {$x2 - $in}] [expr {$y1 - $out}] [expr {$x2 + $out}] [expr {$y2 + $out}]
    if {$top} {
        paint_box nwell [expr {$x1 - $out}] [expr {$y2 - $in}] [expr {$x2 + $out}] [expr {$y2 + $out}]
    }
}

# kit MIM capacitor, plate corner at (x, y); returns the capm box
proc cells_mim {name side x y} {
    box values [grid_units $x] [grid_units $y] [grid_units $x] [grid_units $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side wmax $side lmax $side
    return [list [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 0.2 + $side}] [expr {$y + 0.2 + $side}]]
}

# kit poly resistor upright from (x, y); returns both contact centres
proc cells_resistor {name length x y} {
    box values [grid_units $x] [grid_units $y] [grid_units $x] [grid_units $y]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $length guard 0
    set middle [expr {$x + 0.175}]
    return [list $middle [expr {$y + 1.08}] $middle [expr {$y + $length + 3.08}]]
}

# the calling proc's size variables as a dict
proc cells_sizes {} {
    set sizes [dict create]
    foreach name [uplevel 1 {info locals}] {
        dict set sizes $name [uplevel 1 [list set $name]]
    }
    return $sizes
}

proc cells_width {device} {
    lassign [dict get $device diffusion] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc cells_mos_width {size} {
    lassign $size w l nf
    return [expr {$nf * $l + ($nf + 1) * 0.29}]
}

proc draw_restorer {} {
    # first inverter slow and weak, second at minimum length
    set wn1 0.5
    set ln1 1
    set wp1 1.5
    set lp1 1
    set wn2 0.5
    set ln2 0.15
    set wp2 1
    set lp2 0.15

    set width 6.4
    set height 11.0
    cells_start restorer
    cells_rails $width $height

    set nrow 3.2
    set prow 5.6
    paint_box nwell 0 4.5 $width $height
    set n1 [cells_mos n 1.0 $nrow $wn1 $ln1 1 top]
    set p1 [cells_mos plvt 1.0 $prow $wp1 $lp1 1 bottom]
    set n2 [cells_mos n 4.0 $nrow $wn2 $ln2 1 top]
    set p2 [cells_mos p 4.0 $prow $wp2 $lp2 1 bottom]

    # sources to the rails
    foreach device [list $n1 $n2] {
        cells_strap $device 0 0.9
    }
    foreach device [list $p1 $p2] {
        cells_strap $device 0 [expr {$height - 0.9}]
    }

    # gates joined across the gap
    set gap [expr {($nrow + $wn1 + $prow) / 2.0}]
    foreach {n p} [list $n1 $p1 $n2 $p2] {
        lassign [dict get $n gate] x1 y1 x2 y2
        lassign [dict get $p gate] px1 py1 px2 py2
        paint_box li [expr {min($x1, $px1)}] $y1 [expr {max($x2, $px2)}] $py2
        set x [expr {[cells_column $n 0] - 0.03}]
        paint_box li [expr {$x - 0.2}] [expr {$gap - 0.2}] $x2 [expr {$gap + 0.2}]
        cells_drop $x $gap li
    }

    # drains joined, to the next gate and the output
    foreach {n p} [list $n1 $p1 $n2 $p2] {
        set x [cells_column $n 1]
        paint_box m1 [expr {$x - 0.115}] [lindex [dict get $n diffusion] 1] [expr {$x + 0.115}] [lindex [dict get $p diffusion] 3]
        cells_drop $x $gap
    }
    set in2 [expr {[cells_column $n2 0] - 0.03}]
    paint_box m2 [cells_column $n1 1] [expr {$gap - 0.16}] $in2 [expr {$gap + 0.16}]
    port_box A m2 0 [expr {$gap - 0.16}] [expr {[cells_column $n1 0] - 0.03}] [expr {$gap + 0.16}]
    port_box Y m2 [cells_column $n2 1] [expr {$gap - 0.16}] $width [expr {$gap + 0.16}]
    cells_finish restorer
}

# low-Vt PMOS in its own well tied to its source, sources up to channel U,
# drains down to channel L, gate to VCAS at the fingers listed
proc cells_well_pmos {x y2 tap2 size source drain gates} {
    set device [cells_mos plvt $x $y2 {*}$size bottom]
    lassign [dict get $device diffusion] x1 y1 x2 y2d
    paint_box nwell [expr {$x1 - 0.5}] [expr {$y2 - 0.6}] [expr {$x2 + 0.5}] [expr {$tap2 + 0.77}]
    cells_tap n $x1 $tap2 $x2 [expr {$tap2 + 0.47}]
    set columns [llength [dict get $device columns]]
    for {set j 0} {$j < $columns} {incr j} {
        if {$j % 2 == 0} {
            cells_tie $device $j U $source
        } else {
            cells_tie $device $j L $drain
        }
    }
    foreach finger $gates {
        cells_gate $device [cells_finger_middle $device $finger] L VCAS
    }
}

# fold cell of either grade
proc cells_fold {name sizes} {
    dict for {key value} $sizes {
        set $key $value
    }
    cells_start $name
    set ::cells_lines {}

    # vertical plan: NMOS row, channel L, wells and pockets, channel U, mirror
    set y1 3.0
    set row1 0
    foreach part [list $follower_sink $standing $standing_cascode $comparator $second $inverter_n] {
        set row1 [expr {max($row1, [lindex $part 0])}]
    }
    set channel_l [expr {$y1 + $row1 + 1.285}]
    if {$row1 > 12} {
        set channel_l [expr {$channel_l + 1.2}]
    }
    cells_channel L $channel_l {VBN VBNC KD G VCAS OUT VC VS VB VO}
    set ::cells_track(L,KO) $::cells_track(L,KD)
    set ::cells_reach(L,KO) {}
    set y2 [expr {$channel_l + 9.8}]
    set row2 0
    foreach part [list $cascode $cascode_bias $steer_p $steer_n $follower $load $second_load $inverter_p] {
        set row2 [expr {max($row2, [lindex $part 0])}]
    }
    set tap2 [expr {$y2 + $row2 + 0.4}]
    set pocket_bottom [expr {$y2 - 1.6}]
    set pocket_top [expr {$y2 + $row2 + 1.6}]
    cells_channel U [expr {$pocket_top + 1.2}] {G OMIN P2 VDD}
    cells_channel V [expr {$y2 - 1.3}] {VBP}
    set well [expr {$pocket_top + 4.5}]
    set ym [expr {$well + 1.685}]
    lassign $mirror mirror_w mirror_l mirror_nf
    set rows [expr {$mirror_nf / 2}]
    set row_pitch [expr {$mirror_w + 2.585}]
    set top_diff [expr {$ym + $rows * $mirror_w + ($rows - 1) * 2.585}]
    set height [expr {ceil(($top_diff + 1.6) * 10) / 10.0}]

    # horizontal plan of row 2: follower pocket, OMIN well, P2 well, steering pocket, loads
    set follower_x 3.2
    set follower_right [expr {$follower_x + [cells_mos_width $follower] + 2.0}]
    set bias_x [expr {$follower_right + 5.0}]
    set cascode_x [expr {$bias_x + [cells_mos_width $cascode_bias] + 2.27}]
    set pocket_left [expr {$cascode_x + [cells_mos_width $cascode] + 5.0}]
    set steer_p_x [expr {$pocket_left + 1.5}]
    set steer_n_x [expr {$steer_p_x + [cells_mos_width $steer_p] + 1.0}]
    set pocket_tap [expr {$steer_n_x + [cells_mos_width $steer_n] + 0.3}]
    set pocket_right [expr {$pocket_tap + 1.67}]
    set load_x [expr {$pocket_right + 5.0}]
    set mirror_x 2.0              ;# drains clear of the VDD ties rising from row 2
    set mirror_right [expr {$mirror_x + 18 * $mirror_l + 19 * 0.29}]
    set resistor_x [expr {$mirror_right + 1.3}]

    # capacitor plan: a top band under the VDD strap, the third below the first
    lassign $cz cz_side cz_count
    set plate [expr {$cz_side + 1.86}]
    set plate_h [expr {$cz_side + 0.4}]
    set band [expr {$height - 2.7 - $plate_h}]
    set slots {}
    set x 1.0
    for {set k 0} {$k < $cz_count} {incr k} {
        if {$k == 2} {
            lappend slots [list 1.0 [expr {$band - $plate_h - 1.2}]]
            continue
        }
        if {$band < $pocket_top + 0.6 && $x + $plate > $pocket_left - 0.6 && $x < $pocket_right + 0.6} {
            set x [expr {$pocket_right + 0.6}]
        }
        lappend slots [list $x $band]
        set x [expr {$x + $plate + 1.2}]
    }
    set plate_right 0
    foreach slot $slots {
        set plate_right [expr {max($plate_right, [lindex $slot 0] + $plate)}]
    }

    # row 1 widths
    set left_parts [list $follower_sink $standing $standing_cascode $standing]
    if {$output_cascode} {
        lappend left_parts $standing_cascode
    }
    set left_end 1.0
    foreach part $left_parts {
        set left_end [expr {$left_end + [cells_mos_width $part] + 1.0}]
    }
    set right_parts [list $comparator $second $inverter_n]
    set right_span 0
    foreach part $right_parts {
        set right_span [expr {$right_span + [cells_mos_width $part] + 1.0}]
    }
    set width [expr {max($plate_right + 1.6, $resistor_x + 2.4, $left_end + $right_span + 1.0)}]
    set width [expr {ceil($width * 10) / 10.0}]
    cells_rails $width $height

    # row 1: standing-current sinks, follower sink, comparator NMOS
    set x 1.0
    set follower_sink_device [cells_mos n $x $y1 {*}$follower_sink top]
    set x [expr {$x + [cells_width $follower_sink_device] + 1.0}]
    set standing_d [cells_mos n $x $y1 {*}$standing top]
    set x [expr {$x + [cells_width $standing_d] + 1.0}]
    set standing_dc [cells_mos n $x $y1 {*}$standing_cascode top]
    set x [expr {$x + [cells_width $standing_dc] + 1.0}]
    set standing_o [cells_mos n $x $y1 {*}$standing top]
    set x [expr {$x + [cells_width $standing_o] + 1.0}]
    if {$output_cascode} {
        set standing_oc [cells_mos n $x $y1 {*}$standing_cascode top]
    }
    set x [expr {$width - $right_span}]
    set comparator_n [cells_mos n $x $y1 {*}$comparator top]
    set x [expr {$x + [cells_width $comparator_n] + 1.0}]
    set second_n [cells_mos n $x $y1 {*}$second top]
    set x [expr {$x + [cells_width $second_n] + 1.0}]
    set inverter_nd [cells_mos n $x $y1 {*}$inverter_n top]

    # second substrate tap above tall fingers
    if {$row1 > 12} {
        set tap [expr {$y1 + $row1 + 1.0}]
        cells_tap p 0.3 [expr {$tap - 0.235}] [expr {$x - 1.0}] [expr {$tap + 0.235}] 0
        cells_mcon 0.515 [expr {$tap - 0.085}] 0.685 [expr {$tap + 0.085}]
        cells_vline VSS 0.6 1.0 $tap
    }

    set columns [llength [dict get $follower_sink_device columns]]
    for {set j 0} {$j < $columns} {incr j} {
        if {$j % 2 == 0} {
            cells_strap $follower_sink_device $j 1.0
        } else {
            cells_tie $follower_sink_device $j L G
        }
    }
    cells_gate $follower_sink_device [cells_finger_middle $follower_sink_device 0] L VBN
    cells_strap $standing_d 0 1.0
    cells_tie $standing_d 1 L KD
    cells_gate $standing_d [cells_finger_middle $standing_d 0] L VBN
    cells_tie $standing_dc 0 L KD
    cells_tie $standing_dc 1 L VCAS
    cells_gate $standing_dc [cells_finger_middle $standing_dc 0] L VBNC
    cells_strap $standing_o 0 1.0
    cells_gate $standing_o [cells_finger_middle $standing_o 0] L VBN
    if {$output_cascode} {
        cells_tie $standing_o 1 L KO
        cells_tie $standing_oc 0 L KO
        cells_tie $standing_oc 1 L OUT
        cells_gate $standing_oc [cells_finger_middle $standing_oc 0] L VBNC
    } else {
        cells_tie $standing_o 1 L OUT
    }
    cells_strap $comparator_n 0 1.0
    cells_tie $comparator_n 1 L VS
    cells_gate $comparator_n [cells_finger_middle $comparator_n 0] L VC
    cells_strap $second_n 0 1.0
    cells_tie $second_n 1 L VB
    cells_gate $second_n [cells_finger_middle $second_n 0] L VS
    cells_strap $inverter_nd 0 1.0
    cells_tie $inverter_nd 1 L VO
    cells_gate $inverter_nd [cells_column $inverter_nd 0] L VB

    # follower pocket at G, its ring on the mirror well
    cells_pocket 1.4 $pocket_bottom $follower_right $pocket_top 0
    paint_box nwell 1.0 [expr {$pocket_top - 1.03}] [expr {$follower_right + 0.4}] $well
    set follower_device [cells_mos n $follower_x $y2 {*}$follower top]
    set columns [llength [dict get $follower_device columns]]
    set follower_nf [lindex $follower 2]
    for {set j 0} {$j < $columns} {incr j} {
        if {$j % 2 == $follower_nf % 2} {
            cells_tie $follower_device $j U G
        } else {
            cells_tie $follower_device $j U VDD
        }
    }
    cells_gate $follower_device [cells_finger_middle $follower_device 0] U OMIN
    lassign [dict get $follower_device diffusion] fx1 fy1 fx2 fy2
    cells_tap p [expr {$fx2 + 0.3}] $fy1 [expr {$fx2 + 0.77}] $fy2
    set join [expr {$fy2 + 0.9}]
    set tap_middle [expr {$fx2 + 0.535}]
    cells_vline G $tap_middle [expr {$fy1 + 0.2}] [expr {$join + 0.115}]
    cells_line G m1 [expr {[cells_column $follower_device end] - 0.115}] [expr {$join - 0.115}] [expr {$tap_middle + 0.115}] [expr {$join + 0.115}]

    # G from the follower sink up to channel U
    set link [expr {$follower_right + 2.0}]
    cells_vline G $link [cells_track_y L G] [cells_track_y U G]
    cells_drop $link [cells_track_y L G]
    cells_drop $link [cells_track_y U G]
    cells_reach L G $link
    cells_reach U G $link

    # cascode bias in its well at OMIN, output cascode in its well at P2
    cells_well_pmos $bias_x $y2 $tap2 $cascode_bias OMIN VCAS {0}
    cells_well_pmos $cascode_x $y2 $tap2 $cascode P2 OUT {0 end}

    # steering pair in one pocket at VC
    cells_pocket $pocket_left $pocket_bottom $pocket_right $pocket_top
    set steer_p_device [cells_mos plvt $steer_p_x $y2 {*}$steer_p bottom]
    lassign [dict get $steer_p_device diffusion] sx1 sy1 sx2 sy2
    paint_box nwell [expr {$pocket_left - 0.4}] [expr {$pocket_bottom - 0.4}] [expr {$sx2 + 0.5}] [expr {$pocket_top + 0.4}]
    cells_tap n $sx1 $tap2 $sx2 [expr {$tap2 + 0.47}]
    set columns [llength [dict get $steer_p_device columns]]
    for {set j 0} {$j < $columns} {incr j} {
        if {$j % 2 == 0} {
            cells_tie $steer_p_device $j L VC
            cells_strap $steer_p_device $j [expr {$tap2 + 0.235}]
        } else {
            cells_tie $steer_p_device $j L OUT
        }
    }
    cells_gate $steer_p_device [cells_finger_middle $steer_p_device 0] L VS
    cells_gate $steer_p_device [cells_finger_middle $steer_p_device end] L VS
    set steer_n_device [cells_mos nlvt $steer_n_x $y2 {*}$steer_n bottom]
    set columns [llength [dict get $steer_n_device columns]]
    for {set j 0} {$j < $columns} {incr j} {
        if {$j % 2 == 0} {
            cells_tie $steer_n_device $j L VC
        } else {
            cells_tie $steer_n_device $j U OMIN
        }
    }
    cells_gate $steer_n_device [cells_column $steer_n_device 1] L VS
    lassign [dict get $steer_n_device diffusion] nx1 ny1 nx2 ny2
    cells_tap p $pocket_tap $ny1 [expr {$pocket_tap + 0.47}] $ny2
    set tap_middle [expr {$pocket_tap + 0.235}]
    cells_vline VC $tap_middle [cells_track_y L VC] [expr {$ny1 + 0.3}]
    cells_drop $tap_middle [cells_track_y L VC]
    cells_reach L VC $tap_middle

    # comparator loads in the VDD well
    set x $load_x
    set load_device [cells_mos p $x $y2 {*}$load bottom]
    set x [expr {$x + [cells_width $load_device] + 1.0}]
    set second_p [cells_mos p $x $y2 {*}$second_load bottom]
    set x [expr {$x + [cells_width $second_p] + 1.0}]
    set inverter_pd [cells_mos p $x $y2 {*}$inverter_p bottom]
    set load_end [expr {$x + [cells_width $inverter_pd]}]
    paint_box nwell [expr {$load_x - 0.5}] [expr {$y2 - 0.6}] [expr {$load_end + 0.5}] $well
    cells_tap n $load_x $tap2 $load_end [expr {$tap2 + 0.47}]
    foreach device [list $load_device $second_p $inverter_pd] net {VS VB VO} {
        cells_tie $device 0 U VDD
        cells_tie $device 1 L $net
    }
    cells_gate $load_device [cells_finger_middle $load_device 0] V VBP
    cells_gate $second_p [cells_finger_middle $second_p 0] V VBP
    cells_gate $inverter_pd [cells_column $inverter_pd 0] L VB

    # output mirror in common centroid rows of two-finger stacks, dummies at the ends;
    # columns 0 1 5 9 13 17 18 are VDD, 3 7 11 15 drains, even ones from 2 to 16 stack middles
    paint_box nwell 0 $well $width $height
    cells_tap n $mirror_x [expr {$well + 0.3}] $mirror_right [expr {$well + 0.77}] 0
    set patterns {{OMIN P2 P2 OMIN} {P2 OMIN OMIN P2}}
    set first {}
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$ym + $r * $row_pitch}]
        set row [cells_mos p $mirror_x $y $mirror_w $mirror_l 18 bottom none]
        set gate [cells_gatebar $row 1 16]
        foreach finger {0 17} column {0 18} {
            lassign [cells_gatebar $row $finger $finger] gx1 gy1 gx2 gy2
            set cx [cells_column $row $column]
            paint_box li [expr {min($gx1, $cx - 0.085)}] $gy1 [expr {max($gx2, $cx + 0.085)}] $gy2
            cells_mcon [expr {$cx - 0.085}] [expr {($gy1 + $gy2) / 2.0 - 0.085}] [expr {$cx + 0.085}] [expr {($gy1 + $gy2) / 2.0 + 0.085}]
        }
        foreach column {1 5 9 13 17} {
            if {$r == $rows - 1} {
                cells_strap $row $column [expr {$height - 1.0}]
            } else {
                set tap [expr {$y + $mirror_w + 0.535}]
                cells_strap $row $column $tap
                set cx [cells_column $row $column]
                cells_mcon [expr {$cx - 0.085}] [expr {$tap - 0.085}] [expr {$cx + 0.085}] [expr {$tap + 0.085}]
            }
        }
        if {$r < $rows - 1} {
            cells_tap n $mirror_x [expr {$y + $mirror_w + 0.3}] $mirror_right [expr {$y + $mirror_w + 0.77}] 0
        }
        foreach column {3 7 11 15} net [lindex $patterns [expr {$r % 2}]] {
            if {$r == 0} {
                cells_tie $row $column U $net
            } else {
                set cx [cells_column $row $column]
                set jog [expr {$y - 1.185}]
                set slot [cells_finger_middle $first [expr {$column - 1}]]
                cells_vline $net $cx $jog $y
                cells_drop $cx $jog
                cells_hline $net $jog $cx $slot
                cells_drop $slot $jog
                cells_vline $net $slot [cells_track_y U $net] $jog
                cells_drop $slot [cells_track_y U $net]
                cells_reach U $net $slot
            }
        }
        # stack middles of a side joined across the row on met2, clear of the Z line
        foreach side {OMIN P2} level {0.55 0.8} {
            set middles {}
            foreach column {3 7 11 15} net [lindex $patterns [expr {$r % 2}]] {
                if {$net eq $side} {
                    lappend middles [cells_column $row [expr {$column - 1}]] [cells_column $row [expr {$column + 1}]]
                }
            }
            set my [expr {$y + $level * $mirror_w}]
            foreach mx $middles {
                cells_drop $mx $my
            }
            cells_hline $side-middle-$r $my [tcl::mathfunc::min {*}$middles] [tcl::mathfunc::max {*}$middles]
        }
        if {$r == 0} {
            set gate_fingers {}
            foreach finger {3 11 5 9 1 13 7 15} {
                set gx [cells_finger_middle $row $finger]
                if {[llength $gate_fingers] < 2 && [cells_free G $gx [cells_track_y U G] $y]} {
                    lappend gate_fingers $finger
                }
            }
        }
        foreach finger $gate_fingers {
            set gx [cells_finger_middle $row $finger]
            if {$r == 0} {
                cells_gate $row $gx U G $gate
            } else {
                lassign [dict get $first gate] fx1 fy1 fx2 fy2
                cells_gate_to $row $gx G [expr {($fy1 + $fy2) / 2.0}] $gate
            }
        }
        if {$r == 0} {
            set first $row
            dict set first gate $gate
        }
    }
    foreach column {0 18} {
        set cx [cells_column $first $column]
        cells_vline VDD $cx [cells_track_y U VDD] [expr {$height - 1.0}]
        cells_drop $cx [cells_track_y U VDD]
        cells_reach U VDD $cx
        set tap [expr {$well + 0.535}]
        cells_mcon [expr {$cx - 0.085}] [expr {$tap - 0.085}] [expr {$cx + 0.085}] [expr {$tap + 0.085}]
        for {set r 0} {$r < $rows - 1} {incr r} {
            set tap [expr {$ym + $r * $row_pitch + $mirror_w + 0.535}]
            cells_mcon [expr {$cx - 0.085}] [expr {$tap - 0.085}] [expr {$cx + 0.085}] [expr {$tap + 0.085}]
        }
    }

    # zero resistor in the VDD well
    lassign [cells_resistor RZ $rz_l $resistor_x [expr {$ym + 0.4}]] rx1 ry1 rx2 ry2
    set side [expr {$rx1 + 1.2}]
    cells_line OMIN m1 [expr {$rx1 - 0.125}] [expr {$ry1 - 0.115}] [expr {$side + 0.115}] [expr {$ry1 + 0.115}]
    cells_vline OMIN $side [cells_track_y U OMIN] [expr {$ry1 + 0.115}]
    cells_drop $side [cells_track_y U OMIN]
    cells_reach U OMIN $side

    # Z capacitors, plates joined on met3 and met4
    set k 0
    set plates {}
    foreach slot $slots {
        incr k
        lappend plates [cells_mim CZ$k $cz_side {*}$slot]
    }
    foreach slot $slots capm $plates {
        lassign $slot px py
        lassign $capm cx1 cy1 cx2 cy2
        if {$py == $band} {
            paint_box m4 [expr {$cx1 + 2.0}] [expr {$cy2 - 1.0}] [expr {$cx1 + 3.0}] [expr {$height - 0.35}]
            paint_box m3 [expr {$cx1 + 2.0}] [expr {$height - 1.25}] [expr {$cx1 + 5.0}] [expr {$height - 0.35}]
            paint_box via3 [expr {$cx1 + 2.3}] [expr {$height - 0.96}] [expr {$cx1 + 2.62}] [expr {$height - 0.64}]
            via2_box [expr {$cx1 + 4.0}] [expr {$height - 0.94}] [expr {$cx1 + 4.28}] [expr {$height - 0.66}]
        } else {
            set above [lindex $plates 0]
            paint_box m4 [expr {$cx1 + 2.0}] [expr {$cy2 - 1.0}] [expr {$cx1 + 3.0}] [expr {[lindex $above 1] + 1.0}]
            paint_box m3 $px [expr {$py + $plate_h - 0.1}] [expr {$px + $plate}] [expr {$band + 0.1}]
        }
    }
    for {set k 1} {$k < [llength $slots]} {incr k} {
        lassign [lindex $slots [expr {$k - 1}]] ax ay
        lassign [lindex $slots $k] bx by
        if {$ay == $band && $by == $band} {
            paint_box m3 [expr {$ax + $plate - 0.1}] [expr {$band + $plate_h - 8.0}] [expr {$bx + 0.1}] [expr {$band + $plate_h}]
        }
    }

    # Z from the resistor to a plate tab
    cells_drop $rx2 $ry2
    set via [expr {$plate_right + 0.5}]
    cells_hline Z $ry2 $rx2 $via
    paint_box m3 [expr {$plate_right - 0.1}] [expr {$ry2 - 0.5}] [expr {$plate_right + 1.0}] [expr {max($ry2 + 0.5, $band + 1.0)}]
    via2_box [expr {$via - 0.14}] [expr {$ry2 - 0.14}] [expr {$via + 0.14}] [expr {$ry2 + 0.14}]

    # comparator capacitor, bottom plate on VSS, top to VS
    set cc_plate [expr {$cc_side + 1.86}]
    set ccx [expr {$width - 1.3 - $cc_plate}]
    lassign [cells_mim CC $cc_side $ccx 0.9] cx1 cy1 cx2 cy2
    paint_box m3 [expr {$ccx + 1.0}] 0.2 [expr {$ccx + $cc_plate - 1.0}] 1.0
    for {set x [expr {$ccx + 1.3}]} {$x < $ccx + $cc_plate - 1.3} {set x [expr {$x + 1.0}]} {
        via2_box $x 0.3 [expr {$x + 0.28}] 0.58
    }
    set vs [cells_track_y L VS]
    set island [expr {$ccx - 1.35}]
    paint_box m4 [expr {$island - 1.4}] [expr {$vs - 0.45}] [expr {$cx1 + 1.2}] [expr {$vs + 0.45}]
    paint_box m4 [expr {$cx1 + 0.2}] [expr {min($vs, $cy2 - 1.0)}] [expr {$cx1 + 1.2}] [expr {$vs + 0.45}]
    paint_box m3 [expr {$island - 1.4}] [expr {$vs - 0.45}] $island [expr {$vs + 0.45}]
    paint_box via3 [expr {$island - 1.3}] [expr {$vs - 0.16}] [expr {$island - 0.98}] [expr {$vs + 0.16}]
    via2_box [expr {$island - 0.5}] [expr {$vs - 0.14}] [expr {$island - 0.22}] [expr {$vs + 0.14}]
    cells_reach L VS [expr {$island - 0.36}]

    cells_tracks L {VBN VBNC KD KO G VCAS OUT VC VS VB VO} {VBN left VBNC left OUT right VC right VO right} $width
    cells_tracks U {G OMIN P2 VDD}
    cells_tracks V {VBP} {VBP right} $width
    cells_check $name
    cells_finish $name
}

proc draw_fold_cell_b {} {
    # each size is {finger width, length, fingers}
    set comparator {0.8 8 1}
    set load {2 4 1}
    set second {0.8 8 1}
    set second_load {3.5 4 1}
    set inverter_n {1 0.5 1}
    set inverter_p {2 0.5 1}
    set steer_p {10 1 6}          ;# W60
    set steer_n {10 0.5 2}
    set mirror {22 4 2}           ;# W44 a device, two L=4 in series, one row D O O D
    set follower {10 2 1}
    set follower_sink {10 4 3}    ;# W30
    set cascode {10 1 12}         ;# W120, as tall as the steering pair
    set cascode_bias {1.7 1 3}    ;# W5.1, narrow to keep the footprint
    set standing {2 8 1}
    set standing_cascode {1 1 1}
    set output_cascode 0
    set rz_l 5
    set cc_side 20
    set cz {32 2}                 ;# side, count
    cells_fold fold_cell_b [cells_sizes]
}

proc draw_fold_cell_a {} {
    # each size is {finger width, length, fingers}
    set comparator {0.8 8 1}
    set load {2 4 1}
    set second {0.8 8 1}
    set second_load {3.5 4 1}
    set inverter_n {1 0.5 1}
    set inverter_p {2 0.5 1}
    set steer_p {10 1 6}          ;# W60
    set steer_n {10 0.5 2}
    set mirror {22 4 4}           ;# W88 a device, two L=4 in series, rows D O O D and O D D O
    set follower {10 2 2}         ;# W20
    set follower_sink {15 4 4}    ;# W60
    set cascode {10 1 12}         ;# W120, as tall as the steering pair
    set cascode_bias {2.5 1 6}    ;# W15, narrow to keep the footprint
    set standing {10 20 1}
    set standing_cascode {2 1 1}
    set output_cascode 1
    set rz_l 5
    set cc_side 20
    set cz {32 3}                 ;# side, count
    cells_fold fold_cell_a [cells_sizes]
}

# assembly helpers, in um; every wire keeps its net for the spacing check

proc core_box {net layer x0 y0 x1 y1} {
    set box [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
    paint_box $layer {*}$box
    lappend ::core(shapes) [list $net $layer {*}$box]
}

proc core_h {net layer y x0 x1 {w 0.4}} {
    set half [expr {$w / 2.0}]
    core_box $net $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc core_v {net layer x y0 y1 {w 0.4}} {
    set half [expr {$w / 2.0}]
    core_box $net $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

# one cut with its pads; a via2 gets a met3 pad large enough for the area rule in a stack
proc core_via {net cut x y} {
    switch $cut {
        via2 {
            via2_box [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
            lappend ::core(shapes) [list $net m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]]
            core_box $net m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
        via3 {
            paint_box via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
            core_box $net m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
            core_box $net m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
    }
}

proc core_stack {net from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        core_via $net via$level $x $y
    }
}

# cuts over the overlap of two wide wires
proc core_array {net cut x0 y0 x1 y1} {
    switch $cut {
        via2 {set layers {m2 m3}}
        via3 {set layers {m3 m4}}
    }
    foreach layer $layers {
        core_box $net $layer $x0 $y0 $x1 $y1
    }
    paint_box $cut [expr {min($x0, $x1) + 0.1}] [expr {min($y0, $y1) + 0.1}] [expr {max($x0, $x1) - 0.1}] [expr {max($y0, $y1) - 0.1}]
}

proc core_port {name layer x0 y0 x1 y1 {use signal}} {
    lappend ::core(shapes) [list $name $layer $x0 $y0 $x1 $y1]
    port_box $name $layer $x0 $y0 $x1 $y1 $use
}

# blocks and their ports, read back from the saved cells

proc core_read {cell} {
    load $cell
    select top cell
    lassign [box values] x0 y0 x1 y1
    set ::core(size,$cell) [list [expr {($x1 - $x0) / 200.0}] [expr {($y1 - $y0) / 200.0}]]
    set file [open $cell.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer lx0 ly0 lx1 ly1 name]} {
            set ::core(pin,$cell,$name) [lmap value [list $lx0 $ly0 $lx1 $ly1] {expr {$value / 200.0}}]
        }
    }
    close $file
}

proc core_place {name cell orient x y} {
    box values 0 0 0 0
    getcell $cell $orient
    move to [grid_units $x]i [grid_units $y]i
    identify $name
    set ::core(inst,$name) [list $cell $orient $x $y]
    select clear
}

proc core_pin {inst port} {
    lassign $::core(inst,$inst) cell orient x y
    lassign $::core(size,$cell) w h
    if {![info exists ::core(pin,$cell,$port)]} {
        error "$cell has no port $port"
    }
    lassign $::core(pin,$cell,$port) x0 y0 x1 y1
    if {$orient in {h 180}} {
        lassign [list [expr {$w - $x1}] [expr {$w - $x0}]] x0 x1
    }
    if {$orient in {v 180}} {
        lassign [list [expr {$h - $y1}] [expr {$h - $y0}]] y0 y1
    }
    return [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
}

proc core_y {inst port} {
    lassign [core_pin $inst $port] x0 y0 x1 y1
    return [expr {($y0 + $y1) / 2.0}]
}

# port line of a block carried out to x on met2, at the port's own width
proc core_stub {net inst port x} {
    lassign [core_pin $inst $port] x0 y0 x1 y1
    set xa [expr {($x0 + $x1) / 2.0}]
    core_box $net m2 [expr {min($xa, $x)}] $y0 [expr {max($xa, $x)}] $y1
    return [expr {($y0 + $y1) / 2.0}]
}

# supply strap of a block carried out to x
proc core_strap {net inst port x} {
    lassign [core_pin $inst $port] x0 y0 x1 y1
    if {$x < $x0} {
        core_box $net m2 $x $y0 [expr {$x0 + 0.1}] $y1
    } else {
        core_box $net m2 [expr {$x1 - 0.1}] $y0 $x $y1
    }
    return [list $y0 $y1]
}

# a restorer's supply pin to its fold cell's strap, by a metal 3 riser at x
proc core_restorer_supply {net fold restorer x} {
    lassign [core_strap $net $fold $net [expr {$x + 1.0}]] y0 y1
    core_array $net via2 [expr {$x - 1.0}] $y0 [expr {$x + 1.0}] $y1
    lassign [core_pin $restorer $net] sx0 sy0 sx1 sy1
    core_box $net m2 [expr {$sx1 - 0.1}] $sy0 [expr {$x + 1.0}] $sy1
    core_array $net via2 [expr {$x - 1.0}] $sy0 [expr {$x + 1.0}] $sy1
    core_v $net m3 $x [expr {min($y0, $sy0)}] [expr {max($y1, $sy1)}] 2.0
}

# same layer, different nets, closer than the wide metal spacing
proc core_check {} {
    set shapes $::core(shapes)
    set count [llength $shapes]
    set errors 0
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] net layer x0 y0 x1 y1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] other layer2 u0 v0 u1 v1
            if {$net eq $other || $layer ne $layer2} {
                continue
            }
            set dx [expr {max($u0 - $x1, $x0 - $u1)}]
            set dy [expr {max($v0 - $y1, $y0 - $v1)}]
            if {max($dx, $dy) < 0.4} {
                puts stderr "core: $net and $other on $layer near [format %.2f $x0] [format %.2f $y0]"
                incr errors
            }
        }
    }
    return $errors
}

# blocks

draw_gain_mirror_a
draw_gain_mirror_b
draw_ref_legs
draw_restorer
draw_fold_cell_a
draw_fold_cell_b
foreach cell {gain_mirror_a gain_mirror_b ref_legs restorer fold_cell_a fold_cell_b} {
    core_read $cell
}

if {[cellname list exists inufold_core] ne "0"} {
    cellname delete inufold_core
}
cellname create inufold_core
load inufold_core
set core(shapes) {}

# floorplan: mirrors 1 and 2 flipped at the left, fold cells in the middle, legs and mirror 3 at the right
lassign $core(size,gain_mirror_a) mirror_w mirror_h
lassign $core(size,gain_mirror_b) mirror_b_w mirror_b_h
lassign $core(size,ref_legs) legs_w legs_h
lassign $core(size,fold_cell_a) fold_a_w fold_a_h
lassign $core(size,fold_cell_b) fold_w fold_h
set left_channel 39.4
set right_channel 43.5
set feed 6.0
set fold_x [expr {$mirror_w + $left_channel}]
set fold_right [expr {$fold_x + $fold_w}]
set right_x [expr {$fold_right + $right_channel}]
set right_edge [expr {$right_x + max($legs_w, $mirror_b_w)}]

core_place M1 gain_mirror_a h 0 0
core_place M2 gain_mirror_a 180 0 [expr {$mirror_h + $feed}]
core_place LEGS ref_legs 0 $right_x 0
core_place M3 gain_mirror_b v $right_x [expr {$legs_h + $feed}]
set track1 [core_y LEGS OUT1]
set track2 [core_y LEGS OUT2]
# nodes 1 and 2 cross between fold cells 1 and 2, 1.5 um from their VSS straps
core_place F1 fold_cell_a 180 $fold_x [expr {$track1 - 1.93 - $fold_a_h}]
core_place F2 fold_cell_b 0 $fold_x [expr {$track2 + 1.81}]
core_place F3 fold_cell_b 0 $fold_x [expr {$track2 + 1.81 + $fold_h + 3.0}]
core_place R1 restorer h [expr {$fold_x - 14.0}] [expr {[core_y F1 VBP] - 12.5}]
core_place R2 restorer 0 [expr {$fold_right + 7.0}] [expr {[core_y F2 VBP] + 1.2}]
core_place R3 restorer 0 [expr {$fold_right + 9.5}] [lindex [core_pin M3 VSS] 1]
set top [lindex [core_pin M2 VSS] 3]

# rings, outside in: VSS, VDD, VBP, its VDD shield, VBPC; offsets from the blocks and widths
set ring(left) {VBPC 1.8 0.6 SHIELD 3.6 1.0 VBP 5.4 0.6 VDD 8.7 4.0 VSS 13.9 4.0}
set ring(bottom) {SHIELD 2.0 1.0 VBP 3.8 0.6 VDD 7.1 4.0 VSS 12.3 4.0}
set ring(top) {VBPC 3.54 0.6 SHIELD 5.34 1.0 VBP 7.14 0.6 VDD 10.44 4.0 VSS 15.64 4.0}
foreach {net offset width} $ring(left) {
    set left($net) [expr {-$offset}]
    set right($net) [expr {$right_edge + $offset}]
    set half($net) [expr {$width / 2.0}]
}
foreach {net offset width} $ring(bottom) {
    set bottom($net) [expr {-$offset}]
}
foreach {net offset width} $ring(top) {
    set upper($net) [expr {$top + $offset}]
}
set core_x0 [expr {$left(VSS) - $half(VSS)}]
set core_x1 [expr {$right(VSS) + $half(VSS)}]
set core_y0 [expr {$bottom(VSS) - $half(VSS)}]
set core_y1 [expr {$upper(VSS) + $half(VSS)}]

# feeds of VBP and VBPC between the VDD straps of mirrors 1 and 2 and of the legs and mirror 3
set feed_left(VBP) [expr {$mirror_h + 1.07}]
set feed_left(SHIELD) [expr {$mirror_h + 2.62}]
set feed_left(VBPC) [expr {$mirror_h + 4.17}]
set feed_right(VBP) [expr {$legs_h + 1.07}]
set feed_right(SHIELD) [expr {$legs_h + 2.62}]
set feed_right(VBPC) [expr {$legs_h + 4.17}]

foreach net {VSS VDD VBP SHIELD} {
    set w [expr {2 * $half($net)}]
    set wire [expr {$net eq "SHIELD" ? "VDD" : $net}]
    core_v $wire m3 $left($net) $bottom($net) $upper($net) $w
    core_v $wire m3 $right($net) $bottom($net) $upper($net) $w
    core_h $wire m4 $bottom($net) $left($net) $right($net) $w
    core_h $wire m4 $upper($net) $left($net) $right($net) $w
    foreach x [list $left($net) $right($net)] {
        foreach y [list $bottom($net) $upper($net)] {
            if {$w > 1.0} {
                core_array $wire via3 [expr {$x - $w / 2}] [expr {$y - $w / 2}] [expr {$x + $w / 2}] [expr {$y + $w / 2}]
            } else {
                core_via $wire via3 $x $y
            }
        }
    }
}
core_v VBPC m3 $left(VBPC) $feed_left(VBPC) $upper(VBPC) 0.6
core_v VBPC m3 $right(VBPC) $feed_right(VBPC) $upper(VBPC) 0.6
core_h VBPC m4 $upper(VBPC) $left(VBPC) $right(VBPC) 0.6
foreach x [list $left(VBPC) $right(VBPC)] {
    core_via VBPC via3 $x $upper(VBPC)
}

# supply straps of the mirrors and legs to the rings
foreach {inst port} {M1 VSS M1 VDD M2 VSS M2 VDD} {
    set x [expr {$left($port) - $half($port)}]
    lassign [core_strap $port $inst $port $x] y0 y1
    core_array $port via2 $x $y0 [expr {$x + 2 * $half($port)}] $y1
}
foreach {inst port} {LEGS VDD M3 VSS M3 VDD} {
    set x [expr {$right($port) + $half($port)}]
    lassign [core_strap $port $inst $port $x] y0 y1
    core_array $port via2 [expr {$x - 2 * $half($port)}] $y0 $x $y1
}

# left channel, from the mirror edge: VBPC, VDD, VBP, VDD, VBNC, VBN,
# then the comparison nodes, restorer 1 and the fold cell edge
set x_vbpc [expr {$mirror_w + 1.25}]
set x_vdd_a [expr {$mirror_w + 2.8}]
set x_vbp [expr {$mirror_w + 4.35}]
set x_vdd_b [expr {$mirror_w + 5.9}]
set x_vbnc [expr {$mirror_w + 8.15}]
set x_vbn [expr {$mirror_w + 9.85}]
set x_vc [expr {$fold_x - 19.0}]
set x_d7 [expr {$fold_x - 17.0}]
set x_r1_vss [expr {$fold_x - 15.4}]
set x_r1_vdd [expr {$fold_x - 5.5}]
set x_vo1 [expr {$fold_x - 4.0}]
set x_f1_vbp [expr {$fold_x - 2.0}]
set x_f1_shield [expr {$fold_x - 0.7}]
set x_in2 [expr {$fold_x - 1.2}]
set x_vdd_u [expr {$fold_x - 12.0}]
set x_vss_u [expr {$fold_x - 8.5}]

# VBP and VBPC feeds from the left ring
foreach net {VBP SHIELD VBPC} x [list $x_vbp $x_vdd_a $x_vbpc] w {0.5 1.0 0.5} {
    set wire [expr {$net eq "SHIELD" ? "VDD" : $net}]
    core_h $wire m2 $feed_left($net) $left($net) $x $w
    core_via $wire via2 $left($net) $feed_left($net)
    core_via $wire via2 $x $feed_left($net)
}

# mirrors 1 and 2: VBP and VBPC between VDD shields
set m1_vbp [core_stub VBP M1 VBP $x_vbp]
set m2_vbp [core_stub VBP M2 VBP $x_vbp]
set m1_vbpc [core_stub VBPC M1 VBPC $x_vbpc]
set m2_vbpc [core_stub VBPC M2 VBPC $x_vbpc]
core_v VBP m3 $x_vbp $m1_vbp $m2_vbp 0.5
core_v VBPC m3 $x_vbpc $m1_vbpc $m2_vbpc 0.5
foreach y [list $m1_vbp $m2_vbp] {
    core_via VBP via2 $x_vbp $y
}
foreach y [list $m1_vbpc $m2_vbpc] {
    core_via VBPC via2 $x_vbpc $y
}
set shield0 [expr {$m1_vbp - 1.8}]
set shield1 [expr {$m2_vbp + 2.0}]
foreach x [list $x_vdd_a $x_vdd_b] {
    core_v VDD m3 $x $shield0 $shield1 1.0
}
foreach inst {M1 M2} {
    lassign [core_strap VDD $inst VDD [expr {$x_vdd_b + 0.5}]] y0 y1
    foreach x [list $x_vdd_a $x_vdd_b] {
        core_array VDD via2 [expr {$x - 0.5}] $y0 [expr {$x + 0.5}] $y1
    }
}

# VBNC and VBN down the left channel, under fold cell 1 to the right channel
set bus_vbnc 20.0
set bus_vbn 22.0
core_v VBNC m3 $x_vbnc $bus_vbnc $core_y1 0.5
core_v VBN m3 $x_vbn $bus_vbn $core_y1 0.5
core_port VBNC m3 [expr {$x_vbnc - 0.25}] [expr {$core_y1 - 0.5}] [expr {$x_vbnc + 0.25}] $core_y1
core_port VBN m3 [expr {$x_vbn - 0.25}] [expr {$core_y1 - 0.5}] [expr {$x_vbn + 0.25}] $core_y1
foreach {inst port} {M1 VBNC M2 VBNC F2 VBNC F3 VBNC} {
    core_via VBNC via2 $x_vbnc [core_stub VBNC $inst $port $x_vbnc]
}
foreach {inst port} {F2 VBN F3 VBN} {
    core_via VBN via2 $x_vbn [core_stub VBN $inst $port $x_vbn]
}
set x_f1_vbn [expr {$fold_right + 2.0}]
set x_f1_vbnc [expr {$fold_right + 3.5}]
core_h VBNC m2 $bus_vbnc $x_vbnc $x_f1_vbnc 0.5
core_h VBN m2 $bus_vbn $x_vbn $x_f1_vbn 0.5
core_via VBNC via2 $x_vbnc $bus_vbnc
core_via VBN via2 $x_vbn $bus_vbn
core_via VBNC via2 $x_f1_vbnc $bus_vbnc
core_via VBN via2 $x_f1_vbn $bus_vbn
set y [core_stub VBNC F1 VBNC $x_f1_vbnc]
core_v VBNC m3 $x_f1_vbnc $bus_vbnc $y 0.5
core_via VBNC via2 $x_f1_vbnc $y
set y [core_stub VBN F1 VBN $x_f1_vbn]
core_v VBN m3 $x_f1_vbn $bus_vbn $y 0.5
core_via VBN via2 $x_f1_vbn $y

# input of cell 1
set y [core_stub IN1 M1 IN [expr {$mirror_w + 1.8}]]
core_via IN1 via2 [expr {$mirror_w + 1.8}] $y
core_v IN1 m3 [expr {$mirror_w + 1.8}] $core_y0 $y
core_port IN1 m3 [expr {$mirror_w + 1.6}] $core_y0 [expr {$mirror_w + 2.0}] [expr {$core_y0 + 0.5}]

# comparison nodes 1 and 2: mirror output, fold cell input, and across the gap to the legs
set y_out1 [core_stub VC1 M1 OUT $x_vc]
set y_out2 [core_stub VC2 M2 OUT $x_vc]
set y_vc1 [core_stub VC1 F1 VC $x_vc]
core_v VC1 m3 $x_vc $y_out1 $track1 0.5
core_v VC2 m3 $x_vc $track2 $y_out2 0.5
foreach y [list $y_out1 $y_vc1 $track1] {
    core_via VC1 via2 $x_vc $y
}
foreach y [list $y_out2 $track2] {
    core_via VC2 via2 $x_vc $y
}
core_h VC1 m2 $track1 $x_vc $right_x
core_h VC2 m2 $track2 $x_vc $right_x
core_port VC1 m3 [expr {$x_vc - 0.25}] [expr {$track1 - 6.0}] [expr {$x_vc + 0.25}] [expr {$track1 - 5.0}]
core_port VC2 m3 [expr {$x_vc - 0.25}] [expr {$track2 + 5.0}] [expr {$x_vc + 0.25}] [expr {$track2 + 6.0}]

# restorer 1 below the fold cell's ports, its bit straight down
set r1_a [core_y R1 A]
core_stub VO1 F1 VO $x_vo1
core_via VO1 via2 $x_vo1 [core_y F1 VO]
core_v VO1 m3 $x_vo1 $r1_a [core_y F1 VO]
core_via VO1 via2 $x_vo1 $r1_a
lassign [core_pin R1 A] ax0 ay0 ax1 ay1
core_box VO1 m2 [expr {$ax0 + 0.2}] $ay0 $x_vo1 $ay1
lassign [core_pin R1 Y] yx0 yy0 yx1 yy1
core_box D7 m2 $x_d7 $yy0 [expr {$yx1 - 0.2}] $yy1
core_via D7 via2 $x_d7 $r1_a
core_v D7 m3 $x_d7 $core_y0 $r1_a
core_port D7 m3 [expr {$x_d7 - 0.2}] $core_y0 [expr {$x_d7 + 0.2}] [expr {$core_y0 + 0.5}]
lassign [core_pin R1 VSS] sx0 sy0 sx1 sy1
core_box VSS m2 [expr {$x_r1_vss - 0.4}] $sy0 [expr {$sx0 + 0.1}] $sy1
core_v VSS m3 $x_r1_vss $bottom(VSS) [expr {($sy0 + $sy1) / 2.0}] 0.8
core_via VSS via3 $x_r1_vss $bottom(VSS)
core_array VSS via2 [expr {$x_r1_vss - 0.4}] $sy0 [expr {$x_r1_vss + 0.4}] $sy1
lassign [core_pin R1 VDD] sx0 sy0 sx1 sy1
core_box VDD m2 [expr {$sx1 - 0.1}] $sy0 [expr {$x_r1_vdd + 0.4}] $sy1
core_v VDD m3 $x_r1_vdd $bottom(VDD) [expr {($sy0 + $sy1) / 2.0}] 0.8
core_via VDD via3 $x_r1_vdd $bottom(VDD)
core_array VDD via2 [expr {$x_r1_vdd - 0.4}] $sy0 [expr {$x_r1_vdd + 0.4}] $sy1

# VBP of fold cell 1 from the bottom ring, between VDD wires
set y [core_stub VBP F1 VBP $x_f1_vbp]
core_v VBP m3 $x_f1_vbp $bottom(VBP) $y 0.5
core_via VBP via2 $x_f1_vbp $y
core_via VBP via3 $x_f1_vbp $bottom(VBP)
core_v VDD m3 $x_f1_shield $bottom(VDD) [expr {$y - 0.7}] 0.6
core_via VDD via3 $x_f1_shield $bottom(VDD)

# fold output of cell 1 into mirror 2, over the gap on met4
set y [core_stub IN2 F1 OUT $x_in2]
set y_in2 [core_y M2 IN]
core_stack IN2 2 4 $x_in2 $y
core_v IN2 m4 $x_in2 $y $y_in2
core_h IN2 m4 $y_in2 [expr {$mirror_w + 0.8}] $x_in2
core_stack IN2 2 4 [expr {$mirror_w + 0.8}] $y_in2
core_stub IN2 M2 IN [expr {$mirror_w + 0.8}]

# supplies of fold cells 2 and 3 from the top ring
core_v VDD m3 $x_vdd_u [lindex [core_pin F2 VDD] 1] $upper(VDD) 2.0
core_array VDD via3 [expr {$x_vdd_u - 1.0}] [expr {$upper(VDD) - 2.0}] [expr {$x_vdd_u + 1.0}] [expr {$upper(VDD) + 2.0}]
core_v VSS m3 $x_vss_u [lindex [core_pin F2 VSS] 1] $upper(VSS) 2.0
core_array VSS via3 [expr {$x_vss_u - 1.0}] [expr {$upper(VSS) - 2.0}] [expr {$x_vss_u + 1.0}] [expr {$upper(VSS) + 2.0}]
foreach inst {F2 F3} {
    lassign [core_strap VDD $inst VDD [expr {$x_vdd_u - 1.0}]] y0 y1
    core_array VDD via2 [expr {$x_vdd_u - 1.0}] $y0 [expr {$x_vdd_u + 1.0}] $y1
    lassign [core_strap VSS $inst VSS [expr {$x_vss_u - 1.0}]] y0 y1
    core_array VSS via2 [expr {$x_vss_u - 1.0}] $y0 [expr {$x_vss_u + 1.0}] $y1
}

# VBNC across the top to mirror 3
set y_vbnc_top [expr {$top + 1.54}]
set x_m3_vbnc [expr {$right_x - 4.0}]
core_h VBNC m2 $y_vbnc_top $x_vbnc $x_m3_vbnc 0.5
core_via VBNC via2 $x_vbnc $y_vbnc_top
core_via VBNC via2 $x_m3_vbnc $y_vbnc_top
set y [core_stub VBNC M3 VBNC $x_m3_vbnc]
core_v VBNC m3 $x_m3_vbnc $y $y_vbnc_top 0.5
core_via VBNC via2 $x_m3_vbnc $y

# right channel, lower part: supplies of fold cell 1, VBP of the legs
set x_f1_vdd [expr {$fold_right + 8.5}]
set x_f1_vss [expr {$fold_right + 13.5}]
lassign [core_strap VDD F1 VDD [expr {$x_f1_vdd + 1.0}]] y0 y1
core_v VDD m3 $x_f1_vdd $bottom(VDD) [expr {($y0 + $y1) / 2.0}] 2.0
core_array VDD via2 [expr {$x_f1_vdd - 1.0}] $y0 [expr {$x_f1_vdd + 1.0}] $y1
core_array VDD via3 [expr {$x_f1_vdd - 1.0}] [expr {$bottom(VDD) - 2.0}] [expr {$x_f1_vdd + 1.0}] [expr {$bottom(VDD) + 2.0}]
lassign [core_strap VSS F1 VSS [expr {$x_f1_vss + 1.0}]] y0 y1
core_v VSS m3 $x_f1_vss $bottom(VSS) [expr {($y0 + $y1) / 2.0}] 2.0
core_array VSS via2 [expr {$x_f1_vss - 1.0}] $y0 [expr {$x_f1_vss + 1.0}] $y1
core_array VSS via3 [expr {$x_f1_vss - 1.0}] [expr {$bottom(VSS) - 2.0}] [expr {$x_f1_vss + 1.0}] [expr {$bottom(VSS) + 2.0}]
set x_legs_vbp [expr {$right_x - 3.0}]
set y [core_stub VBP LEGS VBP $x_legs_vbp]
core_v VBP m3 $x_legs_vbp $bottom(VBP) $y 0.5
core_via VBP via2 $x_legs_vbp $y
core_via VBP via3 $x_legs_vbp $bottom(VBP)
foreach x [list [expr {$x_legs_vbp - 1.4}] [expr {$x_legs_vbp + 1.4}]] {
    core_v VDD m3 $x $bottom(VDD) [expr {$y + 1.5}] 0.6
    core_via VDD via3 $x $bottom(VDD)
}

# right channel, beside the legs and mirror 3: VBP and VBPC between VDD shields
set x_vc3 [expr {$right_x - 15.0}]
set x_vbpc_s [expr {$right_x - 9.0}]
set x_vdd_s1 [expr {$right_x - 7.4}]
set x_vbp_s [expr {$right_x - 5.8}]
set x_vdd_s2 [expr {$right_x - 4.2}]
foreach net {VBP SHIELD VBPC} x [list $x_vbp_s $x_vdd_s1 $x_vbpc_s] w {0.5 1.0 0.5} {
    set wire [expr {$net eq "SHIELD" ? "VDD" : $net}]
    core_h $wire m2 $feed_right($net) $x $right($net) $w
    core_via $wire via2 $right($net) $feed_right($net)
    core_via $wire via2 $x $feed_right($net)
}
set m3_vbp [core_stub VBP M3 VBP $x_vbp_s]
set m3_vbpc [core_stub VBPC M3 VBPC $x_vbpc_s]
core_v VBP m3 $x_vbp_s $feed_right(VBP) $m3_vbp 0.5
core_via VBP via2 $x_vbp_s $m3_vbp
core_v VBPC m3 $x_vbpc_s $feed_right(VBPC) $m3_vbpc 0.5
core_via VBPC via2 $x_vbpc_s $m3_vbpc
foreach inst {LEGS M3} {
    lassign [core_strap VDD $inst VDD [expr {$x_vdd_s1 - 0.4}]] y0 y1
    foreach x [list $x_vdd_s1 $x_vdd_s2] {
        core_array VDD via2 [expr {$x - 0.4}] $y0 [expr {$x + 0.4}] $y1
    }
}
set shield0 [lindex [core_pin LEGS VDD] 1]
foreach x [list $x_vdd_s1 $x_vdd_s2] {
    core_v VDD m3 $x $shield0 [expr {$m3_vbp + 1.4}] 0.8
}

# VBPC of the legs, which sits between their outputs 1 and 2, over track 2 on met4
set x_legs_vbpc [expr {$right_x - 1.4}]
set y [core_stub VBPC LEGS VBPC $x_legs_vbpc]
core_stack VBPC 2 4 $x_legs_vbpc $y
core_v VBPC m4 $x_legs_vbpc $y $feed_right(VBPC)
core_stack VBPC 2 4 $x_legs_vbpc $feed_right(VBPC)

# comparison node 3: legs, mirror 3, fold cell 3
set y_legs3 [core_stub VC3 LEGS OUT3 $x_vc3]
set y_out3 [core_stub VC3 M3 OUT $x_vc3]
set y_vc3 [core_stub VC3 F3 VC $x_vc3]
core_v VC3 m3 $x_vc3 $y_legs3 $y_vc3 0.5
foreach y [list $y_legs3 $y_out3 $y_vc3] {
    core_via VC3 via2 $x_vc3 $y
}
core_port VC3 m3 [expr {$x_vc3 - 0.25}] [expr {$y_out3 + 5.0}] [expr {$x_vc3 + 0.25}] [expr {$y_out3 + 6.0}]

# comparison node 2 up to fold cell 2
set x_vc2 [expr {$fold_right + 4.0}]
set y [core_stub VC2 F2 VC $x_vc2]
core_v VC2 m3 $x_vc2 $track2 $y 0.5
core_via VC2 via2 $x_vc2 $y
core_via VC2 via2 $x_vc2 $track2

# fold output of cell 2 into mirror 3, over the fold cell's ports on met4
set x_riser [expr {$fold_right + 0.8}]
set y_in3 [expr {[core_y M3 IN] - 3.75}]
set y [core_stub IN3 F2 OUT $x_riser]
core_stack IN3 2 4 $x_riser $y
core_v IN3 m4 $x_riser $y $y_in3
core_stack IN3 2 4 $x_riser $y_in3
set x_in3 [expr {$right_x - 1.4}]
core_h IN3 m2 $y_in3 $x_riser $x_in3
core_via IN3 via2 $x_in3 $y_in3
set y [core_stub IN3 M3 IN $x_in3]
core_v IN3 m3 $x_in3 $y_in3 $y
core_via IN3 via2 $x_in3 $y

# VBP of fold cell 2 from beside mirror 3, over node 3 on met4
set x [expr {$fold_right + 2.5}]
set y [core_stub VBP F2 VBP $x]
core_stack VBP 2 4 $x $y
core_h VBP m4 $y $x $x_vbp_s
core_via VBP via3 $x_vbp_s $y

# restorer 2
set x_vo2 [expr {$fold_right + 5.5}]
set r2_a [core_y R2 A]
set y [core_stub VO2 F2 VO $x_vo2]
core_via VO2 via2 $x_vo2 $y
core_v VO2 m3 $x_vo2 $y $r2_a
core_via VO2 via2 $x_vo2 $r2_a
lassign [core_pin R2 A] ax0 ay0 ax1 ay1
core_box VO2 m2 $x_vo2 $ay0 [expr {$ax1 - 0.2}] $ay1
set x_r2_vss [expr {$fold_right + 14.9}]
set x_r2_vdd [expr {$fold_right + 17.4}]
core_restorer_supply VSS F2 R2 $x_r2_vss
core_restorer_supply VDD F2 R2 $x_r2_vdd
set x_d6 [expr {$fold_right + 20.0}]
set y_d6 [expr {$top - 2.76}]
lassign [core_pin R2 Y] yx0 yy0 yx1 yy1
core_box D6 m2 [expr {$yx0 + 0.2}] $yy0 $x_d6 $yy1
set y [expr {($yy0 + $yy1) / 2.0}]
core_stack D6 2 4 $x_d6 $y
core_v D6 m4 $x_d6 $y $y_d6
core_via D6 via3 $x_d6 $y_d6
core_v D6 m3 $x_d6 $y_d6 $core_y1
core_port D6 m3 [expr {$x_d6 - 0.2}] [expr {$core_y1 - 0.5}] [expr {$x_d6 + 0.2}] $core_y1

# fold output of cell 3 to the top edge
set y_in4 [expr {$top - 4.76}]
set y [core_stub IN4 F3 OUT $x_riser]
core_stack IN4 2 4 $x_riser $y
core_v IN4 m4 $x_riser $y $y_in4
core_via IN4 via3 $x_riser $y_in4
core_v IN4 m3 $x_riser $y_in4 $core_y1
core_port IN4 m3 [expr {$x_riser - 0.2}] [expr {$core_y1 - 0.5}] [expr {$x_riser + 0.2}] $core_y1

# VBP of fold cell 3 from the top ring, between VDD wires
set x_f3_vbp [expr {$fold_right + 4.5}]
set y [core_stub VBP F3 VBP $x_f3_vbp]
core_v VBP m3 $x_f3_vbp $y $upper(VBP) 0.5
core_via VBP via2 $x_f3_vbp $y
core_via VBP via3 $x_f3_vbp $upper(VBP)
foreach x [list [expr {$x_f3_vbp - 1.4}] [expr {$x_f3_vbp + 1.4}]] {
    core_v VDD m3 $x [expr {$y + 1.0}] $upper(SHIELD) 0.6
    core_via VDD via3 $x $upper(SHIELD)
}

# restorer 3
set x_vo3 [expr {$fold_right + 8.3}]
set r3_a [core_y R3 A]
set y [core_stub VO3 F3 VO $x_vo3]
core_via VO3 via2 $x_vo3 $y
core_v VO3 m3 $x_vo3 $y $r3_a
core_via VO3 via2 $x_vo3 $r3_a
lassign [core_pin R3 A] ax0 ay0 ax1 ay1
core_box VO3 m2 $x_vo3 $ay0 [expr {$ax1 - 0.2}] $ay1
lassign [core_pin R3 VSS] sx0 sy0 sx1 sy1
core_box VSS m2 [expr {$sx1 - 0.1}] $sy0 [expr {$right_x + 0.1}] $sy1
set x_r3_vdd [expr {$fold_right + 18.4}]
core_restorer_supply VDD F3 R3 $x_r3_vdd
set x_d5 [expr {$fold_right + 22.5}]
lassign [core_pin R3 Y] yx0 yy0 yx1 yy1
core_box D5 m2 [expr {$yx0 + 0.2}] $yy0 $x_d5 $yy1
set y [expr {($yy0 + $yy1) / 2.0}]
core_via D5 via2 $x_d5 $y
core_v D5 m3 $x_d5 $y $core_y1
core_port D5 m3 [expr {$x_d5 - 0.2}] [expr {$core_y1 - 0.5}] [expr {$x_d5 + 0.2}] $core_y1

# ports on the rings
set y [expr {$mirror_h / 2.0}]
foreach net {VSS VDD VBP} use {ground power signal} {
    core_port $net m3 [expr {$left($net) - $half($net)}] $y [expr {$left($net) + $half($net)}] [expr {$y + 1.0}] $use
}
set y [expr {$upper(VBPC) - 10.0}]
core_port VBPC m3 [expr {$left(VBPC) - $half(VBPC)}] $y [expr {$left(VBPC) + $half(VBPC)}] [expr {$y + 1.0}]

# no GDS while two nets come too close
set errors [expr {[core_check] + $::cells_errors}]
puts "inufold_core: [format %.1f [expr {$core_x1 - $core_x0}]] x [format %.1f [expr {$core_y1 - $core_y0}]] um, $errors spacing errors"
if {$errors == 0} {
    save inufold_core
    gds write inufold_core.gds
}
quit -noprompt
