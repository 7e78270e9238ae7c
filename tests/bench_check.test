# Compute bench against the sizing study

package require tcltest 2
namespace import tcltest::*
tcltest::configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {benches/lib/reduce.tcl sizing/lib/bench_check.tcl} {
    source [file join $root $file]
}
set cases [file join $root tests cases bench_check]

# Column tables built from one nominal set of figures
proc columns {args} {
    set columns [dict create \
        0 {case 00 level_mv 1200 trip_high_mv 790 trip_low_mv 395 OR 0 NOR 0 AND 0 NAND 0} \
        1 {case 01 level_mv 560 trip_high_mv 790 trip_low_mv 395 OR 0.99 NOR 0.98 AND 0 NAND 0} \
        3 {case 11 level_mv 145 trip_high_mv 790 trip_low_mv 395 OR 0.6 NOR 0.59 AND 1.05 NAND 1.04}]
    foreach {c key value} $args {
        dict set columns $c $key $value
    }
    return $columns
}

# Reading the bench's table
test read-columns "the bench's column table is read by column" -body {
    set columns [bench_check::read_columns [file join $cases columns.txt]]
    list [dict size $columns] [dict get $columns 1 case] [dict get $columns 3 level_mv] [dict get $columns 3 AND]
} -result {4 01 144.80 1.0450}

test read-never "a never trip or time is kept" -body {
    dict get [bench_check::read_columns [file join $cases never.txt]] 0 trip_high_mv
} -result never

test read-missing "a missing table is refused" -body {
    bench_check::read_columns [file join $cases nokit.txt]
} -returnCodes error -match glob -result "*no column table*nokit.txt"

test read-short "a line of eight words is refused" -body {
    bench_check::read_columns [file join $cases short.txt]
} -returnCodes error -match glob -result "*holds 8 words, not 9"

test read-word "a word in place of a trip is refused" -body {
    bench_check::read_columns [file join $cases word.txt]
} -returnCodes error -match glob -result "*abc on line 1*is not a number"

test read-empty "a table with no column is refused" -body {
    bench_check::read_columns [file join $cases empty.txt]
} -returnCodes error -match glob -result "*holds no column"

# Comparison
test compare-equal "equal figures compare with no difference" -body {
    lmap row [bench_check::compare [columns] [columns]] {lindex $row 3}
} -result {+0.0 +0.0 +0.0 +0.0 +0.0%}

test compare-level-inside "a case 01 level 40 mV higher on the bench is within the bound" -body {
    lindex [bench_check::compare [columns] [columns 1 level_mv 600]] 0 3
} -result +40.0

test compare-level-past "a case 01 level 40.1 mV higher on the bench fails" -body {
    bench_check::compare [columns] [columns 1 level_mv 600.1]
} -returnCodes error -match glob -result "*Case 01 level (mV) differs by 40.1 mV*"

test compare-level-past-below "a case 11 level 40.1 mV lower on the bench fails" -body {
    bench_check::compare [columns] [columns 3 level_mv 104.9]
} -returnCodes error -match glob -result "*Case 11 level (mV) differs by -40.1 mV*"

test compare-trips-swapped "swapped trips fail" -body {
    bench_check::compare [columns] [columns 3 trip_high_mv 395 3 trip_low_mv 790]
} -returnCodes error -match glob -result "*High trip (mV) differs by -395.0 mV*"

test compare-trip-past "a low trip 15.1 mV off fails" -body {
    bench_check::compare [columns 3 trip_low_mv 379.9] [columns]
} -returnCodes error -match glob -result "*Low trip (mV) differs by 15.1 mV*"

test compare-latest-double "a latest output twice the study's fails" -body {
    bench_check::compare [columns] [columns 3 AND 2.1]
} -returnCodes error -match glob -result "*latest output differs by 100.0%*"

test compare-latest-past "a latest output 15.2% later fails" -body {
    bench_check::compare [columns] [columns 3 AND 1.2096]
} -returnCodes error -match glob -result "*latest output differs by 15.2%*"

test compare-latest-earlier "a latest output 15.1% earlier fails" -body {
    bench_check::compare [columns 3 AND 1.2367] [columns]
} -returnCodes error -match glob -result "*latest output differs by -15.1%*"

test latest-first "the latest output is found when it comes first" -body {
    bench_check::latest [columns 0 OR 1.5]
} -result {1.5 0/00 OR}

test latest-last "the latest output is found when it comes last" -body {
    bench_check::latest [columns 3 NAND 1.5]
} -result {1.5 3/11 NAND}

test latest-never "an output that never settles is refused" -body {
    bench_check::latest [columns 1 OR never]
} -returnCodes error -match glob -result "*OR of column 1 never settles"

test mean-never "a never level in a case is refused" -body {
    bench_check::mean [columns 1 trip_high_mv never] 01 trip_high_mv
} -returnCodes error -match glob -result "*trip_high_mv of column 1 is never"

test mean-no-case "a case that no column holds is refused" -body {
    bench_check::mean [columns] 10 level_mv
} -returnCodes error -match glob -result "*no column holds case 10"

cleanupTests
