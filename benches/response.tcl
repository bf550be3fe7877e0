# Gain at f0, -3 dB bandwidth and rejection of a swept response, for the trim bench

namespace eval ::response {}

# Frequency and gain pairs, checked and in ascending frequency
proc ::response::checked {pairs} {
    if {[llength $pairs] % 2 || [llength $pairs] < 6} {
        error "response: [llength $pairs] values do not make three or more frequency and gain pairs"
    }
    set points {}
    foreach {frequency gain} $pairs {
        foreach value [list $frequency $gain] {
            if {![string is double -strict $value] || [catch {expr {$value > -Inf && $value < Inf}} finite]
                    || !$finite} {
                error "response: '$value' is not a finite number"
            }
        }
        lappend points [list [expr {double($frequency)}] [expr {double($gain)}]]
    }
    set sorted {}
    foreach point [lsort -real -index 0 $points] {
        if {[llength $sorted] && [lindex $point 0] == [lindex $sorted end-1]} {
            error "response: frequency [lindex $point 0] appears twice"
        }
        lappend sorted {*}$point
    }
    return $sorted
}

# Gain at one frequency, by linear interpolation
proc ::response::gain_at {pairs frequency} {
    foreach {f1 g1} [lrange $pairs 0 end-2] {f2 g2} [lrange $pairs 2 end] {
        if {$f2 eq {}} {
            break
        }
        if {$frequency >= $f1 && $frequency <= $f2} {
            return [expr {$g1 + ($g2 - $g1) * ($frequency - $f1) / ($f2 - $f1)}]
        }
    }
    error "response: [expr {$frequency / 1e6}] MHz is outside the sweep"
}

# Crossing of level, walking outwards from the peak index
proc ::response::crossing {pairs peak_index level direction} {
    set count [expr {[llength $pairs] / 2}]
    for {set index $peak_index} {1} {incr index $direction} {
        set next [expr {$index + $direction}]
        if {$next < 0 || $next >= $count} {
            error "response: the -3 dB point lies outside the sweep"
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

# Peak gain (parabola through the highest point and its neighbours), bandwidth and rejection
proc ::response::figures {pairs reject_hz} {
    set pairs [checked $pairs]
    set frequencies {}
    set gains {}
    foreach {frequency gain} $pairs {
        lappend frequencies $frequency
        lappend gains $gain
    }
    set peak_index [lsearch -exact -real $gains [tcl::mathfunc::max {*}$gains]]
    if {$peak_index == 0 || $peak_index == [llength $gains] - 1} {
        error "response: peak at the edge of the sweep"
    }
    set around [list [expr {$peak_index - 1}] [expr {$peak_index + 1}]]
    set peak [::ifpass_trim::fit_peak [lrange $frequencies {*}$around] [lrange $gains {*}$around]]
    set gain_db [dict get $peak gain_db]
    set level [expr {$gain_db - 3.0}]
    set bandwidth [expr {[crossing $pairs $peak_index $level 1] - [crossing $pairs $peak_index $level -1]}]
    return [dict create f0_hz [dict get $peak f0_hz] gain_db $gain_db bw_hz $bandwidth \
        rejection_db [expr {$gain_db - [gain_at $pairs $reject_hz]}]]
}
