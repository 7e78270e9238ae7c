# RWL driver

namespace eval rwl_driver {}

# Device sizes in nanometres
# The NAND has two pfets in parallel and two nfets in series, and the RWL
# inverter has two fingers of half its width on each side.
proc rwl_driver::defaults {} {
    return {nand_wp 3000 nand_wn 2000 inv_wp 4000 inv_wn 8000 l 130}
}

# Place a row of contacts of one type from x0 to x1 at height y, joined on Metal1
# Returns the ends of the Metal1 strip
proc rwl_driver::contacts {type x0 x1 y} {
    set cut $rules::cont
    set pitch [expr {$cut + $rules::cont_space}]
    set count [expr {($x1 - $x0 - $cut) / $pitch + 1}]
    if {$count < 1} {
        error "rwl_driver::contacts: no $type contact fits from $x0 to $x1"
    }
    set first [expr {($x0 + $x1 - ($count - 1) * $pitch) / 2 / 5 * 5}]
    for {set i 0} {$i < $count} {incr i} {
        draw::contact $type [expr {$first + $i * $pitch}] $y
    }
    set reach [expr {$cut / 2 + $rules::m1_cont_endcap}]
    set left [expr {$first - $reach}]
    set right [expr {$first + ($count - 1) * $pitch + $reach}]
    draw::rect metal1 $left [expr {$y - $cut / 2}] $right [expr {$y + $cut / 2}]
    return [list $left $right]
}

# Geometry of the driver from its sizes, in the tile's frame
# x runs along the row and y along the columns, as in the bitcell's column
# frame. The driver spans y from 0 (the SL edge of its row pair) to the row
# pitch (the bitline edge), and a mirrored driver shares each edge. It spans
# x from 0 (IN) to width, where the row's first bitcell can abut, and its RWL
# meets the row's RWL on Metal3 at y_rwl.
proc rwl_driver::geometry {params} {
    set p [dict merge [rwl_driver::defaults] $params]
    dict with p {}
    foreach name {nand_wp nand_wn inv_wp inv_wn} {
        set value [set $name]
        if {![string is integer -strict $value] || $value < 1000 || $value % 10} {
            error "rwl_driver::geometry: $name must be a whole number of nm, at least 1000 and a multiple of 10, not $value"
        }
    }
    if {![string is integer -strict $l] || $l < $rules::gate_length || $l % 5} {
        error "rwl_driver::geometry: l must be at least $rules::gate_length nm on the 5 nm grid, not $l"
    }
    set bitcell [bitcell::geometry {}]
    set pitch [dict get $bitcell height]
    set y_rwl [dict get $bitcell y_rwl]
    set half [expr {$rules::cont / 2}]
    set cont_ext [expr {$half + $rules::act_enc_cont}]
    set poly_pad [expr {$rules::cont + 2 * $rules::poly_enc_cont}]

    # Gate rows
    # Every device has its fingers along x. Two fingers share the drain at mid
    # pitch, and their sources lie on both edges, where the mirrored drivers
    # share them as the bitcells share their edge contacts.
    set lower_bot [expr {$half + $rules::cont_to_gate}]
    set lower_top [expr {$lower_bot + $l}]
    set upper_top [expr {$pitch - $lower_bot}]
    set upper_bot [expr {$upper_top - $l}]
    set y_drain [expr {$pitch / 2}]
    set act_bot [expr {-$cont_ext}]
    set act_top [expr {$pitch + $cont_ext}]

    # Series stack of the NAND, DONE_N next to VSS and IN next to the output
    # It ends below the upper edge, so the mirrored stacks keep the Activ space.
    set in_bot [expr {$lower_top + $rules::poly_space}]
    set in_top [expr {$in_bot + $l}]
    set y_out [expr {$in_top + $rules::cont_to_gate + $half}]
    set stack_top [expr {$y_out + $cont_ext}]

    # Columns along the row, from the left
    # DONE_N pad and rail, IN pad, NAND nfets, the NWell with the NAND pfets,
    # the NWell tie and the inverter pfet, then the inverter nfet and the
    # substrate tie
    set x_done [expr {$rules::poly_space / 2 + $poly_pad / 2}]
    set y_done [expr {$lower_bot + $l / 2}]
    set x_in [expr {$x_done + $poly_pad + $rules::poly_space}]
    set y_in [expr {$in_bot + $poly_pad / 2}]
    set nand_n_left [expr {$x_in + $half + $rules::cont_poly_to_act}]
    set nand_n_right [expr {$nand_n_left + $nand_wn}]
    set nw_left [expr {$nand_n_right + $rules::nw_to_nact}]
    set nand_p_left [expr {$nw_left + $rules::nw_enc_pact}]
    set nand_p_right [expr {$nand_p_left + $nand_wp}]
    set jog_left [expr {$nand_n_right + $rules::poly_endcap}]
    set jog_right [expr {$jog_left + $l}]
    set ntie_left [expr {$nand_p_right + max($rules::poly_endcap + $rules::poly_to_act,
        $rules::psd_enc_pfet + $rules::psd_to_ntap)}]
    set ntie_right [expr {$ntie_left + $rules::cont + 2 * $rules::act_enc_cont}]
    set x_ntie [expr {($ntie_left + $ntie_right) / 2}]
    set bar_left [expr {$ntie_right + $rules::poly_to_act}]
    set bar_right [expr {$bar_left + $poly_pad}]
    set x_bar [expr {($bar_left + $bar_right) / 2}]
    set inv_p_left [expr {$x_bar + $half + $rules::cont_poly_to_act}]
    set inv_p_right [expr {$inv_p_left + $inv_wp / 2}]
    set nw_right [expr {$inv_p_right + $rules::nw_enc_pact}]
    set inv_n_left [expr {$nw_right + $rules::nw_to_nact}]
    set inv_n_right [expr {$inv_n_left + $inv_wn / 2}]
    set ptie_left [expr {$inv_n_right + $rules::psd_to_nfet + $rules::psd_ptap_enc}]
    set ptie_right [expr {$ptie_left + $rules::cont + 2 * $rules::act_enc_cont}]
    set x_ptie [expr {($ptie_left + $ptie_right) / 2}]
    # RWL climbs to Metal3 over the inverter nfet's last drain contacts
    set x_rwl [expr {$inv_n_right - 400}]

    # Right edge
    # The row's first bitcell puts the Metal1 pad of its VSS via 105 nm past
    # its left edge, so the tie's Metal1 keeps a Metal1 space from that.
    set width [expr {$x_ptie + $half + $rules::m1_cont_endcap + $rules::m1_space + 105}]

    return [dict create {*}[concat {*}[lmap name {
        nand_wp nand_wn inv_wp inv_wn l pitch y_rwl poly_pad lower_bot lower_top
        upper_bot upper_top y_drain act_bot act_top in_bot in_top y_out stack_top
        x_done y_done x_in y_in nand_n_left nand_n_right nw_left nand_p_left
        nand_p_right jog_left jog_right ntie_left ntie_right x_ntie bar_left bar_right
        x_bar inv_p_left inv_p_right nw_right inv_n_left inv_n_right ptie_left
        ptie_right x_ptie x_rwl width
    } {list $name [set $name]}]]]
}

# Draw the driver in the tile's frame of the current edit cell
# Names maps a port to its label, and an empty text leaves the port
# unlabelled, as in blocks that label their own ports. Metal4 and Metal5 are
# left free for the SL strap, and Metal3 between the VSS strap and RWL is
# left free for the row's WWL.
proc rwl_driver::draw {{params {}} {names {}}} {
    set g [rwl_driver::geometry $params]
    dict with g {}
    set cut $rules::cont
    set half [expr {$cut / 2}]
    set pad_half [expr {$poly_pad / 2}]
    set enclosure $rules::act_enc_cont
    set reach [expr {$half + $rules::m1_cont_endcap}]
    set endcap $rules::poly_endcap

    # Diffusions and the NWell
    draw::rect ndiff $nand_n_left $act_bot $nand_n_right $stack_top
    draw::rect pdiff $nand_p_left $act_bot $nand_p_right $act_top
    draw::rect pdiff $inv_p_left $act_bot $inv_p_right $act_top
    draw::rect ndiff $inv_n_left $act_bot $inv_n_right $act_top
    draw::rect nwell $nw_left [expr {$act_bot - $rules::nw_enc_pact}] \
        $nw_right [expr {$act_top + $rules::nw_enc_pact}]

    # Ties along the column
    # Their contacts sit only on the edges, beside the sources, because the
    # NAND output crosses the NWell tie at mid pitch.
    draw::rect nsd $ntie_left $act_bot $ntie_right $act_top
    draw::rect psd $ptie_left $act_bot $ptie_right $act_top
    foreach y [list 0 $pitch] {
        draw::contact nsc $x_ntie $y
        draw::contact psc $x_ptie $y
    }

    # DONE_N gate
    # One line runs from its pad through the NAND nfet next to VSS and the lower NAND pfet
    draw::centred poly $x_done $y_done $poly_pad $poly_pad
    draw::rect poly $x_done $lower_bot [expr {$nand_p_right + $endcap}] $lower_top
    draw::contact pc $x_done $y_done

    # IN gate
    # One line runs from its pad through the NAND nfet next to the output, and
    # jogs up in the NWell gap to the upper NAND pfet
    draw::rect poly [expr {$x_in - $pad_half}] $in_bot [expr {$x_in + $pad_half}] [expr {$in_bot + $poly_pad}]
    draw::rect poly $x_in $in_bot $jog_right $in_top
    draw::rect poly $jog_left $in_bot $jog_right $upper_top
    draw::rect poly $jog_left $upper_bot [expr {$nand_p_right + $endcap}] $upper_top
    draw::contact pc $x_in $y_in v

    # Inverter gates
    # Both fingers run from the bar through the pfet and the nfet
    draw::rect poly $bar_left $lower_bot $bar_right $upper_top
    foreach {bot top} [list $lower_bot $lower_top $upper_bot $upper_top] {
        draw::rect poly $bar_left $bot [expr {$inv_n_right + $endcap}] $top
    }
    draw::contact pc $x_bar $y_drain

    # Sources on both edges
    rwl_driver::contacts ndc [expr {$nand_n_left + $enclosure}] [expr {$nand_n_right - $enclosure}] 0
    foreach y [list 0 $pitch] {
        lassign [rwl_driver::contacts pdc [expr {$nand_p_left + $enclosure}] \
            [expr {$nand_p_right - $enclosure}] $y] vdd_left
        lassign [rwl_driver::contacts pdc [expr {$inv_p_left + $enclosure}] \
            [expr {$inv_p_right - $enclosure}] $y] - vdd_right
        lassign [rwl_driver::contacts ndc [expr {$inv_n_left + $enclosure}] \
            [expr {$inv_n_right - $enclosure}] $y] vss_left
        draw::rect metal1 $vdd_left [expr {$y - $half}] $vdd_right [expr {$y + $half}]
        draw::rect metal1 $vss_left [expr {$y - $half}] [expr {$x_ptie + $reach}] [expr {$y + $half}]
    }

    # NAND output
    # Join the nfet stack's drain and the pfets' drain in the NWell gap, then
    # run to the inverter's gate contact across the NWell tie
    set clear [expr {$x_in + $half + $rules::m1_cont_endcap + $rules::m1_space}]
    lassign [rwl_driver::contacts ndc [expr {max($nand_n_left + $enclosure, $clear)}] \
        [expr {$nand_n_right - $enclosure}] $y_out] - out_right
    rwl_driver::contacts pdc [expr {$nand_p_left + $enclosure}] [expr {$nand_p_right - $enclosure}] $y_drain
    set x_link [expr {($nand_n_right + $nand_p_left) / 2}]
    draw::rect metal1 $out_right [expr {$y_out - $half}] [expr {$x_link + $half}] [expr {$y_out + $half}]
    draw::rect metal1 [expr {$x_link - $half}] [expr {$y_drain - $half}] \
        [expr {$x_link + $half}] [expr {$y_out + $half}]
    draw::rect metal1 [expr {$x_link - $half}] [expr {$y_drain - $half}] \
        [expr {$x_bar + $reach}] [expr {$y_drain + $half}]

    # RWL
    # Join both inverter drains, then climb to Metal3 on the row's RWL track
    set clear [expr {$x_bar + $reach + $rules::m1_space}]
    lassign [rwl_driver::contacts pdc [expr {max($inv_p_left + $enclosure, $clear)}] \
        [expr {$inv_p_right - $enclosure}] $y_drain] rwl_left
    lassign [rwl_driver::contacts ndc [expr {$inv_n_left + $enclosure}] \
        [expr {$inv_n_right - $enclosure}] $y_drain] - rwl_right
    draw::rect metal1 $rwl_left [expr {$y_drain - $half}] $rwl_right [expr {$y_drain + $half}]
    draw::via via1 $x_rwl $y_drain v
    # Widen the Metal2 step to the minimum Metal2 area (M2.d)
    draw::rect metal2 [expr {$x_rwl - 150}] [expr {$y_drain - 145}] [expr {$x_rwl + 150}] [expr {$y_rwl + 145}]
    draw::via via2 $x_rwl $y_rwl {v h}
    draw::rect metal3 [expr {$x_rwl - 145}] [expr {$y_rwl - 100}] $width [expr {$y_rwl + 100}]

    # DONE_N rail along the column
    draw::via via1 $x_done $y_done {h v}
    # Widen the Metal1 pad to the minimum Metal1 area (M1.d)
    draw::rect metal1 [expr {$x_done - 225}] [expr {$y_done - 105}] [expr {$x_done + 225}] [expr {$y_done + 105}]
    draw::rect metal2 [expr {$x_done - 100}] 0 [expr {$x_done + 100}] $pitch

    # IN to the left edge
    draw::rect metal1 0 [expr {$y_in - $half}] $x_in [expr {$y_in + $half}]

    # Supply rails along the column
    foreach x [list $x_ntie $x_ptie] {
        foreach y [list 0 $pitch] {
            draw::via via1 $x $y v
        }
        draw::rect metal2 [expr {$x - 100}] 0 [expr {$x + 100}] $pitch
    }

    # VSS across the row on Metal3
    # The strap lies on the bitcells' own VSS strap at the SL edge, and it
    # takes the NAND's VSS source up through a Metal2 step of the minimum area
    set x_stack [expr {($nand_n_left + $nand_n_right) / 2}]
    draw::via via1 $x_stack 0 v
    draw::rect metal2 [expr {$x_stack - 100}] -145 [expr {$x_stack + 100}] 600
    foreach x [list $x_stack $x_ptie] {
        draw::via via2 $x 0 {v h}
    }
    draw::rect metal3 [expr {$x_stack - 145}] -100 $width 100

    # Ports on metal
    set spots [list \
        IN [list metal1 100 $y_in] \
        DONE_N [list metal2 $x_done $y_drain] \
        RWL [list metal3 [expr {$width - 200}] $y_rwl] \
        VDD [list metal2 $x_ntie $y_drain] \
        VSS [list metal2 $x_ptie $y_drain]]
    dict for {port spot} $spots {
        set text [expr {[dict exists $names $port] ? [dict get $names $port] : $port}]
        if {$text ne ""} {
            draw::label $text {*}$spot 1
        }
    }
}

# The driver as a cell, drawn as it sits in the tile
proc rwl_driver {{params {}}} {
    rwl_driver::draw $params
}
