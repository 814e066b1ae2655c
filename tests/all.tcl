# ------------------------------------------------------------------------------
# all.tcl   Runs every test file and totals the results
# ------------------------------------------------------------------------------

set tests_dir [file dirname [file normalize [info script]]]
set results   [dict create]
set order     {}

proc record {file name outcome} {
    global results order
    if {[dict exists $results $name]} {
        set name "$name ($file)"
    }
    dict set results $name $outcome
    lappend order $name
}

# ------------------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------------------

set misses {}
set channel [open [file join $tests_dir known_misses.txt] r]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    lappend misses [lindex [regexp -inline {\S+} $line] 0]
}
close $channel

# ------------------------------------------------------------------------------
# Test files
# ------------------------------------------------------------------------------

# Each file runs in its own interpreter. The test command is wrapped there so
# that every case reports its own outcome, whatever the file does afterwards.
set files [lsort [glob -nocomplain -directory $tests_dir *.test]]
foreach path $files {
    set file   [file tail $path]
    set worker [interp create]
    interp alias $worker record {} record $file
    $worker eval [list set argv {}]
    $worker eval [list set argc 0]
    $worker eval {
        package require tcltest 2.5
        rename ::tcltest::test ::tcltest::UnwrappedTest
        proc ::tcltest::test {name args} {
            set before [array get ::tcltest::numTests]
            set code [catch {uplevel 1 [list ::tcltest::UnwrappedTest $name {*}$args]} result options]
            array set was $before
            foreach outcome {Failed Skipped Passed} {
                if {$::tcltest::numTests($outcome) > $was($outcome)} {
                    record $name [string tolower $outcome]
                    break
                }
            }
            return -options $options $result
        }
    }
    if {[catch {$worker eval [list source $path]} message]} {
        puts "$file: stopped by an error: $message"
        record $file $file failed
    }
    interp delete $worker
}

# ------------------------------------------------------------------------------
# Totals
# ------------------------------------------------------------------------------

# A skipped case is a check that did not run, so it counts as failed.
set passed  0
set failed  0
set blocking 0
foreach name $order {
    set outcome [dict get $results $name]
    if {$outcome eq "passed"} {
        incr passed
        if {$name in $misses} {
            puts "listed miss now passes: $name"
        }
        continue
    }
    incr failed
    if {$name in $misses} {
        puts "listed miss: $name ($outcome)"
    } else {
        puts "FAILED: $name ($outcome)"
        incr blocking
    }
}
foreach name $misses {
    if {![dict exists $results $name]} {
        puts "FAILED: listed miss $name names no test"
        incr blocking
    }
}
if {[llength $order] == 0} {
    puts "FAILED: no tests ran"
    incr blocking
}

puts "$passed passed, $failed failed"
exit [expr {$blocking > 0}]
