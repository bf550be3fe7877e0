# tcltest cases for benches/response.tcl

package require tcltest
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. trim ifpass_trim.tcl]
source [file join $here .. .. benches response.tcl]
set cases [file join $here .. cases response]
set scratch [::tcltest::makeDirectory response_scratch]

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

# 0 dB at 20 MHz, falling 1 dB/MHz below and 2 dB/MHz above, so the -3 dB points are
# 17.0 and 21.5 MHz and the centre is sqrt(17.0 * 21.5) = 19.1181 MHz (their mean is 19.25)
proc lopsided {} {
    set pairs {}
    for {set step 0} {$step <= 2000} {incr step} {
        set frequency [expr {10.0e6 + $step * 1.0e4}]
        set offset [expr {($frequency - 20.0e6) / 1e6}]
        lappend pairs $frequency [expr {$offset < 0 ? $offset : -2.0 * $offset}]
    }
    return $pairs
}

# The -3 dB points of the cascade, where each section is 1.5 dB down
proc cascade_edges {f0} {
    set half [expr {sqrt(10**0.15 - 1.0) / (2.0 * 4.3)}]
    return [list [expr {$f0 * (sqrt($half**2 + 1.0) - $half)}] [expr {$f0 * (sqrt($half**2 + 1.0) + $half)}]]
}

proc write_sweep {path pairs} {
    set channel [open $path w]
    foreach {frequency gain} $pairs {
        puts $channel [format "%.15e %.15e" $frequency $gain]
    }
    close $channel
    return $path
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

# -3 dB centre

test centre-cascade {the -3 dB points and their centre of a known cascade, to 100 Hz} -body {
    set results {}
    foreach f0 {20.0e6 19.37e6 23.123e6} {
        lassign [cascade_edges $f0] low high
        set edges [::response::edges [two_sections $f0 -1.5]]
        lappend results [near [dict get $edges f_low_hz] $low 100] [near [dict get $edges f_high_hz] $high 100] \
            [near [dict get $edges centre_hz] $f0 100]
    }
    set results
} -result {1 1 1 1 1 1 1 1 1}

test centre-lopsided {an uneven response gives the geometric centre of its own edges} -body {
    set edges [::response::edges [lopsided]]
    list [near [dict get $edges f_low_hz] 17.0e6 1e3] [near [dict get $edges f_high_hz] 21.5e6 1e3] \
        [near [::response::centre [lopsided]] 19.1181e6 1e3]
} -result {1 1 1}

test centre-figures {the trim bench's f0 is the -3 dB centre, not the peak} -body {
    set result [::response::figures [lopsided] 12.0e6]
    list [near [dict get $result f0_hz] 19.1181e6 1e3] [near [dict get $result peak_hz] 20.0e6 1e4] \
        [near [dict get $result bw_hz] 4.5e6 2e3]
} -result {1 1 1}

test centre-order {the same points ascending and descending give the same centre} -body {
    set up [::response::centre [lopsided]]
    set down [::response::centre [reversed [lopsided]]]
    set from_file [::response::centre [::response::read_file [write_sweep $scratch/descending.txt [reversed [lopsided]]]]]
    list [expr {$up == $down}] [expr {$up == $from_file}]
} -result {1 1}

test file-round-trip {a sweep file reads back as the points written} -body {
    set pairs [two_sections 20.0e6 -1.5]
    near [::response::centre [::response::read_file [write_sweep $scratch/ascending.txt $pairs]]] 20.0e6 100
} -result 1

test file-missing {a sweep file that does not exist fails} -body {
    ::response::read_file [file join $cases none.txt]
} -returnCodes error -match glob -result {*no sweep file*}

test file-garbled {a word in place of a gain fails} -body {
    ::response::read_file [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*'abc' on line 3 of*garbled.txt is not a finite number}

test file-missing-gain {a frequency without its gain fails} -body {
    ::response::read_file [file join $cases missing_gain.txt]
} -returnCodes error -match glob -result {*line 3 of*is not a frequency and a gain*}

test file-empty {an empty sweep file fails} -body {
    ::response::read_file [file join $cases empty.txt]
} -returnCodes error -match glob -result {*empty sweep file*}

test centre-one-sided {a response that never falls 3 dB on one side fails} -body {
    ::response::centre [lrange [lopsided] 0 2201]
} -returnCodes error -match glob -result {*outside the sweep*}

test file-one-point {a file of one point reads back, as the trim's single-point runs write it} -body {
    ::response::read_file [write_sweep $scratch/point.txt {20.5e6 -1.25}]
} -result {20500000.0 -1.25}
