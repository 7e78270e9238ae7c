# Guard ring drawn alone

package require tcltest 2
namespace import tcltest::*
tcltest::configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set outdir [file join $root build tests guard_ring]
file mkdir $outdir
foreach file {rules.tcl magic.tcl fet.tcl cells/guard_ring.tcl} {
    source [file join $root layout $file]
}

# Draw a sample ring in batch Magic and keep its GDS under the case's name
# Returns the exit code, the Magic DRC count (or empty) and the output
proc build {name params} {
    global root magicrc outdir
    puts "guard_ring.test: drawing $name in Magic"
    set status 0
    if {[catch {exec magic -dnull -noconsole -rcfile $magicrc \
                    [file join $root layout build.tcl] guard_ring_sample $outdir $params \
                    </dev/null 2>@1} output]} {
        set status 1
    }
    set count {}
    regexp {Magic DRC errors (\d+)} $output -> count
    if {$status == 0} {
        file rename -force [file join $outdir guard_ring_sample.gds] [file join $outdir $name.gds]
    }
    return [list $status $count $output]
}

# Read the ring layers and contacts of a GDS file as a dict
# Each of activ, psd and metal1 holds polygons, holes, box and hole, and
# contacts holds a list of boxes.
proc shapes {file} {
    global root
    set output [exec $::env(PYTHON_EXE) [file join $root tests ring_shapes.py] $file 2>@1]
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^layer (\S+) (.*)$} $line -> name fields]} {
            dict set found $name [dict create polygons [lindex $fields 1] holes [lindex $fields 3] \
                box [lrange $fields 5 8] hole [lrange $fields 10 13]]
        } elseif {[regexp {^contacts ?(.*)$} $line -> numbers]} {
            set boxes {}
            foreach {x0 y0 x1 y1} $numbers {
                lappend boxes [list $x0 $y0 $x1 $y1]
            }
            dict set found contacts $boxes
        }
    }
    foreach key {activ psd metal1 contacts} {
        if {![dict exists $found $key]} {
            error "ring_shapes.py printed no $key line for $file"
        }
    }
    return $found
}

# Outer and inner boxes that the sizes ask for, grown by a margin
proc expected {params {margin 0}} {
    set p [dict merge [guard_ring::defaults] $params]
    dict with p {}
    set in [expr {$clearance - $margin}]
    set out [expr {$clearance + $ring_width + $margin}]
    return [list \
        [list [expr {-$out}] [expr {-$out}] [expr {$inner_width + $out}] [expr {$inner_height + $out}]] \
        [list [expr {-$in}] [expr {-$in}] [expr {$inner_width + $in}] [expr {$inner_height + $in}]]]
}

# Sort contacts onto the four sides and check their pitch
# Returns the count on each side's line with its corners (bottom, top, left,
# right), the count on no line, the count not 160 nm square and the count of
# lines or gaps out of place. A line must end in the corners, with its inner
# gaps one pitch and its end gaps from one pitch to under two.
proc contact_lines {params contacts} {
    set p [dict merge [guard_ring::defaults] $params]
    dict with p {}
    set offset [expr {$ring_width / 2 / 5 * 5}]
    set x_left [expr {-$clearance - $ring_width + $offset}]
    set x_right [expr {$inner_width + $clearance + $offset}]
    set y_bottom [expr {-$clearance - $ring_width + $offset}]
    set y_top [expr {$inner_height + $clearance + $offset}]
    set lines [list bottom {} top {} left [list $y_bottom $y_top] right [list $y_bottom $y_top]]
    set ends [list bottom [list $x_left $x_right] top [list $x_left $x_right] \
        left [list $y_bottom $y_top] right [list $y_bottom $y_top]]
    set stray 0
    set misshapen 0
    foreach contact $contacts {
        lassign $contact x0 y0 x1 y1
        if {$x1 - $x0 != 160 || $y1 - $y0 != 160} {
            incr misshapen
        }
        set x [expr {($x0 + $x1) / 2}]
        set y [expr {($y0 + $y1) / 2}]
        if {$y == $y_bottom} {
            dict lappend lines bottom $x
        } elseif {$y == $y_top} {
            dict lappend lines top $x
        } elseif {$x == $x_left} {
            dict lappend lines left $y
        } elseif {$x == $x_right} {
            dict lappend lines right $y
        } else {
            incr stray
        }
    }
    set misplaced 0
    set counts {}
    dict for {side centres} $lines {
        set centres [lsort -integer $centres]
        lappend counts [llength $centres]
        if {[list [lindex $centres 0] [lindex $centres end]] ne [dict get $ends $side]} {
            incr misplaced
        }
        set last [expr {[llength $centres] - 1}]
        for {set i 1} {$i <= $last} {incr i} {
            set gap [expr {[lindex $centres $i] - [lindex $centres [expr {$i - 1}]]}]
            if {$i == 1 || $i == $last} {
                set fits [expr {$last == 1 || ($gap >= $contact_pitch && $gap < 2 * $contact_pitch)}]
            } else {
                set fits [expr {$gap == $contact_pitch}]
            }
            if {!$fits} {
                incr misplaced
            }
        }
    }
    return [list $counts $stray $misshapen $misplaced]
}

# Rings drawn in Magic
set cases {
    default {}
    narrowest {ring_width 300 contact_pitch 340}
    odd {inner_width 1235 inner_height 965 clearance 0 ring_width 305 contact_pitch 345}
}

foreach {name params} $cases {
    test drc-$name "the $name ring is clean in Magic's rules" -body {
        lrange [build $name $params] 0 1
    } -result {0 0}

    test boxes-$name "the $name ring's Activ, Metal1 and pSD edges are where its sizes put them" -body {
        set found [shapes [file join $outdir $name.gds]]
        set result {}
        foreach layer {activ metal1 psd} margin {0 0 30} {
            lassign [expected $params $margin] outer inner
            lappend result [expr {[dict get $found $layer box] eq $outer}] \
                [expr {[dict get $found $layer hole] eq $inner}]
        }
        set result
    } -result {1 1 1 1 1 1}

    test closed-$name "the $name ring is one closed polygon on Activ, Metal1 and pSD" -body {
        set found [shapes [file join $outdir $name.gds]]
        lmap layer {activ metal1 psd} {
            list [dict get $found $layer polygons] [dict get $found $layer holes]
        }
    } -result {{1 1} {1 1} {1 1}}

    test pitch-$name "the $name ring's contacts lie on its four lines at its pitch, with one in each corner" -body {
        set found [shapes [file join $outdir $name.gds]]
        lrange [contact_lines $params [dict get $found contacts]] 1 end
    } -result {0 0 0}
}

test drc-full "the rings and the rings at the LU.d1 limits are clean in Magic's full rules, latch-up included" -body {
    set script [file join $outdir full.tcl]
    set channel [open $script w]
    puts $channel [string map [list @ROOT@ $root @CASES@ [list [dict values $cases]]] {
        foreach file {rules.tcl magic.tcl fet.tcl cells/guard_ring.tcl} {
            source [file join @ROOT@ layout $file]
        }
        set limits {{inner_width 6040 ring_width 12160} {inner_width 10760 contact_pitch 6100}}
        set n 0
        foreach params [concat @CASES@ $limits] {
            drc off
            cellname rename (UNNAMED) full$n
            load full$n
            guard_ring::draw $params
            select top cell
            drc style drc(full)
            drc on
            drc check
            drc catchup
            puts "full: [drc list count total] errors"
            incr n
        }
        quit -noprompt
    }]
    close $channel
    puts "guard_ring.test: checking five rings in Magic's full rules"
    set output [exec magic -dnull -noconsole -rcfile $magicrc $script </dev/null 2>@1]
    regexp -all -inline -line {^full: \d+ errors$} $output
} -result {{full: 0 errors} {full: 0 errors} {full: 0 errors} {full: 0 errors} {full: 0 errors}}

test pitch-counts "the default ring's bottom and top lines hold 19 contacts and its left and right lines 14" -body {
    lindex [contact_lines {} [dict get [shapes [file join $outdir default.gds]] contacts]] 0
} -result {19 19 14 14}

test pitch-shifted "contacts one grid step off the pitch are found" -body {
    set contacts [dict get [shapes [file join $outdir default.gds]] contacts]
    lassign [lindex $contacts 3] x0 y0 x1 y1
    lset contacts 3 [list [expr {$x0 + 5}] $y0 [expr {$x1 + 5}] $y1]
    lassign [contact_lines {} $contacts] counts stray misshapen misplaced
    expr {$stray + $misplaced > 0}
} -result 1

test refused-in-magic "a refused size stops the drawing in Magic with its message" -body {
    lassign [build refused {ring_width 295}] status count output
    list $status [regexp {drawing guard_ring_sample failed: guard_ring::draw: ring_width 295 nm} $output]
} -result {1 1}

test garbled-in-magic "sizes that are not a dict stop the drawing in Magic" -body {
    lassign [build garbled {ring_width}] status count output
    list $status [regexp {the parameters are not a dict} $output]
} -result {1 1}

# Reading the GDS
test shapes-open "a ring with a gap cut in its bottom side has no hole" -body {
    set script [file join $outdir open.tcl]
    set channel [open $script w]
    puts $channel [string map [list @ROOT@ $root @OUT@ $outdir] {
        foreach file {rules.tcl magic.tcl fet.tcl cells/guard_ring.tcl} {
            source [file join @ROOT@ layout $file]
        }
        drc off
        cellname rename (UNNAMED) open
        load open
        guard_ring::draw {}
        draw::setbox 2000 -900 2500 -500
        erase
        gds write [file join @OUT@ open.gds]
        quit -noprompt
    }]
    close $channel
    puts "guard_ring.test: drawing open in Magic"
    exec magic -dnull -noconsole -rcfile $magicrc $script </dev/null 2>@1
    set found [shapes [file join $outdir open.gds]]
    lmap layer {activ metal1} {
        list [dict get $found $layer polygons] [dict get $found $layer holes] [dict get $found $layer hole]
    }
} -result {{1 0 none} {1 0 none}}

test shapes-missing "a missing GDS file fails the reading" -body {
    shapes [file join $outdir nokit.gds]
} -returnCodes error -match glob -result "*nokit.gds*"

test shapes-garbled "a file that is not GDS fails the reading" -body {
    set file [file join $outdir garbled.gds]
    set channel [open $file w]
    puts $channel "not a layout"
    close $channel
    shapes $file
} -returnCodes error -match glob -result "*garbled.gds*"

# Sizes refused before drawing
test narrow-ring "a ring one grid step too narrow for one contact is refused" -body {
    guard_ring::plan {ring_width 295}
} -returnCodes error -result {guard_ring::draw: ring_width 295 nm is under 300 nm, one contact (Cnt.a) with its Activ enclosure (Cnt.c) and Metal1 endcap (M1.c1) on both sides}

test narrowest-ring "a ring just wide enough for one contact is planned" -body {
    dict get [lindex [guard_ring::plan {ring_width 300}] 1] outer
} -result {-800 -800 6800 4800}

test close-pitch "a contact pitch one grid step under the contact width plus space is refused" -body {
    guard_ring::plan {contact_pitch 335}
} -returnCodes error -result {guard_ring::draw: contact_pitch 335 nm is under 340 nm, the contact width (Cnt.a) plus the contact space (Cnt.b)}

test off-grid-width "an inner width off the 5 nm grid is refused" -body {
    guard_ring::plan {inner_width 6002}
} -returnCodes error -result {guard_ring::draw: inner_width 6002 nm is off the 5 nm grid}

test off-grid-clearance "a clearance off the 5 nm grid is refused" -body {
    guard_ring::plan {clearance 502}
} -returnCodes error -result {guard_ring::draw: clearance 502 nm is off the 5 nm grid}

test off-grid-pitch "a contact pitch off the 5 nm grid is refused" -body {
    guard_ring::plan {contact_pitch 401}
} -returnCodes error -result {guard_ring::draw: contact_pitch 401 nm is off the 5 nm grid}

test zero-width "an inner width of 0 is refused" -body {
    guard_ring::plan {inner_width 0}
} -returnCodes error -result {guard_ring::draw: inner_width 0 nm is not positive}

test negative-height "a negative inner height is refused" -body {
    guard_ring::plan {inner_height -5}
} -returnCodes error -result {guard_ring::draw: inner_height -5 nm is not positive}

test negative-clearance "a negative clearance is refused" -body {
    guard_ring::plan {clearance -5}
} -returnCodes error -result {guard_ring::draw: clearance -5 nm is negative}

test narrow-hole "a hole under the pSD space is refused" -body {
    guard_ring::plan {inner_width 365 clearance 0}
} -returnCodes error -result {guard_ring::draw: the pSD hole of 305 by 3940 nm is under the pSD space (pSD.b) of 310 nm}

test narrowest-hole "a hole of exactly the pSD space is planned" -body {
    dict get [lindex [guard_ring::plan {inner_width 370 clearance 0}] 1] inner
} -result {0 0 370 4000}

test small-hole "a hole under the minimum pSD enclosed area is refused" -body {
    guard_ring::plan {inner_width 500 inner_height 500 clearance 0}
} -returnCodes error -result {guard_ring::draw: the pSD hole of 440 by 440 nm is under the minimum pSD enclosed area (pSD.l) of 250000 nm2}

test far-contact "a ring so wide that its edge is 6005 nm from the contacts is refused" -body {
    guard_ring::plan {inner_width 6030 ring_width 12170}
} -returnCodes error -result {guard_ring::draw: a ring 12170 nm wide with contact_pitch 400 nm leaves tie diffusion 6005 nm from a contact, over the 6000 nm of LU.d1}

test far-contact-limit "a ring whose edge is 6000 nm from the contacts is planned" -body {
    dict get [lindex [guard_ring::plan {inner_width 6040 ring_width 12160}] 1] outer
} -result {-12660 -12660 18700 16660}

test far-gap "corner contacts 12170 nm apart, 6005 nm from the middle of the side, are refused" -body {
    guard_ring::plan {inner_width 10770 contact_pitch 6100}
} -returnCodes error -result {guard_ring::draw: a ring 400 nm wide with contact_pitch 6100 nm leaves tie diffusion 6005 nm from a contact, over the 6000 nm of LU.d1}

test far-gap-limit "corner contacts 12160 nm apart are planned" -body {
    dict get [lindex [guard_ring::plan {inner_width 10760 contact_pitch 6100}] 1] outer
} -result {-900 -900 11660 4900}

# Centres of the left line of a planned ring
proc left_line {params} {
    set shapes [lindex [guard_ring::plan $params] 0]
    set centres {}
    foreach shape [lsearch -all -inline -index 0 $shapes psc] {
        lassign $shape - x0 y0
        if {$x0 == -780} {
            lappend centres [expr {$y0 + 80}]
        }
    }
    lsort -integer $centres
}

test short-side "a pitch over half the side leaves only the corner contacts on it" -body {
    left_line {contact_pitch 2705}
} -result {-700 4700}

test short-side-limit "a pitch of half the side puts one contact in its middle" -body {
    left_line {contact_pitch 2700}
} -result {-700 2000 4700}

test not-a-number "a size that is not a number is refused" -body {
    guard_ring::plan {ring_width wide}
} -returnCodes error -result {guard_ring::draw: ring_width wide is not a whole number of nanometres}

test garbled "sizes that are not a dict are refused" -body {
    guard_ring::plan {ring_width}
} -returnCodes error -result {guard_ring::draw: the parameters are not a dict: ring_width}

test missing "a drawing without its sizes is refused" -body {
    guard_ring::draw
} -returnCodes error -result {wrong # args: should be "guard_ring::draw params"}

test unknown-key "an unknown size is refused" -body {
    guard_ring::plan {width 400}
} -returnCodes error -result {guard_ring::draw: unknown parameter width}

# Plans without Magic
test plan-terminals "the plan returns the outer and inner edges and the four Metal1 sides" -body {
    set t [lindex [guard_ring::plan {inner_width 2000 inner_height 1000 clearance 200 ring_width 300}] 1]
    list [dict get $t outer] [dict get $t inner] [dict get $t metal]
} -result {{-500 -500 2500 1500} {-200 -200 2200 1200} {{-500 -500 2500 -200} {-500 1200 2500 1500} {-500 -200 -200 1200} {2200 -200 2500 1200}}}

test plan-label "only a ring asked for a label places it, on the bottom Metal1 clear of the contacts" -body {
    set with [dict get [lindex [guard_ring::plan {label 1}] 1] label]
    set without [dict get [lindex [guard_ring::plan {}] 1] label]
    list $with $without
} -result {{3000 -560} {}}

cleanupTests
