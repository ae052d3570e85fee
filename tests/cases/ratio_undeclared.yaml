# a tail on the mirror's gate and source that is neither in its group nor declared a ratio device
ratio_undeclared:
  primitive: composite
  ports: [IN, OUT, VSS]
  instances:
    mirror: {cell: small_mirror, nets: {VBN: IN, OUT: OUT, VSS: VSS}}
  devices:
    tail: {device: sg13_lv_nmos, d: TAIL, g: IN, s: VSS, b: VSS, w: 2.0, l: 0.5, ng: 2}
    load: {device: sg13_lv_nmos, d: OUT, g: TAIL, s: VSS, b: VSS, w: 2.0, l: 0.5, ng: 2}
