set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model fit.tcl]
source [file join $root measure agreement.tcl]
source [file join $root measure bench.tcl]

set osdi [file join $root build model tank.osdi]
set coarse {0.2 0.375 0.55 0.725 0.9 1.075 1.25 1.425 1.6}
set fine_step 0.02
set band_low 76.0e9
set band_high 77.0e9

proc fail {message} {
    bench::fail model $message
}

proc report_cpu {} {
    puts "CPU by simulation deck, and the whole bench:"
    dict for {name seconds} $tank::deck_cpu {
        puts [format "  %-14s %6.1f s" $name $seconds]
    }
    puts [format "  %-14s %6.1f s" "bench" [bench::cpu_seconds]]
}

bench::start model {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD PDK_ROOT}

# BAND CHOICE
# Band-0 counts of the transistors at the ends of tuning, with the tune deck's step and timing,
# choose the band as the tune bench does.
set started [clock milliseconds]
if {[catch {agreement::tune_deck [file join $root benches tune.sp]} timing]} {
    fail "tune deck: $timing"
}
set bandsplit [dict get $timing bandsplit]
set band_counts {}
foreach vtune [list [lindex $coarse 0] [lindex $coarse end]] {
    set settings [agreement::point_settings $root $timing $vtune 0]
    set name band0_[string map {. p} $vtune]
    set before [bench::cpu_seconds]
    if {[catch {agreement::run_point $name $settings 50} point]} {
        fail $point
    }
    dict set tank::deck_cpu $name [expr {[bench::cpu_seconds] - $before}]
    lappend band_counts [dict get $point 50 frequency]
}
if {[catch {agreement::choose_band {*}$band_counts $bandsplit} band]} {
    fail $band
}
puts [agreement::band_line $band $band_counts [list [lindex $coarse 0] [lindex $coarse end]] $bandsplit]
puts "band = $band"

# FIT
set fit_started [clock milliseconds]
if {[catch {tank::fit $osdi $band} fit]} {
    fail $fit
}
set fitted [expr {([clock milliseconds] - $fit_started) / 1000.0}]

# TUNING CURVE
# The coarse curve finds the band, and a fine sweep across it gives the Kvco of each interval.
if {[catch {tank::tuning $fit $coarse} frequencies]} {
    fail $frequencies
}
puts "Tank model at $::env(SIGNOFF_CORNER) in band $band, fitted from the extracted core's block simulations:"
puts "  model frequency less the transistors' driven balance: [join [lmap vtune $tank::drive_vtunes offset [dict get $fit balance_offsets_mhz] {format {%.1f MHz at %.1f V} $offset $vtune}] {, }]"
foreach vtune $coarse frequency $frequencies {
    puts [format "  vtune %.3f V  f %.3f GHz" $vtune [expr {$frequency / 1e9}]]
}

set inside {}
foreach v0 [lrange $coarse 0 end-1] v1 [lrange $coarse 1 end] \
    f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] {
    if {max($f0, $f1) > $band_low && min($f0, $f1) < $band_high} {
        lappend inside $v0 $v1
    }
}
if {[llength $inside] == 0} {
    puts "The model's curve does not reach 76.0 to 77.0 GHz, so its Kvco ratio there has no value."
    report_cpu
    puts "kvco_ratio = nan"
    exit 0
}
set from [tcl::mathfunc::min {*}$inside]
set to [tcl::mathfunc::max {*}$inside]
set fine {}
for {set index 0} {$from + $index * $fine_step < $to - 1e-9} {incr index} {
    lappend fine [format %.4f [expr {$from + $index * $fine_step}]]
}
lappend fine [format %.4f $to]
if {[catch {tank::tuning $fit $fine} fine_frequencies]} {
    fail $fine_frequencies
}
if {[catch {tank::kvco_ratio $fine $fine_frequencies $band_low $band_high} kvco]} {
    puts "The fine sweep from $from to $to V does not cover the band: $kvco"
    report_cpu
    puts "kvco_ratio = nan"
    exit 0
}

# REPORT
set total [expr {([clock milliseconds] - $started) / 1000.0}]
lassign [dict get $kvco largest] largest largest_vtune largest_frequency
lassign [dict get $kvco smallest] smallest smallest_vtune smallest_frequency
puts [format "Kvco across 76.0 to 77.0 GHz over %d intervals of %.2f V: largest %.2f GHz/V at %.3f V, smallest %.2f GHz/V at %.3f V." \
    [dict get $kvco intervals] $fine_step [expr {$largest / 1e9}] $largest_vtune [expr {$smallest / 1e9}] $smallest_vtune]
puts "Fitted parameters (SI units):"
dict for {name value} [dict get $fit parameters] {
    puts [format "  %-5s %.6g" $name $value]
}
puts "Fit residuals: varactor C [format %.3f [dict get $fit varactor_c_rms_ff]] fF rms,\
 varactor G [format %.3f [dict get $fit varactor_g_rms_ms]] mS rms, emitter network\
 [format %.3f [dict get $fit emitter_rms_ms]] mS rms, oscillation points [format %.3f [dict get $fit oscillation_rms_ff]] fF rms."
dict for {vtune point} [dict get $fit oscillation_points] {
    lassign $point amplitude model_amplitude susceptance
    puts [format "  driven at %.2f V: base amplitude %.3f V (model %.3f V), susceptance off by %+.3f fF" \
        $vtune $amplitude $model_amplitude $susceptance]
}
puts [format "The fit took %.0f s and the whole bench %.0f s of one core." $fitted $total]
report_cpu
puts [format "kvco_ratio = %.4f" [dict get $kvco ratio]]
puts [format "kvco_max_ghz_per_v = %.4f" [expr {$largest / 1e9}]]
puts [format "kvco_min_ghz_per_v = %.4f" [expr {$smallest / 1e9}]]
