Area
====

The pump must fit in 3000 um2, so we keep the drawn area and the gate density
of every laid-out cell here and replace the estimates of the cp_quad budget
with drawn figures as each part is drawn. Gate density is the gate area of
the devices, without dummies, over the cell's bounding box, guard ring
included.

Drawn cells
-----------

From ``make area`` on the cells of this commit. The areas equal the
CELL.area_um2 figures of the LVS check in ``signoff run``, and the gate areas
equal the sizes in the YAML (for example 2 x 30/6 um = 360 um2 for mirror_n,
which tests/test_area.py holds).

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Device gate (um2)
     - Dummy gate (um2)
     - Gate density
   * - mirror_p
     - 65.06 x 18.98
     - 1234.8
     - 336.0
     - 28.0
     - 0.272
   * - mirror_n
     - 66.44 x 17.54
     - 1165.4
     - 360.0
     - 90.0
     - 0.309
   * - steer_p
     - 8.28 x 11.84
     - 98.0
     - 5.2
     - 1.3
     - 0.053
   * - steer_n
     - 7.74 x 11.30
     - 87.5
     - 5.2
     - 1.3
     - 0.059

The mirrors reach about 0.3 because every row carries its Metal2 buses beside
the fingers rather than over them. The cp_quad budget assumes arrays near 0.5,
which needs the buses over the fingers. The steering pairs are small devices
inside a ring of their own, so most of their area is ring and clearance.

cp_drive, cp_branch and cp_bias have netlists only and no drawn area yet. The
estimate for cp_quad at these densities and sizes is about 7800 um2
(doc/branch.rst), and the row pump_area stays on signoff/pending.
