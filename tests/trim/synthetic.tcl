# Synthetic filter for the trim tests
#
# Two identical second-order bandpass sections with Q 4.3, so the gain in dB is
# -20 log10(1 + Q^2 (x - 1/x)^2) with x = f/f0. The centre frequency follows
# 1/f0(code) = (1 + slope (code - 26)) / f_untrimmed, linear in code as in the capacitor banks.

namespace eval ::synthetic {
    variable q 4.3
}

proc ::synthetic::f0 {untrimmed slope code} {
    return [expr {$untrimmed / (1.0 + $slope * ($code - 26))}]
}

proc ::synthetic::gains {f0 frequencies} {
    variable q
    set gains {}
    foreach frequency $frequencies {
        set x [expr {$frequency / $f0}]
        lappend gains [expr {-20.0 * log10(1.0 + $q * $q * ($x - 1.0 / $x) ** 2)}]
    }
    return $gains
}

# Measurement callback: {*}[filter 22.8e6] code frequencies
proc ::synthetic::filter {untrimmed {slope 0.0124}} {
    return [list ::synthetic::Measure $untrimmed $slope]
}

proc ::synthetic::Measure {untrimmed slope code frequencies} {
    lappend ::synthetic::calls $code
    return [gains [f0 $untrimmed $slope $code] $frequencies]
}

# Fixed f0 per code, for equal and reversed slopes
proc ::synthetic::table {f0_by_code {default 20.0e6}} {
    return [list ::synthetic::Table $f0_by_code $default]
}

proc ::synthetic::Table {f0_by_code default code frequencies} {
    lappend ::synthetic::calls $code
    set f0 [expr {[dict exists $f0_by_code $code] ? [dict get $f0_by_code $code] : $default}]
    return [gains $f0 $frequencies]
}

# Corrupts the reply at one code: replaces the value at index with text, or drops it
proc ::synthetic::corrupt {untrimmed code index replacement} {
    return [list ::synthetic::Corrupt $untrimmed $code $index $replacement]
}

proc ::synthetic::Corrupt {untrimmed bad_code index replacement code frequencies} {
    set gains [gains [f0 $untrimmed 0.0124 $code] $frequencies]
    if {$code != $bad_code} {
        return $gains
    }
    if {$replacement eq "drop"} {
        return [lreplace $gains $index $index]
    }
    return [lreplace $gains $index $index $replacement]
}

# Shifts f0 by a fraction on the second sweep of any code, as a drifting part would
proc ::synthetic::drifting {untrimmed shift} {
    variable seen
    array unset seen
    return [list ::synthetic::Drifting $untrimmed $shift]
}

proc ::synthetic::Drifting {untrimmed shift code frequencies} {
    variable seen
    set f0 [f0 $untrimmed 0.0124 $code]
    # The fine sweep follows each coarse one, so the third call of a code is the verification
    incr seen($code)
    if {$seen($code) > 2} {
        set f0 [expr {$f0 * (1.0 + $shift)}]
    }
    return [gains $f0 $frequencies]
}

# Seeded Gaussian noise: a 48-bit linear congruential generator (the drand48 constants)
# and the Box-Muller transform, so a seed gives the same readings on any Tcl
proc ::synthetic::seed {value} {
    variable state [expr {(($value << 16) | 0x330E) & 0xFFFFFFFFFFFF}]
}

proc ::synthetic::uniform {} {
    variable state
    set state [expr {(0x5DEECE66D * $state + 0xB) & 0xFFFFFFFFFFFF}]
    return [expr {($state + 0.5) / 2.0 ** 48}]
}

proc ::synthetic::normal {} {
    return [expr {sqrt(-2.0 * log([uniform])) * cos(2.0 * acos(-1.0) * [uniform])}]
}

# Every reading gets its own noise of sigma dB
proc ::synthetic::noisy {untrimmed sigma {slope 0.0124}} {
    return [list ::synthetic::Noisy $untrimmed $slope $sigma]
}

proc ::synthetic::Noisy {untrimmed slope sigma code frequencies} {
    lappend ::synthetic::calls $code
    set gains {}
    foreach gain [gains [f0 $untrimmed $slope $code] $frequencies] {
        lappend gains [expr {$gain + $sigma * [normal]}]
    }
    return $gains
}

# Untrimmed f0 that puts one code a fraction off 20.0 MHz
proc ::synthetic::untrimmed_for {code offset {slope 0.0124}} {
    return [expr {20.0e6 * (1.0 + $offset) * (1.0 + $slope * ($code - 26))}]
}

# Adds +amplitude and -amplitude to alternate readings of every reply
proc ::synthetic::jagged {untrimmed amplitude} {
    return [list ::synthetic::Jagged $untrimmed $amplitude]
}

proc ::synthetic::Jagged {untrimmed amplitude code frequencies} {
    set gains {}
    set sign 1.0
    foreach gain [gains [f0 $untrimmed 0.0124 $code] $frequencies] {
        lappend gains [expr {$gain + $sign * $amplitude}]
        set sign [expr {-$sign}]
    }
    return $gains
}

# Wraps a callback and keeps every reading it returned in ::synthetic::readings as
# {code frequency gain} triples
proc ::synthetic::logged {measure} {
    set ::synthetic::readings {}
    return [list ::synthetic::Logged $measure]
}

proc ::synthetic::Logged {measure code frequencies} {
    set gains [{*}$measure $code $frequencies]
    foreach frequency $frequencies gain $gains {
        lappend ::synthetic::readings [list $code $frequency $gain]
    }
    return $gains
}
