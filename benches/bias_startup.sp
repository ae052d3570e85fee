bias_startup: cp_bias with cp_branch from eight starts, supplies ramped from 0 V with VBP, VLP and VHN held at 0 V or VDD

* one pump cell with its bias, outputs held at 0.6 V and both pulses low
.subckt start_copy vdd vss vcm vbp mid vlp vhn
Iref vdd iref 25u
Vbias vdd vddbias 0
Xbias iref vcm mid vbp vbn vlp vhn vddbias vss cp_bias
Xbranch out outb up dn vbp vbp vbn vlp vhn mid vdd vss cp_branch
Vout out vss 0.6
Voutb outb vss 0.6
Vup up vss 0
Vdn dn vss 0
.ends start_copy

* the supply and VCM rise over 1 us; the current source follows VDD
Vdd vdd 0 pwl(0 0 1u {vdd})
Vss vss 0 0
Vcm vcm 0 pwl(0 0 1u 0.6)

X1 vdd vss vcm vbp1 mid1 vlp1 vhn1 start_copy
X2 vdd vss vcm vbp2 mid2 vlp2 vhn2 start_copy
X3 vdd vss vcm vbp3 mid3 vlp3 vhn3 start_copy
X4 vdd vss vcm vbp4 mid4 vlp4 vhn4 start_copy
X5 vdd vss vcm vbp5 mid5 vlp5 vhn5 start_copy
X6 vdd vss vcm vbp6 mid6 vlp6 vhn6 start_copy
X7 vdd vss vcm vbp7 mid7 vlp7 vhn7 start_copy
X8 vdd vss vcm vbp8 mid8 vlp8 vhn8 start_copy

* every combination of VBP, VLP and VHN held at 0 V or at VDD through the ramp, then let go at 1.5 us
* (a .ic with uic does not hold a node that a device drives, so the nodes are held by switches)
.model hold sw vt = 0.5 vh = 0.1 ron = 1 roff = 1e12
Vrelease release 0 pwl(0 1 1.5u 1 1.51u 0)
Svbp1 vbp1 vss release 0 hold
Svlp1 vlp1 vss release 0 hold
Svhn1 vhn1 vss release 0 hold
Svbp2 vbp2 vss release 0 hold
Svlp2 vlp2 vss release 0 hold
Svhn2 vhn2 vdd release 0 hold
Svbp3 vbp3 vss release 0 hold
Svlp3 vlp3 vdd release 0 hold
Svhn3 vhn3 vss release 0 hold
Svbp4 vbp4 vss release 0 hold
Svlp4 vlp4 vdd release 0 hold
Svhn4 vhn4 vdd release 0 hold
Svbp5 vbp5 vdd release 0 hold
Svlp5 vlp5 vss release 0 hold
Svhn5 vhn5 vss release 0 hold
Svbp6 vbp6 vdd release 0 hold
Svlp6 vlp6 vss release 0 hold
Svhn6 vhn6 vdd release 0 hold
Svbp7 vbp7 vdd release 0 hold
Svlp7 vlp7 vdd release 0 hold
Svhn7 vhn7 vss release 0 hold
Svbp8 vbp8 vdd release 0 hold
Svlp8 vlp8 vdd release 0 hold
Svhn8 vhn8 vdd release 0 hold

.control
tran 10n 10u uic
foreach copy 1 2 3 4 5 6 7 8
  foreach node vbp mid vlp vhn
    meas tran initial find v({$node}{$copy}) at = 1.4u
    meas tran final find v({$node}{$copy}) at = 10u
    meas tran earlier find v({$node}{$copy}) at = 9u
    echo "start_{$node}_{$copy}_v = $&initial"
    echo "end_{$node}_{$copy}_v = $&final"
    echo "before_{$node}_{$copy}_v = $&earlier"
  end
end

* the state of the first copy: the rails beside their stacks, and what cp_bias draws besides IREF
meas tran bias_current find i(v.x1.vbias) at = 10u
meas tran stack_low find v(x1.xbias.vlr) at = 10u
meas tran stack_high find v(x1.xbias.vhr) at = 10u
let bias_ua = 1e6 * bias_current
echo "bias_supply_ua = $&bias_ua"
echo "vlr_v = $&stack_low"
echo "vhr_v = $&stack_high"
.endc

.end
