package require Tcl 8.6

namespace eval hbt_library {}

# COPY OF THE CORNER LIBRARY
# Writes cornerHBT.lib and every card file that it includes into target, with qco = 0 on every
# VBIC model and each include given by its absolute path. The kit's relative include would be
# found through the sourcepath of the kit's .spiceinit and load the kit's own card instead.

# Read and written as Latin-1 so that the cards' own bytes pass unchanged.
proc hbt_library::read_text {path} {
    set channel [open $path r]
    fconfigure $channel -encoding iso8859-1
    set text [read $channel]
    close $channel
    return $text
}

proc hbt_library::write_text {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding iso8859-1
    puts -nonewline $channel $text
    close $channel
}

# qco set to 0 in a card file's text, checked against its count of level 9 models
proc hbt_library::zero_qco {name text} {
    set models [regexp -all -line -nocase {^\+[ \t]*level[ \t]*=[ \t]*9[ \t\r]*$} $text]
    set replaced [regsub -all -line -nocase {^(\+[ \t]*qco[ \t]*=[ \t]*)[^ \t\r\n]+([ \t\r]*)$} $text {\10\2} text]
    if {$models == 0 && [regexp -nocase {\mnpn\M} $text]} {
        error "hbt_library: $name has npn models but none of level 9"
    }
    if {$replaced != $models} {
        error "hbt_library: $name has $models VBIC models and $replaced qco lines"
    }
    return [list $text $models]
}

proc hbt_library::copy {source target} {
    set corner [file join $source cornerHBT.lib]
    if {![file isfile $corner]} {
        error "hbt_library: $corner is missing"
    }
    file mkdir $target
    set target [file normalize $target]

    # INCLUDES
    set text [read_text $corner]
    set names [lsort -unique [lmap {-> name} [regexp -all -inline -line -nocase {^[ \t]*\.include[ \t]+"?([^"\s]+)"?[ \t\r]*$} $text] {
        set name
    }]]
    if {[llength $names] == 0} {
        error "hbt_library: $corner includes no card"
    }
    set models 0
    foreach name $names {
        if {[file pathtype $name] ne "relative" || [file tail $name] ne $name} {
            error "hbt_library: $corner includes '$name', not a file beside it"
        }
        set card [file join $source $name]
        if {![file isfile $card]} {
            error "hbt_library: $card is missing"
        }
        lassign [zero_qco $name [read_text $card]] card_text count
        if {[regexp -line -nocase {^[ \t]*\.(include|lib)[ \t]} $card_text]} {
            error "hbt_library: $name includes further files"
        }
        write_text [file join $target $name] $card_text
        incr models $count
    }
    if {$models == 0} {
        error "hbt_library: no VBIC model in [join $names {, }]"
    }

    # CORNER FILE
    set replaced [regsub -all -line -nocase {^([ \t]*\.include[ \t]+)"?([^"\s]+)"?[ \t\r]*$} $text "\\1$target/\\2" text]
    write_text [file join $target cornerHBT.lib] $text
    list $names $models $replaced
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh hbt_library.tcl KIT_MODELS TARGET"
        exit 2
    }
    if {[catch {hbt_library::copy {*}$argv} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result names models replaced
    puts "qco = 0 on $models VBIC models in [join $names {, }], $replaced includes made absolute, in [lindex $argv 1]"
}
