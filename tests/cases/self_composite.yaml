# a composite that places itself
self_composite:
  primitive: composite
  ports: [A]
  instances:
    again: {cell: self_composite, nets: {A: A}}
