# A membit alone. Its COND is tied to VDD in met1 by a joint at the left edge.
