source [file join [file dirname [file normalize [info script]]] fit.tcl]

namespace eval chirp {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable low 76.0e9
    variable high 77.0e9
    variable half 500e-9
    variable lead 5e-9          ;# hold at the 76 GHz voltage while the model starts
    variable tail 0.2e-9
    variable step 0.07e-12
    variable reference_step 0.05e-12
    variable stretch 20e-9      ;# of the rising ramp, for the step check
    variable step_tolerance 5e6
    variable reltol 1e-5
    variable source_resistance 1e3
    variable periods 10         ;# per frequency window
    variable segments 20        ;# Kvco fits per half of the triangle
    variable coarse {0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6}
    variable fine_step 0.01
    variable tcount 2.5e-9
}

proc chirp::number {value what} {
    if {![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
        error "chirp: $what '$value' is not a number"
    }
    return $value
}

# BAND VOLTAGES
# The tuning voltage where the static curve passes target, by linear interpolation. The curve
# must pass it exactly once.
proc chirp::band_voltage {vtunes frequencies target} {
    if {[llength $vtunes] != [llength $frequencies] || [llength $vtunes] < 2} {
        error "chirp: [llength $vtunes] voltages against [llength $frequencies] frequencies"
    }
    set found {}
    foreach v0 [lrange $vtunes 0 end-1] v1 [lrange $vtunes 1 end] \
        f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] {
        if {($f0 - $target) * ($f1 - $target) > 0 || $f0 == $f1} {
            continue
        }
        if {$f1 == $target && $v1 != [lindex $vtunes end]} {
            continue
        }
        lappend found [list $v0 $v1 [expr {$v0 + ($target - $f0) * ($v1 - $v0) / ($f1 - $f0)}]]
    }
    if {[llength $found] != 1} {
        error [format "chirp: the static curve passes %.3f GHz %d times" [expr {$target / 1e9}] [llength $found]]
    }
    lindex $found 0
}

proc chirp::sweep {from to step} {
    set vtunes {}
    set count [expr {int(round(($to - $from) / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend vtunes [format %.4f [expr {$from + $index * $step}]]
    }
    return $vtunes
}

# STATIC CURVE
# Each point starts from the operating point with a kick, as in the fit's tuning runs, but with
# the chirp's source resistance, step and tolerance, so that the band voltages hold for the chirp.
# The default reltol of 1e-3 leaves a Newton residual of about 18 uA in the stiff varactor
# channels, which the vtune pin then carries as a spurious DC current. 1e-5 removes it.
# The model's vtune pin has no capacitance, so the 1 kohm passes a ripple of about 20 mV at twice
# the carrier, which raises the frequency by about 0.1 GHz at tt. The static points see it too.
proc chirp::circuit {card vdd source} {
    variable source_resistance
    variable reltol
    list $card ".option reltol=$reltol method=trap" "vsupply vdd 0 $vdd" "vtunesource tsource 0 $source" \
        "rtune tsource vtune $source_resistance" \
        {*}[tank::bias_lines $vdd $tank::band] \
        "ntank basep basen emitp emitn vtune vgate vdd 0 tank_fit" \
        "ikick basen basep dc 0 pulse(0 1m 20p 1p 1p 5p)"
}

proc chirp::static_deck {name card osdi vdd vtunes} {
    variable step
    variable tcount
    set stop [expr {$tcount + 0.9e-9}]
    set deck [tank::deck_head "tank model, static tuning points"]
    lappend deck {*}[circuit $card $vdd [lindex $vtunes 0]]
    lappend deck ".control" "pre_osdi $osdi" "save v(basep) v(basen)"
    lappend deck "echo \"vtune frequency first second\" > $name.txt"
    foreach vtune $vtunes {
        lappend deck "alter vtunesource dc = $vtune" "tran $step $stop 0 $step"
        lappend deck "let vd = v(basep) - v(basen)"
        lappend deck "meas tran tstart when vd=0 rise=1 td=$tcount"
        lappend deck "meas tran tmiddle when vd=0 rise=26 td=$tcount"
        lappend deck "meas tran tstop when vd=0 rise=51 td=$tcount"
        lappend deck "let f = 50/(tstop-tstart)" "let first = 25/(tmiddle-tstart)" "let second = 25/(tstop-tmiddle)"
        lappend deck "echo \"$vtune \$&f \$&first \$&second\" >> $name.txt" "destroy"
    }
    lappend deck ".endc" ".end"
    join $deck \n
}

proc chirp::static_curve {name fit vtunes} {
    tank::run_deck $name [static_deck $name [dict get $fit card] [dict get $fit osdi] [dict get $fit vdd] $vtunes]
    tank::checked_frequencies [tank::read_table $name.txt {vtune frequency first second}] $vtunes "chirp static curve"
}

# Coarse curve over the whole tuning range, then a fine sweep across the coarse interval that
# holds each band edge. Returns the two voltages and every static point.
proc chirp::band_voltages {fit} {
    variable coarse
    variable fine_step
    variable low
    variable high
    set points {}
    set frequencies [static_curve static_coarse $fit $coarse]
    foreach vtune $coarse frequency $frequencies {
        lappend points [list $vtune $frequency]
    }
    set voltages {}
    foreach target [list $low $high] name {static_76 static_77} {
        lassign [band_voltage $coarse $frequencies $target] from to
        set fine [sweep [expr {min($from, $to)}] [expr {max($from, $to)}] $fine_step]
        set fine_frequencies [static_curve $name $fit $fine]
        foreach vtune $fine frequency $fine_frequencies {
            lappend points [list $vtune $frequency]
        }
        lappend voltages [lindex [band_voltage $fine $fine_frequencies $target] 2]
    }
    list {*}$voltages [lsort -real -index 0 -unique $points]
}

# CHIRP DECK
# The model starts from its operating point at the 76 GHz voltage, and the source then ramps to
# the 77 GHz voltage and back. The run may stop early for the step check.
proc chirp::deck {card osdi vdd start turn stop step raw} {
    variable lead
    variable half
    set ramp [format "pwl(0 %.6f %g %.6f %g %.6f %g %.6f)" $start $lead $start \
        [expr {$lead + $half}] $turn [expr {$lead + 2 * $half}] $start]
    set deck [tank::deck_head "tank model under a triangular chirp"]
    lappend deck {*}[circuit $card $vdd $ramp]
    lappend deck ".control" "pre_osdi $osdi" "save v(basep) v(basen) v(vtune)"
    lappend deck "tran $step $stop 0 $step" "let vd = v(basep) - v(basen)"
    lappend deck "set filetype=binary" "write $raw vd v(vtune)"
    lappend deck ".endc" ".end"
    join $deck \n
}

# CROSSINGS
# Rising zero crossings of vd from ngspice's binary raw file, each interpolated between its two
# samples, with the mean of v(vtune) over the period that ends there. The file is read in chunks
# because a 1 us run holds several million points.
proc chirp::read_crossings {path} {
    if {![file exists $path]} {
        error "chirp: missing simulation output $path"
    }
    set channel [open $path rb]
    set header {}
    while {[gets $channel line] >= 0} {
        if {$line eq "Binary:"} {
            break
        }
        lappend header $line
    }
    set text [join $header \n]
    if {$line ne "Binary:"
        || ![regexp -line {^Flags: real$} $text]
        || ![regexp -line {^No. Variables: 3$} $text]
        || ![regexp -line {^No. Points: (\d+)$} $text -> count]
        || ![regexp {Variables:\n\s+0\s+time\s+\S+\n\s+1\s+vd\s+\S+\n\s+2\s+v\(vtune\)\s+\S+$} $text]} {
        close $channel
        error "chirp: $path is not a raw file of time, vd and v(vtune)"
    }

    set crossings {}
    set previous ""
    set read 0
    while {![eof $channel]} {
        set data [read $channel [expr {24 * 65536}]]
        if {[string length $data] % 24 != 0} {
            close $channel
            error "chirp: $path ends inside a point"
        }
        binary scan $data q* values
        foreach {time vd vtune} $values {
            if {$previous ne ""} {
                lassign $previous last_time last_vd last_vtune
                if {$time <= $last_time} {
                    close $channel
                    error "chirp: $path: time does not rise at $time s"
                }
                set area [expr {$area + 0.5 * ($vtune + $last_vtune) * ($time - $last_time)}]
                if {$last_vd < 0 && $vd >= 0} {
                    set crossing [expr {$last_time + ($time - $last_time) * $last_vd / ($last_vd - $vd)}]
                    set share [expr {($time - $crossing) / ($time - $last_time)}]
                    set area [expr {$area - $share * 0.5 * ($vtune + $last_vtune) * ($time - $last_time)}]
                    if {[llength $crossings] == 0} {
                        set mean $vtune
                    } else {
                        set mean [expr {$area / ($crossing - [lindex $crossings end 0])}]
                    }
                    lappend crossings [list $crossing $mean]
                    set area [expr {$share * 0.5 * ($vtune + $last_vtune) * ($time - $last_time)}]
                }
            } else {
                set area 0.0
            }
            set previous [list $time $vd $vtune]
            incr read
        }
    }
    close $channel
    if {$read != $count} {
        error "chirp: $path holds $read of $count points"
    }
    return $crossings
}

# IDEAL RAMP
# Phase of the ideal triangle in cycles since start, rising from 76 to 77 GHz over half and back.
proc chirp::ideal_phase {time start half low high} {
    set span [expr {$high - $low}]
    set age [expr {$time - $start}]
    if {$age <= $half} {
        return [expr {$low * $age + 0.5 * $span * $age * $age / $half}]
    }
    set late [expr {$age - $half}]
    expr {$low * $half + 0.5 * $span * $half + $high * $late - 0.5 * $span * $late * $late / $half}
}

# FREQUENCY WINDOWS
# Each window spans a fixed count of periods between start and stop, by default the whole
# triangle. The measured frequency is the count over its length, and it is compared with the
# ideal ramp's mean over the same window, so an exactly linear chirp reads zero even at the turn.
proc chirp::windows {crossings start half low high periods {stop ""}} {
    if {$stop eq ""} {
        set stop [expr {$start + 2 * $half}]
    }
    set previous ""
    foreach crossing $crossings {
        if {[llength $crossing] != 2} {
            error "chirp: garbled crossing '$crossing'"
        }
        lassign $crossing time vtune
        number $time "crossing time"
        number $vtune "tuning voltage"
        if {$previous ne "" && $time <= $previous} {
            error "chirp: crossing times do not rise at $time s"
        }
        set previous $time
    }
    if {[llength $crossings] < 2 || [lindex $crossings 0 0] > $start || [lindex $crossings end 0] < $stop} {
        error "chirp: the crossings do not cover the chirp from [expr {$start * 1e9}] to [expr {$stop * 1e9}] ns"
    }

    # The start-up before the chirp is not judged.
    set first 0
    while {[lindex $crossings $first 0] < $start} {
        incr first
    }
    set last $first
    while {[lindex $crossings $last 0] < $stop} {
        incr last
    }
    for {set index [expr {max($first, 1)}]} {$index <= $last} {incr index} {
        set time [lindex $crossings $index 0]
        set frequency [expr {1.0 / ($time - [lindex $crossings [expr {$index - 1}] 0])}]
        if {$frequency < 0.5 * $low || $frequency > 2.0 * $high} {
            error [format "chirp: a period of %.3f ps at %.3f ns, so the oscillation is lost" \
                [expr {1e12 / $frequency}] [expr {$time * 1e9}]]
        }
    }

    set rows {}
    for {set index $first} {$index + $periods < [llength $crossings]} {incr index $periods} {
        set from [lindex $crossings $index 0]
        set to [lindex $crossings [expr {$index + $periods}] 0]
        if {$to > $stop} {
            break
        }
        set frequency [expr {$periods / ($to - $from)}]
        set ideal [expr {([ideal_phase $to $start $half $low $high] \
            - [ideal_phase $from $start $half $low $high]) / ($to - $from)}]
        set vtune 0.0
        foreach crossing [lrange $crossings [expr {$index + 1}] [expr {$index + $periods}]] {
            set vtune [expr {$vtune + [lindex $crossing 1] / double($periods)}]
        }
        lappend rows [list [expr {0.5 * ($from + $to)}] $frequency $ideal [expr {$frequency - $ideal}] $vtune]
    }
    return $rows
}

# the window of the largest deviation, either sign
proc chirp::worst {rows} {
    if {[llength $rows] == 0} {
        error "chirp: no frequency windows"
    }
    set worst [lindex $rows 0]
    foreach row $rows {
        if {abs([lindex $row 3]) > abs([lindex $worst 3])} {
            set worst $row
        }
    }
    return $worst
}

# KVCO ALONG THE CHIRP
# Least-squares slope of frequency against tuning voltage over each segment of the triangle,
# as a magnitude, with the segment's mean time, voltage and frequency.
proc chirp::kvco {rows start half segments} {
    set length [expr {$half / $segments}]
    set groups {}
    foreach row $rows {
        set index [expr {min(int(floor(([lindex $row 0] - $start) / $length)), 2 * $segments - 1)}]
        dict lappend groups $index $row
    }
    set result {}
    foreach index [lsort -integer [dict keys $groups]] {
        set group [dict get $groups $index]
        if {[llength $group] < 3} {
            error "chirp: segment $index holds [llength $group] windows"
        }
        set count [expr {double([llength $group])}]
        set time 0.0
        set vtune 0.0
        set frequency 0.0
        foreach row $group {
            set time [expr {$time + [lindex $row 0] / $count}]
            set frequency [expr {$frequency + [lindex $row 1] / $count}]
            set vtune [expr {$vtune + [lindex $row 4] / $count}]
        }
        set product 0.0
        set square 0.0
        foreach row $group {
            set product [expr {$product + ([lindex $row 4] - $vtune) * ([lindex $row 1] - $frequency)}]
            set square [expr {$square + ([lindex $row 4] - $vtune) ** 2}]
        }
        if {$square <= 0} {
            error "chirp: the tuning voltage does not move in segment $index"
        }
        lappend result [list $time $vtune $frequency [expr {abs($product / $square)}]]
    }
    return $result
}

# RUN FOLDER
proc chirp::write_rows {path columns rows formats} {
    set lines [list [join $columns " "]]
    foreach row $rows {
        lappend lines [join [lmap value $row format $formats {format $format $value}] " "]
    }
    tank::write_text $path [join $lines \n]
}

proc chirp::spiceinit {} {
    set ::env(PDK) ihp-sg13g2
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] .spiceinit
    set channel [open .spiceinit a]
    puts $channel "set num_threads=1"
    close $channel
}

# STEP CHECK
# The start of the rising ramp at the chirp's step and at the reference step. Returns the mean
# deviation of each from the ideal ramp.
proc chirp::step_check {fit start turn} {
    variable lead
    variable half
    variable low
    variable high
    variable periods
    variable stretch
    variable step
    variable reference_step
    set stop [expr {$lead + $stretch}]
    set means {}
    foreach name {check check_reference} run_step [list $step $reference_step] {
        tank::run_deck $name [deck [dict get $fit card] [dict get $fit osdi] [dict get $fit vdd] \
            $start $turn [expr {$stop + 0.1e-9}] $run_step $name.raw]
        set rows [windows [read_crossings $name.raw] $lead $half $low $high $periods $stop]
        file delete $name.raw
        set sum 0.0
        foreach row $rows {
            set sum [expr {$sum + [lindex $row 3]}]
        }
        lappend means [expr {$sum / [llength $rows]}]
    }
    return $means
}

# RUN
proc chirp::run {fitdir rundir} {
    variable root
    variable low
    variable high
    variable half
    variable lead
    variable tail
    variable step
    variable reference_step
    variable stretch
    variable step_tolerance
    variable periods
    variable segments
    set fitdir [file normalize $fitdir]
    set corner [file tail $fitdir]
    set header [file join $fitdir header.spice]
    set cells [file join $fitdir cells.spice]
    set osdi [file join $root build model tank.osdi]
    foreach path [list [file join $fitdir tank_fit.mod] [file join $fitdir band.txt] $header $cells $osdi] {
        if {![file exists $path]} {
            error "chirp: $path is missing"
        }
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "chirp: PDK_ROOT is not set"
    }
    if {![regexp -line {^\.param vdd=(\S+)$} [tank::read_text $header] -> vdd]} {
        error "chirp: $header sets no vdd"
    }
    array set ::env [list SIGNOFF_CORNER $corner SIGNOFF_HEADER $header SIGNOFF_NETLIST $cells]
    file mkdir $rundir
    cd $rundir
    file delete result.txt
    spiceinit
    set started [clock milliseconds]
    set band [string trim [tank::read_text [file join $fitdir band.txt]]]
    if {$band ni {0 1}} {
        error "chirp: band.txt holds '$band', not 0 or 1"
    }
    set tank::band $band
    set fit [dict create card [string trim [tank::read_text [file join $fitdir tank_fit.mod]]] osdi $osdi vdd $vdd \
        band $band]

    # BAND VOLTAGES
    lassign [band_voltages $fit] start turn points
    write_rows static.txt {vtune frequency} $points {%.4f %.6e}

    # STEP CHECK
    lassign [step_check $fit $start $turn] chosen reference
    set step_error [expr {$chosen - $reference}]
    if {abs($step_error) > $step_tolerance} {
        error [format "chirp: at a %.2f ps step the count is %+.2f MHz off the %.2f ps run" \
            [expr {$step * 1e12}] [expr {$step_error / 1e6}] [expr {$reference_step * 1e12}]]
    }

    # CHIRP
    set ran [clock milliseconds]
    tank::run_deck chirp [deck [dict get $fit card] $osdi $vdd $start $turn \
        [expr {$lead + 2 * $half + $tail}] $step chirp.raw]
    set simulated [expr {([clock milliseconds] - $ran) / 1000.0}]
    write_rows crossings.txt {time vtune} [read_crossings chirp.raw] {%.12e %.6f}
    file delete chirp.raw
    set crossings [tank::read_table crossings.txt {time vtune}]

    # DEVIATION AND KVCO
    set rows [windows $crossings $lead $half $low $high $periods]
    set gains [kvco $rows $lead $half $segments]
    write_rows windows.txt {time_ns frequency_ghz ideal_ghz deviation_mhz vtune} \
        [lmap row $rows {lassign $row time frequency ideal deviation vtune
            list [expr {($time - $lead) * 1e9}] [expr {$frequency / 1e9}] [expr {$ideal / 1e9}] [expr {$deviation / 1e6}] $vtune}] \
        {%.4f %.6f %.6f %.3f %.5f}
    write_rows kvco.txt {time_ns vtune frequency_ghz kvco_ghz_per_v} \
        [lmap gain $gains {lassign $gain time vtune frequency kvco
            list [expr {($time - $lead) * 1e9}] $vtune [expr {$frequency / 1e9}] [expr {$kvco / 1e9}]}] \
        {%.2f %.5f %.4f %.4f}

    # REPORT
    lassign [worst $rows] time frequency ideal deviation
    set up [lmap row $rows {if {[lindex $row 0] <= $lead + $half} {lindex $row 3} else continue}]
    set down [lmap row $rows {if {[lindex $row 0] > $lead + $half} {lindex $row 3} else continue}]
    set kvcos [lmap gain $gains {lindex $gain 3}]
    set smallest [tcl::mathfunc::min {*}$kvcos]
    set largest [tcl::mathfunc::max {*}$kvcos]
    set lines [list "Chirp at $corner, tank model fitted from the extracted core ($fitdir/tank_fit.mod)"]
    lappend lines [format "  vtune at 76.0 GHz         %.4f V" $start]
    lappend lines [format "  vtune at 77.0 GHz         %.4f V" $turn]
    lappend lines [format "  largest deviation         %+.2f MHz, %.3f %% of the band, at %.1f ns (%s)" \
        [expr {$deviation / 1e6}] [expr {100 * abs($deviation) / ($high - $low)}] [expr {($time - $lead) * 1e9}] \
        [expr {$time <= $lead + $half ? "rising" : "falling"}]]
    lappend lines [format "  deviation, rising half    %+.2f to %+.2f MHz" \
        [expr {[tcl::mathfunc::min {*}$up] / 1e6}] [expr {[tcl::mathfunc::max {*}$up] / 1e6}]]
    lappend lines [format "  deviation, falling half   %+.2f to %+.2f MHz" \
        [expr {[tcl::mathfunc::min {*}$down] / 1e6}] [expr {[tcl::mathfunc::max {*}$down] / 1e6}]]
    lappend lines [format "  Kvco along the chirp      %.3f to %.3f GHz/V, ratio %.3f (%d segments of %.0f ns)" \
        [expr {$smallest / 1e9}] [expr {$largest / 1e9}] [expr {$largest / $smallest}] [llength $gains] \
        [expr {$half / $segments * 1e9}]]
    lappend lines [format "  step check                %+.2f MHz at %.2f ps against %.2f ps over the first %.0f ns" \
        [expr {$step_error / 1e6}] [expr {$step * 1e12}] [expr {$reference_step * 1e12}] [expr {$stretch * 1e9}]]
    lappend lines [format "  windows                   %d of %d periods from %d crossings" \
        [llength $rows] $periods [llength $crossings]]
    lappend lines [format "  time of one core          chirp run %.0f s, corner %.0f s" \
        $simulated [expr {([clock milliseconds] - $started) / 1000.0}]]
    set text [join $lines \n]
    tank::write_text result.txt $text
    return $text
}

proc chirp::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh model/chirp.tcl FITDIR RUNDIR"
    }
    puts [run {*}$arguments]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {chirp::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
