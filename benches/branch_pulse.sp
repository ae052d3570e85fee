branch_pulse: charge into OUT per period from single UP or DN pulses of 50 to 400 ps, outputs held

.param width = 200p
.param up_on = 1
.param dn_on = 0

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 25u
Vcm vcm 0 0.6
Xbias iref vcm mid vbp vbn vlp vhn vdd vss cp_bias
Xbranch out outb up dn vbp vbp vbn vlp vhn mid vdd vss cp_branch

Vout out 0 0.6
Voutb outb 0 0.6

* width at half swing: flat top plus one 20 ps edge; the DC sources in series set the levels for op
Vup up up_level pulse(0 {vdd * up_on} 0.5n 20p 20p {width - 20p} 1.6667n)
Vup_level up_level 0 0
Vdn dn dn_level pulse(0 {vdd * dn_on} 0.5n 20p 20p {width - 20p} 1.6667n)
Vdn_level dn_level 0 0

.control
op
let supply = v(vdd)
set supply = "$&supply"

* pump current as branch_dc takes it at OUT = OUTB = 0.6 V
let idle = (i(Vout) - i(Voutb)) / 2
set idle = "$&idle"
alter Vup_level dc = $supply
op
let up_ua = 1e6 * ((i(Vout) - i(Voutb)) / 2 - $idle)
set up_ua = "$&up_ua"
alter Vup_level dc = 0
alter Vdn_level dc = $supply
op
let down_ua = -1e6 * ((i(Vout) - i(Voutb)) / 2 - $idle)
set down_ua = "$&down_ua"
alter Vdn_level dc = 0
echo "ipump_up_ua = $up_ua"
echo "ipump_down_ua = $down_ua"

* eight periods from the operating point, the last one integrated
option maxstep = 2p
foreach up_on 1 0
  let dn_on = 1 - $up_on
  set dn_on = "$&dn_on"
  alterparam up_on = $up_on
  alterparam dn_on = $dn_on
  set side = down
  if $up_on = 1
    set side = up
  end
  foreach ps 50 100 200 400
    let seconds = $ps * 1e-12
    set seconds = "$&seconds"
    alterparam width = $seconds
    reset
    tran 1p 13.334n
    meas tran charge integ i(Vout) from = 11.667n to = 13.334n
    meas tran charge_before integ i(Vout) from = 10n to = 11.667n
    let net = 1e15 * charge
    let before = 1e15 * charge_before
    echo "{$side}_{$ps}ps_fc = $&net"
    echo "previous period, $side $ps ps: $&before fC"
    destroy all
  end
end
.endc

.end
