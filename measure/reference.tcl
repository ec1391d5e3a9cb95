package require Tcl 8.6

namespace eval reference {
    namespace export *
    variable method trap
    variable reltol 1e-5
}

# TUNE DECK PARAMETERS
# The plain value of a .param of the tune deck, as it is written there. A missing parameter is an
# error, because a default here would let the bench and the deck drift apart.
proc reference::deck_parameter {text name} {
    set found ""
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> assignments]} continue
        foreach {-> key value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $assignments] {
            if {[string equal -nocase $key $name]} {
                set found $value
            }
        }
    }
    if {$found eq ""} {
        error "reference: the tune deck sets no $name"
    }
    return $found
}

# bandsplit in Hz from the deck's value in GHz
proc reference::bandsplit {text} {
    set value [deck_parameter $text bandsplit]
    if {![string is double -strict $value] || $value <= 0} {
        error "reference: bandsplit = $value is not a frequency in GHz"
    }
    expr {$value * 1e9}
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
# window only. settings holds header, netlist, vco, corner, vdd, vtune, band (0 or 1), tstep, step,
# start and stop.
proc reference::deck {name settings} {
    dict with settings {}
    set fade "0.5*(1-tanh((time-150p)/10p))"
    set band_level [expr {$band ? $vdd : 0}]
    set lines [list \
        "* reference, $corner, band $band, vtune $vtune V, step $step s" \
        ".include $header" \
        ".include $netlist" \
        ".include $vco" \
        "" \
        "* SUPPLY, REFERENCE AND TUNING" \
        "vsupply supply 0 $vdd" \
        "rsupply supply vdd 0.2" \
        "ireference 0 iref 2.25m" \
        "rreference iref 0 50k" \
        "rtune tsource vtune 1k" \
        "btsource tsource 0 v = $vtune*min(time/50p, 1)" \
        "btune tsource vtune i = v(tsource,vtune)*$fade" \
        "bholdap xdut.xcore.xvaractor_gap 0 i = v(xdut.xcore.xvaractor_gap)*$fade" \
        "bholdan xdut.xcore.xvaractor_gan 0 i = v(xdut.xcore.xvaractor_gan)*$fade" \
        "bholdbp xdut.xcore.xvaractor_gbp xdut.vgate i = v(xdut.xcore.xvaractor_gbp,xdut.vgate)*$fade" \
        "bholdbn xdut.xcore.xvaractor_gbn xdut.vgate i = v(xdut.xcore.xvaractor_gbn,xdut.vgate)*$fade" \
        "" \
        "* BAND" \
        "vband bandsource 0 $band_level" \
        "rband bandsource band 1k" \
        "" \
        "* DUT AND LOADS" \
        "xdut vtune band iref outp outn vdd 0 vco" \
        "rloadp outp 0 50" \
        "rloadn outn 0 50" \
        "" \
        "* KICK" \
        "ikick xdut.basen xdut.basep dc 0 pulse(0 1m 10p 0.5p 0.5p 1.5p)" \
        "" \
        ".control" \
        "save v(xdut.basep) v(xdut.basen)" \
        "tran $tstep $stop 0 $step" \
        "let vdiff = v(xdut.basep) - v(xdut.basen)" \
        "let last = length(time) - 1" \
        "let first = floor(length(time) - mean(time ge $start)*length(time))" \
        "let window_time = time\[first, last\]" \
        "let window_vdiff = vdiff\[first, last\]" \
        "setplot new" \
        "let window_time = tran1.window_time" \
        "let window_vdiff = tran1.window_vdiff" \
        "setscale window_time window_vdiff" \
        "set wr_vecnames" \
        "set wr_singlescale" \
        "set numdgt=15" \
        "wrdata $name.txt window_vdiff" \
        ".endc" \
        ".end"]
    join $lines \n
}
