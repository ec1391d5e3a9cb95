package require Tcl 8.6

namespace eval core {
    namespace export *
    variable sides {p n}
    variable grounds {gnd 0 vdd}   ;# AC ground inside the core
}

# NETLIST TEXT
# Lines are joined at their continuations, lowered, and stripped of comments, so that
# Magic's extraction and the schematic cells read alike.

proc core::read_cells {text} {
    set cells [dict create]
    set name {}
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        set line [string tolower [lindex [split $line {;$}] 0]]
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string match {[*]*} [lindex $words 0]]} continue
        switch -- [lindex $words 0] {
            .subckt {
                set name [lindex $words 1]
                set ports {}
                set params [dict create]
                foreach word [lrange $words 2 end] {
                    if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                        dict set params $key $value
                    } else {
                        lappend ports $word
                    }
                }
                dict set cells $name [dict create ports $ports params $params lines {}]
            }
            .ends {
                set name {}
            }
            default {
                if {$name ne ""} {
                    dict with cells $name {
                        lappend lines $words
                    }
                }
            }
        }
    }
    return $cells
}

# the nodes of an element; a subcircuit call ends its nodes at the last word without =
proc core::nodes {words} {
    set kind [string index [lindex $words 0] 0]
    if {$kind eq "x"} {
        set plain [lsearch -all -not -glob [lrange $words 1 end] *=*]
        return [lrange $words 1 [lindex $plain end]]
    }
    if {$kind in {c r l}} {
        return [lrange $words 1 2]
    }
    return {}
}

proc core::model {words} {
    if {[string index [lindex $words 0] 0] ne "x"} {
        return [string index [lindex $words 0] 0]
    }
    lindex $words [llength [nodes $words]]+1
}

proc core::parameter {words key} {
    foreach word [lrange $words [llength [nodes $words]]+1 end] {
        if {[regexp {^([^=]+)=(.+)$} $word -> name value] && $name eq $key} {
            return $value
        }
    }
    return {}
}

proc core::set_parameter {words key value} {
    set start [expr {[llength [nodes $words]] + 2}]
    for {set i $start} {$i < [llength $words]} {incr i} {
        if {[string match $key=* [lindex $words $i]]} {
            return [lreplace $words $i $i $key=$value]
        }
    }
    error "core: [lindex $words 0] has no $key"
}

# a length such as 8u or 8e-6, in um
proc core::microns {value} {
    if {[regexp {^([-+0-9.e]+)u$} $value -> number] && [string is double -strict $number]} {
        return [expr {double($number)}]
    }
    if {[string is double -strict $value]} {
        return [expr {$value * 1e6}]
    }
    error "core: '$value' is not a length"
}

# FLATTENING
# Calls of subcircuits that the netlist defines are expanded, their own nodes and elements
# taking the call's name in front (xvaractor/gap becomes xvaractor_gap, as Magic names it).
# Parameters are passed as bare {name} references only.

proc core::flatten {cells name} {
    if {![dict exists $cells $name]} {
        error "core: subcircuit $name not found"
    }
    set ports [dict get $cells $name ports]
    set map [dict create 0 0]
    foreach port $ports {
        dict set map $port $port
    }
    expand $cells $name $map {} [dict get $cells $name params]
}

proc core::expand {cells name map prefix params} {
    set flat {}
    foreach words [dict get $cells $name lines] {
        set words [lmap word $words {
            if {[regexp {^([^=]+)=\{([^{}]+)\}$} $word -> key reference]} {
                if {![dict exists $params $reference]} {
                    error "core: $name: '$word' names no parameter of the subcircuit"
                }
                set word $key=[dict get $params $reference]
            } elseif {[string first "\{" $word] >= 0 || [string first "\}" $word] >= 0} {
                error "core: $name: '$word' is not a bare parameter reference"
            }
            set word
        }]
        set element [lindex $words 0]
        set count [llength [nodes $words]]
        set local [lrange $words 1 $count]
        set outer [lmap node $local {
            if {[dict exists $map $node]} {
                dict get $map $node
            } else {
                string cat $prefix $node
            }
        }]
        if {$prefix eq "" || [string index $element 0] eq "x"} {
            set renamed $prefix$element
        } else {
            set renamed [string index $element 0]$prefix$element
        }
        set model [model $words]
        if {[string index $element 0] eq "x" && [dict exists $cells $model]} {
            set inner [dict get $cells $model ports]
            if {[llength $inner] != [llength $outer]} {
                error "core: $element calls $model with [llength $outer] nodes for [llength $inner] ports"
            }
            set inner_map [dict create 0 0]
            foreach port $inner node $outer {
                dict set inner_map $port $node
            }
            set inner_params [dict get $cells $model params]
            foreach word [lrange $words $count+2 end] {
                if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                    dict set inner_params $key $value
                }
            }
            lappend flat {*}[expand $cells $model $inner_map ${renamed}_ $inner_params]
        } else {
            lappend flat [list $renamed {*}$outer {*}[lrange $words $count+1 end]]
        }
    }
    return $flat
}

# PAIR AND C1
# a half of the pair is an npn13g2 with its collector on vdd, its base on base$side and its
# emitter on emit$side

proc core::pair_halves {elements side} {
    lmap words $elements {
        if {[model $words] ne "npn13g2"} continue
        if {[lrange [nodes $words] 0 2] ne [list vdd base$side emit$side]} continue
        set words
    }
}

# C1 is the cap_cmim whose plates are base$side and emit$side, in either order
proc core::c1_caps {elements side} {
    lmap words $elements {
        if {[model $words] ne "cap_cmim"} continue
        if {[lsort [nodes $words]] ne [lsort [list base$side emit$side]]} continue
        set words
    }
}

proc core::plain_capacitance {words} {
    if {[string index [lindex $words 0] 0] ne "c"} {
        error "core: [lindex $words 0] is not a plain capacitor"
    }
    set value [string map {f e-15 p e-12 a e-18 n e-9} [lindex $words 3]]
    if {![string is double -strict $value]} {
        error "core: [lindex $words 0] has no capacitance"
    }
    expr {double($value)}
}

# PARTITION
# Every element goes to exactly one group:
#   pair     the pair's halves
#   c1       the C1 capacitors
#   bridge   anything else from a base to its own emitter alone (extracted wiring beside C1)
#   base     elements on the bases and ground alone
#   cross    elements that touch a base and any other node
#   emitter  the rest, none of which touches a base (varactors, tail, wiring)

proc core::partition {elements} {
    variable sides
    variable grounds
    set groups [dict create pair {} c1 {} bridge {} base {} cross {} emitter {}]
    foreach side $sides {
        set halves [pair_halves $elements $side]
        set c1 [c1_caps $elements $side]
        if {[llength $halves] == 0} {
            error "core: no npn13g2 from vdd with its base on base$side and emitter on emit$side"
        }
        if {[llength $c1] != 1} {
            error "core: [llength $c1] cap_cmim from base$side to emit$side, not one C1"
        }
        dict lappend groups pair {*}$halves
        dict lappend groups c1 {*}$c1
    }
    set taken [concat [dict get $groups pair] [dict get $groups c1]]
    set bases [lmap side $sides {string cat base $side}]
    foreach words $elements {
        if {$words in $taken} continue
        set touched [lsort -unique [nodes $words]]
        set on_base [llength [lmap node $touched {if {$node ni $bases} continue; set node}]]
        set others [lmap node $touched {if {$node in $bases || $node in $grounds} continue; set node}]
        if {$on_base == 0} {
            dict lappend groups emitter $words
        } elseif {[llength $others] == 0} {
            dict lappend groups base $words
        } elseif {$on_base == 1 && [llength $touched] == 2
                  && [regsub {^base} [lindex $touched 0] emit] eq [lindex $touched 1]} {
            dict lappend groups bridge $words
        } else {
            dict lappend groups cross $words
        }
    }
    return $groups
}

# C1 side in um, square and equal on both sides
proc core::c1_side {groups} {
    set sizes [lsort -unique [lmap words [dict get $groups c1] {
        set w [microns [parameter $words w]]
        set l [microns [parameter $words l]]
        if {$w != $l} {
            error "core: C1 [lindex $words 0] is $w by $l um, not square"
        }
        set w
    }]]
    if {[llength $sizes] != 1} {
        error "core: the two C1 differ ([join $sizes { and }] um)"
    }
    lindex $sizes 0
}

# NOISE FOLD
# Each half's collector is moved to a node of its own, fed from vdd by a 1 uH choke and tied to
# its emitter by 1 nF, in whichever subcircuit holds the halves. The count must match per side.

proc core::fold_pair {text} {
    variable sides
    set result {}
    set folded [dict create p 0 n 0]
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        set words [regexp -all -inline {\S+} [string tolower [lindex [split $line {;$}] 0]]]
        set half {}
        if {[llength $words] > 0 && [string index [lindex $words 0] 0] eq "x" && [model $words] eq "npn13g2"} {
            foreach side $sides {
                if {[lrange [nodes $words] 0 2] eq [list vdd base$side emit$side]} {
                    set half $side
                }
            }
        }
        if {$half eq ""} {
            lappend result $line
            continue
        }
        set name [lindex $words 0]
        set node fold_$name
        lappend result [join [lreplace $words 1 1 $node]]
        lappend result "lfold_$name vdd $node 1u"
        lappend result "cfold_$name $node emit$half 1n"
        dict incr folded $half
    }
    if {[dict get $folded p] == 0 || [dict get $folded p] != [dict get $folded n]} {
        error "core: folded [dict get $folded p] halves on basep and [dict get $folded n] on basen"
    }
    list [join $result \n] [expr {[dict get $folded p] + [dict get $folded n]}]
}
