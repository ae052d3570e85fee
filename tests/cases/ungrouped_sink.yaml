# a third device on the mirror's gate and source that no matched group holds
ungrouped_sink:
  primitive: current_mirror
  device: sg13_lv_nmos
  w: 5.0
  l: 3.0
  fingers: 2
  gate: VBN
  source: VSS
  units:
    A: {device: diode, drain: VBN, count: 2}
    B: {device: sink, drain: OUT, count: 2}
    C: {device: spare, drain: SPARE, count: 2}
  pattern: abba
  dummies: 1
  dummy_net: VSS
  ring: ptap
  ring_net: VSS
  matched:
    mirror: [diode, sink]
  ports: [VBN, OUT, SPARE, VSS]
