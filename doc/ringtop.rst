..
   ----------------------------------------------------------------------------------------
   ringtop.rst  Report of the routed block uv_ringtop
   ----------------------------------------------------------------------------------------

======================================
uv_ringtop: report of the routed block
======================================

Written by uvring.ring.block from the run commit ba21d50, taskset -c 3,4 make block JOBS=2.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - die
     - 151.68 um x 151.20 um
   * - core
     - 116.16 um x 113.40 um
   * - cell area (fill aside)
     - 6865.7 um2
   * - core utilisation
     - 52.1%
   * - fill cells
     - 1830
   * - wire length
     - 10758 um
   * - detailed-route violations, last iteration
     - 0

Instances by ring and cell:

.. list-table::
   :header-rows: 1

   * - cell
     - rtz
     - rto
     - twin
   * - uv_c2_1
     - 60
     - 60
     - 0
   * - uv_c2r_1
     - 8
     - 0
     - 0
   * - uv_c2s_1
     - 0
     - 8
     - 0
   * - uv_drreg_r_1
     - 12
     - 0
     - 0
   * - uv_drreg_s_1
     - 0
     - 12
     - 0
   * - sg13g2_a21oi_1
     - 0
     - 0
     - 92
   * - sg13g2_and2_1
     - 0
     - 44
     - 0
   * - sg13g2_inv_1
     - 0
     - 0
     - 92
   * - sg13g2_inv_4
     - 4
     - 4
     - 4
   * - sg13g2_nand2_1
     - 0
     - 0
     - 92
   * - sg13g2_nor2_1
     - 0
     - 0
     - 60
   * - sg13g2_o21ai_1
     - 0
     - 0
     - 32
   * - sg13g2_or2_1
     - 44
     - 0
     - 44
   * - total
     - 128
     - 128
     - 416
