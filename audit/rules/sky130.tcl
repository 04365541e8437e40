# Rule values of the SKY130 process that the audit's checks use, each under the name the
# kit's DRC decks give it. Lengths in um. Most come from the kit's KLayout deck
# (libs.tech/klayout/drc). That deck has no latch-up rule, so LU.2 and LU.3 are as the
# kit's Magic technology file states them. An enclosure may be 0, every other value is
# positive.

dict set rules x.1b {value 0.005 what "manufacturing grid of every vertex"}
dict set rules LU.2 {value 15.0 what "n diffusion to the nearest p tap"}
dict set rules LU.3 {value 15.0 what "p diffusion to the nearest n tap"}

# li1, mcon and met1, for the tracks check. The deck splits ct.1 into a least width
# (ct.1_a) and a greatest length (ct.1_b) of the same 0.17 um, and states m1.4's length
# under the name 791_m1.4.
dict set rules ct.1 {value 0.17 kind width what "minimum width of mcon"}
dict set rules ct.4 {value 0 kind enclosure what "mcon should covered by li"}
dict set rules li.3 {value 0.17 kind spacing what "min. li spacing outside or crossing areaid:ce"}
dict set rules m1.2 {value 0.14 kind spacing what "min. m1 spacing"}
dict set rules m1.4 {value 0.03 kind enclosure what "min. m1 enclosure of mcon"}
dict set rules m1.5 {value 0.06 kind enclosure what "min. m1 enclosure of mcon of 2 adjacent edges"}

# Spacing and width of each layer group of the abutment check. The deck states psdm.1
# and nsdm.1 as spacing and psdm.2 and nsdm.2 as width, and lvtn's width as lvtn.1a.
dict set rules difftap.3 {value 0.27 kind spacing what "min. difftap spacing"}
dict set rules poly.2 {value 0.21 kind spacing what "min. poly spacing"}
dict set rules licon.2 {value 0.17 kind spacing what "min. licon spacing in periphery"}
dict set rules li.1 {value 0.17 kind width what "min. li width outside or crossing areaid:ce"}
dict set rules ct.2 {value 0.19 kind spacing what "min. mcon spacing"}
dict set rules m1.1 {value 0.14 kind width what "min. m1 width"}
dict set rules via.2 {value 0.17 kind spacing what "min. via spacing"}
dict set rules m2.2 {value 0.14 kind spacing what "min. m2 spacing"}
dict set rules via2.2 {value 0.2 kind spacing what "min. via2 spacing"}
dict set rules m3.2 {value 0.3 kind spacing what "min. m3 spacing"}
dict set rules via3.2 {value 0.2 kind spacing what "min. via3 spacing"}
dict set rules m4.2 {value 0.3 kind spacing what "min. m4 spacing"}
dict set rules via4.2 {value 0.8 kind spacing what "min. via4 spacing"}
dict set rules m5.2 {value 1.6 kind spacing what "min. m5 spacing"}
dict set rules nwell.1 {value 0.84 kind width what "min. nwell width"}
dict set rules nwell.2a {value 1.27 kind spacing what "min. nwell spacing (merged if less)"}
dict set rules psdm.1 {value 0.38 kind spacing what "min. psdm spacing in periphery"}
dict set rules psdm.2 {value 0.38 kind width what "min. psdm width in periphery"}
dict set rules nsdm.1 {value 0.38 kind spacing what "min. nsdm spacing in periphery"}
dict set rules nsdm.2 {value 0.38 kind width what "min. nsdm width in periphery"}
dict set rules npc.1 {value 0.27 kind width what "min. npc width"}
dict set rules npc.2 {value 0.27 kind spacing what "min. npc spacing, should be manually merged if less than"}
dict set rules hvtp.1 {value 0.38 kind width what "min. hvtp width"}
dict set rules hvtp.2 {value 0.38 kind spacing what "min. hvtp spacing"}
dict set rules lvtn.1a {value 0.38 kind width what "min. lvtn width"}
dict set rules lvtn.2 {value 0.38 kind spacing what "min. lvtn spacing"}
