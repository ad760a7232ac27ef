* netlist bobuf_sf_plain.spice
* attempt 5 without the level shift: the follower's gate is N itself
.param NT=16 WP=7u LP=2.5u WM=20u LM=10u NGM=2 RFL=24u NO=40 WF=25u LF=0.45u NGF=4
