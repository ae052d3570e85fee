# gate pull-ups to VHN of three fingers, their source on the high side, so each row ends in a drain
three_finger_pullup:
  primitive: steering_pair
  device: sg13_lv_nmos
  w: 2.0
  l: 0.13
  fingers: 3
  source: VHN
  units:
    A: {device: pullup, gate: UPB, drain: GU, count: 1}
    B: {device: pullup_idle, gate: UP, drain: GI, count: 1}
  pattern: [A, B]
  dummies: 1
  dummy_net: VHN
  ring: ptap
  ring_net: VSS
  matched:
    pair: [pullup, pullup_idle]
  ports: [UP, UPB, GU, GI, VHN, VSS]
