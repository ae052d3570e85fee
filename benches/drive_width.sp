drive_width: widths of the UP and DN steering with one identical 200 ps pulse on each, outputs held

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 25u
Vcm vcm 0 0.6
Xbias iref vcm mid vbp vbn vlp vhn vdd vss cp_bias
Xbranch out outb up dn vbp vbp vbn vlp vhn mid vdd vss cp_branch

Vout out 0 0.6
Voutb outb 0 0.6

* 200 ps at half swing on both inputs
Vup up 0 pulse(0 {vdd} 1n 20p 20p 180p 10n)
Vdn dn 0 pulse(0 {vdd} 1n 20p 20p 180p 10n)

* A pair hands its current over where its two gates cross, so each width runs from crossing to
* crossing; the stage outputs are timed at half supply.
.control
option maxstep = 2p
tran 1p 2.5n
let half = v(vdd) / 2
meas tran up_on when v(xbranch.gu) = v(xbranch.gub) cross = 1
meas tran up_off when v(xbranch.gu) = v(xbranch.gub) cross = 2
meas tran down_on when v(xbranch.gd) = v(xbranch.gdb) cross = 1
meas tran down_off when v(xbranch.gd) = v(xbranch.gdb) cross = 2
meas tran stage_up_on when v(xbranch.tu) = half rise = 1
meas tran stage_up_off when v(xbranch.tu) = half fall = 1
meas tran stage_down_on when v(xbranch.td) = half rise = 1
meas tran stage_down_off when v(xbranch.td) = half fall = 1
let up_width = 1e12 * (up_off - up_on)
let down_width = 1e12 * (down_off - down_on)
let stage_difference = 1e12 * ((stage_up_off - stage_up_on) - (stage_down_off - stage_down_on))
let difference = up_width - down_width
let charge = 50e-6 * difference * 1e-12 * 1e15
echo "up_width_ps = $&up_width"
echo "down_width_ps = $&down_width"
echo "width_difference_ps = $&difference"
echo "stage_difference_ps = $&stage_difference"
echo "width_charge_fc = $&charge"
.endc

.end
