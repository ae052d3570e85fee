branch_mc: signed UP/DN mismatch of cp_branch with cp_bias at OUT = OUTB = 0.6 V

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 25u
Vcm vcm 0 0.6
Xbias iref vcm mid vbp vbn vlp vhn vdd vss cp_bias
Xbranch out outb up dn vbp vbp vbn vlp vhn mid vdd vss cp_branch

Vout out 0 0.6
Voutb outb 0 0.6
Vup up 0 0
Vdn dn 0 0

* the trim gate sits on VBP, so the mismatch of every device shows and none is trimmed away
.control
op
let supply = v(vdd)
set supply = "$&supply"
let idle = (i(Vout) - i(Voutb)) / 2
set idle = "$&idle"
alter Vup dc = $supply
op
let change = (i(Vout) - i(Voutb)) / 2 - $idle
set up = "$&change"
alter Vup dc = 0
alter Vdn dc = $supply
op
let change = (i(Vout) - i(Voutb)) / 2 - $idle
let mismatch = 100 * ($up + change) / (($up - change) / 2)
echo "mismatch_pct = $&mismatch"
.endc

.end
