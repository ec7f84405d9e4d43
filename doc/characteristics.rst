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
     - 20.45
     - 24.55
     - 29.02
     - dB
     - extracted core
   * - Highest S11, 2.40 to 2.48 GHz
     - -19.32
     - -19.32
     - -10.58
     - dB
     - extracted core
   * - Output power at the spot drive
     - 7.37
     - 8.09
     - 8.73
     - dBm
     - extracted core
   * - Gain at the spot drive
     - 20.06
     - 24.64
     - 28.73
     - dB
     - extracted core
   * - Gain compression at the spot drive
     - -0.73
     - -0.09
     - 0.63
     - dB
     - extracted core
   * - PAE at the spot drive
     - 12.23
     - 15.24
     - 18.09
     - %
     - extracted core
   * - Second harmonic at the spot drive
     - -35.1
     - -35.1
     - -30.7
     - dBc
     - extracted core
   * - Third harmonic at the spot drive
     - -57.9
     - -55.8
     - -50.0
     - dBc
     - extracted core
   * - Fourth harmonic at the spot drive
     - -47.6
     - -44.9
     - -41.1
     - dBc
     - extracted core
   * - Fifth harmonic at the spot drive
     - -67.8
     - -65.3
     - -61.2
     - dBc
     - extracted core
   * - Lowest Rollett K, 0.1 to 10 GHz
     - 15.4
     - 27.8
     - 48.9
     - 
     - extracted core
   * - Highest abs(delta), 0.1 to 10 GHz
     - 0.759
     - 0.769
     - 0.786
     - 
     - extracted core
   * - Peak device voltage at 1.9 V, 3 dB above the spot drive
     - 1.692
     - 1.697
     - 1.754
     - V
     - extracted core
   * - DC power, no drive, IREF included
     - 15.12
     - 18.70
     - 22.89
     - mW
     - extracted core
   * - Output-stage idle current
     - 4.61
     - 5.75
     - 7.16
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
   * - Supply current, PD high at VDD - 0.2 V
     - 0.811
     - 1.010
     - 6.055
     - uA
     - extracted core
   * - PD pin current, PD high at VDD - 0.2 V
     - -1.078
     - -0.870
     - -0.718
     - uA
     - extracted core
   * - Supply and PD pin currents by magnitude, PD high at VDD - 0.2 V
     - 1.621
     - 1.880
     - 7.011
     - uA
     - extracted core
   * - Peak device voltage at 1.9 V, PD asserted from the running state, parked and released
     - 1.906
     - 1.907
     - 1.909
     - V
     - extracted core
   * - Model gain error at the spot drive
     - 0.009
     - 0.056
     - 0.110
     - dB
     - model
