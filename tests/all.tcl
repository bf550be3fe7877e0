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
if {$failed > 0} {
    puts "test cases failed: $failed of [expr {$passed + $failed}]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
