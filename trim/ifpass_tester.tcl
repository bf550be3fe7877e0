# Tester interface of the ifpass trim
#
#   tclsh trim/ifpass_tester.tcl [--part ID] [--record FILE] [--repeatability DB]
#
# --record appends the part's trim record (CSV) to FILE, refused parts included, and
# --repeatability states one gain reading's standard deviation in dB (default 0.1).
# One message a line on stdin and stdout, fields separated by spaces:
#
#   to tester    MEASURE <code> <f1_hz> ... <fn_hz>   apply the code, read the gain at each
#                                                     frequency in order; a frequency listed
#                                                     twice is read twice
#   from tester  GAINS <g1_db> ... <gn_db>            one gain in dB for each frequency of
#                                                     the MEASURE line, in its order
#   to tester    RESULT <code> <f0_hz>                trimmed; the process exits with 0
#   to tester    ERROR <message>                      no code for this part; exits with 1
#
# Frequencies are whole hertz. Any other reply, a wrong count of gains, a gain that is not a
# finite number, or the end of stdin ends the trim with ERROR.

set here [file dirname [file normalize [info script]]]
source [file join $here ifpass_trim.tcl]

fconfigure stdin -translation auto
fconfigure stdout -translation lf -buffering line

proc send {line} {
    puts stdout $line
    flush stdout
}

# The process ends here on every refusal, so no code can follow an error
proc refuse {message} {
    catch {send "ERROR [regsub -all {\s+} [string trim $message] { }]"}
    exit 1
}

# Options
set part {}
set record {}
if {[llength $argv] % 2} {
    refuse "option [lindex $argv end] has no value"
}
foreach {name value} $argv {
    switch -- $name {
        --part {
            set part $value
        }
        --record {
            set record $value
        }
        --repeatability {
            if {![string is double -strict $value] || [catch {expr {$value > 0.0 && $value < Inf}} valid]
                    || !$valid} {
                refuse "repeatability \"$value\" is not a positive number of dB"
            }
            set ::ifpass_trim::repeatability_db [expr {double($value)}]
        }
        default {
            refuse "unknown option $name"
        }
    }
}

# Measurement callback: one MEASURE line out, one GAINS line back
proc measure {code frequencies} {
    send "MEASURE $code [join [lmap frequency $frequencies {format %.0f $frequency}]]"
    if {[gets stdin line] < 0} {
        error "the tester closed its end before answering"
    }
    set fields [regexp -all -inline {\S+} $line]
    if {[lindex $fields 0] ne "GAINS"} {
        error "garbled reply from the tester: \"[string range $line 0 79]\""
    }
    return [lrange $fields 1 end]
}

if {[catch {::ifpass_trim::trim measure -part $part -record $record} result]} {
    refuse $result
}
if {[catch {send [format "RESULT %d %.0f" [dict get $result code] [dict get $result f0_hz]]}]} {
    exit 1
}
exit 0
