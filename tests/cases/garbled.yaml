# an unclosed flow sequence
garbled:
  primitive: current_mirror
  device: [sg13_lv_nmos
  w: 5.0
