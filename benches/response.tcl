# Centre frequency, gain at f0, -3 dB bandwidth and rejection of a swept response

namespace eval ::response {}

proc ::response::Finite {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {$value > -Inf && $value < Inf}} finite]
        && $finite}]
}

# Sweep from an ngspice wrdata file: one frequency and one gain in dB a line, in the file's order.
# A single line is a sweep too, because the trim back end measures off-grid points one at a time.
proc ::response::read_file {path} {
    if {![file readable $path]} {
        error "response: no sweep file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set pairs {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2} {
            error "response: line $number of $path is not a frequency and a gain: \"$line\""
        }
        foreach value $fields {
            if {![Finite $value]} {
                error "response: '$value' on line $number of $path is not a finite number"
            }
            lappend pairs [expr {double($value)}]
        }
    }
    if {[llength $pairs] == 0} {
        error "response: empty sweep file $path"
    }
    return $pairs
}

# Frequency and gain pairs, checked and in ascending frequency
proc ::response::checked {pairs} {
    if {[llength $pairs] % 2 || [llength $pairs] < 6} {
        error "response: [llength $pairs] values do not make three or more frequency and gain pairs"
    }
    set points {}
    foreach {frequency gain} $pairs {
        foreach value [list $frequency $gain] {
            if {![Finite $value]} {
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

# Peak gain (parabola through the highest point and its neighbours) and the -3 dB points.
# The centre is their geometric mean, the same estimator as the tran bench's.
proc ::response::edges {pairs} {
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
    set low [crossing $pairs $peak_index $level -1]
    set high [crossing $pairs $peak_index $level 1]
    return [dict create pairs $pairs gain_db $gain_db peak_hz [dict get $peak f0_hz] \
        f_low_hz $low f_high_hz $high centre_hz [expr {sqrt($low * $high)}]]
}

# Centre frequency of a response, from its -3 dB points
proc ::response::centre {pairs} {
    return [dict get [edges $pairs] centre_hz]
}

# Every figure of the trim bench's response, with the rejection at reject_hz
proc ::response::figures {pairs reject_hz} {
    set edges [edges $pairs]
    set gain_db [dict get $edges gain_db]
    set rejection [expr {$gain_db - [gain_at [dict get $edges pairs] $reject_hz]}]
    return [dict create f0_hz [dict get $edges centre_hz] peak_hz [dict get $edges peak_hz] \
        gain_db $gain_db f_low_hz [dict get $edges f_low_hz] f_high_hz [dict get $edges f_high_hz] \
        bw_hz [expr {[dict get $edges f_high_hz] - [dict get $edges f_low_hz]}] rejection_db $rejection]
}
