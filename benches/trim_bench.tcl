# ifpass trim bench for signoff: 27 C trim, then the figures at the trimmed code

set root [pwd]
source [file join $root trim ifpass_trim.tcl]
source [file join $root benches trim_backend.tcl]
source [file join $root benches response.tcl]

set corner_temp [::trim_backend::start "trim bench" $root]

# Trim at 27 C
if {[catch {::ifpass_trim::trim [::trim_backend::measurer 27]} result]} {
    ::trim_backend::fail $result
}
set code [dict get $result code]
set f0_trim [dict get $result f0_hz]
puts stderr "trim bench: codes measured [dict get $result codes]"

# Response at the corner's temperature. The 10 kHz grid holds 10.0 MHz exactly.
if {[catch {
    set response [::response::figures [::trim_backend::sweep $corner_temp $code 5.0e6 40.0e6 3501] 10.0e6]
} message]} {
    ::trim_backend::fail "response at $corner_temp C: $message"
}
set gain_db [dict get $response gain_db]
set bandwidth [dict get $response bw_hz]
set rejection [dict get $response rejection_db]

# f0 drift at the ends of the temperature range
set drifts {}
foreach temp {-20 85} {
    if {[catch {::ifpass_trim::measure_f0 [::trim_backend::measurer $temp] $code} f0]} {
        ::trim_backend::fail "f0 at $temp C: $f0"
    }
    lappend drifts [expr {100.0 * ($f0 / $f0_trim - 1.0)}]
}

puts stderr "trim bench: $::trim_backend::runs ngspice runs"
puts "code = $code"
puts [format "f0_err_pct = %.4f" [expr {100.0 * ($f0_trim / 20.0e6 - 1.0)}]]
puts [format "bw_mhz = %.4f" [expr {$bandwidth / 1e6}]]
puts [format "gain_db = %.4f" $gain_db]
puts [format "rej10_db = %.3f" $rejection]
foreach drift $drifts {
    puts [format "drift_pct = %.4f" $drift]
}
