package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] model chirp.tcl]

file mkdir [file join [file dirname $here] build tests]
configure -tmpdir [file join [file dirname $here] build tests]

# SYNTHETIC CHIRPS
# A 50 ns triangle keeps the tests short. The procs take the half period as an argument.
set start 1e-9
set half 50e-9
set low 76e9
set high 77e9

proc bumps_phase {time bumps} {
    set phase 0.0
    foreach {from size} $bumps {
        set age [expr {$time - $::start}]
        set width [expr {0.5 * $::half}]
        set inside [expr {min(max($age - $from - 0.25 * $::half, 0.0), $width)}]
        set middle [expr {0.5 * $width}]
        set x [expr {$inside - $middle}]
        set phase [expr {$phase + $size * (($x + $middle) - ($x ** 3 + $middle ** 3) / (3 * $middle ** 2))}]
    }
    return $phase
}

# Rising crossings where the phase passes whole cycles, found by fixed-point steps at the mean
# frequency. Each bump is a parabola of the given peak across the middle half of its ramp, with
# from = 0 for the rising ramp and half for the falling one. vtune falls by 0.2 V with the ramp.
proc synthetic {{bumps {}}} {
    set begin [expr {$::start - 0.2e-9}]
    set end [expr {$::start + 2 * $::half + 0.2e-9}]
    set offset [chirp::ideal_phase $begin $::start $::half $::low $::high]
    set last [expr {[chirp::ideal_phase $end $::start $::half $::low $::high] + [bumps_phase $end $bumps]}]
    set crossings {}
    set time $begin
    for {set cycle [expr {int(ceil($offset))}]} {$cycle < $last} {incr cycle} {
        for {set step 0} {$step < 8} {incr step} {
            set phase [expr {[chirp::ideal_phase $time $::start $::half $::low $::high] + [bumps_phase $time $bumps]}]
            set time [expr {$time - ($phase - $cycle) / 76.5e9}]
        }
        set age [expr {$time - $::start}]
        set share [expr {$age <= $::half ? $age / $::half : 2 - $age / $::half}]
        lappend crossings [list $time [expr {1.2 - 0.2 * $share}]]
    }
    return $crossings
}

proc worst_of {crossings} {
    lassign [chirp::worst [chirp::windows $crossings $::start $::half $::low $::high 10]] time frequency ideal deviation
    list [format %.2f [expr {$deviation / 1e6}]] [format %.1f [expr {($time - $::start) * 1e9}]]
}

set linear [synthetic]

# DEVIATION
test deviation-1 {an exactly linear triangle deviates by nothing, the turn included} -body {
    set rows [chirp::windows $linear $start $half $low $high 10]
    set largest 0.0
    foreach row $rows {
        set largest [expr {max($largest, abs([lindex $row 3]))}]
    }
    list [expr {[llength $rows] > 700}] [expr {$largest < 1e3}]
} -result {1 1}

test deviation-2 {a parabola of 4 MHz on the rising ramp peaks at 4 MHz at a quarter of the triangle} -body {
    worst_of [synthetic {0 4e6}]
} -result {4.00 25.0}

test deviation-3 {the larger of two deviations is picked when it comes first} -body {
    worst_of [synthetic [list 0 -5e6 $half 3e6]]
} -result {-5.00 25.0}

test deviation-4 {the larger of two deviations is picked when it comes second} -body {
    worst_of [synthetic [list 0 3e6 $half -5e6]]
} -result {-5.00 75.0}

test deviation-5 {a positive worst beats a smaller negative one} -body {
    worst_of [synthetic [list 0 -3e6 $half 5e6]]
} -result {5.00 75.0}

test deviation-6 {windows stay inside the triangle} -body {
    set rows [chirp::windows $linear $start $half $low $high 10]
    list [expr {[lindex $rows 0 0] > $start}] [expr {[lindex $rows end 0] < $start + 2 * $half}]
} -result {1 1}

test deviation-7 {the start-up before the chirp is not judged} -body {
    set crossings [linsert $linear 0 [list [expr {$start - 2e-9}] 1.2] [list [expr {$start - 1.9e-9}] 1.2]]
    set worst [chirp::worst [chirp::windows $crossings $start $half $low $high 10]]
    expr {abs([lindex $worst 3]) < 1e3}
} -result 1

# GARBLED CROSSINGS
test garbled-1 {a crossing that is not a number fails} -body {
    chirp::windows [lreplace $linear 100 100 {1.2e-9x 1.1}] $start $half $low $high 10
} -returnCodes error -match glob -result {*not a number*}

test garbled-2 {a crossing with a missing field fails} -body {
    chirp::windows [lreplace $linear 100 100 [lindex $linear 100 0]] $start $half $low $high 10
} -returnCodes error -match glob -result {*garbled crossing*}

test garbled-3 {crossing times that do not rise fail} -body {
    chirp::windows [lreplace $linear 100 101 [lindex $linear 101] [lindex $linear 100]] $start $half $low $high 10
} -returnCodes error -match glob -result {*do not rise*}

test garbled-4 {a gap of missing crossings fails} -body {
    chirp::windows [lreplace $linear 100 120] $start $half $low $high 10
} -returnCodes error -match glob -result {*oscillation is lost*}

test garbled-5 {crossings that stop before the triangle ends fail} -body {
    chirp::windows [lrange $linear 0 end-200] $start $half $low $high 10
} -returnCodes error -match glob -result {*do not cover*}

test garbled-6 {no crossings fail} -body {
    chirp::windows {} $start $half $low $high 10
} -returnCodes error -match glob -result {*do not cover*}

test garbled-7 {a crossing table with a garbled line fails} -body {
    set path [makeFile "time vtune\n1e-9 1.1\n2e-9\n" garbled.txt]
    tank::read_table $path {time vtune}
} -returnCodes error -match glob -result {*garbled line*}

# KVCO
test kvco-1 {a linear chirp over a linear ramp of 0.2 V gives 5 GHz/V in every segment} -body {
    set gains [chirp::kvco [chirp::windows $linear $start $half $low $high 10] $start $half 5]
    set values [lmap gain $gains {format %.3f [expr {[lindex $gain 3] / 1e9}]}]
    list [llength $gains] [lsort -unique $values]
} -result {10 5.000}

test kvco-2 {the slope of a parabola over a symmetric segment is its tangent at the mean} -body {
    set rows {}
    foreach index {1 2 3 4 5 6 7 8 9} {
        set vtune [expr {0.1 * $index}]
        lappend rows [list $index [expr {2 + 3 * $vtune + 4 * $vtune ** 2}] 0 0 $vtune]
    }
    lmap value [lindex [chirp::kvco $rows 0 10 1] 0] {format %.4f $value}
} -result {5.0000 0.5000 4.7667 7.0000}

test kvco-3 {a segment with too few windows fails} -body {
    chirp::kvco {{1 2 0 0 0.1} {2 3 0 0 0.2}} 0 10 1
} -returnCodes error -match glob -result {*holds 2 windows*}

# BAND VOLTAGES
set vtunes {0.9 1.0 1.1 1.2}
set curve {77.5e9 77.0e9 76.4e9 75.6e9}

test band-1 {76 GHz lies between 1.1 and 1.2 V} -body {
    format %.4f [lindex [chirp::band_voltage $vtunes $curve 76.0e9] 2]
} -result {1.1500}

test band-2 {a frequency on a point is found once} -body {
    format %.4f [lindex [chirp::band_voltage $vtunes $curve 77.0e9] 2]
} -result {1.0000}

test band-3 {a curve that never reaches the frequency fails} -body {
    chirp::band_voltage $vtunes $curve 80.0e9
} -returnCodes error -match glob -result {*passes 80.000 GHz 0 times}

test band-4 {a curve that passes the frequency twice fails} -body {
    chirp::band_voltage $vtunes {76.5e9 75.5e9 76.5e9 75.5e9} 76.0e9
} -returnCodes error -match glob -result {*passes 76.000 GHz 3 times}

# RAW FILE
# A 10 GHz sine sampled every picosecond for 1 ns, rising through zero at 30, 130 ... 930 ps,
# with vtune ramping from 1.0 V by 0.1 V/ns.
proc raw_file {name {variables {time vd v(vtune)}} {points 1001} {cut 0}} {
    set lines [list "Title: * test" "Date: today" "Plotname: Transient Analysis" "Flags: real" \
        "No. Variables: 3" "No. Points: $points" "Variables:"]
    foreach variable $variables index {0 1 2} {
        lappend lines "\t$index\t$variable\tvoltage"
    }
    lappend lines "Binary:"
    set values {}
    for {set index 0} {$index < 1001} {incr index} {
        set time [expr {$index * 1e-12}]
        lappend values $time [expr {sin(2 * acos(-1) * (10e9 * $time - 0.3))}] [expr {1.0 + 0.1e9 * $time}]
    }
    set data [binary format q* $values]
    set path [file join [temporaryDirectory] $name]
    set channel [open $path wb]
    puts -nonewline $channel "[join $lines \n]\n[string range $data 0 end-$cut]"
    close $channel
    return $path
}

test raw-1 {rising crossings are interpolated and carry the period's mean vtune} -body {
    set crossings [chirp::read_crossings [raw_file sine.raw]]
    list [llength $crossings] [format %.4f [expr {[lindex $crossings 0 0] * 1e12}]] \
        [format %.4f [expr {[lindex $crossings end 0] * 1e12}]] [format %.5f [lindex $crossings 1 1]]
} -result {10 30.0000 930.0000 1.00800}

test raw-2 {a missing raw file fails} -body {
    chirp::read_crossings [file join [temporaryDirectory] absent.raw]
} -returnCodes error -match glob -result {*missing simulation output*}

test raw-3 {a raw file cut inside a point fails} -body {
    chirp::read_crossings [raw_file cut.raw {time vd v(vtune)} 1001 8]
} -returnCodes error -match glob -result {*ends inside a point*}

test raw-4 {a raw file with fewer points than its header fails} -body {
    chirp::read_crossings [raw_file short.raw {time vd v(vtune)} 1002]
} -returnCodes error -match glob -result {*holds 1001 of 1002 points*}

test raw-5 {a raw file of other vectors fails} -body {
    chirp::read_crossings [raw_file other.raw {time v(basep) v(vtune)}]
} -returnCodes error -match glob -result {*not a raw file of time, vd and v(vtune)*}

foreach name {sine.raw cut.raw short.raw other.raw} {
    file delete [file join [temporaryDirectory] $name]
}
cleanupTests
