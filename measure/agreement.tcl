package require Tcl 8.6

namespace eval agreement {
    namespace export *
    variable share 0.05   ;# largest count error, as a share of an interval's change
    variable group 25     ;# periods in a group of a count
}

# DECK
# The transistor run is the tune bench's point: operating point at vtune = 0, the tuning voltage
# ramped in over 50 ps with vtune and the varactor gates held through 1 ohm paths until 150 ps,
# the differential kick at 10 ps, the maximum step of the tune deck. settings holds header,
# netlist, vco, corner, vdd, vtune, band (0 or 1), step (maximum step), start (first time
# written) and stop. The band pin is driven through 1 kohm from gnd or vdd.
#
# Keep the numerics exactly those of the tune bench, so the step and the count's timing are read
# from the tune deck. The counted frequency moves with the step and the tolerance by far more
# than the change of a flat interval.

proc agreement::deck {name settings} {
    set title agreement
    dict with settings {}
    if {$band ni {0 1}} {
        error "agreement: band '$band' is neither 0 nor 1"
    }
    if {![info exists tstep]} {
        set tstep $step
    }
    set fade "0.5*(1-tanh((time-150p)/10p))"
    set lines [list \
        "* $title, $corner, band $band, vtune $vtune V, $stop s" \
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
        "vband bsource 0 [expr {$band ? $vdd : 0}]" \
        "rband bsource band 1k" \
        "btsource tsource 0 v = $vtune*min(time/50p, 1)" \
        "btune tsource vtune i = v(tsource,vtune)*$fade" \
        "bholdap xdut.xcore.xvaractor_gap 0 i = v(xdut.xcore.xvaractor_gap)*$fade" \
        "bholdan xdut.xcore.xvaractor_gan 0 i = v(xdut.xcore.xvaractor_gan)*$fade" \
        "bholdbp xdut.xcore.xvaractor_gbp xdut.vgate i = v(xdut.xcore.xvaractor_gbp,xdut.vgate)*$fade" \
        "bholdbn xdut.xcore.xvaractor_gbn xdut.vgate i = v(xdut.xcore.xvaractor_gbn,xdut.vgate)*$fade" \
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
        "let vdiff = v(xdut.basep) - v(xdut.basen)"]

    lappend lines {*}[window_lines $name $start]
    join $lines \n
}

# The end of a deck whose transient left vdiff: only the counting window from start is written
# to name.txt, at 15 digits. meas rounds its results to 7 digits, which is up to 0.1 MHz on a
# 50-period count at 5.5 ns.
proc agreement::window_lines {name start} {
    list \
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
        ".end"
}

# TUNE DECK PARAMETERS
# maxstep, tcount and count from the .param lines of the tune deck, in seconds, and bandsplit in
# GHz. Each must be a plain number with at most a scale suffix, because an expression would need
# ngspice to evaluate.

proc agreement::spice_number {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} \
            $word -> mantissa suffix]} {
        error "agreement: '$word' is not a SPICE number"
    }
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    expr {$mantissa * $scale}
}

proc agreement::tune_parameters {text names} {
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> assignments]} continue
        foreach {-> name value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $assignments] {
            dict set values [string tolower $name] $value
        }
    }
    set found [dict create]
    foreach name $names {
        if {![dict exists $values $name]} {
            error "agreement: the tune deck sets no $name"
        }
        dict set found $name [spice_number [dict get $values $name]]
    }
    return $found
}

proc agreement::tune_timing {text} {
    tune_parameters $text {maxstep tcount count}
}

proc agreement::tune_bandsplit {text} {
    dict get [tune_parameters $text bandsplit] bandsplit
}

# maxstep, tcount, count and bandsplit from the tune deck at path
proc agreement::tune_deck {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    dict merge [tune_timing $text] [dict create bandsplit [tune_bandsplit $text]]
}

# BAND CHOICE
# As a PLL calibration would: band 1 when the mean of the band-0 counts at 0.2 and 1.6 V lies
# above bandsplit, else band 0. Counts in Hz, bandsplit in GHz.

# The settings of agreement::deck for one transistor run at the tune deck's step and timing, on
# the header and netlist that signoff gives the bench
proc agreement::point_settings {root timing vtune band} {
    set start [dict get $timing tcount]
    dict create header $::env(SIGNOFF_HEADER) netlist $::env(SIGNOFF_NETLIST) \
        vco [file join $root cells vco.sp] corner $::env(SIGNOFF_CORNER) vdd $::env(SIGNOFF_VDD) \
        vtune $vtune band $band step [format %.6g [dict get $timing maxstep]] start [format %.6g $start] \
        stop [format %.6g [expr {$start + [dict get $timing count]}]]
}

# the line that states the band and the counts that chose it, counts in Hz and bandsplit in GHz
proc agreement::band_line {band counts vtunes bandsplit} {
    format "Band %d at %s: band-0 counts %.3f and %.3f GHz at %.1f and %.1f V, mean %.3f GHz against a split of %.3f GHz." \
        $band $::env(SIGNOFF_CORNER) {*}[lmap value $counts {expr {$value / 1e9}}] {*}$vtunes \
        [expr {([tcl::mathop::+ {*}$counts]) / 2e9}] $bandsplit
}

proc agreement::choose_band {low high bandsplit} {
    foreach value [list $low $high $bandsplit] {
        if {![string is double -strict $value] || [regexp -nocase {n|i} $value] || $value <= 0} {
            error "agreement: '$value' is not a frequency for the band choice"
        }
    }
    expr {($low + $high) / 2.0 > $bandsplit * 1e9 ? 1 : 0}
}

# TRANSISTOR POINT
# One run of the deck in the current folder, counted over periods from start. Returns the point,
# a dict of its count keyed by its periods.

proc agreement::run_point {name settings periods} {
    set channel [open $name.sp w]
    puts $channel [deck $name $settings]
    close $channel
    file delete -force $name.txt
    if {[catch {exec ngspice -b $name.sp >& $name.log} message]} {
        error "ngspice failed on $name ($message), see [file join [pwd] $name.log]"
    }
    set channel [open $name.log r]
    set log [read $channel]
    close $channel
    if {[catch {
        check_log $log
        set times [crossings [read_wave $name.txt] [dict get $settings start]]
        set counted [count $times $periods]
    } message]} {
        error "$name: $message"
    }
    dict create $periods $counted
}

# NGSPICE LOG
# Any error, a timestep failure or a failed measure voids the run. A singular matrix met during
# gmin stepping is harmless once the stepping completes after it.

proc agreement::check_log {text} {
    foreach pattern {{\merror\M} {no such} {not available} {timestep too small} {aborted} {failed} {invalid}} {
        if {[regexp -nocase -line "^.*$pattern.*\$" $text line]} {
            error "agreement: ngspice: [string trim $line]"
        }
    }
    set singular [string last "singular" [string tolower $text]]
    if {$singular >= 0 && ![regexp -nocase {stepping completed} [string range $text $singular end]]} {
        error "agreement: ngspice: singular matrix with no completed stepping after it"
    }
}

# WAVEFORM
# wrdata with wr_vecnames and wr_singlescale: a header naming window_time and window_vdiff, then
# rows of two numbers in rising time. Tcl reads nan and inf as doubles, so they are refused.

proc agreement::read_wave {path} {
    if {![file isfile $path]} {
        error "agreement: $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [lmap line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set line
    }]
    if {[llength $lines] < 3} {
        error "agreement: $path holds no waveform"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne {window_time window_vdiff}} {
        error "agreement: $path has the header '$header', not window_time window_vdiff"
    }

    set rows {}
    set previous -Inf
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} {
            error "agreement: $path:$number: [llength $words] values for 2 columns"
        }
        foreach word $words {
            if {![string is double -strict $word] || [regexp -nocase {n|i} $word]} {
                error "agreement: $path:$number: '$word' is not a number"
            }
        }
        lassign $words time value
        if {$time <= $previous} {
            error "agreement: $path:$number: time $time does not rise"
        }
        set previous $time
        lappend rows [list $time $value]
    }
    return $rows
}

# rising zero crossings of the differential base voltage from start on, linearly interpolated
proc agreement::crossings {rows start} {
    set times {}
    foreach first [lrange $rows 0 end-1] second [lrange $rows 1 end] {
        lassign $first t1 v1
        lassign $second t2 v2
        if {!($v1 < 0.0 && $v2 >= 0.0)} continue
        set time [expr {$t1 - $v1 * ($t2 - $t1) / ($v2 - $v1)}]
        if {$time >= $start} {
            lappend times $time
        }
    }
    return $times
}

# COUNT
# frequency over the first periods crossings from start, over each half of them, and over each
# group of 25 periods

proc agreement::count {times periods} {
    variable group
    if {$periods < 2 * $group || $periods % (2 * $group)} {
        error "agreement: a count needs a multiple of [expr {2 * $group}] periods, not $periods"
    }
    if {[llength $times] < $periods + 1} {
        error "agreement: [expr {max([llength $times] - 1, 0)}] periods in the window, $periods needed"
    }
    set half [expr {$periods / 2}]
    set t0 [lindex $times 0]
    set t1 [lindex $times $half]
    set t2 [lindex $times $periods]
    set groups {}
    for {set k 0} {$k < $periods} {incr k $group} {
        lappend groups [expr {$group / ([lindex $times $k+$group] - [lindex $times $k])}]
    }
    dict create periods $periods groups $groups \
        frequency [expr {$periods / ($t2 - $t0)}] \
        first [expr {$half / ($t1 - $t0)}] \
        second [expr {$half / ($t2 - $t1)}]
}

# INTERVALS
# A point is a dict of its counts keyed by their periods. A longer count of a point comes from a
# longer run with the same timing, whose shorter count it also holds.
#
# The count's own error on an interval is judged on two counts of the same length, one at each end.
# Both runs start from the operating point with the same timing, so drift that they share (heating
# of the pair, the varactor gate bias) cancels in the change. What does not cancel shows in two
# ways, and the larger is taken: the change counted in the first halves against the change counted
# in the second halves (drift of one run alone), and twice the standard error of the change over
# the 25-period groups (wander of either run). For a 50-period count both are the difference of
# the two groups. The change itself is taken between the longest counts of the two ends, and where
# an end has a longer count than the shared one, its move from the shared count is added. An
# interval is decided when the error is under share of the change.

proc agreement::longest {point} {
    tcl::mathfunc::max {*}[dict keys $point]
}

proc agreement::interval {low high} {
    variable share
    foreach point [list $low $high] {
        if {[dict size $point] == 0} {
            error "agreement: a point without a count"
        }
        dict for {length counted} $point {
            foreach key {frequency first second groups} {
                if {![dict exists $counted $key]} {
                    error "agreement: a count of $length periods without $key"
                }
            }
        }
    }
    set shared [lmap periods [dict keys $low] {
        if {![dict exists $high $periods]} continue
        set periods
    }]
    if {[llength $shared] == 0} {
        error "agreement: the two ends have no count of the same length"
    }
    set periods [tcl::mathfunc::max {*}$shared]

    set change [expr {[dict get $high [longest $high] frequency] - [dict get $low [longest $low] frequency]}]
    set early [expr {[dict get $high $periods first] - [dict get $low $periods first]}]
    set late [expr {[dict get $high $periods second] - [dict get $low $periods second]}]
    set drift [expr {abs($early - $late)}]

    set changes [lmap fh [dict get $high $periods groups] fl [dict get $low $periods groups] {expr {$fh - $fl}}]
    set number [llength $changes]
    set mean [expr {[tcl::mathop::+ {*}$changes] / $number}]
    set squares 0.0
    foreach value $changes {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set wander [expr {2.0 * sqrt($squares / ($number - 1)) / sqrt($number)}]

    set count_error [expr {max($drift, $wander)}]
    foreach point [list $low $high] {
        set count_error [expr {$count_error + abs([dict get $point [longest $point] frequency] - [dict get $point $periods frequency])}]
    }
    dict create change $change error $count_error periods $periods \
        decided [expr {$count_error < $share * abs($change)}]
}

# the frequency of every point from its longest count
proc agreement::curve {points} {
    lmap point $points {
        dict get $point [longest $point] frequency
    }
}

# WORST CASES
# curves are frequencies in Hz at the same rising tuning voltages. Each proc returns the figure
# and the index of the voltage or interval that sets it.

proc agreement::check_curves {model transistors} {
    if {[llength $model] != [llength $transistors] || [llength $model] < 2} {
        error "agreement: curves of [llength $model] and [llength $transistors] points"
    }
    foreach value [concat $model $transistors] {
        if {![string is double -strict $value] || [regexp -nocase {n|i} $value]} {
            error "agreement: '$value' is not a frequency"
        }
    }
}

proc agreement::frequency_error {model transistors} {
    check_curves $model $transistors
    set worst -1.0
    set index -1
    set i 0
    foreach fm $model ft $transistors {
        set difference [expr {abs($fm - $ft) / 1e6}]
        if {$difference > $worst} {
            set worst $difference
            set index $i
        }
        incr i
    }
    list $worst $index
}

# An undecided interval leaves the figure without a value, and its index is the first such
# interval. Kvco over an interval is the change over the voltage step, which is common to the
# model and the transistors, so the ratio of the changes is the ratio of the Kvco.
proc agreement::kvco_error {model transistors decided} {
    check_curves $model $transistors
    if {[llength $decided] != [llength $model] - 1} {
        error "agreement: [llength $decided] decided flags for [expr {[llength $model] - 1}] intervals"
    }
    set undecided [lsearch -exact $decided 0]
    if {$undecided >= 0} {
        return [list nan $undecided]
    }
    set worst -1.0
    set index -1
    for {set i 0} {$i < [llength $decided]} {incr i} {
        set model_change [expr {[lindex $model $i+1] - [lindex $model $i]}]
        set transistor_change [expr {[lindex $transistors $i+1] - [lindex $transistors $i]}]
        if {$transistor_change == 0.0} {
            error "agreement: interval $i is decided with no change on the transistors"
        }
        set error_pct [expr {abs($model_change / $transistor_change - 1.0) * 100.0}]
        if {$error_pct > $worst} {
            set worst $error_pct
            set index $i
        }
    }
    list $worst $index
}
