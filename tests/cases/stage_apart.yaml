# two devices that share no diffusion net
stage_apart:
  primitive: composite
  ports: [IN, OUT, MID, VSS]
  devices:
    tail: {device: sg13_lv_nmos, d: MID, g: IN, s: VSS, b: VSS, w: 2.0, l: 0.13, ng: 2}
    cascode: {device: sg13_lv_nmos, d: OUT, g: IN, s: IN, b: VSS, w: 2.0, l: 0.13, ng: 2}
  stages:
    pair: [tail, cascode]
