# the README's example mirror with its dummies on the sink's drain, where they would be diodes on OUT
dummy_on_drain:
  primitive: current_mirror
  device: sg13_lv_nmos
  w: 5.0
  l: 3.0
  fingers: 2
  gate: VBN
  source: VSS
  units:
    A: {device: diode, drain: VBN, count: 4}
    B: {device: sink, drain: OUT, count: 4}
  pattern: [ABBA, BAAB]
  dummies: 1
  dummy_net: OUT
  ring: ptap
  ring_net: VSS
  matched:
    mirror: [diode, sink]
  ports: [VBN, OUT, VSS]
