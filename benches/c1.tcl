set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure c1.tcl]
source [file join $root measure core.tcl]

# SETTINGS
set frequency 76.5e9
set quality 15.0
set sides {1.5 2.0 2.5 3.0 3.5 4.0 4.5 5.0 5.5 6.0 6.5 7.0 7.5 8.0 9.0 10.0}   ;# c1_side in um
set tail_reference 2.25e-3
set base_ratio 0.99   ;# vbias over vdd, as base_bias sets it
set vtune 0.9

proc fail {message} {
    puts stderr "c1: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set vdd $::env(SIGNOFF_VDD)
set temperature $::env(SIGNOFF_TEMP)

# CORE
# The core is taken flat, extracted or schematic alike, and split into the pair, C1, the base
# network and the emitter network. Wiring from a base to its own emitter is counted with C1.

set channel [open $::env(SIGNOFF_NETLIST) r]
set netlist [read $channel]
close $channel
if {[catch {
    set cells [core::read_cells $netlist]
    set core [core::flatten $cells vco_core]
    set groups [core::partition $core]
    set design_side [core::c1_side $groups]
    foreach group {bridge cross} {
        set $group [dict create p 0.0 n 0.0]
        foreach words [dict get $groups $group] {
            set side [expr {"basep" in [core::nodes $words] ? "p" : "n"}]
            dict set $group $side [expr {[dict get [set $group] $side] + [core::plain_capacitance $words]}]
        }
    }
} message]} {
    fail $message
}
set ports [dict get $cells vco_core ports]
set c1p [lindex [dict get $groups c1] 0]
set bridge_c1 [expr {([dict get $bridge p] + [dict get $bridge n]) / 2.0}]

# Capacitance from a base to the other side's emitter stays in the core's .ac but is left out
# of the equations. It is printed so that any disagreement can be weighed against it.
puts stderr [format "c1: pair %s, C1 %s, base-emitter wiring %.2f fF beside C1, %.3f fF across the sides" \
    [join [lmap words [dict get $groups pair] {lindex $words 0}] ,] \
    [join [lmap words [dict get $groups c1] {lindex $words 0}] ,] \
    [expr {$bridge_c1 * 1e15}] [expr {([dict get $cross p] + [dict get $cross n]) * 1e15}]]

proc subckt {name elements} {
    join [list ".subckt $name [join $::ports]" {*}[lmap words $elements {join $words}] ".ends $name"] \n
}

# a call of a copy of the core, its ports by name
proc call {instance cell connections} {
    set nodes [lmap port $::ports {
        if {![dict exists $connections $port]} {
            fail "vco_core port $port has no node in the c1 bench"
        }
        dict get $connections $port
    }]
    return "$instance [join $nodes] $cell"
}

proc sized_core {side} {
    lmap words $::core {
        if {$words in [dict get $::groups c1]} {
            set words [core::set_parameter [core::set_parameter $words w ${side}u] l ${side}u]
        }
        set words
    }
}

# the pair's halves on basep, copied with their own models and parameters
proc lone_transistors {name base emitter} {
    set copies {}
    foreach words [core::pair_halves $::core p] {
        set nodes [core::nodes $words]
        set mapped [lmap node $nodes {
            set map [dict create basep $base emitp $emitter gnd 0 vdd vdd]
            if {![dict exists $map $node]} {
                fail "pair half [lindex $words 0] has a node $node beyond its base, emitter, vdd and gnd"
            }
            dict get $map $node
        }]
        lappend copies "$name[llength $copies] [join $mapped] [join [lrange $words [llength $nodes]+1 end]]"
    }
    return $copies
}

# DECK
set vbias [expr {$base_ratio * $vdd}]
set deck {}
lappend deck "* c1 sweep, $::env(SIGNOFF_CORNER)"
lappend deck ".include $::env(SIGNOFF_HEADER)"
lappend deck ".include $::env(SIGNOFF_NETLIST)"
lappend deck [subckt c1_emitters [dict get $groups emitter]]
set has_base [expr {[llength [dict get $groups base]] > 0}]
if {$has_base} {
    lappend deck [subckt c1_bases [dict get $groups base]]
}
lappend deck "vdd vdd 0 $vdd"
lappend deck "vbias vbias 0 $vbias"
lappend deck "vtune vtune 0 $vtune"
lappend deck "xvgate vgate 0 vdd 0 varactor_bias"
lappend deck "vemitter vemitter 0 [expr {$vbias - 0.9}]"

# a 1 uH choke biases each node and is open at 76.5 GHz
set index 0
foreach side $sides {
    lappend deck [subckt c1_core$index [sized_core $side]]
    lappend deck [call xcore$index c1_core$index [dict create basep bp$index basen bn$index \
        emitp ep$index emitn en$index vtune vtune vgate vgate iref ref$index vdd vdd gnd 0]]
    lappend deck "iref$index vdd ref$index $tail_reference"
    lappend deck "lbp$index vbias bp$index 1u"
    lappend deck "lbn$index vbias bn$index 1u"
    lappend deck "idrive$index bn$index bp$index dc 0 ac 1"
    lappend deck ".nodeset v(ep$index)=[expr {$vbias - 0.9}] v(en$index)=[expr {$vbias - 0.9}]"
    incr index
}

# emitter network alone, biased at the core's emitter voltage once the operating point is known
lappend deck [call xemitters c1_emitters [dict create basep 0 basen 0 emitp epe emitn ene \
    vtune vtune vgate vgate iref refe vdd vdd gnd 0]]
lappend deck "irefe vdd refe $tail_reference"
lappend deck "lbpe vemitter epe 1u"
lappend deck "lbne vemitter ene 1u"
lappend deck "idrivee ene epe dc 0 ac 1"

# lone transistors at the core's base and emitter voltages, driven at the base and at the emitter
foreach port {a b} {
    set copies [lone_transistors xlone$port lb$port le$port]
    lappend deck {*}$copies
    lappend deck "llb$port vbias lb$port 1u"
    lappend deck "lle$port vemitter le$port 1u"
}
lappend deck "ilonea 0 lba dc 0 ac 1"
lappend deck "iloneb 0 leb dc 0 ac 1"

if {$has_base} {
    lappend deck [call xbases c1_bases [dict create basep bpb basen bnb emitp 0 emitn 0 \
        vtune 0 vgate 0 iref 0 vdd vdd gnd 0]]
    lappend deck "lbpb 0 bpb 1u"
    lappend deck "lbnb 0 bnb 1u"
    lappend deck "idriveb bnb bpb dc 0 ac 1"
}

set out sweep.txt
set control {}
lappend control ".control" "set num_threads=1" "op" "let vemit = v(ep0)" "alter vemitter dc = vemit"
lappend control "ac lin 1 $frequency $frequency"
lappend control "echo \"frequency $frequency\" > $out"
set fields {}
foreach {name vector} {z11 v(lba) z21 v(lea) z12 v(lbb) z22 v(leb)} {
    lappend control "let ${name}_re = real($vector)" "let ${name}_im = imag($vector)"
}
foreach name {z11 z12 z21 z22} {
    lappend fields "\$&${name}_re" "\$&${name}_im"
}
set gm_terms {}
for {set half 0} {$half < [llength $copies]} {incr half} {
    lappend gm_terms "@[c1::device xlonea$half]\[gm\]"
}
lappend control "let gm = [join $gm_terms +]"
lappend control "echo \"transistor [join $fields] \$&gm\" >> $out"
lappend control "let ye = 2 / (v(epe) - v(ene))" "let ye_re = real(ye)" "let ye_im = imag(ye)"
lappend control "echo \"emitter \$&ye_re \$&ye_im\" >> $out"
if {$has_base} {
    lappend control "let yb = 2 / (v(bpb) - v(bnb))" "let yb_re = real(yb)" "let yb_im = imag(yb)"
    lappend control "echo \"base \$&yb_re \$&yb_im\" >> $out"
} else {
    lappend control "echo \"base 0 0\" >> $out"
}
for {set index 0} {$index < [llength $sides]} {incr index} {
    lappend control "let z = (v(bp$index) - v(bn$index)) / 2" "let zr = real(z)" "let zi = imag(z)"
    lappend control "let c1 = @[c1::c1_device xcore$index [lindex $c1p 0]]\[capacitance\] + $bridge_c1"
    lappend control "echo \"point \$&c1 \$&zr \$&zi\" >> $out"
}
lappend control ".endc"
lappend deck {*}$control ".end"

# RUN
cd $::env(SIGNOFF_DIR)
file delete -force $out
set channel [open c1.sp w]
puts $channel [join $deck \n]
close $channel
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set ::env(PDK) ihp-sg13g2
file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] .spiceinit

if {[catch {exec ngspice -b c1.sp >& c1.log} message]} {
    fail "ngspice failed ($message), see [file join $::env(SIGNOFF_DIR) c1.log]"
}
set channel [open c1.log r]
set log [read $channel]
close $channel
foreach pattern {{\merror\M} {no such} {not available} {too small} {no convergence}} {
    if {[regexp -nocase -line "^.*$pattern.*\$" $log line]} {
        fail "ngspice: $line"
    }
}

# A singular matrix met during gmin stepping is harmless once the stepping completes after it.
set singular [string last "singular" [string tolower $log]]
if {$singular >= 0 && ![regexp -nocase {stepping completed} [string range $log $singular end]]} {
    fail "ngspice: singular matrix with no completed stepping after it"
}

# FIGURES
if {[catch {
    set sweep [c1::read_sweep $out]
    if {[llength [dict get $sweep points]] != [llength $sides]} {
        error "[llength [dict get $sweep points]] points for [llength $sides] sizes"
    }
    set rows [c1::compare $sweep $quality]
    set figures [c1::figures $rows]
} message]} {
    fail $message
}

foreach row $rows side $sides {
    puts stderr [format "c1_side %5.2f um  C1 %6.1f fF  R_NEG sim %7.2f eq %7.2f ohm  C_EFF sim %6.2f eq %6.2f formula %6.2f fF" \
        $side [expr {[dict get $row c1] * 1e15}] [dict get $row rneg_sim] [dict get $row rneg_eq] \
        [expr {[dict get $row ceff_sim] * 1e15}] [expr {[dict get $row ceff_eq] * 1e15}] [expr {[dict get $row ceff_formula] * 1e15}]]
}
lassign [c1::optimum $sides [lmap row $rows {dict get $row rneg_sim}]] best_side
dict for {name value} $figures {
    puts [format "%s = %.4g" $name $value]
}
puts "c1_opt_side_um = $best_side"

# DESIGN POINT
# the core's own C1 side, which must be one of the swept sizes
set design_index [lsearch -exact -real $sides $design_side]
if {$design_index < 0} {
    fail "C1 side $design_side um of vco_core is not among the swept sizes"
}
set design_row [lindex $rows $design_index]
set best_row [lindex $rows [lsearch -exact -real $sides $best_side]]
puts [format "c1_design_ff = %.4g" [expr {[dict get $design_row c1] * 1e15}]]
puts [format "rneg_design_ohm = %.4g" [dict get $design_row rneg_sim]]
puts [format "c1_design_ratio = %.4g" [expr {[dict get $design_row c1] / [dict get $best_row c1]}]]
puts [format "c1_opt_error_ff = %.4g" [expr {abs([dict get $figures c1_opt_sim_ff] - [dict get $figures c1_opt_eq_ff])}]]
