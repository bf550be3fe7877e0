# tcltest cases for trim/ifpass_tester.tcl, driven from this process as the tester

package require tcltest
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. trim ifpass_trim.tcl]
source [file join $here synthetic.tcl]
set tester_script [file join $here .. .. trim ifpass_tester.tcl]

# Starts the interface with these options
proc start_tester {args} {
    set channel [open |[list [info nameofexecutable] $::tester_script {*}$args 2>@1] r+]
    fconfigure $channel -buffering line -translation lf
    return $channel
}

# Waits for the interface to end. Returns its exit status.
proc finish {channel} {
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [lindex $code 2]
        }
        error "tester interface ended abnormally: $message"
    }
    return 0
}

# Plays the tester: answers every MEASURE line through answer, a command taking the code and
# the frequencies and returning the reply line. Returns the lines received, the last one
# being RESULT or ERROR, and the exit status.
proc play {channel answer} {
    set lines {}
    while {[gets $channel line] >= 0} {
        lappend lines $line
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne "MEASURE"} {
            continue
        }
        puts $channel [{*}$answer [lindex $fields 1] [lrange $fields 2 end]]
    }
    return [list $lines [finish $channel]]
}

proc synthetic_reply {untrimmed code frequencies} {
    return "GAINS [join [::synthetic::gains [::synthetic::f0 $untrimmed 0.0124 $code] $frequencies]]"
}

test tester-result {the interface trims a part and ends with RESULT and status 0} -body {
    lassign [play [start_tester --part T1] [list synthetic_reply 21.7e6]] lines status
    set expected [::ifpass_trim::trim [::synthetic::filter 21.7e6]]
    lassign [lindex $lines end] word code f0
    list $word $status [expr {$code == [dict get $expected code]}]\
        [expr {abs($f0 - [dict get $expected f0_hz]) < 1.0}]\
        [llength [lsearch -all -glob $lines MEASURE*]]
} -match glob -result {RESULT 0 1 1 1?}

test tester-first-line {the first line asks for the coarse sweep at code 26 in whole hertz} -body {
    set channel [start_tester]
    gets $channel line
    close $channel write
    gets $channel last
    finish $channel
    list [lrange $line 0 3] [lindex $line end] [llength $line]
} -result {{MEASURE 26 12000000 13000000} 32000000 23}

test tester-repeat {a repeat lists each frequency 25 times on one MEASURE line} -body {
    set untrimmed [::synthetic::untrimmed_for 8 0.008]
    lassign [play [start_tester] [list synthetic_reply $untrimmed]] lines status
    set repeats {}
    foreach line $lines {
        if {[string match MEASURE* $line] && [llength $line] == 2 + 9 * 25} {
            lappend repeats [lindex $line 1]
        }
    }
    list [lindex $lines end 0] $status [llength $repeats]
} -result {RESULT 0 1}

test tester-record {--record appends the part's record with its ID, code and f0} -setup {
    set path [::tcltest::makeFile {} tester_record.csv]
    file delete $path
} -body {
    lassign [play [start_tester --part T2 --record $path] [list synthetic_reply 21.7e6]] lines status
    set channel [open $path]
    set text [read $channel]
    close $channel
    lassign [lindex $lines end] word code f0
    set last [split [lindex [split [string trim $text] \n] end] ,]
    list $status [lindex $last 0] [lindex $last 2] [expr {[lindex $last 3] == $code}]\
        [expr {abs([lindex $last 9] - $f0) < 1.0}]
} -cleanup {
    file delete $path
} -result {0 T2 result 1 1}

test tester-repeatability {--repeatability sets the guard band of the record} -setup {
    set path [::tcltest::makeFile {} tester_guard.csv]
    file delete $path
} -body {
    lassign [play [start_tester --repeatability 0.02 --record $path] [list synthetic_reply 21.7e6]] lines status
    set channel [open $path]
    set text [read $channel]
    close $channel
    regexp {,guard_band_pct,([0-9.]+),} $text -> guard
    list $status [expr {$guard > 0.045 && $guard < 0.06}]
} -cleanup {
    file delete $path
} -result {0 1}

# Tester faults

test tester-garbled-value {a gain that is not a number ends with ERROR and status 1} -body {
    lassign [play [start_tester] [list apply {{code frequencies} {
        return "GAINS [lrepeat [expr {[llength $frequencies] - 1}] -3.0] abc"
    }}]] lines status
    list [lindex $lines end] $status [llength [lsearch -all -glob $lines RESULT*]]
} -result {{ERROR trim: measurement at code 26, 32.000 MHz is not a finite number: "abc"} 1 0}

test tester-garbled-line {a reply that is not a GAINS line ends with ERROR} -body {
    lassign [play [start_tester] [list apply {{code frequencies} {return "OK 1 2 3"}}]] lines status
    list [lindex $lines end] $status
} -result {{ERROR trim: measurement at code 26 failed: garbled reply from the tester: "OK 1 2 3"} 1}

test tester-short {a reply with too few gains ends with ERROR} -body {
    lassign [play [start_tester] [list apply {{code frequencies} {return "GAINS -1.0 -2.0"}}]] lines status
    list [lindex $lines end] $status
} -result {{ERROR trim: measurement at code 26 returned 2 values for 21 frequencies} 1}

test tester-empty-line {an empty reply ends with ERROR} -body {
    lassign [play [start_tester] [list apply {{code frequencies} {return ""}}]] lines status
    list [string match "ERROR *garbled reply*" [lindex $lines end]] $status
} -result {1 1}

test tester-closed {a tester that closes its end gets ERROR and status 1, never a code} -body {
    set channel [start_tester --part T3]
    set count 0
    set lines {}
    while {[gets $channel line] >= 0} {
        lappend lines $line
        if {[string match MEASURE* $line]} {
            # Answers the coarse sweep at code 26, then closes before the fine window
            if {[incr count] == 2} {
                close $channel write
                continue
            }
            puts $channel [synthetic_reply 21.7e6 [lindex $line 1] [lrange $line 2 end]]
        }
    }
    list [lindex $lines end] [finish $channel] [llength [lsearch -all -glob $lines RESULT*]]
} -result {{ERROR trim: measurement at code 26 failed: the tester closed its end before answering} 1 0}

test tester-refused {a part with a reversed slope ends with ERROR, not RESULT} -body {
    lassign [play [start_tester] [list apply {{code frequencies} {
        return "GAINS [join [::synthetic::gains [::synthetic::f0 21.0e6 -0.0124 $code] $frequencies]]"
    }}]] lines status
    list [string match "ERROR trim: bad slope*" [lindex $lines end]] $status
} -result {1 1}

test tester-option-value {a repeatability that is not a positive number is refused} -body {
    lassign [play [start_tester --repeatability abc] [list synthetic_reply 21.7e6]] lines status
    list $lines $status
} -result {{{ERROR repeatability "abc" is not a positive number of dB}} 1}

test tester-option-unknown {an unknown option is refused} -body {
    lassign [play [start_tester --lot 7] [list synthetic_reply 21.7e6]] lines status
    list $lines $status
} -result {{{ERROR unknown option --lot}} 1}
