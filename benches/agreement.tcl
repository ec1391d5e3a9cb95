set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure agreement.tcl]
source [file join $root measure bench.tcl]

# SETTINGS
# The step and the count's timing are the tune deck's, which this bench repeats at each voltage.
set vtunes {0.2 0.375 0.55 0.725 0.9 1.075 1.25 1.425 1.6}
set periods 50

proc fail {message} {
    bench::fail agreement $message
}

bench::start agreement {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD PDK_ROOT}

# CPU TIME
set cpu_start [bench::cpu_seconds]

# TUNE DECK PARAMETERS
set tune_file [file join $root benches tune.sp]
if {[catch {agreement::tune_deck $tune_file} timing]} {
    fail "tune deck: $timing"
}
set bandsplit [dict get $timing bandsplit]
set count_start [dict get $timing tcount]

# TRANSISTOR RUNS
# one run at a tuning voltage in a band, counted over the first periods from the count start
proc run_point {vtune band} {
    global count_start periods root timing
    set name point_b${band}_[string map {. p} $vtune]
    set settings [agreement::point_settings $root $timing $vtune $band]
    set before [bench::cpu_seconds]
    if {[catch {agreement::run_point $name $settings $periods} point]} {
        fail $point
    }
    dict set ::run_cpu $name [expr {[bench::cpu_seconds] - $before}]
    puts stderr [format "agreement: %s, %d periods from %.2f ns, %.1f s of CPU" \
        $name $periods [expr {$count_start * 1e9}] [dict get $::run_cpu $name]]
    return $point
}
set run_cpu [dict create]

# BAND CHOICE
# The band is chosen as the tune bench chooses it, from band-0 counts at the ends of tuning.
set band_ends [dict create]
foreach vtune [list [lindex $vtunes 0] [lindex $vtunes end]] {
    dict set band_ends $vtune [run_point $vtune 0]
}
set band_counts [lmap point [dict values $band_ends] {dict get $point $periods frequency}]
if {[catch {agreement::choose_band {*}$band_counts $bandsplit} band]} {
    fail $band
}
set cpu_band [expr {[bench::cpu_seconds] - $cpu_start}]

# MODEL
# The model is fitted again here, in this run folder, because benches share no results.
set fit_file [file join $root model fit.tcl]
set osdi [file join $root build model tank.osdi]
if {![file isfile $fit_file]} {
    fail "the tank model is not built: [file join model fit.tcl] is missing, so there is no model to compare"
}
set cpu_before_model [bench::cpu_seconds]
if {[catch {
    source $fit_file
    set fit [tank::fit $osdi $band]
    set model [tank::tuning $fit $vtunes]
} message]} {
    fail "tank model: $message"
}
if {[llength $model] != [llength $vtunes]} {
    fail "tank::tuning gave [llength $model] frequencies for [llength $vtunes] tuning voltages"
}
foreach frequency $model {
    if {![string is double -strict $frequency] || [regexp -nocase {n|i} $frequency] || $frequency <= 0} {
        fail "tank::tuning gave '$frequency' among its frequencies"
    }
}
set cpu_model [expr {[bench::cpu_seconds] - $cpu_before_model}]

# TUNE POINTS
# In band 0 the two band-choice runs are the ends of the curve.
set points [lmap vtune $vtunes {
    if {$band == 0 && [dict exists $band_ends $vtune]} {
        dict get $band_ends $vtune
    } else {
        run_point $vtune $band
    }
}]

# INTERVALS
# An interval whose count error is not under 5% of its change stays undecided.
set intervals [lmap low [lrange $points 0 end-1] high [lrange $points 1 end] {
    agreement::interval $low $high
}]

# FIGURES
set transistors [agreement::curve $points]
set decided [lmap interval $intervals {dict get $interval decided}]
if {[catch {
    lassign [agreement::frequency_error $model $transistors] frequency_error frequency_index
    lassign [agreement::kvco_error $model $transistors $decided] kvco_error kvco_index
} message]} {
    fail $message
}
set cpu_minutes [expr {([bench::cpu_seconds] - $cpu_start) / 60.0}]

puts [agreement::band_line $band $band_counts [list [lindex $vtunes 0] [lindex $vtunes end]] $bandsplit]
puts "Tuning curves at $::env(SIGNOFF_CORNER) in band $band, transistors with the extracted core against the tank model:"
foreach vtune $vtunes point $points fm $model ft $transistors {
    puts [format "  vtune %5.3f V  transistors %10.3f MHz (%d periods from %.1f ns)  model %10.3f MHz  difference %8.3f MHz" \
        $vtune [expr {$ft / 1e6}] [agreement::longest $point] [expr {$count_start * 1e9}] \
        [expr {$fm / 1e6}] [expr {($fm - $ft) / 1e6}]]
}
puts "Intervals, each with the change on the transistors and the count's own error on it:"
foreach low [lrange $vtunes 0 end-1] high [lrange $vtunes 1 end] interval $intervals \
        fm_low [lrange $model 0 end-1] fm_high [lrange $model 1 end] {
    set change [dict get $interval change]
    set count_error [dict get $interval error]
    set share [expr {$change == 0.0 ? "inf" : [format %.2f [expr {100.0 * $count_error / abs($change)}]]}]
    puts [format "  %5.3f to %5.3f V  change %10.4f MHz  count error %8.4f MHz (%s %%, %d periods)  model change %10.4f MHz  %s" \
        $low $high [expr {$change / 1e6}] [expr {$count_error / 1e6}] $share [dict get $interval periods] \
        [expr {($fm_high - $fm_low) / 1e6}] [expr {[dict get $interval decided] ? "decided" : "not decided"}]]
}
puts "Free-running transistors against the frequency where their driven run balances the inductor:"
foreach vtune $tank::drive_vtunes balance [dict get $fit balance_ghz] {
    set index [lsearch -real $vtunes $vtune]
    if {$index < 0} {
        fail "the fit drives at $vtune V, which is not a tuning point of this bench"
    }
    set free [expr {[lindex $transistors $index] / 1e9}]
    puts [format "  vtune %5.3f V  free-running %8.3f GHz  driven balance %8.3f GHz  free-running above it by %7.1f MHz" \
        $vtune $free $balance [expr {($free - $balance) * 1e3}]]
}
set undecided [lmap low [lrange $vtunes 0 end-1] high [lrange $vtunes 1 end] flag $decided {
    if {$flag} continue
    string cat $low " to " $high " V"
}]
if {[llength $undecided] > 0} {
    puts "The Kvco error is not decided on [join $undecided {, }], where the count's own error stays at 5% of the change or more, so kvco_error_pct has no value."
}
puts [format "The bench took %.1f minutes of CPU time: %.1f in the band choice, %.1f in the model fit." \
    $cpu_minutes [expr {$cpu_band / 60.0}] [expr {$cpu_model / 60.0}]]
dict for {name seconds} $tank::deck_cpu {
    puts [format "  fit deck %-12s %6.1f s" $name $seconds]
}

puts [format "frequency_error_mhz = %.3f" $frequency_error]
puts [format "frequency_error_vtune = %.3f" [lindex $vtunes $frequency_index]]
if {$kvco_error eq "nan"} {
    puts "kvco_error_pct = nan"
} else {
    puts [format "kvco_error_pct = %.3f" $kvco_error]
    puts [format "kvco_error_vtune = %.4f" [expr {([lindex $vtunes $kvco_index] + [lindex $vtunes $kvco_index+1]) / 2.0}]]
}
puts "band = $band"
puts [format "agreement_cpu_min = %.2f" $cpu_minutes]
