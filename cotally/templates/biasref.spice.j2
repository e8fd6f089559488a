.subckt biasref VBN VSS
* Copy of the comparator tail, so that the tail carries the bench's bias current
{{ nfet("XN1", "VBN", "VBN", "VSS", "VSS", "cmp_tail_n", fingers=5) }}
.ends
