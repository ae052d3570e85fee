# a two-high PMOS stack with a diode on top, as a replica stack is drawn
small_stack:
  primitive: cascode_stack
  device: sg13_lv_pmos
  w: 2.0
  stack:
    - {device: source, gate: VBP, l: 2.0}
    - {device: diode, gate: TOP, l: 0.2}
  chain: [VDD, MIDDLE, TOP]
  units: 2
  dummies: 1
  dummy_net: VDD
  ring: ntap
  ring_net: VDD
  ports: [VBP, TOP, VDD]
