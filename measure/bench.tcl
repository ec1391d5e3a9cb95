namespace eval bench {}

# A command bench stops with a message and a non-zero exit, so that signoff fails its rows.
proc bench::fail {name message} {
    puts stderr "$name: $message"
    exit 1
}

# Checks the environment that signoff sets, moves into the run folder and gives ngspice the
# kit's start-up file with one thread a run.
proc bench::start {name variables} {
    foreach variable $variables {
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            fail $name "$variable is not set"
        }
    }
    cd $::env(SIGNOFF_DIR)
    set ::env(PDK) ihp-sg13g2
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] .spiceinit
    set channel [open .spiceinit a]
    puts $channel "set num_threads=1"
    close $channel
}

# CPU seconds of this process and of the children that it has waited for, as exec does: utime,
# stime, cutime and cstime of /proc/self/stat in clock ticks
proc bench::cpu_seconds {} {
    variable clock_ticks
    if {![info exists clock_ticks]} {
        if {[catch {exec getconf CLK_TCK} clock_ticks] || ![string is integer -strict $clock_ticks]} {
            error "no clock tick rate for the CPU time ($clock_ticks)"
        }
    }
    set channel [open /proc/self/stat r]
    set stat [read $channel]
    close $channel
    set fields [split [string trim [string range $stat [string last ")" $stat]+2 end]]]
    expr {double([tcl::mathop::+ {*}[lrange $fields 11 14]]) / $clock_ticks}
}
