package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] measure core.tcl]

file mkdir [file join [file dirname $here] build tests]
configure -tmpdir [file join [file dirname $here] build tests]

proc case_text {name} {
    set channel [open [file join $::here cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc groups_of {text} {
    core::partition [core::flatten [core::read_cells $text] vco_core]
}

proc names {groups group} {
    lsort [lmap words [dict get $groups $group] {lindex $words 0}]
}

set flat [case_text core_flat.sp]
set schematic [case_text core_schematic.sp]

# FLAT CORE
test flat-1 {pair halves and C1 of the flat core} -body {
    set groups [groups_of $flat]
    list [names $groups pair] [names $groups c1]
} -result {{x1 x2 x3 x4} {x7 x8}}

test flat-2 {wiring goes to the bridge, base, cross and emitter groups} -body {
    set groups [groups_of $flat]
    lmap group {bridge base cross emitter} {names $groups $group}
} -result {{cw0 cw1} {cw2 cw3 cw4} cw5 {cw6 cw7 rfloat0 x10 x11 x5 x6 x9}}

test flat-3 {C1 side in um} -body {
    core::c1_side [groups_of $flat]
} -result 8.0

test flat-4 {capacitance of a wiring capacitor} -body {
    list [core::plain_capacitance {cw0 basep emitp 1.5e-15}] [core::plain_capacitance {cwbp basep gnd 5f}]
} -result {1.5e-15 5e-15}

test flat-5 {C1 resized in place} -body {
    set words [lindex [dict get [groups_of $flat] c1] 0]
    core::set_parameter [core::set_parameter $words w 3.5u] l 3.5u
} -result {x7 emitp basep cap_cmim l=3.5u w=3.5u}

# SCHEMATIC CORE
test schematic-1 {names and parameters through the hierarchy} -body {
    set groups [groups_of $schematic]
    list [names $groups pair] [names $groups c1] [names $groups base] [core::c1_side $groups]
} -result {{xpair_xq1 xpair_xq2} {xpair_xc1n xpair_xc1p} cxpair_cwbp 6.0}

test schematic-2 {inner nodes take the call's name, continuations and comments are read} -body {
    set groups [groups_of $schematic]
    lmap words [dict get $groups emitter] {
        if {![string match xtail_xr* [lindex $words 0]]} continue
        set words
    }
} -result {{xtail_xrp xtail_ep gnd gnd rppd w=8u l=0.5u} {xtail_xrn xtail_en gnd gnd rppd w=8u l=0.5u}}

# BAD CORES
test bad-1 {no vco_core in the netlist} -body {
    groups_of [string map {vco_core other_core} $flat]
} -returnCodes error -match glob -result {*vco_core not found*}

test bad-2 {C1 returned to the collector} -body {
    groups_of [string map {{X7 emitp basep} {X7 vdd basep}} $flat]
} -returnCodes error -match glob -result {*0 cap_cmim from basep to emitp*}

test bad-3 {two capacitors across one junction} -body {
    groups_of [string map {{X9 emitp emitn} {X9 emitp basep}} $flat]
} -returnCodes error -match glob -result {*2 cap_cmim from basep to emitp*}

test bad-4 {no pair half on basen} -body {
    groups_of [string map {{X3 vdd basen} {X3 vdd iref} {X4 vdd basen} {X4 vdd iref}} $flat]
} -returnCodes error -match glob -result {*base on basen*}

test bad-5 {C1 larger on the p side} -body {
    core::c1_side [groups_of [string map {{X7 emitp basep cap_cmim l=8u w=8u} {X7 emitp basep cap_cmim l=9u w=9u}} $flat]]
} -returnCodes error -match glob -result {*C1 differ (8.0 and 9.0 um)*}

test bad-6 {C1 larger on the n side} -body {
    core::c1_side [groups_of [string map {{X8 basen emitn cap_cmim l=8u w=8u} {X8 basen emitn cap_cmim l=9u w=9u}} $flat]]
} -returnCodes error -match glob -result {*C1 differ (8.0 and 9.0 um)*}

test bad-7 {C1 not square} -body {
    core::c1_side [groups_of [string map {l=8u l=7u} $flat]]
} -returnCodes error -match glob -result {*not square*}

test bad-8 {garbled parameter} -body {
    groups_of [string map {w={c1_side} w={c1_side*2}} $schematic]
} -returnCodes error -match glob -result {*names no parameter*}

test bad-9 {length without a number} -body {
    core::microns 8um
} -returnCodes error -match glob -result {*not a length*}

test bad-10 {a resistor is no wiring capacitor} -body {
    core::plain_capacitance {x10 xtail_ep gnd gnd rppd l=0.5u w=8u}
} -returnCodes error -match glob -result {*not a plain capacitor*}

# NOISE FOLD
test fold-1 {every half is folded and the tail is left alone} -body {
    lassign [core::fold_pair $flat] text count
    list $count [regexp -all -line {^lfold_} $text] [regexp -line {^X5 emitp iref} $text] \
        [regexp -line {^x1 fold_x1 basep emitp gnd npn13g2} $text] [regexp -line {^cfold_x3 fold_x3 emitn 1n$} $text]
} -result {4 4 1 1 1}

test fold-2 {halves inside a called subcircuit} -body {
    lindex [core::fold_pair $schematic] 1
} -result 2

test fold-3 {no pair in the netlist} -body {
    core::fold_pair [string map {vdd vcc} $flat]
} -returnCodes error -match glob -result {*folded 0 halves on basep*}

test fold-4 {halves on one side only} -body {
    core::fold_pair [string map {{X3 vdd basen} {X3 vcc basen} {X4 vdd basen} {X4 vcc basen}} $flat]
} -returnCodes error -match glob -result {*folded 2 halves on basep and 0 on basen*}

cleanupTests
