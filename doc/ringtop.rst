..
   ----------------------------------------------------------------------------------------
   ringtop.rst  Report of the routed block uv_ringtop
   ----------------------------------------------------------------------------------------

======================================
uv_ringtop: report of the routed block
======================================

Written by uvring.ring.block from the run commit 97b3cb1, make block.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - die
     - 169.92 um x 170.10 um
   * - core
     - 134.40 um x 132.30 um
   * - cell area (fill aside)
     - 9404.0 um2
   * - core utilisation
     - 52.9%
   * - fill cells
     - 2436
   * - wire length
     - 14467 um
   * - detailed-route violations, last iteration
     - 0

Instances by ring and cell:

.. list-table::
   :header-rows: 1

   * - cell
     - rtz
     - rto
     - twin
     - rtz3
     - rto3
   * - uv_c2_1
     - 60
     - 60
     - 0
     - 32
     - 32
   * - uv_c2r_1
     - 8
     - 0
     - 0
     - 6
     - 0
   * - uv_c2s_1
     - 0
     - 8
     - 0
     - 0
     - 6
   * - uv_c3r_1
     - 0
     - 0
     - 0
     - 4
     - 0
   * - uv_c3s_1
     - 0
     - 0
     - 0
     - 0
     - 4
   * - uv_drreg_r_1
     - 12
     - 0
     - 0
     - 9
     - 0
   * - uv_drreg_s_1
     - 0
     - 12
     - 0
     - 0
     - 9
   * - sg13g2_a21oi_1
     - 0
     - 0
     - 92
     - 0
     - 0
   * - sg13g2_and2_1
     - 0
     - 44
     - 0
     - 0
     - 31
   * - sg13g2_inv_1
     - 0
     - 0
     - 92
     - 0
     - 0
   * - sg13g2_inv_4
     - 4
     - 4
     - 4
     - 4
     - 4
   * - sg13g2_nand2_1
     - 0
     - 0
     - 92
     - 0
     - 0
   * - sg13g2_nor2_1
     - 0
     - 0
     - 60
     - 0
     - 0
   * - sg13g2_o21ai_1
     - 0
     - 0
     - 32
     - 0
     - 0
   * - sg13g2_or2_1
     - 44
     - 0
     - 44
     - 31
     - 0
   * - total
     - 128
     - 128
     - 416
     - 86
     - 86
