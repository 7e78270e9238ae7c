# 8T bitcell of both variants

namespace eval bitcell {}

# Device sizes in nanometres
# The core devices share the width of their diffusion column, and the read
# devices MN5 and MN6 share the read column
proc bitcell::defaults {} {
    return {w_core 300 w_pu 300 w_mn5 800 w_mn6 800 l 130}
}

# Geometry of the cell from its sizes, shared with the edge dummy, the tap piece and the replicas
# Coordinates are in the column frame, with x across the column and y along the
# bitlines. The cell spans x from 0 (the VSS rail, shared with the mirrored column)
# to width (the RWL contact, shared with the other neighbour), and y from 0 (the
# SL edge) to height (the bitline edge).
proc bitcell::geometry {params} {
    set p [dict merge [bitcell::defaults] $params]
    dict with p {}
    set half_cont [expr {$rules::cont / 2}]
    set cont_ext [expr {$half_cont + $rules::act_enc_cont}]
    set rail_half [expr {$rules::m2_width / 2}]

    # Rows of gates and the pitch
    # Gate row 1 carries PD1, PD2 and MN5, gate row 2 carries PG1, PG2 and MN6
    set g1_bot [expr {$half_cont + $rules::cont_to_gate}]
    set g1_top [expr {$g1_bot + $l}]
    set height [expr {$g1_top + 860}]
    set g2_top [expr {$height - $g1_bot}]
    set g2_bot [expr {$g2_top - $l}]
    set g2_mid [expr {($g2_bot + $g2_top) / 2}]

    # Pull-up strip, one row of pdiff between the two gate rows
    set strip_bot [expr {$g1_top + $rules::poly_to_act}]
    set strip_top [expr {$strip_bot + $w_pu}]
    set strip_mid [expr {($strip_bot + $strip_top) / 2}]

    # Column A (PG1 and PD1) beside the VSS rail
    # The WBL line sits 50 nm left of the column's middle, one Metal2 space from the rail
    set x_wbl [expr {2 * $rail_half + $rules::m2_space}]
    set a_mid [expr {$x_wbl + 50}]
    set a_left [expr {$a_mid - $w_core / 2}]
    set a_right [expr {$a_left + $w_core}]

    # NWell and the strip contacts from left to right (Q, PU1, VDD, PU2, QB)
    set nw_left [expr {$a_right + $rules::nw_to_nact}]
    set s_left [expr {$nw_left + $rules::nw_enc_pact}]
    set x_q [expr {$s_left + $cont_ext}]
    set p1_left [expr {$x_q + $half_cont + $rules::cont_to_gate}]
    set p1_right [expr {$p1_left + $l}]
    set x_vdd [expr {$p1_right + $rules::cont_to_gate + $half_cont}]
    set p2_left [expr {$x_vdd + $half_cont + $rules::cont_to_gate}]
    set p2_right [expr {$p2_left + $l}]
    set x_qb [expr {$p2_right + $rules::cont_to_gate + $half_cont}]
    set s_right [expr {$x_qb + $cont_ext}]
    set nw_right [expr {$s_right + $rules::nw_enc_pact}]

    # Column C (PD2 and PG2) and the read column D (MN5 and MN6)
    set c_left [expr {$nw_right + $rules::nw_to_nact}]
    set c_right [expr {$c_left + $w_core}]
    set c_mid [expr {($c_left + $c_right) / 2}]
    set x_vss [expr {$c_right + 270}]
    set w_read [expr {max($w_mn5, $w_mn6)}]
    set d_left [expr {$c_right + 3 * $rules::poly_endcap}]
    set d_right [expr {$d_left + $w_read}]
    set d_mid [expr {($d_left + $d_right) / 2}]

    # Right edge, shared with the mirrored column through the RWL contact
    set width [expr {$d_right + $rules::poly_endcap + $rules::poly_space / 2}]
    set x_right $width

    # Tracks of the word lines on Metal3
    set y_wwl 410
    set y_rwl 820

    return [dict create {*}[concat {*}[lmap name {
        w_core w_pu w_mn5 w_mn6 l height width g1_bot g1_top g2_bot g2_top g2_mid
        strip_bot strip_top strip_mid x_wbl a_mid a_left a_right nw_left
        s_left x_q p1_left p1_right x_vdd p2_left p2_right x_qb s_right nw_right
        c_left c_right c_mid x_vss d_left d_right d_mid x_right cont_ext rail_half
        y_wwl y_rwl
    } {list $name [set $name]}]]]
}

# Labels of each variant, from the net to the text that names it
# An empty text leaves the net unlabelled, as in blocks that label their own ports
proc bitcell::labels {variant} {
    switch -- $variant {
        sl {
            return {WBL WBL WBLB WBLB WWL WWL RBL RBL RWL RWL SL SL VDD VDD VSS VSS
                Q Q QB QB RN RN}
        }
        plain {
            return {WBL WBL WBLB WBLB WWL WWL RBL RBL RWL RWL VDD VDD VSS VSS
                Q Q QB QB RN RN}
        }
        dummy {
            return {WBL WBL WBLB WBLB RBL RBL VDD VDD VSS VSS}
        }
        replica_sl - replica_sl_zero {
            return {RBL RBL RWL RWL SL SL VDD VDD VSS VSS Q Q QB QB RN RN}
        }
        replica_plain - replica_plain_zero {
            return {RBL RBL RWL RWL VDD VDD VSS VSS Q Q QB QB RN RN}
        }
    }
    error "bitcell::labels: unknown variant $variant"
}

# Draw one bitcell in the column frame of the current edit cell
# Variant sl puts the source of MN5 on the SL strap, variant plain on VSS.
# Variant dummy is the edge dummy's device set, with MN5 on VSS and both word
# lines held at VSS, so that its access devices and MN6 are off.
# The replica variants keep every device and store a one (replica_sl and
# replica_plain) or a zero (replica_sl_zero and replica_plain_zero), with Q and
# QB strapped to the rails and the write access held off.
proc bitcell::draw {variant {params {}} {names {}}} {
    set replicas {replica_sl replica_sl_zero replica_plain replica_plain_zero}
    if {$variant ni [list sl plain dummy {*}$replicas]} {
        error "bitcell::draw: unknown variant $variant"
    }
    set replica [expr {$variant in $replicas}]
    set on_sl [expr {$variant in {sl replica_sl replica_sl_zero}}]
    set labels [bitcell::labels $variant]
    dict for {net text} $labels {
        if {[dict exists $names $net]} {
            dict set labels $net [dict get $names $net]
        }
    }
    set g [bitcell::geometry $params]
    dict with g {}
    set top [expr {$height + $cont_ext}]
    set bot [expr {-$cont_ext}]
    set p1_mid [expr {($p1_left + $p1_right) / 2}]

    # Diffusion columns A, C and D, shared with the mirrored rows at both edges
    draw::rect ndiff $a_left $bot $a_right $top
    draw::rect ndiff $c_left $bot $c_right $top
    bitcell::read_column $d_left $d_right $w_mn5 $w_mn6 $bot $top \
        $g1_bot $g1_top $g2_bot $g2_top

    # Pull-up strip inside its NWell, which runs along the bitlines to the ties
    # at the column's ends and in the tap rows
    draw::rect nwell $nw_left $bot $nw_right $top
    draw::rect pdiff $s_left $strip_bot $s_right $strip_top

    # Gate row 1: QB on PD1 and PU1, Q on PU2, PD2 and MN5
    set poly_left [expr {$a_left - $rules::poly_endcap}]
    draw::rect poly $poly_left $g1_bot $p1_right $g1_top
    draw::rect poly $p2_left $g1_bot [expr {$d_right + $rules::poly_endcap}] $g1_top
    set qb_cont [expr {$height - 240}]
    draw::rect poly $p1_left $g1_bot $p1_right $qb_cont
    draw::rect poly $p2_left $g1_bot $p2_right [expr {$strip_top + $rules::poly_endcap}]

    # Poly contacts of QB above the strip and of Q beside it
    draw::centred poly $p1_mid $qb_cont 300 300
    draw::contact pc $p1_mid $qb_cont
    set x_qpad [expr {$s_right + 230}]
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
    foreach x [list $x_q $x_vdd $x_qb] {
        draw::contact pdc $x $strip_mid
    }

    # Node Q: column A, the strip and the poly contact of Q
    set half [expr {$rules::cont / 2}]
    set ext [expr {$half + $rules::m1_cont_endcap}]
    draw::rect metal1 [expr {$a_mid - $ext}] [expr {$a_low - $half}] \
        [expr {$x_q + $half}] [expr {$a_low + $half}]
    set corridor_bot 95
    draw::rect metal1 [expr {$x_q - $half}] $corridor_bot \
        [expr {$x_q + $half}] [expr {$strip_mid + $half}]
    draw::rect metal1 [expr {$x_q - $half}] $corridor_bot \
        [expr {$x_qpad + $half}] [expr {$corridor_bot + 160}]

    # Node QB: the strip, column C and the poly contact of QB
    draw::rect metal1 [expr {$x_qb - $half}] [expr {$c_low - $half}] \
        [expr {$c_mid + $ext}] [expr {$c_low + $half}]
    draw::rect metal1 [expr {$x_qb - $half}] [expr {$strip_mid - $half}] \
        [expr {$x_qb + $half}] [expr {$qb_cont + $half}]
    draw::rect metal1 [expr {$p1_mid - $half}] [expr {$qb_cont - $half}] \
        [expr {$x_qb + $half}] [expr {$qb_cont + $half}]

    # VSS: the rail on the column edge, both pull-down sources and the Metal3 strap
    draw::rect metal1 0 [expr {-$half}] [expr {$a_mid + $ext}] $half
    draw::via via1 0 0 v
    draw::rect metal2 [expr {-$rail_half}] 0 $rail_half $height
    draw::via via2 0 0 {v h}
    draw::rect metal1 [expr {$c_mid - $ext}] [expr {-$half}] $x_vss $half
    draw::via via1 $x_vss 0 v
    draw::rect metal2 [expr {$x_vss - 100}] -145 [expr {$x_vss + 100}] 575
    draw::via via2 $x_vss 0 {v h}
    draw::rect metal3 -145 -100 [expr {$x_vss + 145}] 100

    # Source of MN5: the SL strap on Metal4 and Metal5, or VSS in the plain twin and the dummy
    if {$on_sl} {
        draw::rect metal1 [expr {$d_mid - $ext}] [expr {-$half}] $x_right $half
        draw::via via1 $x_right 0
        draw::rect metal2 [expr {$x_right - 150}] -145 [expr {$x_right + 150}] 335
        draw::via via2 $x_right 0
        draw::rect metal3 [expr {$x_right - 580}] -100 [expr {$x_right + 145}] 100
        draw::via via3 $x_right 0
        draw::rect metal4 -145 -100 [expr {$x_right + 145}] 500

        # Stack Metal5 on the strap, up to the wide-metal space (M5.e) from the next pair's
        # Metal5 carries nothing else in the array, so it takes the whole pair
        # but that space. Metal4 keeps its width, because it also carries the
        # tiles' SL_SEL lines. The vias sit 250 nm from the SL edge, clear of
        # the mirrored row's.
        draw::rect metal5 -145 -100 [expr {$x_right + 145}] [expr {$height - $rules::m5_wide_space / 2}]
        for {set x 500} {$x < $x_right} {incr x 1000} {
            draw::centred via4 $x 250 $rules::via_drawn $rules::via_drawn
        }
    } else {
        draw::rect metal1 $x_vss [expr {-$half}] [expr {$d_mid + $ext}] $half
    }

    # Bitlines on Metal2 with their vias at the bitline edge
    # The pad of WBLB leans right, away from the word line contact of PG2. A
    # replica keeps the pads of the write bitlines and leaves out their lines.
    foreach x [list $x_wbl $c_mid $d_mid] shift {0 45 0} write {1 1 0} {
        draw::rect metal1 [expr {$x - 150 + $shift}] [expr {$height - 150}] \
            [expr {$x + 150 + $shift}] [expr {$height + 150}]
        if {$replica && $write} {
            continue
        }
        draw::via via1 $x $height v
        draw::rect metal2 [expr {$x - 100}] 0 [expr {$x + 100}] $height
    }

    # VDD: the rail over the strip's middle contact
    draw::via via1 $x_vdd $strip_mid
    draw::rect metal1 [expr {$x_vdd - 200}] [expr {$corridor_bot + 340}] \
        [expr {$x_vdd + 200}] [expr {$qb_cont - 80 - 180}]
    draw::rect metal2 [expr {$x_vdd - $rail_half}] 0 [expr {$x_vdd + $rail_half}] $height
    draw::rect metal1 [expr {$d_mid - 150}] [expr {$c_low - 150}] \
        [expr {$d_mid + 150}] [expr {$c_low + 150}]

    # Word lines on Metal3, reached through Metal2 stubs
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
    if {!$replica} {
        draw::rect metal3 -145 [expr {$y_wwl - 100}] [expr {$x_right + 145}] [expr {$y_wwl + 100}]
    }
    draw::rect metal3 -145 [expr {$y_rwl - 100}] [expr {$x_right + 145}] [expr {$y_rwl + 100}]

    # Hold the write access of a replica off
    # Its WWL ends one Metal3 space short of the WWL that a data column beside
    # the replica brings 145 nm over the shared edge. The WWL is tied to the VSS
    # strap, and the pads of both write bitlines are tied to the WWL on Metal1,
    # so that PG1 and PG2 are off and no node floats.
    if {$replica} {
        set wwl_end [expr {$x_right - 145 - $rules::m3_space}]
        draw::rect metal3 [expr {$x_wa - 145}] [expr {$y_wwl - 100}] $wwl_end [expr {$y_wwl + 100}]
        draw::rect metal3 [expr {$x_vss - 145}] -100 [expr {$x_vss + 145}] [expr {$y_wwl + 100}]
        draw::rect metal1 [expr {$x_wbl - 150}] [expr {$height - 250}] $x_wa [expr {$height - 90}]
        draw::rect metal1 $x_wc [expr {$height - 250}] [expr {$c_mid + 195}] [expr {$height - 90}]
    }

    # Hold both word lines of the dummy at VSS through one Metal3 bar
    if {$variant eq "dummy"} {
        draw::rect metal3 [expr {$x_vss - 145}] -100 [expr {$x_vss + 145}] [expr {$y_rwl + 100}]
    }

    # Strap the core of a replica to the rails on Metal1
    # A one ties Q to the strip's VDD contact and QB over PD2 to its source, and
    # a zero ties QB to the VDD contact and Q over PD1 to its source. The stored
    # values differ in these two rectangles only, which keep the VDD pad's space
    # from the Q corridor.
    set strap_low [expr {$corridor_bot + 340}]
    set strap_high [expr {$strip_mid + $half}]
    if {$variant in {replica_sl replica_plain}} {
        draw::rect metal1 $x_q $strap_low $x_vdd $strap_high
        draw::rect metal1 [expr {$c_mid - $half}] 0 [expr {$c_mid + $half}] $c_low
    } elseif {$replica} {
        draw::rect metal1 $x_vdd $strap_low $x_qb $strap_high
        draw::rect metal1 [expr {$a_mid - $half}] 0 [expr {$a_mid + $half}] $a_low
    }

    # Ports on metal, and the probed inner nets
    set y_label [expr {$height / 2}]
    set spots [list \
        WBL [list metal2 $x_wbl $y_label 1] \
        WBLB [list metal2 $c_mid $y_label 1] \
        WWL [list metal3 2000 $y_wwl 1] \
        RBL [list metal2 $d_mid $y_label 1] \
        RWL [list metal3 2000 $y_rwl 1] \
        SL [list metal4 1000 300 1] \
        VDD [list metal2 $x_vdd $y_label 1] \
        VSS [list metal2 0 $y_label 1] \
        Q [list metal1 $x_q [expr {$corridor_bot + 80}] 0] \
        QB [list metal1 $x_qb $qb_cont 0] \
        RN [list metal1 $d_mid $c_low 0]]
    dict for {net text} $labels {
        if {$text ne ""} {
            draw::label $text {*}[dict get $spots $net]
        }
    }
}

# Site of the row cells, named for the LEF
proc bitcell::site {} {
    return sram8t
}

# Give the cell in the edit cell its row-frame outline, a number of sites long
# The outline is the tiling pitch, so the shared shapes that overhang it
# coincide with the neighbour's when cells abut
proc bitcell::outline {params sites} {
    set g [bitcell::geometry $params]
    draw::row_cell [bitcell::site] [expr {$sites * [dict get $g height]}] [dict get $g width]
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
