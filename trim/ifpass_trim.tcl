# Production trim of the ifpass centre frequency against a measurement callback

package require Tcl 8.6

namespace eval ::ifpass_trim {
    namespace export trim measure_f0 fit_peak record_text write_record

    variable target_hz 20.0e6
    variable nominal_code 26
    variable code_min 4
    variable code_max 59
    variable min_step 8
    variable verify_tol 0.01

    # Every sweep at a code counts once, the verification and its repeat included,
    # however many readings it holds
    variable max_sweeps 8

    # Design slope of 1/f0 against code, 1.24 % of 1/(20.0 MHz) a code. 1/f0 is proportional
    # to the node capacitance, because both the node and the gyrator banks move together. The
    # bank now adds one 0.130 pF unit to nodes of about 12.4 pF at code 26, about 1.05 % a code
    # on the extracted section at tt (capbank bench, codes 22 to 30), 0.85 times this figure and
    # well inside the window below, which only has to catch a slope far from the bank's.
    variable design_slope [expr {0.0124 / 20.0e6}]
    variable slope_low 0.5
    variable slope_high 2.0

    # Coarse sweep 12 to 32 MHz in 1 MHz steps
    variable coarse_start 12.0e6
    variable coarse_stop 32.0e6
    variable coarse_step 1.0e6

    # Fine window of nine points 0.25 MHz apart, centred on the coarse estimate rounded to 1 kHz
    variable fine_step 0.25e6
    variable fine_points 9
    variable fine_grid 1.0e3

    # The peak fit takes the points within this depth of the highest one. A centred fine
    # window has its ends about 1.4 dB down.
    variable fit_depth_db 2.0

    # Repeatability of one gain reading, one standard deviation in dB. The bank's largest step
    # is 1.48 % on the extracted section, and the budget there is
    #   half step 0.74 % + estimate 0.03 % + fitted peak to -3 dB centre 0.07 % + guard band 0.16 % = 1.00 %
    # The guard band is three standard deviations of the verified f0, so 0.053 %. The nine-point
    # fit moves f0 by about 0.9 % for each dB on single readings, and by 0.9 / sqrt(25) = 0.18 %
    # a dB on the repeat in the ambiguous band, so a reading may scatter by 0.053 / 0.18 = 0.29 dB
    # at most. We state 0.1 dB because single-reading fits cannot always tell the best code
    # (0.65 % off, say) from its neighbour (then 0.83 % off), and the neighbour needs the room.
    variable repeatability_db 0.1
    variable guard_sigmas 3.0
    variable repeat_readings 25

    # The fitted peak sits up to 0.07 % from the -3 dB centre on the transistors (0.05 % at tt),
    # and the rows judge the centre, so the verification takes this much off its limit as well
    variable centre_offset 0.0007

    # Readings that scatter about a fit by more than scatter_ratio times the repeatability stop
    # the trim. The parabola misses a noise-free response by up to 0.03 dB rms over the window
    # (0.02 dB on the extracted filter), so fit_misfit_db is added in quadrature to keep a
    # small stated repeatability from refusing good parts.
    variable scatter_ratio 3.0
    variable fit_misfit_db 0.05

    # Pooled over every fit of a part the scatter has enough degrees of freedom for a tighter
    # limit, checked before the verification accepts. It refuses most parts whose readings
    # are twice as noisy as stated.
    variable pooled_ratio 1.5

    # Trim record of the last part
    variable columns {part sweep event code frequency_hz reading gain_db points readings
        f0_hz peak_db residual_db sigma_pct item value message}
    variable events {}
    variable part {}
    variable sweep 0
    variable pooled {0.0 0}
}

# Trim record

proc ::ifpass_trim::Log {event args} {
    variable events
    variable part
    variable sweep
    lappend events [dict create part $part sweep $sweep event $event {*}$args]
}

proc ::ifpass_trim::CsvField {text} {
    if {[regexp {[",\n\r]} $text]} {
        return "\"[string map {\" \"\"} $text]\""
    }
    return $text
}

# CSV of the last trim: a header line, then one event a line
proc ::ifpass_trim::record_text {} {
    variable columns
    variable events
    set lines [list [join $columns ,]]
    foreach row $events {
        set fields {}
        foreach column $columns {
            set text {}
            if {[dict exists $row $column]} {
                set text [dict get $row $column]
            }
            lappend fields [CsvField $text]
        }
        lappend lines [join $fields ,]
    }
    return [join $lines \n]\n
}

# Appends the last trim to a record file, with the header when the file is new or empty
proc ::ifpass_trim::write_record {path} {
    set text [record_text]
    if {[file exists $path] && [file size $path] > 0} {
        set text [string range $text [string first \n $text]+1 end]
    }
    set channel [open $path a]
    puts -nonewline $channel $text
    close $channel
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

    set seen [dict create]
    foreach frequency $frequencies value $result {
        dict incr seen $frequency
        Log measure code $code frequency_hz [format %.1f $frequency] reading [dict get $seen $frequency]\
            gain_db [format %.6f $value]
    }
    return $result
}

proc ::ifpass_trim::Finite {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {$value > -Inf && $value < Inf}} finite]
        && $finite}]
}

# Peak of gain against log frequency
#
# Takes parallel lists in any order. Readings repeated at one frequency are averaged, and the
# average weighs as many readings as it holds. A least-squares parabola in dB against ln(f) is
# fitted to the points within fit_depth_db of the highest. Besides f0_hz and gain_db it returns
# the rms scatter of every reading about the fit (residual_db, on readings - 3 degrees of freedom)
# and sigma_per_db, the standard deviation of ln(f0) for readings of 1 dB standard deviation.
proc ::ifpass_trim::fit_peak {frequencies gains} {
    variable fit_depth_db
    if {[llength $frequencies] != [llength $gains]} {
        error "trim: a peak fit got [llength $frequencies] frequencies and [llength $gains] gains"
    }
    set sums [dict create]
    foreach frequency $frequencies gain $gains {
        if {![Finite $frequency] || !($frequency > 0.0) || ![Finite $gain]} {
            error "trim: peak fit point \"$frequency\" \"$gain\" is not a positive frequency and a finite gain"
        }
        set key [expr {double($frequency)}]
        set gain [expr {double($gain)}]
        if {![dict exists $sums $key]} {
            dict set sums $key {0 0.0 0.0}
        }
        lassign [dict get $sums $key] count sum squares
        dict set sums $key [list [incr count] [expr {$sum + $gain}] [expr {$squares + $gain * $gain}]]
    }

    # Points of frequency, mean, count and the readings' own sum of squares about the mean
    set points {}
    dict for {frequency entry} $sums {
        lassign $entry count sum squares
        set mean [expr {$sum / $count}]
        lappend points [list $frequency $mean $count [expr {max(0.0, $squares - $count * $mean * $mean)}]]
    }
    set points [lsort -real -index 0 $points]
    if {[llength $points] < 3} {
        error "trim: a peak fit needs at least three frequencies, got [llength $points]"
    }

    set highest [lindex [lsort -real -decreasing -index 1 $points] 0]
    lassign $highest peak_frequency peak_gain
    if {$peak_frequency == [lindex $points 0 0] || $peak_frequency == [lindex $points end 0]} {
        error "trim: peak at the edge of the sweep ([format %.3f [expr {$peak_frequency / 1e6}]] MHz)"
    }
    set near {}
    foreach point $points {
        if {[lindex $point 1] >= $peak_gain - $fit_depth_db} {
            lappend near $point
        }
    }
    if {[llength $near] < 3} {
        error [format "trim: fewer than three points lie within %.1f dB of the peak near %.3f MHz"\
            $fit_depth_db [expr {$peak_frequency / 1e6}]]
    }
    return [Parabola $near]
}

# Weighted least-squares parabola through points of {frequency mean count squares}
proc ::ifpass_trim::Parabola {points} {
    set low [expr {log([lindex $points 0 0])}]
    set high [expr {log([lindex $points end 0])}]
    set centre [expr {0.5 * ($low + $high)}]
    set half [expr {0.5 * ($high - $low)}]
    set near_mhz [format %.3f [expr {exp($centre) / 1e6}]]
    if {!($half > 0.0)} {
        error "trim: peak fit points near $near_mhz MHz span no frequency"
    }

    # Normal equations in u = (ln f - centre) / half, which lies in -1 to 1
    set s {0.0 0.0 0.0 0.0 0.0}
    set t {0.0 0.0 0.0}
    set readings 0
    set within 0.0
    foreach point $points {
        lassign $point frequency mean count squares
        set u [expr {(log($frequency) - $centre) / $half}]
        for {set power 0} {$power <= 4} {incr power} {
            lset s $power [expr {[lindex $s $power] + $count * $u ** $power}]
        }
        for {set power 0} {$power <= 2} {incr power} {
            lset t $power [expr {[lindex $t $power] + $count * $u ** $power * $mean}]
        }
        incr readings $count
        set within [expr {$within + $squares}]
    }
    lassign $s s0 s1 s2 s3 s4
    set inverse [Inverse3 [list [list $s0 $s1 $s2] [list $s1 $s2 $s3] [list $s2 $s3 $s4]]]
    if {$inverse eq {}} {
        error "trim: peak fit points near $near_mhz MHz do not determine a parabola"
    }
    set coefficients {}
    foreach row $inverse {
        lappend coefficients [expr {[lindex $row 0] * [lindex $t 0] + [lindex $row 1] * [lindex $t 1]
            + [lindex $row 2] * [lindex $t 2]}]
    }
    lassign $coefficients c0 c1 c2
    if {!($c2 < 0.0)} {
        error "trim: the points near $near_mhz MHz do not form a peak"
    }
    set vertex [expr {-0.5 * $c1 / $c2}]
    if {$vertex < -1.0 || $vertex > 1.0} {
        error "trim: fitted peak lies outside the points near $near_mhz MHz"
    }

    # Scatter of every reading about the fit, and the vertex's sensitivity to each mean
    set squares $within
    set variance 0.0
    lassign [lrange $inverse 1 2] row1 row2
    foreach point $points {
        lassign $point frequency mean count
        set u [expr {(log($frequency) - $centre) / $half}]
        set fitted [expr {$c0 + $c1 * $u + $c2 * $u * $u}]
        set squares [expr {$squares + $count * ($mean - $fitted) ** 2}]
        set d1 [expr {$count * ([lindex $row1 0] + [lindex $row1 1] * $u + [lindex $row1 2] * $u * $u)}]
        set d2 [expr {$count * ([lindex $row2 0] + [lindex $row2 1] * $u + [lindex $row2 2] * $u * $u)}]
        set slope [expr {-($d1 + 2.0 * $vertex * $d2) / (2.0 * $c2)}]
        set variance [expr {$variance + $slope * $slope / $count}]
    }
    set freedom [expr {$readings - 3}]
    set residual [expr {$freedom > 0 ? sqrt($squares / $freedom) : 0.0}]
    return [dict create f0_hz [expr {exp($centre + $half * $vertex)}]\
        gain_db [expr {$c0 + $c1 * $vertex + $c2 * $vertex * $vertex}]\
        points [llength $points] readings $readings residual_db $residual\
        sigma_per_db [expr {$half * sqrt($variance)}]]
}

# Inverse of a 3 x 3 matrix, or an empty list when it is near singular
proc ::ifpass_trim::Inverse3 {matrix} {
    lassign $matrix r0 r1 r2
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h i
    set m00 [expr {$e * $i - $f * $h}]
    set m01 [expr {$c * $h - $b * $i}]
    set m02 [expr {$b * $f - $c * $e}]
    set det [expr {$a * $m00 + $d * $m01 + $g * $m02}]
    set scale [expr {abs($a * $e * $i)}]
    if {!($scale > 0.0) || !(abs($det) > 1e-12 * $scale)} {
        return {}
    }
    return [list \
        [list [expr {$m00 / $det}] [expr {$m01 / $det}] [expr {$m02 / $det}]] \
        [list [expr {($f * $g - $d * $i) / $det}] [expr {($a * $i - $c * $g) / $det}] [expr {($c * $d - $a * $f) / $det}]] \
        [list [expr {($d * $h - $e * $g) / $det}] [expr {($b * $g - $a * $h) / $det}] [expr {($a * $e - $b * $d) / $det}]]]
}

# Fine window around centre, each frequency read count times, and its peak fit.
# The window is listed count times over, so repeated readings are spread in time.
proc ::ifpass_trim::Window {measure code centre count} {
    variable fine_step
    variable fine_points
    variable fine_grid
    variable repeatability_db
    variable scatter_ratio
    variable fit_misfit_db
    variable pooled

    set centre [expr {$fine_grid * round($centre / $fine_grid)}]
    set window {}
    for {set index 0} {$index < $fine_points} {incr index} {
        lappend window [expr {$centre + ($index - ($fine_points - 1) / 2) * $fine_step}]
    }
    set frequencies {}
    for {set pass 0} {$pass < $count} {incr pass} {
        lappend frequencies {*}$window
    }
    set gains [Measure $measure $code $frequencies]

    if {[catch {fit_peak $frequencies $gains} fit]} {
        error "$fit at code $code"
    }
    set sigma [expr {[dict get $fit sigma_per_db] * $repeatability_db}]
    dict set fit sigma $sigma
    Log fit code $code points [dict get $fit points] readings [dict get $fit readings]\
        f0_hz [format %.1f [dict get $fit f0_hz]] peak_db [format %.4f [dict get $fit gain_db]]\
        residual_db [format %.4f [dict get $fit residual_db]] sigma_pct [format %.4f [expr {100.0 * $sigma}]]

    lassign $pooled squares freedom
    set dof [expr {[dict get $fit readings] - 3}]
    set pooled [list [expr {$squares + $dof * [dict get $fit residual_db] ** 2}] [expr {$freedom + $dof}]]

    set limit [expr {$scatter_ratio * hypot($repeatability_db, $fit_misfit_db)}]
    if {[dict get $fit residual_db] > $limit} {
        error [format "trim: readings at code %d scatter %.3f dB rms about the peak fit, beyond the\
                %.3f dB that a repeatability of %.3f dB allows" $code [dict get $fit residual_db]\
                $limit $repeatability_db]
    }
    return $fit
}

# Coarse sweep, then the fine window: a dict of the fit with f0_hz, gain_db and sigma
proc ::ifpass_trim::Sweep {measure code} {
    variable coarse_start
    variable coarse_stop
    variable coarse_step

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

    # Window centre from the highest point and its neighbours, kept within half a step of it
    set peak [lindex $frequencies $best]
    set centre $peak
    set around {}
    foreach index [list [expr {$best - 1}] $best [expr {$best + 1}]] {
        lappend around [list [lindex $frequencies $index] [lindex $gains $index] 1 0.0]
    }
    if {![catch {Parabola $around} coarse]} {
        set centre [dict get $coarse f0_hz]
        set centre [expr {min(max($centre, $peak - 0.5 * $coarse_step), $peak + 0.5 * $coarse_step)}]
    }
    return [Window $measure $code $centre 1]
}

# f0 at one code from a coarse sweep and the fine window
proc ::ifpass_trim::measure_f0 {measure code} {
    return [dict get [Sweep $measure $code] f0_hz]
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
# Options -part (the part's name in the record) and -record (a CSV file that the trim's record
# is appended to, refused trims included). Returns a dict with code, f0_hz (verified), codes
# (the code of every sweep, in order, the verification and its repeat last), f0_by_code (the
# first f0 found at each code), slope, guard_pct and readings (readings a frequency of the
# sweep that verified the code).
proc ::ifpass_trim::trim {measure args} {
    variable events
    variable part
    variable sweep
    variable pooled
    if {[llength $args] % 2} {
        error "trim: option [lindex $args end] has no value"
    }
    set options [dict create -part {} -record {}]
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            error "trim: unknown option $name"
        }
        dict set options $name $value
    }
    set events {}
    set part [dict get $options -part]
    set sweep 0
    set pooled {0.0 0}

    set failed [catch {Trim $measure} result state]
    if {$failed} {
        Log error message $result
    } else {
        Log result code [dict get $result code] f0_hz [format %.1f [dict get $result f0_hz]]
    }
    set path [dict get $options -record]
    if {$path ne {} && [catch {write_record $path} message]} {
        set text "trim: record not written to $path: $message"
        if {$failed} {
            append text " (the trim itself failed: $result)"
        }
        error $text
    }
    return -options $state $result
}

proc ::ifpass_trim::Trim {measure} {
    variable target_hz
    variable nominal_code
    variable min_step
    variable design_slope
    variable slope_low
    variable slope_high
    variable code_min
    variable code_max

    set codes {}
    set f0 [dict create]
    set inverse_target [expr {1.0 / $target_hz}]

    # Nominal code
    dict set f0 $nominal_code [dict get [Next codes $measure $nominal_code] f0_hz]

    # Second code on the side of the error, at least min_step away. A high f0 needs more
    # capacitance, so a higher code. An f0 right on target still steps upwards.
    set first [dict get $f0 $nominal_code]
    set direction [expr {$first >= $target_hz ? 1 : -1}]
    set second [expr {$nominal_code + $direction * $min_step}]
    Log decision code $second item second_code value $second
    dict set f0 $second [dict get [Next codes $measure $second] f0_hz]

    # Slope of 1/f0 against code
    set inverse_first [expr {1.0 / $first}]
    set inverse_second [expr {1.0 / [dict get $f0 $second]}]
    set slope [expr {($inverse_second - $inverse_first) / ($second - $nominal_code)}]
    set ratio [expr {$slope / $design_slope}]
    Log decision item slope value [format %.6g $slope]
    Log decision item slope_ratio value [format %.4f $ratio]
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
    Log decision code $predicted item predicted_code value $predicted
    CheckCode $predicted predicted

    # Predicted code and its neighbours
    foreach code [list [expr {$predicted - 1}] $predicted [expr {$predicted + 1}]] {
        if {[dict exists $f0 $code] || $code < $code_min || $code > $code_max} {
            continue
        }
        dict set f0 $code [dict get [Next codes $measure $code] f0_hz]
    }
    set best [Closest $f0 $target_hz]
    Log decision code $best item chosen_code value $best
    CheckCode $best chosen

    set verified [Verify codes $measure $best]
    return [dict create code $best f0_hz [dict get $verified f0_hz] codes $codes f0_by_code $f0\
        slope $slope guard_pct [dict get $verified guard_pct] readings [dict get $verified readings]]
}

# One more sweep at a code, counted against max_sweeps
proc ::ifpass_trim::Next {codes_name measure code {count 0} {centre 0.0}} {
    upvar 1 $codes_name codes
    variable max_sweeps
    variable sweep
    if {[llength $codes] >= $max_sweeps} {
        error "trim: code $code would be sweep [expr {[llength $codes] + 1}], beyond the $max_sweeps allowed"
    }
    lappend codes $code
    set sweep [llength $codes]
    if {$count == 0} {
        return [Sweep $measure $code]
    }
    return [Window $measure $code $centre $count]
}

# Verification with a fresh sweep, guard-banded by the stated repeatability and the centre
# offset. An f0 within one guard band and the offset either side of the limit is measured
# again, with repeat_readings readings a frequency, before the code is accepted or refused.
proc ::ifpass_trim::Verify {codes_name measure code} {
    upvar 1 $codes_name codes
    variable target_hz
    variable verify_tol
    variable guard_sigmas
    variable repeat_readings
    variable centre_offset

    set fit [Next codes $measure $code]
    set readings 1
    while 1 {
        set f0 [dict get $fit f0_hz]
        set guard [expr {$guard_sigmas * [dict get $fit sigma]}]
        set error_fraction [expr {$f0 / $target_hz - 1.0}]
        Log decision code $code item guard_band_pct value [format %.4f [expr {100.0 * $guard}]]
        Log decision code $code item verified_f0_hz value [format %.1f $f0]
        if {abs($error_fraction) <= $verify_tol - $guard - $centre_offset} {
            Pooled
            return [dict create f0_hz $f0 guard_pct [expr {100.0 * $guard}] readings $readings]
        }
        if {abs($error_fraction) > $verify_tol + $guard + $centre_offset || $readings >= $repeat_readings} {
            break
        }
        set readings $repeat_readings
        Log decision code $code item repeat_readings value $readings
        set fit [Next codes $measure $code $readings $f0]
    }
    set reading_text [expr {$readings > 1 ? ", $readings readings a frequency" : ""}]
    error [format "trim: verification failed at code %d (f0 %.4f MHz, %+.3f %% from %.1f MHz, outside\
            %.1f %% less the guard band of %.3f %% and the centre offset of %.2f %%%s)" $code\
            [expr {$f0 / 1e6}] [expr {100.0 * $error_fraction}] [expr {$target_hz / 1e6}]\
            [expr {100.0 * $verify_tol}] [expr {100.0 * $guard}] [expr {100.0 * $centre_offset}] $reading_text]
}

# Scatter of every fit of the part so far, against the tighter pooled limit
proc ::ifpass_trim::Pooled {} {
    variable pooled
    variable pooled_ratio
    variable repeatability_db
    variable fit_misfit_db
    lassign $pooled squares freedom
    if {$freedom <= 0} {
        error "trim: no fit of this part has readings to spare for a scatter check"
    }
    set rms [expr {sqrt($squares / $freedom)}]
    set limit [expr {$pooled_ratio * hypot($repeatability_db, $fit_misfit_db)}]
    Log decision item pooled_residual_db value [format %.4f $rms]
    if {$rms > $limit} {
        error [format "trim: readings of this part scatter %.3f dB rms about their peak fits (%d degrees\
                of freedom), beyond the %.3f dB that a repeatability of %.3f dB allows"\
                $rms $freedom $limit $repeatability_db]
    }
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
