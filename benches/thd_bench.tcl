# ifpass thd bench for signoff: 27 C trim, then tones of 100 and 200 mVpp at f0 at the corner's temperature

set root [pwd]
source [file join $root trim ifpass_trim.tcl]
source [file join $root benches trim_backend.tcl]
source [file join $root benches thd_reader.tcl]

set corner_temp [::trim_backend::start "thd bench" $root]

# The tone goes where the product runs: at the code of a 27 C trim, and at f0 of the corner
# (the centre of the -3 dB points, as in the trim and tran benches)
if {[catch {dict get [::ifpass_trim::trim [::trim_backend::measurer 27]] code} code]} {
    ::trim_backend::fail "trim: $code"
}
if {[catch {::response::centre [::trim_backend::sweep $corner_temp $code 5.0e6 40.0e6 3501]} f0]} {
    ::trim_backend::fail "f0 at $corner_temp C: $f0"
}

# Two tones, 10 periods analysed after 1 us of settling. A section settles with Q/(pi f0), about
# 70 ns, but the buffers' level loops are slower: at ff_hot the 200 mVpp amplitude still grows
# by 0.26 % between 1 and 1.5 us, so the settling stays at 1 us.
# KLU is set here rather than in [spice], because the header's .option line selects Sparse and
# the noise bench must keep it.
set period [expr {1.0/$f0}]
set periods 10
set stop [expr {1.0e-6 + $periods*$period}]
set control [list "save vout" "option klu"]
foreach amplitude {0.05 0.1} name {tone100 tone200} {
    lappend control "alter @vsource\[sin\] = \[ 0.9 $amplitude $f0 \]"
    lappend control "tran 0.3n $stop 0 0.3n"
    lappend control "wrdata [file join [pwd] $name.txt] v(vout)"
}
if {[catch {::trim_backend::simulate thd $corner_temp $code $control "DC 0.9 AC 1 SIN(0.9 0 $f0)"} message]} {
    ::trim_backend::fail $message
}

# Fourier analysis of the output
foreach name {tone100 tone200} suffix {{} 200} {
    if {[catch {::thd_reader::analyse [file join [pwd] $name.txt] $f0 $stop $periods} result]} {
        ::trim_backend::fail $result
    }
    foreach figure {thd hd2 hd3} {
        set value [dict get $result ${figure}_dbc]
        set figure_name [expr {$suffix eq {} ? "${figure}_dbc" : "${figure}${suffix}_dbc"}]
        puts [format "%s = %.3f" $figure_name $value]
    }
    puts [format "vout%s_mvpp = %.3f" $suffix [expr {2000*[dict get $result amplitude]}]]
}
puts "code = $code"
puts [format "f0_mhz = %.4f" [expr {$f0/1e6}]]
