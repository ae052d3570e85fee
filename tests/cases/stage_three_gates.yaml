# three devices on one source with three gate nets
stage_three_gates:
  primitive: composite
  ports: [A, B, C, OUT, VSS]
  devices:
    first: {device: sg13_lv_nmos, d: OUT, g: A, s: VSS, b: VSS, w: 2.0, l: 0.13, ng: 2}
    second: {device: sg13_lv_nmos, d: OUT, g: B, s: VSS, b: VSS, w: 2.0, l: 0.13, ng: 2}
    third: {device: sg13_lv_nmos, d: OUT, g: C, s: VSS, b: VSS, w: 2.0, l: 0.13, ng: 2}
  stages:
    all: [first, second, third]
