# SL difference of a tile

package require tcltest 2
namespace import tcltest::*
tcltest::configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing lib study.tcl]
source [file join $root benches lib tile_deck.tcl]
source [file join $root sizing lib tile_sl.tcl]
set cases [file join $root tests cases tile_sl]
set outdir [file join $root build tests tile_sl]
file delete -force $outdir
file mkdir $outdir

# Helpers
proc case {name} {
    file join $::cases $name
}

# Schematic tile of 2 rows by 1 column in the test folder
proc schematic {variant} {
    set file [file join $::outdir array_${variant}_2x1.spice]
    set channel [open $file w]
    puts -nonewline $channel [tile_netlist::netlist $variant 2 1]
    close $channel
    return $file
}

# Entries of one data column per value and eight replica cells
# The replica cells storing ones take the values of ones, and those storing
# zeros 999 mV, which the reduction must leave out.
proc entries {data ones} {
    set entries {}
    set c 0
    foreach value $data {
        lappend entries [list data $c $value]
        incr c
    }
    for {set k 0} {$k < 8} {incr k} {
        if {$k % 2} {
            lappend entries [list replica_zero $k 999.0]
        } else {
            lappend entries [list replica_one $k [lindex $ones [expr {$k / 2}]]]
        }
    }
    return $entries
}

# Reduction with its figures to 0.001 mV
proc reduced {entries} {
    set result [tile_sl::difference $entries]
    list {*}[lmap key {far_mv replica_mv difference_mv worst_mv} {format %.3f [dict get $result $key]}] \
        [dict get $result worst_column]
}

# Probes
test probes-extracted "the SL terminal of each MN5 in row 1, either way round" -body {
    tile_sl::probes [tile_deck::load [case array_sl_2x1.spice]] 1
} -result [list {data 0 xtile.sl_0__label5xt1} {replica_one 0 xtile.sl_0__label5xt2} \
    {replica_zero 1 xtile.sl_0__label5xt3} {replica_one 2 xtile.sl_0__label5xt4} \
    {replica_zero 3 xtile.sl_0__label5xt5} {replica_one 4 xtile.sl_0__label5xt6} \
    {replica_zero 5 xtile.sl_0__label5xt7} {replica_one 6 xtile.sl_0__label5xt8} \
    {replica_zero 7 xtile.sl_0__label5xt9}]

test probes-extracted-row-0 "row 0 finds its own cells by its RWL" -body {
    set probes [tile_sl::probes [tile_deck::load [case array_sl_2x1.spice]] 0]
    list [llength $probes] [lindex $probes 0] [lindex $probes 1]
} -result {9 {data 0 xtile.sl_0__label5xt0} {replica_one 0 xtile.sl_0__label5xt2}}

test probes-schematic "every column of a schematic tile probes the one SL net" -body {
    set probes [tile_sl::probes [tile_deck::load [schematic sl]] 1]
    list [lsort -unique [lmap probe $probes {lindex $probe 2}]] [lmap probe $probes {lindex $probe 0}]
} -result {xtile.sl_0 {data replica_one replica_zero replica_one replica_zero replica_one replica_zero replica_one replica_zero}}

test probes-plain "a plain tile has no SL to probe" -body {
    tile_sl::probes [tile_deck::load [schematic plain]] 1
} -returnCodes error -match glob -result "*has no SL"

test probes-row "a row past the tile is an error" -body {
    tile_sl::probes [tile_deck::load [case array_sl_2x1.spice]] 2
} -returnCodes error -match glob -result "*has no row 2"

foreach {name file message} {
    two two_mn5.spice "*2 devices of the extracted tile connect as the MN5 of xb1_0"
    no-replica-mn5 no_replica_mn5.spice "*0 devices of the extracted tile join the replica read node net_100_13_41_42 to sl_0, not one"
    seven seven_replica_cells.spice "*has 7 replica cells in row 1, not 8"
    replica-gate replica_gate.spice "*has its gate on net_9_99_1_00, not on a rail"
    garbled garbled.spice "*cannot read the device line*"
    no-file no_such_tile.spice "no tile netlist *"
} {
    test probes-$name "a netlist whose MN5 cannot be found is an error ($name)" -body {
        tile_sl::probes [tile_deck::load [case $file]] 1
    } -returnCodes error -match glob -result $message
}

# Deck
test deck-lines "the deck selects pair 0 and stores ones through .ic" -body {
    lassign [tile_sl::deck [tile_deck::load [case array_sl_2x1.spice]] [sim::corner ff_cold] \
        {{data 0 xtile.sl_0__label5xt1}}] deck names
    set lines [split $deck \n]
    list [expr {"vsel0 sl_sel_0 0 dc {vsupply}" in $lines}] \
        [expr {"vin0 rwl_in_0 0 dc {vsupply}" in $lines}] \
        [expr {"vpre pre_n 0 dc 0" in $lines}] \
        [expr {".ic v(xtile.xb1_0_q)=1.32 v(xtile.xb1_0_qb)=0" in $lines}] \
        [expr {"let sl_data_0 = v(xtile.sl_0__label5xt1)\[length(time) - 1\] * 1000" in $lines}] \
        [expr {"let done_n_mv = v(xtile.done_n)\[length(time) - 1\] * 1000" in $lines}] \
        [expr {"tran 10p 1n" in $lines}] $names
} -result {1 1 1 1 1 1 1 {sl_data_0 rwl_mv_0 q_mv_0_0 rwl_mv_1 q_mv_1_0 done_n_mv}}

# Reduction
test difference-equal "one SL net gives no difference" -body {
    reduced [entries {70 70 70} {70 70 70 70}]
} -result {70.000 70.000 0.000 0.000 0}

test difference-hand "the replica is the mean of its cells storing ones" -body {
    # Ones at 72, 74, 72 and 74 mV average to 73 mV, so column 0 at 70 mV is
    # 3 mV under it, and it is the largest distance (75 and 72 mV are 2 and 1)
    reduced [entries {70 75 72} {72 74 72 74}]
} -result {70.000 73.000 -3.000 3.000 0}

test difference-worst-order-1 "the largest distance is found in one order" -body {
    reduced [entries {73 78 67} {73 73 73 73}]
} -result {73.000 73.000 0.000 6.000 2}

test difference-worst-order-2 "the largest distance is found in the other order" -body {
    reduced [entries {73 67 78} {73 73 73 73}]
} -result {73.000 73.000 0.000 6.000 1}

test difference-tie "the first column keeps its place on a tie" -body {
    reduced [entries {73 78 68} {73 73 73 73}]
} -result {73.000 73.000 0.000 5.000 1}

foreach {name entries message} {
    word {{data 0 abc} {replica_one 0 70}} "*the SL of data 0 is not a number*"
    nan {{data 0 70} {replica_one 0 NaN}} "*the SL of replica_one 0 is not a number*"
    kind {{data 0 70} {replica 0 70} {replica_one 0 70}} "*unknown kind replica"
    no-data-0 {{data 1 70} {replica_one 0 70}} "*need data column 0 and a replica cell storing ones"
    no-ones {{data 0 70} {replica_zero 1 70}} "*need data column 0 and a replica cell storing ones"
    short {{data 0} {replica_one 0 70}} "*is not three elements"
    twice {{data 0 70} {data 0 71} {replica_one 0 70}} "*data column 0 is given twice"
    column {{data x 70} {replica_one 0 70}} "*is not a whole number"
    empty {} "*no entries"
} {
    test difference-garbled-$name "a garbled entry is an error ($name)" -body {
        tile_sl::difference $entries
    } -returnCodes error -match glob -result $message
}

# Verdict just inside and just past 10 mV, either sign
test verdict-limit "10 mV meets, 10.01 mV misses, either sign" -body {
    lmap value {10.0 10.01 -10.0 -10.01 0} {tile_sl::verdict $value}
} -result {met missed met missed met}

test verdict-garbled "a difference that is no number is an error" -body {
    tile_sl::verdict abc
} -returnCodes error -match glob -result "*is not a number"

# Conditions of the run at 90% of VDD, 1188 mV at ff_cold
test check-inside "a RWL at 90% of VDD passes" -body {
    tile_sl::check {sl_data_0 50 rwl_mv_1 1188.0 done_n_mv 1320} {sl_data_0 rwl_mv_1 done_n_mv} 1320
} -result {}

test check-past "a RWL just under 90% of VDD fails" -body {
    tile_sl::check {sl_data_0 50 rwl_mv_1 1187.9 done_n_mv 1320} {sl_data_0 rwl_mv_1 done_n_mv} 1320
} -returnCodes error -match glob -result "*rwl_mv_1 is 1187.9 mV, under 90% of VDD"

test check-sl-low "the SL figures are not held to VDD" -body {
    tile_sl::check {sl_data_0 0 q_mv_1_0 1320} {sl_data_0 q_mv_1_0} 1320
} -result {}

cleanupTests
