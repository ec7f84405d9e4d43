driver_spread, attempt: six replica fingers
===========================================

The M1 replica (xmr1 in ``circuits/bias_gen.sp``) was drawn as six fingers of M1's own geometry, 2 um by 0.15 um, at M1's density, with 300 uA of copy from xmp2.

Run: a scratch signoff run on the extracted core in the finger scan of ``doc/design_notes.rst`` (Driver replica budget), ``driver_spread`` over its 30 fixed-seed samples at tt and ``bias_current`` of ``signoff/bias_gen.toml`` at every corner. Not rerun here.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - driver_spread (sigma over mean, 30 samples at tt)
     - 3.4 %
     - at most 3 %
   * - bias_current, worst corner
     - 813 uA
     - at most 700 uA

Not taken: the spread still misses its row, and the bias current breaks the 700 uA row of bias_gen.
