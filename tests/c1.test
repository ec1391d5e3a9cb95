package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] measure c1.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

file mkdir [file join [file dirname $here] build tests]
configure -tmpdir [file join [file dirname $here] build tests]

proc write_case {name text} { makeFile $text $name }

# HAND-COMPUTED NETWORK
# rb = re = gpi = Cmu = C1 = 0, Cpi = 20 fF, CE = 100 fF, gm = 2 mS, omega = 1e11 rad/s:
#   1 / (omega Cpi)          = 1 / (1e11 * 20e-15)           = 500 ohm
#   1 / (omega CE)           = 1 / (1e11 * 100e-15)          = 100 ohm
#   gm / (omega^2 Cpi CE)    = 2e-3 / (1e22 * 20e-15 * 1e-13) = 100 ohm
#   Z_s = -100 - j 600 ohm, and with Q_L = 15, R_NEG = -100 + 600 / 15 = -60 ohm
# A swapped gm sign gives +100 ohm, a doubled Cpi gives -50 - j 350 ohm.

set hand [dict create gm 2e-3 gpi 0.0 cpi 20e-15 rb 0.0 re 0.0 gmu 0.0 cmu 0.0 yce [c1::cx 0.0]]
set hand_emitter [c1::cx 0.0 [expr {1e11 * 100e-15}]]

test hand-1 {series impedance of the bare Colpitts pair} -body {
    set z [c1::series_impedance $hand 0.0 $hand_emitter 1e11]
    list [near [c1::re $z] -100.0 1e-9] [near [c1::im $z] -600.0 1e-9]
} -result {1 1}

test hand-2 {R_NEG with LB retuned} -body {
    set z [c1::base_impedance $hand 0.0 $hand_emitter [c1::cx 0.0] 1e11]
    near [c1::negative_resistance $z 15.0] -60.0 1e-9
} -result 1

# C1 of 10 fF across the junction with rb = 0 adds to Cpi: Cb = 30 fF, so
#   Z_s = 1 / (j 3e-3) + 1 / (j 1e-2) - 2e-3 / (3e-3 * 1e-2) = -66.67 - j 433.3 ohm
test hand-3 {C1 shunts the junction} -body {
    set z [c1::series_impedance $hand 10e-15 $hand_emitter 1e11]
    list [near [c1::re $z] [expr {-200.0 / 3}] 1e-9] [near [c1::im $z] [expr {-1300.0 / 3}] 1e-9]
} -result {1 1}

# the fit must give back the elements that made a two-port
test fit-1 {hybrid-pi fit recovers its own two-port} -body {
    set omega 4.8e11
    set made [dict create gm 0.08 gpi 2e-4 cpi 22e-15 rb 36.0 re 14.0 gmu 1e-4 cmu 3e-15 yce [c1::cx 1e-4 2e-3]]
    set zpi [c1::inv [c1::cx 2e-4 [expr {$omega * 22e-15}]]]
    set gain [c1::add [c1::cx 1.0] [c1::mul [c1::cx 0.08] $zpi]]
    set ya [c1::inv [c1::add [c1::add [c1::cx 36.0] $zpi] [c1::mul $gain [c1::cx 14.0]]]]
    set ymu [c1::cx 1e-4 [expr {$omega * 3e-15}]]
    set y11 [c1::add $ya $ymu]
    set y12 [c1::mul [c1::cx -1.0] $ya]
    set y21 [c1::mul [c1::cx -1.0] [c1::mul $gain $ya]]
    set y22 [c1::add [c1::mul $gain $ya] [c1::cx 1e-4 2e-3]]
    set det [c1::add [c1::mul $y11 $y22] [c1::mul [c1::cx -1.0] [c1::mul $y12 $y21]]]
    set transistor [dict create gm 0.08]
    foreach {name value} [list z11 [c1::div $y22 $det] z12 [c1::div [c1::mul [c1::cx -1.0] $y12] $det] \
                              z21 [c1::div [c1::mul [c1::cx -1.0] $y21] $det] z22 [c1::div $y11 $det]] {
        dict set transistor ${name}re [c1::re $value]
        dict set transistor ${name}im [c1::im $value]
    }
    set fit [c1::fit_hybrid_pi $transistor $omega]
    lmap name {gpi cpi rb re gmu cmu} {near [dict get $fit $name] [dict get $made $name] 1e-6}
} -result {1 1 1 1 1 1}

# OPTIMUM IN EITHER ORDER
test optimum-1 {ascending C1} -body {
    c1::optimum {10 20 30 40} {-5.0 -9.0 -7.0 -2.0}
} -result {20 -9.0}

test optimum-2 {descending C1} -body {
    c1::optimum {40 30 20 10} {-2.0 -7.0 -9.0 -5.0}
} -result {20 -9.0}

test optimum-3 {best point first} -body {
    c1::optimum {10 20 30} {-9.0 -7.0 -1.0}
} -result {10 -9.0}

test optimum-4 {best point last} -body {
    c1::optimum {30 20 10} {-1.0 -7.0 -9.0}
} -result {10 -9.0}

test optimum-5 {lists of unequal length} -body {
    c1::optimum {10 20} {-1.0}
} -returnCodes error -match glob -result *equal*

# BAD SWEEP FILES
set good [join {
    "frequency 76.5e9"
    "transistor 22.1 -560.0 100.2 -14.5 7.7 -559.5 127.1 -13.0 0.0787"
    "emitter 5e-4 0.0426"
    "base 0 0.0024"
    "point 6.3e-15 -25.9 -84.4"
    "point 9.8e-15 -25.0 -80.0"
    "point 14e-15 -24.0 -76.0"
} \n]

test read-1 {a well-formed file is read} -body {
    llength [dict get [c1::read_sweep [write_case good.sweep $good]] points]
} -result 3

test read-2 {missing file} -body {
    c1::read_sweep [file join [temporaryDirectory] absent.sweep]
} -returnCodes error -match glob -result *missing*

test read-3 {empty file} -body {
    c1::read_sweep [write_case empty.sweep ""]
} -returnCodes error -match glob -result {*has no*}

test read-4 {number garbled} -body {
    c1::read_sweep [write_case garbled.sweep [string map {-25.0 -2x5.0} $good]]
} -returnCodes error -match glob -result {*not a number*}

test read-5 {record cut short} -body {
    c1::read_sweep [write_case short.sweep [string map {{ -80.0} {}} $good]]
} -returnCodes error -match glob -result {*needs 3 values*}

test read-6 {ngspice error text in place of a record} -body {
    c1::read_sweep [write_case error.sweep "$good\nError: no such vector v(bp3)\n"]
} -returnCodes error -match glob -result {*unknown record*}

test read-7 {nan from a failed analysis} -body {
    c1::read_sweep [write_case nan.sweep [string map {-76.0 nan} $good]]
} -returnCodes error -match glob -result {*not a number*}

test read-8 {too few points} -body {
    c1::read_sweep [write_case few.sweep [join [lrange [split $good \n] 0 4] \n]]
} -returnCodes error -match glob -result {*fewer than 3*}

# RECORDED SWEEPS OF THE CORE
# R_NEG and C_EFF from the equations must match the recorded .ac within 2% at every point.
# The agreement is near 0.9% (R_NEG) and 0.1% (C_EFF) at tt, so 2% still catches a small slip.
# core_tt.sweep was recorded on the schematic core, core_extracted_tt.sweep on the extracted one.
set tolerance 0.02

foreach {label sweep_file} {schematic core_tt.sweep extracted core_extracted_tt.sweep} {
    test core-$label-1 "equations against the recorded $label core sweep" -body {
        set rows [c1::compare [c1::read_sweep [file join $here cases $sweep_file]] 15.0]
        set misses [c1::disagreements $rows $tolerance]
        if {[llength $misses] > 0} {
            puts "c1 sweep disagrees at [llength $misses] of [llength $rows] points"
        }
        llength $misses
    } -result 0

    test core-$label-2 "optimum of the recorded $label core sweep" -body {
        set figures [c1::figures [c1::compare [c1::read_sweep [file join $here cases $sweep_file]] 15.0]]
        expr {[dict get $figures c1_opt_eq_ff] == [dict get $figures c1_opt_sim_ff]}
    } -result 1
}

cleanupTests
