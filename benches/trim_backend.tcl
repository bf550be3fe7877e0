# ngspice back end for trim/ifpass_trim.tcl: AC runs of the whole ifpass macro

source [file join [file dirname [file normalize [info script]]] response.tcl]

namespace eval ::trim_backend {
    variable root {}
    variable run_dir {}
    variable header {}
    variable netlist {}

    # Netlist levels above the leaf cells, innermost first. Those that the cell netlist
    # already defines (a drawn section) are left out, to avoid a second definition.
    variable levels {ifp_section ifpass}
    variable includes {}

    # The first run at a code and temperature covers this 0.5 MHz grid and so the coarse
    # sweep. The fine window, centred on the coarse estimate, costs a second run.
    variable grid_start 12.0e6
    variable grid_stop 32.0e6
    variable grid_points 41

    variable cache
    array set cache {}
    variable runs 0
    variable bench_name {command bench}
}

proc ::trim_backend::configure {args} {
    foreach {name value} $args {
        set name [string trimleft $name -]
        if {$name ni {root run_dir header netlist}} {
            error "trim_backend: unknown option -$name"
        }
        variable $name $value
    }
}

# A command bench's start: settings from signoff's environment, and its run folder as the
# working folder. Returns the corner's temperature.
proc ::trim_backend::start {bench root} {
    variable bench_name $bench
    foreach name {SIGNOFF_DIR SIGNOFF_TEMP SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq {}} {
            fail "$name is not set"
        }
    }
    configure -root $root -run_dir $::env(SIGNOFF_DIR) -header $::env(SIGNOFF_HEADER) -netlist $::env(SIGNOFF_NETLIST)
    if {[catch {Levels} message]} {
        fail $message
    }
    cd $::env(SIGNOFF_DIR)
    return $::env(SIGNOFF_TEMP)
}

# Ends a command bench with its message and a non-zero status, so signoff sees the failure
proc ::trim_backend::fail {message} {
    variable bench_name
    puts stderr "$bench_name: $message"
    exit 1
}

# Files of the levels that the cell netlist does not define
proc ::trim_backend::Levels {} {
    variable root
    variable netlist
    variable levels
    variable includes
    if {![file readable $netlist]} {
        error "no cell netlist $netlist"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel

    set includes {}
    foreach level $levels {
        if {![regexp -nocase -line [format {^\s*\.subckt\s+%s(\s|$)} $level] $text]} {
            lappend includes [file join $root ip $level.sp]
        }
    }
    return $includes
}

proc ::trim_backend::Key {frequency} {
    return [format %.0f $frequency]
}

# Supply of the corner: the value of the header's one .param vdd= line
proc ::trim_backend::supply {} {
    variable header
    return [lindex [HeaderLines $header] 1]
}

# Lines of a header, its supply and the index of the line that sets it. Exactly one line must set
# vdd, and alone, because the decks take their supply, trim levels included, from that parameter.
proc ::trim_backend::HeaderLines {path} {
    if {[catch {open $path} channel]} {
        error "cannot read the header $path: $channel"
    }
    set lines [split [read $channel] \n]
    close $channel

    set found {}
    set index -1
    foreach line $lines {
        incr index
        if {![regexp -nocase {^\s*\.param\s.*\yvdd\s*=} $line]} {
            continue
        }
        if {![regexp -nocase {^\s*\.param\s+vdd\s*=\s*(\S+)\s*$} $line -> value]
                || ![string is double -strict $value] || !($value > 0.0 && $value < Inf)} {
            error "header $path: cannot read a supply from \"[string trim $line]\""
        }
        lappend found $value $index
    }
    if {[llength $found] != 2} {
        error "header $path holds [expr {[llength $found] / 2}] .param vdd= lines, not one"
    }
    return [list $lines {*}$found]
}

# Supply as written in names and cache keys: empty is the corner's own
proc ::trim_backend::Supply {vdd} {
    if {$vdd eq {}} {
        set vdd [supply]
    }
    if {![string is double -strict $vdd] || !($vdd > 0.0 && $vdd < Inf)} {
        error "trim_backend: supply '$vdd' is not a positive number"
    }
    return [format %g $vdd]
}

# Header with its .temp and .param vdd= lines replaced, one a temperature and supply
proc ::trim_backend::HeaderAt {temp {vdd {}}} {
    variable header
    variable run_dir
    set vdd [Supply $vdd]
    set path [file join $run_dir [format header_t%s_v%s.spice [TempTag $temp] [TempTag $vdd]]]
    if {[file exists $path]} {
        return $path
    }
    lassign [HeaderLines $header] lines - vdd_line
    lset lines $vdd_line ".param vdd=$vdd"

    set found 0
    set output {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.temp\s} $line]} {
            set line ".temp $temp"
            set found 1
        }
        lappend output $line
    }
    if {!$found} {
        lappend output ".temp $temp"
    }
    set channel [open $path w]
    puts $channel [join $output \n]
    close $channel
    return $path
}

proc ::trim_backend::TempTag {temp} {
    return [string map {- m . p} $temp]
}

# Testbench around ifpass, with the analyses given as control lines
proc ::trim_backend::WriteDeck {path temp code control source {vdd {}}} {
    variable netlist
    variable includes

    set lines [list "* ifpass trim testbench, code $code, $temp C, [Supply $vdd] V"]
    lappend lines ".include [HeaderAt $temp $vdd]"
    lappend lines ".include $netlist"
    foreach level $includes {
        lappend lines ".include $level"
    }
    lappend lines {}

    lappend lines "Vdd vdd 0 {vdd}"
    lappend lines "Vsource source 0 $source"
    lappend lines "Rdriver source vin 290"
    lappend lines "Vref_source vref_source 0 0.9"
    lappend lines "Rref vref_source vref 1k"
    lappend lines "Iref 0 iref DC 10u"
    lappend lines "Cload vout 0 1p"
    lappend lines "Rload vout vload 20k"
    lappend lines "Vload vload 0 0.9"
    for {set bit 0} {$bit < 6} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]
        lappend lines "Vtrim$bit trim${bit}_source 0 $level"
        lappend lines "Rtrim$bit trim${bit}_source trim$bit 1k"
    }
    lappend lines "Xfilter vdd 0 vin vout vref iref trim0 trim1 trim2 trim3 trim4 trim5 ifpass"
    lappend lines {}

    lappend lines .control
    lappend lines "set num_threads=1"
    lappend lines "set wr_singlescale"
    lappend lines {*}$control
    lappend lines quit
    lappend lines .endc
    lappend lines .end

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# One ngspice batch run. Each entry of analyses is {ac_arguments data_file}.
proc ::trim_backend::Run {name temp vdd code analyses} {
    set control {}
    foreach analysis $analyses {
        lassign $analysis arguments data
        file delete -force $data
        lappend control "ac $arguments"
        lappend control "let gain = vdb(vout) - vdb(source)"
        lappend control "wrdata $data gain"
    }
    simulate $name $temp $code $control "DC 0.9 AC 1" $vdd

    set results {}
    foreach analysis $analyses {
        lappend results [::response::read_file [lindex $analysis 1]]
    }
    return $results
}

# One ngspice batch run of the testbench with these control lines
proc ::trim_backend::simulate {name temp code control {source "DC 0.9 AC 1"} {vdd {}}} {
    variable run_dir
    set deck [file join $run_dir $name.sp]
    WriteDeck $deck $temp $code $control $source $vdd
    run_deck $deck
}

# One ngspice batch run of a written deck, its log beside it. Any error line in the log fails it.
proc ::trim_backend::run_deck {deck} {
    variable runs
    set log [file rootname $deck].log
    incr runs
    set failed [catch {exec ngspice -b -o $log $deck 2>@1} output]
    set text {}
    if {[file exists $log]} {
        set channel [open $log]
        set text [read $channel]
        close $channel
    }
    set problems {}
    foreach line [split $text\n$output \n] {
        if {[regexp -nocase {^\s*error\y|simulation\(s\) aborted|singular matrix|doanalyses} $line]} {
            lappend problems [string trim $line]
        }
    }
    if {$failed || [llength $problems] > 0} {
        if {[llength $problems] == 0} {
            set problems [list "ngspice exited with an error"]
        }
        error "ngspice run [file tail [file rootname $deck]] failed (see $log): [join [lsort -unique $problems] {; }]"
    }
}

# Measurement callback for the trim: {*}[measurer TEMP ?VDD?] code frequencies. Without a
# supply it measures at the corner's own.
proc ::trim_backend::measurer {temp {vdd {}}} {
    return [list ::trim_backend::Measure $temp [Supply $vdd]]
}

proc ::trim_backend::Measure {temp vdd code frequencies} {
    variable cache
    variable run_dir
    variable grid_start
    variable grid_stop
    variable grid_points
    variable runs

    # A second coarse sweep of a code is the trim's verification, so it gets a fresh run
    set coarse [expr {[lsearch -exact -real $frequencies $grid_start] >= 0}]
    if {$coarse && [info exists cache($temp,$vdd,$code,[Key $grid_start])]} {
        array unset cache $temp,$vdd,$code,*
    }

    # A frequency listed more than once is simulated once, because ngspice repeats exactly
    set missing {}
    foreach frequency [lsort -real -unique $frequencies] {
        if {![info exists cache($temp,$vdd,$code,[Key $frequency])]} {
            lappend missing $frequency
        }
    }

    # Grid on the first visit. Anything off it is one linear sweep when evenly spaced (the fine
    # window), or single points.
    if {[llength $missing] > 0} {
        set name [format trim_t%s_v%s_c%02d_r%d [TempTag $temp] [TempTag $vdd] $code $runs]
        set analyses {}
        set with_grid [expr {![info exists cache($temp,$vdd,$code,[Key $grid_start])]}]
        if {$with_grid} {
            lappend analyses [list "lin $grid_points $grid_start $grid_stop" [file join $run_dir $name.grid.txt]]
        }
        set step [expr {($grid_stop - $grid_start) / ($grid_points - 1)}]
        set off_grid {}
        foreach frequency $missing {
            set offset [expr {($frequency - $grid_start) / $step}]
            if {$with_grid && $frequency >= $grid_start && $frequency <= $grid_stop
                    && abs($offset - round($offset)) < 1e-9} {
                continue
            }
            lappend off_grid $frequency
        }
        if {[Even $off_grid]} {
            lappend analyses [list "lin [llength $off_grid] [lindex $off_grid 0] [lindex $off_grid end]"\
                [file join $run_dir $name.window.txt]]
        } else {
            set index 0
            foreach frequency $off_grid {
                lappend analyses [list "lin 1 $frequency $frequency" [file join $run_dir $name.point$index.txt]]
                incr index
            }
        }
        foreach pairs [Run $name $temp $vdd $code $analyses] {
            foreach {frequency gain} $pairs {
                set cache($temp,$vdd,$code,[Key $frequency]) $gain
            }
        }
    }

    set gains {}
    foreach frequency $frequencies {
        set key $temp,$vdd,$code,[Key $frequency]
        if {![info exists cache($key)]} {
            error "no ngspice result at [Key $frequency] Hz for code $code at $vdd V"
        }
        lappend gains $cache($key)
    }
    return $gains
}

# Three or more ascending frequencies evenly spaced to within 0.1 Hz
proc ::trim_backend::Even {frequencies} {
    set count [llength $frequencies]
    if {$count < 3} {
        return 0
    }
    set first [lindex $frequencies 0]
    set step [expr {([lindex $frequencies end] - $first) / ($count - 1)}]
    for {set index 0} {$index < $count} {incr index} {
        if {abs([lindex $frequencies $index] - $first - $index * $step) > 0.1} {
            return 0
        }
    }
    return 1
}

# Dense sweep at one code: returns frequency gain pairs. doc/plot_datasheet.tcl reads the
# final_tTEMP_cCODE.txt files as the corner's own sweeps at one code, and refuses any other name
# of that pattern, so a sweep with a supply given is named supply_tTEMP_vVDD_cCODE even at the
# corner's own supply.
proc ::trim_backend::sweep {temp code start stop points {vdd {}}} {
    variable run_dir
    if {$vdd eq {}} {
        set name [format final_t%s_c%02d [TempTag $temp] $code]
    } else {
        set name [format supply_t%s_v%s_c%02d [TempTag $temp] [TempTag [Supply $vdd]] $code]
    }
    set data [file join $run_dir $name.txt]
    return [lindex [Run $name $temp $vdd $code [list [list "lin $points $start $stop" $data]]] 0]
}
