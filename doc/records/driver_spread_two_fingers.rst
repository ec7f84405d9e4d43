driver_spread, attempt: two replica fingers
===========================================

The M1 replica (xmr1 in ``circuits/bias_gen.sp``) was drawn as two fingers of M1's own geometry, 2 um by 0.15 um, at M1's density, with 100 uA of copy from xmp2 (12.5 uA a finger of xmp2).

Run: a scratch signoff run on the extracted core during the drawn core's repairs (commits f7d7b52 to 05acaf6), ``driver_spread`` over its 30 fixed-seed samples at tt and ``bias_current`` of ``signoff/bias_gen.toml`` at every corner. The figures are those of the finger scan in ``doc/design_notes.rst`` (Driver replica budget). They were not rerun here.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - driver_spread (sigma over mean, 30 samples at tt)
     - 6.4 %
     - at most 3 %
   * - bias_current, worst corner
     - 618 uA
     - at most 700 uA

Not taken: the spread is over twice the limit.
