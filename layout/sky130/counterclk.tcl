# HOLD, HOLDB and WRITE leave on the right, into the bits of the slice.
track counterclk HOLDB 0 right
track counterclk HOLD 1 right
track counterclk WRITE 2 right
