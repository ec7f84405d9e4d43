.. Made by make datasheet-tables (fairload/datasheet.py) from the run folders in build/signoff/fairload.

.. list-table::
   :header-rows: 1
   :widths: 44 10 10 10 8 18

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - From
   * - Small-signal gain S21 at 2.44 GHz
     - 19.55
     - 24.40
     - 29.95
     - dB
     - extracted core
   * - Highest S11, 2.40 to 2.48 GHz
     - -18.96
     - -18.96
     - -10.28
     - dB
     - extracted core
   * - Output power at the spot drive
     - 7.40
     - 8.11
     - 8.48
     - dBm
     - extracted core
   * - Gain at the spot drive
     - 18.95
     - 24.51
     - 29.68
     - dB
     - extracted core
   * - Gain compression at the spot drive
     - -0.48
     - -0.11
     - 0.60
     - dB
     - extracted core
   * - PAE at the spot drive
     - 13.01
     - 15.05
     - 18.74
     - %
     - extracted core
   * - Second harmonic at the spot drive
     - -43.9
     - -43.9
     - -32.9
     - dBc
     - extracted core
   * - Third harmonic at the spot drive
     - -56.9
     - -56.9
     - -50.9
     - dBc
     - extracted core
   * - Lowest Rollett K, 0.1 to 10 GHz
     - 12.8
     - 25.4
     - 47.3
     - 
     - extracted core
   * - Highest abs(delta), 0.1 to 10 GHz
     - 0.957
     - 0.965
     - 0.972
     - 
     - extracted core
   * - Peak device voltage at 1.9 V, 3 dB above the spot drive
     - 1.751
     - 1.758
     - 1.778
     - V
     - extracted core
   * - DC power, no drive, IREF included
     - 13.39
     - 17.87
     - 22.45
     - mW
     - extracted core
   * - Output-stage idle current
     - 4.45
     - 5.54
     - 6.84
     - mA
     - extracted core
   * - Driver idle current
     - 2.86
     - 3.78
     - 4.59
     - mA
     - extracted core
   * - Wake-up time to 5 % of the final output-stage current
     - 110.7
     - 128.2
     - 149.9
     - ns
     - extracted core
   * - Supply current, PD high
     - 0.003
     - 0.005
     - 0.210
     - uA
     - extracted core
   * - Model gain error at the spot drive
     - 0.003
     - 0.035
     - 0.085
     - dB
     - model
