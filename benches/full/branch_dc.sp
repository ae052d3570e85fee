branch_dc_full: UP and DN currents of cp_branch with cp_bias at seven output voltages, with and without the trim null

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 25u
Vcm vcm 0 0.6
Xbias iref vcm mid vbp vbn vlp vhn vdd vss cp_bias
Xbranch out outb up dn vbp vtp vbn vlp vhn mid vdd vss cp_branch

* trim gate at VBP plus the offset that the trim search sets
Etrim vtp offset vbp 0 1
Vtrim offset 0 0

Vout out 0 0.6
Voutb outb 0 0.6
Vup up 0 0
Vdn dn 0 0

.control
op
let supply = v(vdd)
set supply = "$&supply"

* Each output voltage is measured twice. With the trim gate on VBP the source keeps its ratio
* to the replica, so a ratio error between source and sink shows, and this is mismatch_pct.
* A null of the idle current would trim that error away, so the nulled run (idle current into
* OUTB at 1.2 V - v brought to zero first) only shows the slopes, and is printed apart.
foreach v 0.35 0.45 0.55 0.6 0.65 0.75 0.85
  alter Vout dc = $v
  let other = 1.2 - $v
  set other = "$&other"
  alter Voutb dc = $other

  foreach mode 0 1
    alter Vup dc = 0
    alter Vdn dc = 0
    alter Vtrim dc = 0
    if $mode = 1
      set low = -0.4
      set high = 0.4
      repeat 24
        let centre = ($low + $high) / 2
        set centre = "$&centre"
        alter Vtrim dc = $centre
        op
        let idle = (i(Vout) - i(Voutb)) / 2
        if idle > 0
          set high = $centre
        else
          set low = $centre
        end
      end
    end

    * idle, then UP alone, then DN alone
    op
    let idle = (i(Vout) - i(Voutb)) / 2
    set idle = "$&idle"
    set idle_out = "$&i(Vout)"
    alter Vup dc = $supply
    op
    let change = (i(Vout) - i(Voutb)) / 2 - $idle
    set up = "$&change"
    let change = i(Vout) - $idle_out
    set up_single = "$&change"
    alter Vup dc = 0
    alter Vdn dc = $supply
    op
    let change = (i(Vout) - i(Voutb)) / 2 - $idle
    set down = "$&change"
    let change = i(Vout) - $idle_out
    set down_single = "$&change"

    let mismatch = abs(100 * ($up + $down) / (($up - $down) / 2))
    let mismatch_single = abs(100 * ($up_single + $down_single) / (($up_single - $down_single) / 2))
    let up_ua = 1e6 * $up
    let down_ua = -1e6 * $down
    let idle_ua = 1e6 * $idle

    * every printed value is a figure, so the worst over v is judged with no pick here
    if $mode = 0
      echo "at $v V with the trim on VBP: UP $&up_ua uA, DN $&down_ua uA, idle $&idle_ua uA"
      echo "mismatch_pct = $&mismatch"
      echo "mismatch_se_pct = $&mismatch_single"
      echo "ipump_ua = $&up_ua"
      echo "ipump_ua = $&down_ua"
    else
      echo "at $v V nulled: UP $&up_ua uA, DN $&down_ua uA, idle $&idle_ua uA"
      echo "mismatch_nulled_pct = $&mismatch"

      * a trim that cannot null the branch's own idle current fails the branch
      if abs(idle_ua) > 0.01
        echo "trim search ended $&idle_ua uA from the null"
        echo "mismatch_pct = 100"
      end
    end
  end
end
.endc

.end
