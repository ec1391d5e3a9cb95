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

# the schematic's fingers per unit, which must be the same for every MOS
set channel [open $schematic r]
set units [regexp -all -inline -nocase {sg13_(?:lv|hv)_[np]mos[^\n]*?\mng=(\d+)} [read $channel]]
close $channel
set ng [lsort -unique [lmap {match value} $units {set value}]]
if {[llength $ng] != 1} {
    fail "the schematic's MOS have ng of [join $ng {, }], not one value"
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
    set width 0.0
    foreach parameters $group {
        foreach name {l rfmode} {
            if {[dict get $parameters $name] ne [dict get $first $name]} {
                fail "fingers on [lrange $content 0 3] differ in $name"
            }
        }
        set width [expr {$width + [microns [dict get $parameters w]]}]
    }
    if {[llength $group] % $ng != 0} {
        fail "[llength $group] fingers on [lrange $content 0 3] are no whole number of $ng-finger units"
    }
    incr count
    # as, ad, ps and pd are left to the model, which takes them from w and ng
    puts [format "Xfingers%d %s w=%.4gu l=%s ng=%d m=%d rfmode=%s pre_layout=0" $count [join $content] \
        [expr {$width * $ng / [llength $group]}] [dict get $first l] $ng [expr {[llength $group] / $ng}] \
        [dict get $first rfmode]]
}
