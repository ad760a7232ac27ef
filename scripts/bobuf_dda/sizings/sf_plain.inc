* netlist bobuf_sf_plain.spice
* attempt 5 without the level shift: the follower's gate is N itself
.param NT=16 WP=3.75u LP=2.5u WM=20u LM=10u RFL=24u NO=42 WF=32u LF=0.4u NGF=4
