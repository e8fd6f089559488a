# counterclk, dumbit and graybit abut in schematic order. A and AB of the
# dumbit cross to APREVB and APREV of the graybit in a joint, and PIN is tied
# to VDD over met3.
