# tcltest cases for the trim record of trim/ifpass_trim.tcl

package require tcltest
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. trim ifpass_trim.tcl]
source [file join $here synthetic.tcl]

# CSV text to a list of rows, each a list of fields; quoted fields may hold commas,
# doubled quotes and line breaks
proc parse_csv {text} {
    set rows {}
    set row {}
    set field {}
    set quoted 0
    set length [string length $text]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $text $index]
        if {$quoted} {
            if {$char eq "\""} {
                if {[string index $text $index+1] eq "\""} {
                    append field \"
                    incr index
                } else {
                    set quoted 0
                }
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend row $field
            set field {}
        } elseif {$char eq "\n"} {
            lappend row $field
            lappend rows $row
            set row {}
            set field {}
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "unterminated quote in the record"
    }
    if {$row ne {} || $field ne {}} {
        error "the record does not end with a line break"
    }
    return $rows
}

# Rows of the last trim as dicts keyed by the header
proc record_rows {{text {}}} {
    if {$text eq {}} {
        set text [::ifpass_trim::record_text]
    }
    set rows [parse_csv $text]
    set header [lindex $rows 0]
    set result {}
    foreach row [lrange $rows 1 end] {
        if {[llength $row] != [llength $header]} {
            error "record row of [llength $row] fields under a header of [llength $header]: $row"
        }
        set entry {}
        foreach name $header value $row {
            dict set entry $name $value
        }
        lappend result $entry
    }
    return $result
}

proc rows_of {rows event} {
    return [lmap row $rows {expr {[dict get $row event] eq $event ? $row : [continue]}}]
}

proc decision {rows item} {
    foreach row $rows {
        if {[dict get $row event] eq "decision" && [dict get $row item] eq $item} {
            return [dict get $row value]
        }
    }
    return {}
}

test record-header {the record starts with its header line} -body {
    ::ifpass_trim::trim [::synthetic::filter 21.0e6] -part P17
    lindex [split [::ifpass_trim::record_text] \n] 0
} -result {part,sweep,event,code,frequency_hz,reading,gain_db,points,readings,f0_hz,peak_db,residual_db,sigma_pct,item,value,message}

test record-measurements {every reading the callback returned is in the record, once, with its gain} -body {
    set measure [::synthetic::logged [::synthetic::filter [::synthetic::untrimmed_for 8 0.008]]]
    ::ifpass_trim::trim $measure -part P18
    set rows [record_rows]
    set recorded [lmap row [rows_of $rows measure] {
        list [dict get $row code] [dict get $row frequency_hz] [dict get $row gain_db]
    }]
    set returned [lmap reading $::synthetic::readings {
        lassign $reading code frequency gain
        list $code [format %.1f $frequency] [format %.6f $gain]
    }]
    list [expr {$recorded eq $returned}] [expr {[llength $recorded] > 200}]\
        [lsort -unique [lmap row $rows {dict get $row part}]]
} -result {1 1 P18}

test record-readings {repeated readings are numbered within their sweep} -body {
    ::ifpass_trim::trim [::synthetic::filter [::synthetic::untrimmed_for 8 0.008]]
    set rows [rows_of [record_rows] measure]
    set last [lindex $rows end]
    list [dict get $last reading] [decision [record_rows] repeat_readings]
} -result {25 25}

test record-fits {every sweep has one fit of nine points, and the decisions are all there} -body {
    set result [::ifpass_trim::trim [::synthetic::filter 21.7e6]]
    set rows [record_rows]
    set fits [rows_of $rows fit]
    set items {}
    foreach item {second_code slope slope_ratio predicted_code chosen_code guard_band_pct
            verified_f0_hz pooled_residual_db} {
        lappend items [expr {[decision $rows $item] ne {}}]
    }
    list [expr {[llength $fits] == [llength [dict get $result codes]]}]\
        [lsort -unique [lmap fit $fits {dict get $fit points}]]\
        [expr {[lmap fit $fits {dict get $fit code}] eq [dict get $result codes]}] $items\
        [expr {[decision $rows chosen_code] == [dict get $result code]}]
} -result {1 9 1 {1 1 1 1 1 1 1 1} 1}

test record-result {the result row holds the chosen code and the verified f0} -body {
    set result [::ifpass_trim::trim [::synthetic::filter 21.7e6]]
    set rows [record_rows]
    set last [lindex $rows end]
    list [dict get $last event] [expr {[dict get $last code] == [dict get $result code]}]\
        [expr {abs([dict get $last f0_hz] - [dict get $result f0_hz]) < 0.1}]\
        [expr {[decision $rows chosen_code] == [dict get $result code]}]
} -result {result 1 1 1}

test record-error {a refused trim ends its record with the error} -body {
    catch {::ifpass_trim::trim [::synthetic::filter 21.0e6 -0.0124] -part P19} message
    set last [lindex [record_rows] end]
    list [dict get $last event] [expr {[dict get $last message] eq $message}] [dict get $last part]\
        [llength [rows_of [record_rows] result]]
} -result {error 1 P19 0}

test record-quoting {an error with quotes and commas reads back whole} -body {
    catch {::ifpass_trim::trim [::synthetic::corrupt 21.0e6 26 5 {a,"b"}]} message
    list [dict get [lindex [record_rows] end] message] [string match {*"a,""b"""*} [::ifpass_trim::record_text]]
} -result {{trim: measurement at code 26, 17.000 MHz is not a finite number: "a,"b""} 1}

test record-file {-record appends every part to one file under one header, refusals included} -setup {
    set path [::tcltest::makeFile {} trim_record.csv]
    file delete $path
} -body {
    ::ifpass_trim::trim [::synthetic::filter 21.7e6] -part A1 -record $path
    catch {::ifpass_trim::trim [::synthetic::filter 21.0e6 -0.0124] -part A2 -record $path}
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows [record_rows $text]
    list [llength [lsearch -all [split $text \n] part,*]] [lsort -unique [lmap row $rows {dict get $row part}]]\
        [lmap row [concat [rows_of $rows result] [rows_of $rows error]] {dict get $row part}]
} -cleanup {
    file delete $path
} -result {1 {A1 A2} {A1 A2}}

test record-unwritable {a record that cannot be written gives an error, not a code} -body {
    ::ifpass_trim::trim [::synthetic::filter 21.7e6] -record [file join [::tcltest::temporaryDirectory] no_folder x.csv]
} -returnCodes error -match glob -result "trim: record not written to *"

test record-option {an unknown option is refused} -body {
    ::ifpass_trim::trim [::synthetic::filter 21.7e6] -lot 7
} -returnCodes error -result "trim: unknown option -lot"
