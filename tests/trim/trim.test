# tcltest cases for trim/ifpass_trim.tcl against the synthetic filter

package require tcltest
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. trim ifpass_trim.tcl]
source [file join $here synthetic.tcl]

proc relative_error {value reference} {
    return [expr {abs($value / $reference - 1.0)}]
}

proc trim_error {result} {
    return [relative_error [dict get $result f0_hz] 20.0e6]
}

# Peak finding

test peak-known {a known peak is found to 0.1 %} -body {
    set f0 [::ifpass_trim::measure_f0 [::synthetic::filter 20.37e6] 26]
    expr {[relative_error $f0 20.37e6] < 0.001}
} -result 1

test peak-cell {a peak moved across one coarse grid cell stays within 0.1 % at every step} -body {
    set misses {}
    for {set step 0} {$step <= 40} {incr step} {
        set true_f0 [expr {20.0e6 + $step * 0.025e6}]
        set f0 [::ifpass_trim::measure_f0 [::synthetic::filter $true_f0] 26]
        if {[relative_error $f0 $true_f0] >= 0.001} {
            lappend misses $true_f0 $f0
        }
    }
    set misses
} -result {}

test peak-order {ascending, descending and shuffled points give the same peak} -body {
    set frequencies {}
    for {set index 0} {$index <= 20} {incr index} {
        lappend frequencies [expr {12.0e6 + $index * 1.0e6}]
    }
    lappend frequencies 20.5e6 21.5e6
    set gains [::synthetic::gains 21.13e6 $frequencies]
    set pairs {}
    foreach frequency $frequencies gain $gains {
        lappend pairs [list $frequency $gain]
    }
    set answers {}
    foreach order [list [lsort -real -index 0 $pairs] [lsort -real -decreasing -index 0 $pairs]\
            [lsort -real -index 1 $pairs]] {
        set peak [::ifpass_trim::fit_peak [lmap pair $order {lindex $pair 0}] [lmap pair $order {lindex $pair 1}]]
        lappend answers [format %.6f [expr {[dict get $peak f0_hz] / 1e6}]]
    }
    list [llength [lsort -unique $answers]] [expr {[relative_error [lindex $answers 0] 21.13] < 0.001}]
} -result {1 1}

test peak-edge-low {a peak below the sweep is an edge error} -body {
    ::ifpass_trim::measure_f0 [::synthetic::filter 11.5e6] 26
} -returnCodes error -match glob -result "*peak at the edge of the sweep*"

test peak-edge-high {a peak above the sweep is an edge error} -body {
    ::ifpass_trim::trim [::synthetic::filter 33.0e6]
} -returnCodes error -match glob -result "*peak at the edge of the sweep*"

test peak-edge-fit {fit_peak refuses a highest point at the end of its data} -body {
    ::ifpass_trim::fit_peak {19e6 20e6 21e6} {0.0 -1.0 -2.0}
} -returnCodes error -match glob -result "*peak at the edge*"

# Trim outcome

test trim-exact {f0 exactly 20.0 MHz at code 26 keeps code 26 and still steps 8 codes} -body {
    set result [::ifpass_trim::trim [::synthetic::filter 20.0e6]]
    list [dict get $result code] [expr {abs([lindex [dict get $result codes] 1] - 26) >= 8}]\
        [expr {[trim_error $result] < 0.001}]
} -result {26 1 1}

test trim-high {an untrimmed f0 14 % high trims within 1 % at a code of 4 to 59} -body {
    set result [::ifpass_trim::trim [::synthetic::filter 22.8e6]]
    set code [dict get $result code]
    list [expr {[trim_error $result] <= 0.01}] [expr {$code >= 4 && $code <= 59}]\
        [expr {[lindex [dict get $result codes] 1] >= 34}]
} -result {1 1 1}

test trim-low {an untrimmed f0 14 % low trims within 1 % at a code of 4 to 59} -body {
    set result [::ifpass_trim::trim [::synthetic::filter 17.2e6]]
    set code [dict get $result code]
    list [expr {[trim_error $result] <= 0.01}] [expr {$code >= 4 && $code <= 59}]\
        [expr {[lindex [dict get $result codes] 1] <= 18}]
} -result {1 1 1}

test trim-range {untrimmed f0 from 16 to 25 MHz all trim within 1 %} -body {
    set misses {}
    for {set step 0} {$step <= 36} {incr step} {
        set untrimmed [expr {16.0e6 + $step * 0.25e6}]
        if {[catch {::ifpass_trim::trim [::synthetic::filter $untrimmed]} result]
                || [trim_error $result] > 0.01} {
            lappend misses $untrimmed
        }
    }
    set misses
} -result {}

test trim-result {the result holds code, f0_hz and at most eight codes measured} -body {
    set ::synthetic::calls {}
    set result [::ifpass_trim::trim [::synthetic::filter 21.7e6]]
    set codes [dict get $result codes]
    list [dict exists $result code] [dict exists $result f0_hz] [expr {[llength $codes] <= 8}]\
        [expr {[lindex $codes end] == [dict get $result code]}]\
        [expr {[lsort -integer -unique $::synthetic::calls] eq [lsort -integer -unique $codes]}]
} -result {1 1 1 1 1}

test trim-slope-weak {a slope 0.6 times the design's still trims} -body {
    set result [::ifpass_trim::trim [::synthetic::filter 21.5e6 [expr {0.6 * 0.0124}]]]
    expr {[trim_error $result] <= 0.01}
} -result 1

# Refusals

test slope-equal {equal f0 at two codes stops with a slope error} -body {
    ::ifpass_trim::trim [::synthetic::table {} 21.0e6]
} -returnCodes error -match glob -result "*bad slope*"

test slope-reversed {f0 rising with code stops with a slope error} -body {
    ::ifpass_trim::trim [::synthetic::filter 21.0e6 -0.0124]
} -returnCodes error -match glob -result "*bad slope*"

test slope-small {a slope 0.4 times the design's stops the trim} -body {
    ::ifpass_trim::trim [::synthetic::filter 21.0e6 [expr {0.4 * 0.0124}]]
} -returnCodes error -match glob -result "*bad slope*0.38 times the design*allowed 0.5 to 2.0 times*"

test slope-large {a slope 2.5 times the design's stops the trim} -body {
    ::ifpass_trim::trim [::synthetic::filter 21.0e6 [expr {2.5 * 0.0124}]]
} -returnCodes error -match glob -result "*bad slope*2.38 times the design*"

test code-high {a predicted code above 59 is refused} -body {
    ::ifpass_trim::trim [::synthetic::filter 29.0e6]
} -returnCodes error -match glob -result "*code 6? is outside 4 to 59"

test code-low {a predicted code below 4 is refused} -body {
    ::ifpass_trim::trim [::synthetic::filter 14.0e6]
} -returnCodes error -match glob -result "*code ? is outside 4 to 59"

test verify-drift {a verification sweep 2 % away fails} -body {
    ::ifpass_trim::trim [::synthetic::drifting 21.0e6 0.02]
} -returnCodes error -match glob -result "*verification failed at code*"

# Bad measurements

test measure-missing {a missing point fails with a count error} -body {
    ::ifpass_trim::trim [::synthetic::corrupt 21.0e6 26 5 drop]
} -returnCodes error -match glob -result "*code 26 returned 20 values for 21 frequencies*"

test measure-garbled {a garbled point fails naming its frequency} -body {
    ::ifpass_trim::trim [::synthetic::corrupt 21.0e6 26 5 abc]
} -returnCodes error -match glob -result "*code 26, 17.000 MHz is not a finite number: \"abc\"*"

test measure-nan {NaN fails} -body {
    ::ifpass_trim::trim [::synthetic::corrupt 21.0e6 34 8 NaN]
} -returnCodes error -match glob -result "*code 34, 20.000 MHz is not a finite number: \"NaN\"*"

test measure-inf {Inf fails} -body {
    ::ifpass_trim::trim [::synthetic::corrupt 21.0e6 26 0 -Inf]
} -returnCodes error -match glob -result "*not a finite number: \"-Inf\"*"

test measure-empty-value {an empty value fails} -body {
    ::ifpass_trim::trim [::synthetic::corrupt 21.0e6 26 3 {}]
} -returnCodes error -match glob -result "*not a finite number: \"\"*"

test measure-empty-reply {an empty reply fails with a count error} -body {
    ::ifpass_trim::trim [list apply {{code frequencies} {return {}}}]
} -returnCodes error -match glob -result "*returned 0 values for 21 frequencies*"

test measure-raises {a measurement that raises an error is reported with its code} -body {
    ::ifpass_trim::trim [list apply {{code frequencies} {error "tester timeout"}}]
} -returnCodes error -match glob -result "*measurement at code 26 failed: tester timeout*"
