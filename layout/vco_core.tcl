# SIZES
# lengths in um; each varactor segment is one column per side
set pair_pitch 7.2
set c1_side 9.0
set mos_finger_w 1.0
set mos_l 0.4
set mos_fingers 10
set mos_row_fingers 5
set gate_w 1.0
set columns {
    early {cap 11.0 units 4 rgate 5.9 to gnd source vtune}
    late  {cap 8.5  units 2 rgate 8.2 to vgate source vtune}
}
set tail_pitch 7.2
set rcref {w 2.0 l 0.94}
set rref {w 8.0 l 0.5}
set rout {w 8.0 l 0.5}

# TRACKS
# each net takes the near track on its own side of the axis and the far one on the other
set base_near 6.1
set base_far 8.7
set emitter_near -6.1
set emitter_far -8.7
set bus_w 0.8
set control_w 0.4
set column_x0 19.3
set column_gap 1.0
set rcref_y [expr {$emitter_far - 2.0}]
set tail_y [expr {$rcref_y - 5.5}]
set rout_y [expr {$tail_y - 5.5}]
set rout_step 2.4
set ep_y [expr {$tail_y - 2.7}]
set en_y [expr {$tail_y - 3.9}]

# HELPERS

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# contacts from metal level $from up to $to, centred on x y
proc stack {x y from to {size 0.7}} {
    set cuts {via1 via2 via3 via4 via5}
    for {set level $from} {$level < $to} {incr level} {
        set side [expr {$level == 5 ? max($size, 2.0) : $size}]
        set half [expr {$side / 2.0}]
        if {$level == 5} {
            # TV1.d wants 0.42 um of TopMetal1 around the cuts, more than the contact carries
            rect metal6 [expr {$x - $half - 0.35}] [expr {$y - $half - 0.35}] [expr {$x + $half + 0.35}] [expr {$y + $half + 0.35}]
        }
        rect [lindex $cuts $level-1] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc track {kind side x} {
    set near [expr {($side eq "p") == ($x < 0)}]
    return [set ::${kind}_[expr {$near ? "near" : "far"}]]
}

proc place {cell x y {orientation 0}} {
    box values $x $y $x $y
    getcell $cell $orientation child 0 0
}

proc pin {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
    port make
}

proc gencell {device args} {
    magic::gencell_makecell sg13g2::$device {*}$args
}

# p runs near on the left and far on the right, n the mirror image; they cross on the axis,
# p bridging on metal4 over n's metal3 jog
proc buses {kind outer inner} {
    set near [set ::${kind}_near]
    set far [set ::${kind}_far]
    set half [expr {$::bus_w / 2.0}]
    rect metal3 [expr {-$outer}] [expr {$near - $half}] -1.0 [expr {$near + $half}]
    rect metal3 1.0 [expr {$far - $half}] $inner [expr {$far + $half}]
    stack -1.0 $near 3 4
    stack 1.0 $far 3 4
    rect metal4 -1.35 $near -0.65 $far
    rect metal4 -1.35 [expr {$far - 0.35}] 1.35 [expr {$far + 0.35}]
    rect metal3 [expr {-$inner}] [expr {$far - $half}] 0.3 [expr {$far + $half}]
    rect metal3 -0.3 $near 0.3 $far
    rect metal3 -0.3 [expr {$near - $half}] $outer [expr {$near + $half}]
}

# LIBRARY
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
set c1_cell [gencell cap_cmim w $c1_side l $c1_side]
set rcref_cell [gencell rppd w [dict get $rcref w] l [dict get $rcref l] bar 0 guard 0]
set rref_cell [gencell rppd w [dict get $rref w] l [dict get $rref l] bar 0 guard 0]
set rout_cell [gencell rppd w [dict get $rout w] l [dict get $rout l] bar 0 guard 0]

cellname create vco_core
load vco_core
box values 0 0 0 0

# PAIR
# ABBA about x = 0, upside down so that the bases face the base buses and the collectors the vdd bar
set pair_x [lmap k {-1.5 -0.5 0.5 1.5} {expr {$k * $pair_pitch}}]
foreach x $pair_x side {p n n p} {
    place npn13G2 $x 0 v
    set base_y [track base $side $x]
    set emitter_y [track emitter $side $x]
    rect metal1 [expr {$x - 0.3}] 1.02 [expr {$x + 0.3}] [expr {$base_y + 0.35}]
    stack $x $base_y 1 3
    rect metal2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] [expr {$emitter_y - 0.35}]
    stack $x $emitter_y 2 3
}
set pair_edge [expr {1.5 * $pair_pitch + 0.35}]

# C1
# Each sits between its own base and emitter tracks, a little low to clear the base track's
# TopVia1, and is tapped at its inner edge to keep both tracks short. The Metal5 bottom plate goes
# to the emitter, because its substrate capacitance costs the tank far less there than on the base.
set c1_half [expr {$c1_side / 2.0}]
set c1_x [expr {1.5 * $pair_pitch + 3.35 + 1.0 + $c1_half + 0.6}]
set c1_tap [expr {$c1_x - $c1_half + 1.35}]
foreach sx {-1 1} side {p n} {
    set x [expr {$sx * $c1_x}]
    set xt [expr {$sx * $c1_tap}]
    set base_y [track base $side $x]
    set emitter_y [track emitter $side $x]
    set y [expr {($base_y + $emitter_y) / 2.0 - 0.4}]
    place $c1_cell $x $y
    rect metal6 [expr {$xt - 1.35}] $y [expr {$xt + 1.35}] $base_y
    stack $xt $base_y 3 6
    rect metal5 [expr {$xt - 0.5}] $y [expr {$xt + 0.5}] [expr {$emitter_y - 0.5}]
    stack $xt $emitter_y 3 5
}

# BASE BUSES
set half_bus [expr {$bus_w / 2.0}]
set bus_end [expr {$c1_tap + 0.35}]
buses base $bus_end $pair_edge
pin basep metal3 -7.0 $base_near
pin basen metal3 7.0 $base_near

# TAIL MIRROR
# outputs ABBA about the reference at the pair's pitch, each degenerated by the resistor below it
# The resistors are wider than that pitch, so the n halves' resistors sit one row lower.
set tail_x [lmap k {-2 -1 0 1 2} {expr {$k * $tail_pitch}}]
set tail_edge [expr {2 * $tail_pitch + 0.35}]
set rout_pad [expr {[dict get $rout l] / 2.0 + 0.24}]
set gnd_drops {}
foreach x $tail_x role {p n ref n p} {
    place npn13G2 $x $tail_y
    set ry [expr {$role eq "n" ? $rout_y - $rout_step : $rout_y}]
    lappend gnd_drops $x [expr {$ry - $rout_pad}]
    if {$role eq "ref"} {
        place $rref_cell $x $ry
    } else {
        place $rout_cell $x $ry
        set emitter_y [track emitter $role $x]
        rect metal1 [expr {$x - 0.3}] [expr {$tail_y + 1.01}] [expr {$x + 0.3}] [expr {$emitter_y + 0.35}]
        stack $x $emitter_y 1 3
        stack $x [set e${role}_y] 2 3
    }
    rect metal2 [expr {$x - 0.5}] $tail_y [expr {$x + 0.5}] [expr {$ry + $rout_pad}]
    stack $x [expr {$ry - $rout_pad}] 2 3 0.3
}
rect metal1 [expr {-$tail_edge - 0.5}] [expr {$tail_y - 1.7}] [expr {$tail_edge + 0.5}] [expr {$tail_y - 1.02}]
rect metal3 [expr {-$tail_edge}] [expr {$ep_y - 0.3}] $tail_edge [expr {$ep_y + 0.3}]
rect metal3 [expr {-$tail_pitch - 0.35}] [expr {$en_y - 0.3}] [expr {$tail_pitch + 0.35}] [expr {$en_y + 0.3}]

# reference collector resistor above the reference, fed with iref past the reference's left side
set rcref_pad [expr {[dict get $rcref l] / 2.0 + 0.24}]
place $rcref_cell 0 $rcref_y
rect metal1 -0.3 [expr {$tail_y + 1.01}] 0.3 [expr {$rcref_y - $rcref_pad}]
set iref_x [expr {-$tail_pitch / 2.0}]
rect metal2 [expr {$iref_x - 0.2}] [expr {$rcref_y + $rcref_pad - 0.2}] 0 [expr {$rcref_y + $rcref_pad + 0.2}]
rect metal2 [expr {$iref_x - 0.2}] [expr {$tail_y - 1.36}] [expr {$iref_x + 0.2}] [expr {$rcref_y + $rcref_pad + 0.2}]
box values [expr {$iref_x - 0.2}] [expr {$tail_y - 1.6}] [expr {$iref_x + 0.2}] [expr {$tail_y - 1.12}]
paint via1
pin iref metal2 [expr {$iref_x / 2.0}] [expr {$rcref_y + $rcref_pad}]

# VARACTOR COLUMNS
# The coupling capacitors sit side by side under the emitter tracks, their top plates joined on
# TopMetal1 and tapped at the innermost one's inner edge. Each Metal5 bottom plate is the gate
# node, where its substrate capacitance is divided down by the coupling capacitor, and drops
# straight to a short metal2 strap beside its pMOS. u runs outward from the axis.
set finger_pitch [expr {$mos_l + 0.38}]
set row_pitch [expr {$mos_finger_w + 0.94}]
set gate_bar [expr {$mos_finger_w / 2.0 + 0.22}]
set span [expr {$mos_row_fingers * $finger_pitch / 2.0}]
set g [expr {$span + 0.9}]
set d [expr {$span + 1.2}]
set cap_top [expr {$emitter_far - 2.2}]
set emitter_tap [expr {$column_x0 + 1.95}]
set column_bottom 0.0
set drops {}
foreach sx {-1 1} side {p n} {
    set emitter_y [track emitter $side $sx]
    set start $column_x0
    set previous {}
    foreach {name column} $columns {
        set s [dict get $column cap]
        set rows [expr {[dict get $column units] * $mos_fingers / $mos_row_fingers}]
        set lr [dict get $column rgate]
        set hc [expr {$s / 2.0 + 0.6}]
        set uc [expr {$start + $hc}]
        set start [expr {$uc + $hc + $column_gap}]
        set xc [expr {$sx * $uc}]
        set xg [expr {$sx * ($uc + $g)}]
        set xs [expr {$sx * ($uc - $d)}]

        # coupling capacitor
        set yc [expr {$cap_top - $hc}]
        place [gencell cap_cmim w $s l $s] $xc $yc
        if {$previous eq ""} {
            # the via stack drops below the track to keep TopMetal1 spacing from C1's top plate
            set xt [expr {$sx * $emitter_tap}]
            set yt [expr {$emitter_y - 2.0}]
            rect metal3 [expr {$xt - 0.4}] $yt [expr {$xt + 0.4}] $emitter_y
            rect metal6 [expr {$xt - 1.35}] $yc [expr {$xt + 1.35}] $yt
            stack $xt $yt 3 6
        } else {
            rect metal6 $previous [expr {$cap_top - 2.8}] $xc [expr {$cap_top - 0.8}]
        }
        set previous $xc
        set plate [expr {$yc - $hc}]
        rect metal5 [expr {$xg - 0.5}] [expr {$plate + 0.1}] [expr {$xg + 0.5}] [expr {$plate - 0.95}]
        stack $xg [expr {$plate - 0.6}] 2 5

        # hv pMOS, the schematic's units split into rows
        # Only the top gate bar of each row leaves for the strap, since the fingers join both bars.
        # Sources and drains rise on metal3 to a bar above the guard ring.
        set ring [expr {$rows * $row_pitch / 2.0 + 0.2}]
        set hm [expr {$ring + 0.69}]
        set ym [expr {$plate - 1.3 - $hm}]
        place [gencell sg13_hv_pmos w $mos_finger_w l $mos_l nf $mos_row_fingers m $rows guard 1 conn_gates 1] $xc $ym
        set bottom_row [expr {$ym - ($rows - 1) * $row_pitch / 2.0}]
        set sd_bar [expr {$ym + $ring + 0.3}]
        for {set i 0} {$i <= $mos_row_fingers} {incr i} {
            set x [expr {$xc - $span + $i * $finger_pitch}]
            rect metal3 [expr {$x - 0.1}] [expr {$bottom_row - 0.2}] [expr {$x + 0.1}] $sd_bar
            for {set row 0} {$row < $rows} {incr row} {
                set c [expr {$bottom_row + $row * $row_pitch}]
                rect via2 [expr {$x - 0.1}] [expr {$c - 0.1}] [expr {$x + 0.1}] [expr {$c + 0.1}]
            }
        }
        rect metal3 [expr {$xs - $sx * 0.15}] $sd_bar [expr {$xc + $sx * ($span + 0.1)}] [expr {$sd_bar + 0.4}]
        for {set row 0} {$row < $rows} {incr row} {
            set y [expr {$bottom_row + $row * $row_pitch + $gate_bar}]
            rect metal2 [expr {$xc + $sx * $span}] [expr {$y - 0.1}] $xg [expr {$y + 0.1}]
        }

        # well tap to vdd below the guard ring
        set ring_bottom [expr {$ym - $ring}]
        rect metal1 [expr {$xc - 0.5}] [expr {$ring_bottom - 1.0}] [expr {$xc + 0.5}] [expr {$ring_bottom + 0.16}]
        stack $xc [expr {$ring_bottom - 0.6}] 1 3

        # gate resistor below the pMOS, on the gate strap's line
        set yr [expr {$ym - $hm - 0.8 - $lr / 2.0 - 0.61}]
        place [gencell rppd w $gate_w l $lr bar 0 guard 0] $xg $yr
        set r1 [expr {$yr + $lr / 2.0 + 0.24}]
        set r2 [expr {$yr - $lr / 2.0 - 0.24}]
        rect metal2 [expr {$xg - 0.2}] $r1 [expr {$xg + 0.2}] [expr {$plate - 0.6}]
        stack $xg $r2 2 3 0.3
        set column_bottom [expr {min($column_bottom, $yr - $lr / 2.0 - 0.61)}]

        lappend drops $xc [expr {$ring_bottom - 0.6}] vdd
        lappend drops $xs [expr {$sd_bar + 0.4}] [dict get $column source]
        lappend drops $xg $r2 [dict get $column to]
    }
    set column_end $start
}

# EMITTER BUSES
set emitter_end [expr {$emitter_tap + 0.35}]
buses emitter $emitter_end $tail_edge
pin emitp metal3 -7.0 $emitter_near
pin emitn metal3 7.0 $emitter_near

# SUPPLY AND CONTROL BUSES
# metal4 along the bottom; every drop is metal3 and lands with one via3
# vtune and vgate carry DC only, so their buses and drops are drawn narrow
set bus_top [expr {min($column_bottom, $rout_y - $rout_step - 1.0) - 1.5}]
set bus_names {vdd vtune vgate gnd}
set bus_end [expr {$column_end + 0.5}]
foreach name $bus_names {
    set y [expr {$bus_top - 2.0 * [lsearch $bus_names $name]}]
    set bus_y($name) $y
    set half [expr {$name in {vdd gnd} ? $half_bus : $control_w / 2.0}]
    rect metal4 [expr {-$bus_end}] [expr {$y - $half}] $bus_end [expr {$y + $half}]
    pin $name metal4 [expr {-$bus_end + 0.5}] $y
}
foreach {x y name} $drops {
    set half [expr {$name in {vdd gnd} ? 0.3 : 0.15}]
    rect metal3 [expr {$x - $half}] $bus_y($name) [expr {$x + $half}] $y
    stack $x $bus_y($name) 3 4
}
foreach {x y} $gnd_drops {
    rect metal3 [expr {$x - 0.3}] $bus_y(gnd) [expr {$x + 0.3}] $y
    stack $x $bus_y(gnd) 3 4
}
# vdd bar joining the pair's collectors, fed at both outer ends of the block
set vdd_x [expr {$column_end - 0.3}]
rect metal1 [expr {-$vdd_x - 0.35}] -1.6 [expr {$vdd_x + 0.35}] -1.01
foreach sx {-1 1} {
    set x [expr {$sx * $vdd_x}]
    rect metal2 [expr {$x - 0.35}] $bus_y(vdd) [expr {$x + 0.35}] -1.3
    stack $x -1.3 1 2
    stack $x $bus_y(vdd) 2 4
}

# substrate tie under the gnd bus
set y [expr {$bus_y(gnd) - 2.0}]
rect psd [expr {-$bus_end}] [expr {$y - 0.5}] $bus_end [expr {$y + 0.5}]
rect psc [expr {-$bus_end + 0.2}] [expr {$y - 0.3}] [expr {$bus_end - 0.2}] [expr {$y + 0.3}]
rect metal1 [expr {-$bus_end}] [expr {$y - 0.4}] $bus_end [expr {$bus_y(gnd)}]
set landings [concat $tail_x [lmap {x y name} $drops {set x}]]
for {set x [expr {-$bus_end + 2.0}]} {$x < $bus_end - 1.0} {set x [expr {$x + 10.0}]} {
    set clear 1
    foreach other $landings {
        if {abs($other - $x) < 1.5} {
            set clear 0
        }
    }
    if {$clear} {
        stack $x $bus_y(gnd) 1 4
    }
}

# OUTPUT
select top cell
puts "vco_core [box values]"
set out [lindex $argv end]
gds write $out
quit -noprompt
