# Density fill

package require tcltest 2
namespace import tcltest::*
tcltest::configure -verbose {pass error}
set root [file dirname [file normalize [info script]]]
set root [file dirname $root]
set outdir [file join $root build tests fill]
file delete -force $outdir
file mkdir $outdir

# Write a case with a prBoundary frame and boxes, all in nanometres
proc case {name width height boxes} {
    global root outdir
    puts "fill.test: building case $name"
    exec $::env(PYTHON_EXE) [file join $root tests fill_case.py] [file join $outdir $name.gds] \
        $width $height {*}$boxes
}

# Fill a case into NAME_filled.gds
# Returns the exit code and the printed text, standard error included.
proc fill {name {input {}}} {
    global root outdir
    if {$input eq ""} {
        set input [file join $outdir $name.gds]
    }
    puts "fill.test: filling $name"
    set status 0
    if {[catch {exec $::env(PYTHON_EXE) [file join $root layout fill.py] $input \
                    [file join $outdir ${name}_filled.gds] 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

# Measure one filler layer of a filled case against drawn layers
# Returns a dict with count, width, widest, space, density and edge, and a
# key gap_LAYER and edges_LAYER and inside_LAYER for each drawn layer.
proc shapes {name filler {drawn {}}} {
    global root outdir
    set output [exec $::env(PYTHON_EXE) [file join $root tests fill_shapes.py] \
                    [file join $outdir ${name}_filled.gds] $filler {*}$drawn]
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^filler \S+ (.*)$} $line -> fields]} {
            set found [dict merge $found $fields]
        } elseif {[regexp {^gap (\S+) (\S+) edges (\S+)(?: inside (\S+))?$} $line -> layer gap edges inside]} {
            dict set found gap_$layer $gap
            dict set found edges_$layer $edges
            dict set found inside_$layer $inside
        }
    }
    if {![dict exists $found count]} {
        error "fill_shapes.py printed no filler line for $name"
    }
    return $found
}

# Printed densities of each layer as a dict of {before after low high} in percent
proc printed {output} {
    set found {}
    foreach {- layer before after low high} [regexp -all -inline -line \
            {^fill.py: (\w+) before ([\d.]+)% after ([\d.]+)% range ([\d.]+)% to ([\d.]+%|none)} $output] {
        dict set found $layer [list $before $after $low [string trimright $high %]]
    }
    return $found
}

# Cases in a 40 um frame with one drawn square
set square {15000 15000 25000 25000}
set wide {10000 10000 30000 30000}
foreach {name layer box} [list activ 1/0 $square gatpoly 5/0 $square nwell 31/0 $wide \
                              metal1 8/0 $square topmetal1 126/0 $square] {
    case square_$name 40000 40000 [list $layer {*}$box]
    set results($name) [fill square_$name]
}

test square-passes "every square case fills each layer into the kit's range" -body {
    lmap name {activ gatpoly nwell metal1 topmetal1} {
        lindex $results($name) 0
    }
} -result {0 0 0 0 0}

test square-printed "every layer's density is printed before and after with the kit's range" -body {
    set figures [printed [lindex $results(activ) 1]]
    list [dict keys $figures] [lrange [dict get $figures Activ] 2 3] [lrange [dict get $figures GatPoly] 2 3] \
        [lrange [dict get $figures Metal3] 2 3] [lrange [dict get $figures TopMetal2] 2 3]
} -result {{Activ GatPoly Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2} {35.00 55.00} {15.00 none} {35.00 60.00} {25.00 70.00}}

test square-density "the printed gain of each filler is the density measured in the filled layout" -body {
    set figures [printed [lindex $results(activ) 1]]
    set result {}
    foreach {layer filler} {Activ 1/22 GatPoly 5/22 Metal1 8/22 Metal5 67/22 TopMetal1 126/22} {
        lassign [dict get $figures $layer] before after
        set measured [expr {[dict get [shapes square_activ $filler] density] * 100}]
        lappend result [expr {abs($after - $before - $measured) < 0.01}]
    }
    set result
} -result {1 1 1 1 1}

test square-extent "fill keeps the layout's box" -body {
    set output [exec $::env(PYTHON_EXE) [file join $root tests common_box.py] \
                    [file join $outdir square_activ.gds] [file join $outdir square_activ_filled.gds]]
    regexp -line {^box a (.*)$} $output -> before
    regexp -line {^box b (.*)$} $output -> after
    list $before $after
} -result {{0 0 40000 40000} {0 0 40000 40000}}

# Least distances, which the grid reaches only where it meets the free region's edge
proc at_least {distance least} {
    expr {[string is integer -strict $distance] && $distance >= $least}
}

test space-activ "Activ:filler keeps 420 nm from drawn Activ and GatPoly:filler 1100 nm" -body {
    list [at_least [dict get [shapes square_activ 1/22 1/0] gap_1/0] 420] \
        [at_least [dict get [shapes square_activ 5/22 1/0] gap_1/0] 1100]
} -result {1 1}

test space-gatpoly "Activ:filler and GatPoly:filler keep 1100 nm from drawn GatPoly" -body {
    list [at_least [dict get [shapes square_gatpoly 1/22 5/0] gap_5/0] 1100] \
        [at_least [dict get [shapes square_gatpoly 5/22 5/0] gap_5/0] 1100]
} -result {1 1}

test space-fillers "GatPoly:filler keeps 1100 nm from Activ:filler in every square case" -body {
    lmap name {activ gatpoly nwell metal1 topmetal1} {
        at_least [dict get [shapes square_$name 5/22 1/22] gap_1/22] 1100
    }
} -result {1 1 1 1 1}

test space-nwell "fillers lie in and out of NWell, 1000 and 1100 nm from its edges" -body {
    set activ [shapes square_nwell 1/22 31/0]
    set poly [shapes square_nwell 5/22 31/0]
    list [at_least [dict get $activ edges_31/0] 1000] [dict get $activ inside_31/0] \
        [at_least [dict get $poly edges_31/0] 1100] [dict get $poly inside_31/0]
} -result {1 1 1 1}

test space-metal "Metal1:filler keeps 420 nm from drawn Metal1" -body {
    at_least [dict get [shapes square_metal1 8/22 8/0] gap_8/0] 420
} -result 1

test space-topmetal "TopMetal1:filler keeps 3000 nm from drawn TopMetal1" -body {
    at_least [dict get [shapes square_topmetal1 126/22 126/0] gap_126/0] 3000
} -result 1

test space-short "a gap one grid step under the space is found" -body {
    list [at_least 419 420] [at_least 420 420] [at_least far 420]
} -result {0 1 0}

# Filler sizes against the kit's least and greatest widths, spaces and edge margins
# The Activ and metal values are those of the SG13G2 Layout Rules, which fill.py lays over the json files'.
set limits {
    1/22 1000 5000 420 1100
    5/22 700 5000 800 1100
    8/22 1000 5000 420 420
    30/22 1000 5000 420 420
    67/22 1000 5000 420 420
    126/22 5000 10000 3000 3000
    134/22 5000 10000 3000 3000
}
foreach name {activ nwell metal1} {
    test sizes-$name "fillers of the $name square case keep the kit's widths and spaces and stay off the frame's edge" -body {
        set result {}
        foreach {filler least most space margin} $limits {
            set found [shapes square_$name $filler]
            lappend result [expr {[dict get $found count] > 0 && [dict get $found width] >= $least
                && [dict get $found widest] <= $most && [dict get $found space] >= $space
                && [dict get $found edge] >= $margin}]
        }
        set result
    } -result {1 1 1 1 1 1 1}
}

# A strip beside a TRANS square, which Metal1:filler keeps 1000 nm from
# The strip is 2420 nm wide: the space, a 1000 nm filler and the 420 nm edge margin.
test strip-fits "a strip just wide enough takes one column of 1000 nm Metal1 filler 1000 nm from TRANS" -body {
    case strip_fits 20000 20000 {26/0 0 0 17580 20000}
    fill strip_fits
    set found [shapes strip_fits 8/22 26/0]
    list [expr {[dict get $found count] > 0}] [dict get $found width] [dict get $found edge] [dict get $found gap_26/0]
} -result {1 1000 420 1000}

test strip-short "a strip one grid step too narrow takes no Metal1 filler" -body {
    case strip_short 20000 20000 {26/0 0 0 17585 20000}
    lassign [fill strip_short] status output
    list $status [regexp -line {^fill.py: Metal1 before 0.00% after 0.00% .*, no filler$} $output] \
        [dict get [shapes strip_short 8/22] count]
} -result {1 1 0}

# Densities that the fill cannot mend
test activ-short "a layout under GatPoly everywhere cannot reach 35% Activ and fails naming Activ" -body {
    case activ_short 30000 30000 {5/0 0 0 30000 30000}
    lassign [fill activ_short] status output
    list $status [regexp -line {^fill.py: Activ density 0.00% after fill is under the kit's minimum of 35.00%$} $output]
} -result {1 1}

test metal-over "Metal1 drawn over 60.5% of the frame fails naming Metal1" -body {
    case metal_over 20000 20000 {8/0 0 0 12100 20000}
    lassign [fill metal_over] status output
    list $status [regexp -line {^fill.py: Metal1 density 60.50% after fill is over the kit's maximum of 60.00%$} $output]
} -result {1 1}

test metal-under "Metal1 drawn over 59.5% of the frame takes no filler and passes" -body {
    case metal_under 20000 20000 {8/0 0 0 11900 20000}
    lassign [fill metal_under] status output
    list [regexp -line {^fill.py: Metal1 before 59.50% after 59.50% .*, no filler$} $output] \
        [regexp {Metal1 density} $output]
} -result {1 0}

# Inputs that cannot be filled
test missing-input "a missing input fails naming it" -body {
    lassign [fill missing [file join $outdir nokit.gds]] status output
    list $status [regexp {nokit.gds does not exist} $output]
} -result {1 1}

test garbled-input "a file that is not GDS fails" -body {
    set file [file join $outdir garbled.gds]
    set channel [open $file w]
    puts $channel "not a layout"
    close $channel
    lassign [fill garbled $file] status output
    list $status [regexp {cannot read .*garbled.gds} $output] [file exists [file join $outdir garbled_filled.gds]]
} -result {1 1 0}

test two-tops "a layout with two top cells fails" -body {
    case two_tops 20000 20000 {top 0 0 1000 1000}
    lassign [fill two_tops] status output
    list $status [regexp {has 2 top cells, and fill needs exactly one} $output]
} -result {1 1}

test usage "a call without an output fails with the usage" -body {
    set status [catch {exec $::env(PYTHON_EXE) [file join $root layout fill.py] \
                           [file join $outdir square_activ.gds] 2>@1} output]
    list $status [regexp {usage IN.gds OUT.gds} $output]
} -result {1 1}

cleanupTests
