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

proc read_case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc rounded {shares} {
    lmap {group share} $shares {list $group [format %.4f $share]}
}

# groups.txt: 10 uV in all, xsec nfet 6 and 2 uV (40 %), xsec pfet 5 uV (25 %), xsec res 3 and
# 1 uV (10 %), xbuf res 2 uV (4 %), xbias nfet 1 uV (1 %), xbuf pfet 0.5 uV (0.25 %, sixth);
# the 1/f, id, rbdb and thermal parts and the load resistor outside xdut must not count
test groups-known {device groups add in power and come largest first, five at most} -body {
    rounded [::noise_flicker::groups [read_case groups.txt]]
} -result {{{xsec nfet_01v8} 0.4000} {{xsec pfet_01v8_lvt} 0.2500} {{xsec res} 0.1000} {{xbuf res} 0.0400} {{xbias nfet_01v8} 0.0100}}

test groups-reversed {the same table in the other order gives the same groups} -body {
    set text [join [lreverse [split [read_case groups.txt] \n]] \n]
    rounded [::noise_flicker::groups $text]
} -result {{{xsec nfet_01v8} 0.4000} {{xsec pfet_01v8_lvt} 0.2500} {{xsec res} 0.1000} {{xbuf res} 0.0400} {{xbias nfet_01v8} 0.0100}}

test groups-garbled {a device term that is no number fails} -body {
    ::noise_flicker::groups [read_case groups_garbled.txt]
} -returnCodes error -match glob -result {*pfet_01v8_lvt is not a finite number*}

test groups-no-total {a table without onoise_total fails} -body {
    ::noise_flicker::groups [read_case groups_no_total.txt]
} -returnCodes error -match glob -result {*no onoise_total*}

test groups-none {a log with no device terms fails} -body {
    ::noise_flicker::groups "onoise_total = 1e-05\n"
} -returnCodes error -match glob -result {*no device terms*}
