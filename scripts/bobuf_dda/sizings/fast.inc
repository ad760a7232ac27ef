* attempt 4 with larger tails and output stage, over the supply row
.param NT=24 WP=13.6u LP=4u WM=5.8u LM=10u NO=60 WO=20u LO=0.5u NGO=2 CCW=10u RZL=80u
