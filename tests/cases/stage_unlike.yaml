# two devices of one stage with fingers of 1.0 and 1.5 um
stage_unlike:
  primitive: composite
  ports: [IN, OUT, VSS]
  devices:
    tail: {device: sg13_lv_nmos, d: OUT, g: IN, s: VSS, b: VSS, w: 2.0, l: 0.13, ng: 2}
    sink: {device: sg13_lv_nmos, d: OUT, g: IN, s: VSS, b: VSS, w: 3.0, l: 0.13, ng: 2}
  stages:
    pair: [tail, sink]
