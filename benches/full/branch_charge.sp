branch_charge_full: net charge into OUT of one cycle with identical 200 ps UP and DN pulses from rest, 1 ps steps and four periods

.param dn_pulse = 1

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 25u
Vcm vcm 0 0.6
Xbias iref vcm mid vbp vbn vlp vhn vdd vss cp_bias
Xbranch out outb up dn vbp vbp vbn vlp vhn mid vdd vss cp_branch

Vout out 0 0.6
Voutb outb 0 0.6

* 200 ps at half swing: 180 ps flat plus two 20 ps edges; dn_pulse = 0 leaves DN low
Vup up 0 pulse(0 {vdd} 0.5n 20p 20p 180p 1u)
Vdn dn 0 pulse(0 {vdd * dn_pulse} 0.5n 20p 20p 180p 1u)

* the short form's method with a 1 ps step and three periods after the cycle's own
.control
tran 1p 6.6668n
meas tran charge integ i(Vout) from = 0 to = 1.6667n
meas tran after integ i(Vout) from = 1.6667n to = 3.3334n
meas tran later integ i(Vout) from = 3.3334n to = 6.6668n
let net = 1e15 * charge
let next = 1e15 * after
let rest = 1e15 * later
echo "net_charge_fc = $&net"
echo "after_charge_fc = $&next"
echo "two periods later: $&rest fC"
.endc

.end
