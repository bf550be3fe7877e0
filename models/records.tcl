# Trim curve and THD records of the ifpass model, with the parameters of a signoff run

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim ifpass_trim.tcl]
source [file join $root benches response.tcl]
source [file join $root benches thd_reader.tcl]
source [file join $root benches model_fit.tcl]

namespace eval ::records {
    variable corners {tt ss_cold ss_hot ff_hot ss_hot_lowrc}
    variable names {VCM CODE_A F0_A_HZ Q_A GAIN_A CODE_B F0_B_HZ Q_B GAIN_B A2 A3}
    variable amplitudes_mvpp {20 40 60 80 100 120 140 160 180 200 220 240 260 280 300}

    # response sweep of each code, around the f0 of the trim law
    variable points 401
    variable span {0.6 1.6}

    # tones, analysed once the cascade has settled
    variable settle_s 1.0e-6
    variable periods 20
}

proc ::records::corner_list {text} {
    variable corners
    set list [regexp -all -inline {[^\s,]+} $text]
    if {![llength $list]} {
        error "no corner named in \"$text\""
    }
    foreach name $list {
        if {$name ni $corners} {
            error "unknown corner \"$name\" (the corners are $corners)"
        }
    }
    if {[llength [lsort -unique $list]] != [llength $list]} {
        error "a corner is named twice in \"$text\""
    }
    return $list
}

proc ::records::read_commit {run} {
    set path [file join [file dirname $run] [file tail $run].commit]
    if {![file readable $path]} {
        error "no commit file $path beside the run folder (make signoff writes it)"
    }
    set channel [open $path]
    set words [regexp -all -inline {\S+} [read $channel]]
    close $channel
    if {[llength $words] != 1} {
        error "$path does not hold one commit name"
    }
    return [lindex $words 0]
}

# Parameters of one corner, every name of the model present
proc ::records::parameters {run corner} {
    variable names
    set parameters [::model_fit::read_parameters [file join $run spec model $corner model_parameters.txt]]
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "the parameters at $corner have no $name"
        }
    }
    dict for {name value} $parameters {
        if {$name ni $names} {
            error "the parameters at $corner hold $name, which the model does not take"
        }
    }
    return $parameters
}

# f0 that the model's law gives at a code
proc ::records::law_f0 {parameters code} {
    return [::model_fit::law_f0 [dict get $parameters CODE_A] [dict get $parameters F0_A_HZ] \
        [dict get $parameters CODE_B] [dict get $parameters F0_B_HZ] $code]
}

# The code of the model bench's comparison, nearest 20.0 MHz at 27 C, from its model_code.txt
proc ::records::tone_code {run corner} {
    set path [file join $run spec model $corner model_code.txt]
    set entries [::model_fit::read_parameters $path]
    if {[dict keys $entries] ne "CODE"} {
        error "$path holds [dict keys $entries], not CODE alone"
    }
    set code [dict get $entries CODE]
    if {$code != round($code) || $code < 4 || $code > 59} {
        error "the code $code in $path is not a whole code from 4 to 59"
    }
    return [expr {int(round($code))}]
}

proc ::records::compile {parameters folder} {
    global root
    set overrides {}
    dict for {name value} $parameters {
        lappend overrides -Pifpass_probe.$name=[format %.9g $value]
    }
    set probe [file join $folder probe.vvp]
    file delete $probe
    if {[catch {exec iverilog -g2012 -s ifpass_probe {*}$overrides -o $probe \
            [file join $root models ifpass.sv] [file join $root models ifpass_probe.sv] 2>@1} message]} {
        error "iverilog: $message"
    }
    return $probe
}

# One vvp run, which must exit cleanly, print no error and write its output file
proc ::records::probe {probe output args} {
    file delete $output
    set failed [catch {exec vvp -n $probe {*}$args +out=$output 2>@1} message]
    if {$failed || [regexp -nocase {\y(error|fatal)\y} $message] || ![file exists $output]} {
        error "vvp [join $args]: [string trim $message]"
    }
}

proc ::records::f0 {probe folder parameters code} {
    variable points
    variable span
    set expected [law_f0 $parameters $code]
    set output [file join $folder response_c$code.txt]
    probe $probe $output +mode=response +code=$code \
        +fstart=[format %.9g [expr {[lindex $span 0] * $expected}]] \
        +fstop=[format %.9g [expr {[lindex $span 1] * $expected}]] +points=$points
    if {[catch {::response::centre [::response::read_file $output]} centre]} {
        error "model response at code $code: $centre"
    }
    return [::model_fit::Finite $centre "the model's f0 at code $code"]
}

proc ::records::thd {probe folder code frequency amplitude_mvpp} {
    variable settle_s
    variable periods
    set stop [expr {$settle_s + $periods / $frequency}]
    set output [file join $folder tone_$amplitude_mvpp.txt]
    probe $probe $output +mode=tone +code=$code +frequency=[format %.9g $frequency] \
        +amplitude=[format %.9g [expr {$amplitude_mvpp / 2000.0}]] +stop=[format %.9g $stop]
    if {[catch {::thd_reader::analyse $output $frequency $stop $periods} result]} {
        error "model tone of $amplitude_mvpp mVpp: $result"
    }
    set figures {}
    foreach name {thd_dbc hd2_dbc hd3_dbc} {
        lappend figures [::model_fit::Finite [dict get $result $name] "$name of $amplitude_mvpp mVpp"]
    }
    return $figures
}

# Trim curve and THD rows of one corner. The tones go at the model bench's code, nearest 20.0 MHz
# at 27 C, where the product runs after trim.
proc ::records::corner {run corner folder} {
    variable amplitudes_mvpp
    set parameters [parameters $run $corner]
    set probe [compile $parameters $folder]

    set trim_rows {}
    set curve [dict create]
    for {set code 0} {$code < 64} {incr code} {
        dict set curve $code [f0 $probe $folder $parameters $code]
        lappend trim_rows [format "%s,%d,%.6f" $corner $code [dict get $curve $code]]
    }

    set code [tone_code $run $corner]
    set thd_rows {}
    foreach amplitude $amplitudes_mvpp {
        lassign [thd $probe $folder $code [dict get $curve $code] $amplitude] thd hd2 hd3
        lappend thd_rows [format "%s,%d,%.3f,%.3f,%.3f" $corner $amplitude $thd $hd2 $hd3]
    }
    return [list $trim_rows $thd_rows $code]
}

proc ::records::Checkout {} {
    global root
    if {[catch {exec git -C $root describe --always --dirty 2>@1} describe]} {
        return "not a git checkout"
    }
    return [string trim $describe]
}

# The record and its notes, through a temporary file so that a failed run leaves no half record
proc ::records::write {path notes columns rows} {
    set channel [open $path.tmp w]
    foreach note $notes {
        puts $channel "# $note"
    }
    puts $channel [join $columns ,]
    foreach row $rows {
        puts $channel $row
    }
    close $channel
    file rename -force $path.tmp $path
}

proc ::records::main {arguments} {
    variable corners
    variable points
    variable span
    variable settle_s
    variable periods
    global root

    set chosen $corners
    set positional {}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set argument [lindex $arguments $index]
        if {$argument eq "-corners"} {
            incr index
            if {$index >= [llength $arguments]} {
                error "-corners needs a list of corners"
            }
            set chosen [corner_list [lindex $arguments $index]]
        } elseif {[string match -* $argument]} {
            error "unknown option $argument"
        } else {
            lappend positional $argument
        }
    }
    if {[llength $positional] > 2} {
        error "usage: tclsh models/records.tcl ?-corners LIST? ?RUN_FOLDER? ?OUT_FOLDER?"
    }
    lassign [concat $positional [lrange {build/signoff/ifpass runs} [llength $positional] end]] run out

    if {![file isdirectory $run]} {
        error "no run folder $run"
    }
    set commit [read_commit $run]
    foreach corner $chosen {
        parameters $run $corner
        tone_code $run $corner
    }

    set folder [file join $root build records.[pid]]
    file delete -force $folder
    file mkdir $folder
    set trim_rows {}
    set thd_rows {}
    set tone_codes {}
    foreach corner $chosen {
        set started [clock milliseconds]
        if {[catch {corner $run $corner $folder} result]} {
            error "$corner: $result (the probe's files are in $folder)"
        }
        lassign $result trim thd code
        lappend tone_codes "$corner $code"
        lappend trim_rows {*}$trim
        lappend thd_rows {*}$thd
        puts [format "records: %s done in %.1f s" $corner [expr {([clock milliseconds] - $started) / 1000.0}]]
    }
    file delete -force $folder

    set common [list \
        "source: model (models/ifpass.sv and models/ifpass_probe.sv in Icarus Verilog), not transistors" \
        "run: $run" \
        "commit: $commit" \
        "parameters: spec/model/CORNER/model_parameters.txt of the run, written by its model bench" \
        "model checkout: [Checkout]" \
        "corners: $chosen" \
        "command: tclsh models/records.tcl [join $arguments]"]
    if {$chosen ne $corners} {
        lappend common "partial: only [join $chosen {, }] of the five corners"
    }

    file mkdir $out
    set trim_notes [linsert $common 0 "f0 of the ifpass model at every trim code"]
    lappend trim_notes "method: response over $points points from [lindex $span 0] to [lindex $span 1]\
        times the f0 of the model's trim law, f0 at the geometric centre of the -3 dB points"
    write [file join $out model_trim_curve.csv] $trim_notes {corner code f0_hz} $trim_rows

    set thd_notes [linsert $common 0 "THD, HD2 and HD3 of the ifpass model at its f0 at the model bench's code, nearest 20.0 MHz at 27 C"]
    lappend thd_notes "codes: [join $tone_codes {, }]"
    lappend thd_notes "method: tone from t = 0 at the model's f0 at that code, $periods periods\
        analysed after [expr {$settle_s * 1e6}] us, harmonics 2 to 9"
    write [file join $out model_thd.csv] $thd_notes {corner amplitude_mvpp thd_dbc hd2_dbc hd3_dbc} $thd_rows

    puts "records: [file join $out model_trim_curve.csv] and [file join $out model_thd.csv] at [join $chosen {, }]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set started [clock milliseconds]
    if {[catch {::records::main $argv} message]} {
        puts stderr "records: $message"
        exit 1
    }
    puts [format "records: %.1f s in all" [expr {([clock milliseconds] - $started) / 1000.0}]]
}
