# Sizing study library

package require tcltest 2
namespace import tcltest::*
tcltest::configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {sizing/lib/sim.tcl sizing/lib/column.tcl sizing/lib/operation.tcl benches/lib/reduce.tcl} {
    source [file join $root $file]
}
set cases [file join $root tests cases sizing]
set outdir [file join $root build tests sizing]
file mkdir $outdir

# Helpers
proc read_text {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}
proc write_text {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}
proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance}
}

# A SPICE value with its scale letter, as a number
proc number {value} {
    regexp {^([0-9.e+-]+)([a-z]*)$} $value -> mantissa unit
    expr {$mantissa * [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6} $unit]}
}

# One device line of a subcircuit: its terminals and model, then
# ad pd as ps w l to four digits
proc device {subckt name} {
    foreach line [split $subckt \n] {
        set words [split $line]
        if {[lindex $words 0] ne $name} {
            continue
        }
        set sizes {}
        foreach word [lrange $words 6 end] {
            lassign [split $word =] key value
            dict set sizes $key $value
        }
        set out [list [lrange $words 1 5]]
        foreach key {ad pd as ps w l} {
            lappend out [format %.4g [number [dict get $sizes $key]]]
        }
        return $out
    }
    error "no device $name"
}

# The capacitor lines of a subcircuit
proc capacitors {subckt} {
    lsearch -all -inline -regexp [split $subckt \n] {^cw}
}

# Figures
test figures-read "figures are read from the name = value lines among other log lines" -body {
    sim::figures "Circuit: Compute operation\nNo. of Data Rows : 1607\ntrip_high_0         =  6.040000e-01\n  level_0=1.1e+00\nt_rwl_rise = 2.605e-10 targ= 2.605e-10"
} -result {trip_high_0 6.040000e-01 level_0 1.1e+00 t_rwl_rise 2.605e-10}

test figures-last "the last value of a figure printed twice wins" -body {
    sim::figures "level_0 = 0.5\nlevel_1 = 0.7\nlevel_0 = 0.25"
} -result {level_0 0.25 level_1 0.7}

test figures-none "a log without figures gives none" -body {
    sim::figures "Circuit: Compute operation\nngspice-44 done"
} -result {}

test figures-nan "a figure of nan is refused" -body {
    sim::figures "level_0 = 0.5\nlevel_1 = nan"
} -returnCodes error -match glob -result "*level_1 is not a number: nan*"

test figures-inf "a figure of inf is refused" -body {
    sim::figures "t_detector = -inf"
} -returnCodes error -match glob -result "*t_detector is not a number: -inf*"

test figures-double-point "a figure of 1.2.3 is refused" -body {
    sim::figures "level_2 = 1.2.3"
} -returnCodes error -match glob -result "*level_2 is not a number: 1.2.3*"

test figures-overflow "a figure of 1e400, infinite as a double, is refused" -body {
    sim::figures "level_3 = 1e400"
} -returnCodes error -match glob -result "*level_3 is not a number: 1e400*"

# Problems in a log
test problem-first "the first warning is given, trimmed" -body {
    sim::first_problem "Circuit: x\n  Warning: singular matrix  \nError: no such vector" {}
} -result "Warning: singular matrix"

test problem-error "an error line in capitals is found" -body {
    sim::first_problem "Circuit: x\nERROR: unknown subckt data_stack\nngspice-44 done" {}
} -result "ERROR: unknown subckt data_stack"

test problem-measure "a failed measure is found" -body {
    sim::first_problem "Circuit: x\nmeas tran t_rwl_fall when v(rwl15)=0.6 fall=1 failed!\nngspice-44 done" {}
} -result "meas tran t_rwl_fall when v(rwl15)=0.6 fall=1 failed!"

test problem-harmless "harmless lines are skipped and the next problem is given" -body {
    sim::first_problem "Warning: Note: No compatibility mode selected!\nError: Using SPARSE 1.3 as Direct Linear Solver\nWarning: gmin stepping failed" {}
} -result "Warning: gmin stepping failed"

test problem-fallback "a clean log gives the fallback" -body {
    sim::first_problem "Circuit: x\nlevel_0 = 0.5\nngspice-44 done" "exit status 1"
} -result "exit status 1"

test problem-only-harmless "a log of harmless lines only gives the fallback" -body {
    sim::first_problem "Warning: Note: No compatibility mode selected!\nUsing SPARSE 1.3 as Direct Linear Solver" {}
} -result {}

test harmless-listed "each listed harmless line is harmless" -body {
    list [sim::harmless "Note: No compatibility mode selected!"] \
        [sim::harmless "Using SPARSE 1.3 as Direct Linear Solver"]
} -result {1 1}

test harmless-tolerance "a warning about a tolerance is not harmless" -body {
    sim::harmless "Warning: reltol = 0.001 is too loose"
} -result 0

test harmless-other "a warning that is not listed is not harmless" -body {
    sim::harmless "Warning: singular matrix: check node rbl0"
} -result 0

# Seeds of the mismatch draw
test prepare-seed-line "the seed is an option right after the title line" -body {
    set folder [file join $outdir prepare]
    sim::prepare $folder seeded "Title\n.lib x\n.end" 7
    read_text [file join $folder seeded.sp]
} -result "Title\n.option seed=7\n.lib x\n.end\n"

test prepare-seed-word "a seed that is not a whole number is refused" -body {
    sim::prepare [file join $outdir prepare] seeded "Title\n.end" random
} -returnCodes error -match glob -result "*seed must be a whole number*"

test prepare-seed-zero "a seed of 0 is refused" -body {
    sim::prepare [file join $outdir prepare] seeded "Title\n.end" 0
} -returnCodes error -match glob -result "*seed must be a whole number*"

test prepare-title-only "a deck of one line is refused" -body {
    sim::prepare [file join $outdir prepare] seeded "Title" 1
} -returnCodes error -match glob -result "*no line after its title*"

# Two nfets with the kit's mismatch at tt, run through sim::run
proc mismatch_draw {tag seed} {
    set deck [join [list "Mismatch draw" ".lib cornerMOSlv.lib mos_tt_mismatch" \
        "xa da g 0 0 sg13_lv_nmos w=1u l=0.13u" "xb db g 0 0 sg13_lv_nmos w=1u l=0.13u" \
        "va da 0 dc 1.2" "vb db 0 dc 1.2" "vg g 0 dc 0.5" \
        .control op "let ia = -i(va) * 1e6" "let ib = -i(vb) * 1e6" "print ia ib" .endc .end] \n]
    set values [sim::run [file join $::outdir draw_$tag] draw $deck {ia ib} $seed]
    return [list [dict get $values ia] [dict get $values ib]]
}

test mismatch-seed-repeats "one seed gives the same mismatch draw in two runs, and another seed a different one" -body {
    set first [mismatch_draw first 5]
    set again [mismatch_draw again 5]
    set other [mismatch_draw other 6]
    list [expr {$first eq $again}] [expr {$first ne $other}] [expr {[lindex $first 0] != [lindex $first 1]}]
} -result {1 1 1}

# Charge time by hand: 100 fF through 100 uA over 1.0 V is 1000 ps. With
# currents 200, 200, 100 and 100 uA half a volt apart, the three steps take
# 100 fF x 0.5 V over 200, 150 and 100 uA: 250 + 333.333 + 500 ps
test charge-constant "a constant current gives C dV / I" -body {
    format %.3f [sim::charge_time_ps {100 100 100 100 100 100 100 100 100 100 100} 100 0.1]
} -result 1000.000

test charge-steps "each step takes its own current, in either order" -body {
    list [format %.3f [sim::charge_time_ps {200 200 100 100} 100 0.5]] \
        [format %.3f [sim::charge_time_ps {100 100 200 200} 100 0.5]]
} -result {1083.333 1083.333}

test charge-negative "a current that reverses is refused" -body {
    sim::charge_time_ps {100 50 -60 100} 100 0.1
} -returnCodes error -match glob -result "*no charging current between points 1 and 2*"

test charge-zero-capacitance "a capacitance of zero is refused" -body {
    sim::charge_time_ps {100 100} 0 0.1
} -returnCodes error -match glob -result "*must be positive*"

test charge-one-point "a single current is refused" -body {
    sim::charge_time_ps {100} 100 0.1
} -returnCodes error -match glob -result "*fewer than two currents*"

test charge-garbled "a current that is not a number is refused" -body {
    sim::charge_time_ps {100 1.2.3 100} 100 0.1
} -returnCodes error -match glob -result "*1.2.3*not a number*"

# Generated parts of a document
set document "# Study\n\nIntro.\n<!-- begin margins -->\nold table\n<!-- end margins -->\nOutro.\n<!-- begin times -->\nold times\n<!-- end times -->\n"

test part-rewrite "the text between the markers is replaced and the rest kept" -body {
    set file [file join $outdir part.md]
    write_text $file $document
    sim::write_part $file margins "| a |\n|---|"
    read_text $file
} -result "# Study\n\nIntro.\n<!-- begin margins -->\n| a |\n|---|\n<!-- end margins -->\nOutro.\n<!-- begin times -->\nold times\n<!-- end times -->\n"

test part-twice "writing the same part twice gives the same document" -body {
    set file [file join $outdir part.md]
    write_text $file $document
    sim::write_part $file times "new times"
    set once [read_text $file]
    sim::write_part $file times "new times"
    expr {[read_text $file] eq $once}
} -result 1

test part-no-begin "a document without the begin marker is refused and left unchanged" -body {
    set file [file join $outdir part.md]
    set text "Intro.\nold table\n<!-- end margins -->\n"
    write_text $file $text
    list [catch {sim::write_part $file margins new} message] $message [expr {[read_text $file] eq $text}]
} -match glob -result "1 {*has no part margins} 1"

test part-no-end "a document without the end marker is refused and left unchanged" -body {
    set file [file join $outdir part.md]
    set text "Intro.\n<!-- begin margins -->\nold table\n"
    write_text $file $text
    list [catch {sim::write_part $file margins new} message] $message [expr {[read_text $file] eq $text}]
} -match glob -result "1 {*has no part margins} 1"

test part-reversed "a document with the end marker before the begin marker is refused and left unchanged" -body {
    set file [file join $outdir part.md]
    set text "Intro.\n<!-- end margins -->\nold table\n<!-- begin margins -->\n"
    write_text $file $text
    list [catch {sim::write_part $file margins new} message] $message [expr {[read_text $file] eq $text}]
} -match glob -result "1 {*has no part margins} 1"

test part-other-key "the markers of another part do not count" -body {
    set file [file join $outdir part.md]
    write_text $file $document
    list [catch {sim::write_part $file corners new} message] $message [expr {[read_text $file] eq $document}]
} -match glob -result "1 {*has no part corners} 1"

# Tables
test table-rows "a table has its header, its rule and one line a row" -body {
    sim::table {corner margin_mv} {{tt 120.5} {ss_hot 95}}
} -result "| corner | margin_mv |\n|---|---|\n| tt | 120.5 |\n| ss_hot | 95 |"

test table-empty "a table without rows has its header and rule" -body {
    sim::table {corner margin_mv time_ns} {}
} -result "| corner | margin_mv | time_ns |\n|---|---|---|"

test table-short-row "a row with too few cells is refused" -body {
    sim::table {corner margin_mv} {{tt 120.5} {ss_hot}}
} -returnCodes error -match glob -result "*a row of 1 cells under 2 headings*"

test table-long-row "a row with too many cells is refused" -body {
    sim::table {corner margin_mv} {{tt 120.5 mV}}
} -returnCodes error -match glob -result "*a row of 3 cells under 2 headings*"

# Corners
test corners-locked "the nine corners of the limits file are read in order" -body {
    sim::corners
} -result {{name tt process tt vdd 1.2 temp 27} {name ss_hot process ss vdd 1.08 temp 125} {name ff_cold process ff vdd 1.32 temp -40} {name sf_hot process sf vdd 1.08 temp 125} {name sf_cold process sf vdd 1.32 temp -40} {name fs_hot process fs vdd 1.08 temp 125} {name fs_cold process fs vdd 1.32 temp -40} {name ss_cold_1v2 process ss vdd 1.2 temp -40} {name ff_hot_1v32 process ff vdd 1.32 temp 125}}

test corner-locked "a locked corner is found by name" -body {
    sim::corner ff_cold
} -result {name ff_cold process ff vdd 1.32 temp -40}

test corner-ss-cold "the crossing ss_cold is known" -body {
    sim::corner ss_cold
} -result {name ss_cold process ss vdd 1.08 temp -40}

test corner-ff-hot-low "the crossing ff_hot_low is known" -body {
    sim::corner ff_hot_low
} -result {name ff_hot_low process ff vdd 1.08 temp 125}

test corner-unknown "an unknown corner is refused" -body {
    sim::corner nokit_corner
} -returnCodes error -match glob -result "*no corner named nokit_corner*"

# Deck headers
test header-plain "the header takes the corner's library, temperature and supply" -body {
    sim::header [sim::corner tt]
} -result ".lib cornerMOSlv.lib mos_tt\n.temp 27\n.param vsupply=1.2"

test header-mismatch "with mismatch the header takes the mismatch library of the process" -body {
    sim::header [sim::corner ss_hot] 1
} -result ".lib cornerMOSlv.lib mos_ss_mismatch\n.temp 125\n.param vsupply=1.08"

test header-kit "every corner's library and its mismatch library are sections of the kit's cornerMOSlv.lib" -body {
    set text [read_text [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]]
    set missing {}
    foreach name {tt ss_hot ff_cold sf_hot sf_cold fs_hot fs_cold ss_cold ff_hot_low} {
        foreach mismatch {0 1} {
            regexp {^\.lib \S+ (\S+)} [sim::header [sim::corner $name] $mismatch] -> library
            if {![regexp -nocase -line "^\\.lib\\s+$library\\s*\$" $text]} {
                lappend missing $library
            }
        }
    }
    set missing
} -result {}

# Read stack of the extracted bitcell
test read-stack-ports "the read stack is a subcircuit of the given name on rbl rwl sl q vss" -body {
    set subckt [lindex [column::read_stack [file join $cases bitcell_sl.spice] data_stack] 0]
    set lines [split $subckt \n]
    list [lindex $lines 0] [lindex $lines end] [llength [lsearch -all -regexp $lines {^x}]]
} -result {{.subckt data_stack rbl rwl sl q vss} {.ends data_stack} 2}

test read-stack-mn6 "MN6 is kept from RBL to the read node with its drain halved" -body {
    device [lindex [column::read_stack [file join $cases bitcell_sl.spice] data_stack] 0] xmn6
} -result {{rbl rwl rn vss sg13_lv_nmos} 1.4e-13 1.1e-06 1.8e-13 1.2e-06 8e-07 1.3e-07}

test read-stack-mn5 "MN5 is kept from the read node to SL with its source halved" -body {
    device [lindex [column::read_stack [file join $cases bitcell_sl.spice] data_stack] 0] xmn5
} -result {{rn q sl vss sg13_lv_nmos} 2e-13 1.3e-06 1.5e-13 1.2e-06 6e-07 1.3e-07}

test read-stack-flipped "a read stack extracted the other way round keeps the halved diffusions on RBL and SL" -body {
    set subckt [lindex [column::read_stack [file join $cases bitcell_sl_flipped.spice] data_stack] 0]
    list [device $subckt xmn6] [device $subckt xmn5]
} -result {{{rbl rwl rn vss sg13_lv_nmos} 1.4e-13 1.1e-06 1.8e-13 1.2e-06 8e-07 1.3e-07} {{rn q sl vss sg13_lv_nmos} 2e-13 1.3e-06 1.5e-13 1.2e-06 6e-07 1.3e-07}}

# Fixture's RBL capacitors: 80 + 50 + 40 + 20 + 10 + 50 aF = 0.25 fF
# Fixture's RWL capacitors: 80 + 120 + 1200 + 30 + 6 aF = 1.436 fF
# Fixture's SL capacitors to still nets: 400 aF to VSS + 15 aF to q = 0.415 fF
test read-stack-totals "the RBL, RWL and still SL wiring totals are the sums of their capacitors in fF" -body {
    set totals [lindex [column::read_stack [file join $cases bitcell_sl.spice] data_stack] 1]
    list [lsort [dict keys $totals]] [near [dict get $totals rbl] 0.25] [near [dict get $totals rwl] 1.436] \
        [near [dict get $totals sl] 0.415]
} -result {{rbl rwl sl} 1 1 1}

test read-stack-wiring "capacitors to other nets go to vss and those off RBL, RWL and the read node are left out" -body {
    capacitors [lindex [column::read_stack [file join $cases bitcell_sl.spice] data_stack] 0]
} -result {{cw1 rbl rwl 8e-17} {cw2 rbl sl 5e-17} {cw3 rbl vss 4e-17} {cw4 rbl vss 2e-17} {cw5 rbl q 1e-17} {cw6 rbl rn 5e-17} {cw7 rwl sl 1.2e-16} {cw8 rwl vss 1.2e-15} {cw9 rwl q 3e-17} {cw10 rwl rn 6e-18} {cw11 vss rn 1.4e-17} {cw12 vss rn 7e-18}}

test read-stack-mn5-width "an MN5 width replaces MN5's width only" -body {
    set file [file join $cases bitcell_sl.spice]
    set base [lindex [column::read_stack $file data_stack] 0]
    set narrow [lindex [column::read_stack $file data_stack 0.4] 0]
    list [device $narrow xmn5] [expr {[device $narrow xmn6] eq [device $base xmn6]}] \
        [expr {[capacitors $narrow] eq [capacitors $base]}]
} -result {{{rn q sl vss sg13_lv_nmos} 2e-13 1.3e-06 1.5e-13 1.2e-06 4e-07 1.3e-07} 1 1}

test read-stack-mn6-width "an MN6 width replaces MN6's width only" -body {
    set file [file join $cases bitcell_sl.spice]
    set base [lindex [column::read_stack $file data_stack] 0]
    set wide [lindex [column::read_stack $file data_stack {} 1.0] 0]
    list [device $wide xmn6] [expr {[device $wide xmn5] eq [device $base xmn5]}]
} -result {{{rbl rwl rn vss sg13_lv_nmos} 1.4e-13 1.1e-06 1.8e-13 1.2e-06 1e-06 1.3e-07} 1}

test read-stack-missing "a missing extracted netlist is refused" -body {
    column::read_stack [file join $cases nokit.spice] data_stack
} -returnCodes error -match glob -result "*no extracted netlist*nokit.spice*"

test read-stack-no-mn5 "a netlist without MN5 is refused" -body {
    column::read_stack [file join $cases bitcell_sl_no_mn5.spice] data_stack
} -returnCodes error -match glob -result "*has no read stack*"

test read-stack-no-mn6 "a netlist without MN6 is refused" -body {
    column::read_stack [file join $cases bitcell_sl_no_mn6.spice] data_stack
} -returnCodes error -match glob -result "*has no read stack*"

test read-stack-ports-wrong "a netlist with other ports than the drawn ones is refused" -body {
    column::read_stack [file join $cases bitcell_sl_ports.spice] data_stack
} -returnCodes error -match glob -result "*has no bitcell_sl with the drawn ports*"

test read-stack-garbled "a netlist with a line of no known form is refused" -body {
    column::read_stack [file join $cases bitcell_sl_garbled.spice] data_stack
} -returnCodes error -match glob -result "*cannot read the line 'Cw1 RBL SL'*"

# Replica load capacitors
# The drawn tile's netlist names its replica columns' capacitors XC16 to XC23
test replica-load-drawn "each replica column's load is the device of the committed 16x16 tile netlist" -body {
    set drawn [lsearch -all -inline -regexp [split [read_text [file join $root netlist array_sl_16x16.spice]] \n] \
        {^XC(1[6-9]|2[0-3]) }]
    set study [lmap line $drawn {column::replica_load {} [lindex $line 0]}]
    list [llength $drawn] [expr {[string tolower $drawn] eq [string tolower $study]}]
} -result {8 1}

test replica-load-nfet "a load of type n has its drain, source and body on VSS" -body {
    column::replica_load {replica_load_type n replica_load_w 3.385 replica_load_l 3.0} xc
} -result {xc vss rbl_rep vss vss sg13_lv_nmos w=3.385u l=3.0u ng=1}

test replica-load-type "a load of an unknown type is refused" -body {
    column::replica_load {replica_load_type mim} xc
} -returnCodes error -result {column::replica_load: unknown type mim}

test replica-load-garbled "a load length that is not a number is refused" -body {
    column::replica_load {replica_load_l 3.4.4} xc
} -returnCodes error -result {column::replica_load: replica_load_l must be a positive number of um, not 3.4.4}

test replica-load-missing "a load without a width is refused" -body {
    column::replica_load {replica_load_w {}} xc
} -returnCodes error -result {column::replica_load: replica_load_w must be a positive number of um, not {}}

test replica-load-columns "the replica RBL carries one load capacitor for each replica column" -body {
    list [llength [lsearch -all -regexp [column::replica_rbl {} [lrepeat 16 vss] [lrepeat 16 one]] {^xcap_rep\d+ }]] \
        [llength [lsearch -all -regexp [column::replica_rbl {pairs 2} [lrepeat 16 vss] [lrepeat 16 one]] {^xcap_rep\d+ }]]
} -result {8 4}

# Detector and port loads
# Count of devices and their distinct {width length} in um, by drain and type
proc stages {lines} {
    set stages {}
    foreach line $lines {
        if {![regexp -nocase {^x\S+\s+(\S+)\s+\S+\s+\S+\s+\S+\s+sg13_lv_([np])mos\s+w=([0-9.]+)u\s+l=([0-9.]+)u} \
                $line -> drain type width length]} {
            continue
        }
        dict lappend stages [string tolower $drain]/$type [list [expr {double($width)}] [expr {double($length)}]]
    }
    set out {}
    foreach key [lsort [dict keys $stages]] {
        set devices [dict get $stages $key]
        lappend out $key [llength $devices] [lsort -unique $devices]
    }
    return $out
}

test detector-drawn "the detector inverter, DONE_N buffer and DONE driver are the devices of the detector netlist" -body {
    set drawn [stages [split [read_text [file join $root netlist detector.spice]] \n]]
    set sizes [column::defaults]
    set study {}
    foreach {name output} {detector det_y done done_n done_driver done} {
        lappend study {*}[split [string map [list " y a " " $output a "] \
            [column::inverter inv_$name [dict get $sizes $name]]] \n]
    }
    list [expr {[stages $study] eq $drawn}] $drawn
} -result {1 {det_y/n 6 {{3.0 0.13}} det_y/p 1 {{3.0 0.13}} done/n 1 {{1.0 0.13}} done/p 1 {{2.0 0.13}} done_n/n 2 {{3.0 0.13}} done_n/p 1 {{1.0 0.13}}}}

test replica-loop "the detector drives det_y, the DONE_N buffer done_n and the DONE driver the loaded port" -body {
    lrange [column::replica_rbl {} [lrepeat 16 vss] [lrepeat 16 one]] end-4 end
} -result {{xdetector rbl_rep det_y vdd vss inv_detector} {xdone_n det_y done_n vdd vss inv_done} {xdone_driver done_n done vdd vss inv_done_driver} {xload_done load_done done vdd vss sg13g2_inv_1} {cwire_done done vss 20f}}

test detector-trip "the detector's trip is taken on its inverter's output" -body {
    lsearch -inline [split [column::control [sim::corner tt] {} 3.2] \n] "meas dc trip_detector *"
} -result {meas dc trip_detector when v(det_y)=0.6 cross=1}

test port-load "a port takes one input of the load cell and its wire" -body {
    column::port_load {} or3 5
} -result {{xload_or3 load_or3 or3 vdd vss sg13g2_inv_1} {cwire_or3 or3 vss 5f}}

test port-load-outputs "every sense output of a full column carries a port load of the benches' wire" -body {
    set lines [split [column::tile {} {}] \n]
    list [llength [lsearch -all -regexp $lines {^xload_(or|nor|and|nand)\d+ }]] \
        [lsort -unique [lmap line [lsearch -all -inline -regexp $lines {^cwire_(or|nor|and|nand)}] {lindex $line 3}]]
} -result {16 5f}

test port-load-garbled "a wire that is not a number is refused" -body {
    column::port_load {} done 2O
} -returnCodes error -result {compute::port_load: wire of 2O fF on done is no capacitance}

test port-load-negative "a negative wire is refused" -body {
    column::port_load {} done -5
} -returnCodes error -result {compute::port_load: wire of -5 fF on done is no capacitance}

test periphery-library "the periphery reads the kit's standard-cell netlists, which hold the load cell" -body {
    set first [lindex [split [column::periphery [column::defaults]] \n] 0]
    regexp {^\.include (\S+)$} $first -> file
    list [file tail $file] [regexp -line {^\.subckt sg13g2_inv_1 } [read_text $file]]
} -result {sg13g2_stdcell.spice 1}

# Shared diffusion
test swap-sides "swapping moves drain figures to the source and back" -body {
    column::swap {ad=1p pd=2u as=3p ps=4u w=0.8u}
} -result {as=1p ps=2u ad=3p pd=4u w=0.8u}

test halve-drain "halving the drain halves ad and pd only" -body {
    set words [column::halve {ad=0.272p pd=2.28u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0} d]
    list [near [number [string range [lindex $words 0] 3 end]] 1.36e-13 1e-20] \
        [near [number [string range [lindex $words 1] 3 end]] 1.14e-6 1e-15] [lrange $words 2 end]
} -result {1 1 {as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0}}

test halve-source "halving the source halves as and ps only" -body {
    set words [column::halve {ad=0.272p pd=2.28u as=81f ps=1.34u w=0.8u l=0.13u} s]
    list [lrange $words 0 1] [near [number [string range [lindex $words 2] 3 end]] 4.05e-14 1e-20] \
        [near [number [string range [lindex $words 3] 3 end]] 6.7e-7 1e-15] [lrange $words 4 end]
} -result {{ad=0.272p pd=2.28u} 1 1 {w=0.8u l=0.13u}}

test halve-plain "a value without a scale letter is halved as it is" -body {
    set words [column::halve {ad=3e-13 pd=2e-6} d]
    list [near [number [string range [lindex $words 0] 3 end]] 1.5e-13 1e-20] \
        [near [number [string range [lindex $words 1] 3 end]] 1e-6 1e-15]
} -result {1 1}

# Cases of the data columns
test case-of "columns 0, 1 and 2 hold cases 00, 01 and 10 and the others 11" -body {
    lmap c {0 1 2 3 4 15} {column::case_of $c}
} -result {00 01 10 11 11 11}

test expected-00 "case 00 gives OR 0, NOR 1, AND 0, NAND 1" -body {
    reduce::expected 00
} -result {OR 0 NOR 1 AND 0 NAND 1}

test expected-01 "case 01 gives OR 1, NOR 0, AND 0, NAND 1" -body {
    reduce::expected 01
} -result {OR 1 NOR 0 AND 0 NAND 1}

test expected-10 "case 10 gives OR 1, NOR 0, AND 0, NAND 1" -body {
    reduce::expected 10
} -result {OR 1 NOR 0 AND 0 NAND 1}

test expected-11 "case 11 gives OR 1, NOR 0, AND 1, NAND 0" -body {
    reduce::expected 11
} -result {OR 1 NOR 0 AND 1 NAND 0}

# Settling from the waveforms
# settle.txt: time and value of v(rwl) v(or) v(nor) v(and) v(nand) at 0 to
# 0.5 ns, VDD 1.2 V, band 0.12 V. wrdata files hold no comment line.
# or: 0.6 V at 0.2 ns to 1.2 V at 0.3 ns, crosses 1.08 V at 0.28 ns
# nor: in, out at 0.2 ns, in at 0.3 ns, out at 0.4 ns (0.3 V), 0 V at
# 0.5 ns, crosses 0.12 V at 0.46 ns
# and: 1.2 V down to 0.2 V at the end; nand: 1.15 V or more throughout
# settle_width.txt has a line of 9 numbers, settle_word.txt a value abc
set names {v(rwl) v(or) v(nor) v(and) v(nand)}
set columns {OR v(or) NOR v(nor) AND v(and) NAND v(nand)}
proc settled {result} {
    lmap entry $result {
        lassign $entry case output time
        if {$time ne "never"} {
            set time [format %.6f $time]
        }
        list $case $output $time
    }
}

test settle-case-01 "case 01 settles its OR, comes back late on NOR, never has AND and always has NAND" -body {
    settled [column::settle [file join $cases settle.txt] $names [dict create 01 $columns] 1.2 1e-10]
} -result {{01 OR 0.180000} {01 NOR 0.360000} {01 AND never} {01 NAND 0.000000}}

test settle-interpolated "the OR output enters its band 0.18 ns after t_ref, to 1e-6 ns" -body {
    set result [column::settle [file join $cases settle.txt] $names [dict create 01 $columns] 1.2 1e-10]
    near [lindex $result 0 2] 0.18 1e-6
} -result 1

test settle-later-entry "an output that leaves its band and comes back settles on the later entry" -body {
    set result [column::settle [file join $cases settle.txt] $names [dict create 01 $columns] 1.2 1e-10]
    near [lindex $result 1 2] 0.36 1e-6
} -result 1

test settle-cases "each case is held to its own correct levels, in case and output order" -body {
    settled [column::settle [file join $cases settle.txt] $names [dict create 01 $columns 11 $columns] 1.2 1e-10]
} -result {{01 OR 0.180000} {01 NOR 0.360000} {01 AND never} {01 NAND 0.000000} {11 OR 0.180000} {11 NOR 0.360000} {11 AND never} {11 NAND never}}

test settle-before-ref "an output that enters its band before t_ref settles at 0" -body {
    lindex [column::settle [file join $cases settle.txt] $names [dict create 01 $columns] 1.2 3e-10] 0
} -result {01 OR 0.0}

test settle-width "a line of the wrong width is refused" -body {
    column::settle [file join $cases settle_width.txt] $names [dict create 01 $columns] 1.2 1e-10
} -returnCodes error -match glob -result "*holds 9 numbers for 5 vectors*"

test settle-word "a value that is not a number is refused" -body {
    column::settle [file join $cases settle_word.txt] $names [dict create 01 $columns] 1.2 1e-10
} -returnCodes error -match glob -result "*abc in*is not a number*"

test settle-missing "a missing waveform file is refused" -body {
    column::settle [file join $cases nokit.txt] $names [dict create 01 $columns] 1.2 1e-10
} -returnCodes error -match glob -result "*no waveform file*nokit.txt*"

test settle-unknown-vector "an output on a vector not in the names is refused" -body {
    column::settle [file join $cases settle.txt] $names \
        [dict create 01 {OR v(or) NOR v(nor) AND v(xor) NAND v(nand)}] 1.2 1e-10
} -returnCodes error -match glob -result "*has no vector v(xor)*"

# Sensing margins
# Column 0 (00): level 0.875, trips 0.625 and 0.375: 250 and 500 mV
# Column 1 (01): level 0.5, trips 0.6875 and 0.25: 187.5 and 250 mV
# Column 2 (10): level 0.4375, trips 0.5625 and 0.375: 125 and 62.5 mV
# Column 3 (11): level 0.125, trips 0.5 and 0.25: 375 and 125 mV
set values {
    level_0 0.875 trip_high_0 0.625 trip_low_0 0.375
    level_1 0.5 trip_high_1 0.6875 trip_low_1 0.25
    level_2 0.4375 trip_high_2 0.5625 trip_low_2 0.375
    level_3 0.125 trip_high_3 0.5 trip_low_3 0.25
}

test margins-own-trips "each case's margins are taken against its own column's trips" -body {
    operation::margins $values
} -result {{00 high 250.0} {00 low 500.0} {01 high 187.5} {01 low 250.0} {10 high 125.0} {10 low 62.5} {11 high 375.0} {11 low 125.0}}

test margins-wrong-side "a level on the wrong side of a trip gives a negative margin" -body {
    set wrong [dict merge $values {level_0 0.5 level_3 0.3125}]
    operation::margins $wrong
} -result {{00 high -125.0} {00 low 125.0} {01 high 187.5} {01 low 250.0} {10 high 125.0} {10 low 62.5} {11 high 187.5} {11 low -62.5}}

test margins-worst-own "the worst margin of the set is case 10's low margin" -body {
    reduce::margin [operation::margins $values]
} -result {62.5 10 low}

test margins-worst-first-column "the worst margin is found in the first column" -body {
    reduce::margin [operation::margins [dict merge $values {trip_low_0 0.84375}]]
} -result {31.25 00 low}

test margins-worst-last-column "the worst margin is found in the last column" -body {
    reduce::margin [operation::margins [dict merge $values {trip_high_3 0.15625}]]
} -result {31.25 11 high}

test margins-worst-negative "a case 10 level above its high trip is the worst margin" -body {
    reduce::margin [operation::margins [dict merge $values {level_2 0.6875}]]
} -result {-125.0 10 high}

# SL strap
test strap-order-one-end "one end keeps the data columns first and alternates the replica's ones and zeros" -body {
    column::strap_order {columns 3 pairs 2 placement one_end}
} -result {{data 0} {data 1} {data 2} {replica 0} {replica 2} {replica 1} {replica 3}}

test strap-order-near "replica_near puts the replica between the drivers and the data" -body {
    column::strap_order {columns 2 pairs 1 placement replica_near}
} -result {{replica 0} {replica 1} {data 0} {data 1}}

test strap-order-split "both_ends_split puts half the replica at each end" -body {
    column::strap_order {columns 2 pairs 2 placement both_ends_split}
} -result {{replica 0} {replica 2} {data 0} {data 1} {replica 1} {replica 3}}

test strap-order-unknown "an unknown placement is refused" -body {
    column::strap_order {placement middle}
} -returnCodes error -result {column::driver_ends: unknown placement middle}

# 0.1 ohm per square over a 5 um pitch is 0.5 ohm at 1 um, 0.125 ohm at 2 um on two metals
test strap-ohm "a segment is sheet times pitch over width and metals" -body {
    list [column::strap_ohm {strap_sheet 0.1 strap_width 1.0 strap_metals 1} 5.0] \
        [column::strap_ohm {strap_sheet 0.1 strap_width 2.0 strap_metals 2} 5.0]
} -result {0.5 0.125}

test strap-ohm-zero-width "a strap of no width is refused" -body {
    column::strap_ohm {strap_width 0} 5.0
} -returnCodes error -result {column::strap_ohm: strap_width must be a positive number, not 0}

test strap-ohm-pitch "the pitch is the drawn bitcell's width along the SL" -body {
    column::pitch_um
} -result 5.08

test source-line-both-ends "both ends share the driver and take half a segment each" -body {
    lassign [column::source_line {columns 1 pairs 1 placement both_ends strap_sheet 0.1 strap_width 1.0 strap_metals 1
        sl {4.0 0.13 1 16.0 0.13 1}} s sel 1.0] text nodes
    list [lsearch -all -inline -regexp [split $text \n] {^(rstrap|xsl|xn1)}] $nodes
} -result {{{xn1 y a vss vss sg13_lv_nmos w=8u l=0.13u ng=1} {rstraps_0 s_left s_0 0.254} {rstraps_1 s_0 s_1 0.508} {rstraps_2 s_1 s_2 0.508} {rstraps_right s_2 s_right 0.254} {xsl_left sel s_left vdd vss inv_sl_end} {xsl_right sel s_right vdd vss inv_sl_end}} {{data 0} s_0 {replica 0} s_1 {replica 1} s_2}}

test source-line-one-end "one end has one driver of the whole width and no right end" -body {
    lassign [column::source_line {columns 1 pairs 1 placement one_end sl {4.0 0.13 1 16.0 0.13 1}} s sel 1.0] text
    lsearch -all -inline -regexp [split $text \n] {^(rstraps_right|xsl|xn1)}
} -result {{xn1 y a vss vss sg13_lv_nmos w=16u l=0.13u ng=1} {xsl_left sel s_left vdd vss inv_sl_end}}

# Replica mean over its ones (replica 0 and 1 of pairs 2): (10 + 20) / 2 = 15 mV
test sl-difference-far-data "the data column farthest from the replica's mean is taken" -body {
    column::sl_difference {{data 0 5} {data 1 40} {replica 0 10} {replica 2 99} {replica 1 20} {replica 3 0}} 2
} -result {25.0 {data 1} 15.0}

test sl-difference-order "the worst data column is found whichever comes first" -body {
    column::sl_difference {{data 1 40} {data 0 5} {replica 0 10} {replica 1 20}} 2
} -result {25.0 {data 1} 15.0}

test sl-difference-below "a data column below the replica counts by its distance" -body {
    column::sl_difference {{data 0 2} {data 1 20} {replica 0 14} {replica 1 16}} 2
} -result {13.0 {data 0} 15.0}

test sl-difference-just-past "a difference just past 10 mV is given as found" -body {
    lindex [column::sl_difference {{data 0 25.01} {replica 0 15}} 1] 0
} -match glob -result {10.01*}

test sl-difference-zeros-only "a replica without columns storing ones is refused" -body {
    column::sl_difference {{data 0 5} {replica 1 10}} 1
} -returnCodes error -result {column::sl_difference: the entries need data columns and replica columns storing ones}

test sl-difference-garbled "an SL that is not a number is refused" -body {
    column::sl_difference {{data 0 5} {replica 0 abc}} 1
} -returnCodes error -result {column::sl_difference: the SL of replica 0 is not a number: abc}

test sl-difference-short "an entry of two elements is refused" -body {
    column::sl_difference {{data 0} {replica 0 1}} 1
} -returnCodes error -result {column::sl_difference: entry {data 0} is not three elements}

# Three columns of 2, 0 and 1 stacks at 100 uA, 1 ohm segments:
# segment 1 carries 0 + 1 stacks, segment 2 carries 1 stack, 0.1 + 0.1 = 0.2 mV
test strap-drop-hand "each segment carries the columns beyond it" -body {
    column::strap_drop_mv 1.0 {2 0 1} 100.0
} -match glob -result {0.2*}

test strap-drop-uniform "a uniform strap of N columns drops I R N (N - 1) / 2" -body {
    near [column::strap_drop_mv 0.5 {1 1 1 1 1} 200.0] 1.0
} -result 1

test strap-drop-one-column "a strap of one column is refused" -body {
    column::strap_drop_mv 1.0 {2} 100.0
} -returnCodes error -result {column::strap_drop_mv: a strap needs at least two columns}

test strap-drop-garbled "a count that is not a number is refused" -body {
    column::strap_drop_mv 1.0 {2 x} 100.0
} -returnCodes error -result {column::strap_drop_mv: x is not a number of at least 0}

# Inverter fingers
test inverter-fingers "each stacked device is drawn as its fingers in parallel" -body {
    lrange [split [column::inverter inv {4.0 0.13 1 0.3 1.0 2 2 1}] \n] 1 end-1
} -result {{xp1_1 y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1} {xp1_2 y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1} {xn1 y a n1 vss sg13_lv_nmos w=0.3u l=1.0u ng=1} {xn2 n1 a vss vss sg13_lv_nmos w=0.3u l=1.0u ng=1}}

test inverter-no-fingers "sizes without fingers give one device each" -body {
    lrange [split [column::inverter inv {1.0 0.13 1 24.0 0.13 1}] \n] 1 end-1
} -result {{xp1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1} {xn1 y a vss vss sg13_lv_nmos w=24u l=0.13u ng=1}}

test inverter-zero-fingers "a finger count of 0 is refused" -body {
    column::inverter inv {1.0 0.13 1 24.0 0.13 1 1 0}
} -returnCodes error -result {column::inverter: inv has 0 nfet fingers}

test source-line-fingers "each driver end takes its share of the fingers" -body {
    lassign [column::source_line {columns 1 pairs 1 placement both_ends sl {4.0 0.13 1 64.0 0.13 1 4 8}} s sel 1.0] text
    llength [lsearch -all -regexp [split $text \n] {^xn1_\d+ y a vss vss sg13_lv_nmos w=8u}]
} -result 4

cleanupTests
