set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure leeson.tcl]
source [file join $root measure core.tcl]
source [file join $root measure agreement.tcl]

# SETTINGS
set vtunes {0.2 0.9 1.6}
set offset 1e6
set reference 2.25e-3
set sweep_start 50e9
set sweep_stop 110e9
set sweep_points 601
set tran_stop 2n
set tran_step 0.1p
set window_delay 1.2n   ;# 25 periods early and 25 late after this

proc fail {message} {
    puts stderr "noise: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set vdd $::env(SIGNOFF_VDD)
set temperature [leeson::kelvin $::env(SIGNOFF_TEMP)]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# DECKS
proc tag {vtune} { string map {. p} v$vtune }

# In a transient the operating point is solved at vtune = 0 and the tuning voltage ramps in over
# 50 ps, while 1 ohm paths hold vtune and the varactor gates until 150 ps, as in the tune bench.
proc tuning_lines {vtune ramp} {
    if {!$ramp} {
        return [list "vtsource tsource 0 $vtune"]
    }
    set fade "0.5*(1-tanh((time-150p)/10p))"
    list "btsource tsource 0 v = $vtune*min(time/50p, 1)" \
        "btune tsource vtune i = v(tsource,vtune)*$fade" \
        "bholdap xdut.xcore.xvaractor_gap 0 i = v(xdut.xcore.xvaractor_gap)*$fade" \
        "bholdan xdut.xcore.xvaractor_gan 0 i = v(xdut.xcore.xvaractor_gan)*$fade" \
        "bholdbp xdut.xcore.xvaractor_gbp xdut.vgate i = v(xdut.xcore.xvaractor_gbp,xdut.vgate)*$fade" \
        "bholdbn xdut.xcore.xvaractor_gbn xdut.vgate i = v(xdut.xcore.xvaractor_gbn,xdut.vgate)*$fade"
}

proc bench_lines {netlist vtune {ramp 0}} {
    global root vdd band
    list \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $netlist" \
        ".include [file join $root cells vco.sp]" \
        "vsupply supply 0 $vdd" \
        "rsupply supply vdd 0.2" \
        "ireference 0 iref $::reference" \
        "rreference iref 0 50k" \
        {*}[tuning_lines $vtune $ramp] \
        "rtune tsource vtune 1k" \
        "xdut vtune band iref outp outn vdd 0 vco" \
        "vband bandsource 0 [expr {$band ? $vdd : 0}]" \
        "rband bandsource band 1k" \
        "rloadp outp 0 50" \
        "rloadn outn 0 50" \
        "iport xdut.basen xdut.basep dc 0 ac 1"
}

proc sweep {} {
    global sweep_points sweep_start sweep_stop
    return "lin $sweep_points $sweep_start $sweep_stop"
}

proc tank_deck {netlist vtune} {
    set name tank_[tag $vtune]
    set deck [list "* tank impedance, $::env(SIGNOFF_CORNER), vtune $vtune V"]
    lappend deck {*}[bench_lines $netlist $vtune]
    lappend deck ".control" "set wr_vecnames" "set wr_singlescale"
    lappend deck "ac [sweep]"
    lappend deck "let zre = real(v(xdut.basep) - v(xdut.basen))"
    lappend deck "let zim = imag(v(xdut.basep) - v(xdut.basen))"
    lappend deck "wrdata $name.txt zre zim"
    lappend deck ".endc" ".end"
    list $name [join $deck \n]
}

proc noise_deck {netlist vtune} {
    set name noise_[tag $vtune]
    set deck [list "* device noise, $::env(SIGNOFF_CORNER), vtune $vtune V"]
    lappend deck {*}[bench_lines $netlist $vtune]
    lappend deck ".control" "set wr_vecnames" "set wr_singlescale"
    lappend deck "noise v(xdut.basep, xdut.basen) iport [sweep]"
    lappend deck "setplot noise1" "wrdata $name.txt inoise_spectrum"
    lappend deck ".endc" ".end"
    list ${name}_deck [join $deck \n]
}

# The kick starts the oscillation once the tuning holds have faded, because ngspice devices are
# silent in transient. It carries 5 fC, about 0.1 V on the tank.
proc carrier_deck {netlist vtune} {
    global tran_step tran_stop window_delay
    set name carrier_[tag $vtune]
    set deck [list "* carrier, $::env(SIGNOFF_CORNER), vtune $vtune V"]
    lappend deck {*}[bench_lines $netlist $vtune 1]
    lappend deck "ikick xdut.basen xdut.basep dc 0 pulse(0 1m 0.4n 1p 1p 5p)"
    lappend deck ".control"
    lappend deck "save v(xdut.basep) v(xdut.basen)"
    lappend deck "tran $tran_step $tran_stop 0 $tran_step"
    lappend deck "let vdiff = v(xdut.basep) - v(xdut.basen)"
    foreach crossing {tstart tmiddle tstop} {
        lappend deck "let $crossing = 0"
    }
    lappend deck "meas tran tstart when vdiff=0 rise=1 td=$window_delay"
    lappend deck "meas tran tmiddle when vdiff=0 rise=26 td=$window_delay"
    lappend deck "meas tran tstop when vdiff=0 rise=51 td=$window_delay"
    lappend deck "let frequency = 0" "let early = 0" "let late = 0"
    lappend deck "if tstop > tmiddle and tmiddle > tstart and tstart > 0"
    lappend deck "  let frequency = 50 / (tstop - tstart)"
    lappend deck "  let vcos = vdiff * cos(2 * pi * frequency * time)"
    lappend deck "  let vsin = vdiff * sin(2 * pi * frequency * time)"
    foreach {half from to} {early tstart tmiddle late tmiddle tstop} {
        lappend deck "  meas tran ${half}cos integ vcos from=$from to=$to"
        lappend deck "  meas tran ${half}sin integ vsin from=$from to=$to"
        lappend deck "  let $half = 2 * sqrt(${half}cos^2 + ${half}sin^2) / ($to - $from)"
    }
    lappend deck "end"
    lappend deck "echo \"frequency early late\" > $name.txt"
    lappend deck "echo \"\$&frequency \$&early \$&late\" >> $name.txt"
    lappend deck ".endc" ".end"
    list ${name}_deck [join $deck \n]
}

proc run_deck {name text} {
    set channel [open $name.sp w]
    puts $channel $text
    close $channel
    if {[catch {exec ngspice -b $name.sp >& $name.log} message]} {
        fail "ngspice failed on $name ($message), see [file join [pwd] $name.log]"
    }
    set log [read_text $name.log]
    foreach pattern {{\merror\M} {no such} {not available} {timestep too small} {failed}} {
        if {[regexp -nocase -line "^.*$pattern.*\$" $log line]} {
            fail "ngspice on $name: $line"
        }
    }

    # A singular matrix met during gmin stepping is harmless once the stepping completes after it.
    set singular [string last "singular" [string tolower $log]]
    if {$singular >= 0 && ![regexp -nocase {stepping completed} [string range $log $singular end]]} {
        fail "ngspice on $name: singular matrix with no completed stepping after it"
    }
}

# RUN
cd $::env(SIGNOFF_DIR)
set ::env(PDK) ihp-sg13g2
file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] .spiceinit
set channel [open .spiceinit a]
puts $channel "set num_threads=1"
close $channel

# tank without the pair's gain
# For the tank's Q the pair's collectors are tied to their own emitters at RF by 1 nF and fed
# from vdd through a 1 uH choke. The collector current then circulates inside each transistor,
# so the negative resistance is gone while the bias, the junction capacitances and rb stay.
if {[catch {core::fold_pair [read_text $::env(SIGNOFF_NETLIST)]} folded]} {
    fail $folded
}
lassign $folded text halves
puts stderr "noise: $halves halves of the pair folded"
set channel [open folded.spice w]
puts $channel $text
close $channel

# BAND CHOICE
# the carriers at the ends of tuning in band 0 choose the band, as the tune bench's counts do
if {[catch {dict get [agreement::tune_deck [file join $root benches tune.sp]] bandsplit} bandsplit]} {
    fail "tune deck: $bandsplit"
}
set band 0
set ends [list [lindex $vtunes 0] [lindex $vtunes end]]
set counts {}
foreach vtune $ends {
    file delete -force carrier_[tag $vtune].txt
    run_deck {*}[carrier_deck $::env(SIGNOFF_NETLIST) $vtune]
    if {[catch {leeson::read_carrier carrier_[tag $vtune].txt} carrier]} {
        fail $carrier
    }
    lappend counts [dict get $carrier frequency]
}
if {[catch {agreement::choose_band {*}$counts $bandsplit} band]} {
    fail $band
}
puts stderr [format "noise: band %d from band-0 carriers of %.3f and %.3f GHz" $band \
    {*}[lmap count $counts {expr {$count / 1e9}}]]

foreach vtune $vtunes {
    file delete -force tank_[tag $vtune].txt noise_[tag $vtune].txt
    run_deck {*}[tank_deck [file join [pwd] folded.spice] $vtune]
    run_deck {*}[noise_deck $::env(SIGNOFF_NETLIST) $vtune]
    if {$band == 1 || $vtune ni $ends} {
        file delete -force carrier_[tag $vtune].txt
        run_deck {*}[carrier_deck $::env(SIGNOFF_NETLIST) $vtune]
    }
}

# FIGURES
set estimates {}
set points {}
set growing {}
foreach vtune $vtunes {
    if {[catch {
        set tank [leeson::resonance [leeson::read_columns tank_[tag $vtune].txt {frequency zre zim}]]
        set noise [leeson::read_columns noise_[tag $vtune].txt {frequency inoise_spectrum}]
        set carrier [leeson::read_carrier carrier_[tag $vtune].txt]
        set density [leeson::interpolate $noise [dict get $tank frequency]]
    } message]} {
        fail $message
    }
    set resistance [dict get $tank resistance]
    set quality [dict get $tank quality]
    set factor [leeson::noise_factor $density $resistance $temperature]
    # A carrier still growing at the end of the run is taken as it stands, which understates
    # its power and so overstates the phase noise. One that decays is refused.
    set amplitude [dict get $carrier late]
    set growth [expr {[dict get $carrier late] / [dict get $carrier early] - 1.0}]
    if {$growth < -0.05} {
        fail [format "vtune %.2f V: amplitude falls by %.1f%% across the window" $vtune [expr {-100 * $growth}]]
    }
    if {$growth > 0.05} {
        lappend growing $vtune
    }
    set power [leeson::carrier_power $amplitude $resistance]
    set estimate [leeson::phase_noise $power $quality [dict get $tank frequency] $offset $factor $temperature]
    lappend estimates $estimate
    lappend points [dict create vtune $vtune tank_ghz [expr {[dict get $tank frequency] / 1e9}] \
        carrier_ghz [expr {[dict get $carrier frequency] / 1e9}] q_loaded $quality \
        tank_ohm $resistance noise_factor $factor amplitude_v $amplitude \
        carrier_dbm [expr {10 * log10($power / 1e-3)}] pn_dbc $estimate]
}

foreach point $points {
    dict with point {
        puts stderr [format "vtune %.2f V  tank %6.2f GHz  carrier %6.2f GHz  Q %5.2f  R %6.1f ohm  F %6.2f  A %5.3f V  P %6.2f dBm  L(1 MHz) %7.2f dBc/Hz" \
            $vtune $tank_ghz $carrier_ghz $q_loaded $tank_ohm $noise_factor $amplitude_v $carrier_dbm $pn_dbc]
    }
}

lassign [leeson::worst $estimates] index worst
set point [lindex $points $index]
puts "Phase noise is an estimate by Leeson's formula at vtune [join $vtunes {, }] V, because ngspice has no periodic noise analysis and its devices are silent in transient."
puts "Flicker noise upconversion is not included."
if {[llength $growing] > 0} {
    puts "At vtune [join $growing {, }] V the amplitude was still growing after $tran_stop, so the estimate there is pessimistic."
}
puts "noise_band = $band"
puts [format "pn_1mhz_dbc = %.2f" $worst]
foreach name {vtune q_loaded noise_factor carrier_dbm carrier_ghz} {
    puts [format "pn_%s = %.4g" $name [dict get $point $name]]
}
