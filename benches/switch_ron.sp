Resistor array switches: Ron over its string, every array and subband
.include $ROOT/benches/common/levels.spice

* each array from 0.50 V into a 0.40 V virtual ground, one subband on at a time
vvg vg 0 0.4
va a 0 0.5
von on 0 {vdd}
voff off 0 0
x7a a vg on off 0 rarray_7
x9a a vg on off 0 rarray_9
x12a a vg on off 0 rarray_12
x13a a vg on off 0 rarray_13
x45a a vg on off 0 rarray_45
x7b a vg off on 0 rarray_7
x9b a vg off on 0 rarray_9
x12b a vg off on 0 rarray_12
x13b a vg off on 0 rarray_13
x45b a vg off on 0 rarray_45

.control
set num_threads=1
op
let r7a = 100 * (v(x7a.d4) - 0.4) / (0.5 - v(x7a.d4))
let r9a = 100 * (v(x9a.d4) - 0.4) / (0.5 - v(x9a.d4))
let r12a = 100 * (v(x12a.d4) - 0.4) / (0.5 - v(x12a.d4))
let r13a = 100 * (v(x13a.d4) - 0.4) / (0.5 - v(x13a.d4))
let r45a = 100 * (v(x45a.d4) - 0.4) / (0.5 - v(x45a.d4))
let r7b = 100 * (v(x7b.d1) - 0.4) / (0.5 - v(x7b.d1))
let r9b = 100 * (v(x9b.d1) - 0.4) / (0.5 - v(x9b.d1))
let r12b = 100 * (v(x12b.d1) - 0.4) / (0.5 - v(x12b.d1))
let r13b = 100 * (v(x13b.d1) - 0.4) / (0.5 - v(x13b.d1))
let r45b = 100 * (v(x45b.d1) - 0.4) / (0.5 - v(x45b.d1))
echo "ron_pct = $&r7a"
echo "ron_pct = $&r9a"
echo "ron_pct = $&r12a"
echo "ron_pct = $&r13a"
echo "ron_pct = $&r45a"
echo "ron_pct = $&r7b"
echo "ron_pct = $&r9b"
echo "ron_pct = $&r12b"
echo "ron_pct = $&r13b"
echo "ron_pct = $&r45b"
.endc
.end
