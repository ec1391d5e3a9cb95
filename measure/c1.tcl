package require Tcl 8.6
package require math::complexnumbers

namespace eval c1 {
    namespace export *
    variable pi 3.14159265358979

    # Fields of each record of a sweep file, in order
    variable fields {
        frequency  {hz}
        emitter    {re im}
        base       {re im}
        transistor {z11re z11im z12re z12im z21re z21im z22re z22im gm}
        point      {c1 zre zim}
    }
}

# COMPLEX ARITHMETIC

proc c1::cx {re {im 0.0}} { ::math::complexnumbers::complex $re $im }
proc c1::add {a b} { ::math::complexnumbers::+ $a $b }
proc c1::mul {a b} { ::math::complexnumbers::* $a $b }
proc c1::div {a b} { ::math::complexnumbers::/ $a $b }
proc c1::inv {a} { div [cx 1.0] $a }
proc c1::re {a} { ::math::complexnumbers::real $a }
proc c1::im {a} { ::math::complexnumbers::imag $a }
proc c1::jw {omega c} { cx 0.0 [expr {$omega * $c}] }

# SMALL-SIGNAL FIT
# The hybrid-pi elements are fitted to a lone copy of the pair's transistor at the pair's
# bias, with its collector grounded, because the card's collector resistance and parasitic
# transistor load the base in ways that the VBIC instance's own operating-point values leave
# out. The lone copy also keeps the fit away from device names, which extraction renumbers.
# The fit reproduces the two-port at the bench's frequency exactly, so any difference from
# the core comes from how C1, the emitter load and the base load are combined.

proc c1::fit_hybrid_pi {transistor omega} {
    dict with transistor {}
    set z11 [cx $z11re $z11im]
    set z12 [cx $z12re $z12im]
    set z21 [cx $z21re $z21im]
    set z22 [cx $z22re $z22im]

    # two-port admittance, port 1 the base, port 2 the emitter
    set det [add [mul $z11 $z22] [mul [cx -1.0] [mul $z12 $z21]]]
    set y11 [div $z22 $det]
    set y12 [div [mul [cx -1.0] $z12] $det]
    set y21 [div [mul [cx -1.0] $z21] $det]
    set y22 [div $z11 $det]

    # base to collector, and emitter to collector
    set ymu [add $y11 $y12]
    set yce [add $y22 $y21]

    # junction branch from base to emitter, carrying i_b in and (1 + beta) i_b out
    set junction [inv [mul [cx -1.0] $y12]]
    set emitter_gain [div [mul [cx -1.0] $y21] [mul [cx -1.0] $y12]]
    set beta [add $emitter_gain [cx -1.0]]
    set ypi [div [cx $gm] $beta]

    # rb + (1 + beta) re is what remains of the branch once z_pi is taken out
    set rest [add $junction [mul [cx -1.0] [inv $ypi]]]
    set re [expr {[im $rest] / [im $emitter_gain]}]
    set rb [expr {[::c1::re $rest] - $re * [::c1::re $emitter_gain]}]

    dict create \
        gm  $gm \
        gpi [::c1::re $ypi] \
        cpi [expr {[im $ypi] / $omega}] \
        rb  $rb \
        re  $re \
        gmu [::c1::re $ymu] \
        cmu [expr {[im $ymu] / $omega}] \
        yce $yce
}

# DESIGN EQUATIONS

# Z_s is the base impedance without Cmu, with C1 across the external base and emitter
# terminals, so it shunts rb, and the emitter loaded by Y_E and the transistor's own yce
proc c1::series_impedance {pi c1 emitter omega} {
    dict with pi {}
    set ypi [add [cx $gpi] [jw $omega $cpi]]
    set beta [mul [cx $gm] [inv $ypi]]
    set emitter_gain [add [cx 1.0] $beta]
    set load [add $emitter $yce]

    set junction [add [add [cx $rb] [inv $ypi]] [mul $emitter_gain [cx $re]]]
    set y1 [jw $omega $c1]
    set base_emitter [add [inv $junction] $y1]
    set forward [add [div $emitter_gain $junction] $y1]

    div [add [cx 1.0] [div $forward $load]] $base_emitter
}

# Z_in = Z_s / (1 + j omega Cmu Z_s), seen through the base node's own load
proc c1::base_impedance {pi c1 emitter base omega} {
    set zs [series_impedance $pi $c1 $emitter $omega]
    set ymu [add [cx [dict get $pi gmu]] [jw $omega [dict get $pi cmu]]]
    inv [add [add [inv $zs] $ymu] $base]
}

# LB is retuned to resonate with the base impedance, so omega LB = -Im(Z)
proc c1::negative_resistance {z quality} {
    expr {[re $z] - [im $z] / $quality}
}

proc c1::tank_capacitance {z omega} {
    expr {-1.0 / ($omega * [im $z])}
}

# C_EFF = C_base + Cmu + CE Cb / (CE + Cb), with Cb = C1 + Cpi
proc c1::effective_capacitance {pi c1 emitter base omega} {
    set ce [expr {[im [add $emitter [dict get $pi yce]]] / $omega}]
    set cbase [expr {[im $base] / $omega}]
    set cb [expr {$c1 + [dict get $pi cpi]}]
    expr {$cbase + [dict get $pi cmu] + $ce * $cb / ($ce + $cb)}
}

# DEVICE NAMES

proc c1::device {instance} { return "q.$instance.qnpn13g2" }
proc c1::c1_device {core element} { return "c.$core.$element.c1" }

# SWEEP FILE

proc c1::read_sweep {path} {
    variable fields
    if {![file isfile $path]} {
        error "c1: sweep file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set sweep [dict create points {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        set kind [lindex $words 0]
        if {![dict exists $fields $kind]} {
            error "c1: $path:$number: unknown record '$kind'"
        }
        set names [dict get $fields $kind]
        set values [lrange $words 1 end]
        if {[llength $values] != [llength $names]} {
            error "c1: $path:$number: '$kind' needs [llength $names] values, has [llength $values]"
        }
        foreach value $values {
            if {![string is double -strict $value] || ![expr {$value == $value}]} {
                error "c1: $path:$number: '$value' is not a number"
            }
        }
        set record [dict create]
        foreach name $names value $values {
            dict set record $name [expr {double($value)}]
        }
        switch $kind {
            point { dict lappend sweep points $record }
            frequency { dict set sweep frequency [dict get $record hz] }
            emitter - base { dict set sweep $kind [cx [dict get $record re] [dict get $record im]] }
            default { dict set sweep $kind $record }
        }
    }

    foreach kind {frequency emitter base transistor} {
        if {![dict exists $sweep $kind]} {
            error "c1: $path has no '$kind' record"
        }
    }
    if {[llength [dict get $sweep points]] < 3} {
        error "c1: $path has fewer than 3 sweep points"
    }
    return $sweep
}

# COMPARISON

proc c1::compare {sweep quality} {
    variable pi
    set omega [expr {2.0 * $pi * [dict get $sweep frequency]}]
    set hybrid [fit_hybrid_pi [dict get $sweep transistor] $omega]
    set emitter [dict get $sweep emitter]
    set base [dict get $sweep base]
    set rows {}
    foreach point [dict get $sweep points] {
        set c1 [dict get $point c1]
        set simulated [cx [dict get $point zre] [dict get $point zim]]
        set modelled [base_impedance $hybrid $c1 $emitter $base $omega]
        lappend rows [dict create \
            c1       $c1 \
            rneg_sim [negative_resistance $simulated $quality] \
            rneg_eq  [negative_resistance $modelled $quality] \
            ceff_sim [tank_capacitance $simulated $omega] \
            ceff_eq  [tank_capacitance $modelled $omega] \
            ceff_formula [effective_capacitance $hybrid $c1 $emitter $base $omega]]
    }
    return $rows
}

# C1 where the values are least (most negative R_NEG), in whatever order the sweep runs
proc c1::optimum {c1s values} {
    if {[llength $c1s] == 0 || [llength $c1s] != [llength $values]} {
        error "c1: optimum needs equal, non-empty lists"
    }
    set best 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] < [lindex $values $best]} {
            set best $i
        }
    }
    list [lindex $c1s $best] [lindex $values $best]
}

# Points whose equations miss the simulation by more than the tolerance (a fraction)
proc c1::disagreements {rows tolerance} {
    set misses {}
    foreach row $rows {
        dict with row {}
        set rneg_miss [expr {abs($rneg_eq - $rneg_sim) > $tolerance * abs($rneg_sim)}]
        set ceff_miss [expr {abs($ceff_eq - $ceff_sim) > $tolerance * abs($ceff_sim)}]
        if {$rneg_miss || $ceff_miss} {
            lappend misses $c1
        }
    }
    return $misses
}

proc c1::figures {rows} {
    set c1s {}
    set rneg_sim {}
    set rneg_eq {}
    foreach row $rows {
        lappend c1s [dict get $row c1]
        lappend rneg_sim [dict get $row rneg_sim]
        lappend rneg_eq [dict get $row rneg_eq]
    }
    lassign [optimum $c1s $rneg_sim] c1_sim best_sim
    lassign [optimum $c1s $rneg_eq] c1_eq best_eq

    # largest differences, each also as a share of the simulated value at its own point
    set rneg_error -1.0
    set ceff_error -1.0
    set formula_error_pct 0.0
    foreach row $rows {
        dict with row {}
        if {abs($rneg_eq - $rneg_sim) > $rneg_error} {
            set rneg_error [expr {abs($rneg_eq - $rneg_sim)}]
            set rneg_error_pct [expr {100.0 * $rneg_error / abs($rneg_sim)}]
        }
        if {abs($ceff_eq - $ceff_sim) > $ceff_error} {
            set ceff_error [expr {abs($ceff_eq - $ceff_sim)}]
            set ceff_error_pct [expr {100.0 * $ceff_error / abs($ceff_sim)}]
        }
        set formula_error_pct [expr {max($formula_error_pct, 100.0 * abs($ceff_formula - $ceff_sim) / abs($ceff_sim))}]
    }

    dict create \
        c1_opt_sim_ff      [expr {$c1_sim * 1e15}] \
        c1_opt_eq_ff       [expr {$c1_eq * 1e15}] \
        rneg_min_sim_ohm   $best_sim \
        rneg_min_eq_ohm    $best_eq \
        rneg_error_ohm     $rneg_error \
        rneg_error_pct     $rneg_error_pct \
        ceff_error_ff      [expr {$ceff_error * 1e15}] \
        ceff_error_pct     $ceff_error_pct \
        ceff_formula_error_pct $formula_error_pct
}
