# Harmonic distortion of a sampled tone, for the thd bench

namespace eval ::thd_reader {
    variable points_per_period 64
}

# Samples from an ngspice wrdata file: one "time value" pair a line
proc ::thd_reader::read_samples {path} {
    if {![file readable $path]} {
        error "thd_reader: no samples file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set times {}
    set values {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != 2} {
            error "thd_reader: line '$line' of $path is not a time and a value"
        }
        lassign $words time value
        if {![regexp $number $time] || ![regexp $number $value]} {
            error "thd_reader: line '$line' of $path is not numeric"
        }
        if {[llength $times] && $time <= [lindex $times end]} {
            error "thd_reader: time does not rise at '$line' of $path"
        }
        lappend times [expr {double($time)}]
        lappend values [expr {double($value)}]
    }
    if {[llength $times] < 16} {
        error "thd_reader: $path holds [llength $times] samples, too few for a spectrum"
    }
    return [list $times $values]
}

# Linear interpolation onto a uniform grid from start, whole periods of the tone
proc ::thd_reader::resample {times values start step count} {
    set last [expr {$start + $step*($count - 1)}]
    if {$start < [lindex $times 0] || $last > [lindex $times end]} {
        error "thd_reader: the window [format %.4g $start] to [format %.4g $last] s is not inside the samples"
    }
    set output {}
    set index 0
    set size [llength $times]
    for {set n 0} {$n < $count} {incr n} {
        set time [expr {$start + $step*$n}]
        while {$index < $size - 2 && [lindex $times [expr {$index + 1}]] < $time} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        lappend output [expr {$v0 + ($v1 - $v0)*($time - $t0)/($t1 - $t0)}]
    }
    return $output
}

# Amplitude of harmonic k over a record of whole periods
proc ::thd_reader::harmonic {record periods k} {
    set count [llength $record]
    set real 0.0
    set imaginary 0.0
    set n 0
    foreach value $record {
        set angle [expr {2.0*acos(-1)*$k*$periods*$n/$count}]
        set real [expr {$real + $value*cos($angle)}]
        set imaginary [expr {$imaginary + $value*sin($angle)}]
        incr n
    }
    return [expr {2.0*hypot($real, $imaginary)/$count}]
}

# THD, HD2 and HD3 in dBc of the tone at frequency over the last periods before stop
proc ::thd_reader::analyse {path frequency stop periods {harmonics 9}} {
    if {!([string is double -strict $frequency] && $frequency > 0)} {
        error "thd_reader: tone frequency '$frequency' is not a positive number"
    }
    variable points_per_period
    lassign [read_samples $path] times values
    set step [expr {1.0/($frequency*$points_per_period)}]
    set count [expr {$points_per_period*$periods}]
    set start [expr {$stop - $step*$count}]
    set record [resample $times $values $start $step $count]

    set mean [expr {[tcl::mathop::+ {*}$record]/$count}]
    set centred {}
    foreach value $record {
        lappend centred [expr {$value - $mean}]
    }

    set fundamental [harmonic $centred $periods 1]
    if {$fundamental <= 0} {
        error "thd_reader: no tone at [format %.4g $frequency] Hz in $path"
    }
    set sum 0.0
    for {set k 2} {$k <= $harmonics} {incr k} {
        set amplitude($k) [harmonic $centred $periods $k]
        set sum [expr {$sum + $amplitude($k)**2}]
    }
    set floor 1e-30
    return [dict create \
        amplitude $fundamental \
        thd_dbc [expr {10*log10(max($sum, $floor)/$fundamental**2)}] \
        hd2_dbc [expr {20*log10(max($amplitude(2), $floor)/$fundamental)}] \
        hd3_dbc [expr {20*log10(max($amplitude(3), $floor)/$fundamental)}]]
}
