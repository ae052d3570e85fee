branch_dc: UP and DN currents of cp_branch with cp_bias, OUT swept over 0.35 to 0.85 V

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 25u
Vcm vcm 0 0.6
Xbias iref vcm mid vbp vbn vlp vhn vdd vss cp_bias
Xbranch out outb up dn vbp vtp vbn vlp vhn mid vdd vss cp_branch

* trim gate at VBP plus the offset that the trim sweep sets
Etrim vtp offset vbp 0 1
Vtrim offset 0 0

* OUTB follows 1.2 V - OUT, so one source sweeps both outputs
Vout out 0 0.6
Vtotal total 0 1.2
Eoutb outb total out 0 -1
Vup up 0 0
Vdn dn 0 0

* Every operating point but the first of each sweep starts from the one before, because Newton's
* first step from 0 V fails here and each fresh point costs a whole gmin stepping. A point that
* starts from its neighbour stops iterating sooner, so reltol is tightened until the currents
* agree with fresh operating points to the last printed digit.
.control
option reltol=1e-5

* idle, UP alone and DN alone, OUT from 0.35 to 0.85 V in 11 points
dc Vout 0.35 0.85 0.05
let idle = (i(Vout) - i(Eoutb)) / 2
let idle_out = i(Vout)
let supply = v(vdd)[0]
set supply = "$&supply"
alter Vup dc = $supply
dc Vout 0.35 0.85 0.05
let up = (i(Vout) - i(Eoutb)) / 2 - dc1.idle
let up_single = i(Vout) - dc1.idle_out
alter Vup dc = 0
alter Vdn dc = $supply
dc Vout 0.35 0.85 0.05
let down = (i(Vout) - i(Eoutb)) / 2 - dc1.idle
let down_single = i(Vout) - dc1.idle_out
let output = v(out)

* The trim gate sits on VBP above, so a ratio error between source and sink shows. The trim must
* still be able to null the branch's idle current at every output voltage, as the loop in cp_quad
* would: the idle current has to change sign between the two ends of the trim range.
alter Vdn dc = 0
dc Vout 0.35 0.85 0.05 Vtrim -0.4 0.4 0.8
let trimmed = (i(Vout) - i(Eoutb)) / 2

let k = 0
while k < length(dc3.output)
  let v_out = dc3.output[k]
  let up_ua = 1e6 * dc2.up[k]
  let down_ua = -1e6 * dc3.down[k]
  let idle_ua = 1e6 * dc1.idle[k]
  let mismatch = abs(100 * (dc2.up[k] + dc3.down[k]) / ((dc2.up[k] - dc3.down[k]) / 2))
  let mismatch_single = abs(100 * (dc2.up_single[k] + dc3.down_single[k]) / ((dc2.up_single[k] - dc3.down_single[k]) / 2))
  echo "at $&v_out V: UP $&up_ua uA, DN $&down_ua uA, idle $&idle_ua uA"

  * every printed value is a figure, so the worst over OUT is judged with no pick here
  echo "mismatch_pct = $&mismatch"
  echo "mismatch_se_pct = $&mismatch_single"
  echo "ipump_ua = $&up_ua"
  echo "ipump_ua = $&down_ua"

  let low_end = 1e6 * trimmed[k]
  let high_end = 1e6 * trimmed[k + length(dc3.output)]
  echo "at $&v_out V the trim range gives $&low_end to $&high_end uA of idle current"
  if low_end * high_end >= 0
    echo "the trim cannot null the idle current at $&v_out V"
    echo "mismatch_pct = 100"
  end
  let k = k + 1
end
.endc

.end
