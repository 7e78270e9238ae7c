# Tile netlist generator and reader

package require tcltest 2
namespace import tcltest::*
tcltest::configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib tile_deck.tcl]
set generator [file join $root netlist tile.tcl]
set cases [file join $root tests cases tile_netlist]
set outdir [file join $root build tests tile_netlist]
file delete -force $outdir
file mkdir $outdir

# Helpers
proc read_text {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# Run the generator and return its exit status and output
proc generate {args} {
    global generator
    set status [catch {exec tclsh $generator {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# Generate a tile into the test folder and compare it with a committed file
proc same_as_committed {variant rows columns committed} {
    global outdir
    if {![file isfile $committed]} {
        error "no committed netlist $committed"
    }
    set file [file join $outdir [file tail $committed]]
    lassign [generate $variant $rows $columns $file] status output
    puts "tile_netlist.test: $output"
    if {$status} {
        error "the generator failed: $output"
    }
    expr {[read_text $file] eq [read_text $committed]}
}

# Lines of a generated tile that end with a cell or model name
proc count_of {text name} {
    set count 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match X* [lindex $words 0]] && $name in $words} {
            incr count
        }
    }
    return $count
}

# Instance line of a generated tile by its name
proc line_of {text name} {
    foreach line [split $text \n] {
        if {[lindex [regexp -all -inline {\S+} $line] 0] eq $name} {
            return $line
        }
    }
    error "no instance $name"
}

# Committed tiles
foreach {variant rows columns} {sl 16 16 plain 16 16 sl 8 8 plain 8 8 sl 16 4} {
    set committed [file join $root netlist array_${variant}_${rows}x$columns.spice]
    test committed-$variant-${rows}x$columns "the committed $variant ${rows}x$columns tile is what the generator writes" -body {
        same_as_committed $variant $rows $columns $committed
    } -result 1
}

test committed-missing "a missing committed file fails the comparison" -body {
    same_as_committed sl 2 1 [file join $outdir no_such_tile.spice]
} -returnCodes error -match glob -result "no committed netlist *"

# Refusals
foreach {name arguments message} {
    odd-rows {sl 15 16} "*row count must be an even whole number of at least 2, not 15"
    no-rows {sl 0 16} "*row count must be an even whole number of at least 2, not 0"
    word-rows {sl x 16} "*row count must be an even whole number of at least 2, not x"
    no-columns {sl 16 0} "*column count must be a whole number of at least 1, not 0"
    negative-columns {plain 16 -1} "*column count must be a whole number of at least 1, not -1"
    variant {wide 16 16} "*unknown variant wide*"
} {
    test refuse-$name "the generator refuses [join $arguments]" -body {
        set file [file join $outdir refused_$name.spice]
        lassign [generate {*}$arguments $file] status output
        list $status [string match $message $output] [file exists $file]
    } -result {1 1 0}
}

test refuse-arguments "the generator refuses a missing argument" -body {
    lassign [generate sl 16 16] status output
    list $status [string match "usage: *" $output]
} -result {1 1}

# Smallest split-SL tile, 2 rows by 1 data column and 8 replica columns
# Ports: 1 WBL, 1 WBLB, 2 WWL, 2 RWL_IN, 1 SL_SEL, PRE_N, 1 each of OR, NOR,
# AND and NAND, DONE, VDD and VSS, so 15. Instances: 2 bitcells, 2 x 8 replica
# cells, 2 x 9 edge dummies, 9 precharge, 1 rbl_load and 8 load devices,
# 1 sense pair, the detector, 2 RWL drivers and 2 SL drivers, so 60.
set small [tile_netlist::netlist sl 2 1]
test small-ports "the 2x1 split-SL tile has 15 ports in order" -body {
    concat {*}[tile_netlist::ports sl 2 1]
} -result {WBL_0 WBLB_0 WWL_0 WWL_1 RWL_IN_0 RWL_IN_1 SL_SEL_0 PRE_N OR_0 NOR_0 AND_0 NAND_0 DONE VDD VSS}

# The 2x1 tiles carry 14 dummy rows of 9 edge dummies each, up to the reference's 16 rows
test small-instances "the 2x1 split-SL tile has 60 instances and 126 dummy row cells" -body {
    regexp -all -line {^X} $small
} -result 186

test small-kinds "the 2x1 split-SL tile's instances by cell" -body {
    lmap name {bitcell_sl replica_sl replica_sl_zero edge_dummy precharge rbl_load sg13_lv_pmos
            sense_pair detector rwl_driver sl_driver sg13_lv_nmos} {count_of $small $name}
} -result {2 8 8 144 9 1 8 1 1 2 2 0}

test small-lines "the 2x1 split-SL tile connects its cells as listed" -body {
    lmap name {XB1_0 XR1_1 XD1_8 XP8 XC8 XS0 XDET XW1 XSL0_1} {line_of $small $name}
} -result [list \
    "XB1_0 WBL_0 WBLB_0 WWL_1 RBL_0 RWL_1 SL_0 VDD VSS bitcell_sl" \
    "XR1_1 RBL_REP RWL_1 SL_0 VDD VSS replica_sl_zero" \
    "XD1_8 VSS VSS RBL_REP VDD VSS edge_dummy" \
    "XP8 RBL_REP PRE_N VDD precharge" \
    "XC8 VDD RBL_REP VDD VDD sg13_lv_pmos w=3.49u l=3.44u ng=1" \
    "XS0 RBL_0 OR_0 NOR_0 AND_0 NAND_0 VDD VSS sense_pair" \
    "XDET RBL_REP DONE DONE_N VDD VSS detector" \
    "XW1 RWL_IN_1 DONE_N RWL_1 VDD VSS rwl_driver" \
    "XSL0_1 SL_SEL_0 SL_0 VDD VSS sl_driver"]

test small-title "the first line says that the file is generated" -body {
    lindex [split $small \n] 0
} -result "* Split-SL tile of 2 rows by 1 column, written by netlist/tile.tcl"

# Smallest plain tile: no SL_SEL and no SL drivers, so 14 ports and 58 instances
set plain [tile_netlist::netlist plain 2 1]
test plain-counts "the 2x1 plain tile has 14 ports, 58 instances and 126 dummy row cells" -body {
    list [llength [concat {*}[tile_netlist::ports plain 2 1]]] [regexp -all -line {^X} $plain] \
        [count_of $plain bitcell_plain] [count_of $plain replica_plain] \
        [count_of $plain replica_plain_zero] [count_of $plain sl_driver]
} -result {14 184 2 8 8 0}

test plain-lines "the plain cells have no SL" -body {
    lmap name {XB0_0 XR0_0} {line_of $plain $name}
} -result [list "XB0_0 WBL_0 WBLB_0 WWL_0 RBL_0 RWL_0 VDD VSS bitcell_plain" \
    "XR0_0 RBL_REP RWL_0 VDD VSS replica_plain"]

test sizes-override "a caller changes one size and keeps the rest" -body {
    line_of [tile_netlist::netlist sl 2 1 {replica_load_w 4.0}] XC1
} -result "XC1 VDD RBL_REP VDD VDD sg13_lv_pmos w=4.0u l=3.44u ng=1"

# Reading a tile
set small_file [file join $outdir array_sl_2x1.spice]
set channel [open $small_file w]
puts -nonewline $channel $small
close $channel

test load-schematic "a generated tile reads as a schematic" -body {
    set tile [tile_deck::load $small_file]
    lmap key {name variant rows columns form} {dict get $tile $key}
} -result {array_sl_2x1 sl 2 1 schematic}

test load-extracted "a flat netlist reads as an extracted tile, with every piece of a net" -body {
    set tile [tile_deck::load [file join $cases array_sl_2x1_extracted.spice]]
    list [dict get $tile form] [llength [dict get $tile devices]] \
        [dict exists [dict get $tile nets] sl_0] [dict exists [dict get $tile nets] sl_0__label5xt1] \
        [dict exists [dict get $tile nets] vdd] [tile_deck::base SL_0__label5xt1]
} -result {extracted 3 1 1 0 sl_0}

test nodes-schematic "nodes of a schematic tile keep the cell instance" -body {
    set tile [tile_deck::load $small_file]
    list [tile_deck::inner $tile XB1_0 Q] [tile_deck::net $tile RWL_1] [tile_deck::net $tile DONE_N]
} -result {xtile.xb1_0.q xtile.rwl_1 xtile.done_n}

test nodes-extracted "nodes of an extracted tile are flattened names" -body {
    set tile [tile_deck::load [file join $cases array_sl_2x1_extracted.spice]]
    list [tile_deck::inner $tile XB1_0 Q] [tile_deck::net $tile SL_0]
} -result {xtile.xb1_0_q xtile.sl_0}

test nodes-missing-extracted "a net that the extracted tile lacks is an error" -body {
    tile_deck::inner [tile_deck::load [file join $cases array_sl_2x1_extracted.spice]] XB0_0 QB
} -returnCodes error -match glob -result "*has no net xb0_0_qb"

test nodes-missing-schematic "an instance that the schematic tile lacks is an error" -body {
    tile_deck::inner [tile_deck::load $small_file] XB2_0 Q
} -returnCodes error -match glob -result "*has no instance xb2_0"

test nets-missing-schematic "a net that the schematic tile lacks is an error" -body {
    tile_deck::net [tile_deck::load $small_file] RWL_2
} -returnCodes error -match glob -result "the schematic tile * has no net rwl_2"

test instance-line "the deck holds the write bitlines at VDD and the write word lines at VSS" -body {
    tile_deck::instance [tile_deck::load $small_file]
} -result "xtile vdd vdd vss vss rwl_in_0 rwl_in_1 sl_sel_0 pre_n or_0 nor_0 and_0 nand_0 done vdd vss array_sl_2x1"

test store-lines "stored values set Q and QB" -body {
    tile_deck::store [tile_deck::load $small_file] {{1 0 1} {0 0 0}} 1.32 .nodeset
} -result [list ".nodeset v(xtile.xb1_0.q)=1.32 v(xtile.xb1_0.qb)=0" \
    ".nodeset v(xtile.xb0_0.q)=0 v(xtile.xb0_0.qb)=1.32"]

test hold-lines "the hold source is high at time zero and low in DC, and each cell's Q and QB go to the rails of its value" -body {
    tile_deck::hold [tile_deck::load $small_file] {{1 0 1} {0 0 0}} 1.32 20
} -result [list "vhold hold 0 dc 0 pwl(0 1.32 20p 0)" \
    ".model hold_switch sw vt=0.66 vh=0.132 ron=1 roff=1e12" \
    "shold_1_0_q xtile.xb1_0.q vdd hold 0 hold_switch" "shold_1_0_qb xtile.xb1_0.qb vss hold 0 hold_switch" \
    "shold_0_0_q xtile.xb0_0.q vss hold 0 hold_switch" "shold_0_0_qb xtile.xb0_0.qb vdd hold 0 hold_switch"]

test hold-value "a stored value other than 0 or 1 is an error" -body {
    tile_deck::hold [tile_deck::load $small_file] {{1 0 2}} 1.2 20
} -returnCodes error -result "tile_deck: the cell of row 1 and column 0 stores 2, not 0 or 1"

test store-value "a stored value other than 0 or 1 is an error in .ic lines too" -body {
    tile_deck::store [tile_deck::load $small_file] {{1 0 yes}} 1.2 .ic
} -returnCodes error -result "tile_deck: the cell of row 1 and column 0 stores yes, not 0 or 1"

test hold-release "a release that is not a positive time is an error" -body {
    list [catch {tile_deck::hold [tile_deck::load $small_file] {{1 0 1}} 1.2 0} a] $a \
        [catch {tile_deck::hold [tile_deck::load $small_file] {{1 0 1}} 1.2 soon} b] $b
} -result {1 {tile_deck::hold: a release after 0 ps is no time} 1 {tile_deck::hold: a release after soon ps is no time}}

test hold-supply "a supply that is not a positive voltage is an error" -body {
    tile_deck::hold [tile_deck::load $small_file] {{1 0 1}} -1.2 20
} -returnCodes error -result "tile_deck::hold: a supply of -1.2 V is no supply"

test hold-missing-cell "a cell that the tile lacks is an error" -body {
    tile_deck::hold [tile_deck::load $small_file] {{2 0 1}} 1.2 20
} -returnCodes error -match glob -result "the tile * has no instance xb2_0"

test case-pattern "columns 0 to 2 hold 00, 01 and 10, the others 11" -body {
    lmap c {0 1 2 3 15} {tile_deck::case_of $c}
} -result {00 01 10 11 11}

# Netlists that are no tile
foreach {name file message} {
    missing no_such_file.spice "no tile netlist *"
    no-tile no_tile.spice "*holds no tile subcircuit*"
    two-tiles two_tiles.spice "*holds more than one tile"
    no-ends no_ends.spice "*has no .ends"
    ports wrong_ports.spice "*are not those of the tile"
    odd-rows odd_rows.spice "*is no tile: *row count*"
    garbled-device garbled_device.spice "*cannot read the device line*"
    garbled-line garbled_line.spice "*cannot read the line*"
} {
    test load-$name "the reader refuses $file" -body {
        tile_deck::load [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

# Dummy rows and load columns of the smaller tiles
test loads-8x8 "an 8x8 tile carries 8 dummy rows and no load column" -body {
    set text [tile_netlist::netlist sl 8 8]
    list [count_of $text edge_dummy] [regexp -all -line {^XL} $text] [line_of $text XY15_15]
} -result [list [expr {2 * 16 + 8 * 16}] 0 "XY15_15 VSS VSS RBL_REP VDD VSS edge_dummy"]

test loads-16x4 "a 16x4 tile carries 12 load columns on every RWL and SL and no dummy row" -body {
    set text [tile_netlist::netlist sl 16 4]
    list [regexp -all -line {^XL} $text] [regexp -all -line {^XY} $text] [line_of $text XL15_11] \
        [line_of $text XD0_4] [regexp -all -line {^XP} $text]
} -result [list 192 0 "XL15_11 VDD RWL_15 SL_7 VDD VSS replica_sl_zero" "XD0_4 VSS VSS VDD VDD VSS edge_dummy" 12]

test loads-16x16 "the 16x16 tile carries neither" -body {
    set text [tile_netlist::netlist plain 16 16]
    list [regexp -all -line {^XL} $text] [regexp -all -line {^XY} $text]
} -result {0 0}

cleanupTests
