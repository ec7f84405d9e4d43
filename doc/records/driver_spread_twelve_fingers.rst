driver_spread, attempt: twelve replica fingers
==============================================

The M1 replica (xmr1 in ``circuits/bias_gen.sp``) was drawn as twelve fingers of M1's own geometry, 2 um by 0.15 um, at M1's density, with 600 uA of copy from xmp2.

Run: a scratch signoff run on the extracted core in the finger scan of ``doc/design_notes.rst`` (Driver replica budget), ``driver_spread`` over its 30 fixed-seed samples at tt and ``bias_current`` of ``signoff/bias_gen.toml`` at every corner. Not rerun here.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - driver_spread (sigma over mean, 30 samples at tt)
     - 2.2 %
     - at most 3 %
   * - bias_current, worst corner
     - 1107 uA
     - at most 700 uA

Not taken: the bias current breaks the 700 uA row of bias_gen by 58 %.

Across the four attempts the spread falls as about 10 % over the square root of the finger count. The replica's gate is M1's gate, so its density is M1's, and in strong inversion a lower density's larger gate area and larger gm/I cancel, so the spread follows the copy current alone. 3 % needs about eleven fingers and 550 uA of copy, which the ``bias_current`` row does not allow.
