# the ratio list names a device that the cell does not hold
ratio_unknown:
  primitive: composite
  ports: [IN, OUT, VSS]
  instances:
    mirror: {cell: small_mirror, nets: {VBN: IN, OUT: OUT, VSS: VSS}}
  devices:
    tail: {device: sg13_lv_nmos, d: OUT, g: IN, s: VSS, b: VSS, w: 2.0, l: 0.5, ng: 2}
  ratio:
    small_mirror.mirror: [tial]
