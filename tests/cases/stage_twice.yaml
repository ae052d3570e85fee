# sink in two stages
stage_twice:
  primitive: composite
  ports: [IN, OUT, VSS]
  devices:
    tail: {device: sg13_lv_nmos, d: OUT, g: IN, s: VSS, b: VSS, w: 2.0, l: 0.13, ng: 2}
    sink: {device: sg13_lv_nmos, d: OUT, g: IN, s: VSS, b: VSS, w: 2.0, l: 0.13, ng: 2}
    hold: {device: sg13_lv_nmos, d: OUT, g: IN, s: VSS, b: VSS, w: 2.0, l: 0.13, ng: 2}
  stages:
    first: [tail, sink]
    second: [sink, hold]
