mirror_dc: output current of mirror_n and mirror_p against OUT

Vdd vdd 0 {vdd}
Vss vss 0 0

* NMOS mirror, leg tied as the diode and fed with 50 uA
Idiode vdd vbn 50u
Vsink sink 0 0.6
Xn vbn sink vbn vss mirror_n

* PMOS mirror, reference and trim tied to VBP here because the pump sets VBP with an amplifier
Ireference vbp vss 50u
Vsource source 0 0.6
Xp vbp source vbp vbp vdd mirror_p

.control
let reference = 50u

* Points 0, 50 and 100 of each sweep are OUT = 0.35, 0.6 and 0.85 V, so a new step
* must move the indices below too.

* sink sweep
dc Vsink 0.35 0.85 0.005
let sink_current = -i(Vsink)
let sink_conductance = deriv(sink_current)
let sink_low = sink_current[0]
let sink_middle = sink_current[50]
let sink_high = sink_current[100]
let sink_gate = v(vbn)[50]

let sink_error_035_pct = 100 * (sink_low / reference - 1)
let sink_error_060_pct = 100 * (sink_middle / reference - 1)
let sink_error_085_pct = 100 * (sink_high / reference - 1)
let sink_change_pct = 100 * (sink_high - sink_low) / reference
let sink_rout_mohm = 1e-6 / sink_conductance[50]
echo "sink_error_035_pct = $&sink_error_035_pct"
echo "sink_error_060_pct = $&sink_error_060_pct"
echo "sink_error_085_pct = $&sink_error_085_pct"
echo "sink_change_pct = $&sink_change_pct"
echo "sink_diode_vgs_v = $&sink_gate"
echo "sink_rout_mohm = $&sink_rout_mohm"

* source sweep
dc Vsource 0.35 0.85 0.005
let source_current = i(Vsource)
let source_conductance = deriv(source_current)
let source_low = source_current[0]
let source_middle = source_current[50]
let source_high = source_current[100]
let source_gate = v(vdd)[50] - v(vbp)[50]

let source_error_035_pct = 100 * (source_low / reference - 1)
let source_error_060_pct = 100 * (source_middle / reference - 1)
let source_error_085_pct = 100 * (source_high / reference - 1)
let source_change_pct = 100 * (source_high - source_low) / reference
let source_rout_mohm = -1e-6 / source_conductance[50]
echo "source_error_035_pct = $&source_error_035_pct"
echo "source_error_060_pct = $&source_error_060_pct"
echo "source_error_085_pct = $&source_error_085_pct"
echo "source_change_pct = $&source_change_pct"
echo "source_diode_vsg_v = $&source_gate"
echo "source_rout_mohm = $&source_rout_mohm"
.endc

.end
