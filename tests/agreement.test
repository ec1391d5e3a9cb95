package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] measure agreement.tcl]

file mkdir [file join [file dirname $here] build tests]
configure -tmpdir [file join [file dirname $here] build tests]

proc case {name} { file join $::here cases $name }
proc write_case {name text} { makeFile $text $name }

proc mhz {values} { lmap value $values {expr {$value * 1e6}} }

# differential base voltage of a sine, sampled every step from start
proc sine_rows {frequency start step count} {
    set rows {}
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {$start + $k * $step}]
        lappend rows [list $time [expr {sin(2.0 * acos(-1.0) * $frequency * $time + 0.3)}]]
    }
    return $rows
}

# FREQUENCY ERROR
# Model and transistors in MHz, 77000 to 77800 in 100 MHz steps. The worst is 120 MHz, once at
# the first voltage and once at the last, with 40 MHz elsewhere.

set transistors [mhz {77800 77700 77600 77500 77400 77300 77200 77100 77000}]

test frequency-1 {worst at the first voltage} -body {
    set model [mhz {77680 77740 77560 77540 77360 77340 77160 77140 76960}]
    lassign [agreement::frequency_error $model $transistors] worst index
    list [format %.3f $worst] $index
} -result {120.000 0}

test frequency-2 {worst at the last voltage} -body {
    set model [mhz {77760 77740 77560 77540 77360 77340 77160 77140 77120}]
    lassign [agreement::frequency_error $model $transistors] worst index
    list [format %.3f $worst] $index
} -result {120.000 8}

test frequency-3 {a model above and below by the same amount reads alike} -body {
    set above [lindex [agreement::frequency_error [mhz {77830 77700}] [mhz {77800 77700}]] 0]
    set below [lindex [agreement::frequency_error [mhz {77770 77700}] [mhz {77800 77700}]] 0]
    list [format %.3f $above] [format %.3f $below]
} -result {30.000 30.000}

test frequency-4 {curves of different lengths are refused} -body {
    agreement::frequency_error [mhz {77800 77700}] [mhz {77800 77700 77600}]
} -returnCodes error -match glob -result {*curves of 2 and 3 points*}

test frequency-5 {a nan in a curve is refused} -body {
    agreement::frequency_error {77.8e9 nan} [mhz {77800 77700}]
} -returnCodes error -match glob -result {*'nan' is not a frequency*}

# KVCO ERROR
# Transistors change by -100 MHz an interval. A model change of -125 MHz is 25% off; with the
# ratio swapped it would read 20%. A model change of +100 MHz, the sign swapped, is 200% off.

set all_decided {1 1 1 1 1 1 1 1}

test kvco-1 {ratio of model over transistors, worst on the second interval} -body {
    set model [mhz {77800 77690 77565 77465 77365 77265 77165 77065 76965}]
    lassign [agreement::kvco_error $model $transistors $all_decided] worst index
    list [format %.3f $worst] $index
} -result {25.000 1}

test kvco-2 {the same errors in the other order, worst on the seventh interval} -body {
    set model [mhz {77800 77690 77590 77490 77390 77290 77190 77065 76955}]
    lassign [agreement::kvco_error $model $transistors $all_decided] worst index
    list [format %.3f $worst] $index
} -result {25.000 6}

test kvco-3 {a model that tunes the wrong way} -body {
    set model [mhz {77800 77900 77800 77700 77600 77500 77400 77300 77200}]
    lassign [agreement::kvco_error $model $transistors $all_decided] worst index
    list [format %.3f $worst] $index
} -result {200.000 0}

test kvco-4 {a model twice as steep} -body {
    set model [mhz {77800 77600 77400 77200 77000 76800 76600 76400 76200}]
    format %.3f [lindex [agreement::kvco_error $model $transistors $all_decided] 0]
} -result 100.000

test kvco-5 {an undecided interval leaves no value, even beside a large error} -body {
    set model [mhz {77800 77600 77400 77200 77000 76800 76600 76400 76200}]
    agreement::kvco_error $model $transistors {1 1 0 1 1 1 1 1}
} -result {nan 2}

test kvco-6 {one flag an interval} -body {
    agreement::kvco_error $transistors $transistors {1 1 1}
} -returnCodes error -match glob -result {*3 decided flags for 8 intervals*}

# INTERVALS
# Counts in Hz. The change is taken between the longest counts of the two ends, and the error
# is the disagreement of the half counts at the longest count both ends share, plus how far each
# end's longest count moved from that shared count.

# a count whose groups are its two halves, or ten equal groups when they are not given
proc counted {periods frequency first second {groups {}}} {
    if {$groups eq ""} {
        set groups [expr {$periods == 50 ? [list $first $second] : [lrepeat 10 $frequency]}]
    }
    dict create $periods [dict create periods $periods frequency $frequency first $first second $second groups $groups]
}

test interval-1 {a 2 MHz change whose halves agree within 0.05 MHz is decided} -body {
    set low [counted 50 79.41260e9 79.41270e9 79.41250e9]
    set high [counted 50 79.41060e9 79.410725e9 79.410475e9]
    set result [agreement::interval $low $high]
    list [format %.3f [expr {[dict get $result change] / 1e6}]] \
        [format %.3f [expr {[dict get $result error] / 1e6}]] [dict get $result decided]
} -result {-2.000 0.050 1}

test interval-2 {the same change with halves 0.15 MHz apart is not} -body {
    set low [counted 50 79.41260e9 79.41270e9 79.41250e9]
    set high [counted 50 79.41060e9 79.410775e9 79.410425e9]
    set result [agreement::interval $low $high]
    list [format %.3f [expr {[dict get $result error] / 1e6}]] [dict get $result decided]
} -result {0.150 0}

test interval-3 {the sign of a drift that both runs share cancels} -body {
    set low [counted 50 79.41260e9 79.41560e9 79.40960e9]
    set high [counted 50 79.41060e9 79.41360e9 79.40760e9]
    format %.3f [expr {[dict get [agreement::interval $low $high] error] / 1e6}]
} -result 0.000

test interval-4 {a longer count at one end adds its move from the shared count} -body {
    set low [dict merge [counted 50 78.00000e9 78.00010e9 77.99990e9] [counted 250 78.00300e9 78.00300e9 78.00300e9]]
    set high [counted 50 77.50000e9 77.50010e9 77.49990e9]
    set result [agreement::interval $low $high]
    list [format %.3f [expr {[dict get $result change] / 1e6}]] \
        [format %.3f [expr {[dict get $result error] / 1e6}]] [dict get $result periods]
} -result {-503.000 3.000 50}

# Halves that agree exactly over ten groups that scatter by 0.5 MHz either way: the change over
# the groups has a standard deviation of sqrt(8 * 0.25 / 9) = 0.4714 MHz, and twice its standard
# error is 2 * 0.4714 / sqrt(10) = 0.2981 MHz, 14.9% of a 2 MHz change.
test interval-7 {the wander of the groups counts where the halves agree} -body {
    set scatter {0.5 -0.5 0.5 -0.5 0 0 0.5 -0.5 0.5 -0.5}
    set low [counted 250 79.4126e9 79.4126e9 79.4126e9]
    set high [counted 250 79.4106e9 79.4106e9 79.4106e9 [lmap value $scatter {expr {79.4106e9 + $value * 1e6}}]]
    set result [agreement::interval $low $high]
    list [format %.4f [expr {[dict get $result error] / 1e6}]] [dict get $result decided]
} -result {0.2981 0}

# The other order: groups 0.3 MHz above in the first half and below in the second, so the
# halves differ by 0.6 MHz while twice the standard error is 2 * 0.3162 / sqrt(10) = 0.2 MHz.
test interval-8 {the drift of the halves counts where it is the larger} -body {
    set shift {0.3 0.3 0.3 0.3 0.3 -0.3 -0.3 -0.3 -0.3 -0.3}
    set low [counted 250 79.4126e9 79.4126e9 79.4126e9]
    set high [counted 250 79.4106e9 79.4109e9 79.4103e9 [lmap value $shift {expr {79.4106e9 + $value * 1e6}}]]
    set result [agreement::interval $low $high]
    list [format %.4f [expr {[dict get $result error] / 1e6}]] [dict get $result decided]
} -result {0.6000 0}

test interval-5 {ends with no count in common are refused} -body {
    agreement::interval [counted 50 78e9 78e9 78e9] [counted 250 77e9 77e9 77e9]
} -returnCodes error -match glob -result {*no count of the same length*}

test interval-6 {no change is never decided} -body {
    dict get [agreement::interval [counted 50 78e9 78e9 78e9] [counted 50 78e9 78e9 78e9]] decided
} -result 0

test curve-1 {each point from its longest count} -body {
    set low [dict merge [counted 50 78.0e9 78.0e9 78.0e9] [counted 250 78.003e9 78.003e9 78.003e9]]
    set high [counted 50 77.5e9 77.5e9 77.5e9]
    lmap value [agreement::curve [list $low $high]] {format %.1f [expr {$value / 1e6}]}
} -result {78003.0 77500.0}

# COUNTS
test count-1 {a 77.123456789 GHz sine counted over 50 periods} -body {
    set rows [sine_rows 77.123456789e9 5.4e-9 0.05e-12 20000]
    set count [agreement::count [agreement::crossings $rows 5.5e-9] 50]
    list [expr {abs([dict get $count frequency] - 77.123456789e9) < 1e3}] \
        [expr {abs([dict get $count first] - [dict get $count second]) < 1e3}]
} -result {1 1}

test count-4 {ten groups of 25 periods in a count of 250} -body {
    set rows [sine_rows 77e9 5.4e-9 0.05e-12 80000]
    set count [agreement::count [agreement::crossings $rows 5.5e-9] 250]
    list [llength [dict get $count groups]] [expr {abs([lindex [dict get $count groups] end] - 77e9) < 1e4}]
} -result {10 1}

test count-5 {a count that does not split into whole groups is refused} -body {
    agreement::count {} 60
} -returnCodes error -match glob -result {*multiple of 50 periods*}

# 25 periods of 12.5 ps, then 25 of 12.6 ps: 80 GHz, then 79.3651 GHz, 79.6813 GHz over all 50
test count-6 {halves and groups of a count that changes frequency} -body {
    set times {}
    for {set k 0} {$k <= 50} {incr k} {
        lappend times [expr {$k <= 25 ? 5.5e-9 + $k * 12.5e-12 : 5.5e-9 + 25 * 12.5e-12 + ($k - 25) * 12.6e-12}]
    }
    set count [agreement::count $times 50]
    lmap key {frequency first second} {format %.4f [expr {[dict get $count $key] / 1e9}]}
} -result {79.6813 80.0000 79.3651}

test count-2 {a window without 50 periods fails} -body {
    set rows [sine_rows 77e9 5.4e-9 0.05e-12 12000]
    agreement::count [agreement::crossings $rows 5.5e-9] 50
} -returnCodes error -match glob -result {*periods in the window, 50 needed*}

test count-3 {crossings before the start are left out} -body {
    set rows [sine_rows 77e9 5.4e-9 0.05e-12 4000]
    expr {[lindex [agreement::crossings $rows 5.5e-9] 0] >= 5.5e-9}
} -result 1

# WAVEFORM FILES
# 40 rows of a tt run at 0.2 V around one rising crossing, between -21.737 mV at 5.600735 ns and
# +6.516 mV at 5.600775 ns: 40 fs * 21.737 / 28.253 = 30.775 fs after the first
test wave-1 {a recorded window is read and its crossing found} -body {
    set rows [agreement::read_wave [case agreement_wave.txt]]
    set times [agreement::crossings $rows 5.6e-9]
    list [llength $rows] [llength $times] [format %.6e [lindex $times 0]]
} -result {40 1 5.600766e-09}

test wave-2 {a missing file fails} -body {
    agreement::read_wave [case no_such_wave.txt]
} -returnCodes error -match glob -result {*is missing*}

test wave-3 {an empty file fails} -body {
    agreement::read_wave [write_case empty_wave.txt ""]
} -returnCodes error -match glob -result {*holds no waveform*}

test wave-4 {a garbled value fails} -body {
    agreement::read_wave [case agreement_wave_garbled.txt]
} -returnCodes error -match glob -result {*'-1.3O7004206788671e-01' is not a number*}

test wave-5 {a nan fails} -body {
    agreement::read_wave [write_case nan_wave.txt " window_time window_vdiff\n 3.1e-09 0.1\n 3.2e-09 nan\n 3.3e-09 0.2\n"]
} -returnCodes error -match glob -result {*'nan' is not a number*}

test wave-6 {a short row fails} -body {
    agreement::read_wave [write_case short_wave.txt " window_time window_vdiff\n 3.1e-09 0.1\n 3.2e-09\n 3.3e-09 0.2\n"]
} -returnCodes error -match glob -result {*1 values for 2 columns*}

test wave-7 {time that does not rise fails} -body {
    agreement::read_wave [write_case back_wave.txt " window_time window_vdiff\n 3.1e-09 0.1\n 3.3e-09 0.2\n 3.2e-09 0.3\n"]
} -returnCodes error -match glob -result {*does not rise*}

test wave-8 {another header fails} -body {
    agreement::read_wave [write_case header_wave.txt " time v(basep)\n 3.1e-09 0.1\n 3.2e-09 0.2\n 3.3e-09 0.3\n"]
} -returnCodes error -match glob -result {*not window_time window_vdiff*}

# NGSPICE LOGS
test log-1 {a clean log passes} -body {
    agreement::check_log "Circuit: * agreement\nNo. of Data Rows : 126008\n"
} -result {}

test log-2 {a timestep failure fails} -body {
    agreement::check_log [read [open [case agreement_timestep.log]]]
} -returnCodes error -match glob -result {*Timestep too small*}

test log-3 {a failed measure fails} -body {
    agreement::check_log " meas tran t2 when v(a)=0 rise=60 td=5.5n failed!\n"
} -returnCodes error -match glob -result {*failed*}

test log-4 {a singular matrix that gmin stepping cleared passes} -body {
    agreement::check_log "Warning: singular matrix:  check node xdut.basep\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
} -result {}

# DECK
test deck-1 {the deck is the tune point with the window written} -body {
    set text [agreement::deck point [dict create header h.spice netlist n.spice vco vco.sp corner tt \
        vdd 1.8 vtune 0.375 band 0 step 5e-14 start 3.1e-9 stop 4.0e-9]]
    list [string match "\\* agreement, tt, band 0, vtune 0.375 V*" $text] \
        [regexp {tran 5e-14 4.0e-9 0 5e-14} $text] \
        [regexp {btsource tsource 0 v = 0.375\*min} $text] \
        [regexp {ikick xdut.basen xdut.basep dc 0 pulse\(} $text] \
        [regexp {trrandom} $text] \
        [regexp {time ge 3.1e-9} $text] \
        [regexp {wrdata point.txt window_vdiff} $text]
} -result {1 1 1 1 0 1 1}

test deck-2 {the band pin is driven from gnd or from vdd through 1 kohm} -body {
    set settings [dict create header h.spice netlist n.spice vco vco.sp corner tt \
        vdd 1.8 vtune 0.375 step 5e-14 start 3.1e-9 stop 4.0e-9]
    lmap band {0 1} {
        set text [agreement::deck point [dict replace $settings band $band]]
        list [regexp -line {^vband bsource 0 (\S+)$} $text -> level] $level \
            [regexp -line {^rband bsource band 1k$} $text] [regexp -line {^xdut vtune band iref outp outn vdd 0 vco$} $text]
    }
} -result {{1 0 1 1} {1 1.8 1 1}}

test deck-3 {a band other than 0 or 1 fails} -body {
    agreement::deck point [dict create header h.spice netlist n.spice vco vco.sp corner tt \
        vdd 1.8 vtune 0.375 band 2 step 5e-14 start 3.1e-9 stop 4.0e-9]
} -returnCodes error -match glob -result {*band '2'*}

# TUNE DECK TIMING
proc seconds {timing} {
    lmap name {maxstep tcount count} {format %.4g [dict get $timing $name]}
}

test timing-1 {step and count from the tune deck's parameters} -body {
    seconds [agreement::tune_timing "title\n.param vdd=1.8 iref=2.25m\n.PARAM maxstep=0.05p tcount=1.5n count = 0.8n amptol=0.03\n"]
} -result {5e-14 1.5e-09 8e-10}

test timing-2 {plain seconds and a later line} -body {
    seconds [agreement::tune_timing ".param maxstep=5e-14 tcount=2e-9\n* count\n.param count=800p"]
} -result {5e-14 2e-09 8e-10}

test timing-3 {a missing parameter fails} -body {
    agreement::tune_timing ".param maxstep=0.05p count=0.8n"
} -returnCodes error -match glob -result {*sets no tcount*}

test timing-4 {an expression fails} -body {
    agreement::tune_timing ".param maxstep={step/2} tcount=1.5n count=0.8n"
} -returnCodes error -match glob -result {*'{step/2}' is not a SPICE number*}

test timing-5 {a garbled suffix fails} -body {
    agreement::tune_timing ".param maxstep=0.05px tcount=1.5n count=0.8n"
} -returnCodes error -match glob -result {*'0.05px' is not a SPICE number*}

test timing-6 {a commented parameter line is not read} -body {
    agreement::tune_timing "* .param tcount=1.5n\n.param maxstep=0.05p count=0.8n"
} -returnCodes error -match glob -result {*sets no tcount*}

# BAND CHOICE
# Band-0 counts of 76.9 and 78.0 GHz have a mean of 77.45 GHz, above a split of 77.35 GHz, and
# counts of 76.6 and 77.9 GHz a mean of 77.25 GHz, below it.

test band-1 {a mean above the split chooses band 1, in either order} -body {
    list [agreement::choose_band 76.9e9 78.0e9 77.35] [agreement::choose_band 78.0e9 76.9e9 77.35]
} -result {1 1}

test band-2 {a mean below the split keeps band 0, in either order} -body {
    list [agreement::choose_band 76.6e9 77.9e9 77.35] [agreement::choose_band 77.9e9 76.6e9 77.35]
} -result {0 0}

test band-3 {a mean exactly at the split keeps band 0} -body {
    agreement::choose_band 77.0e9 77.7e9 77.35
} -result 0

test band-4 {a count without a value fails} -body {
    agreement::choose_band nan 77.7e9 77.35
} -returnCodes error -match glob -result {*'nan' is not a frequency*}

test bandsplit-1 {the split is read from the tune deck in GHz} -body {
    agreement::tune_bandsplit "title\n.param maxstep=0.1p tcount=2n count=0.8n amptol=0.03\n.param bandsplit=77.35\n"
} -result 77.35

test bandsplit-2 {a tune deck without bandsplit fails} -body {
    agreement::tune_bandsplit "title\n.param maxstep=0.1p tcount=2n count=0.8n amptol=0.03\n"
} -returnCodes error -match glob -result {*sets no bandsplit*}

test bandsplit-4 {an expression for bandsplit fails} -body {
    agreement::tune_bandsplit ".param bandsplit={fsplit/1e9}\n"
} -returnCodes error -match glob -result {*is not a SPICE number*}

test bandsplit-3 {a commented bandsplit is not read} -body {
    agreement::tune_bandsplit "* .param bandsplit=77.35\n.param maxstep=0.1p"
} -returnCodes error -match glob -result {*sets no bandsplit*}

test number-1 {scale suffixes} -body {
    lmap word {1.5n 2MEG 3k 4 .5u 7e-3m} {format %.4g [agreement::spice_number $word]}
} -result {1.5e-09 2e+06 3000 4 5e-07 7e-06}

cleanupTests
