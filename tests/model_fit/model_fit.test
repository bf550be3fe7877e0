package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root benches model_fit.tcl]
set cases [file join $root tests cases model_fit]
set scratch [makeDirectory model_fit_scratch]

proc near {value expected {relative 1e-6}} {
    expr {abs($value / $expected - 1.0) <= $relative}
}

# HD2 and HD3 in dBc that the model's input terms give at amplitude, with the same roll-off
proc harmonics {q a2 a3 amplitude} {
    set hd2 [expr {abs($a2) * $amplitude / 2.0 * [::model_fit::rolloff $q 2]}]
    set hd3 [expr {abs($a3) * $amplitude ** 2 / 4.0 * [::model_fit::rolloff $q 3]}]
    list $amplitude [expr {20.0 * log10($hd2)}] [expr {20.0 * log10($hd3)}]
}

# Section figures

test section_known {f0 20 MHz and 4.651 MHz wide at -0.5 dB give Q 4.3 and a gain of 0.944} -body {
    set section [::model_fit::section {f0_hz 20.0e6 bw_hz 4.6512e6 gain_db -0.5}]
    list [near [dict get $section q] 4.3 1e-4] [near [dict get $section gain] 0.94406 1e-4] \
        [near [dict get $section f0_hz] 20.0e6]
} -result {1 1 1}

test section_missing {a response without its bandwidth fails} -body {
    ::model_fit::section {f0_hz 20.0e6 gain_db -0.5}
} -returnCodes error -match glob -result {*has no bw_hz*}

test section_garbled {a garbled f0 fails} -body {
    ::model_fit::section {f0_hz 20.0e6x bw_hz 4.6e6 gain_db -0.5}
} -returnCodes error -match glob -result {*f0 is not a positive finite number*}

test section_negative {a negative bandwidth fails} -body {
    ::model_fit::section {f0_hz 20.0e6 bw_hz -4.6e6 gain_db -0.5}
} -returnCodes error -match glob -result {*bandwidth is not a positive*}

# Roll-off and distortion

test rolloff_known {at Q 4.3 the second harmonic is 0.1533 and the third 0.0869 of the fundamental} -body {
    list [near [::model_fit::rolloff 4.3 2] 0.15330 1e-3] [near [::model_fit::rolloff 4.3 3] 0.08688 1e-3]
} -result {1 1}

test distortion_known {coefficients come back from the harmonics they make} -body {
    set levels [list [harmonics 4.3 0.8 -3.0 0.05] [harmonics 4.3 0.8 -3.0 0.1]]
    set fit [::model_fit::distortion 4.3 $levels]
    list [near [dict get $fit a2] 0.8] [near [dict get $fit a3] -3.0]
} -result {1 1}

test distortion_level {-40 dBc of HD2 at 50 mV peak and Q 4.3 is a2 = 2.61 per volt} -body {
    set fit [::model_fit::distortion 4.3 {{0.05 -40.0 -80.0} {0.1 -34.0 -68.0}}]
    near [dict get $fit a2] [expr {2.0 * 0.01 / (0.05 * 0.15330)}] 2e-3
} -result 1

test distortion_mean {unequal estimates give their geometric mean, in either order} -body {
    set low [lreplace [harmonics 4.3 1.0 -1.0 0.05] 2 2 [lindex [harmonics 4.3 1.0 -4.0 0.05] 2]]
    set high [lreplace [harmonics 4.3 4.0 -4.0 0.1] 2 2 [lindex [harmonics 4.3 1.0 -1.0 0.1] 2]]
    set forward [::model_fit::distortion 4.3 [list $low $high]]
    set backward [::model_fit::distortion 4.3 [list $high $low]]
    list [near [dict get $forward a2] 2.0] [near [dict get $forward a3] -2.0] \
        [near [dict get $backward a2] 2.0] [near [dict get $backward a3] -2.0]
} -result {1 1 1 1}

test distortion_one_level {one level is not enough} -body {
    ::model_fit::distortion 4.3 {{0.05 -40.0 -70.0}}
} -returnCodes error -match glob -result {*two or more levels*}

test distortion_same_level {the same amplitude twice fails} -body {
    ::model_fit::distortion 4.3 {{0.05 -40.0 -70.0} {0.05 -41.0 -71.0}}
} -returnCodes error -match glob -result {*given twice*}

test distortion_garbled {a garbled HD3 fails} -body {
    ::model_fit::distortion 4.3 {{0.05 -40.0 -70.0} {0.1 -34.0 abc}}
} -returnCodes error -match glob -result {*HD3 is not a finite number*}

test distortion_short_level {a level without its HD3 fails} -body {
    ::model_fit::distortion 4.3 {{0.05 -40.0 -70.0} {0.1 -34.0}}
} -returnCodes error -match glob -result {*is not an amplitude, an HD2 and an HD3*}

test distortion_zero_amplitude {a zero amplitude fails} -body {
    ::model_fit::distortion 4.3 {{0 -40.0 -70.0} {0.1 -34.0 -60.0}}
} -returnCodes error -match glob -result {*amplitude is not a positive*}

# Parameter file

test parameters_round_trip {written parameters read back to nine digits} -body {
    set path [file join $scratch parameters.txt]
    ::model_fit::write_parameters $path {VCM 0.9 F0_A_HZ 25086423.611 A3 -7.1731}
    set read [::model_fit::read_parameters $path]
    list [dict keys $read] [near [dict get $read F0_A_HZ] 25086423.611 1e-9] [near [dict get $read A3] -7.1731 1e-9]
} -result {{VCM F0_A_HZ A3} 1 1}

test parameters_missing {a missing file fails} -body {
    ::model_fit::read_parameters [file join $scratch none.txt]
} -returnCodes error -match glob -result {*no parameter file*}

test parameters_garbled {a line with three words fails} -body {
    ::model_fit::read_parameters [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*line 3 * is not a name and a value*}

test parameters_repeated {a name given twice fails} -body {
    ::model_fit::read_parameters [file join $cases repeated.txt]
} -returnCodes error -match glob -result {*A2 is given twice*}

test parameters_not_finite {a NaN value fails} -body {
    ::model_fit::read_parameters [file join $cases not_finite.txt]
} -returnCodes error -match glob -result {*Q_A in * is not a finite number*}

test parameters_empty {an empty file fails} -body {
    ::model_fit::read_parameters [file join $cases empty.txt]
} -returnCodes error -match glob -result {*empty parameter file*}

test parameters_write_nan {a non-finite value is never written} -body {
    ::model_fit::write_parameters [file join $scratch nan.txt] {VCM 0.9 A2 NaN}
} -returnCodes error -match glob -result {*A2 is not a finite number*}

# Trim law

test law_known {f0 halfway in 1/f0 between 25 MHz at code 10 and 16.5 MHz at code 42} -body {
    set f0 [::model_fit::law_f0 10 25.0e6 42 16.5e6 26]
    near $f0 [expr {2.0 / (1.0 / 25.0e6 + 1.0 / 16.5e6)}]
} -result 1

test law_order {the two codes give the same law in either order} -body {
    list [near [::model_fit::law_f0 42 16.5e6 10 25.0e6 20] [::model_fit::law_f0 10 25.0e6 42 16.5e6 20]] \
        [expr {[::model_fit::law_f0 10 25.0e6 42 16.5e6 20] > [::model_fit::law_f0 10 25.0e6 42 16.5e6 21]}]
} -result {1 1}

test law_same_code {one code twice fails} -body {
    ::model_fit::law_f0 26 20.0e6 26 20.0e6 30
} -returnCodes error -match glob -result {*two different codes*}

test law_garbled {a garbled f0 fails} -body {
    ::model_fit::law_f0 10 25.0e6x 42 16.5e6 26
} -returnCodes error -match glob -result {*f0 at code 10 is not a positive finite number*}

test nearest_known {24.0 MHz at code 10 and 16.0 MHz at code 42 put 20.0 MHz at code 22.8, so 23} -body {
    ::model_fit::nearest_code 10 24.0e6 42 16.0e6 20.0e6 4 59
} -result 23

test nearest_order {the same code with the characterised codes given in the other order} -body {
    ::model_fit::nearest_code 42 16.0e6 10 24.0e6 20.0e6 4 59
} -result 23

test nearest_clipped {an f0 far too low for every code stops at the lowest allowed code} -body {
    ::model_fit::nearest_code 10 12.0e6 42 9.0e6 20.0e6 4 59
} -result 4

test nearest_garbled {a garbled target fails} -body {
    ::model_fit::nearest_code 10 24.0e6 42 16.0e6 abc 4 59
} -returnCodes error -match glob -result {*the target is not a positive finite number*}
