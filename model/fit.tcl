source [file join [file dirname [file normalize [info script]]] numeric.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] measure bench.tcl]

namespace eval tank {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable frequency 76.5e9
    variable omega [expr {2 * acos(-1) * 76.5e9}]
    variable reference 2.25e-3
    variable band 0   ;# band of the fit, which sets the late gates' bias in the model's decks
    variable fit_vtunes {0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6}
    variable drive_vtunes {0.2 0.9 1.6}
    variable drive_amplitudes {0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0}
    variable drive_step 0.4e-9
    variable drive_settle 0.4e-9
    variable g3_runs 8                 ;# model drives of the g3 search
    variable deck_cpu [dict create]   ;# CPU seconds of each deck name, summed
}

# SIMULATION
proc tank::read_text {path} {
    if {![file exists $path]} {
        error "missing simulation output $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc tank::write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# utime, stime, cutime and cstime of this process, children included once waited for
proc tank::run_deck {name text} {
    variable deck_cpu
    write_text $name.sp $text
    file delete -force $name.log
    set before [bench::cpu_seconds]
    if {[catch {exec ngspice -b $name.sp >& $name.log} message]} {
        error "ngspice failed on $name ($message), see [file join [pwd] $name.log]"
    }
    set spent [expr {[bench::cpu_seconds] - $before}]
    if {[dict exists $deck_cpu $name]} {
        set spent [expr {$spent + [dict get $deck_cpu $name]}]
    }
    dict set deck_cpu $name $spent
    set log [read_text $name.log]
    foreach pattern {{\merror\M} {no such} {not available} {timestep too small} {failed} {out of interval}} {
        if {[regexp -nocase -line "^.*$pattern.*\$" $log line]} {
            error "ngspice on $name: $line"
        }
    }
    set singular [string last "singular" [string tolower $log]]
    if {$singular >= 0 && ![regexp -nocase {stepping completed} [string range $log $singular end]]} {
        error "ngspice on $name: singular matrix with no completed stepping after it"
    }
}

# Rows of numbers under a header line that names the columns. Every row must be complete and
# numeric, and an empty table is an error.
proc tank::read_table {path columns} {
    set lines [split [string trim [read_text $path]] \n]
    set header [lindex $lines 0]
    if {$header ne $columns} {
        error "$path: header '$header' is not '$columns'"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $columns]} {
            error "$path: garbled line '$line'"
        }
        foreach value $line {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$path: not a number in '$line'"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        error "$path: no rows"
    }
    return $rows
}

# NETLIST
# The varactor units, their coupling capacitors and gate resistors are found in the core by
# their gates: a segment whose gate resistor returns to gnd is the early one, to vgate the late.
proc tank::parameter {words key} {
    foreach word $words {
        if {[regexp -nocase "^$key=(.*)\$" $word -> value]} {
            return $value
        }
    }
    return ""
}

proc tank::microns {value} {
    if {[regexp -nocase {^([-+0-9.e]+)u$} $value -> number]} {
        return $number
    }
    if {[string is double -strict $value]} {
        return [expr {$value * 1e6}]
    }
    error "can't read a length from '$value'"
}

proc tank::core_devices {netlist} {
    set text [read_text $netlist]
    if {![regexp -nocase {\n\.subckt\s+vco_core\s[^\n]*\n(.*?)\n\.ends} "\n$text" -> body]} {
        error "$netlist holds no vco_core"
    }
    set lines {}
    foreach line [split [string map {"\n+" " "} $body] \n] {
        if {[string match {[xX]*} $line]} {
            lappend lines [string tolower $line]
        }
    }
    set units {}
    set gates {}
    foreach line $lines {
        # only a pMOS with its source and drain on vtune is a varactor
        if {[lsearch -exact $line sg13_hv_pmos] == 5 && [lindex $line 1] eq "vtune"} {
            lassign $line name drain gate source bulk
            dict lappend units $gate $line
            if {[lsearch -exact $gates $gate] < 0} {
                lappend gates $gate
            }
        }
    }
    if {[llength $gates] != 4} {
        error "vco_core: expected four varactor gates, found [llength $gates]"
    }
    set segments {}
    foreach gate $gates {
        set return ""
        set coupling ""
        foreach line $lines {
            set nodes [lrange $line 1 2]
            if {[lsearch -exact $nodes $gate] < 0} {
                continue
            }
            if {[lindex $line 4] eq "rppd"} {
                set return [lindex [lsearch -all -inline -not -exact $nodes $gate] 0]
                set resistor [list [microns [parameter $line w]] [microns [parameter $line l]]]
            } elseif {[lindex $line 3] eq "cap_cmim"} {
                set coupling [list [microns [parameter $line w]] [microns [parameter $line l]]]
            }
        }
        switch -- $return {
            gnd { set segment early }
            vgate { set segment late }
            default { error "vco_core: gate $gate has no gate resistor to gnd or vgate" }
        }
        if {$coupling eq ""} {
            error "vco_core: gate $gate has no coupling capacitor"
        }
        set count 0
        foreach line [dict get $units $gate] {
            set multiplier [parameter $line m]
            incr count [expr {$multiplier eq "" ? 1 : $multiplier}]
            set unit [lrange $line 6 end]
        }
        set unit [lsearch -all -inline -not -glob $unit m=*]
        if {[dict exists $segments $segment]} {
            dict set segments $segment gates [concat [dict get $segments $segment gates] $gate]
            continue
        }
        dict set segments $segment [dict create gates [list $gate] units $count unit $unit \
            coupling $coupling resistor $resistor]
    }
    foreach segment {early late} {
        if {![dict exists $segments $segment]} {
            error "vco_core: no $segment varactor segment"
        }
    }
    return $segments
}

# the tank inductor and Rcm lines of the vco cell, for the operating point
proc tank::tank_lines {} {
    variable root
    set lines {}
    foreach line [split [read_text [file join $root cells vco.sp]] \n] {
        if {[regexp {^x\S+\s+tap\s+base[pn]\s+tank_inductor\s} $line] || [regexp {^x\S+\s+tap\s+vbias\s+gnd\s+rppd\s} $line]} {
            lappend lines [string map {" gnd " " 0 "} $line]
        }
    }
    if {[llength $lines] != 3} {
        error "cells/vco.sp: expected two tank inductors and Rcm, found [llength $lines] lines"
    }
    return $lines
}

# LB, its Q and its end capacitance from the vco and tank_inductor cells
proc tank::inductor {} {
    variable root
    set vco [read_text [file join $root cells vco.sp]]
    if {![regexp -line {^x\S+\s+tap\s+basep\s+tank_inductor\s+l=(\S+)p} $vco -> picohenry]} {
        error "cells/vco.sp: no tank_inductor on basep"
    }
    set cell [read_text [file join $root cells tank_inductor.sp]]
    if {![regexp -line {^\.subckt\s+tank_inductor.*\sq=(\S+)\s+cpar=(\S+)f} $cell -> quality femtofarad]} {
        error "cells/tank_inductor.sp: no q and cpar"
    }
    set inductance [expr {$picohenry * 1e-12}]
    dict create lb $inductance rl [expr {2 * acos(-1) * 77e9 * $inductance / $quality}] \
        cpar [expr {$femtofarad * 1e-15}]
}

proc tank::deck_head {title} {
    list "* $title, $::env(SIGNOFF_CORNER)" ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)"
}

# VARACTOR UNIT
# One unit under a two-dimensional sweep of u = v(source) - v(gate) and vbs = vdd - v(source),
# with the well on vdd. The gate current into source and drain gives the channel branch, the
# current into the well its real part and the depletion term.
proc tank::varactor_deck {unit vdd} {
    variable frequency
    set deck [deck_head "varactor unit"]
    lappend deck "vgate gate 0 0 ac 1" "vsource source 0 0" "vwell well 0 $vdd"
    lappend deck "xunit source gate source well sg13_hv_pmos $unit m=1"
    lappend deck ".control" "echo \"vbs u ysr ysi ywr ywi\" > varactor.txt"
    lappend deck "let vbs = 0" "repeat 11" "  let u = -0.6" "  repeat 57"
    lappend deck "    let vs = $vdd - vbs" "    let vg = vs - u"
    lappend deck "    alter vsource dc = \$&vs" "    alter vgate dc = \$&vg"
    lappend deck "    ac lin 1 $frequency $frequency"
    lappend deck "    let ys = i(vsource)" "    let yw = i(vwell)"
    lappend deck "    let a1 = real(ys)" "    let a2 = imag(ys)" "    let a3 = real(yw)" "    let a4 = imag(yw)"
    lappend deck "    echo \"\$&vbs \$&u \$&a1 \$&a2 \$&a3 \$&a4\" >> varactor.txt"
    lappend deck "    destroy" "    let u = u + 0.05" "  end" "  let vbs = vbs + 0.2" "end"
    lappend deck ".endc" ".end"
    join $deck \n
}

# The source and drain of one unit driven against the well, gate held, for the junction
# capacitance on vtune
proc tank::junction_deck {unit vdd} {
    variable frequency
    set deck [deck_head "varactor unit junctions"]
    lappend deck "vgate gate 0 0" "vsource source 0 0.9 ac 1" "vwell well 0 $vdd"
    lappend deck "xunit source gate source well sg13_hv_pmos $unit m=1"
    lappend deck ".control" "echo \"vtune cj\" > junction.txt"
    foreach vtune {0.2 0.9 1.6} {
        lappend deck "alter vsource dc = $vtune" "ac lin 1 $frequency $frequency"
        lappend deck "let cj = imag(i(vwell))/(2*pi*$frequency)" "echo \"$vtune \$&cj\" >> junction.txt" "destroy"
    }
    lappend deck ".endc" ".end"
    join $deck \n
}

proc tank::logistic {x} { expr {0.5 * (1 + tanh($x))} }

proc tank::threshold {vbs vt0 gam phi} {
    expr {$vt0 + $gam * (sqrt($phi + max($vbs, -0.9 * $phi)) - sqrt($phi))}
}

# basis of the gate-channel capacitance: flat part in vbs, three steps with a vbs slope each
# The threshold and logistic procs are written out inline here, because the simplex calls these
# rows for every sample at every step.
proc tank::capacitance_row {u vbs shape} {
    lassign $shape vt0 gam phi dx1 dx2 dx3 wx1 wx2 wx3
    set x [expr {$u - ($vt0 + $gam * (sqrt($phi + max($vbs, -0.9 * $phi)) - sqrt($phi)))}]
    set step1 [expr {0.5 * (1 + tanh(($x - $dx1) / $wx1))}]
    set step2 [expr {0.5 * (1 + tanh(($x - $dx2) / $wx2))}]
    set step3 [expr {0.5 * (1 + tanh(($x - $dx3) / $wx3))}]
    list 1.0 $vbs [expr {$vbs * $vbs}] $step1 [expr {$step1 * $vbs}] $step2 [expr {$step2 * $vbs}] \
        $step3 [expr {$step3 * $vbs}]
}

proc tank::conductance_row {u vbs threshold_shape steps} {
    lassign $threshold_shape vt0 gam phi
    lassign $steps ex1 ex2 ex3 wg1 wg2 wg3
    set x [expr {$u - ($vt0 + $gam * (sqrt($phi + max($vbs, -0.9 * $phi)) - sqrt($phi)))}]
    list 1.0 $vbs [expr {0.5 * (1 + tanh(($x - $ex1) / $wg1))}] [expr {0.5 * (1 + tanh(($x - $ex2) / $wg2))}] \
        [expr {0.5 * (1 + tanh(($x - $ex3) / $wg3))}]
}

proc tank::shape_valid {shape} {
    lassign $shape vt0 gam phi dx1 dx2 dx3 wx1 wx2 wx3
    expr {$gam >= 0 && $phi > 0.05 && $wx1 > 0.02 && $wx2 > 0.02 && $wx3 > 0.02}
}

proc tank::capacitance_cost {points shape} {
    if {![shape_valid $shape]} {
        return 1e9
    }
    set rows [lmap point $points {capacitance_row [lindex $point 0] [lindex $point 1] $shape}]
    set targets [lmap point $points {lindex $point 2}]
    if {[catch {numeric::lsq $rows $targets} coefficients]} {
        return 1e9
    }
    numeric::residual $rows $targets $coefficients
}

proc tank::conductance_cost {points threshold_shape steps} {
    lassign $steps ex1 ex2 ex3 wg1 wg2 wg3
    if {min($wg1, $wg2, $wg3) < 0.02} {
        return 1e9
    }
    set rows [lmap point $points {conductance_row [lindex $point 0] [lindex $point 1] $threshold_shape $steps}]
    set targets [lmap point $points {lindex $point 3}]
    if {[catch {numeric::lsq $rows $targets} coefficients]} {
        return 1e9
    }
    numeric::residual $rows $targets $coefficients
}

# Returns the unit's parameters in the model's names, C in F and G in S, and the fit's residuals.
proc tank::fit_varactor {table} {
    variable omega
    set points {}
    set depletion {}
    foreach row $table {
        lassign $row vbs u ysr ysi ywr ywi
        # gate admittance to source and drain, with the well's real part in parallel
        set admittance [list [expr {$ysr + $ywr}] $ysi]
        set impedance [numeric::cinv $admittance]
        lassign $impedance resistance reactance
        if {$reactance >= 0 || $resistance <= 0} {
            error "varactor unit at u $u V, vbs $vbs V is not a lossy capacitor"
        }
        set capacitance [expr {-1e15 / ($omega * $reactance)}]
        set conductance [expr {1e3 / $resistance}]
        lappend points [list $u $vbs $capacitance $conductance]
        lappend depletion [list [expr {-($u + $vbs)}] [expr {1e15 * $ywi / $omega}]]
    }

    # The simplex has settled well within its counts: at tt, 700 and 350 evaluations give the
    # unit's capacitance within 0.1 aF of 1200 and 600.
    set start {0.48 0.95 1.08 0.14 0.37 0.77 0.09 0.19 0.39}
    set steps {0.1 0.1 0.2 0.05 0.05 0.1 0.03 0.05 0.1}
    lassign [numeric::minimise [list tank::capacitance_cost $points] $start $steps 700] shape capacitance_rms
    set rows [lmap point $points {capacitance_row [lindex $point 0] [lindex $point 1] $shape}]
    set coefficients [numeric::lsq $rows [lmap point $points {lindex $point 2}]]

    set threshold_shape [lrange $shape 0 2]
    set start [concat [lrange $shape 3 8]]
    set steps {0.05 0.05 0.1 0.03 0.05 0.1}
    lassign [numeric::minimise [list tank::conductance_cost $points $threshold_shape] $start $steps 350] \
        conductance_steps conductance_rms
    set rows [lmap point $points {conductance_row [lindex $point 0] [lindex $point 1] $threshold_shape $conductance_steps}]
    set conductances [numeric::lsq $rows [lmap point $points {lindex $point 3}]]

    # depletion term in v_gb, linear
    set rows [lmap point $depletion {list 1.0 [lindex $point 0]}]
    set depletion_terms [numeric::lsq $rows [lmap point $depletion {lindex $point 1}]]

    set unit {}
    foreach name {vt0 gam phi dx1 dx2 dx3 wx1 wx2 wx3} value $shape {
        dict set unit $name $value
    }
    foreach name {cf0 cf1 cf2 ca1 cs1 ca2 cs2 ca3 cs3} value $coefficients {
        dict set unit $name [expr {$value * 1e-15}]
    }
    foreach name {ex1 ex2 ex3 wg1 wg2 wg3} value $conductance_steps {
        dict set unit $name $value
    }
    foreach name {gf0 gf1 ga1 ga2 ga3} value $conductances {
        dict set unit $name [expr {$value * 1e-3}]
    }
    foreach name {cd0 cd1} value $depletion_terms {
        dict set unit $name [expr {$value * 1e-15}]
    }
    dict create unit $unit capacitance_rms_ff $capacitance_rms conductance_rms_ms $conductance_rms
}

# small-signal admittance of one unit at the operating point, from the fitted equations
proc tank::unit_admittance {unit u vbs} {
    variable omega
    dict with unit {
        set x [expr {$u - [threshold $vbs $vt0 $gam $phi]}]
        set capacitance [expr {$cf0 + $cf1 * $vbs + $cf2 * $vbs * $vbs}]
        foreach ca [list $ca1 $ca2 $ca3] cs [list $cs1 $cs2 $cs3] dx [list $dx1 $dx2 $dx3] wx [list $wx1 $wx2 $wx3] {
            set capacitance [expr {$capacitance + ($ca + $cs * $vbs) * [logistic [expr {($x - $dx) / $wx}]]}]
        }
        set conductance [expr {$gf0 + $gf1 * $vbs}]
        foreach ga [list $ga1 $ga2 $ga3] ex [list $ex1 $ex2 $ex3] wg [list $wg1 $wg2 $wg3] {
            set conductance [expr {$conductance + $ga * [logistic [expr {($x - $ex) / $wg}]]}]
        }
        set conductance [expr {max($conductance, 1e-4)}]
        set depletion [expr {$cd0 + $cd1 * (-($u + $vbs))}]
    }
    set channel [numeric::cinv [numeric::cadd [list [expr {1.0 / $conductance}] 0.0] \
        [numeric::cinv [list 0.0 [expr {$omega * $capacitance}]]]]]
    numeric::cadd $channel [list 0.0 [expr {$omega * $depletion}]]
}

# CORE PASSIVES
# The coupling capacitors and gate resistors at the corner, each alone
proc tank::passives_deck {segments} {
    variable frequency
    set deck [deck_head "coupling capacitors and gate resistors"]
    foreach segment {early late} {
        lassign [dict get $segments $segment coupling] width length
        lappend deck "vc$segment c$segment 0 0 ac 1" "xc$segment c$segment 0 cap_cmim w=${width}u l=${length}u"
        lassign [dict get $segments $segment resistor] width length
        lappend deck "vr$segment r$segment 0 1" "xr$segment r$segment 0 0 rppd w=${width}u l=${length}u"
    }
    lappend deck ".control" "op"
    lappend deck "let rearly = -1/i(vrearly)" "let rlate = -1/i(vrlate)"
    lappend deck "set rearly = \"\$&rearly\"" "set rlate = \"\$&rlate\""
    lappend deck "ac lin 1 $frequency $frequency"
    lappend deck "let cearly = imag(-i(vcearly))/(2*pi*$frequency)" "let clate = imag(-i(vclate))/(2*pi*$frequency)"
    lappend deck "echo \"cearly clate rearly rlate\" > passives.txt"
    lappend deck "echo \"\$&cearly \$&clate \$rearly \$rlate\" >> passives.txt"
    lappend deck ".endc" ".end"
    join $deck \n
}

# CORE OPERATING POINT AND ADMITTANCES
# The whole VCO but its loads sets the operating point. For the .ac the inductors are taken out
# and the bases and emitters are held at their operating voltages by sources that carry the AC
# drive, so that the pair's two-port admittance per side is read directly.
proc tank::circuit_lines {vdd vtune band} {
    variable reference
    if {$band ni {0 1}} {
        error "band '$band' is neither 0 nor 1"
    }
    list "vsupply vdd 0 $vdd" "ireference 0 iref $reference" "vtunesource vtune 0 $vtune" \
        "xcore basep basen emitp emitn vtune vgate iref vdd 0 vco_core" \
        {*}[bias_lines $vdd $band] \
        "xbuffer basep basen outp outn vdd 0 buffer" \
        "rloadp outp 0 50" "rloadn outn 0 50"
}

# the late gates' bias with the band pin driven from gnd or from vdd through 1 kohm
proc tank::bias_lines {vdd band} {
    if {$band ni {0 1}} {
        error "band '$band' is neither 0 nor 1"
    }
    list "vband bsource 0 [expr {$band ? $vdd : 0}]" "rband bsource band 1k" \
        "xvgate vgate band vdd 0 varactor_bias"
}

proc tank::operating_deck {vdd band} {
    set deck [deck_head "core operating point"]
    lappend deck {*}[circuit_lines $vdd 0.9 $band]
    lappend deck "xbias vbias vdd 0 base_bias" {*}[tank_lines]
    lappend deck ".control" "op" "let vbase = v(basep)" "let vemitter = v(emitp)" "let vgate = v(vgate)"
    lappend deck "echo \"vbase vemitter vgate\" > operating.txt"
    lappend deck "echo \"\$&vbase \$&vemitter \$&vgate\" >> operating.txt"
    lappend deck ".endc" ".end"
    join $deck \n
}

proc tank::admittance_deck {vdd operating band} {
    variable frequency
    variable fit_vtunes
    lassign $operating vbase vemitter
    set deck [deck_head "core two-port admittance"]
    lappend deck {*}[circuit_lines $vdd 0.9 $band]
    lappend deck "vbp basep 0 dc $vbase ac 0.5" "vbn basen 0 dc $vbase ac 0.5 180" \
        "vep emitp 0 dc $vemitter ac 0" "ven emitn 0 dc $vemitter ac 0 180"
    lappend deck ".control" "echo \"drive vtune ybr ybi yer yei\" > admittance.txt"
    foreach vtune $fit_vtunes {
        lappend deck "alter vtunesource dc = $vtune"
        foreach {drive base emitter} {1 0.5 0 2 0 0.5} {
            lappend deck "alter vbp acmag = $base" "alter vbn acmag = $base" \
                "alter vep acmag = $emitter" "alter ven acmag = $emitter"
            lappend deck "ac lin 1 $frequency $frequency"
            lappend deck "let yb = -i(vbp)/0.5" "let ye = -i(vep)/0.5"
            lappend deck "let a1 = real(yb)" "let a2 = imag(yb)" "let a3 = real(ye)" "let a4 = imag(ye)"
            lappend deck "echo \"$drive $vtune \$&a1 \$&a2 \$&a3 \$&a4\" >> admittance.txt"
            lappend deck "destroy"
        }
    }
    lappend deck ".endc" ".end"
    join $deck \n
}

# DRIVEN LARGE-SIGNAL RUN
# The bases are driven in antiphase at the fit frequency with a stepped amplitude, with the
# emitters, varactors, tail and buffer free as in the oscillator. Each step's last twelve periods
# give the fundamentals of the base voltage and current.
proc tank::drive_lines {vbase} {
    variable frequency
    variable drive_amplitudes
    variable drive_step
    variable drive_settle
    set terms {}
    set index 0
    foreach amplitude $drive_amplitudes {
        set begin [expr {$drive_settle + $index * $drive_step}]
        set end [expr {$drive_settle + ($index + 1) * $drive_step}]
        if {$index == [llength $drive_amplitudes] - 1} {
            lappend terms "$amplitude*(time>=$begin)"
        } else {
            lappend terms "$amplitude*(time>=$begin)*(time<$end)"
        }
        incr index
    }
    list "bamplitude amplitude 0 v = [join $terms { + }]" \
        "bbp basep 0 v = $vbase + v(amplitude)*sin(2*pi*$frequency*time)" \
        "bbn basen 0 v = $vbase - v(amplitude)*sin(2*pi*$frequency*time)"
}

# ngspice's meas integ gave fundamentals that jumped from step to step, so each run writes its
# waveform and the fundamentals are integrated here.
proc tank::drive_control {output} {
    variable drive_vtunes
    variable drive_amplitudes
    variable drive_step
    variable drive_settle
    set stop [expr {$drive_settle + [llength $drive_amplitudes] * $drive_step}]
    set deck [list "set wr_singlescale" "set wr_vecnames" "save v(basep) v(emitp) i(bbp)"]
    set index 0
    foreach vtune $drive_vtunes {
        lappend deck "alter vtarget dc = $vtune" "tran 0.1p $stop 0 0.1p"
        lappend deck "wrdata ${output}_$index.txt v(basep) v(emitp) i(bbp)" "destroy"
        incr index
    }
    return $deck
}

# waveform columns time, v(basep), v(emitp), i(bbp); fundamentals of the last twelve periods
# of each drive step, against the drive's sine, in one pass over the samples
proc tank::drive_fundamentals {output} {
    variable frequency
    variable drive_vtunes
    variable drive_amplitudes
    variable drive_step
    variable drive_settle
    set window [expr {12.0 / $frequency}]
    set omega [expr {2 * acos(-1) * $frequency}]
    set rows {}
    set index 0
    foreach vtune $drive_vtunes {
        set path ${output}_$index.txt
        set lines [split [string trim [read_text $path]] \n]
        if {[llength [lindex $lines 0]] != 4 || [llength $lines] < 100} {
            error "$path: garbled or short waveform"
        }
        set step 0
        set to [expr {$drive_settle + $drive_step - 1e-12}]
        set from [expr {$to - $window}]
        lassign {0.0 0.0 0.0 0.0 0.0 0.0} s1 s2 s3 s4 s5 s6
        set previous ""
        foreach line [lrange $lines 1 end] {
            if {[llength $line] != 4 || ![string is double -strict [lindex $line 0]]} {
                error "$path: garbled line '$line'"
            }
            lassign $line time base emitter current
            if {$time < $from} {
                continue
            }
            if {$time > $to} {
                if {$previous eq ""} {
                    error "$path: no samples between $from and $to s"
                }
                lappend rows [concat $vtune [lindex $drive_amplitudes $step] \
                    [lmap sum [list $s1 $s2 $s3 $s4 $s5 $s6] {expr {2 * $sum / $window}}]]
                incr step
                if {$step == [llength $drive_amplitudes]} {
                    break
                }
                set to [expr {$drive_settle + ($step + 1) * $drive_step - 1e-12}]
                set from [expr {$to - $window}]
                lassign {0.0 0.0 0.0 0.0 0.0 0.0} s1 s2 s3 s4 s5 s6
                set previous ""
                continue
            }

            # trapezoids of the six products with the drive's sine and cosine
            set sine [expr {sin($omega * $time)}]
            set cosine [expr {cos($omega * $time)}]
            set v1 [expr {$base * $sine}]
            set v2 [expr {$base * $cosine}]
            set v3 [expr {$emitter * $sine}]
            set v4 [expr {$emitter * $cosine}]
            set v5 [expr {-$current * $sine}]
            set v6 [expr {-$current * $cosine}]
            if {$previous ne ""} {
                set width [expr {$time - $previous}]
                set s1 [expr {$s1 + 0.5 * $width * ($v1 + $l1)}]
                set s2 [expr {$s2 + 0.5 * $width * ($v2 + $l2)}]
                set s3 [expr {$s3 + 0.5 * $width * ($v3 + $l3)}]
                set s4 [expr {$s4 + 0.5 * $width * ($v4 + $l4)}]
                set s5 [expr {$s5 + 0.5 * $width * ($v5 + $l5)}]
                set s6 [expr {$s6 + 0.5 * $width * ($v6 + $l6)}]
            }
            set previous $time
            lassign [list $v1 $v2 $v3 $v4 $v5 $v6] l1 l2 l3 l4 l5 l6
        }
        if {$step < [llength $drive_amplitudes]} {
            if {$previous eq ""} {
                error "$path: the waveform ends before the last drive step"
            }
            lappend rows [concat $vtune [lindex $drive_amplitudes $step] \
                [lmap sum [list $s1 $s2 $s3 $s4 $s5 $s6] {expr {2 * $sum / $window}}]]
        }
        incr index
    }
    return $rows
}

# The operating point is solved at vtune = 0 and the tuning voltage ramps in over 50 ps while
# the varactor gates are held until 150 ps, as in the tune bench: at the hot corners the RF
# model's charge states do not start from the operating point and the tail HBTs stall.
proc tank::drive_deck {vdd operating segments band} {
    lassign $operating vbase vemitter
    set deck [deck_head "core driven by a stepped amplitude"]
    set circuit [circuit_lines $vdd 0.0 $band]
    lappend deck {*}[lrange $circuit 0 1] "vtarget target 0 0" \
        "bvtune vtune 0 v = v(target)*min(time/50p, 1)" {*}[lrange $circuit 3 end]
    set fade "0.5*(1-tanh((time-150p)/10p))"
    foreach segment {early late} bias {0 vgate} {
        foreach gate [dict get $segments $segment gates] {
            lappend deck "bhold$gate xcore.$gate $bias i = v(xcore.$gate,$bias)*$fade"
        }
    }
    lappend deck {*}[drive_lines $vbase]
    lappend deck ".control" {*}[drive_control drive] ".endc" ".end"
    join $deck \n
}

proc tank::model_drive_deck {card osdi vdd} {
    variable band
    set deck [deck_head "tank model driven by a stepped amplitude"]
    lappend deck $card ".option reltol=1e-4 method=trap" "vsupply vdd 0 $vdd" "vtarget vtune 0 0.9" \
        {*}[bias_lines $vdd $band] \
        "ntank basep basen emitp emitn vtune vgate vdd 0 tank_fit" {*}[drive_lines 0]
    lappend deck ".control" "pre_osdi $osdi" {*}[drive_control model_drive] ".endc" ".end"
    join $deck \n
}

# Per side and drive point: the base amplitude, the emitter over the base voltage, the emitter
# amplitude and the base input admittance less what load takes.
proc tank::input_admittance {table {load {0.0 0.0}}} {
    set points {}
    foreach row $table {
        lassign $row vtune amplitude vbs vbc ves vec ibs ibc
        set base [list $vbs $vbc]
        set emitter [list $ves $vec]
        set admittance [numeric::csub [numeric::cdiv [list $ibs $ibc] $base] $load]
        lappend points [list [numeric::cabs $base] [numeric::cdiv $emitter $base] [numeric::cabs $emitter] $admittance]
    }
    return $points
}

# CORE FIT
# Per side: base load Yb, base-emitter branch Ybe, transconductance gm and the emitter network.
proc tank::two_port {table vtune} {
    foreach row $table {
        lassign $row drive point ybr ybi yer yei
        if {abs($point - $vtune) > 1e-9} {
            continue
        }
        if {$drive == 1} {
            set ybb [list $ybr $ybi]
            set yeb [list $yer $yei]
        } else {
            set ybe [list $ybr $ybi]
            set yee [list $yer $yei]
        }
    }
    if {![info exists ybb] || ![info exists ybe]} {
        error "no two-port admittance at vtune $vtune V"
    }
    set branch [numeric::csub {0.0 0.0} $ybe]
    set base [numeric::cadd $ybb $ybe]
    set transconductance [numeric::csub [numeric::csub {0.0 0.0} $yeb] $branch]
    set emitter [numeric::csub [numeric::csub $yee $branch] $transconductance]
    dict create branch $branch base $base gm $transconductance emitter $emitter
}

proc tank::emitter_model {network unit vtune vdd vgate} {
    variable omega
    dict with network {
        set total [list $ge [expr {$omega * $ce}]]
        foreach segment {early late} cc [list $cca $ccb] cw [list $cwa $cwb] rg [list $rga $rgb] \
            units [list $ma $mb] bias [list 0.0 $vgate] {
            set gate [list [expr {1.0 / $rg}] [expr {$omega * $cw}]]
            set varactor [unit_admittance $unit [expr {$vtune - $bias}] [expr {$vdd - $vtune}]]
            set gate [numeric::cadd $gate [numeric::cmul [list $units 0.0] $varactor]]
            set series [numeric::cinv [numeric::cadd [numeric::cinv [list 0.0 [expr {$omega * $cc}]]] \
                [numeric::cinv $gate]]]
            set total [numeric::cadd $total $series]
        }
    }
    return $total
}

proc tank::emitter_cost {fixed unit targets vdd vgate values} {
    lassign $values ce ge cwa cwb
    if {min($ce, $cwa, $cwb) < 0} {
        return 1e9
    }
    set network [dict merge $fixed [dict create ce [expr {$ce * 1e-15}] ge [expr {$ge * 1e-3}] \
        cwa [expr {$cwa * 1e-15}] cwb [expr {$cwb * 1e-15}]]]
    set sum 0.0
    foreach {vtune target} $targets {
        lassign [numeric::csub [emitter_model $network $unit $vtune $vdd $vgate] $target] real imaginary
        set sum [expr {$sum + $real * $real + $imaginary * $imaginary}]
    }
    expr {1e3 * sqrt($sum / [llength $targets] * 2)}
}

proc tank::fit_core {table passives segments unit vdd vgate} {
    variable omega
    variable fit_vtunes
    lassign [lindex $passives 0] cearly clate rearly rlate
    set fixed [dict create cca $cearly ccb $clate rga $rearly rgb $rlate \
        ma [dict get $segments early units] mb [dict get $segments late units]]

    # pair terms, averaged over tuning
    set sums [dict create br 0.0 bi 0.0 yr 0.0 yi 0.0 gr 0.0 gi 0.0]
    set targets {}
    foreach vtune $fit_vtunes {
        set port [two_port $table $vtune]
        lassign [dict get $port branch] br bi
        lassign [dict get $port base] yr yi
        lassign [dict get $port gm] gr gi
        foreach name {br bi yr yi gr gi} {
            dict set sums $name [expr {[dict get $sums $name] + [set $name] / [llength $fit_vtunes]}]
        }
        lappend targets $vtune [dict get $port emitter]
    }
    dict with sums {
        set core [dict create gpi $br cbe [expr {$bi / $omega}] gb $yr cb [expr {$yi / $omega}] \
            g1 $gr taud [expr {-$gi / ($omega * $gr)}]]
    }

    lassign [numeric::minimise [list tank::emitter_cost $fixed $unit $targets $vdd $vgate] \
        {20 0.1 5 5} {10 0.5 5 5} 800] values residual
    lassign $values ce ge cwa cwb
    set core [dict merge $core $fixed [dict create ce [expr {$ce * 1e-15}] ge [expr {$ge * 1e-3}] \
        cwa [expr {$cwa * 1e-15}] cwb [expr {$cwb * 1e-15}]]]
    dict create core $core emitter_rms_ms $residual
}

# LARGE SIGNAL
proc tank::inductor_admittance {inductor} {
    variable omega
    dict with inductor {
        set series [numeric::cinv [list $rl [expr {$omega * $lb}]]]
        numeric::cadd $series [list 0.0 [expr {$omega * 0.5 * $cpar}]]
    }
}

# OSCILLATION POINT
# At each drive voltage the oscillator runs where the input conductance cancels the inductor's,
# so the fit matches that amplitude and the susceptance there, not the whole driven curve.
proc tank::oscillation_point {points conductance} {
    set previous ""
    foreach point [lsort -real -index 0 $points] {
        lassign $point amplitude ratio emitter admittance
        set margin [expr {[lindex $admittance 0] + $conductance}]
        if {$previous ne "" && $previous_margin < 0 && $margin >= 0} {
            set share [expr {-$previous_margin / ($margin - $previous_margin)}]
            lassign $previous low_amplitude low_admittance
            return [list [expr {$low_amplitude + $share * ($amplitude - $low_amplitude)}] \
                [expr {[lindex $low_admittance 1] + $share * ([lindex $admittance 1] - [lindex $low_admittance 1])}]]
        }
        set previous [list $amplitude $admittance]
        set previous_margin $margin
    }
    error "the input conductance does not cross the inductor's within the driven amplitudes"
}

# the model's drive points with increments of the amplitude terms added, linearised about its own
# run: a term at the emitter reaches the base input as (v_e / v_b)^2 times its admittance
proc tank::with_terms {points terms} {
    variable omega
    lassign $terms gb2 cb2 ge2 ce2
    lmap point $points {
        lassign $point amplitude ratio emitter admittance
        set base [list [expr {$gb2 * $amplitude ** 2}] [expr {$omega * $cb2 * $amplitude ** 2}]]
        set at_emitter [list [expr {$ge2 * $emitter ** 2}] [expr {$omega * $ce2 * $emitter ** 2}]]
        set added [numeric::cadd $base [numeric::cmul [numeric::cmul $ratio $ratio] $at_emitter]]
        list $amplitude $ratio $emitter [numeric::cadd $admittance $added]
    }
}

# squared mismatch in fF: an amplitude error counts at 25 fF/V, the slope of the large-signal
# capacitance near the oscillation amplitude
proc tank::point_cost {transistor_points model_points conductance terms} {
    variable omega
    set sum 0.0
    foreach vtune [dict keys $transistor_points] {
        set model [with_terms [dict get $model_points $vtune] $terms]
        if {[catch {oscillation_point $model $conductance} point]} {
            return 1e12
        }
        lassign [dict get $transistor_points $vtune] amplitude susceptance
        lassign $point model_amplitude model_susceptance
        set sum [expr {$sum + (25.0 * ($model_amplitude - $amplitude)) ** 2 \
            + (1e15 * ($model_susceptance - $susceptance) / $omega) ** 2}]
    }
    return $sum
}

proc tank::split_by_vtune {table points} {
    set groups {}
    foreach row $table point $points {
        dict lappend groups [lindex $row 0] $point
    }
    return $groups
}

proc tank::model_drive {parameters osdi vdd} {
    run_deck model_drive [model_drive_deck [card tank_fit $parameters] $osdi $vdd]
    set table [drive_fundamentals model_drive]
    split_by_vtune $table [input_admittance $table [inductor_admittance $parameters]]
}

# increments of the four amplitude terms that best match the oscillation points, on the linearised
# model, by a simplex search of fixed length. The base and emitter capacitances must stay above a
# quarter of their small-signal values over the driven range, because a node with no capacitance
# left stalls the transient.
proc tank::term_step {parameters transistor_points model_points conductance} {
    set scales {0.01 1e-14 0.01 1e-14}
    set emitter_peak 0.0
    dict for {vtune points} $model_points {
        foreach point $points {
            set emitter_peak [expr {max($emitter_peak, [lindex $point 2])}]
        }
    }
    set limits [dict create cb [dict get $parameters cb] cb2 [dict get $parameters cb2] \
        ce [dict get $parameters ce] ce2 [dict get $parameters ce2] \
        base_peak [lindex $tank::drive_amplitudes end] emitter_peak $emitter_peak]
    set cost [list apply {{transistor_points model_points conductance scales limits values} {
        set terms [lmap value $values scale $scales {expr {$value * $scale}}]
        dict with limits {
            foreach {fixed grown peak} [list $cb [expr {$cb2 + [lindex $terms 1]}] $base_peak \
                $ce [expr {$ce2 + [lindex $terms 3]}] $emitter_peak] {
                if {$fixed + min(0.0, $grown) * $peak ** 2 < 0.25 * $fixed} {
                    return 1e12
                }
            }
        }
        tank::point_cost $transistor_points $model_points $conductance $terms
    }} $transistor_points $model_points $conductance $scales $limits]
    lassign [numeric::minimise $cost {0 0 0 0} {1 1 1 1} 400] values residual
    list [lmap value $values scale $scales {expr {$value * $scale}}] $residual
}

# A trial g3 whose model run stalls is refused, not taken; the fitted model must still run.
# Each run is kept by its g3, so that the best one need not run again.
proc tank::large_signal_cost {parameters transistor_points osdi vdd conductance g3} {
    variable trial_runs
    set trial [dict merge $parameters [dict create g3 $g3 gb2 0.0 cb2 0.0 ge2 0.0 ce2 0.0]]
    if {[catch {model_drive $trial $osdi $vdd} model]} {
        return 1e12
    }
    dict set trial_runs $g3 $model
    lindex [term_step $trial $transistor_points $model $conductance] 1
}

# g3 by a golden-section search over a fixed count of model runs, then Gauss-Newton steps on
# the amplitude terms with the model run in full each time
proc tank::fit_large_signal {parameters transistors osdi vdd} {
    variable drive_vtunes
    variable g3_runs
    set conductance [lindex [inductor_admittance $parameters] 0]
    set transistor_points {}
    dict for {vtune points} $transistors {
        dict set transistor_points $vtune [oscillation_point $points $conductance]
    }
    variable trial_runs [dict create]
    set g1 [dict get $parameters g1]
    set low [expr {$g1 / 3.0}]
    set high [expr {$g1 * 10.0}]
    set ratio [expr {(sqrt(5) - 1) / 2}]
    set left [expr {$high - $ratio * ($high - $low)}]
    set right [expr {$low + $ratio * ($high - $low)}]
    set cost [list tank::large_signal_cost $parameters $transistor_points $osdi $vdd $conductance]
    set left_cost [{*}$cost $left]
    set right_cost [{*}$cost $right]
    for {set run 2} {$run < $g3_runs} {incr run} {
        if {$left_cost < $right_cost} {
            set high $right
            set right $left
            set right_cost $left_cost
            set left [expr {$high - $ratio * ($high - $low)}]
            set left_cost [{*}$cost $left]
        } else {
            set low $left
            set left $right
            set left_cost $right_cost
            set right [expr {$low + $ratio * ($high - $low)}]
            set right_cost [{*}$cost $right]
        }
    }
    set g3 [expr {$left_cost < $right_cost ? $left : $right}]
    set fitted [dict merge $parameters [dict create g3 $g3 gb2 0.0 cb2 0.0 ge2 0.0 ce2 0.0]]
    # A step whose model no longer runs is taken back, and the fit stops there.
    if {[dict exists $trial_runs $g3]} {
        set model [dict get $trial_runs $g3]
    } else {
        set model [model_drive $fitted $osdi $vdd]
    }
    for {set step 0} {$step < 3} {incr step} {
        lassign [term_step $fitted $transistor_points $model $conductance] terms
        set trial $fitted
        foreach name {gb2 cb2 ge2 ce2} value $terms {
            dict set trial $name [expr {[dict get $trial $name] + $value}]
        }
        if {[catch {model_drive $trial $osdi $vdd} trial_model]} {
            break
        }
        set fitted $trial
        set model $trial_model
    }
    set result [dict create residual_ff [expr {sqrt([point_cost $transistor_points $model $conductance {0 0 0 0}] \
        / [dict size $transistor_points])}]]
    dict for {vtune point} $transistor_points {
        lassign $point amplitude susceptance
        lassign [oscillation_point [dict get $model $vtune] $conductance] model_amplitude model_susceptance
        dict set result points $vtune [list $amplitude $model_amplitude \
            [expr {1e15 * ($model_susceptance - $susceptance) / $tank::omega}]]
    }
    foreach name {g3 gb2 cb2 ge2 ce2} {
        dict set result $name [dict get $fitted $name]
    }
    return $result
}

# MODEL CARD
proc tank::card {name parameters} {
    set words [list ".model $name tank"]
    foreach key [lsort [dict keys $parameters]] {
        lappend words "+ $key=[format %.6g [dict get $parameters $key]]"
    }
    join $words \n
}

proc tank::model_parameters {inductor core unit} {
    set parameters [dict merge $inductor $unit]
    foreach key {cb gb g1 taud gpi ce ge cca ccb cwa cwb rga rgb ma mb} {
        dict set parameters $key [dict get $core $key]
    }
    dict set parameters c1 [dict get $core cbe]
    dict set parameters tau 0.0
    dict set parameters i0 [expr {2 * $tank::reference}]
    return $parameters
}

# MODEL RUNS
# The model starts from its operating point at each tuning voltage and a 5 fC kick sets it
# going. It counts 50 periods from tcount and gives both halves and the v_be fundamental.
proc tank::tuning_deck {card osdi vdd vtunes tcount} {
    set stop [expr {$tcount + 0.9e-9}]
    variable band
    set deck [deck_head "tank model"]
    lappend deck $card ".option reltol=1e-5 method=trap" "vsupply vdd 0 $vdd" "vtunesource vtune 0 [lindex $vtunes 0]" \
        {*}[bias_lines $vdd $band] \
        "ntank basep basen emitp emitn vtune vgate vdd 0 tank_fit" \
        "ikick basen basep dc 0 pulse(0 1m 20p 1p 1p 5p)"
    lappend deck ".control" "pre_osdi $osdi" "save v(basep) v(basen) v(emitp)"
    lappend deck "echo \"vtune frequency first second vbe\" > tuning.txt"
    foreach vtune $vtunes {
        lappend deck "alter vtunesource dc = $vtune" "tran 0.1p $stop 0 0.1p"
        lappend deck "let vd = v(basep) - v(basen)" "let vbe = v(basep) - v(emitp)"
        lappend deck "meas tran tstart when vd=0 rise=1 td=$tcount"
        lappend deck "meas tran tmiddle when vd=0 rise=26 td=$tcount"
        lappend deck "meas tran tstop when vd=0 rise=51 td=$tcount"
        lappend deck "let f = 50/(tstop-tstart)" "let first = 25/(tmiddle-tstart)" "let second = 25/(tstop-tmiddle)"
        lappend deck "let vbc = vbe*cos(2*pi*f*time)" "let vbs = vbe*sin(2*pi*f*time)"
        lappend deck "meas tran mc integ vbc from=tstart to=tstop" "meas tran ms integ vbs from=tstart to=tstop"
        lappend deck "let amp = 2*sqrt(mc^2+ms^2)/(tstop-tstart)"
        lappend deck "echo \"$vtune \$&f \$&first \$&second \$&amp\" >> tuning.txt" "destroy"
    }
    lappend deck ".endc" ".end"
    join $deck \n
}

# At tt a count from 1.5 ns reads within 0.5 MHz of one from 3.6 ns, with halves within 0.4 MHz.
proc tank::model_tuning {card osdi vdd vtunes {tcount 1.5e-9}} {
    run_deck tuning [tuning_deck $card $osdi $vdd $vtunes $tcount]
    read_table tuning.txt {vtune frequency first second vbe}
}

# HARMONIC OFFSET
# The model's harmonics differ from the transistors', so it oscillates off the point where its
# fundamental balances. The fixed base capacitance and its amplitude term are moved until the
# model's own oscillation sits where the transistors' driven run balances at each drive voltage.
proc tank::balance_frequency {capacitance inductor} {
    dict with inductor {
        set total [expr {$capacitance + 0.5 * $cpar}]
        set square [expr {$lb / $total - $rl * $rl}]
    }
    if {$square <= 0} {
        error "no balance for $capacitance F"
    }
    expr {sqrt($square) / ($lb * 2 * acos(-1))}
}

proc tank::calibrate {parameters transistors osdi vdd {steps 3}} {
    variable omega
    variable drive_vtunes
    set conductance [lindex [inductor_admittance $parameters] 0]
    set targets {}
    foreach vtune $drive_vtunes {
        lassign [oscillation_point [dict get $transistors $vtune] $conductance] amplitude susceptance
        lappend targets [balance_frequency [expr {$susceptance / $omega}] $parameters]
    }
    set frequencies [tuning [dict create card [card tank_fit $parameters] osdi $osdi vdd $vdd] $drive_vtunes]

    # JACOBIAN BY DIFFERENCES
    set rows {}
    foreach name {cb cb2} change {1e-15 2e-15} {
        set trial [dict replace $parameters $name [expr {[dict get $parameters $name] + $change}]]
        set moved [tuning [dict create card [card tank_fit $trial] osdi $osdi vdd $vdd] $drive_vtunes]
        lappend rows [lmap a $moved b $frequencies {expr {($a - $b) / $change}}]
    }
    set jacobian [lmap k [lsearch -all $drive_vtunes *] {list [lindex $rows 0 $k] [lindex $rows 1 $k]}]

    # NEWTON STEPS
    # The Jacobian is not taken again at each step but updated from the step's own change
    # (Broyden), which saves two model runs a step.
    for {set step 0} {$step < $steps} {incr step} {
        set errors [lmap target $targets frequency $frequencies {expr {$target - $frequency}}]
        lassign [numeric::lsq $jacobian $errors] dcb dcb2
        set before [list [dict get $parameters cb] [dict get $parameters cb2]]
        dict set parameters cb [expr {max(0.0, [dict get $parameters cb] + $dcb)}]
        dict set parameters cb2 [expr {[dict get $parameters cb2] + $dcb2}]
        set moved [tuning [dict create card [card tank_fit $parameters] osdi $osdi vdd $vdd] $drive_vtunes]
        lassign [lmap after [list [dict get $parameters cb] [dict get $parameters cb2]] value $before {
            expr {$after - $value}
        }] dp1 dp2
        set norm [expr {$dp1 * $dp1 + $dp2 * $dp2}]
        if {$norm > 0} {
            set jacobian [lmap row $jacobian a $moved b $frequencies {
                lassign $row j1 j2
                set miss [expr {($a - $b) - ($j1 * $dp1 + $j2 * $dp2)}]
                list [expr {$j1 + $miss * $dp1 / $norm}] [expr {$j2 + $miss * $dp2 / $norm}]
            }]
        }
        set frequencies $moved
    }
    set offsets [lmap target $targets frequency $frequencies {expr {($frequency - $target) / 1e6}}]
    list $parameters $targets $offsets
}

# FIT
# Every simulation runs in the current folder at the corner of SIGNOFF_HEADER. Returns the
# model's parameters, the card and the residuals of each step.
proc tank::fit {osdi {band 0}} {
    set ::tank::band $band
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    if {![file exists $osdi]} {
        error "the compiled tank model $osdi is missing (make model)"
    }
    set vdd $::env(SIGNOFF_VDD)
    set segments [core_devices $::env(SIGNOFF_NETLIST)]

    run_deck varactor [varactor_deck [dict get $segments early unit] $vdd]
    set varactor [fit_varactor [read_table varactor.txt {vbs u ysr ysi ywr ywi}]]
    set unit [dict get $varactor unit]
    run_deck junction [junction_deck [dict get $segments early unit] $vdd]
    set junctions [lmap row [read_table junction.txt {vtune cj}] {lindex $row 1}]
    dict set unit cj [expr {abs([tcl::mathop::+ {*}$junctions]) / [llength $junctions]}]

    run_deck passives [passives_deck $segments]
    set passives [read_table passives.txt {cearly clate rearly rlate}]
    run_deck operating [operating_deck $vdd $band]
    set operating [lindex [read_table operating.txt {vbase vemitter vgate}] 0]
    run_deck admittance [admittance_deck $vdd $operating $band]
    set core [fit_core [read_table admittance.txt {drive vtune ybr ybi yer yei}] $passives $segments \
        $unit $vdd [lindex $operating 2]]

    run_deck drive [drive_deck $vdd $operating $segments $band]
    set table [drive_fundamentals drive]
    set transistors [split_by_vtune $table [input_admittance $table]]
    set parameters [model_parameters [inductor] [dict get $core core] $unit]
    set large [fit_large_signal $parameters $transistors $osdi $vdd]
    foreach name {g3 gb2 cb2 ge2 ce2} {
        dict set parameters $name [dict get $large $name]
    }
    lassign [calibrate $parameters $transistors $osdi $vdd] parameters balance offsets
    set card [card tank_fit $parameters]
    write_text tank_fit.mod $card
    write_text band.txt $band
    dict create parameters $parameters card $card osdi $osdi vdd $vdd \
        varactor_c_rms_ff [dict get $varactor capacitance_rms_ff] \
        varactor_g_rms_ms [dict get $varactor conductance_rms_ms] \
        emitter_rms_ms [dict get $core emitter_rms_ms] \
        oscillation_rms_ff [dict get $large residual_ff] oscillation_points [dict get $large points] \
        balance_ghz [lmap value $balance {expr {$value / 1e9}}] balance_offsets_mhz $offsets \
        vgate [lindex $operating 2] band $band
}

# Frequencies of model rows {vtune frequency first second} at the tuning voltages asked. The
# amplitude rings down slowly at the flat end, so the halves may differ by a megahertz or two
# while the 50-period count holds within 0.1 MHz.
proc tank::checked_frequencies {rows vtunes label} {
    if {[llength $rows] != [llength $vtunes]} {
        error "$label: [llength $rows] of [llength $vtunes] tuning points"
    }
    set frequencies {}
    foreach row $rows vtune $vtunes {
        lassign $row point frequency first second
        if {abs($point - $vtune) > 1e-9} {
            error "$label: tuning point $point V where $vtune V was asked"
        }
        if {abs($first - $second) > 2e6} {
            error [format "%s at %.3f V: halves differ by %.2f MHz" $label $vtune [expr {abs($first - $second) / 1e6}]]
        }
        lappend frequencies $frequency
    }
    return $frequencies
}

# the model's frequencies in Hz at the given tuning voltages
proc tank::tuning {fit vtunes} {
    if {[dict exists $fit band]} {
        set ::tank::band [dict get $fit band]
    }
    set rows [model_tuning [dict get $fit card] [dict get $fit osdi] [dict get $fit vdd] $vtunes]
    checked_frequencies $rows $vtunes "tank model"
}

# KVCO RATIO
# Kvco of each interval of a fine sweep whose frequencies reach into the band, largest over
# smallest. The sweep must cover the whole band.
proc tank::kvco_ratio {vtunes frequencies low high} {
    if {[llength $vtunes] != [llength $frequencies] || [llength $vtunes] < 2} {
        error "kvco ratio: [llength $vtunes] voltages against [llength $frequencies] frequencies"
    }
    set top [tcl::mathfunc::max {*}$frequencies]
    set bottom [tcl::mathfunc::min {*}$frequencies]
    if {$top < $high || $bottom > $low} {
        error [format "kvco ratio: the sweep spans %.3f to %.3f GHz, short of %.3f to %.3f GHz" \
            [expr {$bottom / 1e9}] [expr {$top / 1e9}] [expr {$low / 1e9}] [expr {$high / 1e9}]]
    }
    set gains {}
    foreach v0 [lrange $vtunes 0 end-1] v1 [lrange $vtunes 1 end] \
        f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] {
        if {max($f0, $f1) <= $low || min($f0, $f1) >= $high} {
            continue
        }
        lappend gains [list [expr {abs(($f1 - $f0) / ($v1 - $v0))}] [expr {0.5 * ($v0 + $v1)}] [expr {0.5 * ($f0 + $f1)}]]
    }
    set largest [lindex [lsort -real -decreasing -index 0 $gains] 0]
    set smallest [lindex [lsort -real -increasing -index 0 $gains] 0]
    if {[lindex $smallest 0] <= 0} {
        error [format "kvco ratio: Kvco is zero near %.3f V" [lindex $smallest 1]]
    }
    dict create ratio [expr {[lindex $largest 0] / [lindex $smallest 0]}] largest $largest smallest $smallest \
        intervals [llength $gains]
}
