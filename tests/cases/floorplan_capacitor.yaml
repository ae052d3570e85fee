# small_composite with a floorplan; its capacitor has no place over rows yet
floorplan_capacitor:
  primitive: composite
  ports: [IN, OUT, VSS]
  instances:
    mirror: {cell: small_mirror, nets: {VBN: IN, OUT: OUT, VSS: VSS}}
  devices:
    tail: {device: sg13_lv_nmos, d: OUT, g: IN, s: VSS, b: VSS, w: 2.0, l: 0.5, ng: 2}
    hold: {device: cap_cmim, plus: IN, minus: VSS, w: 5.0, l: 5.0}
  floorplan:
    - [mirror, tail]
