package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] measure runlog.tcl]
source $script

file mkdir [file join [file dirname $here] build tests]
configure -tmpdir [file join [file dirname $here] build tests]

proc case_text {name} {
    set channel [open [file join $::here cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

set tune [case_text tune_tt.log]
set startup [case_text startup_tt.log]

# TUNE TABLE
# tune_tt.log is the tt log of the sign-off run, with its operating point's vtune row.
# Kvco from 0.9 to 1.075 V: (78.125 - 76.7868) / 0.175 = 7.6469 GHz/V at 77.4559 GHz.

test tune-1 {nine points, and the operating point row is not one} -body {
    set rows [runlog::tune_points $tune]
    list [llength $rows] [lindex $rows 0 0] [lindex $rows end 0] [lindex $rows 4 1] [lindex $rows 7 2]
} -result {9 0.2 1.6 78.125 2.05953}

test tune-2 {Kvco of an interval at its mean frequency} -body {
    lindex [runlog::kvco [runlog::tune_points $tune]] 4
} -result {77.4559 7.6469}

test tune-3 {Kvco is a magnitude on a rising curve too} -body {
    runlog::kvco {{0.2 76.0 0 0} {0.4 77.0 0 0}}
} -result {{76.5000 5.0000}}

test tune-4 {the table gives each point with the Kvco to the next} -body {
    set lines [split [runlog::table [runlog::tune_points $tune]] \n]
    list [llength $lines] [regexp -inline -all {\S+} [lindex $lines 5]] \
        [regexp -inline -all {\S+} [lindex $lines end]]
} -result {10 {0.900 78.125 2.67 7.65} {1.600 73.375 2.13 -}}

test tune-5 {a garbled frequency fails} -body {
    runlog::tune_points [string map {"f 78.125 GHz" "f 78.1.25 GHz"} $tune]
} -returnCodes error -match glob -result {*frequency is not a number*}

test tune-6 {a garbled line fails} -body {
    runlog::tune_points [string map {"pout 2.44097 dBm" "pout 2.44097"} $tune]
} -returnCodes error -match glob -result {*garbled tuning line*}

test tune-7 {a missing line fails} -body {
    runlog::tune_points [string map {"vtune 1.25 V" "# 1.25 V"} $tune]
} -returnCodes error -match glob -result {*8 tuning lines instead of 9*}

test tune-8 {a log without the table fails} -body {
    runlog::tune_points "vtune                              9.64098e-14\nfmin_ghz = nan\n"
} -returnCodes error -match glob -result {*0 tuning lines instead of 9*}

test tune-9 {tuning voltages out of order fail} -body {
    runlog::tune_points [string map {"vtune 0.375 V" "vtune 0.1 V"} $tune]
} -returnCodes error -match glob -result {*do not rise*}

test tune-10 {a point without oscillation fails} -body {
    runlog::tune_points [string map {"f 79.0665 GHz" "f 0 GHz"} $tune]
} -returnCodes error -match glob -result {*no oscillation*}

test tune-11 {a missing log fails} -body {
    runlog::read_text [file join [temporaryDirectory] nowhere run.log]
} -returnCodes error -match glob -result {*no log at*}

# START-UP
# t90 at 0.639 ns and a start-up of 0.5235 ns put the supply's 50% point at 0.1158 ns.

test startup-1 {start-up times and the supply edge} -body {
    lmap row [runlog::startup_points $startup] {
        lassign $row vtune time edge
        list $vtune $time [format %.4f $edge]
    }
} -result {{0.9 0.523531 0.1158} {1.425 0.60081 0.1158}}

test startup-2 {a start-up line without its t90 fails} -body {
    runlog::startup_points [string map {"t90                 =  7.166137e-10" ""} $startup]
} -returnCodes error -match glob -result {*no t90 before*}

test startup-3 {a garbled start-up line fails} -body {
    runlog::startup_points [string map {"0.60081 ns" "0.60081"} $startup]
} -returnCodes error -match glob -result {*garbled start-up line*}

# COMMAND LINE

test command-1 {make's table exits non-zero on a log without the table} -body {
    set log [makeFile "fmin_ghz = nan\n" empty.log]
    list [catch {exec [info nameofexecutable] $script table $log} message] $message
} -match glob -result {1 {*0 tuning lines instead of 9*}}

test command-2 {make's table from the case} -body {
    set log [makeFile $tune tune.log]
    lindex [split [exec [info nameofexecutable] $script table $log] \n] 1
} -match regexp -result {^\s+0\.200\s+79\.413\s+2\.79\s+0\.01$}

cleanupTests
