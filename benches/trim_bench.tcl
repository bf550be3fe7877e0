# ifpass trim bench for signoff: 27 C trim, then the figures at the trimmed code

set root [pwd]
source [file join $root trim ifpass_trim.tcl]
source [file join $root benches trim_backend.tcl]

set corner_temp [::trim_backend::start "trim bench" $root]
if {![string is double -strict $corner_temp]} {
    ::trim_backend::fail "corner temperature '$corner_temp' is not a number"
}

# Trim at 27 C, with its record in the run folder
set part ifpass
foreach name {SIGNOFF_CORNER SIGNOFF_SEED} {
    if {[info exists ::env($name)] && $::env($name) ne {}} {
        append part _$::env($name)
    }
}
set record [file join [pwd] trim_record.csv]
file delete $record
if {[catch {::ifpass_trim::trim [::trim_backend::measurer 27] -part $part -record $record} result]} {
    ::trim_backend::fail $result
}
set code [dict get $result code]
set f0_estimate [dict get $result f0_hz]
puts stderr "trim bench: codes measured [dict get $result codes]"
puts stderr [format "trim bench: guard band %.3f %% on %d readings a frequency, record in %s"\
    [dict get $result guard_pct] [dict get $result readings] [file tail $record]]

# One dense sweep at the trimmed code for each temperature: 27 C for f0 after trim, -20 and
# 85 C for the drift, and the corner's own for the response. The 10 kHz grid holds 10.0 MHz exactly.
set temps {}
foreach temp [list 27 -20 85 $corner_temp] {
    dict set temps [expr {double($temp)}] $temp
}
dict for {key temp} $temps {
    if {[catch {
        set response($key) [::response::figures [::trim_backend::sweep $temp $code 5.0e6 40.0e6 3501] 10.0e6]
    } message]} {
        ::trim_backend::fail "response at $temp C: $message"
    }
}
set f0_trim [dict get $response(27.0) f0_hz]
set corner_response $response([expr {double($corner_temp)}])

puts stderr "trim bench: $::trim_backend::runs ngspice runs"
puts "code = $code"
puts [format "f0_err_pct = %.4f" [expr {100.0 * ($f0_trim / 20.0e6 - 1.0)}]]
puts [format "f0_est_pct = %.4f" [expr {100.0 * ($f0_estimate / 20.0e6 - 1.0)}]]
puts [format "bw_mhz = %.4f" [expr {[dict get $corner_response bw_hz] / 1e6}]]
puts [format "gain_db = %.4f" [dict get $corner_response gain_db]]
puts [format "rej10_db = %.3f" [dict get $corner_response rejection_db]]
foreach key {-20.0 85.0} {
    puts [format "drift_pct = %.4f" [expr {100.0 * ([dict get $response($key) f0_hz] / $f0_trim - 1.0)}]]
}
