# tcltest cases for benches/trim_backend.tcl: headers by temperature and supply, and its cache

package require tcltest
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. benches trim_backend.tcl]
source [file join $here synthetic.tcl]
set cases [file join $here .. cases trim]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A fresh run folder and this stand-in as the corner's header
proc backend_at {name header} {
    set folder [::tcltest::makeDirectory backend_$name]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    ::trim_backend::configure -run_dir $folder -header [file join $::cases $header]\
        -netlist [file join $folder cells.spice]
    array unset ::trim_backend::cache
    return $folder
}

# Values of the .param vdd= and .temp lines of a header
proc header_settings {path} {
    set text [read_text $path]
    list [regexp -all -inline -line -nocase {^\s*\.param\s+vdd\s*=\s*\S+\s*$} $text]\
        [regexp -all -inline -line -nocase {^\s*\.temp\s+\S+\s*$} $text]
}

# ngspice stand-in: f0 follows the supply, 20 MHz at 1.8 V and 1 % a 0.1 V
proc stand_in_run {name temp vdd code analyses} {
    lappend ::runs [list $name $temp [::trim_backend::Supply $vdd] $code]
    set f0 [expr {20.0e6 * (1.0 + 0.1 * ([::trim_backend::Supply $vdd] - 1.8))}]
    set results {}
    foreach analysis $analyses {
        lassign [lindex $analysis 0] kind points start stop
        set pairs {}
        for {set index 0} {$index < $points} {incr index} {
            set frequency [expr {$points > 1 ? $start + $index * ($stop - $start) / ($points - 1) : $start}]
            lappend pairs $frequency [lindex [::synthetic::gains $f0 [list $frequency]] 0]
        }
        lappend results $pairs
    }
    return $results
}

proc with_stand_in {script} {
    set ::runs {}
    rename ::trim_backend::Run ::trim_backend::SavedRun
    proc ::trim_backend::Run {name temp vdd code analyses} {
        stand_in_run $name $temp $vdd $code $analyses
    }
    catch {uplevel 1 $script} result options
    rename ::trim_backend::Run {}
    rename ::trim_backend::SavedRun ::trim_backend::Run
    return -options $options $result
}

# Supply from the header

test backend-supply {the corner's supply is the value of the header's .param vdd= line} -body {
    backend_at supply header_tt.spice
    ::trim_backend::supply
} -result 1.8

test backend-header-supply {the header written for 1.62 V carries exactly that supply and the temperature} -body {
    set folder [backend_at header header_tt.spice]
    set path [::trim_backend::HeaderAt 27 1.62]
    lassign [header_settings $path] supplies temps
    list [file tail $path] [lmap line $supplies {string trim $line}] [lmap line $temps {string trim $line}]
} -result {header_t27_v1p62.spice {{.param vdd=1.62}} {{.temp 27}}}

test backend-header-rest {a header at another temperature and supply keeps every other line} -body {
    backend_at rest header_tt.spice
    set written [split [string trim [read_text [::trim_backend::HeaderAt -20 1.98]]] \n]
    set original [split [string trim [read_text [file join $::cases header_tt.spice]]] \n]
    expr {$written eq [lreplace $original 5 6 ".temp -20" ".param vdd=1.98"]}
} -result 1

test backend-header-keys {headers at two supplies and one temperature are two files, and a header with no supply given is at the corner's} -body {
    backend_at keys header_tt.spice
    set low [::trim_backend::HeaderAt 27 1.62]
    set high [::trim_backend::HeaderAt 27 1.98]
    set own [::trim_backend::HeaderAt 27]
    list [file tail $low] [file tail $high] [file tail $own] [string trim [lindex [header_settings $own] 0 0]]\
        [string trim [lindex [header_settings $low] 0 0]]
} -result {header_t27_v1p62.spice header_t27_v1p98.spice header_t27_v1p8.spice {.param vdd=1.8} {.param vdd=1.62}}

test backend-deck-header {a deck at 1.62 V includes the header for 27 C and 1.62 V} -body {
    set folder [backend_at deck header_tt.spice]
    set deck [file join $folder deck.sp]
    ::trim_backend::WriteDeck $deck 27 26 {} "DC 0.9 AC 1" 1.62
    set includes [regexp -all -inline -line {^\.include\s+(\S+)$} [read_text $deck]]
    set header [lindex $includes 1]
    list [file tail $header] [string trim [lindex [header_settings $header] 0 0]]
} -result {header_t27_v1p62.spice {.param vdd=1.62}}

# Headers that cannot give a supply

test backend-header-no-vdd {a header without a .param vdd= line fails} -body {
    set folder [backend_at no_vdd header_no_vdd.spice]
    list [catch {::trim_backend::HeaderAt 27 1.62} message] $message [glob -nocomplain -directory $folder header_*]
} -match glob -result {1 {*holds 0 .param vdd= lines, not one} {}}

test backend-supply-no-vdd {the supply of a header without a .param vdd= line fails} -body {
    backend_at supply_no_vdd header_no_vdd.spice
    ::trim_backend::supply
} -returnCodes error -match glob -result "*holds 0 .param vdd= lines, not one"

test backend-header-two-vdd {a header with two .param vdd= lines fails} -body {
    backend_at two_vdd header_two_vdd.spice
    list [catch {::trim_backend::HeaderAt 27 1.98} one] [catch {::trim_backend::supply} two]\
        [string match "*holds 2 .param vdd= lines, not one" $one] [string match "*holds 2 .param vdd=*" $two]
} -result {1 1 1 1}

test backend-header-garbled {a supply that is not a number fails} -body {
    backend_at garbled header_vdd_garbled.spice
    ::trim_backend::HeaderAt 27 1.62
} -returnCodes error -match glob -result "*cannot read a supply from \".param vdd=1.8v\""

test backend-header-shared {a .param line that sets vdd and more fails} -body {
    backend_at shared header_vdd_shared.spice
    ::trim_backend::supply
} -returnCodes error -match glob -result "*cannot read a supply from \".param vdd=1.8 vss=0\""

test backend-supply-argument {a supply given that is not a number fails} -body {
    backend_at argument header_tt.spice
    ::trim_backend::HeaderAt 27 abc
} -returnCodes error -match glob -result "*supply 'abc' is not a positive number"

# Cache and run names

test backend-cache-supply {one code read at 1.62 and at 1.98 V is two runs with two answers} -body {
    backend_at cache header_tt.spice
    set frequencies {19.0e6 19.5e6 20.0e6 20.5e6 21.0e6}
    with_stand_in {
        set low [{*}[::trim_backend::measurer 27 1.62] 26 $frequencies]
        set high [{*}[::trim_backend::measurer 27 1.98] 26 $frequencies]
        set again [{*}[::trim_backend::measurer 27 1.62] 26 $frequencies]
    }
    # Truth: f0 is 19.64 MHz at 1.62 V and 20.36 MHz at 1.98 V
    list [llength $::runs] [lmap run $::runs {lindex $run 2}] [expr {$again eq $low}]\
        [expr {[lindex $low 1] > [lindex $low 3]}] [expr {[lindex $high 1] < [lindex $high 3]}]
} -result {2 {1.62 1.98} 1 1 1}

test backend-cache-own {the corner's own supply, given or not, shares one cache entry} -body {
    backend_at own header_tt.spice
    set frequencies {19.5e6 20.0e6 20.5e6}
    with_stand_in {
        {*}[::trim_backend::measurer 27] 26 $frequencies
        {*}[::trim_backend::measurer 27 1.80] 26 $frequencies
    }
    list [llength $::runs] [lindex $::runs 0 2]
} -result {1 1.8}

test backend-run-names {run names carry the supply, and only dense sweeps with no supply given are named final} -body {
    backend_at names header_tt.spice
    with_stand_in {
        {*}[::trim_backend::measurer 27 1.62] 26 {19.5e6 20.0e6 20.5e6}
        ::trim_backend::sweep 27 26 5.0e6 40.0e6 11 1.62
        ::trim_backend::sweep 27 27 5.0e6 40.0e6 11 1.8
        ::trim_backend::sweep 27 26 5.0e6 40.0e6 11
    }
    lmap run $::runs {lindex $run 0}
} -match glob -result {trim_t27_v1p62_c26_r* supply_t27_v1p62_c26 supply_t27_v1p8_c27 final_t27_c26}

test backend-simulate-old-call {simulate with the benches' five arguments runs at the corner's own supply} -setup {
    rename ::trim_backend::run_deck ::trim_backend::saved_run_deck
    proc ::trim_backend::run_deck {deck} {
        set ::decks [list $deck]
    }
} -body {
    set folder [backend_at simulate header_tt.spice]
    ::trim_backend::simulate thd 85 27 {} "DC 0.9 AC 1 SIN(0.9 0 20e6)"
    set text [read_text [lindex $::decks 0]]
    set header [lindex [regexp -inline -line {^\.include\s+(\S+)$} $text] 1]
    list [file tail $header] [string trim [lindex [header_settings $header] 0 0]]\
        [regexp -line {^Vsource source 0 DC 0.9 AC 1 SIN\(0.9 0 20e6\)$} $text]
} -cleanup {
    rename ::trim_backend::run_deck {}
    rename ::trim_backend::saved_run_deck ::trim_backend::run_deck
} -result {header_t85_v1p8.spice {.param vdd=1.8} 1}
