# The ladder sits left of the membit. APREVB and APREV are the tracks of A
# and AB of the bit to the left, and COND meets the membit on the right.
track graybit HOLDB 0 left right
track graybit HOLD 1 left right
track graybit WRITE 2 left right
track graybit CLR 3 left right
track graybit APREVB 4 left
track graybit APREV 5 left
track graybit COND 6 right
