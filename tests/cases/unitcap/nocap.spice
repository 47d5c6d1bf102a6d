* capacitances and no MIM device

.subckt row
C0 bot top 14f
C1 top sub 0.0052p $ **FLOATING
C2 bot sub 7.7f $ **FLOATING
.ends
