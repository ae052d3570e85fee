branch_charge: net charge into OUT per period with identical 200 ps UP and DN pulses, outputs held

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
Vup up 0 pulse(0 {vdd} 0.5n 20p 20p 180p 1.6667n)
Vdn dn 0 pulse(0 {vdd * dn_pulse} 0.5n 20p 20p 180p 1.6667n)

* eight periods from the operating point; the last is the figure, the one before shows settling
.control
option maxstep = 2p
tran 1p 13.334n
meas tran charge integ i(Vout) from = 11.667n to = 13.334n
meas tran charge_before integ i(Vout) from = 10n to = 11.667n
let net = 1e15 * charge
let before = 1e15 * charge_before
echo "net_charge_fc = $&net"
echo "previous_period_fc = $&before"
.endc

.end
