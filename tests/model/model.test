# tcltest cases for the SystemVerilog model, its testbench and its probe, run in Icarus

package require tcltest
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root trim ifpass_trim.tcl]
source [file join $root benches response.tcl]
source [file join $root benches thd_reader.tcl]
set models [file join $root models]
set scratch [::tcltest::makeDirectory model_scratch]

# Exit status and output, stderr included, of one command
proc run {args} {
    set status 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
            regsub {\n?child process exited abnormally$} $output {} output
        } else {
            set status -1
        }
    }
    return [list $status $output]
}

# The testbench is compiled with the probe's file, which holds the measurements it shares
proc compile {binary top args} {
    global models
    set sources [list [file join $models ifpass.sv]]
    if {$top eq "ifpass_tb"} {
        lappend sources [file join $models ifpass_tb.sv]
    }
    lappend sources [file join $models ifpass_probe.sv]
    lassign [run iverilog -g2012 -s $top {*}$args -o $binary {*}$sources] status output
    if {$status} {
        error "iverilog failed with status $status: $output"
    }
    return $binary
}

# The probe built once a run with its default parameters
proc probe {} {
    global scratch probe_binary
    if {![info exists probe_binary]} {
        set binary [file join $scratch probe.vvp]
        file delete $binary
        set probe_binary [compile $binary ifpass_probe]
    }
    return $probe_binary
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Testbench

test bench {the model's testbench ends with its PASS line and a zero exit} -body {
    set binary [compile [file join $::scratch tb.vvp] ifpass_tb]
    lassign [run vvp -n $binary] status output
    set last [lindex [split [string trim $output] \n] end]
    if {$status == 0 && [regexp {^ifpass_tb: PASS \([0-9]+ checks\)$} $last]} {
        return passed
    }
    set failed [lsearch -all -inline -regexp [split $output \n] {FAIL}]
    return "status $status, last line \"$last\"\n[join $failed \n]"
} -result passed

# Probe at its defaults

# Two sections of Q 4.3 and gain 0.89 at 20.0 MHz: -2.024 dB at f0 and a -3 dB bandwidth of
# 20 MHz * sqrt(10^0.15 - 1) / 4.3 = 2.987 MHz
test probe-response {the response file holds 801 finite points that peak at 20.0 MHz} -body {
    set path [file join $::scratch response.txt]
    lassign [run vvp -n [probe] +mode=response +code=26 +fstart=10e6 +fstop=30e6 +points=801 \
        +out=$path] status output
    if {$status} {
        error "probe failed with status $status: $output"
    }
    set pairs [::response::read_file $path]
    set figures [::response::figures $pairs 10.0e6]
    list [llength $pairs] [lindex $pairs 0] [lindex $pairs end-1] \
        [near [dict get $figures f0_hz] 20.0e6 20.0e3] \
        [near [dict get $figures gain_db] -2.024 0.01] \
        [near [dict get $figures bw_hz] 2.987e6 10.0e3]
} -result {1602 10000000.0 30000000.0 1 1 1}

test probe-tone {the tone file reads as samples with a tone of 0.05 * 0.89^2 V at 20 MHz} -body {
    set path [file join $::scratch tone.txt]
    lassign [run vvp -n [probe] +mode=tone +code=26 +frequency=20e6 +amplitude=0.05 +stop=1.5e-6 \
        +out=$path] status output
    if {$status} {
        error "probe failed with status $status: $output"
    }
    lassign [::thd_reader::read_samples $path] times values
    set result [::thd_reader::analyse $path 20e6 1.5e-6 10]
    list [llength $times] [lindex $times end] [near [dict get $result amplitude] 0.039605 4e-5] \
        [expr {[dict get $result thd_dbc] < -80}]
} -result {6001 1.5e-6 1 1}

# Probe with parameters of its own

test probe-parameters {parameters given to iverilog reach the model} -body {
    set binary [compile [file join $::scratch probe_18mhz.vvp] ifpass_probe \
        -Pifpass_probe.CODE_A=26 -Pifpass_probe.F0_A_HZ=18.0e6 -Pifpass_probe.GAIN_A=1.0 \
        -Pifpass_probe.GAIN_B=1.0]
    set path [file join $::scratch response_18mhz.txt]
    lassign [run vvp -n $binary +mode=response +code=26 +fstart=14e6 +fstop=22e6 +points=321 \
        +out=$path] status output
    if {$status} {
        error "probe failed with status $status: $output"
    }
    set figures [::response::figures [::response::read_file $path] 14.0e6]
    list [near [dict get $figures f0_hz] 18.0e6 18.0e3] [near [dict get $figures gain_db] 0.0 0.01]
} -result {1 1}

test probe-not-finite {a model that turns NaN ends the tone run} -body {
    set binary [compile [file join $::scratch probe_negative_q.vvp] ifpass_probe \
        -Pifpass_probe.Q_B=-10]
    lassign [run vvp -n $binary +mode=tone +code=63 +frequency=20e6 +amplitude=0.05 +stop=1e-7 \
        +out=[file join $::scratch tone_nan.txt]] status output
    list $status [regexp -line {^probe: vout is -?nan at } $output]
} -result {1 1}

# Probe arguments

test probe-missing-out {a missing +out= ends the run} -body {
    run vvp -n [probe] +mode=tone +code=26 +frequency=20e6 +amplitude=0.05 +stop=1e-7
} -result {1 {probe: missing +out=}}

test probe-missing-mode {a missing +mode= ends the run} -body {
    run vvp -n [probe] +code=26
} -result {1 {probe: missing +mode=response or +mode=tone}}

test probe-garbled-code {an unparsable code ends the run} -body {
    run vvp -n [probe] +mode=response +code=2x +fstart=10e6 +fstop=30e6 +points=801 \
        +out=[file join $::scratch garbled.txt]
} -result {1 {probe: +code=2x is not an integer}}

test probe-bad-out {an output file that cannot be opened ends the run} -body {
    set path [file join $::scratch no_such_folder tone.txt]
    lassign [run vvp -n [probe] +mode=tone +code=26 +frequency=20e6 +amplitude=0.05 +stop=1e-7 \
        +out=$path] status output
    list $status [string equal $output "probe: cannot open $path for writing"]
} -result {1 1}
