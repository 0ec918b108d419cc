* The cells of bench ac
* first
.subckt first in out vss
r1 in out 1k
.ends
* second
.subckt second in out vss
r1 in out 1k
.ends
