rectangle m1 0 0 1 1
