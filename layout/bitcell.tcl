# 8T bitcell of both variants

namespace eval bitcell {}

# Device sizes in nanometres
# The core devices share the width of their diffusion column, and the read
# devices MN5 and MN6 share the read column
proc bitcell::defaults {} {
    return {w_core 300 w_pu 300 w_mn5 500 w_mn6 500 l 130}
}

# Geometry of the cell from its sizes, shared with the replica procedures
proc bitcell::geometry {params} {
    set p [dict merge [bitcell::defaults] $params]
    dict with p {}
    set half_cont [expr {$rules::cont / 2}]
    set cont_ext [expr {$half_cont + $rules::act_enc_cont}]

    # Rows of gates and the pitch
    # Gate row 1 carries PD1, PD2 and MN5, gate row 2 carries PG1, PG2 and MN6
    set g1_bot [expr {$half_cont + $rules::cont_to_gate}]
    set g1_top [expr {$g1_bot + $l}]
    set height [expr {$g1_top + 860}]
    set g2_top [expr {$height - $g1_bot}]
    set g2_bot [expr {$g2_top - $l}]
    set g2_mid [expr {($g2_bot + $g2_top) / 2}]

    # NWell tie butted to the VDD source of the strip through a stem of pdiff
    # The stem holds the contact of VDD, its pSD notch is no narrower than
    # pSD.b allows, and the tie is as long as pSD.f and pSD.g ask
    set stem_width [expr {max($rules::psd_space - 2 * $rules::psd_to_ntie,
        $rules::cont + 2 * $rules::act_enc_cont)}]
    set ntap_length [expr {max($rules::psd_tie_ext,
        5 * int(ceil($rules::psd_tie_area / (5.0 * $stem_width))))}]

    # Pull-up strip, one row of pdiff between the two gate rows
    # The contacts of VDD and QB stand one Metal1 space above the Q corridor,
    # which keeps its own space to the mirrored row
    # The strip stands as high as its tie allows under the top of the cell,
    # and gate row 1 steps down under it
    set corridor_bot [expr {$rules::m1_space / 2}]
    set upper_cont [expr {$corridor_bot + $rules::m1_width + $rules::m1_space + $half_cont}]
    set strip_top [expr {$height + $cont_ext - $rules::nw_enc_ntie - $ntap_length
        - $rules::psd_enc_pact}]
    set strip_top [expr {max($strip_top, $upper_cont + $half_cont,
        $rules::poly_space / 2 + $l + $rules::poly_to_act + $w_pu)}]
    set strip_bot [expr {$strip_top - $w_pu}]
    set strip_mid [expr {($strip_bot + $strip_top) / 2}]
    set g1_low_top [expr {min($g1_top, $strip_bot - $rules::poly_to_act)}]
    set g1_low_bot [expr {$g1_low_top - $l}]

    # Substrate tie on the left edge, then column A (PG1 and PD1)
    set ptap_half $cont_ext
    set ptap_right $ptap_half
    set ptap_top 650
    set a_left [expr {$ptap_right + $rules::psd_ptap_enc + $rules::psd_to_nfet}]
    set a_right [expr {$a_left + $w_core}]

    # NWell and the strip from left to right (Q, PU1, VDD, PU2, QB)
    # The VDD source is as wide as the stem and its space to both gates, and
    # the contact of QB has a tab of pdiff above it, clear of the gate of PU2
    set vdd_half [expr {max($half_cont + $rules::cont_to_gate,
        $stem_width / 2 + $rules::poly_to_act)}]
    set nw_left [expr {$a_right + $rules::nw_to_nact}]
    set s_left [expr {$nw_left + $rules::nw_enc_pact}]
    set x_q [expr {$s_left + $cont_ext}]
    set p1_left [expr {$x_q + $half_cont + $rules::cont_to_gate}]
    set p1_right [expr {$p1_left + $l}]
    set x_vdd [expr {$p1_right + $vdd_half}]
    set p2_left [expr {$x_vdd + $vdd_half}]
    set p2_right [expr {$p2_left + $l}]
    set x_qb [expr {$p2_right + max($rules::cont_to_gate + $half_cont,
        $rules::poly_to_act + $cont_ext)}]
    set s_right [expr {$x_qb + $cont_ext}]
    set nw_right [expr {$s_right + $rules::nw_enc_pact}]

    # Stem, tie and the NWell above them
    set stem_left [expr {$x_vdd - $stem_width / 2}]
    set stem_right [expr {$stem_left + $stem_width}]
    set ntap_bot [expr {$strip_top + $rules::psd_enc_pact}]
    set ntap_top [expr {$ntap_bot + $ntap_length}]
    set nw_top [expr {$ntap_top + $rules::nw_enc_ntie}]

    # Column C (PD2 and PG2) and the read column D (MN5 and MN6)
    set c_left [expr {$nw_right + $rules::nw_to_nact}]
    set c_right [expr {$c_left + $w_core}]
    set w_read [expr {max($w_mn5, $w_mn6)}]
    set d_left [expr {$c_right + 3 * $rules::poly_endcap}]
    set d_right [expr {$d_left + $w_read}]

    # Right edge, shared with the mirrored column through the RWL contact
    set x_right [expr {$d_right + $rules::poly_endcap + $rules::poly_space / 2}]

    return [dict create {*}[concat {*}[lmap name {
        w_core w_pu w_mn5 w_mn6 l height g1_bot g1_top g2_bot g2_top g2_mid
        g1_low_bot g1_low_top corridor_bot upper_cont strip_bot strip_top strip_mid
        ptap_half ptap_right ptap_top a_left a_right nw_left s_left x_q p1_left p1_right
        x_vdd p2_left p2_right x_qb s_right nw_right stem_left stem_right ntap_bot
        ntap_top nw_top c_left c_right d_left d_right x_right cont_ext
    } {list $name [set $name]}]]]
}

# Draw one bitcell into the current edit cell
# Variant sl puts the source of MN5 on the SL strap, variant plain on VSS
proc bitcell::draw {variant {params {}}} {
    if {$variant ni {sl plain}} {
        error "bitcell::draw: unknown variant $variant"
    }
    set g [bitcell::geometry $params]
    dict with g {}
    set top [expr {$height + $cont_ext}]
    set bot [expr {-$cont_ext}]
    set a_mid [expr {($a_left + $a_right) / 2}]
    set c_mid [expr {($c_left + $c_right) / 2}]
    set d_mid [expr {($d_left + $d_right) / 2}]
    set x_vss [expr {$c_right + 270}]
    # The pad of QB stands left of the gate, clear of the stem
    set x_qbpad [expr {$p1_right - 150}]

    # Diffusion columns A, C and D, shared with the mirrored rows at both edges
    draw::rect ndiff $a_left $bot $a_right $top
    draw::rect ndiff $c_left $bot $c_right $top
    bitcell::read_column $d_left $d_right $w_mn5 $w_mn6 $bot $top \
        $g1_bot $g1_top $g2_bot $g2_top

    # Substrate tie on the left edge, tall enough for the pSD area (pSD.k)
    # A tie butted to the source of PD1 fails pSD.c1 and pSD.k in a lone cell,
    # and the tie stays off the lower edge so that its pSD adds nothing to the box
    draw::rect psd [expr {-$ptap_half}] 0 $ptap_right $ptap_top
    set ptap_cont 250
    draw::contact psc 0 $ptap_cont v
    draw::rect metal1 -80 0 80 $ptap_cont

    # Pull-up strip inside its NWell, and the NWell tie butted to its VDD source
    # The silicide joins the tie to the source, so the tie has no contact
    draw::rect nwell $nw_left $bot $nw_right [expr {max($top, $nw_top)}]
    draw::rect pdiff $s_left $strip_bot $s_right $strip_top
    draw::rect pdiff $stem_left $strip_top $stem_right $ntap_bot
    draw::rect nsd $stem_left $ntap_bot $stem_right $ntap_top
    set tab_top [expr {$upper_cont + $cont_ext}]
    if {$tab_top > $strip_top} {
        draw::rect pdiff [expr {$p2_right + $rules::poly_to_act}] $strip_top $s_right $tab_top
    }

    # Gate row 1: QB on PD1 and PU1, Q on PU2, PD2 and MN5
    # The row steps down in the NWell, under the strip
    # The pad of Q keeps its Metal1 space to the contact of QB
    set poly_left [expr {$a_left - $rules::poly_endcap}]
    set x_qpad [expr {$s_right + 255}]
    draw::rect poly $poly_left $g1_bot $nw_left $g1_top
    draw::rect poly [expr {$nw_left - $l}] $g1_low_bot $p1_right $g1_low_top
    draw::rect poly $p2_left $g1_low_bot $x_qpad $g1_low_top
    draw::rect poly $x_qpad $g1_bot [expr {$d_right + $rules::poly_endcap}] $g1_top
    set qb_cont [expr {$height - 240}]
    draw::rect poly $p1_left $g1_low_bot $p1_right $qb_cont
    draw::rect poly $p2_left $g1_low_bot $p2_right [expr {$strip_top + $rules::poly_endcap}]

    # Poly contacts of QB above the strip and of Q beside it
    draw::centred poly $x_qbpad $qb_cont 300 300
    draw::contact pc $x_qbpad $qb_cont
    set q_cont [expr {$g1_top - $rules::cont / 2}]
    draw::centred poly $x_qpad $q_cont 300 300
    draw::contact pc $x_qpad $q_cont

    # Gate row 2: WWL on PG1 and PG2, RWL on MN6, each with its poly contact
    set x_wa [expr {$a_right + 280}]
    set x_wc [expr {$s_right + 260}]
    draw::rect poly $poly_left $g2_bot $x_wa $g2_top
    draw::centred poly $x_wa $g2_mid 300 300
    draw::contact pc $x_wa $g2_mid
    draw::rect poly $x_wc $g2_bot [expr {$c_right + $rules::poly_endcap}] $g2_top
    draw::centred poly $x_wc $g2_mid 300 300
    draw::contact pc $x_wc $g2_mid
    draw::rect poly [expr {$d_left - $rules::poly_endcap}] $g2_bot $x_right $g2_top
    draw::centred poly $x_right $g2_mid 300 300
    draw::contact pc $x_right $g2_mid

    # Diffusion contacts on the edges and in the middle of each column
    set a_low [expr {$g1_top + $rules::cont_to_gate + $rules::cont / 2}]
    set c_low [expr {$a_low + 70}]
    foreach {x y} [list $a_mid 0 $c_mid 0 $d_mid 0 $c_mid $c_low $d_mid $c_low] {
        draw::contact ndc $x $y
    }
    foreach x [list $a_mid $c_mid $d_mid] {
        draw::contact ndc $x $height v
    }
    draw::contact ndc $a_mid $a_low
    draw::contact pdc $x_q $strip_mid v
    draw::contact pdc $x_vdd $upper_cont
    draw::contact pdc $x_qb $upper_cont

    # Node Q: column A, the strip and the poly contact of Q
    set half [expr {$rules::cont / 2}]
    set ext [expr {$half + $rules::m1_cont_endcap}]
    draw::rect metal1 [expr {$a_mid - $ext}] [expr {$a_low - $half}] \
        [expr {$x_q + $half}] [expr {$a_low + $half}]
    draw::rect metal1 [expr {$x_q - $half}] $corridor_bot \
        [expr {$x_q + $half}] [expr {$strip_mid + $half}]
    draw::rect metal1 [expr {$x_q - $half}] $corridor_bot \
        [expr {$x_qpad + $half}] [expr {$corridor_bot + $rules::m1_width}]

    # Node QB: the strip, column C and the poly contact of QB
    draw::rect metal1 [expr {$x_qb - $half}] [expr {$c_low - $half}] \
        [expr {$c_mid + $ext}] [expr {$c_low + $half}]
    draw::rect metal1 [expr {$x_qb - $half}] [expr {$upper_cont - $half}] \
        [expr {$x_qb + $half}] [expr {$qb_cont + $half}]
    draw::rect metal1 [expr {$x_qbpad - $half}] [expr {$qb_cont - $half}] \
        [expr {$x_qb + $half}] [expr {$qb_cont + $half}]

    # VSS: substrate tie and both pull-down sources to the VSS rail on Metal3
    draw::rect metal1 [expr {-$ext}] [expr {-$half}] [expr {$a_mid + $ext}] $half
    draw::via via1 0 0 v
    draw::rect metal2 -100 -145 100 575
    draw::via via2 0 0 {v h}
    draw::rect metal1 [expr {$c_mid - $ext}] [expr {-$half}] $x_vss $half
    draw::via via1 $x_vss 0 v
    draw::rect metal2 [expr {$x_vss - 100}] -145 [expr {$x_vss + 100}] 575
    draw::via via2 $x_vss 0 {v h}
    draw::rect metal3 -150 -100 [expr {$x_vss + 145}] 100

    # Source of MN5: the SL strap on Metal4, or VSS in the plain twin
    if {$variant eq "sl"} {
        draw::rect metal1 [expr {$d_mid - $ext}] [expr {-$half}] $x_right $half
        draw::via via1 $x_right 0
        draw::rect metal2 [expr {$x_right - 150}] -145 [expr {$x_right + 150}] 335
        draw::via via2 $x_right 0
        draw::rect metal3 [expr {$x_right - 580}] -100 [expr {$x_right + 145}] 100
        draw::via via3 $x_right 0
        draw::rect metal4 -150 -100 [expr {$x_right + 150}] 500
    } else {
        draw::rect metal1 $x_vss [expr {-$half}] [expr {$d_mid + $ext}] $half
    }

    # Bitlines on Metal2 with their vias at the top edge
    set x_wbl [expr {$a_mid - 50}]
    # The pad of WBLB leans right, away from the word line contact of PG2
    foreach x [list $x_wbl $c_mid $d_mid] shift {0 45 0} {
        draw::rect metal1 [expr {$x - 150 + $shift}] [expr {$height - 150}] \
            [expr {$x + 150 + $shift}] [expr {$height + 150}]
        draw::via via1 $x $height v
        draw::rect metal2 [expr {$x - 100}] 0 [expr {$x + 100}] $height
    }

    # VDD: strip source on a Metal2 line
    draw::rect metal2 [expr {$x_vdd - 100}] 0 [expr {$x_vdd + 100}] $height
    set vdd_bot [expr {$corridor_bot + $rules::m1_width + $rules::m1_space}]
    set vdd_top [expr {$qb_cont - 80 - $rules::m1_space}]
    draw::via via1 $x_vdd [expr {($vdd_bot + $vdd_top) / 2}]
    draw::rect metal1 [expr {$x_vdd - 200}] $vdd_bot [expr {$x_vdd + 200}] $vdd_top
    draw::rect metal1 [expr {$d_mid - 150}] [expr {$c_low - 150}] \
        [expr {$d_mid + 150}] [expr {$c_low + 150}]

    # Word lines on Metal3, reached through Metal2 stubs
    set y_wwl 410
    set y_rwl 820
    draw::via via1 $x_wa $g2_mid v
    draw::rect metal1 [expr {$x_wa - 145}] [expr {$a_low + 260}] \
        [expr {$x_wa + 145}] [expr {$height - 90}]
    draw::via via1 $x_wc [expr {$g2_mid + 25}]
    draw::rect metal1 [expr {$s_right + 115}] [expr {$c_low + 260}] \
        [expr {$s_right + 475}] [expr {$height - 90}]
    foreach x [list $x_wa $x_wc] {
        draw::rect metal2 [expr {$x - 100}] [expr {$y_wwl - 145}] \
            [expr {$x + 100}] [expr {$g2_mid + 145}]
        draw::via via2 $x $y_wwl
    }
    draw::via via1 $x_right $g2_mid v
    draw::rect metal1 [expr {$x_right - 150}] [expr {$g2_mid - 155}] \
        [expr {$x_right + 150}] [expr {$g2_mid + 155}]
    draw::rect metal2 [expr {$x_right - 150}] 545 [expr {$x_right + 150}] [expr {$g2_mid + 145}]
    draw::via via2 $x_right $y_rwl
    draw::rect metal3 -150 [expr {$y_wwl - 100}] [expr {$x_right + 150}] [expr {$y_wwl + 100}]
    draw::rect metal3 -150 [expr {$y_rwl - 100}] [expr {$x_right + 150}] [expr {$y_rwl + 100}]

    # Ports on metal, and the probed inner nets
    set y_label [expr {$height / 2}]
    draw::label WBL metal2 $x_wbl $y_label 1
    draw::label WBLB metal2 $c_mid $y_label 1
    draw::label WWL metal3 2000 $y_wwl 1
    draw::label RBL metal2 $d_mid $y_label 1
    draw::label RWL metal3 2000 $y_rwl 1
    if {$variant eq "sl"} {
        draw::label SL metal4 1000 300 1
    }
    draw::label VDD metal2 $x_vdd 300 1
    draw::label VSS metal3 1000 0 1
    draw::label Q metal1 $x_q [expr {$corridor_bot + 80}]
    draw::label QB metal1 $x_qb [expr {$qb_cont}]
    draw::label RN metal1 $d_mid $c_low
}

# Read column with MN5 on gate row 1 and MN6 on gate row 2
# Each device keeps its own width, centred on the column
proc bitcell::read_column {left right w_mn5 w_mn6 bot top g1_bot g1_top g2_bot g2_top} {
    set mid [expr {($left + $right) / 2}]
    set x5 [expr {$mid - $w_mn5 / 2}]
    set x6 [expr {$mid - $w_mn6 / 2}]
    set split [expr {($g1_top + $g2_bot) / 2}]
    draw::rect ndiff $x5 $bot [expr {$x5 + $w_mn5}] $split
    draw::rect ndiff $x6 $split [expr {$x6 + $w_mn6}] $top
}
