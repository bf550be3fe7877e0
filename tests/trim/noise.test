# tcltest cases for trim/ifpass_trim.tcl with seeded measurement noise

package require tcltest
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. trim ifpass_trim.tcl]
source [file join $here synthetic.tcl]

# Trims every part at every seed. Returns the counts and the parts whose returned code is
# more than 1 % off in truth, as {untrimmed slope seed code true_f0}.
proc noisy_trims {parts seeds sigma} {
    set counts [dict create returned 0 refused 0 repeated 0]
    set wrong {}
    foreach part $parts {
        lassign $part untrimmed slope
        foreach seed $seeds {
            ::synthetic::seed $seed
            if {[catch {::ifpass_trim::trim [::synthetic::noisy $untrimmed $sigma $slope]} result]} {
                dict incr counts refused
                continue
            }
            dict incr counts returned
            if {[dict get $result readings] > 1} {
                dict incr counts repeated
            }
            set code [dict get $result code]
            set true_f0 [::synthetic::f0 $untrimmed $slope $code]
            if {abs($true_f0 / 20.0e6 - 1.0) > 0.01} {
                lappend wrong [list $untrimmed $slope $seed $code $true_f0]
            }
        }
    }
    return [list $counts $wrong]
}

proc report {name counts} {
    puts [format "%s: %d returned (%d after repeated readings), %d refused" $name\
        [dict get $counts returned] [dict get $counts repeated] [dict get $counts refused]]
}

proc range_parts {slope} {
    set parts {}
    for {set step 0} {$step <= 18} {incr step} {
        lappend parts [list [expr {16.0e6 + $step * 0.5e6}] $slope]
    }
    return $parts
}

proc seeds {count} {
    set seeds {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        lappend seeds $seed
    }
    return $seeds
}

# At the stated repeatability

test noise-stated {at 0.1 dB every returned code is within 1 % in truth, and most parts trim} -body {
    lassign [noisy_trims [range_parts 0.0124] [seeds 10] 0.1] counts wrong
    report "noise-stated, design slope" $counts
    list $wrong [expr {[dict get $counts refused] < [dict get $counts returned]}]
} -result {{} 1}

test noise-stated-slopes {at 0.1 dB slopes of 0.6 and 1.8 times the design's return no code beyond 1 %} -body {
    set parts [concat [range_parts [expr {0.6 * 0.0124}]] [range_parts [expr {1.8 * 0.0124}]]]
    lassign [noisy_trims $parts [seeds 10] 0.1] counts wrong
    report "noise-stated, slopes 0.6 and 1.8" $counts
    set wrong
} -result {}

test noise-slow-end {a best code 0.75 to 0.8 % off at the slow end is returned at 0.1 dB} -body {
    set parts {}
    foreach offset {0.0075 0.0078 0.008 -0.0075 -0.0078 -0.008} {
        lappend parts [list [::synthetic::untrimmed_for 8 $offset] 0.0124]
    }
    lassign [noisy_trims $parts [seeds 20] 0.1] counts wrong
    report "noise-slow-end" $counts
    list $wrong [dict get $counts refused] [expr {[dict get $counts repeated] > 0}]
} -result {{} 0 1}

test noise-edge-part {a best code 1.05 % off is never returned at 0.1 dB} -body {
    set slope [expr {1.8 * 0.0124}]
    set parts [list [list [::synthetic::untrimmed_for 26 0.0105 $slope] $slope]\
        [list [::synthetic::untrimmed_for 27 -0.0105 $slope] $slope]]
    lassign [noisy_trims $parts [seeds 20] 0.1] counts wrong
    report "noise-edge-part" $counts
    dict get $counts returned
} -result 0

# Well beyond the stated repeatability

test noise-beyond {at 0.4 dB no returned code is beyond 1 % in truth, and most parts are refused} -body {
    set parts [concat [range_parts 0.0124] [range_parts [expr {1.8 * 0.0124}]]]
    lassign [noisy_trims $parts [seeds 5] 0.4] counts wrong
    report "noise-beyond" $counts
    list $wrong [expr {[dict get $counts refused] > 0.9 * ([dict get $counts refused] + [dict get $counts returned])}]
} -result {{} 1}

test noise-beyond-message {readings at 0.6 dB are refused for their scatter} -body {
    ::synthetic::seed 3
    ::ifpass_trim::trim [::synthetic::noisy 21.0e6 0.6]
} -returnCodes error -match glob -result "*scatter*beyond*repeatability of 0.100 dB allows"

test noise-beyond-stated {readings at 0.4 dB pass when 0.4 dB is stated} -setup {
    set saved $::ifpass_trim::repeatability_db
    set ::ifpass_trim::repeatability_db 0.4
} -body {
    lassign [noisy_trims [range_parts 0.0124] [seeds 3] 0.4] counts wrong
    report "noise-beyond-stated" $counts
    list $wrong [expr {[dict get $counts returned] > 0}]
} -cleanup {
    set ::ifpass_trim::repeatability_db $saved
} -result {{} 1}
