# Reducers of the compute benches

package require tcltest 2
namespace import tcltest::*
tcltest::configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib reduce.tcl]

# Margins in mV and settling times in ns
test margin-worst-last "the least margin is found when it comes last" -body {
    reduce::margin {{00 high 150.2} {00 low 210.0} {01 high 120.5} {01 low 95.3}}
} -result {95.3 01 low}

test margin-worst-first "the least margin is found when it comes first" -body {
    reduce::margin {{01 low 95.3} {01 high 120.5} {00 low 210.0} {00 high 150.2}}
} -result {95.3 01 low}

test margin-negative "a negative margin is worse than any positive one" -body {
    reduce::margin {{00 high 40} {11 low -12.5} {01 high 3}}
} -result {-12.5 11 low}

test margin-below-limit "a margin of 79.9 mV among larger ones is the worst" -body {
    reduce::margin {{00 high 80.0} {01 low 79.9} {11 high 80.1} {11 low 250}}
} -result {79.9 01 low}

test margin-tie "on a tie the first margin in input order wins" -body {
    reduce::margin {{00 high 120} {01 high 90} {11 low 90} {01 low 90.0}}
} -result {90 01 high}

test margin-never "a never-correct output gives the default failing margin" -body {
    reduce::margin {{00 high 150} {01 low never} {11 high 95}}
} -result {-1000 01 low}

test margin-never-chosen "a never-correct output takes the given failing margin" -body {
    reduce::margin {{00 high 150} {11 high never} {01 low 95}} -500
} -result {-500 11 high}

test margin-never-above "a failing margin above a real one leaves the real one worst" -body {
    reduce::margin {{00 high 150} {11 high never} {01 low 95}} 100
} -result {95 01 low}

test margin-single "a single entry is its own worst" -body {
    reduce::margin {{11 high 0}}
} -result {0 11 high}

test window-latest-last "the latest time is found when it comes last" -body {
    reduce::window {{00 OR 0.85} {00 NOR 0.92} {11 AND 1.10} {11 NAND 1.43}} 10
} -result {1.43 11 NAND}

test window-latest-first "the latest time is found when it comes first" -body {
    reduce::window {{11 NAND 1.43} {11 AND 1.10} {00 NOR 0.92} {00 OR 0.85}} 10
} -result {1.43 11 NAND}

test window-past-limit "a time of 2.001 ns among smaller ones is the latest" -body {
    reduce::window {{00 OR 1.999} {01 NOR 2.001} {11 AND 2.0} {11 NAND 0.7}} 10
} -result {2.001 01 NOR}

test window-tie "on a tie the first time in input order wins" -body {
    reduce::window {{00 OR 1.2} {01 AND 1.5} {01 NAND 1.50} {11 NOR 1.5}} 10
} -result {1.5 01 AND}

test window-never "a never-settled output gives the end of the transient" -body {
    reduce::window {{00 OR 1.2} {01 NOR never} {11 AND 1.9}} 10
} -result {10 01 NOR}

test window-never-tie "a never ties with a time equal to the end and the first wins" -body {
    reduce::window {{00 OR 5} {11 NAND never} {01 NOR 5.0}} 5
} -result {5 00 OR}

# Missing and garbled inputs
test margin-empty "an empty margin list is refused" -body {
    reduce::margin {}
} -returnCodes error -match glob -result "reduce::margin: no entries"

test window-empty "an empty time list is refused" -body {
    reduce::window {} 10
} -returnCodes error -match glob -result "reduce::window: no entries"

test margin-short-entry "a margin entry of two elements is refused" -body {
    reduce::margin {{00 high 120} {01 95}}
} -returnCodes error -match glob -result "reduce::margin: entry {01 95} is not three elements"

test margin-long-entry "a margin entry of four elements is refused" -body {
    reduce::margin {{00 high 120 mV}}
} -returnCodes error -match glob -result "reduce::margin: entry * is not three elements"

test window-short-entry "a time entry of two elements is refused" -body {
    reduce::window {{00 OR 1.2} {NOR 1.3}} 10
} -returnCodes error -match glob -result "reduce::window: entry {NOR 1.3} is not three elements"

test margin-not-list "a margin list that does not parse as a list is refused" -body {
    reduce::margin "\{00 high 120"
} -returnCodes error -match glob -result "reduce::margin: entries are not a list"

test margin-double-point "a margin of 1.2.3 is refused" -body {
    reduce::margin {{00 high 120} {01 low 1.2.3}}
} -returnCodes error -match glob -result "reduce::margin: value 1.2.3 *not a finite number or never"

test margin-word "a margin that is a word other than never is refused" -body {
    reduce::margin {{00 high abc}}
} -returnCodes error -match glob -result "reduce::margin: value abc *not a finite number or never"

test margin-nan "a margin of NaN is refused" -body {
    reduce::margin {{00 high 120} {11 low NaN}}
} -returnCodes error -match glob -result "reduce::margin: value NaN *not a finite number or never"

test margin-inf "an infinite margin is refused" -body {
    reduce::margin {{00 high Inf}}
} -returnCodes error -match glob -result "reduce::margin: value Inf *not a finite number or never"

test margin-blank "an empty margin value is refused" -body {
    reduce::margin {{00 high {}}}
} -returnCodes error -match glob -result "reduce::margin: value {} *not a finite number or never"

test window-double-point "a time of 1.2.3 is refused" -body {
    reduce::window {{00 OR 1.2.3}} 10
} -returnCodes error -match glob -result "reduce::window: value 1.2.3 *not a finite number or never"

test window-word "a time that is a word other than never is refused" -body {
    reduce::window {{00 OR 1.2} {11 AND Never}} 10
} -returnCodes error -match glob -result "reduce::window: value Never *not a finite number or never"

test window-nan "a time of NaN is refused" -body {
    reduce::window {{00 OR nan}} 10
} -returnCodes error -match glob -result "reduce::window: value nan *not a finite number or never"

test margin-never-value "a failing margin that is not a number is refused" -body {
    reduce::margin {{00 high 120}} abc
} -returnCodes error -match glob -result "reduce::margin: never_mv abc is not a finite number"

test margin-never-nan "a failing margin of NaN is refused" -body {
    reduce::margin {{00 high 120}} NaN
} -returnCodes error -match glob -result "reduce::margin: never_mv NaN is not a finite number"

test window-end-value "an end of transient that is not a number is refused" -body {
    reduce::window {{00 OR 1.2}} 1.2.3
} -returnCodes error -match glob -result "reduce::window: end_ns 1.2.3 is not a finite number"

test window-end-inf "an infinite end of transient is refused" -body {
    reduce::window {{00 OR 1.2}} Inf
} -returnCodes error -match glob -result "reduce::window: end_ns Inf is not a finite number"

test window-end-missing "a time list without its end of transient is refused" -body {
    reduce::window {{00 OR 1.2}}
} -returnCodes error -match glob -result "wrong # args: should be \"reduce::window entries end_ns\""

cleanupTests
