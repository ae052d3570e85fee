# three units each, which abba cannot place in one row
odd_units:
  primitive: current_mirror
  device: sg13_lv_nmos
  w: 5.0
  l: 3.0
  fingers: 2
  gate: VBN
  source: VSS
  units:
    A: {device: diode, drain: VBN, count: 3}
    B: {device: sink, drain: OUT, count: 3}
  pattern: abba
  dummies: 1
  dummy_net: VSS
  ring: ptap
  ring_net: VSS
  matched:
    mirror: [diode, sink]
  ports: [VBN, OUT, VSS]
