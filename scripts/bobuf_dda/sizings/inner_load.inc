* attempt 4 with 250 fF of MIM on WN inside the cell
.param NT=16 WP=9.1u LP=4u WM=5.8u LM=10u NO=37 WO=20u LO=0.5u NGO=2 CCW=10u RZL=80u CLW=13u
