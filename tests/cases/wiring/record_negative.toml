
[wiring]
layout_commit = "18441ed6d050d2315a0c410ee3a44d965a1ea1cf"
layout_kit = "sky130"
method = "test"
unit = "fF"

[wiring.comparator]
X = -0.5

[wiring.source.comparator]
from = "extracted"
