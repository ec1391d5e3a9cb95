package require Tcl 8.6

namespace eval reference {
    namespace export *
    variable method trap
    variable reltol 1e-5
}

# HEADER
# The signoff header with the HBT corner library taken from the qco = 0 copy and the options of
# the reference setting. A header without either line is refused, so a changed header can't
# quietly leave the kit's card in place.
proc reference::header {text library} {
    variable method
    variable reltol
    set swapped [regsub -all -line -nocase {^([ \t]*\.lib[ \t]+)"?[^"\s]*/cornerHBT\.lib"?([ \t]+[^ \t\r\n]+[ \t\r]*)$} $text "\\1$library\\2" text]
    if {$swapped != 1} {
        error "reference: the header has $swapped cornerHBT.lib lines, not one"
    }
    set options 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.options?\s} $line]} {
            foreach {key value} [list method $method reltol $reltol] {
                if {![regsub -nocase "\\m$key=\\S+" $line "$key=$value" line]} {
                    append line " $key=$value"
                }
            }
            incr options
        }
        lappend lines $line
    }
    if {$options != 1} {
        error "reference: the header has $options .option lines, not one"
    }
    join $lines \n
}

# DECK
# The tune bench's start at one tuning voltage and band, written from the kick on with the count
# window only, as the agreement bench writes it. settings holds header, netlist, vco, corner, vdd,
# vtune, band (0 or 1), tstep, step, start and stop.
proc reference::deck {name settings} {
    agreement::deck $name [dict merge $settings {title reference}]
}
