package require Tcl 8.6

namespace eval runlog {
    variable points 9
}

proc runlog::read_text {path} {
    if {![file readable $path]} {
        error "runlog: no log at $path, so the bench has not run there"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc runlog::number {value what line} {
    if {![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
        error "runlog: $what is not a number in '$line'"
    }
    return $value
}

# TUNE TABLE
# The tune deck ends with one line per tuning voltage, for example
#   vtune 0.2 V  f 79.4126 GHz  pout 2.7927 dBm  amplitude drift 0.0255 %
# The operating point's own "vtune" row carries no unit and is not one of them.

proc runlog::tune_points {text} {
    variable points
    set rows {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp {^vtune\s+\S+\s+V\M} $line]} continue
        if {![regexp {^vtune (\S+) V  f (\S+) GHz  pout (\S+) dBm  amplitude drift (\S+) %$} $line \
                  -> vtune frequency pout drift]} {
            error "runlog: garbled tuning line '$line'"
        }
        set vtune [number $vtune "the tuning voltage" $line]
        set frequency [number $frequency "the frequency" $line]
        set pout [number $pout "the output power" $line]
        set drift [number $drift "the amplitude drift" $line]
        if {$frequency <= 0} {
            error "runlog: no oscillation in '$line'"
        }
        if {[llength $rows] > 0 && $vtune <= [lindex $rows end 0]} {
            error "runlog: tuning voltages do not rise at '$line'"
        }
        lappend rows [list $vtune $frequency $pout $drift]
    }
    if {[llength $rows] != $points} {
        error "runlog: [llength $rows] tuning lines instead of $points"
    }
    return $rows
}

# Kvco of each interval in GHz/V, as a magnitude, with the interval's mean frequency
proc runlog::kvco {rows} {
    set intervals {}
    foreach first [lrange $rows 0 end-1] second [lrange $rows 1 end] {
        lassign $first v1 f1
        lassign $second v2 f2
        lappend intervals [list [format %.4f [expr {($f1 + $f2) / 2.0}]] \
                               [format %.4f [expr {abs($f2 - $f1) / ($v2 - $v1)}]]]
    }
    return $intervals
}

proc runlog::table {rows} {
    set lines [list [format "%9s %10s %11s %22s" "vtune (V)" "f (GHz)" "pout (dBm)" "Kvco to next (GHz/V)"]]
    set slopes [lmap interval [kvco $rows] {lindex $interval 1}]
    foreach row $rows slope $slopes {
        lassign $row vtune frequency pout
        set kvco -
        if {$slope ne ""} {
            set kvco [format %.2f $slope]
        }
        lappend lines [format "%9.3f %10.3f %11.2f %22s" $vtune $frequency $pout $kvco]
    }
    join $lines \n
}

# START-UP TIMES
# Each supply-step run of the startup deck prints its t90 measure and then
#   start-up at 1.425 V: 0.60081 ns
# The start-up time counts from the supply's 50% point, so t90 minus it is that point.

proc runlog::startup_points {text} {
    set rows {}
    set t90 ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^t90\s+=\s+(\S+)} $line -> value]} {
            set t90 [number $value "t90" $line]
            continue
        }
        if {![string match "start-up at*" $line]} continue
        if {![regexp {^start-up at (\S+) V: (\S+) ns$} $line -> vtune startup]} {
            error "runlog: garbled start-up line '$line'"
        }
        if {$t90 eq ""} {
            error "runlog: no t90 before '$line'"
        }
        set vtune [number $vtune "the tuning voltage" $line]
        set startup [number $startup "the start-up time" $line]
        lappend rows [list $vtune $startup [expr {$t90 * 1e9 - $startup}]]
        set t90 ""
    }
    if {[llength $rows] != 2} {
        error "runlog: [llength $rows] start-up lines instead of 2"
    }
    return $rows
}

# COMMANDS
# table LOG: the tuning curve of one tune run
# curves DIR and kvco DIR: gnuplot blocks, one per corner folder of a tune bench's output
# startup DIR: gnuplot settings for the supply-step waveform of one startup run

proc runlog::corner_blocks {directory corners what} {
    set blocks {}
    foreach corner $corners {
        set rows [tune_points [read_text [file join $directory $corner run.log]]]
        if {$what eq "kvco"} {
            set rows [kvco $rows]
        }
        lappend blocks [join [concat [list $corner] [lmap row $rows {join $row " "}]] \n]
    }
    join $blocks \n\n\n
}

proc runlog::main {arguments} {
    set corners {tt slow_cold slow_hot fast_cold fast_hot}
    lassign $arguments command path
    switch -- $command {
        table {
            puts [table [tune_points [read_text $path]]]
        }
        curves - kvco {
            puts [corner_blocks $path $corners $command]
        }
        startup {
            if {![file readable [file join $path supply_step.txt]]} {
                error "runlog: no supply_step.txt in $path, so the startup bench has not written its waveform"
            }
            set settings {}
            foreach name {nominal weakest} row [startup_points [read_text [file join $path run.log]]] {
                lassign $row vtune startup edge
                lappend settings "${name}_v = $vtune" "${name}_ns = $startup" "${name}_edge_ns = $edge"
            }
            puts [join $settings "; "]
        }
        default {
            error "usage: tclsh runlog.tcl table LOG | curves DIR | kvco DIR | startup DIR"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {runlog::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
