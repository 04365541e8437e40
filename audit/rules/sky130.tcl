# Rule values of the SKY130 process that the audit's checks use, each under the name the
# kit's DRC decks give it. Lengths in um. Most come from the kit's KLayout deck
# (libs.tech/klayout/drc). That deck has no latch-up rule, so LU.2 and LU.3 are as the
# kit's Magic technology file states them.

dict set rules x.1b {value 0.005 what "manufacturing grid of every vertex"}
dict set rules LU.2 {value 15.0 what "n diffusion to the nearest p tap"}
dict set rules LU.3 {value 15.0 what "p diffusion to the nearest n tap"}
