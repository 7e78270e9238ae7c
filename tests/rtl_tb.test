# Row controller testbench

package require tcltest 2
namespace import tcltest::*
tcltest::configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
set outdir [file join $root build tests rtl_tb]
set faults [file join $root tests faults rtl]
file delete -force $outdir
file mkdir $outdir

# Copy the RTL and its testbench into a folder of the case's name
proc copy_rtl {name} {
    global root outdir
    set folder [file join $outdir $name]
    file mkdir $folder
    foreach file {row_controller.v row_controller_tb.v} {
        file copy [file join $root rtl $file] $folder
    }
    return $folder
}

# Apply one planted fault to a copy, exactly as the patch was written
proc plant {folder fault} {
    global faults
    puts "rtl_tb.test: applying $fault.patch"
    exec patch --batch --fuzz=0 --no-backup-if-mismatch --quiet \
        [file join $folder row_controller.v] [file join $faults $fault.patch]
}

# Swap one exact piece of text of a copied file for another
proc edit {folder file from to} {
    set path [file join $folder $file]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "rtl_tb.test: $file holds no \"$from\""
    }
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}

# Run make rtl-test on a copy, with another PATH if one is given
# Returns the exit status, the error count that the bench printed (none if it printed
# none) and the output.
proc bench {name folder {path {}}} {
    global root outdir
    puts "rtl_tb.test: running make rtl-test on $name"
    if {$path eq ""} {
        set path $::env(PATH)
    }
    set status 0
    if {[catch {exec env PATH=$path [auto_execok make] -C $root --no-print-directory rtl-test \
                    RTL_DIR=$folder RTL_BUILD=[file join $outdir $name build] </dev/null 2>@1} \
             output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set count none
    foreach line [split $output \n] {
        regexp {^row_controller_tb: (\d+) errors$} $line -> count
    }
    return [list $status $count $output]
}

test clean "the unchanged RTL passes the bench with a count of zero errors" -body {
    lassign [bench clean [copy_rtl clean]] status count output
    list $status $count [regexp -line {^row_controller_tb: [1-9]\d* checks$} $output]
} -result {0 0 1}

test sync-flop-removed "a synchroniser with one flip-flop fails the bench" -body {
    set folder [copy_rtl sync_flop_removed]
    plant $folder sync_flop_removed
    lassign [bench sync_flop_removed $folder] status count output
    list [expr {$status != 0}] [expr {$count ne "none" && $count > 0}] \
        [regexp {ERROR sl16x16 DONE offsets from the clock edge} $output]
} -result {1 1 1}

test timeout-without-sync "a timeout limit without the synchroniser's clocks fails the bench" -body {
    set folder [copy_rtl timeout_without_sync]
    plant $folder timeout_without_sync
    lassign [bench timeout_without_sync $folder] status count output
    list [expr {$status != 0}] [expr {$count ne "none" && $count > 0}] \
        [regexp {ERROR sl16x16 DONE offsets from the clock edge at \d+ ps: timeout is} $output]
} -result {1 1 1}

test sl-sel-idle-inverted "SL_SEL high in idle fails the bench" -body {
    set folder [copy_rtl sl_sel_idle_inverted]
    plant $folder sl_sel_idle_inverted
    lassign [bench sl_sel_idle_inverted $folder] status count output
    list [expr {$status != 0}] [expr {$count ne "none" && $count > 0}] \
        [regexp {ERROR sl16x16 reset and idle levels at 1 ps: SL_SEL is} $output]
} -result {1 1 1}

test rtl-missing "a folder without the RTL fails and names the file" -body {
    set folder [copy_rtl rtl_missing]
    file delete [file join $folder row_controller.v]
    lassign [bench rtl_missing $folder] status count output
    list [expr {$status != 0}] $count [regexp {row_controller.v is missing} $output]
} -result {1 none 1}

test rtl-garbled "RTL cut off in the middle fails to compile" -body {
    set folder [copy_rtl rtl_garbled]
    edit $folder row_controller.v "            endcase" ""
    lassign [bench rtl_garbled $folder] status count output
    list [expr {$status != 0}] $count [regexp {iverilog failed} $output]
} -result {1 none 1}

test count-nonzero "a bench that reports errors but ends with status 0 fails on its count" -body {
    set folder [copy_rtl count_nonzero]
    plant $folder sl_sel_idle_inverted
    edit $folder row_controller_tb.v {$fatal(1, "row_controller_tb: failed");} {$finish(0);}
    lassign [bench count_nonzero $folder] status count output
    list [expr {$status != 0}] [expr {$count ne "none" && $count > 0}] \
        [regexp {the row controller testbench found \d+ errors} $output]
} -result {1 1 1}

test count-missing "a bench that prints no error count fails" -body {
    set folder [copy_rtl count_missing]
    edit $folder row_controller_tb.v {$display("row_controller_tb: %0d errors", errors);} {}
    lassign [bench count_missing $folder] status count output
    list [expr {$status != 0}] $count [regexp {printed no error count} $output]
} -result {1 none 1}

test tools-missing "make rtl-test without Icarus on PATH fails and names the tool" -body {
    set folder [copy_rtl tools_missing]
    set empty [file join $outdir tools_missing empty_bin]
    file mkdir $empty
    lassign [bench tools_missing $folder $empty] status count output
    list [expr {$status != 0}] $count [regexp {iverilog is not on PATH} $output]
} -result {1 none 1}

cleanupTests
