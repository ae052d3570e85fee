# the ratio entry gives one bare name where a list belongs
ratio_garbled:
  primitive: composite
  ports: [IN, OUT, VSS]
  instances:
    mirror: {cell: small_mirror, nets: {VBN: IN, OUT: OUT, VSS: VSS}}
  devices:
    tail: {device: sg13_lv_nmos, d: OUT, g: IN, s: VSS, b: VSS, w: 2.0, l: 0.5, ng: 2}
  ratio:
    small_mirror.mirror: tail
