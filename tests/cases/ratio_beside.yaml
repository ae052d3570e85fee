# a bias cell beside small_mirror, as cp_bias sits beside mirror_n: spare shares VBN and VSS and is not declared
ratio_beside:
  primitive: composite
  ports: [IREF, VBN, VSS]
  devices:
    diode: {device: sg13_lv_nmos, d: IREF, g: IREF, s: VSS, b: VSS, w: 2.0, l: 3.0, ng: 1}
    tail: {device: sg13_lv_nmos, d: IREF, g: VBN, s: VSS, b: VSS, w: 1.0, l: 3.0, ng: 1}
    spare: {device: sg13_lv_nmos, d: SPARE, g: VBN, s: VSS, b: VSS, w: 1.0, l: 3.0, ng: 1}
  ratio:
    small_mirror.mirror: [tail]
