package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $root tests cases startup]
set scratch [makeDirectory startup_scratch]

# The bench's own deck, with the filter replaced by a stand-in from tests/cases/startup
proc run_bench {case} {
    global root cases scratch
    set channel [open [file join $root benches startup.sp]]
    set deck [read $channel]
    close $channel
    set included 0
    set lines {}
    foreach line [split $deck \n] {
        if {[string match {.include *} $line]} {
            if {!$included} {
                lappend lines ".include [file join $cases $case.sp]"
                set included 1
            }
            continue
        }
        lappend lines $line
    }
    set path [file join $scratch $case.sp]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    catch {exec ngspice -b $path 2>@1} log

    # every value printed under a name, in order
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)} $line -> name value] && [string is double -strict $value]} {
            dict lappend figures $name $value
        }
    }
    list $figures $log
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

lassign [run_bench known] known known_log

test levels_known {each level in order, with its sign} -body {
    lmap value [dict get $known level_err_mv] expected {20 -30 10 -40} {near $value $expected 0.01}
} -result {1 1 1 1}

test output_level_known {output 5 mV above 0.9 V} -body {
    near [lindex [dict get $known vout_err_mv] 0] 5.0 0.01
} -result 1

test current_known {10 % more supply current after the ramp, with 10 uA of iref in both} -body {
    list [near [lindex [dict get $known idd_err_pct] 0] 9.901 0.01] \
        [near [lindex [dict get $known idd_ma] 0] 1.11 0.001]
} -result {1 1}

test settle_known {the output decays into the 30 mV band 1.84 us after the ramp} -body {
    near [lindex [dict get $known settle_us] 0] [expr {log(0.6/0.035) - 1.0}] 0.01
} -result 1

test tone_known {a gain of 1 in the transient against 0.5 in AC reads +6.02 dB, never -6.02} -body {
    list [near [lindex [dict get $known tone_db] 0] 0.0 0.2] \
        [near [lindex [dict get $known tone_err_db] 0] 6.02 0.2]
} -result {1 1}

test unsettled {an output outside the band at the read time prints no settle_us} -body {
    lassign [run_bench unsettled] figures log
    list [dict exists $figures settle_us] [string match "*still outside 30 mV*" $log] \
        [near [lindex [dict get $figures vout_err_mv] 0] -400.0 0.1]
} -result {0 1 1}

test missing_node {a node that is not there voids every figure} -body {
    lassign [run_bench no_y2] figures log
    list [dict exists $figures level_err_mv] [dict exists $figures settle_us] \
        [dict exists $figures tone_err_db] [string match "*some measures found nothing*" $log]
} -result {0 0 0 1}
