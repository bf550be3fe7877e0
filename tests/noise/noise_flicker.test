# tcltest cases for benches/noise_flicker.tcl

package require tcltest
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. benches noise_flicker.tcl]
set cases [file join $here .. cases noise]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# known.txt holds output 1/f terms of 3, 4 and 0 uV (one of them under an extracted device's
# name), 9 uV of input-referred 1/f that must be left out, and a gain of 6.0206 dB
test known-answer {the output 1/f terms add in power and are referred by the gain at f0} -body {
    set result [::noise_flicker::analyse [file join $cases known.txt]]
    list [near [dict get $result vn_flicker_out_uv] 5.0 1e-6] [near [dict get $result vn_flicker_in_uv] 2.5 1e-5]
} -result {1 1}

test missing-log {a log that does not exist fails} -body {
    ::noise_flicker::analyse [file join $cases none.txt]
} -returnCodes error -match glob -result {*no log*}

test no-flicker {a log without 1/f terms fails rather than reading zero} -body {
    ::noise_flicker::analyse [file join $cases no_flicker.txt]
} -returnCodes error -match glob -result {*no 1/f terms*}

test garbled {a 1/f term that is no number fails} -body {
    ::noise_flicker::analyse [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*m17.1overf is not a number*}

test no-gain {a log without the gain at f0 fails} -body {
    ::noise_flicker::analyse [file join $cases no_gain.txt]
} -returnCodes error -match glob -result {*no gain_f0_db*}

test repeated {a 1/f term printed twice fails} -body {
    ::noise_flicker::analyse [file join $cases repeated.txt]
} -returnCodes error -match glob -result {*printed twice*}
