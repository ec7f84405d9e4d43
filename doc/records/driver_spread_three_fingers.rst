driver_spread, attempt: three replica fingers (the drawn design)
================================================================

The M1 replica (xmr1 in ``circuits/bias_gen.sp``) is three fingers of M1's own geometry, 2 um by 0.15 um, at M1's density, with 150 uA of copy from xmp2.

Runs: a scratch signoff run on the extracted core in the finger scan of ``doc/design_notes.rst`` (Driver replica budget), and the whole run of ``make signoff`` that the README names, with ``driver_spread`` over its 30 fixed-seed samples at tt.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - driver_spread, scratch run
     - 7.1 %
     - at most 3 %
   * - driver_spread, whole run named in the README
     - 4.32 %
     - at most 3 %
   * - bias_current, worst corner
     - 667 uA
     - at most 700 uA

The two spreads differ with the extracted device order of two drawings of the same circuit. This is the largest copy that the 700 uA ``bias_current`` row allows, so it is the design as drawn.
