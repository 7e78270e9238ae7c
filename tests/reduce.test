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

# Waveform files and waveforms
set cases [file join $root tests cases reduce]

# Numbers of a list as doubles, to compare them with written values
proc doubles {values} {
    lmap value $values {expr {double($value)}}
}

# A number rounded to 1e-9 of its unit, to compare interpolated values
proc rounded {value} {
    if {$value eq "never"} {
        return never
    }
    format %.9f $value
}

test table-columns "the scale and one column per name are read from a wrdata file" -body {
    set wave [reduce::table [file join $cases table.txt] {v(rwl) v(sl)}]
    list [dict keys $wave] [doubles [dict get $wave scale]] [doubles [dict get $wave v(rwl)]] \
        [doubles [dict get $wave v(sl)]]
} -result {{scale v(rwl) v(sl)} {0.0 1e-9 2e-9} {1.2 0.6 0.0} {0.0 0.25 0.5}}

test table-blank-lines "blank lines between and after the points are passed over" -body {
    set wave [reduce::table [file join $cases blank_lines.txt] {a b}]
    list [doubles [dict get $wave scale]] [doubles [dict get $wave b]]
} -result {{0.0 1e-9 2e-9} {0.0 0.25 0.5}}

test table-repeated-time "a scale that repeats a time does not fall and is kept" -body {
    doubles [dict get [reduce::table [file join $cases repeated_time.txt] {a b}] scale]
} -result {0.0 1e-9 1e-9 2e-9}

test table-missing "a missing waveform file is refused" -body {
    reduce::table [file join $cases no_such.txt] {a b}
} -returnCodes error -match glob -result "reduce::table: no waveform file *no_such.txt"

test table-no-names "a table without vector names is refused" -body {
    reduce::table [file join $cases table.txt] {}
} -returnCodes error -match glob -result "reduce::table: no vector names for *table.txt"

test table-word "a word in place of a number is refused" -body {
    reduce::table [file join $cases word.txt] {a b}
} -returnCodes error -match glob -result "reduce::table: high in *word.txt, line 2, is not a number"

test table-nan "a NaN value is refused" -body {
    reduce::table [file join $cases nan.txt] {a b}
} -returnCodes error -match glob -result "reduce::table: nan in *nan.txt, line 2, is not a number"

test table-double-point "a value of 1.2.3 is refused" -body {
    reduce::table [file join $cases double_point.txt] {a b}
} -returnCodes error -match glob -result "reduce::table: 1.2.3 in *, line 3, is not a number"

test table-short-line "a line of three numbers for two vectors is refused" -body {
    reduce::table [file join $cases short_line.txt] {a b}
} -returnCodes error -match glob -result "reduce::table: line 2 of *short_line.txt holds 3 numbers for 2 vectors"

test table-long-line "a line of five numbers for two vectors is refused" -body {
    reduce::table [file join $cases long_line.txt] {a b}
} -returnCodes error -match glob -result "reduce::table: line 2 of *long_line.txt holds 5 numbers for 2 vectors"

test table-wrong-names "a file of two vectors read for three names is refused" -body {
    reduce::table [file join $cases table.txt] {a b c}
} -returnCodes error -match glob -result "reduce::table: line 1 of *table.txt holds 4 numbers for 3 vectors"

test table-falling "a scale that falls is refused" -body {
    reduce::table [file join $cases falling.txt] {a b}
} -returnCodes error -match glob -result "reduce::table: the scale falls at line 3 of *falling.txt"

test table-single "a file of one point is refused" -body {
    reduce::table [file join $cases single.txt] {a b}
} -returnCodes error -match glob -result "reduce::table: *single.txt holds fewer than two points"

test table-empty "an empty file is refused" -body {
    reduce::table [file join $cases empty.txt] {a b}
} -returnCodes error -match glob -result "reduce::table: *empty.txt holds fewer than two points"

test at-between "a value between two points is interpolated" -body {
    rounded [reduce::at {0 1 3} {0 1.0 0.2} 2]
} -result 0.600000000

test at-ends "the first and last points give their own values" -body {
    list [reduce::at {0 1 3} {0.5 1.0 0.2} 0] [rounded [reduce::at {0 1 3} {0.5 1.0 0.2} 3]]
} -result {0.5 0.200000000}

test at-point "a point of the waveform gives its value" -body {
    rounded [reduce::at {0 1 3} {0.5 1.0 0.2} 1]
} -result 1.000000000

test at-before "an x before the waveform is refused" -body {
    reduce::at {0 1 3} {0.5 1.0 0.2} -1e-12
} -returnCodes error -match glob -result "reduce::at: -1e-12 lies outside the waveform from 0 to 3"

test at-after "an x just after the waveform is refused" -body {
    reduce::at {0 1 3} {0.5 1.0 0.2} 3.000001
} -returnCodes error -match glob -result "reduce::at: 3.000001 lies outside the waveform from 0 to 3"

test at-nan "an x of NaN is refused" -body {
    reduce::at {0 1 3} {0.5 1.0 0.2} NaN
} -returnCodes error -match glob -result "reduce::at: NaN lies outside the waveform *"

test at-word "an x that is a word is refused" -body {
    reduce::at {0 1 3} {0.5 1.0 0.2} end
} -returnCodes error -match glob -result "reduce::at: end lies outside the waveform *"

test at-single "a waveform of one point is refused" -body {
    reduce::at {0} {0.5} 0
} -returnCodes error -match glob -result "reduce::at: a waveform needs at least two points and one value for each"

test at-unequal "a waveform with fewer values than points is refused" -body {
    reduce::at {0 1 3} {0.5 1.0} 1
} -returnCodes error -match glob -result "reduce::at: a waveform needs at least two points and one value for each"

test crossing-rise "a rise through a level is interpolated" -body {
    rounded [reduce::crossing {0 1 2 3} {0 0 1.2 1.2} 0.6 rise]
} -result 1.500000000

test crossing-fall "a fall through a level is interpolated" -body {
    rounded [reduce::crossing {0 1 2 3} {1.2 1.2 0.2 0.2} 0.45 fall]
} -result 1.750000000

test crossing-first "of two rises the first is found" -body {
    rounded [reduce::crossing {0 1 2 3 4} {0 1 0 0 1.2} 0.6 rise]
} -result 0.600000000

test crossing-first-steeper "of two rises the first is found when the later is steeper" -body {
    rounded [reduce::crossing {0 2 3 4 5} {0 1.2 0 0 1.2} 0.6 rise]
} -result 1.000000000

test crossing-from "a rise before from is passed over for the next" -body {
    rounded [reduce::crossing {0 1 2 3 4} {0 1 0 0 1.2} 0.6 rise 2]
} -result 3.500000000

test crossing-from-at-point "a rise reaching the level at from counts" -body {
    rounded [reduce::crossing {0 1 2} {0 0.6 0.6} 0.6 rise 1]
} -result 1.000000000

test crossing-from-mid-segment "a rise in the segment that holds from but before from does not count" -body {
    reduce::crossing {0 1 2} {0 1 1} 0.5 rise 0.8
} -result never

test crossing-reach "a point that reaches the level exactly crosses there" -body {
    rounded [reduce::crossing {0 1 2} {0 0.5 0.5} 0.5 rise]
} -result 1.000000000

test crossing-short "a point 1 mV below the level does not cross" -body {
    reduce::crossing {0 1 2} {0 0.599 0.599} 0.6 rise
} -result never

test crossing-short-fall "a point 1 mV above the level does not cross down" -body {
    reduce::crossing {0 1 2} {1.2 0.601 0.601} 0.6 fall
} -result never

test crossing-other-way "a fall is no rise" -body {
    reduce::crossing {0 1 2} {1.2 0 0} 0.6 rise
} -result never

test crossing-above-start "a waveform that starts above the level and stays does not rise" -body {
    reduce::crossing {0 1 2} {0.8 1.2 0.7} 0.6 rise
} -result never

test crossing-direction "a direction other than rise or fall is refused" -body {
    reduce::crossing {0 1 2} {0 1 1} 0.5 up
} -returnCodes error -match glob -result "reduce::crossing: direction up is not rise or fall"

test crossing-level "a level that is not a number is refused" -body {
    reduce::crossing {0 1 2} {0 1 1} half rise
} -returnCodes error -match glob -result "reduce::crossing: level half is not a finite number"

test crossing-level-nan "a level of NaN is refused" -body {
    reduce::crossing {0 1 2} {0 1 1} NaN rise
} -returnCodes error -match glob -result "reduce::crossing: level NaN is not a finite number"

test crossing-from-word "a from that is a word is refused" -body {
    reduce::crossing {0 1 2} {0 1 1} 0.5 rise abc
} -returnCodes error -match glob -result "reduce::crossing: *"

test crossing-word-value "a value that is a word is refused" -body {
    reduce::crossing {0 1 2} {0 abc 1} 0.5 rise
} -returnCodes error -match glob -result "*"

test crossing-nan-value "a value of NaN is refused" -body {
    reduce::crossing {0 1 2} {0 NaN 1} 0.5 rise
} -returnCodes error -match glob -result "*"

test crossing-single "a waveform of one point is refused" -body {
    reduce::crossing {0} {0} 0.5 rise
} -returnCodes error -match glob -result "reduce::crossing: a waveform needs at least two points and one value for each"

test crossing-unequal "a waveform with more values than points is refused" -body {
    reduce::crossing {0 1} {0 1 1} 0.5 rise
} -returnCodes error -match glob -result "reduce::crossing: a waveform needs at least two points *"

test settle-from-below "a rise settles where it enters the band, interpolated to its lower edge" -body {
    rounded [reduce::settle {0 1 2 3} {0 0 1 1} 1 0.25]
} -result 1.750000000

test settle-from-above "a fall settles where it enters the band, interpolated to its upper edge" -body {
    rounded [reduce::settle {0 1 2 3} {2 2 1 1} 1 0.25]
} -result 1.750000000

test settle-inside "a waveform inside the band from the first point settles there" -body {
    reduce::settle {0.5 1 2} {0.9 1.1 1} 1 0.25
} -result 0.5

test settle-edge "a waveform that ends on the band's edge settles" -body {
    rounded [reduce::settle {0 1 2} {0 0.5 0.75} 1 0.25]
} -result 2.000000000

test settle-last-entry "the last entry into the band counts when the larger excursion comes first" -body {
    rounded [reduce::settle {0 1 2 3 4 5} {1 2 1 1 1.5 1} 1 0.25]
} -result 4.500000000

test settle-last-entry-small "the last entry into the band counts when the larger excursion comes last" -body {
    rounded [reduce::settle {0 1 2 3 4 5} {1 1.5 1 1 2 1} 1 0.25]
} -result 4.750000000

test settle-outside-end "a value just outside the band at the end gives never" -body {
    reduce::settle {0 1 2 3} {0 1 1 1.2500001} 1 0.25
} -result never

test settle-never-entered "a waveform that never enters the band gives never" -body {
    reduce::settle {0 1 2} {0 0.5 0.7} 1 0.25
} -result never

test settle-band-zero "a band of zero is refused" -body {
    reduce::settle {0 1 2} {0 1 1} 1 0
} -returnCodes error -match glob -result "reduce::settle: target 1 and band 0 must be finite, the band positive"

test settle-band-negative "a negative band is refused" -body {
    reduce::settle {0 1 2} {0 1 1} 1 -0.1
} -returnCodes error -match glob -result "reduce::settle: target 1 and band -0.1 must be *"

test settle-target-nan "a target of NaN is refused" -body {
    reduce::settle {0 1 2} {0 1 1} NaN 0.1
} -returnCodes error -match glob -result "reduce::settle: target NaN and band 0.1 must be *"

test settle-target-word "a target that is a word is refused" -body {
    reduce::settle {0 1 2} {0 1 1} vdd 0.1
} -returnCodes error -match glob -result "reduce::settle: target vdd and band 0.1 must be *"

test settle-word-value "a value that is a word is refused" -body {
    reduce::settle {0 1 2} {0 abc 1} 1 0.1
} -returnCodes error -match glob -result "*"

test settle-nan-value "a value of NaN is refused" -body {
    reduce::settle {0 1 2} {0 NaN 1} 1 0.1
} -returnCodes error -match glob -result "*"

test settle-single "a waveform of one point is refused" -body {
    reduce::settle {0} {1} 1 0.1
} -returnCodes error -match glob -result "reduce::settle: a waveform needs at least two points and one value for each"


cleanupTests
