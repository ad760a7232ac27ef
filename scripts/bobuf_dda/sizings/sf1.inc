* netlist bobuf_sf.spice
* attempt 5: 8 uA pair tails, 20 uA follower, a 1 uA level shift, W+ as in the cell
.param NT=16 WP=3.75u LP=2.5u WM=20u LM=10u RFL=24u NS=2 WSH=1u LSH=2u CSW=16u NO=40 WF=32u LF=0.4u NGF=4 NTP=21 WPP=25.65u NGP=3
