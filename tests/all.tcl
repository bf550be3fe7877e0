# Runs the .test files of the folders named, or of every folder here: tclsh tests/all.tcl [trim thd ...]

package require tcltest

set here [file dirname [file normalize [info script]]]
set folders [expr {[llength $argv] ? $argv : [lmap path [glob -type d -directory $here *] {file tail $path}]}]
set files {}
foreach folder $folders {
    lappend files {*}[lsort [glob -nocomplain -directory [file join $here $folder] *.test]]
}
if {![llength $files]} {
    puts "no test files in $folders"
    exit 1
}

# Listed misses: one test name and its reason a line, # for a comment
set listed [dict create]
set misses_path [file join $here misses]
if {[catch {open $misses_path} channel]} {
    puts "cannot read the list of misses: $channel"
    exit 1
}
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line eq {} || [string index $line 0] eq "#"} {
        continue
    }
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
        puts "a listed miss needs a test name and a reason: \"$line\""
        exit 1
    }
    dict set listed $name $reason
}
close $channel

# Every test goes through this wrapper, which keeps the names of those that failed
set failed_names {}
set passed_names {}
rename ::tcltest::test ::tcltest::TestCase
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    set result [uplevel 1 [list ::tcltest::TestCase $name {*}$args]]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failed_names $name
    } else {
        lappend ::passed_names $name
    }
    return $result
}

::tcltest::configure -tmpdir [file join [pwd] build tests]
file mkdir [::tcltest::configure -tmpdir]
set broken 0
foreach file $files {
    if {[catch {source $file} message]} {
        puts "error in [file tail $file]: $message"
        incr broken
    }
}

# cleanupTests clears the counts, so read them first
set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $broken}]
::tcltest::cleanupTests

set misses 0
foreach name $failed_names {
    if {[dict exists $listed $name]} {
        puts "listed miss: $name ([dict get $listed $name])"
        incr misses
    }
}
foreach name [lsort -unique $passed_names] {
    if {[dict exists $listed $name] && $name ni $failed_names} {
        puts "listed miss passes now: $name"
    }
}
set unlisted [expr {$failed - $misses}]
if {$unlisted > 0} {
    puts "test cases failed: $unlisted of [expr {$passed + $failed}]"
}
puts "$passed passed, $failed failed, $misses of them listed misses"
exit [expr {$unlisted > 0 || $passed == 0}]
