# ifpass trim bench for signoff: 27 C trim, then the figures at the trimmed code

set root [pwd]
source [file join $root trim ifpass_trim.tcl]
source [file join $root benches trim_backend.tcl]

set corner_temp [::trim_backend::start "trim bench" $root]
if {![string is double -strict $corner_temp]} {
    ::trim_backend::fail "corner temperature '$corner_temp' is not a number"
}
if {[catch {::trim_backend::supply} corner_vdd]} {
    ::trim_backend::fail $corner_vdd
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
# 85 C for the drift, each for its gain and bandwidth, and the corner's own for the rejection.
# The 10 kHz grid holds 10.0 MHz exactly.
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

# Supply: the code of a 27 C trim at 1.8 V, read at 27 C at 1.62, 1.8 and 1.98 V. Where the
# corner runs at 1.8 V the trim above is that trim.
set trim_vdd 1.8
if {$corner_vdd == $trim_vdd} {
    set supply_code $code
} else {
    set supply_record [file join [pwd] trim_record_v1p8.csv]
    file delete $supply_record
    if {[catch {::ifpass_trim::trim [::trim_backend::measurer 27 $trim_vdd] -part ${part}_v1p8 -record $supply_record} result]} {
        ::trim_backend::fail "trim at $trim_vdd V: $result"
    }
    set supply_code [dict get $result code]
    puts stderr "trim bench: codes measured at $trim_vdd V [dict get $result codes]"
}
foreach vdd {1.62 1.8 1.98} {
    if {$vdd == $corner_vdd && $supply_code == $code} {
        set supply_f0($vdd) $f0_trim
        continue
    }
    if {[catch {
        set supply_f0($vdd) [dict get [::response::figures [::trim_backend::sweep 27 $supply_code 5.0e6 40.0e6 3501 $vdd] 10.0e6] f0_hz]
    } message]} {
        ::trim_backend::fail "response at 27 C and $vdd V: $message"
    }
}
puts stderr "trim bench: code $supply_code from the trim at $trim_vdd V and 27 C"

puts stderr "trim bench: $::trim_backend::runs ngspice runs"
puts "code = $code"
puts [format "f0_err_pct = %.4f" [expr {100.0 * ($f0_trim / 20.0e6 - 1.0)}]]
puts [format "f0_est_pct = %.4f" [expr {100.0 * ($f0_estimate / 20.0e6 - 1.0)}]]

# The gain and bandwidth rows judge every swept temperature, because the gain after trim rises
# with temperature and a corner's own temperature alone would hide it.
dict for {key temp} $temps {
    puts stderr [format "trim bench: at %s C gain %.4f dB, bandwidth %.4f MHz" $temp\
        [dict get $response($key) gain_db] [expr {[dict get $response($key) bw_hz] / 1e6}]]
    puts [format "bw_mhz = %.4f" [expr {[dict get $response($key) bw_hz] / 1e6}]]
    puts [format "gain_db = %.4f" [dict get $response($key) gain_db]]
}
puts [format "rej10_db = %.3f" [dict get $corner_response rejection_db]]
foreach key {-20.0 85.0} {
    puts [format "drift_pct = %.4f" [expr {100.0 * ([dict get $response($key) f0_hz] / $f0_trim - 1.0)}]]
}
foreach vdd {1.62 1.98} {
    puts [format "f0_supply_pct = %.4f" [expr {100.0 * ($supply_f0($vdd) / 20.0e6 - 1.0)}]]
}
foreach vdd {1.62 1.98} {
    puts [format "supply_shift_pct = %.4f" [expr {100.0 * ($supply_f0($vdd) / $supply_f0(1.8) - 1.0)}]]
}
