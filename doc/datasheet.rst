fairload datasheet
==================

fairload is a 2.44 GHz two-stage class-AB power amplifier driver for SKY130, delivered as a hard macro for the transmit path of a Bluetooth LE or IEEE 802.15.4 radio. You feed it a constant-envelope carrier from 50 ohm at its spot drive, an available power of 8 dBm less the small-signal S21 of the part at its own supply and temperature, and it delivers about 8 dBm into 50 ohm with under 1 dB of gain compression. The input must follow the part's gain. S21 spans 20.45 to 29.02 dB over the corners (Electrical characteristics), so the spot drive runs from about -21 dBm (ff, -40 C) to about -12.5 dBm (ss, 85 C), and no single input level serves every corner. It runs from one 1.7 to 1.9 V supply and takes a 50 uA reference current from your bias block. A power-down pin parks it between bursts and it is ready within 115 ns after you release that pin.

The output stage is a cascode whose load line follows Cripps' method as used in "A 2GHz Power Amplifier Realized in IBM SiGe BiCMOS Technology 5PAe" (section 3, equation 4). The 26 ohm load at the drain, a little under the load line's 28 ohm, takes the output power from current rather than swing, so no device sees more than 1.8 V at 1.9 V and up to 3 dB above the spot drive.

Block diagram
-------------

::

             +-------------+   +----------+   +------------+   +--------------+   +--------------+
    RFIN --->| input_match |-->|  driver  |-->| interstage |-->| output_stage |-->| output_match |---> RFOUT
             | series C,   | G1| Rg1, M1, |D1 | 1.5 pF,    | G2| Rg2, M2, M3, |DRN| choke, trap, |
             | shunt L     |   | Ld, Rd   |   | low-pass T |   | replica,     |   | low-pass T,  |
             |             |   |          |   |            |   | snubber      |   | block        |
             +-------------+   +----------+   +------------+   +--------------+   +--------------+
                    ^ VB1                                          ^ VB2  ^ VCAS
             +------+----------------------------------------------+------+------+
    IREF --->|                          bias_gen                                 |
    PD ----->|   reference pair, PMOS copies, M1 replica, VCAS divider, clamps   |
             +-------------------------------------------------------------------+

The drawn core is output_stage and bias_gen. The matching networks, the driver and the inductors (lumped models with a Q of 10) are placed outside it, and the figures below assume the inductors and wiring that ``circuits/fairload.sp`` gives.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Function
   * - RFIN
     - input
     - 50 ohm RF input, DC-blocked by a series MIM
   * - RFOUT
     - output
     - 50 ohm RF output, DC-blocked from the drain by a series MIM and held at VSS through a 15 nH inductor, so never apply a DC voltage to it
   * - VDD
     - supply
     - 1.7 to 1.9 V
   * - VSS
     - ground
     - substrate and signal ground. The grounds of the RF source and load must join VSS at the macro with no inductance between them. With inductance between them, even a fraction of a nanohenry, the amplifier is not stable and can oscillate.
   * - PD
     - input
     - power-down, a CMOS level on VDD. High, at least VDD - 0.2 V, parks the amplifier. Low runs it.
   * - IREF
     - input
     - 50 uA reference current, sourced into the pin by your bias block

The pin currents below come from ``make curves`` (bench ``wakeup_curve``, extracted core, every corner). The PD pin is driven through 200 ohm and IREF from a 50 uA source with 1 Mohm in parallel. Positive currents flow into the pin.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Pin current
     - PD high (parked)
     - PD low (running)
     - Unit
   * - PD
     - under 0.001
     - -9.6 to -6.5
     - uA
   * - IREF
     - 51.7 to 51.9
     - 50.6 to 50.9
     - uA
   * - IREF pin voltage
     - 0.003 to 0.005
     - 0.98 to 1.06
     - V
   * - VDD
     - 0.0002 to 1.61
     - 8.8 to 12.0
     - uA (high), mA (low)
   * - VDD and PD together
     - 0.0002 to 1.61
     - 
     - uA

These figures hold PD at VDD in the parked state. With PD low, current flows out of the PD pin through the header's 200 kohm divider, so your PD driver must sink up to 9.6 uA. With PD high the PD pin is a gate load only. With PD high the IREF current is steered to VSS and the pin sits near ground. The amplifier needs the reference only from PD release onwards, so you must gate IREF off in power-down to keep the total under the specification's 10 uA. If you leave it flowing, your bias block supplies another 52 uA. The IREF figures include the 1 Mohm of the test source.

You must drive PD high to at least VDD - 0.2 V. Below VDD, the header divider draws the difference over 200 kohm out of the PD pin, and the header of the cascode bias starts to conduct into the VCAS clamp. At ff, 85 C and 1.9 V, the worst corner, ``make curves`` (bench ``pdlevel_curve``, extracted core) gives these pin currents, positive into the pin:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - PD level
     - VDD pin (uA)
     - PD pin (uA)
     - both by magnitude (uA)
   * - VDD
     - 1.61
     - under 0.001
     - 1.61
   * - VDD - 0.1 V
     - 3.52
     - -0.48
     - 4.00
   * - VDD - 0.2 V, the lowest PD high level
     - 6.07
     - -0.96
     - 7.02
   * - VDD - 0.3 V
     - 9.30
     - -1.43
     - 10.74
   * - VDD - 0.5 V
     - 21.1
     - -2.39
     - 23.5

.. figure:: pdlevel.png

   Supply current against how far PD sits under VDD, PD stepped down from VDD by 0.1 V every 200 ns, every corner. Made by ``make curves`` (bench ``pdlevel_curve``, extracted core).

At the other corners the two pins draw 1.6 to 5.8 uA together at VDD - 0.2 V. The power-down rows of the sign-off run are judged at that level.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 50 15 15 20

   * - Condition
     - Min
     - Max
     - Unit
   * - Supply VDD
     - 1.7
     - 1.9
     - V
   * - Temperature
     - -40
     - 85
     - C
   * - Carrier frequency
     - 2.40
     - 2.48
     - GHz
   * - IREF
     - 50
     - 50
     - uA
   * - Source and load impedance
     - 50
     - 50
     - ohm
   * - RF input, available power
     - 
     - spot drive + 3
     - dBm

Driven to 1 dB of gain compression at ff, 1.9 V and -40 C, the output cascode exceeds 1.8 V.

The figures below hold over nine corners:

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 36

   * - Corner
     - Process
     - VDD (V)
     - Temp (C)
     - Resistors and MIM
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - ss_cold, ss_hot
     - ss
     - 1.7
     - -40, 85
     - high
   * - ff_cold, ff_hot
     - ff
     - 1.9
     - -40, 85
     - low
   * - ss_cold_plow, ss_hot_plow
     - ss
     - 1.7
     - -40, 85
     - low
   * - ff_hot_phigh
     - ff
     - 1.9
     - 85
     - high
   * - ss_hot_19
     - ss
     - 1.9
     - 85
     - high

The first five are the specification's. The other four are crossings of its ranges. At the two with low passives the extracted core first missed the stress aim and the S11 stretch row, and at the two at 1.9 V and 85 C with high passives it first missed the specification's 12 % PAE. Each was mended and kept as a corner. ``make crossings`` runs 12 more crossings outside CI.

Electrical characteristics
--------------------------

The spot drive is an available input power of 8 dBm less the small-signal S21 of the corner, about -16.4 dBm at tt. Min and max are taken over the nine corners, and typ is the tt corner at 1.8 V and 27 C. The stress row runs at 1.9 V. Every figure marked "extracted core" comes from the last whole sign-off run (``make signoff`` on commit 8517954), which simulates output_stage and bias_gen from their extracted layouts and the other blocks from their schematics. The model row comes from the same run.

.. include:: characteristics.rst

Over 30 fixed-seed mismatch samples, the same run gives S21 of at least 24.13 dB at tt, DC power of at most 19.68 mW at tt, compression of at most 0.77 dB, PAE of at least 12.02 % and output power of at least 7.23 dBm at ff_hot_phigh, a peak device voltage of at most 1.776 V at 1.9 V and 3 dB above the spot drive at ss, -40 C with low passives, and a wake-up time of at most 115.3 ns at ss_cold. The output-stage idle current spreads by 3.2 % (sigma over mean) and the driver's by 4.6 % at tt, above the project's 3 % aim for the driver.

The output network's low-pass T holds every harmonic from H2 to H5 at least 30 dB under the carrier at every corner (H2 at -30.7 dBc at worst, at ss, -40 C). If your regulatory limits are lower than that, you need an external harmonic filter.

Typical curves
--------------

S-parameters
^^^^^^^^^^^^

.. figure:: sparams.png

   S11, S21 and S22 from 0.1 to 10 GHz, tt bold and the other eight corners thin. Made by ``make curves`` (bench ``sparam_curve``, extracted core).

With the grounds of the RF source and load joined to VSS at the macro, as in every bench, the amplifier is unconditionally stable from 0.1 to 10 GHz at every corner (K of at least 15.4) and from 10 to 30 GHz (K of at least 3.7e6). With inductance between them, even a fraction of a nanohenry, the amplifier is not stable and can oscillate. The output network's shunt branches and the input's return meet in VSS, so any impedance there couples the output back into the input of a part with 20 to 29 dB of gain.

Output power, gain, PAE and AM-PM
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

.. figure:: p1db.png

   Output power, gain, PAE and AM-PM against available input power, from 25 dB below P1dB to 3 dB past it. The lines are the model and the dots are whole-amplifier transistor runs at five drive levels. Made by ``make p1db``.

``make p1db`` prints P1dB from the model at each corner and compares five whole-amplifier transistor points with it (the spot drive, 10 dB below it, and 2, 4 and 6 dB above it). No point differs from the model by more than 0.5 dB. The worst gain difference is 0.136 dB (10 dB below the spot drive at ss, -40 C with low passives) and the worst PAE difference 0.60 points.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 18 28

   * - Corner
     - P1dB in (dBm)
     - P1dB out (dBm)
     - Small-signal gain (dB)
     - Worst point, model against transistors (dB)
   * - tt
     - -11.70
     - 11.85
     - 24.55
     - 0.056
   * - ss_cold
     - -11.00
     - 11.16
     - 23.16
     - 0.093
   * - ss_hot
     - -10.50
     - 8.94
     - 20.45
     - 0.024
   * - ff_cold
     - -14.91
     - 13.11
     - 29.02
     - 0.078
   * - ff_hot
     - -12.79
     - 11.64
     - 25.43
     - 0.086
   * - ss_cold_plow
     - -12.23
     - 11.62
     - 24.84
     - 0.136
   * - ss_hot_plow
     - -11.65
     - 9.53
     - 22.17
     - 0.126
   * - ff_hot_phigh
     - -12.46
     - 10.16
     - 23.63
     - 0.128
   * - ss_hot_19
     - -10.83
     - 10.13
     - 21.97
     - 0.069

At the slow corners the gain rises before it compresses (0.32 dB at the spot drive at ss, -40 C, and 0.73 dB with low passives), because the class-AB stages conduct for longer as the drive grows. AM-PM at P1dB is 6.8 to 15.5 degrees. The sweep itself is in ``p1db.csv`` and the points in ``p1db_points.csv``.

Wake-up
^^^^^^^

.. figure:: wakeup.png

   Output-stage and driver current after PD is released at 300 ns, every corner. Made by ``make curves`` (bench ``wakeup_curve``, extracted core).

The output-stage current settles to within 5 % of its final value 84 to 113 ns after the release, without overshoot. The bias generator first charges VB2 and G2 from ground, which takes at most 48 ns.

Burst spectrum
^^^^^^^^^^^^^^

.. figure:: burst.png

   Output spectrum of an LE 1 Mb/s burst through the model at the spot drive, at tt and at the worst corner, max hold in 100 kHz bins. The dots are the highest 1 MHz band powers at 2 MHz and at 3 MHz and beyond, to be read against the dashed limits. Made by ``make burst``.

The burst is GFSK with a bandwidth-time product of 0.5 and a modulation index of 0.5: an 8-bit preamble, the advertising access address, and a 37-byte PDU with its 24 CRC bits, all pseudo-random from seed 1. The carrier ramps up over 2 us with a raised-cosine shape before the first bit and down over 2 us after the last, with its phase held. The spectrum is taken at 32 samples per symbol over 100 kHz Hann segments, and each 1 MHz band is the sum of its max-hold bins, as in the test method of the Bluetooth Core Specification (Volume 6, Part A, section 3.2.2, "In-band emission"). Its limits are -20 dBm at 2 MHz and -30 dBm at 3 MHz and beyond.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner
     - Carrier, average (dBm)
     - 2 MHz, max hold (dBm)
     - 3 MHz and beyond, max hold (dBm)
   * - tt
     - 7.93
     - -41.79
     - -49.79
   * - ss_cold_plow (worst)
     - 8.46
     - -41.37
     - -49.31

Both limits hold at every corner, with at least 19.3 dB to spare. The envelope is constant except during the ramps, so the amplifier's AM-AM and AM-PM act only there, and the spectrum is set by the GFSK itself. ``burst.csv`` holds every corner, with the average spectrum's band powers as well.

Drawn core
^^^^^^^^^^

.. figure:: output_stage.png

   output_stage, 5385 um2. M2 and M3 share one array, with the M2 replica in three groups of two fingers inside M2's row, and M3 sits in a deep n-well on VDD. Made by ``make layout-plots``.

.. figure:: bias_gen.png

   bias_gen, 2687 um2. Made by ``make layout-plots``.

Both cells have zero DRC errors (Magic full rules and the kit's KLayout deck ``sky130A_mr.drc``) and match their schematics in netgen LVS, in the last sign-off run. Neither DRC holds licon.8 (poly enclosure of a licon) or licon.15 (NPC enclosure of a poly licon) for a GDS drawn outside Magic, so ``make test`` runs those two rules of the kit's ``sky130A.lydrc`` on both cells, and neither cell of this revision violates them.

Power-down
----------

With PD at VDD the amplifier draws at most 1.61 uA from VDD and nothing measurable from PD (ff, 85 C, 1.9 V), and at the lowest PD high level, VDD - 0.2 V, at most 7.01 uA from both pins, against the specification's 10 uA, with IREF gated off (see Ports). Most of it is the leakage of the cascode bias switch and of the output cascode, which hold the supply in power-down.

When you assert PD, the bias generator parks the amplifier in order. VB1 and VB2 are clamped at once, and G2 drains to ground through its 2.2 kohm feed within 14 to 24 ns. VCAS, the cascode gate, falls more slowly, through its divider and a weak clamp, and is still above 1 V when G2 is down, so the output cascode stays on while the output stage's current dies. The cascode's source is then clamped to ground for the rest of the park. The gates of M1 and M3 sit at ground while their drains stay at VDD, and the bias generator's clamps and copy switches take PD on their gates, so at 1.9 V these devices hold the whole supply across their gate oxide with no current through them.

The ``pdstress`` bench (extracted core, every corner, in the last whole sign-off run) starts with the amplifier running, asserts PD with and without the carrier at the spot drive, parks for 600 ns and releases, all at 1.9 V. The highest device voltage is 1.907 V while PD is asserted, 1.902 V in the park and 1.909 V after the release, where M1's drain rings through its inductor as VB1 rises.

Stop the carrier no later than PD's rising edge, which the bench does. A carrier held through power-down lands on M1's grounded gate while its drain sits at VDD. In a scratch run of the bench at tt and 1.9 V, M1 held 2.05 V from gate to drain with the spot drive (-17.4 dBm) held on, and 1.93 V at -32.4 dBm.

These voltages are outside the full-drive stress row, which holds 1.8 V at 1.9 V and 3 dB above the spot drive. The project holds them under 1.93 V at every corner in CI. If your reliability rules hold 1.8 V in power-down too, keep VDD at or below 1.8 V while PD is high.

Using the model
---------------

``fairload/model.py`` holds a memoryless envelope model of each stage, fitted per corner by the ``model`` bench of ``signoff/fairload.toml``. The driver stage (input match, driver and interstage) maps the source EMF to the G2 voltage, and the output stage (with its match) maps the G2 voltage to RFOUT. For a stage with input amplitude a (peak volts) and output phasor b:

.. code-block:: text

   |b|   = R(g s(a) a)
   s(a)  = (1 + k u) / (1 + u),              u = (a / a_e)^2
   R(x)  = x / (1 + (x / b_sat)^(2p))^(1/(2p))
   arg b = theta + dphi v / (1 + v),         v = (a / a_phi)^q
   I(a)  = I_idle + I_drive y^2 / sqrt(1 + y^2),   y = |b| / b_i

g and theta are the stage's small-signal gain from its own AC run, so the model holds the small-signal gain at low drive. s(a) lets the gain expand (k above 1) before Rapp's limiter R compresses it, as the class-AB stages do at the slow corners. I(a) is the stage's supply current, which gives the PAE.

Each run of the bench writes ``model_params.json`` in its run folder, and ``make p1db`` collects the runs of every corner under ``build/model/report/spec/model/``. You can use a parameter file as follows:

.. code-block:: python

   from fairload import model

   amplifier = model.load("build/model/report/spec/model/tt_points_1.0/model_params.json")
   sweep = amplifier.sweep([-30.0, -16.4, -13.0])   # available input power in dBm
   print(sweep["pout_dbm"], sweep["gain_db"], sweep["pae_pct"], sweep["phase_deg"])
   pin, pout = amplifier.p1db()
   out = amplifier(emf)                             # complex envelope, source EMF in peak volts

``model.load`` fails with the file's name and the key at fault if a file is missing, garbled or holds a value that is not a finite number. The model is memoryless, so it holds for envelopes much slower than the bias network (tens of nanoseconds), which a 1 Mb/s burst is. It was fitted from 20 dB below to 8 dB above the spot drive and is not meant for use far outside that range.

On the last sign-off run, the model's gain at the spot drive differs from the transistors by at most 0.110 dB (ff_hot_phigh). Each fitted curve lies within 0.10 dB (AM-AM) and 0.8 degrees (AM-PM) of its own block run. The bench spends about 4 CPU minutes a corner on its three transients.

What was not simulated
----------------------

- Noise. ngspice devices are silent in transient, and no noise analysis was run, so the output noise floor and the far-out noise in the receive band are not known.
- Load mismatch. Every figure is into 50 ohm. Output power, stress and stability into a mismatched antenna (VSWR) were not simulated.
- ESD. The ports have no ESD protection in the drawn core and none was simulated. Your pad ring must provide it, and its capacitance will detune the input and output matches.
- The top level and the inductors are not drawn. The inter-block wiring is an estimated capacitance and the inductors are lumped models with a Q of 10. The resistance of the drawn high-current buses is a hand budget (see below), whose effect on the knee ``make knee`` shows. The junction of M3's isolated p-well to its deep n-well holds about 80 fF less in the extraction than in the kit's diode model.
- Thermal effects beyond the ambient temperature of each corner, and ageing.
- Wire and contact resistance of the drawn core. The extraction is capacitance only, so the output stage's buses and the share of their licons that the device model does not hold (0.83 ohm at tt, 1.88 ohm at the res high, 85 C corners) are a hand budget outside the figures above. Drive runs outside CI with that budget in series give 7.16 dBm, 0.84 dB of compression and 11.84 % PAE at ff, 1.9 V, 85 C with high passives, which is under the specification's 12 % PAE, and 7.26 dBm, 0.74 dB and 13.51 % at ss_hot (design notes, Bus resistance). The figures above therefore overstate PAE at that corner by about 0.4 points.

How the figures were made
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Command
     - What it makes
   * - ``make signoff``
     - every row of the specification at every corner, and ``build/signoff/fairload`` from which ``make datasheet-tables`` writes ``characteristics.rst``
   * - ``make curves``
     - ``sparams.png``, ``wakeup.png`` and the pin currents
   * - ``make p1db``
     - the model runs at every corner with transistor points, ``p1db.png``, ``p1db.csv`` and ``p1db_points.csv``
   * - ``make burst``
     - ``burst.png`` and ``burst.csv`` from the same model runs
   * - ``make pdstress``
     - the power-down device voltages, also judged in ``make signoff``
   * - ``make layout-plots``
     - ``output_stage.png`` and ``bias_gen.png``
