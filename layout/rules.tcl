# SG13G2 layout rules used by the cells

# Values in nanometres, and areas in square nanometres, from the SG13G2 Layout Rules, Chapters 5 and 7
namespace eval rules {
    # Activ (Section 5.5)
    variable act_width 150
    variable act_space 210
    variable act_area 122000
    # GatPoly (Section 5.8)
    variable gate_length 130
    variable poly_space 180
    variable poly_endcap 180
    variable poly_to_act 70
    # pSD (Section 5.10)
    variable psd_to_nfet 300
    variable psd_ptap_enc 30
    variable psd_to_nact 180
    variable psd_area 250000
    variable psd_enc_pfet 300
    variable psd_to_ntap 30
    variable psd_space 310
    variable psd_hole_area 250000
    # NWell (Section 5.1)
    variable nw_enc_pact 310
    variable nw_to_nact 310
    variable nw_enc_ntap 240
    variable nw_to_ptap 240
    variable nw_space 620
    # Cont (Section 5.14)
    variable cont 160
    variable cont_space 180
    variable act_enc_cont 70
    variable cont_to_gate 110
    variable poly_enc_cont 70
    variable cont_poly_to_act 140
    # Metal1 (Section 5.16)
    variable m1_width 160
    variable m1_space 180
    variable m1_area 90000
    variable m1_cont_endcap 50
    # Metal2 to Metal5 with Via1 to Via3 (Sections 5.17, 5.19 and 5.20)
    variable via_drawn 200
    variable via_endcap 45
    variable m2_width 200
    variable m2_space 210
    variable m2_area 144000
    variable m3_space 210
    variable m5_wide_space 240
    # Latch-up (Section 7.2)
    variable tie_reach 6000
}
