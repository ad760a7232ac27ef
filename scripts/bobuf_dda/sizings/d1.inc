* attempt 4, the sizing carried through every run
.param NT=16 WP=9.1u LP=4u WM=5.8u LM=10u NO=37 WO=20u LO=0.5u NGO=2 CCW=10u RZL=80u
