branch_pulse: charge into OUT of single UP or DN pulses of 50 to 400 ps from rest, outputs held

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

* one pulse at 0.5 ns, its width at half swing a flat top plus one 20 ps edge; the DC sources in
* series set the levels for op
Vup up up_level pulse(0 {vdd * up_on} 0.5n 20p 20p {width - 20p} 1u)
Vup_level up_level 0 0
Vdn dn dn_level pulse(0 {vdd * dn_on} 0.5n 20p 20p {width - 20p} 1u)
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

* Each pulse starts from the operating point and its charge is taken over the first 1.6667 ns
* period. A train of pulses does not settle in a few periods here, because the VBP loop of
* cp_bias rings for some 100 ns after each pulse. The period after the pulse must carry no more
* than 0.1 fC, which twinpump.pulse checks. A 5 ps step moved no charge by more than 0.07 fC
* from a 1 ps step at any corner (benches/full/branch_pulse.sp, doc/ci_time.rst).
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
    tran 5p 3.3334n
    meas tran charge integ i(Vout) from = 0 to = 1.6667n
    meas tran after integ i(Vout) from = 1.6667n to = 3.3334n
    let net = 1e15 * charge
    let next = 1e15 * after
    echo "{$side}_{$ps}ps_fc = $&net"
    echo "{$side}_{$ps}ps_after_fc = $&next"
    destroy all
  end
end
.endc

.end
