# Listed misses

# Suite, test and the row of signoff/pending that describes its failure
miss tclsh char-leakage-built-corners miss:case:leakage_corners
miss tclsh margins-hand-calculation miss:case:margins_hand_calculation
