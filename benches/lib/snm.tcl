# Hold SNM of the bitcell

namespace eval snm {}

# Bench settings
# Each hold level is a fraction of VDD on the port of that name. RWL is held
# at VDD, as the controller holds it in idle, so the read stack loads Q only
# through the gate of MN5.
proc snm::defaults {} {
    return {
        cell bitcell_sl
        step_mv 0.5
        inputs {snm_in1 snm_in2}
        levels {WBL 1 WBLB 1 WWL 0 RBL 1 RWL 1 SL 1 VDD 1 VSS 0}
        harmless {
            {Note: No compatibility mode selected!}
            {Using SPARSE 1.3 as Direct Linear Solver}
        }
    }
}

# Finite number check
proc snm::finite {value} {
    expr {[string is double -strict $value] && $value > -Inf && $value < Inf}
}

# Whole text of a file
proc snm::read_text {file} {
    if {![file isfile $file]} {
        error "snm: $file is missing"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# Write a text file
proc snm::write_text {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# Ports and body lines of one subcircuit
# Continuation lines are joined to the line they continue.
proc snm::subckt {text cell} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    # Find the subcircuit by name
    set ports {}
    set body {}
    set inside 0
    set found 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$keyword eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
                if {$found} {
                    error "snm: the netlist holds $cell twice"
                }
                set ports [lrange $words 2 end]
                set inside 1
                set found 1
            }
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {$keyword eq ".subckt"} {
            error "snm: the subcircuit $cell holds another subcircuit"
        }
        lappend body $line
    }
    if {!$found} {
        error "snm: the netlist has no subcircuit $cell"
    }
    if {$inside} {
        error "snm: the subcircuit $cell has no .ends"
    }
    if {[llength $ports] == 0} {
        error "snm: the subcircuit $cell has no ports"
    }
    return [list $ports $body]
}

# MOS devices of a subcircuit body
# Returns one dict for each device with its line index, name, model and
# terminals in lower case. Comments, blank lines, capacitors and resistors
# are passed over, and any other line is an error.
proc snm::devices {body} {
    set devices {}
    set index -1
    foreach line $body {
        incr index
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string match {\**} $trimmed]} {
            continue
        }
        set words [regexp -all -inline {\S+} $trimmed]
        switch -glob -- [string tolower [lindex $words 0]] {
            c* - r* {
                if {[llength $words] != 4 || ![snm::spice_number [lindex $words 3]]} {
                    error "snm: cannot read the line '$trimmed'"
                }
            }
            x* {
                if {![regexp -nocase {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)((\s+[a-z_]+=\S+)+)$} \
                        $trimmed -> name drain gate source bulk model]} {
                    error "snm: cannot read the device line '$trimmed'"
                }
                lappend devices [dict create index $index name $name \
                    model [string tolower $model] drain [string tolower $drain] \
                    gate [string tolower $gate] source [string tolower $source] \
                    bulk [string tolower $bulk]]
            }
            default {
                error "snm: cannot read the line '$trimmed'"
            }
        }
    }
    return $devices
}

# SPICE value with an optional scale suffix
proc snm::spice_number {value} {
    if {![regexp -nocase {^([0-9.eE+-]+)(meg|[fpnumkg])?$} $value -> mantissa]} {
        return 0
    }
    snm::finite $mantissa
}

# The two cross-coupled inverters of a cell
# An inverter is a pmos from VDD and an nmos from VSS whose gates share one
# net and whose other channel terminals share another. Drain and source are
# taken in either order, because Magic's extraction does not keep them.
# Returns {input output pmos nmos} for each, the lower input net first.
proc snm::inverters {devices supply ground} {
    set supply [string tolower $supply]
    set ground [string tolower $ground]
    set pullups {}
    set pulldowns {}
    foreach device $devices {
        dict with device {
            if {$model eq "sg13_lv_pmos"} {
                set rail $supply
                set kind pullups
            } else {
                set rail $ground
                set kind pulldowns
            }
            if {$drain eq $rail} {
                set output $source
            } elseif {$source eq $rail} {
                set output $drain
            } else {
                continue
            }
            if {$output eq $rail || $output eq $gate} {
                continue
            }
            dict lappend $kind [list $gate $output] $name
        }
    }

    # Pair pull-ups and pull-downs of one gate and one output
    set stages {}
    dict for {key names} $pullups {
        if {![dict exists $pulldowns $key]} {
            continue
        }
        set partners [dict get $pulldowns $key]
        if {[llength $names] > 1 || [llength $partners] > 1} {
            error "snm: more than one candidate inverter from [lindex $key 0]\
                   to [lindex $key 1]: [join [concat $names $partners] {, }]"
        }
        lappend stages [list {*}$key [lindex $names 0] [lindex $partners 0]]
    }
    if {[llength $stages] < 2} {
        error "snm: the netlist has no pair of cross-coupled inverters\
               ([llength $stages] inverter found)"
    }
    if {[llength $stages] > 2} {
        error "snm: more than one candidate pair of inverters\
               ([llength $stages] inverters found)"
    }
    set stages [lsort -dictionary -index 0 $stages]
    lassign $stages first second
    if {[lindex $first 0] ne [lindex $second 1] || [lindex $first 1] ne [lindex $second 0]} {
        error "snm: the two inverters are not cross-coupled"
    }
    return $stages
}

# Cell with its storage loop broken
# The gates of each inverter are moved onto a new input net, and the
# subcircuit NAME_open takes the cell's ports followed by input 1, output 1,
# input 2 and output 2. Returns a dict with the subcircuit's text, its name,
# the cell's ports and the storage nets of both inverters.
proc snm::open_loop {text settings} {
    set cell [dict get $settings cell]
    lassign [snm::subckt $text $cell] ports body
    set devices [snm::devices $body]
    set lower [lmap port $ports {string tolower $port}]
    foreach rail {VDD VSS} {
        if {[string tolower $rail] ni $lower} {
            error "snm: the subcircuit $cell has no port $rail"
        }
    }
    set stages [snm::inverters $devices VDD VSS]

    # Refuse input nets that the cell already uses
    set words [string tolower [concat $ports {*}[lmap line $body {regexp -all -inline {\S+} $line}]]]
    foreach input [dict get $settings inputs] {
        if {[string tolower $input] in $words} {
            error "snm: the cell already has a net $input"
        }
    }

    # Move the gates of each inverter
    set extra {}
    foreach stage $stages input [dict get $settings inputs] {
        lassign $stage gate output pmos nmos
        foreach device $devices {
            if {[dict get $device name] ni [list $pmos $nmos]} {
                continue
            }
            set index [dict get $device index]
            set words [regexp -all -inline {\S+} [lindex $body $index]]
            lset body $index [join [lreplace $words 2 2 $input]]
        }
        lappend extra $input $output
    }
    set name ${cell}_open
    set subckt [join [list ".subckt $name [join [concat $ports $extra]]" {*}$body ".ends $name"] \n]
    return [dict create text "$subckt\n" name $name ports $ports stages $stages]
}

# Deck of both transfer curves
# Each port of the cell is held at its hold level, and each inverter's input
# is swept in DC from 0 to VDD while the other input rests at 0 V.
proc snm::deck {settings open vdd header subckt} {
    set levels [dict get $settings levels]
    set step [expr {[dict get $settings step_mv] / 1000.0}]
    if {![snm::finite $vdd] || $vdd <= 0} {
        error "snm: VDD must be a positive number of volts, not [list $vdd]"
    }
    if {![snm::finite $step] || $step <= 0 || $step > 0.001} {
        error "snm: the sweep step must be positive and at most 1 mV"
    }

    # Check that every port has a level and every level a port
    set ports [dict get $open ports]
    foreach port $ports {
        if {![dict exists $levels [string toupper $port]]} {
            error "snm: no hold level for the port $port"
        }
    }
    dict for {port level} $levels {
        if {[lsearch -exact -nocase $ports $port] < 0} {
            error "snm: the cell has no port $port"
        }
    }

    set lines [list "Hold butterfly of [dict get $settings cell]" \
        ".include $header" ".include $subckt" "" "* Hold state"]
    foreach port $ports {
        set node [string tolower $port]
        set level [expr {[dict get $levels [string toupper $port]] * $vdd}]
        lappend lines "v$node $node 0 dc [format %.6g $level]"
    }
    lappend lines "" "* Broken loop" \
        "vin1 in1 0 dc 0" "vin2 in2 0 dc 0" \
        "x1 [string tolower [join $ports]] in1 out1 in2 out2 [dict get $open name]" \
        "" ".control" \
        "dc vin1 0 $vdd $step" "wrdata inverter1.txt v(out1)" \
        "dc vin2 0 $vdd $step" "wrdata inverter2.txt v(out2)" \
        ".endc" ".end"
    return "[join $lines \n]\n"
}

# Run a deck in batch mode on one thread
# The kit's .spiceinit is copied into the folder with num_threads set to 1.
proc snm::simulate {folder deck settings} {
    set init [snm::read_text [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
    snm::write_text [file join $folder .spiceinit] "$init\nset num_threads=1\n"
    snm::write_text [file join $folder snm.sp] $deck
    foreach name {inverter1.txt inverter2.txt} {
        file delete [file join $folder $name]
    }
    set status [catch {
        exec sh -c {cd "$1" && exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b snm.sp >snm.log 2>&1} \
            sh $folder
    } message]
    if {![file exists [file join $folder snm.log]]} {
        error "snm: ngspice wrote no log in $folder: $message"
    }
    set problem [snm::log_problem [snm::read_text [file join $folder snm.log]] $settings]
    if {$status} {
        error "snm: ngspice failed on $folder/snm.sp: [expr {$problem eq "" ? $message : $problem}]"
    }
    if {$problem ne ""} {
        error "snm: $folder/snm.log: $problem"
    }
}

# First line of a log that names an error or a warning
# Returns an empty string for a clean log.
proc snm::log_problem {text settings} {
    foreach line [split $text \n] {
        if {![regexp -nocase {error|warning|fail|abort} $line]} {
            continue
        }
        if {[string trim $line] ni [dict get $settings harmless]} {
            return [string trim $line]
        }
    }
    return ""
}

# Transfer curve from a file of two columns
# Returns a list of {input output} pairs in volts. Every line must hold two
# finite numbers, and the input must rise from line to line.
proc snm::read_curve {file} {
    set curve {}
    set number 0
    foreach line [split [snm::read_text $file] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![snm::finite [lindex $words 0]]
                || ![snm::finite [lindex $words 1]]} {
            error "snm: $file line $number is not two numbers: '[string trim $line]'"
        }
        if {[llength $curve] && [lindex $words 0] <= [lindex $curve end 0]} {
            error "snm: $file line $number: the input does not rise"
        }
        lappend curve $words
    }
    if {[llength $curve] < 2} {
        error "snm: $file holds fewer than two points"
    }
    return $curve
}

# Check that a curve spans 0 to VDD
# A sweep that stops early, or that ran at another supply, is refused.
proc snm::check_span {curve vdd step name} {
    set first [lindex $curve 0 0]
    set last [lindex $curve end 0]
    if {abs($first) > $step / 2 || abs($last - $vdd) > $step / 2} {
        error "snm: $name runs from $first to $last V, not from 0 to $vdd V"
    }
}

# Curve in axes turned by 45 degrees
# Each point becomes {p w} with p = x - y and w = x + y. A falling curve
# gives p that moves one way along the curve, and the list is returned with
# p rising. A curve whose p turns back is refused.
proc snm::turned {points name} {
    set turned [lmap point $points {
        lassign $point x y
        list [expr {$x - $y}] [expr {$x + $y}]
    }]
    if {[lindex $turned 0 0] > [lindex $turned end 0]} {
        set turned [lreverse $turned]
    }
    for {set i 1} {$i < [llength $turned]} {incr i} {
        if {[lindex $turned $i 0] <= [lindex $turned $i-1 0]} {
            error "snm: $name is not single valued in the turned axes"
        }
    }
    return $turned
}

# Interpolated w of a turned curve at rising values of p
proc snm::sample {curve values} {
    set samples {}
    set k 1
    set last [expr {[llength $curve] - 1}]
    foreach p $values {
        while {$k < $last && [lindex $curve $k 0] < $p} {
            incr k
        }
        lassign [lindex $curve $k-1] p0 w0
        lassign [lindex $curve $k] p1 w1
        lappend samples [expr {$w0 + ($w1 - $w0) * ($p - $p0) / ($p1 - $p0)}]
    }
    return $samples
}

# Largest squares in the two lobes of a butterfly
# The x axis is the input of inverter 1 and the y axis its output, so the
# curve of inverter 2 is mirrored into these axes. Every curve of an
# inverter falls, so a square lies between the curves when its lower-left
# corner is on one curve and its upper-right corner on or inside the other.
# Moving along the diagonal by a square of side s keeps p = x - y and adds
# 2 s to w = x + y, so the largest square of a lobe is half the largest gap
# in w between the curves at equal p. Both curves are piecewise linear, so
# the gap is taken at every point of either curve. The upper lobe holds
# input 1 low, where curve 1 lies above the mirrored curve 2.
# Returns the sides in mV of both lobes, the smaller as hold_mv, and the
# lower-left corner and side in V of each square.
proc snm::squares {curve1 curve2} {
    foreach name {curve1 curve2} number {1 2} {
        if {[catch {llength [set $name]} count] || $count < 2} {
            error "snm: curve $number holds fewer than two points"
        }
        foreach point [set $name] {
            if {[llength $point] != 2 || ![snm::finite [lindex $point 0]]
                    || ![snm::finite [lindex $point 1]]} {
                error "snm: curve $number has a point that is not two numbers: [list $point]"
            }
        }
    }
    set first [snm::turned $curve1 "curve 1"]
    set second [snm::turned [lmap point $curve2 {lreverse $point}] "curve 2"]

    # Points of either curve where both are defined
    set low [expr {max([lindex $first 0 0], [lindex $second 0 0])}]
    set high [expr {min([lindex $first end 0], [lindex $second end 0])}]
    if {$low >= $high} {
        error "snm: the two curves share no range"
    }
    set values [list $low $high]
    foreach point [concat $first $second] {
        set p [lindex $point 0]
        if {$p > $low && $p < $high} {
            lappend values $p
        }
    }
    set values [lsort -real -unique $values]

    # Widest gap on each side
    set upper {0 0 0}
    set lower {0 0 0}
    foreach p $values w1 [snm::sample $first $values] w2 [snm::sample $second $values] {
        set gap [expr {($w1 - $w2) / 2.0}]
        if {$gap > [lindex $upper 0]} {
            set upper [list $gap $p $w2]
        } elseif {-$gap > [lindex $lower 0]} {
            set lower [list [expr {-$gap}] $p $w1]
        }
    }

    # Refuse a lobe under 1 uV, which rounding alone can leave where the
    # curves touch without crossing
    if {[lindex $upper 0] < 1e-6 || [lindex $lower 0] < 1e-6} {
        error "snm: the curves do not cross, so there is no butterfly"
    }
    set result {}
    foreach lobe {upper lower} {
        lassign [set $lobe] side p w
        dict set result ${lobe}_mv [expr {1000.0 * $side}]
        dict set result ${lobe}_square [list [expr {($w + $p) / 2.0}] [expr {($w - $p) / 2.0}] $side]
    }
    dict set result hold_mv [expr {min([dict get $result upper_mv], [dict get $result lower_mv])}]
    return $result
}
