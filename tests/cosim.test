# Row controller in d_cosim

package require tcltest 2
namespace import tcltest::*
tcltest::configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {sizing/lib/sim.tcl benches/lib/reduce.tcl benches/lib/tile_deck.tcl rtl/lib/trace.tcl benches/lib/cosim.tcl} {
    source [file join $root $file]
}
set cases [file join $root tests cases cosim]
set expected [cosim::expected [dict get [cosim::defaults] cases]]

# Figures of a fixture log, the run finished with exit status 0
proc figures {name {status 0}} {
    set result [cosim::finish [file join $::cases $name] $status "exit status $status" $::expected 16]
    lmap key {valid_rose timeout_rose word_or word_nor word_and word_nand errors} {dict get $result $key}
}

# Lines of a deck that start with a word
proc lines_of {deck word} {
    lsearch -all -inline -glob [split $deck \n] "$word *"
}

# Nodes of a bridge instance, inputs and outputs, from its joined lines
proc bridge_nodes {deck name} {
    set lines [split $deck \n]
    set first [lsearch -exact $lines "$name \["]
    set text ""
    for {set i $first} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {$i > $first && ![string match "+*" $line]} {
            break
        }
        append text " [string trimleft $line +]"
    }
    regexp {\[([^\]]*)\]\s*\[([^\]]*)\]} $text -> from to
    list [regexp -all -inline {\S+} $from] [regexp -all -inline {\S+} $to]
}

# Expected words
test expected-words "the default cases give the hand-computed words" -body {
    lmap key {a b or nor and nand} {cosim::bits [dict get $expected $key] 16}
} -result {1101101000111100 1011001101011010 1111101101111110 0000010010000001 1001001000011000 0110110111100111}

test expected-mix "every output has both values across the columns" -body {
    lmap key {or nor and nand} {
        expr {[dict get $expected $key] != 0 && [dict get $expected $key] != 0xffff}
    }
} -result {1 1 1 1}

test expected-garbled "a case that is not two bits is an error" -body {
    cosim::expected {00 01 1x 11}
} -returnCodes error -result "the case 1x of column 2 is not two bits"

# Logs
test log-pass "the words of a correct run give no error" -body {
    figures log_pass.txt
} -result {1 0 64382 1153 37400 28135 0}

test log-one-wrong "one wrong bit gives one error" -body {
    figures log_one_wrong.txt
} -result {1 0 64382 1153 37401 28135 1}

test log-swapped "OR and AND swapped are wrong in both words of the 8 columns of cases 01 and 10" -body {
    lindex [figures log_swapped.txt] end
} -result 16

test log-valid-never "valid never rose: every word of reset zeros is wrong, and one more" -body {
    lindex [figures log_valid_never.txt] end
} -result 33

test log-timeout "timeout rose with correct words gives one error" -body {
    lindex [figures log_timeout.txt] end
} -result 1

test log-word-max "a word of sixteen ones is read" -body {
    lrange [figures log_word_max.txt] 2 2
} -result 65535

foreach {name file message} {
    missing no_such_log.txt "ngspice wrote no log *"
    no-result log_no_result.txt "the log gives word_or 0 times, not once"
    two-words log_two_words.txt "the log gives word_or 2 times, not once"
    garbled log_garbled.txt "the log's word_or is not a whole number: 6.43.8200e+04"
    fraction log_fraction.txt "the log's word_or is not a whole number: 6.438250e+04"
    word-past log_word_past.txt "the log's word_or of 65536 is outside 0 to 65535"
    valid-two log_valid_two.txt "the log's valid_rose of 2 is outside 0 to 1"
    error log_error.txt "*Error: unknown model type d_cosim - ignored"
    warning log_warning.txt "*WARNING: mismatched XSPICE/co-simulator input counts: 75/76."
} {
    test log-$name "a log that gives no count is an error ($name)" -body {
        figures $file
    } -returnCodes error -match glob -result $message
}

test log-status "a non-zero exit status of ngspice is an error" -body {
    figures log_pass.txt 1
} -returnCodes error -match glob -result "ngspice failed, as * shows: exit status 1"

# Error count
set good {valid_rose 1 timeout_rose 0 word_or 64382 word_nor 1153 word_and 37400 word_nand 28135}

test count-order "the count is the same with read and expected words in both orders" -body {
    set read [dict merge $good {word_or 37400 word_and 64382}]
    set swapped [dict create or 37400 nor 1153 and 64382 nand 28135]
    set back {valid_rose 1 timeout_rose 0 word_or 64382 word_nor 1153 word_and 37400 word_nand 28135}
    list [cosim::count $read $expected 16] [cosim::count $back $swapped 16]
} -result {16 16}

test count-each-word "one wrong bit in any one word is one error" -body {
    lmap word {or nor and nand} {
        cosim::count [dict replace $good word_$word [expr {[dict get $good word_$word] ^ 0x8000}]] $expected 16
    }
} -result {1 1 1 1}

test count-both-flags "valid never rose and timeout rose are one error each" -body {
    cosim::count [dict merge $good {valid_rose 0 timeout_rose 1}] $expected 16
} -result 2

# Port headers
test header-inputs "the inputs of the build in their order" -body {
    trace::ports [file join $cases inputs.h]
} -result {clk 0 0 rst_n 0 0 start 0 0 a 3 0 b 3 0 done 0 0 sense_or 15 0 sense_nor 15 0 sense_and 15 0 sense_nand 15 0}

test header-outputs "the outputs of the build are ordered by C type width" -body {
    lmap {name msb lsb} [trace::ports [file join $cases outputs.h]] {set name}
} -result {PRE_N SL_SEL valid busy timeout RWL_IN result_or result_nor result_and result_nand}

foreach {name file message} {
    missing no_such.h "*no_such.h is missing, so run make controller first"
    garbled header_garbled.h "*has a line that is not a port: VL_DATA(8,rst_n,0)"
    empty header_empty.h "*header_empty.h names no port"
    reversed header_reversed.h "*has a line that is not a port: VL_DATA(8,a,0,3)"
} {
    test header-$name "a header that cannot give the ports is an error ($name)" -body {
        trace::ports [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

# Deck
set tile [tile_deck::load [file join $root netlist array_sl_16x16.spice]]
set corner [sim::corner tt]
set library [makeFile {} row_controller.so]
set inputs [trace::ports [file join $cases inputs.h]]
set outputs [trace::ports [file join $cases outputs.h]]
set deck [cosim::deck $tile $corner $library $inputs $outputs]

test deck-controller-inputs "the controller's inputs in header order, vectors msb first, a = 14 and b = 15" -body {
    set nodes [lindex [bridge_nodes $deck actl] 0]
    list [llength $nodes] [lrange $nodes 0 11] [lrange $nodes 12 13] [lrange $nodes end-1 end]
} -result {76 {d_clk d_rst_n d_start d_one d_one d_one d_zero d_one d_one d_one d_one d_done} {d_or_15 d_or_14} {d_nand_1 d_nand_0}}

test deck-controller-outputs "the controller's outputs in header order, vectors msb first" -body {
    set nodes [lindex [bridge_nodes $deck actl] 1]
    list [llength $nodes] [lrange $nodes 0 1] [lrange $nodes 8 13] [lrange $nodes end-1 end]
} -result {92 {d_pre_n d_sl_sel_7} {d_sl_sel_0 d_valid d_busy d_timeout d_rwl_in_15 d_rwl_in_14} {d_result_nand_1 d_result_nand_0}}

test deck-bridges "every digital node has its analog node of the same name without d_" -body {
    lassign [bridge_nodes $deck aadc] analog_in digital_in
    lassign [bridge_nodes $deck adac] digital_out analog_out
    list [llength $analog_in] [expr {$analog_in eq [lmap node $digital_in {string range $node 2 end}]}] \
        [llength $analog_out] [expr {$analog_out eq [lmap node $digital_out {string range $node 2 end}]}] \
        [lrange $analog_in 0 5]
} -result {70 1 92 1 {one zero clk rst_n start done}}

test deck-models "bridges at half the supply, the controller's delay, and the hold switches at half the supply" -body {
    lines_of $deck .model
} -result [list ".model adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)" \
    ".model dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=50p t_fall=50p)" \
    ".model controller d_cosim(simulation=\"$library\" delay=20p)" \
    ".model hold_switch sw vt=0.6 vh=0.12 ron=1 roff=1e12"]

test deck-stimuli "clock, reset for the first clock, start taken at edge 2" -body {
    list {*}[lines_of $deck vclk] {*}[lines_of $deck vrst] {*}[lines_of $deck vstart]
} -result {{vclk clk 0 pulse(0 1.2 500p 20p 20p 480p 1000p)} {vrst rst_n 0 pwl(0 0 1000p 0 1020p 1.2)} {vstart start 0 pwl(0 0 1800p 0 1820p 1.2 2800p 1.2 2820p 0)}}

test deck-data "rows 14 and 15 hold the cases and the other rows zeros, by switches released over one clock edge" -body {
    set holds [lsearch -all -inline -glob [split $deck \n] "shold_*"]
    list [llength $holds] [llength [lines_of $deck .ic]] [lines_of $deck vhold] \
        [lsearch -inline -glob $holds "shold_14_2_q *"] [lsearch -inline -glob $holds "shold_15_2_q *"] \
        [lsearch -inline -glob $holds "shold_13_3_qb *"]
} -result {512 0 {{vhold hold 0 dc 0 pwl(0 1.2 20p 0)}} {shold_14_2_q xtile.xb14_2.q vdd hold 0 hold_switch} {shold_15_2_q xtile.xb15_2.q vss hold 0 hold_switch} {shold_13_3_qb xtile.xb13_3.qb vdd hold 0 hold_switch}}

test deck-word-weights "bit c of a word is the result of column c" -body {
    lsearch -all -inline -glob [split $deck \n] "let word_or = word_or + *"
} -match glob -result {{let word_or = word_or + 1 \* (v(result_or_0)\[last\] gt 0.6)} * {let word_or = word_or + 32768 \* (v(result_or_15)\[last\] gt 0.6)}}

test deck-transient "a step of 10 ps to 8 ns, and each figure printed once" -body {
    set lines [split $deck \n]
    list [lines_of $deck tran] [llength [lsearch -all $lines "print *"]]
} -result {{{tran 10p 8000p}} 6}

test deck-narrow "a controller with fewer RWL_IN bits than tile rows is an error" -body {
    cosim::deck $tile $corner $library $inputs [trace::ports [file join $cases outputs_narrow.h]]
} -returnCodes error -result "the controller's RWL_IN has 8 bits, and the tile needs 16"

test deck-no-done "a controller without done is an error" -body {
    cosim::deck $tile $corner $library [trace::ports [file join $cases inputs_no_done.h]] $outputs
} -returnCodes error -result "the controller has no in port done"

test deck-extra-port "a controller with an unknown port is an error" -body {
    cosim::deck $tile $corner $library [trace::ports [file join $cases inputs_extra.h]] $outputs
} -returnCodes error -result "the controller has the unknown in port enable"

test deck-address "a row past the address width is an error" -body {
    cosim::deck $tile $corner $library $inputs $outputs {a 16}
} -returnCodes error -result "row 16 is not in the tile"

test deck-library "a missing controller library is an error" -body {
    cosim::deck $tile $corner [file join $cases no_such.so] $inputs $outputs
} -returnCodes error -match glob -result "no controller library *no_such.so"

test deck-plain "the plain twin is refused" -body {
    cosim::deck [tile_deck::load [file join $root netlist array_plain_16x16.spice]] $corner $library $inputs $outputs
} -returnCodes error -result "the d_cosim deck drives a split-SL tile, not array_plain_16x16"

removeFile row_controller.so
cleanupTests
