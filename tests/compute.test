# Compute operations on a tile

package require tcltest 2
namespace import tcltest::*
tcltest::configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {sizing/lib/sim.tcl benches/lib/reduce.tcl benches/lib/tile_deck.tcl sizing/lib/tile_sl.tcl
        benches/lib/compute.tcl} {
    source [file join $root $file]
}
set scratch [file join $root build tests compute]
file delete -force $scratch
file mkdir $scratch

# Settings with a whole idle clock, so that the phases start at 0, 1 and 2 ns,
# the transient ends at 4.4 ns and the trips are swept from 0 to VDD
set settings [dict merge [compute::defaults] {idle_clocks 1 window_ns 2.4 sweep_low 0 sweep_high 1}]
set sl8 [tile_deck::load [file join $root netlist array_sl_8x8.spice]]
set plain8 [tile_deck::load [file join $root netlist array_plain_8x8.spice]]
set compute8 [compute::operation compute 8 8]
set cross8 [compute::operation cross 8 8]

# Helpers
proc near {a b {tolerance 1e-6}} {
    expr {abs($a - $b) <= $tolerance}
}

# Lines of a text that match a pattern
proc matching {text pattern} {
    lsearch -all -inline -glob [split $text \n] $pattern
}

# Value of breakpoints {t v t v ...} at t, held before the first and after the last
proc pwl_at {points t} {
    set previous {}
    foreach {t1 v1} $points {
        if {$t1 >= $t} {
            if {$previous eq "" || $t1 == [lindex $previous 0]} {
                return $v1
            }
            lassign $previous t0 v0
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set previous [list $t1 $v1]
    }
    return [lindex $points end]
}

# Write a wrdata file of named breakpoint lists up to end
# The points are those of a uniform grid and every breakpoint, and each
# line holds the scale, times factor, and the value for each name.
proc wrdata {file names waves step end factor} {
    set times [list $end]
    for {set i 0} {$i * $step <= $end + 1e-12} {incr i} {
        lappend times [expr {$i * $step}]
    }
    foreach name [lsort -unique $names] {
        foreach {t v} [dict get $waves $name] {
            if {$t <= $end} {
                lappend times $t
            }
        }
    }
    set lines {}
    foreach t [lsort -real -unique $times] {
        set line {}
        foreach name $names {
            lappend line [format %.15e [expr {$t * $factor}]] [format %.15e [pwl_at [dict get $waves $name] $t]]
        }
        lappend lines [join $line "  "]
    }
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
}

# Output that leaves one level for another, entering the band around the
# new one at settle ns after the RWL's 50% rise at 2.05 ns
proc output {from to settle} {
    set t [expr {2.05 + $settle}]
    list 0 [expr {1.2 * $from}] [expr {$t - 0.09}] [expr {1.2 * $from}] [expr {$t + 0.01}] [expr {1.2 * $to}]
}

# Sweep output of an inverter that falls through VDD/2 at trip volts
proc trip {at} {
    list 0 1.2 [expr {$at - 0.05}] 1.2 [expr {$at + 0.05}] 0 1.2 0
}

# Nominal waveforms of an operation on the 8x8 tile, times in ns
# Both RWLs rise through 0.6 V at 2.05 ns and every SL is 50 mV there. The
# RBL settles at 1.15 V for 00, 0.72 V for 01, 0.7 V for 10 and 0.25 V for
# 11. The outputs leave the precharged OR 0, NOR 1, AND 0, NAND 1 and settle
# 0.4 ns after the RWL rise, AND of column 3 0.6 ns after it. The trips are
# 0.9 V high and 0.5 V low.
proc nominal {tile operation} {
    set probes [compute::probes $tile $operation]
    set waves {}
    foreach node [dict get $probes rwl] {
        dict set waves $node {0 1.2 1.0 1.2 1.02 0 2.0 0 2.1 1.2 4.4 1.2}
    }
    foreach node [dict get $probes sl] {
        dict set waves $node {0 0.3 2.05 0.05 4.4 0.02}
    }
    set c 0
    foreach case [dict get $operation cases] rbl [dict get $probes rbl] outputs [dict get $probes outputs] \
            high [dict get $probes high] low [dict get $probes low] {
        set level [dict get {00 1.15 01 0.72 10 0.7 11 0.25} $case]
        dict set waves $rbl [list 0 1.2 2.05 1.2 2.5 $level 4.4 $level]
        foreach {output correct} [reduce::expected $case] node $outputs precharged {0 1 0 1} {
            set settle [expr {$c == 3 && $output eq "AND" ? 0.6 : 0.4}]
            dict set waves $node [output $precharged $correct $settle]
        }
        dict set waves $high [trip 0.9]
        dict set waves $low [trip 0.5]
        incr c
    }
    return $waves
}

# Write the two waveform files of an operation into a scratch folder
# changes replaces nominal waveforms, and the transient ends at end ns.
proc bench {name changes {operation compute} {end 4.4}} {
    set tile $::sl8
    set operation [set ::${operation}8]
    set folder [file join $::scratch $name]
    file mkdir $folder
    set waves [dict merge [nominal $tile $operation] $changes]
    set probes [compute::probes $tile $operation]
    wrdata [file join $folder transient.txt] [concat [dict get $probes rwl] [dict get $probes sl] \
        [dict get $probes rbl] {*}[dict get $probes outputs]] $waves 0.1 $end 1e-9
    wrdata [file join $folder sweep.txt] [concat [dict get $probes high] [dict get $probes low]] \
        $waves 0.01 1.2 1
    return $folder
}

# Figures of a bench with changes from the nominal waveforms
proc figures {name changes {operation compute} {end 4.4}} {
    set folder [bench $name $changes $operation $end]
    compute::figures $folder $::sl8 [set ::${operation}8] $::settings 1.2
}

# Replace text in a waveform file
proc edit {file from to} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "$file holds no [list $from]"
    }
    set channel [open $file w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}

# Operations
test operation-compute "compute on 16x16 reads rows 14 and 15 with cases 00 01 10 then 11" -body {
    compute::operation compute 16 16
} -result {name compute a 14 b 15 cases {00 01 10 11 11 11 11 11 11 11 11 11 11 11 11 11}}

test operation-cross "cross on 16x16 reads rows 13 and 14 with 10 in columns 0 to 14 and 01 in 15" -body {
    compute::operation cross 16 16
} -result {name cross a 13 b 14 cases {10 10 10 10 10 10 10 10 10 10 10 10 10 10 10 01}}

test operation-compute-8 "compute on 8x8 reads rows 6 and 7" -body {
    compute::operation compute 8 8
} -result {name compute a 6 b 7 cases {00 01 10 11 11 11 11 11}}

test operation-cross-8 "cross on 8x8 reads rows 5 and 6" -body {
    compute::operation cross 8 8
} -result {name cross a 5 b 6 cases {10 10 10 10 10 10 10 01}}

test operation-unknown "an unknown operation is refused" -body {
    compute::operation bogus 16 16
} -returnCodes error -match glob -result "compute::operation: no operation bogus, only compute and cross"

test operation-one-pair "a tile of one row pair is refused" -body {
    compute::operation compute 2 16
} -returnCodes error -match glob -result "compute::operation: a tile of 2 rows and 16 columns has no two row pairs"

test operation-odd-rows "a tile of an odd number of rows is refused" -body {
    compute::operation cross 5 16
} -returnCodes error -match glob -result "compute::operation: a tile of 5 rows *"

test operation-one-column "a tile of one column is refused" -body {
    compute::operation cross 8 1
} -returnCodes error -match glob -result "compute::operation: a tile of 8 rows and 1 columns *"

# Schedule and levels
test schedule-phases "with a 2.4 ns window the phases start at 0, 1 and 2 ns and the transient ends at 4.4 ns" -body {
    compute::schedule [dict merge $settings {window_ns 2.4}]
} -result {idle 0.0 sl_low 1.0 evaluate 2.0 end 4.4}

test schedule-clock "the clock, idle clocks and window of the settings move the phases" -body {
    compute::schedule [dict merge $settings {clock_ns 2.0 idle_clocks 2 window_ns 3.0}]
} -result {idle 0.0 sl_low 4.0 evaluate 6.0 end 9.0}

test levels-idle-sl "in idle the split-SL tile holds every RWL_IN high and nothing selected" -body {
    compute::levels sl 8 6 7 idle
} -result {PRE_N 0 SL_SEL {0 0 0 0} RWL_IN {1 1 1 1 1 1 1 1}}

test levels-idle-plain "in idle the twin holds every RWL_IN low" -body {
    compute::levels plain 8 6 7 idle
} -result {PRE_N 0 SL_SEL {0 0 0 0} RWL_IN {0 0 0 0 0 0 0 0}}

test levels-sl-low "in SL low the pair of rows a and b is selected and every RWL_IN is low" -body {
    compute::levels sl 8 6 7 sl_low
} -result {PRE_N 0 SL_SEL {0 0 0 1} RWL_IN {0 0 0 0 0 0 0 0}}

test levels-sl-low-cross "in SL low of cross both pairs are selected" -body {
    compute::levels plain 8 5 6 sl_low
} -result {PRE_N 0 SL_SEL {0 0 1 1} RWL_IN {0 0 0 0 0 0 0 0}}

test levels-evaluate "in evaluate precharge is released and RWL_IN of rows a and b is high" -body {
    compute::levels sl 8 5 6 evaluate
} -result {PRE_N 1 SL_SEL {0 0 1 1} RWL_IN {0 0 0 0 0 1 1 0}}

test levels-evaluate-plain "the twin evaluates like the split-SL tile" -body {
    compute::levels plain 8 6 7 evaluate
} -result {PRE_N 1 SL_SEL {0 0 0 1} RWL_IN {0 0 0 0 0 0 1 1}}

test levels-phase "an unknown phase is refused" -body {
    compute::levels sl 8 6 7 precharge
} -returnCodes error -match glob -result "compute::levels: no phase precharge"

test levels-row-past "a row past the tile is refused" -body {
    compute::levels sl 8 7 8 evaluate
} -returnCodes error -match glob -result "compute::levels: no row 8 in 8 rows"

test levels-row-negative "a negative row is refused" -body {
    compute::levels sl 8 -1 6 evaluate
} -returnCodes error -match glob -result "compute::levels: no row -1 in 8 rows"

test levels-row-word "a row that is a word is refused" -body {
    compute::levels plain 8 six 7 idle
} -returnCodes error -match glob -result "compute::levels: no row six in 8 rows"

test levels-variant "an unknown variant is refused" -body {
    compute::levels split 8 6 7 idle
} -returnCodes error -match glob -result "compute::levels: no variant split"

# Sources
test pwl-rise "a rise in evaluate ramps from 2 ns for 20 ps" -body {
    compute::pwl $settings 1.2 {0 0 1}
} -result {pwl(0 0.0 2.0000n 0.0 2.0200n 1.2)}

test pwl-fall-rise "a fall in SL low and a rise in evaluate ramp from 1 and 2 ns" -body {
    compute::pwl $settings 1.2 {1 0 1}
} -result {pwl(0 1.2 1.0000n 1.2 1.0200n 0.0 2.0000n 0.0 2.0200n 1.2)}

test pwl-steady "a level that never changes has one point" -body {
    compute::pwl $settings 1.2 {0 0 0}
} -result {pwl(0 0.0)}

test pwl-settings "the clock and edge of the settings move the ramps" -body {
    compute::pwl [dict merge $settings {clock_ns 2.0 edge_ps 50}] 1.0 {0 1 1}
} -result {pwl(0 0.0 2.0000n 0.0 2.0500n 1.0)}

test sources-sl "the split-SL tile has supplies, PRE_N, an SL_SEL per pair and an RWL_IN per row" -body {
    lmap line [compute::sources $sl8 $settings $compute8 1.2] {lindex $line 0}
} -result {vdd vss vpre_n vsl_sel_0 vsl_sel_1 vsl_sel_2 vsl_sel_3 vrwl_in_0 vrwl_in_1 vrwl_in_2 vrwl_in_3 vrwl_in_4 vrwl_in_5 vrwl_in_6 vrwl_in_7}

test sources-plain "the twin has no SL_SEL source" -body {
    lmap line [compute::sources $plain8 $settings $compute8 1.2] {lindex $line 0}
} -result {vdd vss vpre_n vrwl_in_0 vrwl_in_1 vrwl_in_2 vrwl_in_3 vrwl_in_4 vrwl_in_5 vrwl_in_6 vrwl_in_7}

test sources-edges "RWL_IN of the read rows falls at 1 ns and rises at 2 ns, the others only fall" -body {
    set lines [compute::sources $sl8 $settings $cross8 1.2]
    list [matching [join $lines \n] vrwl_in_4*] [matching [join $lines \n] vrwl_in_5*] \
        [matching [join $lines \n] vsl_sel_2*] [matching [join $lines \n] vpre_n*]
} -result {{{vrwl_in_4 rwl_in_4 0 pwl(0 1.2 1.0000n 1.2 1.0200n 0.0)}} {{vrwl_in_5 rwl_in_5 0 pwl(0 1.2 1.0000n 1.2 1.0200n 0.0 2.0000n 0.0 2.0200n 1.2)}} {{vsl_sel_2 sl_sel_2 0 pwl(0 0.0 1.0000n 0.0 1.0200n 1.2)}} {{vpre_n pre_n 0 pwl(0 0.0 2.0000n 0.0 2.0200n 1.2)}}}

test sources-plain-rwl "RWL_IN of the twin's read rows only rises at 2 ns" -body {
    matching [join [compute::sources $plain8 $settings $compute8 1.2] \n] vrwl_in_7*
} -result {{vrwl_in_7 rwl_in_7 0 pwl(0 0.0 2.0000n 0.0 2.0200n 1.2)}}

# Stored data and probes
test stored-rows "rows a and b hold the cases and every other cell a zero" -body {
    set cells [compute::stored $sl8 $compute8]
    list [llength $cells] [lmap cell $cells {if {[lindex $cell 0] < 6} {lindex $cell 2} else continue}] \
        [lmap cell $cells {if {[lindex $cell 0] >= 6} {lindex $cell 2} else continue}]
} -result {64 {0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0} {0 0 1 1 1 1 1 1 0 1 0 1 1 1 1 1}}

test stored-cross "cross stores ones in row 5 but the last column and a one in row 6's last" -body {
    lmap cell [compute::stored $sl8 $cross8] {if {[lindex $cell 2]} {join [lrange $cell 0 1] _} else continue}
} -result {5_0 5_1 5_2 5_3 5_4 5_5 5_6 6_7}

test probes-sl "the schematic tile's probes name the rows' RWLs, SLs once each, RBLs, inverters and ports" -body {
    set probes [compute::probes $sl8 $compute8]
    list [dict get $probes rwl] [lsort -unique [dict get $probes sl]] [llength [dict get $probes sl]] \
        [lindex [dict get $probes rbl] 7] [lindex [dict get $probes high] 0] [lindex [dict get $probes low] 7] \
        [lindex [dict get $probes outputs] 2]
} -result {{xtile.rwl_6 xtile.rwl_7} xtile.sl_3 1 xtile.rbl_7 xtile.xs0.high_y xtile.xs7.low_y {or_2 nor_2 and_2 nand_2}}

test probes-plain "the twin has no SL probes" -body {
    dict get [compute::probes $plain8 $cross8] sl
} -result {}

# Deck on the schematic 8x8 tile
set deck [compute::deck $sl8 {window_ns 2.4 idle_clocks 1 library /kit/stdcell.spice} $compute8 tt 1.2 /kit/header.lib]

test deck-title "the deck opens with the operation, tile and corner, then the header" -body {
    lrange [split $deck \n] 0 1
} -result {{compute on array_sl_8x8 at tt} {.include /kit/header.lib}}

test deck-switches "one sforce switch per data column on its RBL" -body {
    matching $deck sforce*
} -result {{sforce0 xtile.rbl_0 force switch_on 0 force_switch} {sforce1 xtile.rbl_1 force switch_on 0 force_switch} {sforce2 xtile.rbl_2 force switch_on 0 force_switch} {sforce3 xtile.rbl_3 force switch_on 0 force_switch} {sforce4 xtile.rbl_4 force switch_on 0 force_switch} {sforce5 xtile.rbl_5 force switch_on 0 force_switch} {sforce6 xtile.rbl_6 force switch_on 0 force_switch} {sforce7 xtile.rbl_7 force switch_on 0 force_switch}}

test deck-hold-rows "the hold switches of rows a and b tie Q and QB to the rails of the cases 00 01 10 11" -body {
    concat [matching $deck {shold_6_[0-3]_q *}] [matching $deck {shold_7_[0-3]_q *}]
} -result {{shold_6_0_q xtile.xb6_0.q vss hold 0 hold_switch} {shold_6_1_q xtile.xb6_1.q vss hold 0 hold_switch} {shold_6_2_q xtile.xb6_2.q vdd hold 0 hold_switch} {shold_6_3_q xtile.xb6_3.q vdd hold 0 hold_switch} {shold_7_0_q xtile.xb7_0.q vss hold 0 hold_switch} {shold_7_1_q xtile.xb7_1.q vdd hold 0 hold_switch} {shold_7_2_q xtile.xb7_2.q vss hold 0 hold_switch} {shold_7_3_q xtile.xb7_3.q vdd hold 0 hold_switch}}

test deck-hold-count "every data cell has two hold switches, zero outside rows a and b, no .ic, and the hold falls over one edge" -body {
    list [llength [matching $deck shold_*]] [llength [matching $deck {shold_[0-5]_*_q * vss *}]] \
        [llength [matching $deck .ic*]] [matching $deck vhold*]
} -result {128 48 0 {{vhold hold 0 dc 0 pwl(0 1.2 20p 0)}}}

test deck-analyses "with a 2.4 ns window the deck runs the transient to 4.4 ns and sweeps the forced RBLs from 10% to 90% of VDD in 10 mV steps" -body {
    list [matching $deck tran*] [matching $deck {dc *}] [matching $deck alter*]
} -result {{{tran 10p 4.4000n}} {{dc vforce 0.1200 1.0800 0.01}} {{alter vswitch dc=1}}}

test schedule-defaults "by default SL low starts after 0.2 idle clocks and the transient ends 2.5 ns after the evaluate edge" -body {
    compute::schedule [compute::defaults]
} -result {idle 0.0 sl_low 0.2 evaluate 1.2 end 3.7}

test deck-wrdata "the transient and sweep files hold the vectors in the order figures reads them" -body {
    set transient [lrange [lindex [matching $deck {wrdata transient.txt *}] 0] 2 end]
    set sweep [lrange [lindex [matching $deck {wrdata sweep.txt *}] 0] 2 end]
    list [lrange $transient 0 2] [llength $transient] [lrange $transient 3 4] [lrange $transient end-1 end] \
        [llength $sweep] [lindex $sweep 0] [lindex $sweep 8]
} -result {{v(xtile.rwl_6) v(xtile.rwl_7) v(xtile.sl_3)} 43 {v(xtile.rbl_0) v(xtile.rbl_1)} {v(and_7) v(nand_7)} 16 v(xtile.xs0.high_y) v(xtile.xs0.low_y)}

test deck-includes "a schematic deck includes the cells' netlists, the tile and then the standard cells of the loads" -body {
    set includes [matching $deck .include*]
    list [llength $includes] [file tail [lindex $includes end-1]] [lindex $includes end]
} -result {16 array_sl_8x8.spice {.include /kit/stdcell.spice}}

# Loads on the output ports
test loads-ports "DONE drives one inverter input and 20 fF, and each of the four outputs of every column one input and 5 fF" -body {
    set loads [matching $deck {xload_*}]
    list [llength $loads] [llength [matching $deck {cwire_* 5f}]] [matching $deck {*_done *}] [lrange $loads 0 1] \
        [matching $deck {cwire_nand_7 *}] [llength [matching $deck {xload_* sg13g2_inv_1}]]
} -result {33 32 {{xload_done load_done done vdd vss sg13g2_inv_1} {cwire_done done vss 20f}} {{xload_or_0 load_or_0 or_0 vdd vss sg13g2_inv_1} {xload_or_1 load_or_1 or_1 vdd vss sg13g2_inv_1}} {{cwire_nand_7 nand_7 vss 5f}} 33}

test loads-settings "the cell and the wires of the settings are used" -body {
    set lines [compute::loads $plain8 {library /kit/cells.spice load_cell sg13g2_buf_1 done_wire_ff 0 output_wire_ff 35.5}]
    list [lrange $lines 0 2] [lrange $lines end-1 end]
} -result {{{.include /kit/cells.spice} {xload_or_0 load_or_0 or_0 vdd vss sg13g2_buf_1} {cwire_or_0 or_0 vss 35.5f}} {{xload_done load_done done vdd vss sg13g2_buf_1} {cwire_done done vss 0f}}}

test loads-no-library "a deck without the standard-cell library is refused" -body {
    compute::deck $sl8 {} $compute8 tt 1.2 /kit/header.lib
} -returnCodes error -result {compute::loads: no standard-cell library for the loads on the output ports}

test loads-garbled-wire "a wire on DONE that is no number of fF is refused" -body {
    compute::loads $sl8 {library /kit/cells.spice done_wire_ff 20fF}
} -returnCodes error -result {compute::loads: wire of 20fF fF is no capacitance}

test loads-negative-wire "a negative wire on the sense outputs is refused" -body {
    compute::loads $sl8 {library /kit/cells.spice output_wire_ff -1}
} -returnCodes error -result {compute::loads: wire of -1 fF is no capacitance}

test library-kit "the standard-cell library is the kit's netlist file, which holds the load cell" -body {
    set file [compute::library]
    set channel [open $file]
    set text [read $channel]
    close $channel
    list [file tail $file] [regexp -line {^\.subckt sg13g2_inv_1 } $text]
} -result {sg13g2_stdcell.spice 1}

test library-missing "a kit folder without the standard-cell netlists is refused" -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join [pwd] nokit]
    try {
        compute::library
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -returnCodes error -match glob -result {compute::library: the kit's standard-cell netlists */nokit/ihp-sg13g2/* are missing}

test library-no-root "no PDK_ROOT is refused" -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    try {
        compute::library
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -returnCodes error -result {compute::library: PDK_ROOT is not set}

test port-load-garbled "a port's wire that is no number is refused by the port's own load" -body {
    compute::port_load done sg13g2_inv_1 2O
} -returnCodes error -result {compute::port_load: wire of 2O fF on done is no capacitance}

test loads-no-done "a tile without DONE is refused" -body {
    set tile [dict replace $sl8 ports [lsearch -all -inline -not [dict get $sl8 ports] DONE]]
    compute::loads $tile {library /kit/cells.spice}
} -returnCodes error -result {compute::loads: the tile array_sl_8x8 has no DONE port}

# Correct outputs and margins
test expected-cases "each case gives its OR, NOR, AND and NAND" -body {
    lmap case {00 01 10 11} {reduce::expected $case}
} -result {{OR 0 NOR 1 AND 0 NAND 1} {OR 1 NOR 0 AND 0 NAND 1} {OR 1 NOR 0 AND 0 NAND 1} {OR 1 NOR 0 AND 1 NAND 0}}

test margins-00 "no stored one keeps the RBL above both trips" -body {
    compute::margins 0/00 00 1.0 0.75 0.5
} -result {{0/00 high 250.0} {0/00 low 500.0}}

test margins-01 "one stored one brings the RBL below the high trip and keeps it above the low" -body {
    compute::margins 1/01 01 0.6875 0.75 0.5
} -result {{1/01 high 62.5} {1/01 low 187.5}}

test margins-10 "one stored one in row a counts as in row b" -body {
    compute::margins 2/10 10 0.6875 0.75 0.5
} -result {{2/10 high 62.5} {2/10 low 187.5}}

test margins-11 "two stored ones bring the RBL below both trips" -body {
    compute::margins 3/11 11 0.25 0.75 0.5
} -result {{3/11 high 500.0} {3/11 low 250.0}}

test margins-wrong "an RBL on the wrong side of a trip gives a negative margin" -body {
    list [compute::margins 1/01 01 0.875 0.75 0.5] [compute::margins 3/11 11 0.625 0.75 0.5]
} -result {{{1/01 high -125.0} {1/01 low 375.0}} {{3/11 high 125.0} {3/11 low -125.0}}}

test margins-79.9 "a level 79.9 mV above the high trip gives 79.9 mV" -body {
    format %.6f [lindex [compute::margins 0/00 00 0.8299 0.75 0.5] 0 2]
} -result 79.900000

test margins-never "a trip that the sweep never crossed gives never" -body {
    compute::margins 3/11 11 0.25 never 0.5
} -result {{3/11 high never} {3/11 low 250.0}}

# Figures from synthetic waveforms of the 8x8 schematic tile
test figures-nominal "the nominal run gives each figure" -body {
    set f [figures nominal {}]
    list [format %.6f [dict get $f delay_ns]] [lrange [dict get $f latest] 1 2] [dict get $f errors] \
        [format %.6f [dict get $f margin_mv]] [lrange [dict get $f worst_margin] 1 2] \
        [format %.6f [dict get $f sl_mv]] [format %.6e [dict get $f t_rwl]] [format %.6e [dict get $f end]]
} -result {0.600000 {3/11 AND} 0 180.000000 {1/01 high} 50.000000 2.050000e-09 4.400000e-09}

test figures-nominal-columns "the nominal run gives each column's level, trips and times" -body {
    set columns [dict get [figures nominal {}] columns]
    lmap c {0 1 3} {
        set record [dict get $columns $c]
        list [dict get $record case] [format %.4f [dict get $record level]] \
            [format %.4f [dict get $record trip_high]] [format %.4f [dict get $record trip_low]] \
            {*}[lmap output {OR NOR AND NAND} {format %.4f [dict get $record $output]}]
    }
} -result {{00 1.1500 0.9000 0.5000 0.0000 0.0000 0.0000 0.0000} {01 0.7200 0.9000 0.5000 0.4000 0.4000 0.0000 0.0000} {11 0.2500 0.9000 0.5000 0.4000 0.4000 0.6000 0.4000}}

test figures-delay-2.001 "an output settling 2.001 ns after the RWL rise gives 2.001 ns" -body {
    set f [figures late [list nor_4 [output 1 0 2.001]]]
    list [near [dict get $f delay_ns] 2.001] [lrange [dict get $f latest] 1 2] [dict get $f errors]
} -result {1 {4/11 NOR} 0}

test figures-late-first "of two late outputs the later is found when it comes first" -body {
    set f [figures late_first [list or_1 [output 0 1 1.3] nand_6 [output 1 0 1.2]]]
    list [format %.4f [dict get $f delay_ns]] [lrange [dict get $f latest] 1 2]
} -result {1.3000 {1/01 OR}}

test figures-late-last "of two late outputs the later is found when it comes last" -body {
    set f [figures late_last [list or_1 [output 0 1 1.2] nand_6 [output 1 0 1.3]]]
    list [format %.4f [dict get $f delay_ns]] [lrange [dict get $f latest] 1 2]
} -result {1.3000 {6/11 NAND}}

test figures-never-correct "a never-correct output takes the window's end and counts as an error" -body {
    set f [figures never_correct {or_2 {0 0 4.4 0}}]
    list [format %.4f [dict get $f delay_ns]] [lrange [dict get $f latest] 1 2] [dict get $f errors]
} -result {2.3500 {2/10 OR} 1}

test figures-wrong-at-end "an output right and then wrong at the end counts as an error" -body {
    set f [figures wrong_at_end {nand_3 {0 1.2 2.36 1.2 2.46 0 4.2 0 4.4 0.7}}]
    list [format %.4f [dict get $f delay_ns]] [lrange [dict get $f latest] 1 2] [dict get $f errors]
} -result {2.3500 {3/11 NAND} 1}

test figures-margin-79.9 "an RBL 79.9 mV below the high trip gives a margin of 79.9 mV" -body {
    set f [figures margin {xtile.rbl_1 {0 1.2 2.05 1.2 2.5 0.8201 4.4 0.8201}}]
    list [format %.6f [dict get $f margin_mv]] [lrange [dict get $f worst_margin] 1 2] [dict get $f errors]
} -result {79.900000 {1/01 high} 0}

test figures-low-first "of two low margins the lower is found when it comes first" -body {
    set f [figures low_first [list xtile.xs2.low_y [trip 0.618] xtile.xs5.low_y [trip 0.335]]]
    list [format %.3f [dict get $f margin_mv]] [lrange [dict get $f worst_margin] 1 2]
} -result {82.000 {2/10 low}}

test figures-low-last "of two low margins the lower is found when it comes last" -body {
    set f [figures low_last [list xtile.xs2.low_y [trip 0.615] xtile.xs5.low_y [trip 0.332]]]
    list [format %.3f [dict get $f margin_mv]] [lrange [dict get $f worst_margin] 1 2]
} -result {82.000 {5/11 low}}

test figures-trip-never "a trip that the sweep never crossed gives the failing margin of -1000 mV" -body {
    set f [figures trip_never {xtile.xs4.high_y {0 1.2 1.2 1.2}}]
    list [dict get $f margin_mv] [lrange [dict get $f worst_margin] 1 2] \
        [dict get [dict get $f columns] 4 trip_high]
} -result {-1000 {4/11 high} never}

test figures-rwl-earlier "the earlier RWL rise counts when it comes second" -body {
    set f [figures rwl_earlier {xtile.rwl_6 {0 1.2 1.0 1.2 1.02 0 2.0 0 2.14 1.2 4.4 1.2}}]
    format %.6e [dict get $f t_rwl]
} -result 2.050000e-09

test figures-rwl-earlier-first "the earlier RWL rise counts when it comes first" -body {
    set f [figures rwl_earlier_first {xtile.rwl_7 {0 1.2 1.0 1.2 1.02 0 2.0 0 2.14 1.2 4.4 1.2}}]
    format %.6e [dict get $f t_rwl]
} -result 2.050000e-09

test figures-sl-first "an SL of 120.1 mV at the RWL rise on the first probes gives 120.1 mV, not the SL at the end" -body {
    set f [figures sl_first {xtile.sl_2 {0 0.3 2.05 0.1201 4.4 0.04} xtile.sl_3 {0 0.3 2.05 0.06 4.4 0.2}} cross]
    format %.4f [dict get $f sl_mv]
} -result 120.1000

test figures-sl-last "an SL of 120.1 mV at the RWL rise on the last probes gives 120.1 mV, not the SL at the end" -body {
    set f [figures sl_last {xtile.sl_2 {0 0.3 2.05 0.06 4.4 0.2} xtile.sl_3 {0 0.3 2.05 0.1201 4.4 0.04}} cross]
    format %.4f [dict get $f sl_mv]
} -result 120.1000

test figures-cross "the nominal cross run has no errors" -body {
    set f [figures cross {} cross]
    list [format %.4f [dict get $f delay_ns]] [dict get $f errors] [format %.3f [dict get $f margin_mv]]
} -result {0.4000 0 180.000}

test columns-text "the column table gives levels and trips in mV and times in ns, never as a word" -body {
    set f [figures columns_text {xtile.xs4.high_y {0 1.2 1.2 1.2} or_2 {0 0 4.4 0}}]
    lrange [split [compute::columns_text $f] \n] 0 4
} -result {{# column case level_mv trip_high_mv trip_low_mv or_ns nor_ns and_ns nand_ns} {0 00 1150.00 900.00 500.00 0.0000 0.0000 0.0000 0.0000} {1 01 720.00 900.00 500.00 0.4000 0.4000 0.0000 0.0000} {2 10 700.00 900.00 500.00 never 0.4000 0.0000 0.0000} {3 11 250.00 900.00 500.00 0.4000 0.4000 0.6000 0.4000}}

test figures-window-2.2 "a transient that ends 2.2 ns after the RWL rise is accepted" -body {
    set late {0 1.2 1.0 1.2 1.02 0 2.15 0 2.25 1.2 4.4 1.2}
    format %.4f [expr {[dict get [figures window_2.2 [list xtile.rwl_6 $late xtile.rwl_7 $late]] t_rwl] * 1e9}]
} -result 2.2000

test figures-window-short "a transient that ends 2.199 ns after the RWL rise is refused" -body {
    set late {0 1.2 1.0 1.2 1.02 0 2.151 0 2.251 1.2 4.4 1.2}
    figures window_short [list xtile.rwl_6 $late xtile.rwl_7 $late]
} -returnCodes error -match glob -result "compute::figures: the transient ends 2.199 ns after the RWL rise, not 2.2 ns"

test figures-transient-early "a transient that stopped at 4.3 ns of 4.4 ns is refused" -body {
    figures early {} compute 4.3
} -returnCodes error -match glob -result "compute::figures: the transient ends at 4.3000 ns, not at 4.4000 ns"

test figures-sweep-short "a trip sweep that stopped 10 mV short of its end is refused" -body {
    compute::figures [bench sweep_short {}] $sl8 $compute8 [dict merge $settings {sweep_high 1.00834}] 1.2
} -returnCodes error -match glob -result "compute::figures: the trip sweep's end is 1.2000 V, not 1.2100 V"

test figures-sweep-late-start "a trip sweep that starts 11 mV late, just over one 10 mV step, is refused" -body {
    compute::figures [bench sweep_late {}] $sl8 $compute8 [dict merge $settings {sweep_low -0.00917}] 1.2
} -returnCodes error -match glob -result "compute::figures: the trip sweep's start is 0.0000 V, not -0.0110 V"

# Problems in a run's log
test log-clean "a log with notes only has no problem" -body {
    compute::log_problem "Note: Starting dynamic gmin stepping\nNote: No compatibility mode selected!\nNo. of Data Rows : 212"
} -result {}

test log-singular "a singular matrix that gmin stepping recovers is passed over" -body {
    compute::log_problem "Reference value :  3.68500e-09Warning: singular matrix:  check node xtile.xb6_11_qb\nNote: Starting dynamic gmin stepping"
} -result {}

test log-other-warning "another warning is reported" -body {
    compute::log_problem "Warning: singular matrix:  check node xtile.xb6_11_qb\nWarning: gmin stepping failed"
} -result {Warning: gmin stepping failed}

test log-warning-same-line "a second warning on the line of a singular matrix is reported" -body {
    compute::log_problem "Warning: singular matrix:  check node xtile.q Warning: timestep too small"
} -result {Warning: singular matrix:  check node xtile.q Warning: timestep too small}

test log-error "an error is reported" -body {
    compute::log_problem "Error: no such vector v(xtile.rbl_3)"
} -result {Error: no such vector v(xtile.rbl_3)}

test figures-rwl-never "an RWL that never rises after the evaluate edge is refused" -body {
    figures rwl_never {xtile.rwl_7 {0 1.2 1.0 1.2 1.02 0 4.4 0}}
} -returnCodes error -match glob -result "compute::figures: xtile.rwl_7 never rises through 0.600 V after the evaluate edge"

test figures-rwl-before "an RWL that rises only before the evaluate edge is refused" -body {
    figures rwl_before {xtile.rwl_6 {0 0 1.5 0 1.6 1.2 4.4 1.2}}
} -returnCodes error -match glob -result "compute::figures: xtile.rwl_6 never rises *"

test figures-missing "a missing transient.txt is refused" -body {
    set folder [bench missing {}]
    file delete [file join $folder transient.txt]
    compute::figures $folder $sl8 $compute8 $settings 1.2
} -returnCodes error -match glob -result "reduce::table: no waveform file *missing/transient.txt"

test figures-garbled "a garbled value in transient.txt is refused" -body {
    set folder [bench garbled {}]
    edit [file join $folder transient.txt] "1.200000000000000e+00" "1.2000000.00000e+00"
    compute::figures $folder $sl8 $compute8 $settings 1.2
} -returnCodes error -match glob -result "reduce::table: 1.2000000.00000e+00 in *transient.txt, line 1, is not a number"

test figures-width "a line of the wrong width in sweep.txt is refused" -body {
    set folder [bench width {}]
    set channel [open [file join $folder sweep.txt] a]
    puts $channel "1.3 0 1.3 0"
    close $channel
    compute::figures $folder $sl8 $compute8 $settings 1.2
} -returnCodes error -match glob -result "reduce::table: line * of *sweep.txt holds 4 numbers for 16 vectors"

test figures-transient-width "a transient written for another operation is refused for its width" -body {
    set folder [bench other_operation {} cross]
    compute::figures $folder $plain8 $compute8 $settings 1.2
} -returnCodes error -match glob -result "reduce::table: line 1 of *transient.txt holds 88 numbers for 42 vectors"

cleanupTests
