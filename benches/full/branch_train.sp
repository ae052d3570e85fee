branch_train: charge into OUT of each period of 200 ps pulse trains at 600 MHz over 100 ns, outputs held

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

* 200 ps at half swing: 180 ps flat plus two 20 ps edges, every 1.6667 ns from 0.5 ns
Vup up 0 pulse(0 {vdd * up_on} 0.5n 20p 20p 180p 1.6667n)
Vdn dn 0 pulse(0 {vdd * dn_on} 0.5n 20p 20p 180p 1.6667n)

* UP alone, DN alone and both, from the operating point; period 8 is the figure that branch_pulse
* and branch_charge took before they moved to single pulses
.control
foreach mode 1 2 3
  set name = up
  alterparam up_on = 1
  alterparam dn_on = 0
  if $mode = 2
    set name = down
    alterparam up_on = 0
    alterparam dn_on = 1
  end
  if $mode = 3
    set name = both
    alterparam dn_on = 1
  end
  reset
  tran 5p 100.002n
  let period = 0
  while period < 60
    let start = period * 1.6667n
    let stop = start + 1.6667n
    meas tran charge integ i(Vout) from = $&start to = $&stop
    let number = period + 1
    let net = 1e15 * charge
    echo "$name train, period $&number: $&net fC"
    if number = 8
      echo "{$name}_period_8_fc = $&net"
    end
    if number = 59
      echo "{$name}_period_59_fc = $&net"
    end
    if number = 60
      echo "{$name}_period_60_fc = $&net"
    end
    let period = period + 1
  end
  destroy all
end
.endc

.end
