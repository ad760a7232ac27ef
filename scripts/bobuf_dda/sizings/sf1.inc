* netlist bobuf_sf.spice
* attempt 5 at the sizes that bin/cisizer size gives the cell
.param NT=16 WP=7u LP=2.5u WM=20u LM=10u NGM=2 RFL=24u NS=2 WSH=1u LSH=2u CSW=16u NO=40 WF=25u LF=0.45u NGF=4 NTP=21 WPP=25.65u NGP=3
