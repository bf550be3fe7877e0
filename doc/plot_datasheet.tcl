# Datasheet plots of sokol-ifpass from a signoff run and the model records

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim ifpass_trim.tcl]
source [file join $root benches response.tcl]
source [file join $root models records.tcl]

namespace eval ::datasheet {
    variable corners $::records::corners
    variable transistors "extracted section, schematic buffers and bias"
    variable model "model, parameters from the model bench at each corner"
    variable colours {tt #000000 ss_cold #1f60c0 ss_hot #e07010 ff_hot #c01818 ss_hot_lowrc #7a2ca0}
}

proc ::datasheet::Text {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Simulation temperature of a corner, from the .temp line of the trim bench's header
proc ::datasheet::corner_temperature {run corner} {
    set path [file join $run spec trim $corner header.spice]
    set found [regexp -all -inline -line -nocase {^\s*\.temp\s+(\S+)\s*$} [Text $path]]
    if {[llength $found] != 2} {
        error "$path holds [expr {[llength $found] / 2}] .temp lines, not one"
    }
    return [::model_fit::Finite [lindex $found 1] "the .temp of $path"]
}

# Dense sweeps after trim at -20, 27 and 85 C and the corner's own temperature, and their code
proc ::datasheet::final_sweeps {run corner} {
    set folder [file join $run spec trim $corner]
    set own [corner_temperature $run $corner]
    set paths [dict create]
    set codes {}
    foreach path [lsort [glob -nocomplain -directory $folder final_t*_c*.txt]] {
        if {![regexp {^final_t(m?)([0-9]+)_c([0-9]+)\.txt$} [file tail $path] -> minus degrees code]} {
            error "$path is not named final_tTEMP_cCODE.txt"
        }
        set temperature [expr {double(($minus eq "m" ? -1 : 1) * [scan $degrees %d])}]
        if {[dict exists $paths $temperature]} {
            error "$folder holds two final sweeps at $temperature C"
        }
        dict set paths $temperature $path
        lappend codes [scan $code %d]
    }
    if {[llength [lsort -unique $codes]] > 1} {
        error "the final sweeps in $folder are at different codes: [lsort -unique $codes]"
    }
    foreach temperature [list -20.0 27.0 85.0 $own] {
        if {![dict exists $paths $temperature]} {
            error "no final sweep at [format %g $temperature] C in $folder"
        }
    }
    return [dict create code [lindex $codes 0] own $own paths $paths]
}

# f0 after trim at -20, 27 and 85 C in % from its 27 C value
proc ::datasheet::drift {sweeps} {
    set paths [dict get $sweeps paths]
    set reference [::response::centre [::response::read_file [dict get $paths 27.0]]]
    set points {}
    foreach temperature {-20.0 27.0 85.0} {
        set centre [::response::centre [::response::read_file [dict get $paths $temperature]]]
        lappend points $temperature [expr {100.0 * ($centre / $reference - 1.0)}]
    }
    return $points
}

# values.csv of a run
proc ::datasheet::read_values {path} {
    set lines [split [string trim [Text $path]] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "$path does not begin with the header row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trim $line] ,]
        if {[llength $fields] != 5} {
            error "line $number of $path is not five fields: \"$line\""
        }
        lassign $fields row where value unit netlist
        lappend values [list $row $where [::model_fit::Finite $value "the value on line $number of $path"] $unit $netlist]
    }
    return $values
}

# The one value of a row at a corner
proc ::datasheet::value {values row where} {
    set found [lsearch -all -inline -exact -index 1 [lsearch -all -inline -exact -index 0 $values $row] $where]
    if {[llength $found] != 1} {
        error "values.csv holds [llength $found] values of $row at $where, not one"
    }
    return [lindex $found 0 2]
}

# A record of models/records.tcl: "# key: value" lines, a header, then comma-separated numbers
# after the corner name
proc ::datasheet::read_record {path columns} {
    set notes [dict create]
    set rows {}
    set header {}
    set number 0
    foreach line [split [Text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq {}} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            if {[regexp {^#\s*([a-z ]+):\s*(.*)$} $line -> key text]} {
                dict set notes $key $text
            }
            continue
        }
        set fields [split $line ,]
        if {$header eq {}} {
            set header $fields
            if {$header ne $columns} {
                error "$path has the columns \"$line\", not [join $columns ,]"
            }
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "line $number of $path is not [llength $columns] fields: \"$line\""
        }
        set row [list [lindex $fields 0]]
        foreach field [lrange $fields 1 end] {
            lappend row [::model_fit::Finite $field "a field on line $number of $path"]
        }
        lappend rows $row
    }
    if {$header eq {}} {
        error "$path holds no header"
    }
    foreach key {run commit corners} {
        if {![dict exists $notes $key]} {
            error "$path does not say its $key"
        }
    }
    return [dict create notes $notes rows $rows]
}

# Rows of one corner of a record, each without the corner name, in the record's order
proc ::datasheet::corner_rows {record corner} {
    set rows {}
    foreach row [dict get $record rows] {
        if {[lindex $row 0] eq $corner} {
            lappend rows [lrange $row 1 end]
        }
    }
    if {![llength $rows]} {
        error "the record holds no rows at $corner"
    }
    return $rows
}

# Output noise density between low and high. The noise bench writes four columns (frequency,
# output density, frequency, input density).
proc ::datasheet::read_noise {path low high} {
    set pairs {}
    set number 0
    foreach line [split [Text $path] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != 4} {
            error "line $number of $path is not four columns: \"$line\""
        }
        set frequency [::model_fit::Finite [lindex $fields 0] "the frequency on line $number of $path"]
        set density [::model_fit::Finite [lindex $fields 1] "the density on line $number of $path"]
        if {[llength $pairs] && $frequency <= [lindex $pairs end-1]} {
            error "the frequency does not rise on line $number of $path"
        }
        if {$density <= 0.0} {
            error "the density on line $number of $path is not positive"
        }
        lappend pairs $frequency $density
    }
    if {![llength $pairs] || [lindex $pairs 0] > $low || [lindex $pairs end-1] < $high} {
        error "$path does not cover [expr {$low / 1e6}] to [expr {$high / 1e6}] MHz"
    }
    set inside {}
    foreach {frequency density} $pairs {
        if {$frequency >= $low && $frequency <= $high} {
            lappend inside $frequency $density
        }
    }
    return $inside
}

# gnuplot scripts

proc ::datasheet::Block {name lines} {
    return "\$$name << EOD\n[join $lines \n]\nEOD\n"
}

proc ::datasheet::Quoted {text} {
    return "\"[string map {\\ \\\\ \" \\\" \n \\n} $text]\""
}

proc ::datasheet::Preamble {png title caption} {
    set text "set terminal pngcairo size 640,400 noenhanced font \"sans,9\"\n"
    append text "set output [Quoted $png]\n"
    append text "set title [Quoted $title] font \",11\"\n"
    set lines [llength [split $caption \n]]
    append text "set label 1 [Quoted $caption] at character 1, character [expr {$lines * 0.9}] left font \",8\"\n"
    append text "set bmargin [expr {3.5 + $lines * 0.9}]\nset grid lc rgb \"#d8d8d8\"\nset key box opaque height 1\n"
    return $text
}

proc ::datasheet::Colour {corner} {
    variable colours
    return "lc rgb \"[dict get $colours $corner]\""
}

proc ::datasheet::response_script {png caption data} {
    set text [Preamble $png "Gain after trim at each corner's temperature" $caption]
    set plots {}
    dict for {corner entry} $data {
        set lines {}
        foreach {frequency gain} [dict get $entry pairs] {
            lappend lines [format "%.6g %.5g" [expr {$frequency / 1e6}] $gain]
        }
        append text [Block $corner $lines]
        set label [format "%s, %g C, code %d" $corner [dict get $entry temperature] [dict get $entry code]]
        lappend plots "\$$corner using 1:2 with lines lw 1.5 [Colour $corner] title [Quoted $label]"
    }
    append text "set xlabel \"Frequency (MHz)\"\nset ylabel \"Gain (dB)\"\n"
    append text "set xrange \[5:40\]\nset yrange \[-60:5\]\nset key bottom right\n"
    append text "plot [join $plots ", \\\n     "]\n"
    return $text
}

proc ::datasheet::trim_curve_script {png caption data} {
    set text [Preamble $png "Model f0 against trim code at each corner's temperature" $caption]
    set plots {}
    dict for {corner rows} $data {
        set lines {}
        foreach row $rows {
            lappend lines [format "%d %.6g" [expr {int([lindex $row 0])}] [expr {[lindex $row 1] / 1e6}]]
        }
        append text [Block $corner $lines]
        lappend plots "\$$corner using 1:2 with linespoints pt 7 ps 0.4 lw 1.2 [Colour $corner] title [Quoted $corner]"
    }
    lappend plots "19.8 with lines dt 2 lw 1.5 lc rgb \"#208020\" title \"19.8 and 20.2 MHz\""
    lappend plots "20.2 with lines dt 2 lw 1.5 lc rgb \"#208020\" notitle"
    append text "set xlabel \"Trim code\"\nset ylabel \"f0 (MHz)\"\n"
    append text "set xrange \[0:63\]\nset xtics 0, 8\nset key top right\n"
    append text "set arrow 1 from 4, graph 0 to 4, graph 1 nohead dt 3 lc rgb \"#808080\"\n"
    append text "set arrow 2 from 59, graph 0 to 59, graph 1 nohead dt 3 lc rgb \"#808080\"\n"
    append text "set label 2 \"codes 4 to 59\" at 31.5, graph 0.04 center font \",8\" tc rgb \"#606060\"\n"
    append text "plot [join $plots ", \\\n     "]\n"
    return $text
}

proc ::datasheet::drift_script {png caption data} {
    set text [Preamble $png "f0 after a 27 C trim against temperature" $caption]
    set plots {}
    dict for {corner entry} $data {
        set lines {}
        foreach {temperature percent} [dict get $entry points] {
            lappend lines [format "%g %.5g" $temperature $percent]
        }
        append text [Block $corner $lines]
        set label [format "%s, code %d" $corner [dict get $entry code]]
        lappend plots "\$$corner using 1:2 with linespoints pt 7 ps 0.7 lw 1.5 [Colour $corner] title [Quoted $label]"
    }
    lappend plots "5 with lines dt 2 lw 1.5 lc rgb \"#c01818\" title \"limit, 5 %\""
    lappend plots "-5 with lines dt 2 lw 1.5 lc rgb \"#c01818\" notitle"
    append text "set xlabel \"Temperature (C)\"\nset ylabel \"f0 change from 27 C (%)\"\n"
    append text "set xrange \[-25:90\]\nset yrange \[-6:6\]\nset xtics (\"-20\" -20, \"27\" 27, \"85\" 85)\n"
    append text "set key bottom left\n"
    append text "plot [join $plots ", \\\n     "]\n"
    return $text
}

proc ::datasheet::thd_script {png caption data} {
    set text [Preamble $png "THD against input level at f0, at the code of a 27 C trim" $caption]
    set plots {}
    dict for {corner entry} $data {
        set lines {}
        foreach row [dict get $entry model] {
            lappend lines [format "%g %.5g" [lindex $row 0] [lindex $row 1]]
        }
        append text [Block ${corner}_model $lines]
        append text [Block ${corner}_bench [list [format "100 %.5g" [dict get $entry thd_100]] \
            [format "200 %.5g" [dict get $entry thd_200]]]]
        lappend plots "\$${corner}_model using 1:2 with lines lw 1.5 [Colour $corner] title [Quoted "$corner, model"]"
        lappend plots "\$${corner}_bench using 1:2 with points pt 7 ps 1.0 [Colour $corner] notitle"
    }
    lappend plots "NaN with points pt 7 ps 1.0 lc rgb \"#000000\" title \"thd bench\""
    lappend plots "-40 with lines dt 2 lw 1.5 lc rgb \"#c01818\" title \"limit, -40 dBc at 100 mVpp\""
    append text "set xlabel \"Input (mVpp)\"\nset ylabel \"THD (dBc)\"\n"
    append text "set xrange \[0:320\]\nset xtics 0, 40\nset key bottom right\n"
    append text "plot [join $plots ", \\\n     "]\n"
    return $text
}

proc ::datasheet::noise_script {png caption pairs} {
    set text [Preamble $png "Output noise density at tt" $caption]
    set lines {}
    foreach {frequency density} $pairs {
        lappend lines [format "%.6g %.5g" [expr {$frequency / 1e6}] [expr {$density * 1e9}]]
    }
    append text [Block noise $lines]
    append text "set xlabel \"Frequency (MHz)\"\nset ylabel \"Output noise (nV/sqrt(Hz))\"\n"
    append text "set logscale x\nset xrange \[1:40\]\nset xtics (1, 2, 5, 10, 20, 40)\nset yrange \[0:*\]\n"
    append text "set key top left\n"
    append text "plot \$noise using 1:2 with lines lw 1.5 lc rgb \"#000000\" title \"tt\"\n"
    return $text
}

# command

proc ::datasheet::main {arguments} {
    variable corners
    variable transistors
    variable model
    global root

    set model_corners $corners
    set positional {}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set argument [lindex $arguments $index]
        if {$argument eq "-model-corners"} {
            incr index
            if {$index >= [llength $arguments]} {
                error "-model-corners needs a list of corners"
            }
            set model_corners [::records::corner_list [lindex $arguments $index]]
        } elseif {[string match -* $argument]} {
            error "unknown option $argument"
        } else {
            lappend positional $argument
        }
    }
    if {[llength $positional] > 3} {
        error "usage: tclsh doc/plot_datasheet.tcl ?-model-corners LIST? ?RUN_FOLDER? ?RECORDS_FOLDER? ?OUT_FOLDER?"
    }
    lassign [concat $positional [lrange {build/signoff/ifpass runs doc} [llength $positional] end]] \
        run records out

    # Every input first, so that no plot is drawn from part of the data
    if {![file isdirectory $run]} {
        error "no run folder $run"
    }
    set commit [::records::read_commit $run]
    set values [read_values [file join $run spec values.csv]]

    set responses [dict create]
    set drifts [dict create]
    foreach corner $corners {
        set sweeps [final_sweeps $run $corner]
        set own [dict get $sweeps own]
        set pairs [::response::checked [::response::read_file [dict get $sweeps paths $own]]]
        dict set responses $corner [dict create code [dict get $sweeps code] temperature $own pairs $pairs]
        if {[catch {drift $sweeps} points]} {
            error "drift at $corner: $points"
        }
        dict set drifts $corner [dict create code [dict get $sweeps code] points $points]
    }

    set trim_record [read_record [file join $records model_trim_curve.csv] {corner code f0_hz}]
    set thd_record [read_record [file join $records model_thd.csv] {corner amplitude_mvpp thd_dbc hd2_dbc hd3_dbc}]
    foreach record [list $trim_record $thd_record] name {model_trim_curve.csv model_thd.csv} {
        set notes [dict get $record notes]
        if {[dict get $notes commit] ne $commit} {
            error "$records/$name was made from the run at [dict get $notes commit], but $run is at $commit"
        }
        set recorded [::records::corner_list [dict get $notes corners]]
        foreach corner $model_corners {
            if {$corner ni $recorded} {
                error "$records/$name holds no model record at $corner (it holds $recorded)"
            }
        }
    }
    set trim_curves [dict create]
    set thd [dict create]
    foreach corner $model_corners {
        set rows [corner_rows $trim_record $corner]
        if {[llength $rows] != 64} {
            error "the trim curve at $corner holds [llength $rows] codes, not 64"
        }
        dict set trim_curves $corner $rows
        dict set thd $corner [dict create model [corner_rows $thd_record $corner] \
            thd_100 [value $values thd $corner] thd_200 [value $values thd_200mvpp $corner]]
    }

    set noise [read_noise [file join $run spec noise tt noise_density.txt] 1.0e6 40.0e6]

    # Plots, drawn in build/ and copied together
    set folder [file join $root build datasheet]
    file mkdir $folder $out
    set run_text "Run $run, commit $commit."
    set partial {}
    if {$model_corners ne $corners} {
        set partial " Model at [join $model_corners {, }] only."
    }
    set scripts [dict create \
        response [response_script [file join $folder datasheet_response.png] \
            "$run_text\nNetlist: $transistors." $responses] \
        trim_curve [trim_curve_script [file join $folder datasheet_trim_curve.png] \
            "$run_text$partial\nNetlist: $model." $trim_curves] \
        drift [drift_script [file join $folder datasheet_drift.png] \
            "$run_text\nNetlist: $transistors." $drifts] \
        thd [thd_script [file join $folder datasheet_thd.png] \
            "$run_text$partial\nLines: $model.\nPoints: thd bench, $transistors." $thd] \
        noise [noise_script [file join $folder datasheet_noise.png] \
            "$run_text\nNetlist: $transistors." $noise]]
    dict for {name text} $scripts {
        set script [file join $folder datasheet_$name.gp]
        set channel [open $script w]
        puts -nonewline $channel $text
        close $channel
        file delete [file join $folder datasheet_$name.png]
        if {[catch {exec gnuplot $script} message]} {
            error "gnuplot $script: $message"
        }
        if {![file exists [file join $folder datasheet_$name.png]]} {
            error "gnuplot $script wrote no picture"
        }
    }
    dict for {name text} $scripts {
        file copy -force [file join $folder datasheet_$name.png] [file join $out datasheet_$name.png]
        puts "plot_datasheet: [file join $out datasheet_$name.png]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::datasheet::main $argv} message]} {
        puts stderr "plot_datasheet: $message"
        exit 1
    }
}
