# counterclk, dumbit and graybit abut in schematic order, and their tracks
# meet at the edges. The ladder input PIN is tied to the VDD rail here.
