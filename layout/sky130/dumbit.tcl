# A membit alone. COND is tied to the VDD rail over met3, at this level.
