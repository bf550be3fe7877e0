# tcltest cases for benches/response.tcl

package require tcltest
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. trim ifpass_trim.tcl]
source [file join $here .. .. benches response.tcl]

# Two sections of Q 4.3 at f0 with a flat gain offset, 10 kHz steps from 5 to 40 MHz
proc two_sections {f0 offset {spur_hz 0}} {
    set pairs {}
    for {set step 0} {$step <= 3500} {incr step} {
        set frequency [expr {5.0e6 + $step * 1.0e4}]
        set x [expr {$frequency / $f0}]
        set gain [expr {$offset - 20.0 * log10(1.0 + 4.3**2 * ($x - 1.0 / $x)**2)}]
        if {$spur_hz && abs($frequency - $spur_hz) < 5e3} {
            set gain [expr {$offset - 1.0}]
        }
        lappend pairs $frequency $gain
    }
    return $pairs
}

proc reversed {pairs} {
    set output {}
    foreach {frequency gain} [lreverse $pairs] {
        lappend output $gain $frequency
    }
    return $output
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# At the 3.0 dB points each section is 1.5 dB down, 1 + Q^2 (x - 1/x)^2 = 10^0.15, so the
# bandwidth is 20 MHz * sqrt(10^0.15 - 1)/4.3 = 2.9874 MHz. At 10 MHz each section is
# 10 log10(1 + 4.3^2 * 1.5^2) = 16.295 dB down.
test known-answer {gain, bandwidth and rejection of a known cascade} -body {
    set result [::response::figures [two_sections 20.0e6 -1.5] 10.0e6]
    list [near [dict get $result gain_db] -1.5 0.01] [near [dict get $result bw_hz] 2.9874e6 5e3] \
        [near [dict get $result rejection_db] 32.59 0.02] [near [dict get $result f0_hz] 20.0e6 2e4]
} -result {1 1 1 1}

test positive-gain {a gain above 0 dB keeps its sign} -body {
    near [dict get [::response::figures [two_sections 21.3e6 +0.8] 10.0e6] gain_db] 0.8 0.01
} -result 1

test descending {the same points in descending order give the same figures} -body {
    set up [::response::figures [two_sections 19.1e6 -2.0 31.0e6] 10.0e6]
    set down [::response::figures [reversed [two_sections 19.1e6 -2.0 31.0e6]] 10.0e6]
    expr {$up eq $down}
} -result 1

test lower-spur {a lower local maximum is not taken for the peak, in either order} -body {
    set pairs [two_sections 19.1e6 -2.0 31.0e6]
    list [near [dict get [::response::figures $pairs 10.0e6] f0_hz] 19.1e6 2e4] \
        [near [dict get [::response::figures [reversed $pairs] 10.0e6] f0_hz] 19.1e6 2e4]
} -result {1 1}

test odd-count {a frequency without its gain fails} -body {
    ::response::figures [lrange [two_sections 20.0e6 0] 0 end-1] 10.0e6
} -returnCodes error -match glob -result {*do not make*}

test garbled {a word in place of a gain fails} -body {
    ::response::figures [lreplace [two_sections 20.0e6 0] 101 101 abc] 10.0e6
} -returnCodes error -match glob -result {*not a finite number*}

test not-finite {NaN in place of a gain fails} -body {
    ::response::figures [lreplace [two_sections 20.0e6 0] 101 101 NaN] 10.0e6
} -returnCodes error -match glob -result {*not a finite number*}

test band-edge {a -3 dB point beyond the sweep fails} -body {
    ::response::figures [lrange [two_sections 20.0e6 0] 0 3201] 10.0e6
} -returnCodes error -match glob -result {*outside the sweep*}

test peak-edge {a peak at the end of the sweep fails} -body {
    ::response::figures [lrange [two_sections 20.0e6 0] 0 3001] 10.0e6
} -returnCodes error -match glob -result {*edge of the sweep*}

test rejection-outside {a rejection frequency outside the sweep fails} -body {
    ::response::figures [two_sections 20.0e6 0] 4.0e6
} -returnCodes error -match glob -result {*outside the sweep*}
