Deck without the filter's hints
r1 a 0 1k
.end
