# Magic extracts every MOS finger as a device of its own, which ngspice runs about 16 times slower
# in a transient and models with the kit's one- and two-finger RF corrections on top of the
# extracted fringe. Fingers that share all four nets are joined back into the schematic's units
# of ng fingers (the RF model depends on ng); wiring capacitors pass unchanged.

proc fail {message} {
    puts stderr "merge_fingers: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: tclsh merge_fingers.tcl EXTRACTED.spice SCHEMATIC.spice"
}
lassign $argv extracted schematic
set channel [open $extracted r]
set text [string map [list "\n+" " "] [read $channel]]
close $channel

# the schematic's fingers per unit for each MOS, by its nets and model as the flat extraction names them
source [file join [file dirname [file dirname [file normalize [info script]]]] measure core.tcl]
set channel [open $schematic r]
set cells [core::read_cells [read $channel]]
close $channel
if {![regexp -line {^\.subckt\s+(\S+)} $text -> top]} {
    fail "$extracted holds no .subckt"
}
if {[catch {core::flatten $cells [string tolower $top]} flat]} {
    fail $flat
}
set ng [dict create]
foreach words $flat {
    if {![regexp {^sg13_(lv|hv)_[np]mos$} [core::model $words]]} continue
    set key [list {*}[core::nodes $words] [core::model $words]]
    set value [core::parameter $words ng]
    if {$value eq ""} {
        fail "[lindex $words 0] of the schematic has no ng"
    }
    if {[dict exists $ng $key] && [dict get $ng $key] != $value} {
        fail "the schematic's MOS on [lrange $key 0 3] have ng of [dict get $ng $key] and $value"
    }
    dict set ng $key $value
}

# FINGERS
set fingers [dict create]
set lines {}
foreach line [split $text \n] {
    set words [regexp -all -inline {\S+} $line]
    set model [lsearch -inline -regexp $words {^sg13_(lv|hv)_(n|p)mos$}]
    if {[string match -nocase x* [lindex $words 0]] && $model ne ""} {
        set index [lsearch -exact $words $model]
        set key [list {*}[lrange $words 1 $index-1] $model]
        set parameters [dict create]
        foreach word [lrange $words $index+1 end] {
            lassign [split $word =] name value
            dict set parameters [string tolower $name] $value
        }
        if {![dict exists $fingers $key]} {
            lappend lines [list device $key]
            dict set fingers $key {}
        }
        dict lappend fingers $key $parameters
        continue
    }
    lappend lines [list text $line]
}

proc microns {value} {
    if {![regexp {^([0-9.eE+-]+)u$} $value -> number]} {
        fail "width $value is not in um"
    }
    return $number
}

# JOINED DEVICES
set count 0
foreach entry $lines {
    lassign $entry kind content
    if {$kind eq "text"} {
        puts $content
        continue
    }
    set group [dict get $fingers $content]
    set first [lindex $group 0]
    if {![dict exists $ng [string tolower $content]]} {
        fail "no MOS of the schematic on [lrange $content 0 3]"
    }
    set unit [dict get $ng [string tolower $content]]
    set width 0.0
    foreach parameters $group {
        foreach name {l rfmode} {
            if {[dict get $parameters $name] ne [dict get $first $name]} {
                fail "fingers on [lrange $content 0 3] differ in $name"
            }
        }
        set width [expr {$width + [microns [dict get $parameters w]]}]
    }
    if {[llength $group] % $unit != 0} {
        fail "[llength $group] fingers on [lrange $content 0 3] are no whole number of $unit-finger units"
    }
    incr count
    # as, ad, ps and pd are left to the model, which takes them from w and ng
    puts [format "Xfingers%d %s w=%.4gu l=%s ng=%d m=%d rfmode=%s pre_layout=0" $count [join $content] \
        [expr {$width * $unit / [llength $group]}] [dict get $first l] $unit [expr {[llength $group] / $unit}] \
        [dict get $first rfmode]]
}
