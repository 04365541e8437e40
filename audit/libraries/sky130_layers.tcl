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
