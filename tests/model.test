package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] model fit.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

file mkdir [file join [file dirname $here] build tests]
configure -tmpdir [file join [file dirname $here] build tests]

proc write_case {name text} { makeFile $text $name }
proc case {name} { file join $::here cases $name }

# NUMERICS
test numeric-1 {a 2 by 2 system} -body {
    numeric::solve {{2 1} {1 3}} {3 5}
} -result {0.8 1.4}

test numeric-2 {least squares recovers a parabola} -body {
    set rows {}
    set targets {}
    foreach x {0 1 2 3 4} {
        lappend rows [list 1 $x [expr {$x * $x}]]
        lappend targets [expr {1.5 - 2.0 * $x + 0.25 * $x * $x}]
    }
    lmap value [numeric::lsq $rows $targets] {format %.6f $value}
} -result {1.500000 -2.000000 0.250000}

test numeric-3 {the simplex finds the Rosenbrock minimum} -body {
    proc rosenbrock {point} {
        lassign $point x y
        expr {(1 - $x) ** 2 + 100 * ($y - $x * $x) ** 2}
    }
    lassign [numeric::minimise rosenbrock {-1 1} {0.5 0.5} 3000] point value
    lmap value $point {format %.3f $value}
} -result {1.000 1.000}

test numeric-4 {complex division} -body {
    numeric::cdiv {1 2} {3 4}
} -result {0.44 0.08}

# SIMULATION OUTPUT
test table-1 {a table is read} -body {
    tank::read_table [write_case table1.txt "a b\n1 2\n3.5 -4e-3\n"] {a b}
} -result {{1 2} {3.5 -4e-3}}

test table-2 {a missing output fails} -body {
    tank::read_table [file join [temporaryDirectory] absent.txt] {a b}
} -returnCodes error -match glob -result {missing simulation output*}

test table-3 {a garbled line fails} -body {
    tank::read_table [write_case table3.txt "a b\n1 2\n3 x\n"] {a b}
} -returnCodes error -match glob -result {*not a number*}

test table-4 {a short line fails} -body {
    tank::read_table [write_case table4.txt "a b\n1 2\n3\n"] {a b}
} -returnCodes error -match glob -result {*garbled line*}

test table-5 {another header fails} -body {
    tank::read_table [write_case table5.txt "a c\n1 2\n"] {a b}
} -returnCodes error -match glob -result {*header*}

test table-6 {an empty table fails} -body {
    tank::read_table [write_case table6.txt "a b\n"] {a b}
} -returnCodes error -match glob -result {*no rows*}

test table-7 {a value that ngspice printed as nan fails} -body {
    tank::read_table [write_case table7.txt "a b\n1 nan\n"] {a b}
} -returnCodes error -match glob -result {*not a number*}

# CORE NETLIST
test devices-1 {early and late segments are told apart by their gate resistors} -body {
    set segments [tank::core_devices [case core_varactors.sp]]
    list [dict get $segments early units] [dict get $segments early coupling] \
        [dict get $segments late units] [dict get $segments late coupling] [dict get $segments late resistor]
} -result {4 {11 11} 2 {8.5 8.5} {1 8.2}}

test devices-2 {a gate resistor to another node fails} -body {
    set text [string map {"X55 xvaractor_gap gnd gnd" "X55 xvaractor_gap vdd gnd"} [tank::read_text [case core_varactors.sp]]]
    tank::core_devices [write_case devices2.sp $text]
} -returnCodes error -match glob -result {*no gate resistor to gnd or vgate*}

test devices-3 {a netlist without the core fails} -body {
    tank::core_devices [write_case devices3.sp ".subckt other a b\n.ends other\n"]
} -returnCodes error -match glob -result {*holds no vco_core*}

test devices-4 {a pMOS whose source and drain are not on vtune is no varactor} -body {
    set text [string map {".subckt vco_core basep basen emitp emitn vtune vgate iref vdd gnd"
        ".subckt vco_core basep basen emitp emitn vtune vgate band iref vdd gnd
xband_xccp basep xband_gp cap_cmim w=4u l=4u
xband_xmp band xband_gp band vdd sg13_hv_pmos w=6u l=0.4u ng=6 rfmode=1
xband_xrgp xband_gp gnd gnd rhigh w=0.5u l=8u"} [tank::read_text [case core_varactors.sp]]]
    set segments [tank::core_devices [write_case devices4.sp $text]]
    list [dict get $segments early units] [dict get $segments late units] \
        [lsort [concat [dict get $segments early gates] [dict get $segments late gates]]]
} -result {4 2 {xvaractor_gan xvaractor_gap xvaractor_gbn xvaractor_gbp}}

# BAND PIN
test band-1 {the varactor bias's band pin is driven from gnd or from vdd through 1 kohm} -body {
    lmap band {0 1} {
        set lines [tank::circuit_lines 1.71 0.9 $band]
        list [lsearch -inline -glob $lines "vband *"] [lsearch -inline -glob $lines "rband *"] \
            [lsearch -inline -glob $lines "xvgate *"]
    }
} -result {{{vband bsource 0 0} {rband bsource band 1k} {xvgate vgate band vdd 0 varactor_bias}} {{vband bsource 0 1.71} {rband bsource band 1k} {xvgate vgate band vdd 0 varactor_bias}}}

test band-2 {a band other than 0 or 1 fails} -body {
    tank::circuit_lines 1.8 0.9 2
} -returnCodes error -match glob -result {*band '2'*}

# VARACTOR FIT
# A unit with known equations is sampled as ngspice's currents would give it, and the fit must
# return its capacitance and conductance. A doubled capacitance or a body effect of the wrong
# sign moves the checked points by far more than the tolerance.
set known {vt0 0.48 gam 0.95 phi 1.1 dx1 0.14 dx2 0.37 dx3 0.77 wx1 0.09 wx2 0.19 wx3 0.38
    cf0 2.26e-15 cf1 -4e-17 cf2 6e-18 ca1 3.7e-15 cs1 -1e-16 ca2 6.6e-15 cs2 -2.3e-16 ca3 3.5e-15 cs3 2e-16
    ex1 0.09 ex2 0.53 ex3 1.23 wg1 0.08 wg2 0.3 wg3 0.52 gf0 2.7e-3 gf1 -1.6e-4 ga1 2.2e-3 ga2 5.7e-3 ga3 8.9e-3
    cd0 0.0 cd1 0.0}

proc unit_capacitance {unit u vbs} {
    lassign [numeric::cinv [tank::unit_admittance $unit $u $vbs]] resistance reactance
    expr {-1.0 / ($tank::omega * $reactance)}
}

proc sampled_unit {unit depletion} {
    set rows {}
    foreach vbs {0.0 0.4 0.8 1.2 1.6 2.0} {
        for {set index 0} {$index < 29} {incr index} {
            set u [expr {-0.6 + 0.1 * $index}]
            lassign [tank::unit_admittance $unit $u $vbs] real imaginary
            lappend rows [list $vbs $u $real $imaginary 0.0 [expr {$tank::omega * $depletion}]]
        }
    }
    return $rows
}

set fit [dict get [tank::fit_varactor [sampled_unit $known -0.2e-15]] unit]
set fitted [dict merge $fit {cd0 0.0 cd1 0.0}]

test varactor-1 {inverted capacitance} -body {
    near [unit_capacitance $fitted 1.8 0.4] [unit_capacitance $known 1.8 0.4] 0.01
} -result 1

test varactor-2 {capacitance on the slope, where Kvco is set} -body {
    near [unit_capacitance $fitted 1.0 0.8] [unit_capacitance $known 1.0 0.8] 0.02
} -result 1

test varactor-3 {depleted capacitance, the flat end} -body {
    near [unit_capacitance $fitted 0.2 1.6] [unit_capacitance $known 0.2 1.6] 0.01
} -result 1

test varactor-4 {the body effect delays inversion} -body {
    expr {[unit_capacitance $fitted 0.9 0.2] > 2 * [unit_capacitance $fitted 0.9 1.6]}
} -result 1

test varactor-5 {channel resistance in inversion} -body {
    lassign [numeric::cinv [tank::unit_admittance $fitted 1.8 0.4]] fitted_resistance
    lassign [numeric::cinv [tank::unit_admittance $known 1.8 0.4]] known_resistance
    near $fitted_resistance $known_resistance 0.05
} -result 1

test varactor-6 {depletion term} -body {
    format %.2f [expr {[dict get $fit cd0] * 1e15}]
} -result -0.20

test varactor-7 {a gate that looks inductive fails} -body {
    tank::fit_varactor {{0.4 1.0 1e-3 -1e-3 0 0}}
} -returnCodes error -match glob -result {*not a lossy capacitor*}

# KVCO RATIO
# Two intervals reach into 76 to 77 GHz, one of 10 GHz/V and one of 15 GHz/V, in either order.
proc gigahertz {values} { lmap value $values {expr {$value * 1e9}} }

test kvco-1 {steeper interval last} -body {
    set kvco [tank::kvco_ratio {0.0 0.1 0.2 0.3 0.4} [gigahertz {78.0 77.5 76.5 75.0 74.0}] 76e9 77e9]
    list [format %.4f [dict get $kvco ratio]] [format %.2f [lindex [dict get $kvco largest] 1]] [dict get $kvco intervals]
} -result {1.5000 0.25 2}

test kvco-2 {steeper interval first} -body {
    set kvco [tank::kvco_ratio {0.0 0.1 0.2 0.3} [gigahertz {77.8 76.3 75.3 75.0}] 76e9 77e9]
    list [format %.4f [dict get $kvco ratio]] [format %.2f [lindex [dict get $kvco largest] 1]]
} -result {1.5000 0.05}

test kvco-3 {a rising curve gives the same ratio} -body {
    format %.4f [dict get [tank::kvco_ratio {0.0 0.1 0.2 0.3 0.4} [gigahertz {74.0 75.0 76.5 77.5 78.0}] 76e9 77e9] ratio]
} -result 1.5000

test kvco-4 {a sweep short of the band fails} -body {
    tank::kvco_ratio {0.0 0.1 0.2} [gigahertz {78.0 77.5 76.4}] 76e9 77e9
} -returnCodes error -match glob -result {*short of*}

test kvco-5 {a flat interval inside the band fails} -body {
    tank::kvco_ratio {0.0 0.1 0.2 0.3} [gigahertz {77.5 76.5 76.5 75.5}] 76e9 77e9
} -returnCodes error -match glob -result {*Kvco is zero*}

# OSCILLATION POINT
# The conductance crosses -2.5 mS halfway between 0.5 and 0.6 V, where the susceptance is 35 mS.
test point-1 {crossing found by interpolation} -body {
    set points [list {0.5 {0.6 0} 0.3 {-3.0e-3 34e-3}} {0.6 {0.6 0} 0.36 {-2.0e-3 36e-3}} {0.4 {0.6 0} 0.24 {-5e-3 33e-3}}]
    lmap value [tank::oscillation_point $points 2.5e-3] {format %.4g $value}
} -result {0.55 0.035}

test point-2 {no crossing fails} -body {
    tank::oscillation_point [list {0.5 {0.6 0} 0.3 {-6e-3 34e-3}} {0.6 {0.6 0} 0.36 {-5e-3 36e-3}}] 2.5e-3
} -returnCodes error -match glob -result {*does not cross*}

# DRIVE FUNDAMENTALS
# A base of 0.5 V sine, an emitter of 0.3 V cosine and a current of -2 mA sine into the source
# (2 mA into the core) give exactly those phasors in every step.
proc drive_wave {path} {
    set channel [open $path w]
    puts $channel "time v(basep) v(emitp) i(bbp)"
    set omega [expr {2 * acos(-1) * $tank::frequency}]
    set stop [expr {$tank::drive_settle + [llength $tank::drive_amplitudes] * $tank::drive_step}]
    for {set time 0.0} {$time <= $stop} {set time [expr {$time + 0.05e-12}]} {
        puts $channel [format "%.10e %.10e %.10e %.10e" $time [expr {0.5 * sin($omega * $time)}] \
            [expr {0.3 * cos($omega * $time)}] [expr {-2e-3 * sin($omega * $time)}]]
    }
    close $channel
}

test drive-1 {fundamentals of a known waveform} -setup {
    set saved $tank::drive_vtunes
    set tank::drive_vtunes {0.9}
    drive_wave [file join [temporaryDirectory] wave_0.txt]
} -body {
    set rows [tank::drive_fundamentals [file join [temporaryDirectory] wave]]
    list [llength $rows] [lmap value [lrange [lindex $rows 3] 2 end] {format %.4f [expr {$value + 0.0}]}]
} -cleanup {
    set tank::drive_vtunes $saved
    file delete [file join [temporaryDirectory] wave_0.txt]
} -result {9 {0.5000 0.0000 0.0000 0.3000 0.0020 0.0000}}

test drive-2 {a garbled waveform fails} -setup {
    set saved $tank::drive_vtunes
    set tank::drive_vtunes {0.9}
    makeFile "time v(basep) v(emitp) i(bbp)\n1e-12 0.1 0.2\n" wave2_0.txt
} -body {
    tank::drive_fundamentals [file join [temporaryDirectory] wave2]
} -cleanup {
    set tank::drive_vtunes $saved
} -returnCodes error -match glob -result {*garbled or short*}

test drive-3 {a waveform that ends early fails} -setup {
    set saved $tank::drive_vtunes
    set tank::drive_vtunes {0.9}
    set lines [list "time v(basep) v(emitp) i(bbp)"]
    for {set k 0} {$k < 200} {incr k} {
        lappend lines "[expr {$k * 1e-12}] 0.1 0.2 0.3"
    }
    makeFile [join $lines \n] wave3_0.txt
} -body {
    tank::drive_fundamentals [file join [temporaryDirectory] wave3]
} -cleanup {
    set tank::drive_vtunes $saved
} -returnCodes error -match glob -result {*ends before the last drive step*}

# MODEL POINTS
test points-1 {frequencies in the order asked} -body {
    tank::checked_frequencies {{0.2 78e9 78.0005e9 77.9995e9 0.26} {0.9 77e9 77e9 77e9 0.25}} {0.2 0.9} model
} -result {78e9 77e9}

test points-2 {a missing point fails} -body {
    tank::checked_frequencies {{0.2 78e9 78e9 78e9 0.26}} {0.2 0.9} model
} -returnCodes error -match glob -result {*1 of 2 tuning points*}

test points-3 {a point at another voltage fails} -body {
    tank::checked_frequencies {{0.2 78e9 78e9 78e9} {1.0 77e9 77e9 77e9}} {0.2 0.9} model
} -returnCodes error -match glob -result {*1.0 V where 0.9 V was asked*}

test points-4 {unsettled halves fail} -body {
    tank::checked_frequencies {{0.2 78e9 78.002e9 77.998e9}} {0.2} model
} -returnCodes error -match glob -result {*halves differ by 4.00 MHz*}

cleanupTests
