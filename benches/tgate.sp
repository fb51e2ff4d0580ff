* tgate on-resistance
Vdda vdda 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Itest 0 a 10u
Vb b 0 1.5

Xdut a b en enb vdda 0 tgate

.control
dc Vb 0.9 2.1 0.02
let ron = (v(a) - v(b)) / 10u
let ron_max_kohm = vecmax(ron) / 1k
let ron_min_kohm = vecmin(ron) / 1k
print ron_max_kohm ron_min_kohm
.endc
.end
