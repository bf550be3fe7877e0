# tcltest cases for the readers of doc/plot_datasheet.tcl

package require tcltest
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. doc plot_datasheet.tcl]
set cases [file join $here .. cases records]
set scratch [::tcltest::makeDirectory datasheet_scratch]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Dense sweep of two sections of Q 4.3 at f0, 10 kHz steps from 5 to 40 MHz, as the trim bench writes it
proc write_sweep {path f0} {
    set channel [open $path w]
    for {set step 0} {$step <= 3500} {incr step} {
        set frequency [expr {5.0e6 + $step * 1.0e4}]
        set x [expr {$frequency / $f0}]
        puts $channel [format " %.10e %.10e " $frequency [expr {-1.0 - 20.0 * log10(1.0 + 4.3**2 * ($x - 1.0 / $x)**2)}]]
    }
    close $channel
}

# A corner of a run: a header at its own temperature and final sweeps named by temperature and code
proc make_corner {run corner own code centres} {
    set folder [file join $run spec trim $corner]
    file mkdir $folder
    set channel [open [file join $folder header.spice] w]
    puts $channel "* $corner\n.temp $own\n.param vdd=1.8"
    close $channel
    dict for {temperature f0} $centres {
        set name [string map {- m} $temperature]
        write_sweep [file join $folder [format final_t%s_c%02d.txt $name $code]] $f0
    }
    return $folder
}

# Corner names

test datasheet_corners_known {corners given with commas and spaces come back in order} -body {
    ::records::corner_list "ss_hot, tt ff_hot"
} -result {ss_hot tt ff_hot}

test datasheet_corners_unknown {a corner that the run does not have fails} -body {
    ::records::corner_list "tt nokit"
} -returnCodes error -match glob -result {*unknown corner "nokit"*}

test datasheet_corners_twice {a corner named twice fails} -body {
    ::records::corner_list "tt,tt"
} -returnCodes error -match glob -result {*named twice*}

test datasheet_corners_none {an empty list fails} -body {
    ::records::corner_list " , "
} -returnCodes error -match glob -result {*no corner named*}

# Commit beside the run folder

test datasheet_commit_known {the commit is read from RUN.commit beside the folder} -body {
    ::records::read_commit [file join $cases commit_known]
} -result 1a2b3c4-dirty

test datasheet_commit_missing {a run without its commit file fails} -body {
    ::records::read_commit [file join $cases commit_absent]
} -returnCodes error -match glob -result {*no commit file*}

test datasheet_commit_two {a commit file of two names fails} -body {
    ::records::read_commit [file join $cases commit_two]
} -returnCodes error -match glob -result {*does not hold one commit name*}

test datasheet_commit_empty {an empty commit file fails} -body {
    ::records::read_commit [file join $cases commit_empty]
} -returnCodes error -match glob -result {*does not hold one commit name*}

# Corner temperature

proc header_run {name} {
    set run [file join $::scratch header_$name]
    file mkdir [file join $run spec trim ss_cold]
    file copy -force [file join $::cases $name.spice] [file join $run spec trim ss_cold header.spice]
    return $run
}

test datasheet_temperature_known {.temp -20 is -20 C, sign kept} -body {
    ::datasheet::corner_temperature [header_run header_cold] ss_cold
} -result -20.0

test datasheet_temperature_two {a header with two .temp lines fails} -body {
    ::datasheet::corner_temperature [header_run header_two_temps] ss_cold
} -returnCodes error -match glob -result {*2 .temp lines, not one*}

test datasheet_temperature_none {a header without .temp fails} -body {
    ::datasheet::corner_temperature [header_run header_no_temp] ss_cold
} -returnCodes error -match glob -result {*0 .temp lines, not one*}

test datasheet_temperature_garbled {a .temp that is not a number fails} -body {
    ::datasheet::corner_temperature [header_run header_garbled] ss_cold
} -returnCodes error -match glob -result {*not a finite number*}

test datasheet_temperature_missing {a corner without a header fails} -body {
    ::datasheet::corner_temperature [file join $scratch nowhere] tt
} -returnCodes error -match glob -result {*no file*header.spice*}

# Final sweeps and drift

test datasheet_sweeps_known {the code and the sweep of each temperature are found by name} -body {
    set run [file join $scratch sweeps_known]
    make_corner $run ss_hot 85 10 {27 20.0e6 -20 20.6e6 85 19.1e6}
    set sweeps [::datasheet::final_sweeps $run ss_hot]
    list [dict get $sweeps code] [dict get $sweeps own] [lsort -real [dict keys [dict get $sweeps paths]]] \
        [file tail [dict get $sweeps paths -20.0]]
} -result {10 85.0 {-20.0 27.0 85.0} final_tm20_c10.txt}

test datasheet_drift_known {20.6 and 19.1 MHz against 20.0 MHz at 27 C are +3 % and -4.5 %} -body {
    set run [file join $scratch drift_known]
    make_corner $run tt 27 26 {27 20.0e6 -20 20.6e6 85 19.1e6}
    set points [::datasheet::drift [::datasheet::final_sweeps $run tt]]
    list [lindex $points 0] [near [lindex $points 1] 3.0 0.01] [lindex $points 2] [near [lindex $points 3] 0.0 1e-9] \
        [lindex $points 4] [near [lindex $points 5] -4.5 0.01]
} -result {-20.0 1 27.0 1 85.0 1}

test datasheet_drift_reversed {cold low and hot high give the opposite signs} -body {
    set run [file join $scratch drift_reversed]
    make_corner $run tt 27 26 {27 20.0e6 -20 19.1e6 85 20.6e6}
    set points [::datasheet::drift [::datasheet::final_sweeps $run tt]]
    list [near [lindex $points 1] -4.5 0.01] [near [lindex $points 5] 3.0 0.01]
} -result {1 1}

test datasheet_sweeps_two_codes {final sweeps at different codes fail} -body {
    set run [file join $scratch sweeps_two_codes]
    set folder [make_corner $run tt 27 26 {27 20.0e6 -20 20.6e6 85 19.1e6}]
    file rename [file join $folder final_t85_c26.txt] [file join $folder final_t85_c27.txt]
    ::datasheet::final_sweeps $run tt
} -returnCodes error -match glob -result {*different codes: 26 27*}

test datasheet_sweeps_missing_temperature {a corner without its 85 C sweep fails} -body {
    set run [file join $scratch sweeps_missing]
    make_corner $run tt 27 26 {27 20.0e6 -20 20.6e6}
    ::datasheet::final_sweeps $run tt
} -returnCodes error -match glob -result {*no final sweep at 85 C*}

test datasheet_sweeps_own_missing {a corner at 60 C without a 60 C sweep fails} -body {
    set run [file join $scratch sweeps_own]
    make_corner $run ff_hot 60 50 {27 20.0e6 -20 20.6e6 85 19.1e6}
    ::datasheet::final_sweeps $run ff_hot
} -returnCodes error -match glob -result {*no final sweep at 60 C*}

test datasheet_sweeps_bad_name {a final sweep with a garbled name fails} -body {
    set run [file join $scratch sweeps_bad_name]
    set folder [make_corner $run tt 27 26 {27 20.0e6 -20 20.6e6 85 19.1e6}]
    file copy [file join $folder final_t27_c26.txt] [file join $folder final_t27_cX6.txt]
    ::datasheet::final_sweeps $run tt
} -returnCodes error -match glob -result {*is not named final_tTEMP_cCODE.txt*}

test datasheet_drift_garbled {a garbled line in a sweep fails the drift} -body {
    set run [file join $scratch drift_garbled]
    set folder [make_corner $run tt 27 26 {27 20.0e6 -20 20.6e6 85 19.1e6}]
    set channel [open [file join $folder final_t85_c26.txt] a]
    puts $channel " 4.0010000000e+07 -3.0e+01x "
    close $channel
    ::datasheet::drift [::datasheet::final_sweeps $run tt]
} -returnCodes error -match glob -result {*not a finite number*}

# values.csv

test datasheet_values_known {the thd bench's figures at 100 and 200 mVpp at a corner} -body {
    set values [::datasheet::read_values [file join $cases values_known.csv]]
    list [::datasheet::value $values thd ss_hot] [::datasheet::value $values thd_200mvpp tt] \
        [::datasheet::value $values thd_mc "tt sample 1"]
} -result {-40.242 -35.361 -43.858}

test datasheet_values_absent {a row that the run does not hold at that corner fails} -body {
    ::datasheet::value [::datasheet::read_values [file join $cases values_known.csv]] thd ff_hot
} -returnCodes error -match glob -result {*0 values of thd at ff_hot, not one*}

test datasheet_values_twice {a row held twice at one corner fails} -body {
    ::datasheet::value [::datasheet::read_values [file join $cases values_known.csv]] f0_drift tt
} -returnCodes error -match glob -result {*2 values of f0_drift at tt, not one*}

test datasheet_values_no_header {a values file without its header fails} -body {
    ::datasheet::read_values [file join $cases values_no_header.csv]
} -returnCodes error -match glob -result {*does not begin with the header*}

test datasheet_values_garbled {a line of four fields fails} -body {
    ::datasheet::read_values [file join $cases values_garbled.csv]
} -returnCodes error -match glob -result {*line 3 of*is not five fields*}

test datasheet_values_not_finite {a NaN value fails} -body {
    ::datasheet::read_values [file join $cases values_not_finite.csv]
} -returnCodes error -match glob -result {*not a finite number*}

test datasheet_values_missing {a run without values.csv fails} -body {
    ::datasheet::read_values [file join $cases values_absent.csv]
} -returnCodes error -match glob -result {*no file*}

# Model records

set thd_columns {corner amplitude_mvpp thd_dbc hd2_dbc hd3_dbc}

test datasheet_record_known {notes and the rows of one corner, in the record's order} -body {
    set record [::datasheet::read_record [file join $cases record_known.csv] $thd_columns]
    list [dict get $record notes commit] [dict get $record notes corners] \
        [::datasheet::corner_rows $record ss_hot]
} -result {1a2b3c4 {tt ss_hot} {{100.0 -40.5 -40.51 -66.0} {200.0 -34.4 -34.42 -54.0}}}

test datasheet_record_absent_corner {a corner without rows fails} -body {
    ::datasheet::corner_rows [::datasheet::read_record [file join $cases record_known.csv] $thd_columns] ff_hot
} -returnCodes error -match glob -result {*no rows at ff_hot*}

test datasheet_record_no_commit {a record that does not say its commit fails} -body {
    ::datasheet::read_record [file join $cases record_no_commit.csv] $thd_columns
} -returnCodes error -match glob -result {*does not say its commit*}

test datasheet_record_columns {HD2 and HD3 swapped in the header fail} -body {
    ::datasheet::read_record [file join $cases record_columns.csv] $thd_columns
} -returnCodes error -match glob -result {*has the columns*}

test datasheet_record_garbled {a garbled figure fails} -body {
    ::datasheet::read_record [file join $cases record_garbled.csv] $thd_columns
} -returnCodes error -match glob -result {*not a finite number*}

test datasheet_record_short_row {a row without its HD3 fails} -body {
    ::datasheet::read_record [file join $cases record_short_row.csv] $thd_columns
} -returnCodes error -match glob -result {*is not 5 fields*}

test datasheet_record_missing {a missing record fails} -body {
    ::datasheet::read_record [file join $cases model_thd.csv] $thd_columns
} -returnCodes error -match glob -result {*no file*}

# Noise density

test datasheet_noise_known {1 to 40 MHz of the output density, ends included} -body {
    set pairs [::datasheet::read_noise [file join $cases noise_known.txt] 1.0e6 40.0e6]
    list [expr {[llength $pairs] / 2}] [lindex $pairs 0] [near [lindex $pairs 1] 2.1e-7 1e-15] \
        [lindex $pairs 36] [near [lindex $pairs 37] 3.0e-8 1e-15] [lindex $pairs end-1] [near [lindex $pairs end] 1.0e-8 1e-15]
} -result {79 1000000.0 1 10000000.0 1 40000000.0 1}

test datasheet_noise_short {a density that stops before 40 MHz fails} -body {
    ::datasheet::read_noise [file join $cases noise_short.txt] 1.0e6 40.0e6
} -returnCodes error -match glob -result {*does not cover 1.0 to 40.0 MHz*}

test datasheet_noise_garbled {a line of three columns fails} -body {
    ::datasheet::read_noise [file join $cases noise_garbled.txt] 1.0e6 40.0e6
} -returnCodes error -match glob -result {*line 41 of*is not four columns*}

test datasheet_noise_falling {a frequency that does not rise fails} -body {
    ::datasheet::read_noise [file join $cases noise_falling.txt] 1.0e6 40.0e6
} -returnCodes error -match glob -result {*does not rise on line 42*}

# Plot scripts

test datasheet_quoted {quotes, backslashes and new lines are escaped for gnuplot} -body {
    ::datasheet::Quoted "a \"b\" c\\d\ne"
} -result {"a \"b\" c\\d\ne"}

test datasheet_response_script {each corner is a line with its temperature and code in the legend} -body {
    set text [::datasheet::response_script out.png caption \
        [dict create ss_cold [dict create code 10 temperature -20.0 pairs {5.0e6 -49.0 2.0e7 -1.5}]]]
    list [expr {[string first "\$ss_cold << EOD\n5 -49\n20 -1.5\nEOD\n" $text] >= 0}] \
        [string match {*title "ss_cold, -20 C, code 10"*} $text]
} -result {1 1}

