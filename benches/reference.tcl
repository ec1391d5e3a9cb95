set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure agreement.tcl]
source [file join $root measure reference.tcl]
source [file join $root measure bench.tcl]

# SETTINGS
set reference_step 50e-15
set check_step 25e-15
set late_start 5.5e-9
set periods 50
set band_low 76.0e9
set band_high 77.0e9

proc fail {message} {
    bench::fail reference $message
}

bench::start reference {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD PDK_ROOT}

# CPU TIME
set cpu_start [bench::cpu_seconds]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# TUNE DECK
if {[catch {agreement::tune_deck [file join $root benches tune.sp]} timing]} {
    fail "tune deck: $timing"
}
set bandsplit [dict get $timing bandsplit]
set ci_step [dict get $timing maxstep]
set count_start [dict get $timing tcount]
set count_stop [expr {$count_start + [dict get $timing count]}]
set late_stop [expr {$late_start + [dict get $timing count]}]

# HEADERS
# The copy of the corner library is written by `make reference`, never by this bench.
set library [file join $root build reference models cornerHBT.lib]
if {![file isfile $library]} {
    fail "$library is missing: run make reference"
}
if {[catch {
    write_text reference_header.spice [reference::header [read_text $::env(SIGNOFF_HEADER)] $library]
} message]} {
    fail $message
}
set headers [dict create reference [file join [pwd] reference_header.spice] ci $::env(SIGNOFF_HEADER)]

# RUNS
# One run at a tuning voltage and band on either header, counted over 50 periods from the tune
# deck's tcount and, for a long run, again from late_start. Every run starts with the tune deck's
# first step, so that only the maximum step differs between the settings.
proc run_point {setting band vtune step stop} {
    global count_start headers late_start periods root ci_step
    set name [format "%s_band%d_%s_%gfs" $setting $band [string map {. p} $vtune] [expr {round($step * 1e15)}]]
    set settings [dict create header [dict get $headers $setting] netlist $::env(SIGNOFF_NETLIST) \
        vco [file join $root cells vco.sp] corner $::env(SIGNOFF_CORNER) vdd $::env(SIGNOFF_VDD) \
        vtune $vtune band $band tstep [format %.6g $ci_step] step [format %.6g $step] \
        start [format %.6g $count_start] stop [format %.6g $stop]]
    file delete -force $name.txt
    write_text $name.sp [reference::deck $name $settings]

    set before [bench::cpu_seconds]
    if {[catch {exec ngspice -b $name.sp >& $name.log} message]} {
        fail "ngspice failed on $name ($message), see [file join [pwd] $name.log]"
    }
    set cpu [expr {[bench::cpu_seconds] - $before}]
    if {[catch {
        agreement::check_log [read_text $name.log]
        set rows [agreement::read_wave $name.txt]
        set result [dict create cpu $cpu early [dict get [agreement::count [agreement::crossings $rows $count_start] $periods] frequency]]
        if {$stop > $late_start} {
            dict set result late [dict get [agreement::count [agreement::crossings $rows $late_start] $periods] frequency]
        }
    } message]} {
        fail "$name: $message"
    }
    puts stderr [format "reference: %s, %.4f GHz from %.1f ns, %.1f s of CPU" \
        $name [expr {[dict get $result early] / 1e9}] [expr {$count_start * 1e9}] $cpu]
    return $result
}

# BAND CHOICE
# The band follows the tune bench's rule on the reference's own band 0 counts.
set top 0.2
set bottom 1.6
set runs [dict create]
foreach vtune [list $top $bottom] {
    dict set runs band0 $vtune [run_point reference 0 $vtune $reference_step $late_stop]
}
set band0_counts [list [dict get $runs band0 $top early] [dict get $runs band0 $bottom early]]
if {[catch {agreement::choose_band {*}$band0_counts $bandsplit} band]} {
    fail $band
}

# BAND-SETTING POINTS
foreach vtune [list $top $bottom] {
    if {$band == 1} {
        dict set runs reference $vtune [run_point reference 1 $vtune $reference_step $late_stop]
    } else {
        dict set runs reference $vtune [dict get $runs band0 $vtune]
    }
    dict set runs check $vtune [run_point reference $band $vtune $check_step $count_stop]
    dict set runs ci $vtune [run_point ci $band $vtune $ci_step $count_stop]
}

# FIGURES
proc mhz {hertz} {
    expr {$hertz / 1e6}
}
set fmax [dict get $runs reference $top early]
set fmin [dict get $runs reference $bottom early]
set top_margin [mhz [expr {$fmax - $band_high}]]
set bottom_margin [mhz [expr {$band_low - $fmin}]]
set check_top [mhz [expr {[dict get $runs check $top early] - $band_high}]]
set check_bottom [mhz [expr {$band_low - [dict get $runs check $bottom early]}]]
set late_top [dict get $runs reference $top late]
set late_bottom [dict get $runs reference $bottom late]
set ci_top_error [mhz [expr {[dict get $runs ci $top early] - $fmax}]]
set ci_bottom_error [mhz [expr {[dict get $runs ci $bottom early] - $fmin}]]
set cpu_minutes [expr {([bench::cpu_seconds] - $cpu_start) / 60.0}]

# REPORT
set corner $::env(SIGNOFF_CORNER)
puts [agreement::band_line $band $band0_counts [list $top $bottom] $bandsplit]
puts "Band $band, 50 periods from [format %.1f [expr {$count_start * 1e9}]] ns unless named:"
foreach vtune [list $top $bottom] {
    puts [format "  vtune %.1f V  reference %.4f GHz  at 25 fs %.4f GHz (%+.1f MHz)  from %.1f ns %.4f GHz (%+.1f MHz)  CI setting %.4f GHz (%+.1f MHz)" \
        $vtune [expr {[dict get $runs reference $vtune early] / 1e9}] \
        [expr {[dict get $runs check $vtune early] / 1e9}] \
        [mhz [expr {[dict get $runs check $vtune early] - [dict get $runs reference $vtune early]}]] \
        [expr {$late_start * 1e9}] [expr {[dict get $runs reference $vtune late] / 1e9}] \
        [mhz [expr {[dict get $runs reference $vtune late] - [dict get $runs reference $vtune early]}]] \
        [expr {[dict get $runs ci $vtune early] / 1e9}] \
        [mhz [expr {[dict get $runs ci $vtune early] - [dict get $runs reference $vtune early]}]]]
}
puts [format "The bench took %.1f minutes of CPU time." $cpu_minutes]

# One row of the table that `make reference` prints.
write_text reference.row [format "| %s | %d | %.1f | %.1f | %.1f | %.1f | %.1f | %.1f | %.1f | %.1f | %.1f |" \
    $corner $band $top_margin $check_top [mhz [expr {$late_top - $band_high}]] \
    $bottom_margin $check_bottom [mhz [expr {$band_low - $late_bottom}]] $ci_top_error $ci_bottom_error $cpu_minutes]

puts "band = $band"
puts [format "top_margin_mhz = %.3f" $top_margin]
puts [format "bottom_margin_mhz = %.3f" $bottom_margin]
puts [format "top_margin_25fs_mhz = %.3f" $check_top]
puts [format "bottom_margin_25fs_mhz = %.3f" $check_bottom]
puts [format "top_step_move_mhz = %.3f" [expr {abs($check_top - $top_margin)}]]
puts [format "bottom_step_move_mhz = %.3f" [expr {abs($check_bottom - $bottom_margin)}]]
puts [format "fmax_late_ghz = %.6f" [expr {$late_top / 1e9}]]
puts [format "fmin_late_ghz = %.6f" [expr {$late_bottom / 1e9}]]
puts [format "ci_top_error_mhz = %.3f" $ci_top_error]
puts [format "ci_bottom_error_mhz = %.3f" $ci_bottom_error]
puts [format "reference_cpu_min = %.2f" $cpu_minutes]
