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
     - 20.87
     - 24.69
     - 29.30
     - dB
     - extracted core
   * - Highest S11, 2.40 to 2.48 GHz
     - -19.13
     - -19.13
     - -10.58
     - dB
     - extracted core
   * - Output power at the spot drive
     - 7.50
     - 8.14
     - 8.60
     - dBm
     - extracted core
   * - Gain at the spot drive
     - 20.55
     - 24.83
     - 28.94
     - dB
     - extracted core
   * - Gain compression at the spot drive
     - -0.60
     - -0.14
     - 0.50
     - dB
     - extracted core
   * - PAE at the spot drive
     - 13.06
     - 15.65
     - 18.22
     - %
     - extracted core
   * - Second harmonic at the spot drive
     - -40.1
     - -40.1
     - -30.3
     - dBc
     - extracted core
   * - Third harmonic at the spot drive
     - -50.0
     - -47.8
     - -42.0
     - dBc
     - extracted core
   * - Lowest Rollett K, 0.1 to 10 GHz
     - 13.5
     - 22.9
     - 36.3
     - 
     - extracted core
   * - Highest abs(delta), 0.1 to 10 GHz
     - 0.818
     - 0.830
     - 0.844
     - 
     - extracted core
   * - Peak device voltage at 1.9 V, 3 dB above the spot drive
     - 1.757
     - 1.763
     - 1.790
     - V
     - extracted core
   * - DC power, no drive, IREF included
     - 14.86
     - 18.34
     - 22.32
     - mW
     - extracted core
   * - Output-stage idle current
     - 4.46
     - 5.55
     - 6.86
     - mA
     - extracted core
   * - Driver idle current
     - 3.60
     - 3.96
     - 4.30
     - mA
     - extracted core
   * - Wake-up time to 5 % of the final output-stage current
     - 83.5
     - 97.4
     - 113.3
     - ns
     - extracted core
   * - Supply current, PD high
     - 0.000
     - 0.000
     - 0.036
     - uA
     - extracted core
   * - PD pin current, PD high
     - -0.000
     - 0.000
     - 0.000
     - uA
     - extracted core
   * - Supply and PD pin currents together, PD high
     - 0.000
     - 0.000
     - 0.036
     - uA
     - extracted core
   * - Peak device voltage at 1.9 V, PD high and through its release
     - 1.906
     - 1.908
     - 1.909
     - V
     - extracted core
   * - Model gain error at the spot drive
     - 0.002
     - 0.048
     - 0.106
     - dB
     - model
