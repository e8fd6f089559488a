
[wiring]
layout_kit = "sky130"
method = "test"
unit = "fF"

[wiring.comparator]
X = 1.97

[wiring.source.comparator]
from = "extracted"
