# Parameters of the real-number model from one section's transistor runs

namespace eval ::model_fit {}

proc ::model_fit::Positive {value what} {
    if {![string is double -strict $value] || [catch {expr {$value > 0.0 && $value < Inf}} positive]
            || !$positive} {
        error "model_fit: $what is not a positive finite number: \"$value\""
    }
    return [expr {double($value)}]
}

proc ::model_fit::Finite {value what} {
    if {![string is double -strict $value] || [catch {expr {$value > -Inf && $value < Inf}} finite]
            || !$finite} {
        error "model_fit: $what is not a finite number: \"$value\""
    }
    return [expr {double($value)}]
}

# f0, Q and the linear gain at f0 of one second-order section, from the figures of its
# response (::response::figures). A biquad's -3 dB points lie f0/Q apart, centred on f0.
proc ::model_fit::section {figures} {
    foreach name {f0_hz bw_hz gain_db} {
        if {![dict exists $figures $name]} {
            error "model_fit: the section's response has no $name"
        }
    }
    set f0 [Positive [dict get $figures f0_hz] "the section's f0"]
    set bandwidth [Positive [dict get $figures bw_hz] "the section's bandwidth"]
    set gain_db [Finite [dict get $figures gain_db] "the section's gain"]
    return [dict create f0_hz $f0 q [expr {$f0 / $bandwidth}] gain [expr {10.0 ** ($gain_db / 20.0)}]]
}

# f0 at code by the banks' law, 1/f0 linear in the code through two characterised codes
proc ::model_fit::law_f0 {code_a f0_a code_b f0_b code} {
    foreach value [list $code_a $code_b $code] {
        Finite $value "the code"
    }
    if {$code_a == $code_b} {
        error "model_fit: the law needs two different codes, got $code_a twice"
    }
    set inverse_a [expr {1.0 / [Positive $f0_a "f0 at code $code_a"]}]
    set inverse_b [expr {1.0 / [Positive $f0_b "f0 at code $code_b"]}]
    set inverse [expr {$inverse_a + ($code - $code_a) * ($inverse_b - $inverse_a) / ($code_b - $code_a)}]
    if {!($inverse > 0.0)} {
        error "model_fit: the law gives no positive f0 at code $code"
    }
    return [expr {1.0 / $inverse}]
}

# The code from low to high whose f0 by the law lies nearest target_hz
proc ::model_fit::nearest_code {code_a f0_a code_b f0_b target_hz low high} {
    set target_hz [Positive $target_hz "the target"]
    set best {}
    for {set code $low} {$code <= $high} {incr code} {
        if {[catch {law_f0 $code_a $f0_a $code_b $f0_b $code} f0]} {
            if {[string match "*no positive f0*" $f0]} {
                continue
            }
            error $f0
        }
        set distance [expr {abs(log($f0 / $target_hz))}]
        if {$best eq {} || $distance < $best_distance} {
            set best $code
            set best_distance $distance
        }
    }
    if {$best eq {}} {
        error "model_fit: no code from $low to $high has a positive f0 by the law"
    }
    return $best
}

# Harmonic n of a section's output relative to its fundamental, for the same input level
proc ::model_fit::rolloff {q n} {
    return [expr {1.0 / sqrt(1.0 + $q * $q * ($n - 1.0 / $n) ** 2)}]
}

# Quadratic and cubic coefficients at a section's input, from HD2 and HD3 of a tone at f0.
#
# With u = v + a2 v^2 + a3 v^3 ahead of the biquad and v = A cos(wt), the output holds
# HD2 = (a2 A / 2) r2 and HD3 = (a3 A^2 / 4) r3, where rn is the biquad's roll-off at n f0.
# Each level gives one estimate of a2 and a3. The transistors' HD2 grows faster than A, so the
# fit takes the geometric mean of the estimates, which shares the model's error in dB equally
# between the levels. levels is a list of {amplitude_v hd2_dbc hd3_dbc}, the amplitude in
# V peak. HD2 and HD3 carry no sign, so a2 is returned positive and a3 negative (compressive).
proc ::model_fit::distortion {q levels} {
    set q [Positive $q "Q"]
    if {[llength $levels] < 2} {
        error "model_fit: the distortion fit needs two or more levels, got [llength $levels]"
    }
    set r2 [rolloff $q 2]
    set r3 [rolloff $q 3]

    set log_a2 0.0
    set log_a3 0.0
    set amplitudes {}
    foreach level $levels {
        if {[llength $level] != 3} {
            error "model_fit: level \"$level\" is not an amplitude, an HD2 and an HD3"
        }
        lassign $level amplitude hd2_dbc hd3_dbc
        set amplitude [Positive $amplitude "the tone amplitude"]
        if {$amplitude in $amplitudes} {
            error "model_fit: the tone amplitude $amplitude is given twice"
        }
        lappend amplitudes $amplitude
        set hd2 [expr {10.0 ** ([Finite $hd2_dbc HD2] / 20.0)}]
        set hd3 [expr {10.0 ** ([Finite $hd3_dbc HD3] / 20.0)}]
        set log_a2 [expr {$log_a2 + log(2.0 * $hd2 / ($amplitude * $r2))}]
        set log_a3 [expr {$log_a3 + log(4.0 * $hd3 / ($amplitude ** 2 * $r3))}]
    }
    set count [llength $levels]
    return [dict create a2 [expr {exp($log_a2 / $count)}] a3 [expr {-exp($log_a3 / $count)}]]
}

# Parameter file of the model: one "NAME value" a line, the names of models/ifpass.sv
proc ::model_fit::write_parameters {path parameters} {
    set channel [open $path w]
    dict for {name value} $parameters {
        puts $channel [format "%s %.9g" $name [Finite $value $name]]
    }
    close $channel
}

proc ::model_fit::read_parameters {path} {
    if {![file readable $path]} {
        error "model_fit: no parameter file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set parameters [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != 2 || ![regexp {^[A-Z][A-Z0-9_]*$} [lindex $words 0]]} {
            error "model_fit: line $number of $path is not a name and a value: \"$line\""
        }
        lassign $words name value
        if {[dict exists $parameters $name]} {
            error "model_fit: $name is given twice in $path"
        }
        dict set parameters $name [Finite $value "$name in $path"]
    }
    if {[dict size $parameters] == 0} {
        error "model_fit: empty parameter file $path"
    }
    return $parameters
}
