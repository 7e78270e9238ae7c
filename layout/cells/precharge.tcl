# RBL precharge

namespace eval precharge {}

# Size of the pfet in nanometres
proc precharge::defaults {} {
    return {w 2000 l 130}
}

# Draw the precharge in the column frame, below its column
# The cell is one column wide, with x across the column as in the bitcell and
# y = 0 at its lower edge. The pfet lies along x with its source below its
# gate, above an NWell tie that is also the VDD rail. RBL and VDD run through
# on Metal2 on the bitcell's tracks, so the cells of a column join by abutment,
# and PRE_N crosses the whole column on Metal3. The NWell spans the column, so
# it merges with the mirrored neighbour's. Returns the height and the PRE_N line.
proc precharge::draw {{params {}}} {
    set p [dict merge [precharge::defaults] $params]
    set g [bitcell::geometry {}]
    set width [dict get $g width]
    set x_rbl [dict get $g d_mid]
    set x_vdd [dict get $g x_vdd]
    set rail_half [dict get $g rail_half]

    # NWell tie along the lower edge
    set inset $rules::nw_enc_ntap
    set tie [fet::tie [list type n length [expr {$width - 2 * $inset}] width 300] [list $inset $inset]]
    set tie_top [lindex [dict get $tie diffusion] 3]

    # The pfet lies along x, one pSD enclosure of its gate above the tie
    # Its gate bar is on the left, and the via of its gate sits midway between
    # the WBL and VDD tracks, one via pad and a Metal1 space left of the gate contact
    set x_gate_via [expr {([dict get $g x_wbl] + $x_vdd) / 10 * 5}]
    set via_shift 250
    set device [dict merge $p {type p fingers 1 gate_bar bottom source_strap none drain_strap none}]
    lassign [lindex [dict get [lindex [fet::plan $device] 1] gate] 0] - gate_plan_bot
    set channel_left [expr {$x_gate_via + $via_shift - $gate_plan_bot}]
    set source_to_gate [expr {$rules::cont + $rules::cont_to_gate + $rules::act_enc_cont}]
    set fet_bot [expr {max($tie_top + $rules::act_space,
        $tie_top + $rules::psd_to_ntap + $rules::psd_enc_pfet - $source_to_gate)}]
    set pfet [fet::draw $device [list 0 1 1 0 $channel_left $fet_bot]]
    lassign [dict get $pfet nwell] - - - well_top
    draw::rect nwell 0 0 $width $well_top

    # VDD rail on Metal2 over the tie and the source
    lassign [lindex [dict get $pfet source] 0] - source_bot - source_top
    set y_source [expr {($source_bot + $source_top) / 2}]
    lassign [dict get $tie metal] - tie_m1_bot - tie_m1_top
    set y_tie [expr {($tie_m1_bot + $tie_m1_top) / 2}]
    draw::via via1 $x_vdd $y_tie
    draw::via via1 $x_vdd $y_source
    draw::rect metal2 [expr {$x_vdd - $rail_half}] 0 [expr {$x_vdd + $rail_half}] $well_top

    # RBL on Metal2, reached by the drain line
    lassign [lindex [dict get $pfet drain] 0] drain_left drain_bot - drain_top
    set y_drain [expr {($drain_bot + $drain_top) / 2}]
    draw::rect metal1 $drain_left $drain_bot [expr {$x_rbl + 100}] $drain_top
    draw::via via1 $x_rbl $y_drain
    draw::rect metal2 [expr {$x_rbl - $rail_half}] 0 [expr {$x_rbl + $rail_half}] $well_top

    # PRE_N on Metal3 across the column
    # The via stands left of the gate contact, so that its pad keeps a Metal1
    # space from the corners of the source and drain lines
    lassign [lindex [dict get $pfet gate] 0] - gate_bot gate_right gate_top
    set y_gate [expr {($gate_bot + $gate_top) / 2}]
    set pad [expr {($rules::via_drawn + 10) / 2}]
    draw::rect metal1 [expr {$x_gate_via - 145}] [expr {$y_gate - $pad}] $gate_right [expr {$y_gate + $pad}]
    draw::via via1 $x_gate_via $y_gate
    draw::via via2 $x_gate_via $y_gate
    draw::rect metal3 0 [expr {$y_gate - 100}] $width [expr {$y_gate + 100}]

    # Lengthen the Metal2 between the vias to its minimum area
    draw::rect metal2 [expr {$x_gate_via - 100}] [expr {$y_gate - 360}] \
        [expr {$x_gate_via + 100}] [expr {$y_gate + 360}]

    # Ports on metal
    draw::label RBL metal2 $x_rbl [expr {$well_top / 2}] 1
    draw::label VDD metal2 $x_vdd [expr {$well_top - 200}] 1
    draw::label PRE_N metal3 [expr {$width / 2}] $y_gate 1
    return [dict create height $well_top pre_n [list 0 [expr {$y_gate - 100}] $width [expr {$y_gate + 100}]]]
}

# The precharge as a block
proc precharge {{params {}}} {
    precharge::draw $params
}
