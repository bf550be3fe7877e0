# Production trim of the ifpass centre frequency against a measurement callback

package require Tcl 8.6

namespace eval ::ifpass_trim {
    namespace export trim measure_f0 fit_peak

    variable target_hz 20.0e6
    variable nominal_code 26
    variable code_min 4
    variable code_max 59
    variable min_step 8
    variable verify_tol 0.01

    # Design slope of 1/f0 against code. Each code adds one 0.124 pF unit to banks of 10 pF
    # at code 26, and 1/f0 is proportional to the bank capacitance because both the node
    # and the gyrator banks move together, so 1/f0 grows by 1.24 % of 1/(20.0 MHz) a code.
    variable design_slope [expr {0.0124 / 20.0e6}]
    variable slope_low 0.5
    variable slope_high 2.0

    # Coarse sweep 12 to 32 MHz in 1 MHz steps, refined by 0.5 MHz either side of the peak
    variable coarse_start 12.0e6
    variable coarse_stop 32.0e6
    variable coarse_step 1.0e6
    variable fine_step 0.5e6
}

# Measurement wrapper
proc ::ifpass_trim::Measure {measure code frequencies} {
    if {[catch {{*}$measure $code $frequencies} gains]} {
        error "trim: measurement at code $code failed: $gains"
    }
    if {[catch {llength $gains} count]} {
        error "trim: measurement at code $code returned a malformed list"
    }
    set expected [llength $frequencies]
    if {$count != $expected} {
        error "trim: measurement at code $code returned $count values for $expected frequencies"
    }
    set result {}
    foreach frequency $frequencies gain $gains {
        if {![string is double -strict $gain] || [catch {expr {double($gain)}} value]
                || !($value > -Inf && $value < Inf)} {
            error "trim: measurement at code $code, [format %.3f [expr {$frequency / 1e6}]] MHz\
                    is not a finite number: \"$gain\""
        }
        lappend result $value
    }
    return $result
}

# Peak of gain against log frequency
#
# Takes parallel lists in any order and fits a parabola in dB against ln(f) to the three
# highest points. Raises an error when the highest point lies at either end of the data.
proc ::ifpass_trim::fit_peak {frequencies gains} {
    set points {}
    foreach frequency $frequencies gain $gains {
        lappend points [list [expr {double($frequency)}] [expr {double($gain)}]]
    }
    set points [lsort -real -index 0 $points]
    if {[llength $points] < 3} {
        error "trim: a peak fit needs at least three points, got [llength $points]"
    }

    set top [lsort -real -decreasing -index 1 $points]
    set highest [lindex $top 0 0]
    if {$highest == [lindex $points 0 0] || $highest == [lindex $points end 0]} {
        error "trim: peak at the edge of the sweep ([format %.3f [expr {$highest / 1e6}]] MHz)"
    }

    lassign [lsort -real -index 0 [lrange $top 0 2]] low mid high
    lassign $low f1 g1
    lassign $mid f2 g2
    lassign $high f3 g3
    set x1 [expr {log($f1)}]
    set x2 [expr {log($f2)}]
    set x3 [expr {log($f3)}]

    # Divided differences give the curvature without solving a system
    set d12 [expr {($g2 - $g1) / ($x2 - $x1)}]
    set d23 [expr {($g3 - $g2) / ($x3 - $x2)}]
    set curvature [expr {($d23 - $d12) / ($x3 - $x1)}]
    if {!($curvature < 0.0)} {
        error "trim: the three highest points near [format %.3f [expr {$highest / 1e6}]] MHz\
                do not form a peak"
    }
    set vertex [expr {0.5 * ($x1 + $x2) - 0.5 * $d12 / $curvature}]
    if {$vertex < $x1 || $vertex > $x3} {
        error "trim: fitted peak lies outside the three highest points near\
                [format %.3f [expr {$highest / 1e6}]] MHz"
    }
    set peak_gain [expr {$g2 + $d12 * ($vertex - $x2) + $curvature * ($vertex - $x1) * ($vertex - $x2)}]
    return [dict create f0_hz [expr {exp($vertex)}] gain_db $peak_gain]
}

# f0 at one code from a coarse and a fine sweep
proc ::ifpass_trim::measure_f0 {measure code} {
    variable coarse_start
    variable coarse_stop
    variable coarse_step
    variable fine_step

    set count [expr {int(round(($coarse_stop - $coarse_start) / $coarse_step)) + 1}]
    set frequencies {}
    for {set index 0} {$index < $count} {incr index} {
        lappend frequencies [expr {$coarse_start + $index * $coarse_step}]
    }
    set gains [Measure $measure $code $frequencies]

    # Edge check on the coarse sweep before refining
    set best 0
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $gains $index] > [lindex $gains $best]} {
            set best $index
        }
    }
    if {$best == 0 || $best == $count - 1} {
        error "trim: peak at the edge of the sweep at code $code\
                ([format %.3f [expr {[lindex $frequencies $best] / 1e6}]] MHz)"
    }

    set peak [lindex $frequencies $best]
    set fine [list [expr {$peak - $fine_step}] [expr {$peak + $fine_step}]]
    lappend frequencies {*}$fine
    lappend gains {*}[Measure $measure $code $fine]
    return [dict get [fit_peak $frequencies $gains] f0_hz]
}

proc ::ifpass_trim::CheckCode {code what} {
    variable code_min
    variable code_max
    if {$code < $code_min || $code > $code_max} {
        error "trim: $what code $code is outside $code_min to $code_max"
    }
}

# Main procedure
#
# Returns a dict with code, f0_hz (verified), codes (every code measured, in order,
# the verification last), f0_by_code (the first f0 found at each code) and slope.
proc ::ifpass_trim::trim {measure} {
    variable target_hz
    variable nominal_code
    variable min_step
    variable verify_tol
    variable design_slope
    variable slope_low
    variable slope_high
    variable code_min
    variable code_max

    set codes {}
    set f0 [dict create]
    set inverse_target [expr {1.0 / $target_hz}]

    # Nominal code
    lappend codes $nominal_code
    dict set f0 $nominal_code [measure_f0 $measure $nominal_code]

    # Second code on the side of the error, at least min_step away. A high f0 needs more
    # capacitance, so a higher code. An f0 right on target still steps upwards.
    set first [dict get $f0 $nominal_code]
    set direction [expr {$first >= $target_hz ? 1 : -1}]
    set second [expr {$nominal_code + $direction * $min_step}]
    lappend codes $second
    dict set f0 $second [measure_f0 $measure $second]

    # Slope of 1/f0 against code
    set inverse_first [expr {1.0 / $first}]
    set inverse_second [expr {1.0 / [dict get $f0 $second]}]
    set slope [expr {($inverse_second - $inverse_first) / ($second - $nominal_code)}]
    set ratio [expr {$slope / $design_slope}]
    if {!($slope > 0.0)} {
        error [format "trim: bad slope of 1/f0 against code (%.3g s per code between codes %d and %d,\
                the design's is %.3g, so f0 does not fall as the code rises)"\
                $slope $nominal_code $second $design_slope]
    }
    if {$ratio < $slope_low || $ratio > $slope_high} {
        error [format "trim: bad slope of 1/f0 against code (%.3g s per code, %.2f times the design's\
                %.3g, allowed %.1f to %.1f times)" $slope $ratio $design_slope $slope_low $slope_high]
    }

    # Predicted code, anchored on the code nearer the target
    if {abs([dict get $f0 $second] - $target_hz) < abs($first - $target_hz)} {
        set anchor $second
    } else {
        set anchor $nominal_code
    }
    set inverse_anchor [expr {1.0 / [dict get $f0 $anchor]}]
    set predicted [expr {$anchor + int(round(($inverse_target - $inverse_anchor) / $slope))}]
    CheckCode $predicted predicted

    # Predicted code and its neighbours
    foreach code [list [expr {$predicted - 1}] $predicted [expr {$predicted + 1}]] {
        if {[dict exists $f0 $code] || $code < $code_min || $code > $code_max} {
            continue
        }
        lappend codes $code
        dict set f0 $code [measure_f0 $measure $code]
    }
    set best [Closest $f0 $target_hz]
    CheckCode $best chosen

    # Verification with a fresh sweep
    lappend codes $best
    set verified [measure_f0 $measure $best]
    set error_fraction [expr {$verified / $target_hz - 1.0}]
    if {abs($error_fraction) > $verify_tol} {
        error [format "trim: verification failed at code %d (f0 %.4f MHz, %+.2f %% from %.1f MHz)"\
                $best [expr {$verified / 1e6}] [expr {100.0 * $error_fraction}] [expr {$target_hz / 1e6}]]
    }

    return [dict create code $best f0_hz $verified codes $codes f0_by_code $f0 slope $slope]
}

proc ::ifpass_trim::Closest {f0 target} {
    set best {}
    dict for {code value} $f0 {
        if {$best eq {} || abs($value - $target) < abs([dict get $f0 $best] - $target)} {
            set best $code
        }
    }
    return $best
}

package provide ifpass_trim 1.0
