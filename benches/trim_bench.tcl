# ifpass trim bench for signoff: 27 C trim, then the figures at the trimmed code

set root [pwd]
source [file join $root trim ifpass_trim.tcl]
source [file join $root benches trim_backend.tcl]

proc fail {message} {
    puts stderr "trim bench: $message"
    exit 1
}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        fail "$name is not set"
    }
    return $::env($name)
}

# Gain at one frequency of a pairs list, by linear interpolation
proc gain_at {pairs frequency} {
    foreach {f1 g1} [lrange $pairs 0 end-2] {f2 g2} [lrange $pairs 2 end] {
        if {$f2 eq {}} {
            break
        }
        if {$frequency >= $f1 && $frequency <= $f2} {
            return [expr {$g1 + ($g2 - $g1) * ($frequency - $f1) / ($f2 - $f1)}]
        }
    }
    error "[expr {$frequency / 1e6}] MHz is outside the sweep"
}

# -3 dB crossing walking outwards from the peak index
proc crossing {pairs peak_index level direction} {
    set count [expr {[llength $pairs] / 2}]
    for {set index $peak_index} {1} {incr index $direction} {
        set next [expr {$index + $direction}]
        if {$next < 0 || $next >= $count} {
            error "the -3 dB point lies outside the sweep"
        }
        set g1 [lindex $pairs [expr {2 * $index + 1}]]
        set g2 [lindex $pairs [expr {2 * $next + 1}]]
        if {$g2 < $level} {
            set f1 [lindex $pairs [expr {2 * $index}]]
            set f2 [lindex $pairs [expr {2 * $next}]]
            return [expr {$f1 + ($f2 - $f1) * ($level - $g1) / ($g2 - $g1)}]
        }
    }
}

set run_dir [environment SIGNOFF_DIR]
set corner_temp [environment SIGNOFF_TEMP]
::trim_backend::configure -root $root -run_dir $run_dir -header [environment SIGNOFF_HEADER]\
    -netlist [environment SIGNOFF_NETLIST]
cd $run_dir

# Trim at 27 C
if {[catch {::ifpass_trim::trim [::trim_backend::measurer 27]} result]} {
    fail $result
}
set code [dict get $result code]
set f0_trim [dict get $result f0_hz]
puts stderr "trim bench: codes measured [dict get $result codes]"

# Response at the corner's temperature. The 10 kHz grid holds 10.0 MHz exactly.
if {[catch {
    set pairs [::trim_backend::sweep $corner_temp $code 5.0e6 40.0e6 3501]
    set frequencies {}
    set gains {}
    foreach {frequency gain} $pairs {
        lappend frequencies $frequency
        lappend gains $gain
    }
    set peak_index [lsearch -exact -real $gains [tcl::mathfunc::max {*}$gains]]
    set peak [::ifpass_trim::fit_peak [lrange $frequencies [expr {$peak_index - 1}] [expr {$peak_index + 1}]]\
        [lrange $gains [expr {$peak_index - 1}] [expr {$peak_index + 1}]]]
    set gain_db [dict get $peak gain_db]
    set level [expr {$gain_db - 3.0}]
    set bandwidth [expr {[crossing $pairs $peak_index $level 1] - [crossing $pairs $peak_index $level -1]}]
    set rejection [expr {$gain_db - [gain_at $pairs 10.0e6]}]
} message]} {
    fail "response at $corner_temp C: $message"
}

# f0 drift at the ends of the temperature range
set drifts {}
foreach temp {-20 85} {
    if {[catch {::ifpass_trim::measure_f0 [::trim_backend::measurer $temp] $code} f0]} {
        fail "f0 at $temp C: $f0"
    }
    lappend drifts [expr {100.0 * ($f0 / $f0_trim - 1.0)}]
}

puts stderr "trim bench: $::trim_backend::runs ngspice runs"
puts "code = $code"
puts [format "f0_err_pct = %.4f" [expr {100.0 * ($f0_trim / 20.0e6 - 1.0)}]]
puts [format "bw_mhz = %.4f" [expr {$bandwidth / 1e6}]]
puts [format "gain_db = %.4f" $gain_db]
puts [format "rej10_db = %.3f" $rejection]
foreach drift $drifts {
    puts [format "drift_pct = %.4f" $drift]
}
