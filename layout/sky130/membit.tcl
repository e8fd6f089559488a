# The shared lines run through the bit to its neighbours. A and AB reach the
# right edge, where the ladder of the next bit abuts, and COND the left edge,
# where its own ladder does.
track membit HOLDB 0 left right
track membit HOLD 1 left right
track membit WRITE 2 left right
track membit CLR 3 left right
track membit A 4 right
track membit AB 5 right
track membit COND 6 left
