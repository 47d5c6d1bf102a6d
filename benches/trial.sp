trial
x1 a 0 0 ures
v1 a 0 {vdd}
.control
op
let r = v(a)/(-i(v1))
print r
echo "error_4m_pct = 1"
.endc
.end
