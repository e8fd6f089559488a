# SHARED LINES
shared_line WRITE 0
shared_line HOLDB 2
shared_line CLR 3
shared_line HOLD 4
