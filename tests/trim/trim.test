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

proc window {centre {passes 1}} {
    set frequencies {}
    for {set pass 0} {$pass < $passes} {incr pass} {
        for {set index -4} {$index <= 4} {incr index} {
            lappend frequencies [expr {$centre + $index * 0.25e6}]
        }
    }
    return $frequencies
}

test fit-window {nine noise-free points 0.25 MHz apart find a known peak to 0.02 %} -body {
    set frequencies [window 20.4e6]
    set fit [::ifpass_trim::fit_peak $frequencies [::synthetic::gains 20.37e6 $frequencies]]
    list [expr {[relative_error [dict get $fit f0_hz] 20.37e6] < 0.0002}] [dict get $fit points]\
        [expr {abs([dict get $fit gain_db]) < 0.05}]
} -result {1 9 1}

test fit-sigma {the stated spread of f0 matches 2000 seeded noisy fits within 10 %} -body {
    set frequencies [window 20.0e6]
    set clean [::synthetic::gains 20.0e6 $frequencies]
    set stated [dict get [::ifpass_trim::fit_peak $frequencies $clean] sigma_per_db]
    ::synthetic::seed 11
    set sum 0.0
    set squares 0.0
    for {set trial 0} {$trial < 2000} {incr trial} {
        set gains [lmap gain $clean {expr {$gain + 0.1 * [::synthetic::normal]}}]
        set x [expr {log([dict get [::ifpass_trim::fit_peak $frequencies $gains] f0_hz] / 20.0e6)}]
        set sum [expr {$sum + $x}]
        set squares [expr {$squares + $x * $x}]
    }
    set seen [expr {sqrt($squares / 2000 - ($sum / 2000) ** 2) / 0.1}]
    list [expr {abs($seen / $stated - 1.0) < 0.1}] [expr {abs($stated - 0.0088) < 0.0005}]
} -result {1 1}

test fit-repeated-same {a frequency listed twice with one value fits as if listed once} -body {
    set frequencies [window 20.2e6]
    set gains [::synthetic::gains 20.2e6 $frequencies]
    set once [::ifpass_trim::fit_peak $frequencies $gains]
    set twice [::ifpass_trim::fit_peak [linsert $frequencies 4 [lindex $frequencies 4]]\
        [linsert $gains 4 [lindex $gains 4]]]
    list [expr {[relative_error [dict get $twice f0_hz] [dict get $once f0_hz]] < 1e-4}]\
        [dict get $twice points] [dict get $twice readings]
} -result {1 9 10}

test fit-repeated-mean {two readings of one frequency count as their mean, in either order} -body {
    set frequencies [window 20.2e6]
    set gains [::synthetic::gains 20.2e6 $frequencies]
    set once [::ifpass_trim::fit_peak $frequencies $gains]
    set answers {}
    foreach sign {1 -1} {
        set split [list [expr {[lindex $gains 6] + $sign * 0.3}] [expr {[lindex $gains 6] - $sign * 0.3}]]
        set fit [::ifpass_trim::fit_peak [linsert $frequencies 6 [lindex $frequencies 6]]\
            [lreplace $gains 6 6 {*}$split]]
        lappend answers [dict get $fit f0_hz]
    }
    # The mean of the pair is the single reading, but it weighs twice as much
    list [expr {[relative_error [lindex $answers 0] [lindex $answers 1]] < 1e-12}]\
        [expr {[relative_error [lindex $answers 0] [dict get $once f0_hz]] < 2e-4}]
} -result {1 1}

test fit-repeated-weight {every point read m times leaves f0 and divides the spread by sqrt(m)} -body {
    set gains1 [::synthetic::gains 20.1e6 [window 20.0e6]]
    set one [::ifpass_trim::fit_peak [window 20.0e6] $gains1]
    set gains16 {}
    for {set pass 0} {$pass < 16} {incr pass} {
        lappend gains16 {*}$gains1
    }
    set sixteen [::ifpass_trim::fit_peak [window 20.0e6 16] $gains16]
    list [expr {[relative_error [dict get $sixteen f0_hz] [dict get $one f0_hz]] < 1e-12}]\
        [format %.4f [expr {[dict get $one sigma_per_db] / [dict get $sixteen sigma_per_db]}]]
} -result {1 4.0000}

test fit-repeated-top {the highest point listed twice fits without an arithmetic error} -body {
    set fit [::ifpass_trim::fit_peak {19.0e6 20.0e6 20.0e6 21.0e6} {-1.0 0.0 0.0 -1.0}]
    list [expr {[relative_error [dict get $fit f0_hz] 20.0e6] < 0.005}] [dict get $fit points]
} -result {1 3}

test fit-residual {the residual counts the scatter within a repeated frequency} -body {
    set frequencies [window 20.0e6 2]
    set gains [::synthetic::gains 20.0e6 $frequencies]
    set gains [lmap gain $gains sign [concat [lrepeat 9 0.1] [lrepeat 9 -0.1]] {expr {$gain + $sign}}]
    set residual [dict get [::ifpass_trim::fit_peak $frequencies $gains] residual_db]
    expr {$residual > 0.105 && $residual < 0.115}
} -result 1

test fit-two-frequencies {a frequency listed twice does not make a third} -body {
    ::ifpass_trim::fit_peak {20.0e6 20.0e6 21.0e6} {0.0 0.0 -1.0}
} -returnCodes error -match glob -result "*needs at least three frequencies, got 2*"

test fit-count {unequal lists fail} -body {
    ::ifpass_trim::fit_peak {19.0e6 20.0e6 21.0e6} {-1.0 0.0}
} -returnCodes error -match glob -result "*got 3 frequencies and 2 gains*"

test fit-garbled {a garbled gain or frequency fails} -body {
    list [catch {::ifpass_trim::fit_peak {19.0e6 20.0e6 21.0e6} {-1.0 x -1.0}} one]\
        [catch {::ifpass_trim::fit_peak {19.0e6 abc 21.0e6} {-1.0 0.0 -1.0}} two]\
        [catch {::ifpass_trim::fit_peak {19.0e6 20.0e6 21.0e6} {-1.0 NaN -1.0}} three]\
        [string match "*not a positive frequency and a finite gain*" $one$two$three]
} -result {1 1 1 1}

test fit-depth {only the points within 2 dB of the highest are fitted} -body {
    set frequencies {17.0e6 18.0e6 19.0e6 19.5e6 20.0e6 20.5e6 21.0e6 22.0e6 23.0e6}
    set fit [::ifpass_trim::fit_peak $frequencies [::synthetic::gains 20.0e6 $frequencies]]
    list [dict get $fit points] [expr {[relative_error [dict get $fit f0_hz] 20.0e6] < 0.001}]
} -result {5 1}

test fit-scatter {readings 0.5 dB apart stop the trim with a scatter error} -body {
    ::ifpass_trim::trim [::synthetic::jagged 21.0e6 0.5]
} -returnCodes error -match glob -result "*readings at code 26 scatter * dB rms about the peak fit, beyond*"

test fit-scatter-pooled {readings 0.2 dB apart pass each fit but fail the pooled check} -body {
    ::ifpass_trim::trim [::synthetic::jagged 21.0e6 0.2]
} -returnCodes error -match glob -result "*readings of this part scatter * dB rms about their peak fits*"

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

# Guard band and repeated readings

test verify-ambiguous {a best code 0.8 % off at the slow end is returned after repeated readings} -body {
    set ::synthetic::calls {}
    set result [::ifpass_trim::trim [::synthetic::filter [::synthetic::untrimmed_for 8 0.008]]]
    set codes [dict get $result codes]
    list [expr {[trim_error $result] <= 0.01}] [dict get $result readings]\
        [expr {[llength $codes] <= 8}] [lrange $codes end-1 end] [expr {[dict get $result code] in {8 9}}]
} -match glob -result {1 25 1 {? ?} 1}

test verify-ambiguous-code {the repeat is taken at the chosen code} -body {
    set result [::ifpass_trim::trim [::synthetic::filter [::synthetic::untrimmed_for 8 -0.0078]]]
    list [lrange [dict get $result codes] end-1 end] [dict get $result readings]
} -result {{8 8} 25}

test verify-beyond {a best code 1.05 % off is refused after repeated readings} -body {
    ::ifpass_trim::trim [::synthetic::filter [::synthetic::untrimmed_for 26 0.0105 0.02232] 0.02232]
} -returnCodes error -match glob -result "*verification failed at code 26 (f0 20.2* MHz, +1.0* % from 20.0 MHz*25 readings a frequency)"

# The bank steps at most 1.55 % a code, so the best code of a part lies at most 0.78 % off, and at
# code 26 a slope of 0.0155 is that step. A best code 0.9 % off needs a step of at least 1.8 %.
test verify-coarse-step {a part half a 1.55 % step off at the coarsest step is returned after repeated readings} -body {
    set result [::ifpass_trim::trim [::synthetic::filter [::synthetic::untrimmed_for 26 0.00775 0.0155] 0.0155]]
    set error [trim_error $result]
    list [dict get $result code] [expr {$error > 0.0072 && $error < 0.0080}] [dict get $result readings]
} -result {27 1 25}

test verify-coarse-0.9 {a best code 0.9 % off at a 1.82 % step is returned after repeated readings} -body {
    set result [::ifpass_trim::trim [::synthetic::filter [::synthetic::untrimmed_for 26 0.009 0.0182] 0.0182]]
    list [dict get $result code] [format %.2f [expr {100.0 * [trim_error $result]}]] [dict get $result readings]
} -result {26 0.90 25}

test verify-guard {the guard band follows the stated repeatability} -setup {
    set saved $::ifpass_trim::repeatability_db
} -body {
    set guards {}
    foreach repeatability {0.1 0.02} {
        set ::ifpass_trim::repeatability_db $repeatability
        lappend guards [dict get [::ifpass_trim::trim [::synthetic::filter 21.7e6]] guard_pct]
    }
    list [expr {[lindex $guards 0] > 0.24 && [lindex $guards 0] < 0.30}]\
        [format %.2f [expr {[lindex $guards 0] / [lindex $guards 1]}]]
} -cleanup {
    set ::ifpass_trim::repeatability_db $saved
} -result {1 5.00}

test verify-small-repeatability {a small stated repeatability accepts the 0.8 % part without a repeat} -setup {
    set saved $::ifpass_trim::repeatability_db
    set ::ifpass_trim::repeatability_db 0.02
} -body {
    set result [::ifpass_trim::trim [::synthetic::filter [::synthetic::untrimmed_for 8 0.008]]]
    list [expr {[trim_error $result] <= 0.01}] [dict get $result readings]
} -cleanup {
    set ::ifpass_trim::repeatability_db $saved
} -result {1 1}

test verify-sweeps {a trim that needs more than max_sweeps sweeps stops} -setup {
    set saved $::ifpass_trim::max_sweeps
    set ::ifpass_trim::max_sweeps 5
} -body {
    ::ifpass_trim::trim [::synthetic::filter [::synthetic::untrimmed_for 8 0.008]]
} -cleanup {
    set ::ifpass_trim::max_sweeps $saved
} -returnCodes error -match glob -result "*would be sweep 6, beyond the 5 allowed*"

test repeat-callback {the repeat lists each frequency 25 times in one call, and that is one sweep} -body {
    set measure [::synthetic::logged [::synthetic::filter [::synthetic::untrimmed_for 8 0.008]]]
    set result [::ifpass_trim::trim $measure]
    set code [dict get $result code]
    set counts [dict create]
    foreach reading [lrange $::synthetic::readings end-224 end] {
        lassign $reading reading_code frequency
        dict incr counts $reading_code,$frequency
    }
    list [dict size $counts] [lsort -unique [dict values $counts]]\
        [lsort -unique [lmap key [dict keys $counts] {lindex [split $key ,] 0}]] [expr {$code == [lindex [dict get $result codes] end]}]
} -match glob -result {9 25 ? 1}
