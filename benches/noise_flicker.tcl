# Flicker part and largest device groups of the noise bench's output noise, from run.log

namespace eval ::noise_flicker {}

# Every integrated 1/f term of the output noise, found by the generator's suffix so that
# extracted device names need no list. Returns the total flicker output noise in V rms.
proc ::noise_flicker::output_flicker {text} {
    set number {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}
    set power 0.0
    set count 0
    set seen {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(onoise_total\S*[._]1overf)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![regexp "^$number\$" $value]} {
            error "noise_flicker: $name is not a number: \"$value\""
        }
        if {[dict exists $seen $name]} {
            error "noise_flicker: $name is printed twice"
        }
        dict set seen $name $value
        set power [expr {$power + double($value)**2}]
        incr count
    }
    if {$count == 0} {
        error "noise_flicker: no 1/f terms of the output noise in the log"
    }
    return [expr {sqrt($power)}]
}

# The one value printed under name
proc ::noise_flicker::figure {text name} {
    set matches [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text]
    if {[llength $matches] == 0} {
        error "noise_flicker: no $name in the log"
    }
    if {[llength $matches] > 2} {
        error "noise_flicker: $name is printed more than once"
    }
    set value [lindex $matches 1]
    if {![string is double -strict $value] || [catch {expr {$value > -Inf && $value < Inf}} finite]
            || !$finite} {
        error "noise_flicker: $name is not a finite number: \"$value\""
    }
    return [expr {double($value)}]
}

# Output noise power by device group, one group a block and device kind ("xsec nfet_01v8",
# "xbuf res"), because extraction renames the drawn devices. A device's total line is the
# MOS line that ends in its model, or a resistor's rbody and rhead lines. Returns
# {group fraction ...} of onoise_total squared, largest first, at most count groups.
proc ::noise_flicker::groups {text {count 5}} {
    set total [figure $text onoise_total]
    if {!($total > 0)} {
        error "noise_flicker: onoise_total is not positive: $total"
    }
    set power [dict create]
    set seen {}
    foreach line [split $text \n] {
        if {[regexp {^\s*onoise_total\.m\.xdut\.(\w+)\.\S*\.msky130_fd_pr__(\w+)\s*=\s*(\S+)\s*$} $line -> block model value]} {
            set group "[string trimright $block 0123456789] $model"
        } elseif {[regexp {^\s*onoise_total_r\.xdut\.(\w+)\.\S*\.(rbody|rhead)\s*=\s*(\S+)\s*$} $line -> block - value]} {
            set group "[string trimright $block 0123456789] res"
        } else {
            continue
        }
        set name [string trim [lindex [split $line =] 0]]
        if {[dict exists $seen $name]} {
            error "noise_flicker: $name is printed twice"
        }
        dict set seen $name 1
        if {![string is double -strict $value] || !($value >= 0 && $value < Inf)} {
            error "noise_flicker: $name is not a finite number: \"$value\""
        }
        set before [expr {[dict exists $power $group] ? [dict get $power $group] : 0.0}]
        dict set power $group [expr {$before + double($value)**2}]
    }
    if {[dict size $power] == 0} {
        error "noise_flicker: no device terms of the output noise in the log"
    }
    set shares {}
    dict for {group value} $power {
        lappend shares [list $group [expr {$value / $total**2}]]
    }
    return [concat {*}[lrange [lsort -real -decreasing -index 1 $shares] 0 [expr {$count - 1}]]]
}

# Flicker noise at the output and referred to the input by the gain at f0, both in uV rms
proc ::noise_flicker::analyse {path} {
    if {![file readable $path]} {
        error "noise_flicker: no log $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set output [output_flicker $text]
    set gain [expr {10.0**([figure $text gain_f0_db] / 20.0)}]
    set result [dict create vn_flicker_out_uv [expr {1e6 * $output}] vn_flicker_in_uv [expr {1e6 * $output / $gain}]]
    foreach {group share} [groups $text] {
        dict set result share_[string map {" " _} $group]_pct [expr {100.0 * $share}]
    }
    return $result
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "noise_flicker: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {::noise_flicker::analyse [file join $::env(SIGNOFF_DIR) run.log]} result]} {
        puts stderr $result
        exit 1
    }
    dict for {name value} $result {
        puts [format "%s = %.4f" $name $value]
    }
}
