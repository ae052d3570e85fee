# floorplan_rows with a PMOS and an NMOS given as one column
floorplan_column_wells:
  primitive: composite
  ports: [IN, OUT, VDD, VSS]
  instances:
    mirror: {cell: small_mirror, nets: {VBN: IN, OUT: OUT, VSS: VSS}}
  devices:
    pull: {device: sg13_lv_pmos, d: OUT, g: IN, s: VDD, b: VDD, w: 2.0, l: 0.13, ng: 2}
    tail: {device: sg13_lv_nmos, d: OUT, g: IN, s: VSS, b: VSS, w: 2.0, l: 0.5, ng: 2}
  floorplan:
    - [mirror]
    - [[pull, tail]]
