# Hold SNM bench

source [file join [file dirname [file normalize [info script]]] lib snm.tcl]

try {
    # Read the run's settings from signoff
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "snm: $name is not set"
        }
    }
    set folder [file normalize $::env(SIGNOFF_DIR)]
    set corner $::env(SIGNOFF_CORNER)
    set vdd $::env(SIGNOFF_VDD)
    set settings [snm::defaults]
    set cell [dict get $settings cell]
    puts "snm: $corner, reading $cell from $::env(SIGNOFF_NETLIST)"

    # Break the storage loop
    set open [snm::open_loop [snm::read_text $::env(SIGNOFF_NETLIST)] $settings]
    foreach stage [dict get $open stages] number {1 2} {
        lassign $stage input output pmos nmos
        puts "snm: $corner, inverter $number drives $output from $input through $pmos and $nmos"
    }
    set subckt [file join $folder [dict get $open name].spice]
    snm::write_text $subckt [dict get $open text]

    # Sweep both inverters
    puts "snm: $corner, sweeping both inputs from 0 to $vdd V"
    set deck [snm::deck $settings $open $vdd [file normalize $::env(SIGNOFF_HEADER)] $subckt]
    snm::simulate $folder $deck $settings
    set step [expr {[dict get $settings step_mv] / 1000.0}]
    set curves {}
    foreach number {1 2} {
        set curve [snm::read_curve [file join $folder inverter$number.txt]]
        snm::check_span $curve $vdd $step "inverter$number.txt"
        lappend curves $curve
    }

    # Fit the largest squares
    set result [snm::squares {*}$curves]
    set nets [lindex [dict get $open stages] 0]
    puts [format "snm: %s, largest squares %.2f mV with %s low and %.2f mV with %s high" $corner \
        [dict get $result upper_mv] [lindex $nets 0] [dict get $result lower_mv] [lindex $nets 0]]
    set lines [list "# lobe x_v y_v side_v side_mv"]
    foreach lobe {upper lower} {
        lassign [dict get $result ${lobe}_square] x y side
        lappend lines [format "%s %.6f %.6f %.6f %.3f" $lobe $x $y $side [dict get $result ${lobe}_mv]]
    }
    snm::write_text [file join $folder lobes.txt] "[join $lines \n]\n"
    set hold [format %.2f [dict get $result hold_mv]]
    snm::write_text [file join $folder hold.txt] "hold_mv = $hold\n"
    puts "hold_mv = $hold"
} on error {message} {
    if {![string match "snm: *" $message]} {
        set message "snm: $message"
    }
    puts stderr $message
    exit 1
}
