# GDS layers of the SKY130 kit that the audit reads, by the kit's own layer names, and
# how they connect. Shared by every SKY130 library description.

dict set library layers {
    boundary 236/0
    areaid_sc 81/4
    nwell 64/20
    pwell_pin 122/16
    diff 65/20
    tap 65/44
    psdm 94/20
    nsdm 93/44
    npc 95/20
    hvtp 78/44
    lvtn 125/44
    poly 66/20
    licon 66/44
    li1 67/20
    mcon 67/44
    met1 68/20
    via 68/44
    met2 69/20
    via2 69/44
    met3 70/20
    via3 70/44
    met4 71/20
    via4 71/44
    met5 72/20
    poly_short 66/15
    poly_res 66/13
    li_res 67/13
    met1_res 68/13
    met2_res 69/13
    met3_res 70/13
    met4_res 71/13
    met5_res 72/13
}

# text layers and the layer whose shapes each label names
dict set library labels {
    67/5 li1
    68/5 met1
    69/5 met2
    70/5 met3
    71/5 met4
    72/5 met5
    64/5 nwell
    64/59 pwell_pin
}

# Diffusion is left out on purpose: a diffusion strip runs under its gates, so joining it
# would short each source to its drain. An n tap joins the nwell it sits in, which puts the
# well on the tap's net.
dict set library connect {
    {tap nwell} {tap licon} {poly licon} {licon li1} {li1 mcon} {mcon met1} {met1 via} {via met2}
    {met2 via2} {via2 met3} {met3 via3} {via3 met4} {met4 via4} {via4 met5}
}

# Resistor markers and the conductor each one cuts, so that a resistor's ends stay two
# nets. poly_res, li_res and met1_res to met5_res come from the kit's KLayout LVS deck,
# which cuts poly, li1 and the metals at them when it forms poly_con, li_con and met1_con
# to met5_con. That deck reads poly_short (66/15) but uses it nowhere. poly_short comes
# from the kit's Magic technology file instead, which reads 66/15 as the poly resistor rmp
# and extracts it as res_generic_po, and the kit's conb_1 draws its two tie resistors so.
dict set library resistors {
    poly {poly_short poly_res}
    li1 li_res
    met1 met1_res
    met2 met2_res
    met3 met3_res
    met4 met4_res
    met5 met5_res
}

# Layer groups of the abutment check, each with the kit's rule names. A keep-out group keeps
# its shapes half the space rule from a cell's edges. Frame groups reach the edges and merge
# with the neighbour's, and so do the rails of the groups marked rails.
dict set library abutment {
    difftap {layers {diff tap} space difftap.3}
    poly {layers poly space poly.2}
    licon {layers licon space licon.2}
    li1 {layers li1 space li.3 width li.1 rails 1}
    mcon {layers mcon space ct.2}
    met1 {layers met1 space m1.2 width m1.1 rails 1}
    via {layers via space via.2}
    met2 {layers met2 space m2.2}
    via2 {layers via2 space via2.2}
    met3 {layers met3 space m3.2}
    via3 {layers via3 space via3.2}
    met4 {layers met4 space m4.2}
    via4 {layers via4 space via4.2}
    met5 {layers met5 space m5.2}
    nwell {layers nwell space nwell.2a width nwell.1 frame 1}
    psdm {layers psdm space psdm.1 width psdm.2 frame 1}
    nsdm {layers nsdm space nsdm.1 width nsdm.2 frame 1}
    npc {layers npc space npc.2 width npc.1 frame 1}
    hvtp {layers hvtp space hvtp.2 width hvtp.1 frame 1}
    lvtn {layers lvtn space lvtn.2 width lvtn.1a frame 1}
}

dict set library metals {li1 met1 met2 met3 met4 met5}

# LEF layer and the GDS layer its pins and obstructions stand for
dict set library lef_layers {
    li1 li1
    met1 met1
    met2 met2
    met3 met3
    met4 met4
    met5 met5
    nwell nwell
    pwell pwell_pin
}
