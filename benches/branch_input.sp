branch_input: charge that the PFD puts into UP and into DN on each edge, as an input capacitance

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 25u
Vcm vcm 0 0.6
Xbias iref vcm mid vbp vbn vlp vhn vdd vss cp_bias
Xbranch out outb up dn vbp vbp vbn vlp vhn mid vdd vss cp_branch

Vout out 0 0.6
Voutb outb 0 0.6

* a 1 ns pulse on UP, then one on DN; each edge takes 20 ps
Vup up 0 pulse(0 {vdd} 0.5n 20p 20p 980p 10n)
Vdn dn 0 pulse(0 {vdd} 2.5n 20p 20p 980p 10n)

* The input also charges the node behind the drive's pass gate, so the charge over 300 ps from the
* start of each edge is taken, and C = Q / VDD.
.control
tran 1p 4.5n
let supply = v(vdd)
meas tran up_rise integ i(Vup) from = 0.5n to = 0.8n
meas tran up_fall integ i(Vup) from = 1.5n to = 1.8n
meas tran down_rise integ i(Vdn) from = 2.5n to = 2.8n
meas tran down_fall integ i(Vdn) from = 3.5n to = 3.8n
let up_rise_ff = -1e15 * up_rise / supply[0]
let up_fall_ff = 1e15 * up_fall / supply[0]
let down_rise_ff = -1e15 * down_rise / supply[0]
let down_fall_ff = 1e15 * down_fall / supply[0]
echo "up_rise_ff = $&up_rise_ff"
echo "up_fall_ff = $&up_fall_ff"
echo "down_rise_ff = $&down_rise_ff"
echo "down_fall_ff = $&down_fall_ff"
.endc

.end
