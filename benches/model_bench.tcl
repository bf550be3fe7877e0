# ifpass model bench for signoff: the model's parameters from one section, then the model against the whole filter

set root [pwd]
source [file join $root trim ifpass_trim.tcl]
source [file join $root benches trim_backend.tcl]
source [file join $root benches thd_reader.tcl]
source [file join $root benches model_fit.tcl]
source [file join $root models records.tcl]

set corner_temp [::trim_backend::start "model bench" $root]

# The model is compared with the transistors at the code nearest 20.0 MHz at 27 C, where the
# product runs after its trim. Codes 10 and 42 at 27 C find it. Two codes 12 either side of it
# characterise the section at the corner, so that the model's f0 there rests on its trim law
# and not on a run at that code.
set find_codes {10 42}
set spread 12
set sweep {5.0e6 45.0e6 1601}
set amplitudes {0.05 0.1}

# One section at a code set by parameters, so that alterparam and reset step the code
# within one run, keeping the sample's mismatch
proc section_deck {path header control} {
    set lines [list "* ifpass model bench: one section driven through R_d and loaded by its buffer"]
    lappend lines ".include $header" ".include $::env(SIGNOFF_NETLIST)"
    foreach level $::trim_backend::includes {
        lappend lines ".include $level"
    }
    lappend lines {}

    lappend lines "Vdd vdd 0 {vdd}"
    lappend lines "Vref_source vref_source 0 0.9" "Rref vref_source vref 1k" "Iref 0 iref DC 10u"
    lappend lines "Xbias vdd 0 iref vref vcm1 vcm2 vbn vbp vcn vcp ifp_bias"
    lappend lines "Vsource source 0 DC 0.9 AC 1 SIN(0.9 0 20e6)" "Rdriver source in 290"
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines ".param bit$bit=0" "Vtrim$bit trim${bit}_source 0 {vdd*bit$bit}" "Rtrim$bit trim${bit}_source trim$bit 1k"
    }
    lappend lines "Xsection vdd 0 in x y vcm1 vbn vbp vcn vcp trim0 trim1 trim2 trim3 trim4 trim5 ifp_section"
    lappend lines "Xbuffer vdd 0 x out vcm1 vbp ifp_buf"
    lappend lines "Cload out 0 1p" "Rload out vload 20k" "Vload vload 0 0.9"
    lappend lines {}

    lappend lines .control "set num_threads=1" "set wr_singlescale" {*}$control quit .endc .end
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc code_lines {code} {
    set lines {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines "alterparam bit$bit=[expr {($code >> $bit) & 1}]"
    }
    lappend lines reset
    return $lines
}

proc run_section {name control {header {}}} {
    if {$header eq {}} {
        set header $::env(SIGNOFF_HEADER)
    }
    set deck [file join [pwd] $name.sp]
    section_deck $deck $header $control
    if {[catch {::trim_backend::run_deck $deck} message]} {
        ::trim_backend::fail $message
    }
}

proc ac_lines {code name} {
    set lines [code_lines $code]
    lappend lines "ac lin [lindex $::sweep 2] [lindex $::sweep 0] [lindex $::sweep 1]"
    lappend lines "let gain = vdb(out) - vdb(source)"
    lappend lines "wrdata [file join [pwd] ${name}_c$code.txt] gain"
    return $lines
}

proc section_at {code name} {
    if {[catch {
        set figures [::response::figures [::response::read_file ${name}_c$code.txt] 10.0e6]
        set section [::model_fit::section $figures]
    } message]} {
        ::trim_backend::fail "section at code $code: $message"
    }
    return $section
}

# The code nearest 20.0 MHz at 27 C
set control {}
foreach find_code $find_codes {
    lappend control {*}[ac_lines $find_code find]
}
run_section find $control [::trim_backend::HeaderAt 27]
lassign $find_codes low high
set low_f0 [dict get [section_at $low find] f0_hz]
set high_f0 [dict get [section_at $high find] f0_hz]
if {[catch {::model_fit::nearest_code $low $low_f0 $high $high_f0 20.0e6 4 59} code]} {
    ::trim_backend::fail $code
}
set code_a [expr {max(0, $code - $spread)}]
set code_b [expr {min(63, $code + $spread)}]

# The section at both codes and at the code itself
set control {}
foreach section_code [list $code_a $code_b $code] {
    lappend control {*}[ac_lines $section_code section]
}
run_section section $control
foreach section_code [list $code_a $code_b $code] {
    set section($section_code) [section_at $section_code section]
}

# Tones at the section's f0, 20 periods after 0.5 us, which is seven of its time constants Q/(pi f0)
set tone_f0 [dict get $section($code) f0_hz]
set tone_stop [expr {0.5e-6 + 20.0 / $tone_f0}]
# KLU for the tones only, as in the thd bench
set control [code_lines $code]
lappend control "save out" "option klu"
foreach amplitude $amplitudes {
    lappend control "alter @vsource\[sin\] = \[ 0.9 $amplitude $tone_f0 \]"
    lappend control "tran 0.2n $tone_stop 0 0.2n"
    lappend control "wrdata [file join [pwd] tone$amplitude.txt] v(out)"
}
run_section tone $control
set levels {}
foreach amplitude $amplitudes {
    if {[catch {::thd_reader::analyse tone$amplitude.txt $tone_f0 $tone_stop 20} result]} {
        ::trim_backend::fail "section tone of $amplitude V: $result"
    }
    lappend levels [list $amplitude [dict get $result hd2_dbc] [dict get $result hd3_dbc]]
}

# Parameters, written where the records and the datasheet find them
set q [dict get $section($code) q]
if {[catch {::model_fit::distortion $q $levels} distortion]} {
    ::trim_backend::fail $distortion
}
set parameters [dict create VCM 0.9 \
    CODE_A $code_a F0_A_HZ [dict get $section($code_a) f0_hz] Q_A [dict get $section($code_a) q] GAIN_A [dict get $section($code_a) gain] \
    CODE_B $code_b F0_B_HZ [dict get $section($code_b) f0_hz] Q_B [dict get $section($code_b) q] GAIN_B [dict get $section($code_b) gain] \
    A2 [dict get $distortion a2] A3 [dict get $distortion a3]]
::model_fit::write_parameters model_parameters.txt $parameters
::model_fit::write_parameters model_code.txt [dict create CODE $code]

# Whole filter on transistors at the same code, f0 by the same estimator
if {[catch {::response::centre [::trim_backend::sweep $corner_temp $code 5.0e6 40.0e6 3501]} filter_f0]} {
    ::trim_backend::fail "whole filter at code $code: $filter_f0"
}

# The model in Icarus, compiled and run as for the records
if {[catch {::records::compile $parameters [pwd]} probe]} {
    ::trim_backend::fail $probe
}
proc probe {output args} {
    if {[catch {::records::probe $::probe $output {*}$args} message]} {
        ::trim_backend::fail $message
    }
}
probe model_response.txt +mode=response +code=$code +fstart=5e6 +fstop=40e6 +points=1401
if {[catch {::response::centre [::response::read_file model_response.txt]} model_f0]} {
    ::trim_backend::fail "model response: $model_f0"
}
# The model's tones settle for 2 us, because 1 us leaves an HD2 floor near -90 dBc
set model_stop [expr {2.0e-6 + 20.0 / $model_f0}]
foreach amplitude $amplitudes {
    probe model_tone$amplitude.txt +mode=tone +code=$code +frequency=$model_f0 +amplitude=$amplitude +stop=$model_stop
    if {[catch {::thd_reader::analyse model_tone$amplitude.txt $model_f0 $model_stop 20} model($amplitude)]} {
        ::trim_backend::fail "model tone of $amplitude V: $model($amplitude)"
    }
}

# Figures
set law [::model_fit::law_f0 $code_a [dict get $section($code_a) f0_hz] $code_b [dict get $section($code_b) f0_hz] $code]
puts [format "f0_err_pct = %.4f" [expr {100.0 * ($model_f0 / $filter_f0 - 1.0)}]]
puts [format "filter_f0_mhz = %.4f" [expr {$filter_f0 / 1e6}]]
puts [format "model_f0_mhz = %.4f" [expr {$model_f0 / 1e6}]]
puts [format "section_law_err_pct = %.4f" [expr {100.0 * ($law / [dict get $section($code) f0_hz] - 1.0)}]]
puts "code = $code"
puts [format "section_q = %.4f" $q]
puts [format "section_gain_db = %.4f" [expr {20.0 * log10([dict get $section($code) gain])}]]
foreach level $levels suffix {{} 200} {
    lassign $level amplitude hd2 hd3
    puts [format "section_hd2%s_dbc = %.3f" $suffix $hd2]
    puts [format "section_hd3%s_dbc = %.3f" $suffix $hd3]
}
puts [format "a2_per_v = %.5g" [dict get $distortion a2]]
puts [format "a3_per_v2 = %.5g" [dict get $distortion a3]]
foreach amplitude $amplitudes suffix {{} 200} {
    foreach figure {thd hd2 hd3} {
        puts [format "model_%s%s_dbc = %.3f" $figure $suffix [dict get $model($amplitude) ${figure}_dbc]]
    }
}
