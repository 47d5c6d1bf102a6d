Deck with the filter's hints
.include $ROOT/benches/common/nodeset.spice
r1 a 0 1k
.end
