package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root benches thd_reader.tcl]
set cases [file join $root tests cases thd]
set scratch [makeDirectory thd_scratch]

# Within 0.05 dB unless told
proc near {value expected {tolerance 0.05}} {
    expr {abs($value - $expected) <= $tolerance}
}

# A tone with set harmonics, sampled with uneven steps as a transient run gives them
proc write_tone {path frequency amplitudes {phases {}} {stop 1e-6}} {
    set channel [open $path w]
    set time 0.0
    set n 0
    while {$time <= $stop} {
        set value 0.9
        set k 1
        foreach amplitude $amplitudes {
            set phase [expr {[llength $phases] ? [lindex $phases [expr {$k - 1}]] : 0.0}]
            set value [expr {$value + $amplitude*sin(2*acos(-1)*$k*$frequency*$time + $phase)}]
            incr k
        }
        puts $channel "$time $value"
        incr n
        set time [expr {$time + 0.2e-9*(1.0 + 0.5*sin(0.7*$n))}]
    }
    close $channel
}

test known_answer {HD2 at -40 dBc and HD3 at -46 dBc give THD -39.03 dBc} -body {
    write_tone $scratch/known.txt 20e6 {0.05 0.0005 0.00025}
    set result [::thd_reader::analyse $scratch/known.txt 20e6 1e-6 10]
    list [near [dict get $result thd_dbc] -39.03] [near [dict get $result hd2_dbc] -40.00] \
        [near [dict get $result hd3_dbc] -46.02] [near [dict get $result amplitude] 0.05 0.0001]
} -result {1 1 1 1}

test large_distortion {10 % of HD2 reads -20 dBc, never +20} -body {
    write_tone $scratch/large.txt 20e6 {0.05 0.005}
    near [dict get [::thd_reader::analyse $scratch/large.txt 20e6 1e-6 10] thd_dbc] -20.0
} -result 1

test phase_of_harmonic {an inverted HD3 reads the same} -body {
    write_tone $scratch/inverted.txt 20e6 {0.05 0 0.0005} {0 0 3.14159265}
    near [dict get [::thd_reader::analyse $scratch/inverted.txt 20e6 1e-6 10] hd3_dbc] -40.0
} -result 1

test pure_tone {a clean tone sits far below the limit} -body {
    write_tone $scratch/pure.txt 15.3e6 {0.1}
    expr {[dict get [::thd_reader::analyse $scratch/pure.txt 15.3e6 1e-6 8] thd_dbc] < -80}
} -result 1

test missing_file {no samples file fails} -body {
    ::thd_reader::analyse $scratch/none.txt 20e6 1e-6 10
} -returnCodes error -match glob -result {*no samples file*}

test garbled_value {a word among the numbers fails} -body {
    ::thd_reader::analyse $cases/garbled.txt 20e6 3e-10 1
} -returnCodes error -match glob -result {*not numeric*}

test repeated_time {a time that does not rise fails} -body {
    ::thd_reader::analyse $cases/time_repeats.txt 20e6 1e-10 1
} -returnCodes error -match glob -result {*does not rise*}

test window_outside {a window past the samples fails} -body {
    write_tone $scratch/short.txt 20e6 {0.05} {} 2e-7
    ::thd_reader::analyse $scratch/short.txt 20e6 1e-6 10
} -returnCodes error -match glob -result {*not inside the samples*}

test bad_frequency {a frequency that is no number fails} -body {
    ::thd_reader::analyse $scratch/known.txt nan 1e-6 10
} -returnCodes error -match glob -result {*not a positive number*}

