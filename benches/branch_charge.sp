branch_charge: net charge into OUT of one cycle with identical 200 ps UP and DN pulses from rest, outputs held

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

* one cycle from the operating point, as in branch_pulse; twinpump.settle checks that the period
* after it carries no more than 0.1 fC
.control
tran 5p 3.3334n
meas tran charge integ i(Vout) from = 0 to = 1.6667n
meas tran after integ i(Vout) from = 1.6667n to = 3.3334n
let net = 1e15 * charge
let next = 1e15 * after
echo "net_charge_fc = $&net"
echo "after_charge_fc = $&next"
.endc

.end
