# two stages and a lone device of one well: a stage and the lone device stand in one column, the other stage beside it
floorplan_columns:
  primitive: composite
  ports: [A, B, OUT, OUTB, VSS]
  devices:
    left: {device: sg13_lv_nmos, d: OUT, g: A, s: VSS, b: VSS, w: 4.0, l: 0.13, ng: 2}
    right: {device: sg13_lv_nmos, d: OUTB, g: B, s: VSS, b: VSS, w: 4.0, l: 0.13, ng: 2}
    hold: {device: sg13_lv_nmos, d: OUT, g: B, s: VSS, b: VSS, w: 2.0, l: 0.13, ng: 1}
    keep: {device: sg13_lv_nmos, d: OUTB, g: A, s: VSS, b: VSS, w: 2.0, l: 0.13, ng: 1}
    tie: {device: sg13_lv_nmos, d: OUT, g: OUT, s: VSS, b: VSS, w: 2.0, l: 0.13, ng: 2}
  stages:
    pair: [left, right]
    latch: [hold, keep]
  floorplan:
    - [[pair, tie], latch]
