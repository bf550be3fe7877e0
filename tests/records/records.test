# tcltest cases for models/records.tcl, with the model in Icarus

package require tcltest
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. models records.tcl]
source [file join $here .. .. doc plot_datasheet.tcl]
set cases [file join $here .. cases records]
set scratch [::tcltest::makeDirectory records_scratch]

# A run folder holding one corner's code file
proc code_run {name corner file} {
    set run [file join $::scratch code_$name]
    file mkdir [file join $run spec model $corner]
    file copy -force [file join $::cases $file] [file join $run spec model $corner model_code.txt]
    return $run
}

proc near {value expected relative} {
    expr {abs($value / $expected - 1.0) <= $relative}
}

# A run folder holding one corner's parameter and code files, and its commit beside it
proc parameter_run {name corner file} {
    set run [file join $::scratch $name]
    file mkdir [file join $run spec model $corner]
    file copy -force [file join $::cases $file] [file join $run spec model $corner model_parameters.txt]
    file copy -force [file join $::cases code_known.txt] [file join $run spec model $corner model_code.txt]
    set channel [open $run.commit w]
    puts $channel 1a2b3c4
    close $channel
    return $run
}

set known [dict create VCM 0.9 CODE_A 10 F0_A_HZ 25.0e6 Q_A 4.3 GAIN_A 0.9 CODE_B 42 F0_B_HZ 16.5e6 \
    Q_B 4.3 GAIN_B 0.9 A2 2.0 A3 0.0]

# Trim law

test records_law_known {1/f0 is linear in the code: 25, 16.5 and 2/(1/25 + 1/16.5) = 19.8795 MHz} -body {
    list [near [::records::law_f0 $known 10] 25.0e6 1e-12] [near [::records::law_f0 $known 42] 16.5e6 1e-12] \
        [near [::records::law_f0 $known 26] 19.87952e6 1e-6]
} -result {1 1 1}

test records_law_direction {f0 falls with the code at 0 and 63 too} -body {
    expr {[::records::law_f0 $known 0] > [::records::law_f0 $known 10]
        && [::records::law_f0 $known 63] < [::records::law_f0 $known 42]}
} -result 1

test records_law_negative {a law that runs through zero fails} -body {
    ::records::law_f0 [dict replace $known F0_B_HZ 100.0e6] 63
} -returnCodes error -match glob -result {*no positive f0 at code 63*}

# Parameters

test records_parameters_known {every name of the model is read} -body {
    set parameters [::records::parameters [parameter_run known tt parameters_known.txt] tt]
    list [dict size $parameters] [dict get $parameters F0_B_HZ] [dict get $parameters A3]
} -result {11 16500000.0 0.0}

test records_parameters_missing_name {a file without A3 fails} -body {
    ::records::parameters [parameter_run no_a3 tt parameters_no_a3.txt] tt
} -returnCodes error -match glob -result {*have no A3*}

test records_parameters_extra_name {a name that the model does not take fails} -body {
    ::records::parameters [parameter_run extra tt parameters_extra.txt] tt
} -returnCodes error -match glob -result {*hold STEP*}

test records_parameters_missing_file {a corner without its parameter file fails} -body {
    ::records::parameters [parameter_run known tt parameters_known.txt] ss_hot
} -returnCodes error -match glob -result {*no parameter file*}

test records_parameters_garbled {a garbled parameter file fails} -body {
    ::records::parameters [parameter_run garbled tt ../model_fit/garbled.txt] tt
} -returnCodes error -match glob -result {*model_fit:*}

# The model in Icarus

set probe_folder [file join $scratch probe]
file mkdir $probe_folder
set probe [::records::compile $known $probe_folder]

test records_f0_known {the model's f0 at codes 10 and 26 is the law's within 0.1 %} -body {
    list [near [::records::f0 $probe $probe_folder $known 10] 25.0e6 1e-3] \
        [near [::records::f0 $probe $probe_folder $known 26] 19.87952e6 1e-3]
} -result {1 1}

test records_f0_outside {code 64 fails in the probe} -body {
    ::records::f0 $probe $probe_folder $known 64
} -returnCodes error -match glob -result {*outside 0 to 63*}

# With A2 = 2 per volt, no cubic term, a gain of 0.9 and Q 4.3, the second section's own HD2
# at 100 mVpp is a2 (0.9 x 50 mV) / 2 r2 and the first section's, filtered by the second, is
# a2 (50 mV) / 2 r2^2. Their sum or difference bounds the cascade's HD2.
test records_thd_known {HD2 at 100 mVpp lies within the bounds of the two sections' terms} -body {
    set r2 [::model_fit::rolloff 4.3 2]
    set second [expr {2.0 * 0.9 * 0.05 / 2.0 * $r2}]
    set first [expr {2.0 * 0.05 / 2.0 * $r2 * $r2}]
    lassign [::records::thd $probe $probe_folder 26 19.87952e6 100] thd hd2 hd3
    list [expr {$hd2 > 20.0 * log10($second - $first) && $hd2 < 20.0 * log10($second + $first)}] \
        [expr {abs($thd - $hd2) < 0.05}]
} -result {1 1}

test records_thd_level {HD2 grows 6.02 dB from 100 to 200 mVpp without a cubic term} -body {
    set low [lindex [::records::thd $probe $probe_folder 26 19.87952e6 100] 1]
    set high [lindex [::records::thd $probe $probe_folder 26 19.87952e6 200] 1]
    expr {abs($high - $low - 6.02) < 0.05}
} -result 1

test records_thd_bad_frequency {a tone at a frequency the probe cannot run fails} -body {
    ::records::thd $probe $probe_folder 26 5.0e9 100
} -returnCodes error -match glob -result {*vvp*}

test records_compile_fails {a parameter that the probe does not have fails in iverilog} -body {
    ::records::compile [dict replace $known NOKIT 1.0] [file join $scratch probe]
} -returnCodes error -match glob -result {*iverilog*}

# Record files

test records_write_read {notes and rows read back through the datasheet's reader} -body {
    set path [file join $scratch model_trim_curve.csv]
    ::records::write $path {"f0 of the ifpass model at every trim code" "run: build/signoff/ifpass" \
        "commit: 1a2b3c4" "corners: tt"} {corner code f0_hz} {tt,0,29910270.3 tt,1,29346016.7}
    set record [::datasheet::read_record $path {corner code f0_hz}]
    list [dict get $record notes commit] [::datasheet::corner_rows $record tt] [file exists $path.tmp]
} -result {1a2b3c4 {{0.0 29910270.3} {1.0 29346016.7}} 0}

# Command

test records_main_no_commit {a run folder without its commit file fails} -body {
    set run [file join $scratch no_commit]
    file mkdir $run
    ::records::main [list -corners tt $run [file join $scratch out]]
} -returnCodes error -match glob -result {*no commit file*}

test records_main_no_parameters {a corner named without its parameters fails before any run} -body {
    ::records::main [list -corners tt,ss_hot [parameter_run main tt parameters_known.txt] [file join $scratch out]]
} -returnCodes error -match glob -result {*no parameter file*ss_hot*}

test records_main_no_run {a missing run folder fails} -body {
    ::records::main [list [file join $scratch nowhere] [file join $scratch out]]
} -returnCodes error -match glob -result {*no run folder*}

test records_main_option {an unknown option fails} -body {
    ::records::main [list -corner tt]
} -returnCodes error -match glob -result {*unknown option -corner*}

test records_main_corner {an unknown corner fails} -body {
    ::records::main [list -corners nokit]
} -returnCodes error -match glob -result {*unknown corner "nokit"*}

# Code of the tones

test records_code_known {the model bench's code is read} -body {
    ::records::tone_code [code_run known tt code_known.txt] tt
} -result 26

test records_code_range {a code outside 4 to 59 fails} -body {
    ::records::tone_code [code_run range tt code_out_of_range.txt] tt
} -returnCodes error -match glob -result {*not a whole code from 4 to 59*}

test records_code_extra {a file with more than the code fails} -body {
    ::records::tone_code [code_run extra tt code_extra.txt] tt
} -returnCodes error -match glob -result {*not CODE alone*}

test records_code_missing {a missing code file fails} -body {
    ::records::tone_code [file join $scratch nowhere] tt
} -returnCodes error -match glob -result {*no parameter file*model_code.txt*}
