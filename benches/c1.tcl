set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure c1.tcl]

# SETTINGS
set frequency 76.5e9
set quality 15.0
set sides {1.5 2.0 2.5 3.0 3.5 4.0 4.5 5.0 5.5 6.0 6.5 7.0 7.5 8.0 9.0 10.0}   ;# c1_side in um
set tail_reference 2.25e-3
set base_headroom 0.15   ;# vbias below vdd, near 1.65 V at 1.8 V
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

# NETWORKS BESIDE THE PAIR
# The emitter and base loads are the core's own elements that touch only those nodes and
# ground, copied into subcircuits of their own, so that their admittance is measured on
# exactly what the core holds, estimated wire loads or extracted capacitance alike.

proc read_subckt {text name} {
    set lines {}
    set inside 0
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
            set header $words
            continue
        }
        if {$inside && [lindex $words 0] eq ".ends"} {
            return [list $header $lines]
        }
        if {$inside && [llength $words] > 0 && ![string match {[*;]*} [lindex $words 0]]} {
            lappend lines $words
        }
    }
    fail "subcircuit $name not found in $::env(SIGNOFF_NETLIST)"
}

proc element_nodes {words} {
    set kind [string index [lindex $words 0] 0]
    if {$kind eq "x"} {
        set ends [lsearch -all -not -glob [lrange $words 1 end] *=*]
        return [lrange $words 1 [lindex $ends end]]
    }
    if {$kind in {c r l}} {
        return [lrange $words 1 2]
    }
    return {}
}

proc network_subckt {core name nodes} {
    lassign $core header lines
    set ports [lrange $header 2 end]
    set kept {}
    foreach words $lines {
        set touched [element_nodes $words]
        if {[llength $touched] == 0} continue
        set inside 1
        foreach node $touched {
            if {$node ni $nodes} {
                set inside 0
            }
        }
        if {$inside} {
            lappend kept [join $words]
        }
    }
    if {[llength $kept] == 0} {
        fail "colpitts_core has no element on $nodes alone"
    }
    join [list ".subckt $name [join $ports]" {*}$kept ".ends $name"] \n
}

# the transistors on basep and emitp (the pair's halves), copied with their own models and parameters
proc lone_transistors {core name base emitter} {
    lassign $core header lines
    set copies {}
    foreach words $lines {
        set nodes [element_nodes $words]
        if {[string index [lindex $words 0] 0] eq "x" && "basep" in $nodes && "emitp" in $nodes
                && [lsearch -glob $words npn*] >= 0} {
            set mapped [lmap node $nodes {
                dict get [dict create basep $base emitp $emitter gnd 0 vdd vdd] $node
            }]
            lappend copies "$name[llength $copies] [join $mapped] [join [lrange $words [llength $nodes]+1 end]]"
        }
    }
    if {[llength $copies] == 0} {
        fail "colpitts_core has no transistor from basep to emitp"
    }
    return $copies
}

set channel [open $::env(SIGNOFF_NETLIST) r]
set netlist [read $channel]
close $channel
set core [read_subckt $netlist colpitts_core]
set has_varactor [regexp -nocase {\n\.subckt\s+varactor\s} "\n$netlist"]
set has_tail [regexp -nocase {\n\.subckt\s+tail_mirror\s} "\n$netlist"]
set has_band [regexp -nocase {\n\.subckt\s+band_step\s} "\n$netlist"]

# DECK
set vbias [expr {$vdd - $base_headroom}]
set deck {}
lappend deck "* c1 sweep, $::env(SIGNOFF_CORNER)"
lappend deck ".include $::env(SIGNOFF_HEADER)"
lappend deck ".include $::env(SIGNOFF_NETLIST)"
lappend deck [network_subckt $core core_emitters {emitp emitn gnd}]
lappend deck [network_subckt $core core_bases {basep basen gnd}]
lappend deck "vdd vdd 0 $vdd"
lappend deck "vbias vbias 0 $vbias"
lappend deck "vtune vtune 0 $vtune"
lappend deck "xvgate vgate vdd 0 varactor_bias"
lappend deck "vemitter vemitter 0 [expr {$vbias - 0.9}]"

# a 1 uH choke biases each node and is open at 76.5 GHz
proc emitter_load {suffix} {
    global has_tail has_varactor has_band tail_reference
    set lines {}
    if {$has_tail} {
        lappend lines "iref$suffix vdd ref$suffix $tail_reference"
        lappend lines "xtail$suffix ref$suffix ep$suffix en$suffix 0 tail_mirror"
    } else {
        lappend lines "isinkp$suffix ep$suffix 0 [expr {2 * $tail_reference}]"
        lappend lines "isinkn$suffix en$suffix 0 [expr {2 * $tail_reference}]"
    }
    if {$has_varactor} {
        lappend lines "xvaractor$suffix ep$suffix en$suffix vtune vgate vdd 0 varactor"
    }
    if {$has_band} {
        lappend lines "xband$suffix ep$suffix en$suffix 0 vdd 0 band_step"
    }
    return $lines
}

set index 0
foreach side $sides {
    lappend deck "xcore$index bp$index bn$index ep$index en$index vdd 0 colpitts_core c1_side=${side}u"
    lappend deck "lbp$index vbias bp$index 1u"
    lappend deck "lbn$index vbias bn$index 1u"
    lappend deck "idrive$index bn$index bp$index dc 0 ac 1"
    lappend deck {*}[emitter_load $index]
    lappend deck ".nodeset v(ep$index)=[expr {$vbias - 0.9}] v(en$index)=[expr {$vbias - 0.9}]"
    incr index
}

# emitter network alone, biased at the core's emitter voltage once the operating point is known
lappend deck "xemitters 0 0 epe ene vdd 0 core_emitters"
lappend deck "lbpe vemitter epe 1u"
lappend deck "lbne vemitter ene 1u"
lappend deck "idrivee ene epe dc 0 ac 1"
lappend deck {*}[emitter_load e]

# lone transistors at the core's base and emitter voltages, driven at the base and at the emitter
foreach port {a b} {
    set copies [lone_transistors $core xlone$port lb$port le$port]
    lappend deck {*}$copies
    lappend deck "llb$port vbias lb$port 1u"
    lappend deck "lle$port vemitter le$port 1u"
}
lappend deck "ilonea 0 lba dc 0 ac 1"
lappend deck "iloneb 0 leb dc 0 ac 1"

lappend deck "xbases bpb bnb 0 0 vdd 0 core_bases"
lappend deck "lbpb 0 bpb 1u"
lappend deck "lbnb 0 bnb 1u"
lappend deck "idriveb bnb bpb dc 0 ac 1"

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
lappend control "let yb = 2 / (v(bpb) - v(bnb))" "let yb_re = real(yb)" "let yb_im = imag(yb)"
lappend control "echo \"base \$&yb_re \$&yb_im\" >> $out"
for {set index 0} {$index < [llength $sides]} {incr index} {
    lappend control "let z = (v(bp$index) - v(bn$index)) / 2" "let zr = real(z)" "let zi = imag(z)"
    lappend control "let c1 = @[c1::c1_device xcore$index]\[capacitance\]"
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
# the core's own c1_side, which must be one of the swept sizes
lassign $core header
if {![regexp -nocase {c1_side=([0-9.]+)u} [join $header] -> design_side]} {
    fail "colpitts_core gives no c1_side in um"
}
set design_index [lsearch -exact -real $sides $design_side]
if {$design_index < 0} {
    fail "c1_side $design_side um of colpitts_core is not among the swept sizes"
}
set design_row [lindex $rows $design_index]
set best_row [lindex $rows [lsearch -exact -real $sides $best_side]]
puts [format "c1_design_ff = %.4g" [expr {[dict get $design_row c1] * 1e15}]]
puts [format "rneg_design_ohm = %.4g" [dict get $design_row rneg_sim]]
puts [format "c1_design_ratio = %.4g" [expr {[dict get $design_row c1] / [dict get $best_row c1]}]]
puts [format "c1_opt_error_ff = %.4g" [expr {abs([dict get $figures c1_opt_sim_ff] - [dict get $figures c1_opt_eq_ff])}]]
