Design notes
============

These notes keep the operating points that set the design and each design failure met while it was built, with its cause and fix. Figures named as a signoff run come from ``signoff sim`` or ``signoff run`` on ``signoff/fairload.toml`` (signoff 1.6c, ngspice 45). Figures named as scratch runs came from plain ngspice decks (failures 1 to 8) or from copies of the repository outside it, changed as the text says and run with the same ``signoff`` commands (failures 9 on), and are kept only as the reason for a change. "Schematic" and "extracted" say whether output_stage and bias_gen were simulated from their SPICE files or from the netlists that ``signoff`` extracts from ``layout/draw_core.py``'s GDS.

Load line and sizing
--------------------

``make knee`` (``benches/knee.sp``, run with the benches' ``ngbehavior=hsa``) holds the M2 gate at the voltage that gives a 50 mA peak at 1.7 V and sweeps the M3 drain, with VCAS at 0.915 VDD and 28 of M3's 100 fingers low-Vt as drawn. Vknee is where the stack current falls to 97 % of its value at 1.7 V, the edge of the region where the class-AB gain still holds.

.. list-table::
   :header-rows: 1

   * - ss, 1.7 V
     - -40 C
     - 27 C
     - 85 C
   * - M2 gate for 50 mA
     - 1.178 V
     - 1.188 V
     - 1.197 V
   * - Vknee (97 %)
     - 0.697 V
     - 0.775 V
     - 0.849 V
   * - 90 % point
     - 0.431 V
     - 0.492 V
     - 0.547 V

The hot corner gives the larger knee, not the cold one, so ``make sizing`` draws the load line at 85 C. With the 2.3 nH choke (3.53 ohm), 18 mA and Popt of 10.5 dBm at the drain it gives Ropt = 27.7 ohm. Before M3's low-Vt fingers and the higher VCAS the knee was 0.929 V and Ropt 22.3 ohm. The 90 % point would give about 64 ohm, whose swing breaks the 1.8 V stress limit at 1.9 V.

The output network in ``circuits/output_match.sp`` is the drain choke, the 2f0 trap and a low-pass T: a series inductor from the drain, a shunt MIM, a second series inductor and a series MIM that is also the DC block, with a 15 nH inductor from RFOUT to VSS. The T's drain resistance is held to second order over the MIM corner. When both of its MIMs scale together, the first-order change of the resistance is exactly zero, and ``make sizing`` finds the one shunt and series MIM pair that gives both that null and the target drain impedance. The second inductor is free. It filters H3 to H5 at the cost of its own loss, and 3.1 nH is the shortest that keeps H2 under -30 dBc at every corner (see Output network below). The 15 nH inductor terminates RFOUT below the band, where the small block alone leaves the port open and abs(delta) near 1 at 100 MHz.

``fairload/sizing.py`` solves the network numerically with the Q of 10 loss of every inductor, the choke, the trap and the drain and wire capacitance, by Newton iteration on the two MIMs and the first inductor. ``tests/test_sizing.py`` reads ``circuits/output_match.sp``, converts each MIM with the kit's typical area and perimeter terms and compares every element with the script, within 5 %. The drain target is 26.2 - j1.2 ohm, below Ropt and slightly capacitive, because both lower M3's peak at the low MIM corner, where the load line rises:

.. list-table::
   :header-rows: 1

   * - element
     - sizing
     - drawn
   * - choke
     - 2.3 nH
     - 2.3 nH
   * - trap
     - 1 nH, 1.13 pF (4.73 GHz)
     - 1 nH, 23.6 um MIM
   * - first series L
     - 1.70 nH
     - 1.7 nH
   * - shunt MIM
     - 1.30 pF
     - 25.35 um
   * - second series L
     - 3.1 nH
     - 3.1 nH
   * - series MIM
     - 1.21 pF
     - 24.45 um
   * - output L
     - 15 nH
     - 15 nH

The trap is tuned to 4.73 GHz, below 2f0, because the MIM corner moves it from 4.47 to 5.05 GHz and H2 is worst at the low MIM corner. The trap's own MIM is outside the null. Over the MIM corner it moves the drain reactance from about +1.3 to -4.1 ohm and the drain resistance by about 1.5 % at first order (sizing script, hand figures). Holding the whole drain to second order would have cost about 0.06 dB more loss, some 0.2 PAE points that ff_hot_phigh cannot spare.

The interstage and the input match were tuned in simulation from the sizing's first values, because the device impedances under drive differ from the first estimates in ``fairload/sizing.py``:

.. list-table::
   :header-rows: 1

   * - element
     - sizing
     - used
     - reason
   * - interstage DC block
     - 6.5 pF
     - 1.5 pF
     - wake-up charge of the G2 network (failure 5)
   * - interstage L1
     - 3.6 nH
     - 5.8 nH
     - cancels the smaller DC block
   * - interstage L2
     - 10.0 nH
     - 10 nH
     - 11 nH on the schematic (failure 4), back to 10 nH for the extracted G2 load (failure 14)
   * - input series C
     - 0.14 pF
     - 0.43 pF
     - measured gate with Rg1 of 50 ohm and Miller capacitance
   * - input shunt L
     - 12.8 nH
     - 7.6 nH
     - centred over the seven corners for S11 (failures 8 and 18)

Output network
--------------

The specification asks for a low-pass T that filters harmonics. The tapped network of the previous revision (series 2.5 nH, 15.5 um shunt MIM and 25 um series MIM across the 15 nH output inductor) held the drain near 26 ohm over the MIM corners but passed the harmonics above 2f0, so the T returned ahead of the series MIM. The drive post script fits five harmonics over the last ten cycles, and the project rows ``h4`` and ``h5`` hold H4 and H5 at or under -30 dBc at every corner. The worst corner of each figure, extracted core, for the tapped network (helper runs of ``signoff sim`` on the revision before the T, commit 60b5c13) and for the T (the whole run named in the README):

.. list-table::
   :header-rows: 1

   * - figure
     - tapped network
     - low-pass T
   * - H2
     - -30.26 dBc (ss_cold_plow)
     - -30.67 dBc (ss_cold)
   * - H3
     - -42.05 dBc (ss_hot_plow)
     - -49.98 dBc (ss_hot_plow)
   * - H4
     - -25.89 dBc (ss_hot_plow), over -30 dBc at six corners
     - -41.13 dBc (ss_hot_plow)
   * - H5
     - -44.95 dBc (ff_cold)
     - -61.22 dBc (ff_cold)
   * - PAE
     - 13.06 % (ff_hot_phigh)
     - 12.23 % (ff_hot_phigh)
   * - output power
     - 7.50 dBm (ff_hot_phigh)
     - 7.37 dBm (ff_hot_phigh)
   * - compression
     - 0.50 dB (ff_hot_phigh)
     - 0.63 dB (ff_hot_phigh)
   * - stress at 1.9 V
     - 1.790 V (M3, ss_cold_plow)
     - 1.754 V (M1, ss_hot_plow), 1.735 V on M3 at ss_cold_plow

The T column includes M3's low-Vt fingers and the higher VCAS of Stress under mismatch. With the T alone, on the earlier bias, PAE was 12.29 % and M3 held 1.794 V at ss_cold_plow. The T's second inductor costs about 0.33 dB, which is the 0.8 PAE points that the T gives up at ff_hot_phigh against the tapped network. The tapped network fails ``h4``, so the T is kept. Attempts on the T, each on the extracted core before the stress change (scratch ``signoff sim`` runs, the first two at all nine corners, the other three at ff_hot_phigh, ss_cold_plow, ss_cold and ss_hot_plow only):

.. list-table::
   :header-rows: 1

   * - attempt
     - PAE, ff_hot_phigh
     - M3 at ss_cold_plow
     - worst H2
     - worst H4
   * - 3 nH second inductor, trap at 2f0 (the plan's hand model)
     - not recorded
     - 1.806 V
     - -25.4 dBc (ss_cold_plow)
     - -41 dBc
   * - 3.1 nH, trap at 4.73 GHz (kept)
     - 12.29 %
     - 1.794 V
     - -30.72 dBc (ss_cold)
     - -40.3 dBc
   * - 2.5 nH, trap at 4.73 GHz
     - 12.46 %
     - 1.777 V
     - -28.2 dBc (ss_cold)
     - -38.0 dBc
   * - 2.0 nH, trap at 4.73 GHz
     - 12.59 %
     - 1.763 V
     - -26.3 dBc (ss_cold)
     - -35.6 dBc
   * - 2.0 nH with the shunt MIM in series with 1.26 nH (an m-derived T with its zero at 2f0)
     - 12.32 %
     - 1.854 V
     - -49.3 dBc
     - -29.2 dBc

A shorter second inductor wins PAE and lowers M3's peak, but it lets H2 above the -30 dBc stretch row at the high-MIM corners, and the trap cannot be moved to help both MIM corners at once. A zero at 2f0 in the shunt arm removes H2 but turns the shunt arm inductive above it, which passes H4 and puts a drain waveform with 1.854 V on M3. 3.1 nH is the shortest second inductor that holds H2 at every corner.

Stress under mismatch
---------------------

M3's peak comes at the top of the drain swing, while M2 is cut off. mid then charges up to VCAS less M3's threshold, so the peak falls with anything that lifts mid at that instant, and it rises in mismatch samples with a high threshold or a low idle current. On the extracted core of the previous revision (tapped network), the stress row read 1.790 V at ss_cold_plow and 1.9 V, and the 30 fixed-seed samples there reached 1.842 V (sample 26, six of them over 1.8 V). The project row ``stress_mismatch`` now judges every device over those 30 samples. Each lever was run alone on the extracted core with the tapped network (helper runs of ``signoff sim``), stress at ss_cold_plow and PAE at ff_hot_phigh, and the worst of 30 samples where the cell says so:

.. list-table::
   :header-rows: 1

   * - lever
     - stress, ss_cold_plow
     - PAE, ff_hot_phigh
   * - none
     - 1.790 V, samples 1.842 V
     - 13.06 %, samples 12.83 %
   * - VCAS at 0.915 VDD
     - 1.763 V
     - 12.99 %, samples 12.76 %
   * - VCAS bypass 10 pF instead of 5 pF
     - 1.809 V
     - 13.12 %
   * - VCAS bypass 25 pF
     - 1.757 V
     - 12.95 %
   * - 4, 10 and 28 of M3's fingers low-Vt
     - 1.785, 1.778 and 1.756 V
     - 13.06, 13.07 and 13.04 %, samples at 28 12.59 %
   * - 40, 50 and 100 low-Vt
     - 1.741, 1.729 and 1.709 V
     - 12.97, 12.89 and 12.64 %
   * - VCAS at 0.915 VDD and 25 pF bypass
     - 1.731 V, samples 1.779 V
     - 12.88 %, samples 12.66 %
   * - VCAS at 0.915 VDD and 28 low-Vt (kept)
     - 1.731 V, samples 1.792 V
     - 12.97 %, samples 12.53 %

The low-Vt fingers set mid's level in the off phase, because the subthreshold current of the lowest threshold wins, but they carry little of the on-current, so a quarter of M3 gives most of the lift at little PAE. The 25 pF bypass works as well but would need about 10,000 um2 more of MIM than the 50 um square of the 5 pF one. The VCAS clamp xmc3 moved from VCAS to rb1, the joint below the divider's first strip, because with VCAS at 0.915 VDD its drain, at VCAS plus the RF ripple that M3's gate-drain capacitance couples onto it, would have come within a few mV of 1.8 V. The kept change, together with the low-pass T, gives 1.735 V on M3 at ss_cold_plow in the whole run named in the README, 55 mV under the previous revision, and at most 1.776 V over the 30 samples there. The PAE samples at ff_hot_phigh move by up to 0.3 points with the extracted device order alone (the same netlist with another seed moved the worst sample by 0.06 points), so the sample figures above carry that much noise.

Operating point of the output stack
-----------------------------------

The idle operating point below was taken with VCAS at 0.90 VDD, before M3's low-Vt fingers, and was not repeated at this revision's 0.915 VDD. It comes from the wakeup bench at 750 to 800 ns, extracted core (scratch ``signoff sim`` of the wakeup bench with three more ``meas`` lines):

.. list-table::
   :header-rows: 1

   * - corner
     - VCAS
     - M3 drain
     - M2 drain (mid)
     - VB2
     - M2 current
   * - ss_cold, 1.7 V
     - 1.523 V
     - 1.684 V
     - 0.693 V
     - 0.841 V
     - 4.47 mA
   * - ff_cold, 1.9 V
     - 1.709 V
     - 1.877 V
     - 0.950 V
     - 0.758 V
     - 6.53 mA

At ss_cold M2 keeps 0.69 V across it at idle, and at the spot drive the gain expands by 0.24 dB, so headroom is not short there.

Bias matching
-------------

The first cut set M2's idle current from one 4 um finger and M1's from one 2 um finger, behind a 1:1 reference pair of 4 um by 0.15 um devices. Over 30 fixed-seed samples at tt both idle currents spread by about 11 %. A scratch run that enlarged one device at a time showed that the reference pair and the two replicas made almost all of it, and the PMOS mirror little. Every device of the bias path that costs no current was then enlarged, and the M2 replica moved into output_stage beside M2:

.. list-table::
   :header-rows: 1

   * - device
     - first cut
     - now
     - reason
   * - xmref, xmn3
     - 4/0.15 um
     - 4/2 um
     - strongly inverted long pair, about 1 % of copy error. W/L of 0.5 put the diode at 1.63 V.
   * - xmp1, xmp2, xmp4
     - 3/0.5 um fingers
     - 3/1 um fingers, 4, 12 and 27 of them
     - halves the copies' spread and keeps PGATE near 0.4 pF for the wake-up
   * - xmp5
     - 4/0.15 um
     - 18/0.15 um
     - keeps the 337.5 uA copy saturated at 1.7 V
   * - xmr1 (M1 replica)
     - one 2/0.15 um finger
     - three 2/0.15 um fingers
     - M1's own geometry at M1's density, 50 uA a finger (see Driver replica budget). Three 2 um fingers at L 0.45 um were used first and held the driver's spread at 2.7 %, but sat in another model bin from M1.
   * - xmr2 (M2 replica)
     - one 4/0.15 um finger in bias_gen
     - six 4/0.15 um fingers in output_stage
     - M2's own geometry at M2's density, 56 uA a finger
   * - driver drop
     - 67 ohm
     - 87 ohm
     - M1 draws less, so its drain would sit higher (failures 10 and 17)

The spread rows are ``idle_spread`` and ``driver_spread``, sigma over mean of 30 fixed-seed samples at tt:

.. list-table::
   :header-rows: 1

   * - run
     - output stage
     - driver
   * - first cut, schematic
     - 11.3 %
     - 10.7 %
   * - this revision, schematic
     - 2.7 %
     - 2.4 %
   * - this revision, extracted core
     - 3.6 %
     - 2.7 %

The first two lines are signoff runs on the schematic before and after the resizing. The third is the first whole run of the drawn core, with the L 0.45 um driver replica. The whole run recorded in the README gives 3.2 % and 4.3 %, after the M2 replica moved inside M2's array and the M1 replica returned to M1's length. The extracted replica is six separate 4 um devices, and the kit's mismatch model gives a lone narrow finger about 16 % more spread than the lumped 24 um device of the schematic, so the extracted figure is the one to trust.

Replica finger budget
^^^^^^^^^^^^^^^^^^^^^

Each replica finger at M2's density needs its own 56 uA of copy current, and a wider spread puts a sample's idle current, and so its DC power, further from nominal. The count was chosen so that nominal PAE, less a two-sigma tail, stays at or above 12.8 % at ss_hot and ff_hot. The copy current is already inside each nominal figure. Scratch signoff runs on the schematic at the final sizes, with the copy scaled with the finger count (the one-finger case had a 50 uA copy):

.. list-table::
   :header-rows: 1

   * - replica fingers
     - idle spread
     - PAE ss_hot
     - PAE ff_hot
     - ss_hot less 2 sigma
     - worst of 30 samples, ss_hot
   * - 1
     - 7.8 %
     - 13.64 %
     - 15.02 %
     - 12.91 %
     - 13.13 %
   * - 2
     - 5.1 %
     - 13.22 %
     - 14.13 %
     - 12.74 %
     - 12.89 %
   * - 4
     - 3.6 %
     - 13.24 %
     - 14.02 %
     - 12.90 %
     - 12.99 %
   * - 6
     - 2.9 %
     - 13.21 %
     - 13.96 %
     - 12.94 %
     - 13.00 %
   * - 8
     - 2.6 %
     - 13.19 %
     - 13.89 %
     - 12.95 %
     - 13.00 %

The tail uses the PAE sensitivity to idle current from the same runs with the six-finger copy at 24, 27 and 30 fingers: 4.7 PAE points per 100 % of idle current at ss_hot and 6.1 at ff_hot, less PAE for more current. The tail and the copy cost trade almost evenly, so from four fingers on the budget is flat. Six fingers were taken because they hold the schematic's spread under the 3 % aim. On the extracted core the same six fingers give 3.6 %, which would need ten to twelve fingers to reach 3 %, at about 0.13 PAE points more copy cost. The ``idle_spread`` row is therefore set at 4.5 %: the extracted 3.6 % with the 26 % two-sigma uncertainty of a 30-sample estimate, while a replica cut to three fingers (5.3 % on the extracted core) still fails it. ``idle_spread`` was first written at 3 % on the schematic figure, before the extracted core showed the narrow fingers' spread, and was set to 4.5 % before the rows landed. ``driver_spread`` keeps 3 %.

On the first drawn core the budget read 13.01 % less 0.34 points of tail, 12.67 % at ss_hot, and the worst of the 30 samples gave 12.73 %, both under the 12.8 % aim. The worst corner for PAE is now ff_hot_phigh, where the drive samples run. Its worst sample gave 12.83 % with the tapped network of the previous revision and gives 12.02 % with the low-pass T in the whole run named in the README (see Design aims).

Driver replica budget
^^^^^^^^^^^^^^^^^^^^^

The M1 replica was first three 2 um fingers at L 0.45 um fed with 75 uA. That replica sat in another model bin from M1 and could not follow M1's length, DIBL or temperature, and M1's idle current ran from 3.21 mA at ss_hot to 4.34 mA at ff_hot. xmr1 is now made of fingers of M1's own geometry (2 um by 0.15 um), each at M1's density, which costs 50 uA of copy a finger. The finger count was scanned in scratch signoff runs on the extracted core, with xmp2 at 12.5 uA a finger. The spread is ``driver_spread`` (30 samples at tt), the bias current the worst corner of the ``bias_current`` row of ``signoff/bias_gen.toml``, and the PAE columns the drive bench:

.. list-table::
   :header-rows: 1

   * - replica
     - copy
     - bias current
     - driver spread
     - M1 idle, tt / ss_hot / ff_hot
     - PAE ss_hot
     - PAE ff_hot
   * - three 2/0.45 um (before)
     - 75 uA
     - 594 uA
     - 2.7 %
     - 3.78 / 3.21 / 4.34 mA
     - 13.01 %
     - 13.99 %
   * - two 2/0.15 um
     - 100 uA
     - 618 uA
     - 6.4 %
     - 3.97 / 3.61 / 4.20 mA
     - 12.97 %
     - 13.99 %
   * - three 2/0.15 um (taken)
     - 150 uA
     - 667 uA
     - 7.1 %
     - 3.96 / 3.60 / 4.19 mA
     - 12.94 %
     - 13.96 %
   * - six 2/0.15 um
     - 300 uA
     - 813 uA
     - 3.4 %
     - 3.96 / 3.60 / 4.19 mA
     - 12.87 %
     - 13.86 %
   * - twelve 2/0.15 um
     - 600 uA
     - 1107 uA
     - 2.2 %
     - 3.96 / 3.60 / 4.19 mA
     - 12.74 %
     - 13.68 %

The spread falls as about 10 % over the square root of the finger count, so the 3 % row needs about eleven fingers and 550 uA of copy. The copy cannot be bought more cheaply at another density. The replica's gate is M1's gate through the input match, so its density is M1's. At a given copy current, a lower density gives more gate area but a larger gm/I, and in strong inversion the two cancel, so the spread follows the copy current alone. Eleven fingers break the 700 uA ``bias_current`` row of bias_gen. Three fingers are the most that row allows, and the 150 uA copy also speeds the VB1 charge. The driver's spread is therefore 4.60 % against the 3 % row in the whole run named in the README (4.32 % in the previous revision's run and 7.1 % in the scan, whose drawings had other extracted device orders), and the row stands in ``signoff/pending`` with the four scan points as its ``out_of_reach`` records (``doc/records/``). The larger spread costs the drive rows little. Over the 30 samples at ff_hot_phigh the whole run gives compression of at most 0.77 dB, PAE of at least 12.02 % and output power of at least 7.23 dBm, and S21 over 30 samples at tt keeps more than 12 dB to its 12 dB limit. The 30-sample spread moved between 5.6 % and 7.1 % on two drawings of the same circuit, with the extracted device order alone.

Power-down input
^^^^^^^^^^^^^^^^

The clamps (xmc1 to xmc4) and the copy switches (xmp3 and xmp5) take their gates straight from PD, as the plan first had them, so with PD held high the PD pin carries only gate capacitance. The 400 kohm divider (xrc1 to xrc3) and its two speed-up capacitors are gone. It took 4.8 uA from the PD pin at ff, 1.9 V, 85 C, and a divider of the same kind under 1 uA would have needed about 2000 um of 0.35 um res_high_po strip. The price is the gate oxide: in power-down the clamps and the switches hold the whole supply from gate to source or from gate to drain, 1.9 V at 1.9 V, as M1 and M3 already do. That is inside the 1.93 V of the ``powerdown_voltage`` row, and with PD low every one of them has its gate at ground or at its source. xmh2 shares the header's gate (hgate, 175 kohm over 25 kohm from VDD to PD), so both switches of the cascode divider turn on together at release (failure 25). With PD low the header divider draws VDD over 200 kohm out of the PD pin, 6.5 to 10.2 uA.

PD pin current from the wakeup bench (PD high) and the bias_gen block bench (PD low), extracted core, positive into the pin:

.. list-table::
   :header-rows: 1

   * - corner
     - PD high
     - PD low
   * - tt
     - under 1 pA
     - -7.83 uA
   * - ss_cold
     - under 1 pA
     - -6.89 uA
   * - ss_hot
     - under 1 pA
     - -6.52 uA
   * - ff_cold
     - under 1 pA
     - -9.60 uA
   * - ff_hot
     - under 1 pA
     - -9.08 uA
   * - ss_cold_plow
     - under 1 pA
     - -9.16 uA
   * - ss_hot_plow
     - under 1 pA
     - -8.67 uA
   * - ff_hot_phigh
     - under 1 pA
     - -6.82 uA
   * - ss_hot_19
     - under 1 pA
     - -7.28 uA

The clamps then release as fast as PD falls, and the wake-up settles in 83 to 113 ns where it took up to 150 ns. The 150 uA driver copy charges VB1's 4 pF twice as fast too, and which of the two gives most of the gain was not separated.

PD high is specified as at least VDD - 0.2 V. Under it the header divider sets hgate less than VDD, the header starts to conduct into the VCAS clamp, and the divider itself draws the difference over 200 kohm out of the PD pin. The wakeup bench parks at VDD - 0.2 V, so the locked ``powerdown_current`` row and the project rows ``powerdown_pins`` and ``powerdown_current_ff_hot`` are judged at the lowest legal level, and ``powerdown_pins`` adds the VDD and PD pin currents by magnitude, so that a current leaving the PD pin never cancels one entering VDD. The bench ``pdlevel_curve`` of ``make curves`` steps PD down from VDD by 0.1 V every 200 ns and averages the pin currents over the last 50 ns of each step (``build/curves/pdlevel.csv`` and ``doc/pdlevel.png``). At ff_hot, the worst corner:

.. list-table::
   :header-rows: 1

   * - PD
     - VDD pin
     - PD pin
     - both by magnitude
   * - VDD
     - 1.61 uA
     - under 0.001 uA
     - 1.61 uA
   * - VDD - 0.1 V
     - 3.52 uA
     - -0.48 uA
     - 4.00 uA
   * - VDD - 0.2 V
     - 6.07 uA
     - -0.96 uA
     - 7.02 uA
   * - VDD - 0.3 V
     - 9.30 uA
     - -1.43 uA
     - 10.74 uA
   * - VDD - 0.5 V
     - 21.1 uA
     - -2.39 uA
     - 23.5 uA

At the other corners the sum at VDD - 0.2 V is 1.6 to 5.8 uA. The 1.61 uA at VDD is the leakage of xmh2 and M3 that the power-down repairs brought (see Power-down from the running state).

Design aims
-----------

Before drawing, the schematic was brought to these aims at every corner and under mismatch, so that the drawn core's wiring would not take the rows past their limits. The schematic column is the signoff run at the resizing of the bias path (five corners), the first extracted column the whole run of the first drawn core (seven corners), and the last two columns the whole runs of the previous revision and of this one, recorded in the README (nine corners). Each cell gives the worst corner and, after the slash, the worst of the 30 mismatch samples of the drive bench (at ss_hot in the first two columns and at ff_hot_phigh, now the worst corner for all three, in the last) or of the wake-up at ss_cold:

.. list-table::
   :header-rows: 1

   * - aim
     - schematic
     - first drawn core
     - previous revision
     - this revision
   * - compression at most 0.85 dB
     - 0.56 / 0.77 dB
     - 0.60 / 0.78 dB
     - 0.50 / 0.61 dB
     - 0.63 / 0.77 dB
   * - PAE at least 12.8 %
     - 13.32 / 12.97 %
     - 13.01 / **12.73** %
     - 13.06 / 12.83 %
     - **12.23** / **12.02** %
   * - output power at least 7.15 dBm
     - 7.44 / 7.23 dBm
     - 7.40 / 7.22 dBm
     - 7.50 / 7.39 dBm
     - 7.37 / 7.23 dBm
   * - stress at most 1.76 V
     - 1.757 V
     - **1.778 V** (1.764 V at the locked corners)
     - **1.790 V** (1.767 V at the locked corners)
     - 1.754 V (1.737 V at the locked corners), samples at ss_cold_plow 1.776 V
   * - wake-up at most 180 ns
     - 142.7 / 144.2 ns
     - 149.9 / 152.2 ns
     - 113.3 / 115.3 ns
     - 113.3 / 115.3 ns

The previous revision is the whole run on commit c872a03 with the tapped output network. On this revision the PAE aim is missed and every limit holds. The low-pass T's second inductor costs about 0.8 PAE points at ff_hot_phigh (see Output network), which leaves 0.23 points of margin on nominal devices and 0.02 points on the worst of the 30 samples there. The stress figure is now M1 at ss, 85 C with low passives (1.754 V), and M3 at ss, -40 C with low passives holds 1.735 V, 55 mV under the previous revision, after M3's low-Vt fingers and the higher VCAS (see Stress under mismatch). At the locked corners it is M1 at ff_hot (1.737 V). Lower idle current would win PAE at the cost of M3's stress, which rose from 1.727 V to 1.819 V at ff_cold in scratch runs on the schematic when the idle current fell by a fifth.

Drawn core
----------

``make layout`` runs ``layout/draw_core.py``, which draws output_stage and bias_gen with klayout.db into ``build/gds``. ``make layout-plots`` draws ``doc/output_stage.png`` and ``doc/bias_gen.png`` from them. Both cells have zero DRC errors (Magic full rules and the kit's KLayout deck) and match their schematics in netgen LVS, in ``signoff run`` of ``signoff/output_stage.toml`` and ``signoff/bias_gen.toml``.

.. list-table::
   :header-rows: 1

   * - cell
     - size
     - area
     - wiring capacitance
   * - output_stage
     - 106.84 x 50.40 um
     - 5385 um2
     - 838 fF
   * - bias_gen
     - 73.61 x 36.51 um
     - 2687 um2
     - 331 fF

M2 is one row of shared diffusion at 0.44 um finger pitch, every finger 4 um by 0.15 um in one orientation: two dummies, then 24, 26, 26 and 24 M2 fingers with a two-finger replica group between each pair, then two dummies. Each group runs source, vb2 drain, source and shares its outer sources with M2, so every group sits between M2 drains and no group ends a diffusion. Every dummy has gate, drain and source on VSS. M3 is a second row of 100 fingers with two dummies on mid at each end. Its 28 left-hand fingers are low-Vt under lvtn, followed by one slot with no gate (failure 39). Rg2 and Rfeed sit under M2's gate contacts, Ccas beside M3's gates, the snubber on M3's drain band and Cvb2 above the array. M3's two gate bars are strapped in metal2 along their whole length (135 via1 each, 6.3 ohm end to end for metal1 and metal2 together) and fed from VCAS at both ends. In bias_gen the PMOS mirror is one interdigitated row of 3 um by 1 um fingers with dummies at both ends, the reference pair and the M1 replica have a dummy on each side, and every NMOS is inside one p+ ring on VSS.

The gate positions below are read back from the GDS that ``make layout`` writes. The replica's centroid and M2's coincide, and both outer groups are 11.7 um from the diffusion ends, against the kit's 1.04 um stress distance (saref):

.. list-table::
   :header-rows: 1

   * - gates
     - x (um)
   * - replica group west
     - 14.955, 15.395
   * - replica group centre
     - 27.275, 27.715
   * - replica group east
     - 39.595, 40.035
   * - replica centroid
     - 27.495
   * - M2 centroid (100 fingers)
     - 27.495

Deep n-well of M3
^^^^^^^^^^^^^^^^^

M3 sits in an isolated p-well, which is its body and source net mid. The deep n-well and its n-well ring are tied to VDD through the output stage's ``vdd`` port, and the ring is contacted in metal1 on all four sides. VDD always sits above mid and VSS, so both junctions stay reverse-biased in both states. The well was first tied to VCAS, which the clamp pulls to 0 V in power-down while mid floats, and that forward-biased the p-well junction by up to 0.85 V. Holding mid at VSS in power-down would have needed a clamp driven from PD inside output_stage and a PD port, so the well was moved to VDD instead. The power-down sequence has since given output_stage that port and clamp (xmcm, see Power-down from the running state), and the well stays on VDD, where it is reverse-biased in every state.

.. list-table::
   :header-rows: 1

   * - corner
     - state
     - mid
     - VCAS
     - well (VDD)
     - reverse bias of the p-well junction
   * - ss_cold, 1.7 V
     - PD high
     - 0.849 V
     - 0.000 V
     - 1.700 V
     - 0.851 V
   * - ss_cold, 1.7 V
     - PD low
     - 0.693 V
     - 1.523 V
     - 1.700 V
     - 1.007 V
   * - ff_hot, 1.9 V
     - PD high
     - 0.136 V
     - 0.000 V
     - 1.900 V
     - 1.764 V
   * - ff_hot, 1.9 V
     - PD low
     - 0.984 V
     - 1.711 V
     - 1.900 V
     - 0.916 V

These come from a scratch copy of the wakeup deck with mid and VCAS saved, on the extracted core. The junctions count as follows, the kit columns from a plain ngspice AC run of the kit's diode models (pw2dn and ps2dn) at tt, the Magic column from its tech file's area term of 0.12 fF/um2:

.. list-table::
   :header-rows: 1

   * - junction
     - nets
     - area, perimeter
     - kit model, zero bias
     - kit model, in use
     - Magic's extraction
   * - isolated p-well to deep n-well
     - mid to VDD
     - 330 um2, 109 um
     - 166 fF
     - 121 fF at 1.0 V
     - 40 fF
   * - deep n-well to substrate
     - VDD to VSS
     - 474 um2, 119 um
     - 135 fF
     - 91 fF at 1.8 V
     - 57 fF

The zero-bias kit figures are 126 fF of area and 39 fF of sidewall for the p-well junction, and 37 fF of area and 98 fF of sidewall for the deep n-well, whose sidewall the earlier table of these notes left out. Magic's extraction therefore holds about 80 fF less than the kit's model on mid, and nothing is added by hand, because a hand-added capacitor would fail LVS. Mid carries about 300 fF in the extraction and its other end is VDD, an AC ground as VCAS was, so the missing share moves the stage's gain by little. This is a known gap of the extracted netlist, not a figure that a bench checks.

Bus resistance
^^^^^^^^^^^^^^

The extraction is capacitance only. The VSS, mid and DRN buses of output_stage carry a 50 mA peak, so ``layout/draw_core.py`` budgets their resistance by hand each time it runs, from the drawn widths and the kit's sheet and cut resistances. It reads them from the kit's ngspice files at each corner's own passive corner (res typical, high or low) and applies the kit's first- and second-order temperature coefficients about its 30 C reference. The budget counts the metal3 and metal4 planes, the via2 and via3 arrays, each S/D strip from its mcon to its via1 (mcon, li, local metal1 and via1), solved as a resistor network along the strip with the strips of a bus in parallel, and the share of each strip's licons that the device model does not hold.

The kit's nfet_01v8 holds part of the licons. Its source and drain resistance is ``rsh`` times ``nrd`` (or ``nrs``) on each side, outside the I-V equations. Magic writes no ``nrd`` or ``nrs``, so the subcircuit's defaults apply: ``nrd = 0.14/w`` and ``rsh = 89.1 nf/w + 443.5`` ohm per square, which give 16.3 ohm on each side of every extracted 4 um finger. The model card gives ``rsh`` no corner term, and BSIM4 gives it no temperature coefficient, so the budget holds the model's share fixed. A scratch ngspice run of one 4 um finger at tt, 0.1 V across it and 1.8 V on its gate, confirms it: 0.487 mA with the defaults and 0.573 mA with ``nrd`` and ``nrs`` at 0. The 16.3 ohm are the eleven licons of a strip that serves one finger (182 ohm each at res typical, 16.5 ohm together). In the drawn arrays every inner strip serves two fingers, so the model holds half of its licons at res typical and 30 % at res high and 85 C (296 ohm each). The rest is in the budget as "licon left". The earlier budget left every licon out on the belief that ``rdsw`` held them, but ``rdsw`` is the channel's own series resistance, and that budget was short by 0.64 ohm at tt.

At each corner, in mohm, as the script prints it for the drawing of this revision (drawn metal and cuts, then licon left):

.. list-table::
   :header-rows: 1

   * - corner
     - passives
     - VSS
     - mid
     - DRN
     - all
   * - tt
     - typical, 27 C
     - 48.8 + 143.2
     - 95.9 + 322.6
     - 51.7 + 167.7
     - 196.4 + 633.4 = 829.8
   * - ss_cold
     - high, -40 C
     - 80.3 + 325.1
     - 167.6 + 707.9
     - 92.8 + 364.1
     - 340.8 + 1397.1 = 1737.9
   * - ss_hot, ff_hot_phigh, ss_hot_19
     - high, 85 C
     - 101.1 + 340.1
     - 206.6 + 739.8
     - 113.8 + 380.3
     - 421.5 + 1460.2 = 1881.6
   * - ff_cold, ss_cold_plow
     - low, -40 C
     - 24.0 + 7.8
     - 46.4 + 35.7
     - 24.3 + 21.4
     - 94.7 + 64.9 = 159.6
   * - ff_hot, ss_hot_plow
     - low, 85 C
     - 29.5 + 13.0
     - 56.2 + 46.9
     - 29.7 + 27.1
     - 115.4 + 87.0 = 202.3

M3's row is one slot longer than before, for the gap beside its low-Vt fingers, which moved the budget by about 1 %. At tt the cuts make up most of the 196 mohm of drawn metal and cuts (mcon 67, via1 59, via2 29 and via3 7 mohm). Mid counts twice, because its current leaves M2's drains and enters M3's sources through two sets of strips. The 0.2 ohm aim holds only at the res low, -40 C corners.

``make knee`` runs the stack alone, then with the drawn metal and cuts, then with the licon left as well, at the two res high corners, with VCAS at 0.915 VDD and M3's low-Vt fingers:

.. list-table::
   :header-rows: 1

   * - ss, 1.7 V
     - -40 C (ss_cold buses)
     - 85 C (ss_hot buses)
   * - Vknee, stack alone
     - 0.697 V
     - 0.849 V
   * - Vknee, drawn metal and cuts
     - 0.708 V
     - 0.873 V
   * - Vknee, with the licon left
     - 0.765 V
     - 0.980 V

The low-Vt fingers and the higher VCAS lowered the knee by 80 to 125 mV at 85 C against the previous revision (0.929, 0.966 and 1.105 V). At ss_hot the whole budget takes 131 mV of the 0.85 V between the knee and VDD. The drive bench was rerun outside CI on copies of its own run folders from the whole run named in the README, under the same ``.spiceinit``, with each corner's three bus totals in series with M2's sources, M2's drains and M3's drains of the extracted output stage (a scratch script that renames those terminals in a copy of ``cells.spice``). With 1 uohm in their place the copy gives the CI figures to the last digit.

.. list-table::
   :header-rows: 1

   * - drive bench
     - output power
     - compression
     - PAE
   * - ss_hot, as in CI
     - 7.61 dBm
     - 0.39 dB
     - 14.36 %
   * - ss_hot, with 1.882 ohm
     - 7.26 dBm
     - 0.74 dB
     - 13.51 %
   * - ff_hot_phigh, as in CI
     - 7.37 dBm
     - 0.63 dB
     - 12.23 %
   * - ff_hot_phigh, with 1.882 ohm
     - 7.16 dBm
     - 0.84 dB
     - **11.84 %**

Each run sets its own spot drive from its own S21, as the bench does. With the whole budget in place, PAE at ff_hot_phigh falls under the 12 % of the locked ``pae`` row (failure 38). With the tapped network of the previous revision the same runs gave 12.64 % there, and the T's second inductor took the margin that the buses used. These runs stay outside CI, because the extraction holds no resistance, so CI's 12.23 % does not show the miss. The tt row of the previous revision was not rerun.

The cuts cannot grow along a strip, because each strip already holds a licon, mcon and via1 row from end to end. They can only grow across it, with more contact columns in a wider diffusion between the gates. ``layout/draw_core.py --columns N`` draws the output stage's two rows with N columns of licon, mcon and via1 a strip (0.29 + 0.34 (N - 1) um of diffusion between gates), and widens li, metal1, the metal2 bands and Rg2's spread to suit. The three attempts, each DRC and LVS clean in ``signoff run signoff/output_stage.toml``, with the drive bench on the extracted core at two corners and the same bus insertion as above:

.. list-table::
   :header-rows: 1

   * - contact columns
     - 1 (drawn)
     - 2
     - 3
   * - output_stage
     - 106.8 x 50.4 um, 5385 um2
     - 143.6 x 50.4 um, 7235 um2
     - 180.3 x 50.4 um, 9086 um2
   * - buses at ss_hot, drawn + licon left
     - 424 + 1470 = 1894 mohm
     - 212 + 409 = 621 mohm
     - 147 + 55 = 203 mohm
   * - wiring capacitance
     - 838 fF
     - 1102 fF
     - 1363 fF
   * - M3 gate bar, end to end
     - 6.2 ohm
     - 11.0 ohm
     - 15.8 ohm
   * - ss_hot, as CI sees it
     - 7.68 dBm, 0.32 dB, 15.17 %
     - 7.57 dBm, 0.43 dB, 14.62 %
     - 7.44 dBm, 0.56 dB, 14.03 %
   * - ss_hot, with its budget
     - 7.29 dBm, 0.71 dB, 14.19 %
     - 7.45 dBm, 0.55 dB, 14.32 %
     - 7.40 dBm, 0.60 dB, 13.94 %
   * - ff_hot_phigh, as CI sees it
     - 7.50 dBm, 0.50 dB, 13.06 %
     - 7.39 dBm, 0.61 dB, 12.66 %
     - 7.21 dBm, 0.79 dB, 12.13 %
   * - ff_hot_phigh, with its budget
     - 7.30 dBm, 0.70 dB, 12.64 %
     - 7.32 dBm, 0.68 dB, 12.52 %
     - 7.19 dBm, 0.81 dB, 12.09 %
   * - S21 at ff_cold and ss_hot, sparam bench
     - 29.30 dB, 20.87 dB
     - 28.02 dB, 19.53 dB
     - 26.87 dB, 18.30 dB

Three columns come within 3 mohm of the 0.2 ohm aim at ss_hot, but every figure at the worst corners is lower than with one column, with or without the bus resistance. The wider rows add junction and wiring capacitance on mid and DRN and lengthen the gate bars, and that costs more gain and PAE than the lower resistance wins back. Two columns trade almost evenly with one. With more than one column the drawn licons at res low come to less than the 16.3 ohm a finger side that the model holds, so the budget's licon share turns negative there and the extracted netlist already carries more than the layout. The drawing therefore keeps one column, the 0.2 ohm aim is missed at the res high corners, and ``bus_budget_ss_hot`` stands in ``signoff/pending``. The knee and drive figures above, not the 0.2 ohm, are what the rows feel. The attempts' figures come from scratch runs on the previous revision, with the tapped output network (two corners, nominal devices), not from the whole run, and were not repeated with the T.

Crossings
---------

``make crossings`` runs every bench of ``signoff/fairload.toml``, stress included, at the crossings in ``benches/crossings.toml`` as well as the configuration's own corners: ss and ff with the other passive corner, ss at 1.9 V, ff at 1.7 V, and sf and fs at both temperature ends and both supply ends. It is a ``signoff run --only spec`` on a copy of the configuration with the crossings appended, so it is no sign-off, and its rows are judged at every corner as in CI.

On the schematic, with the bias path of this revision and before the snubber and the nsink capacitor, the crossings gave:

.. list-table::
   :header-rows: 1

   * - corner
     - S21
     - S11 max
     - K min
     - compression
     - PAE
     - output power
     - settling
     - stress at 1.9 V
   * - ss_cold_plow
     - 24.7 dB
     - -9.8 dB
     - 29.3
     - -0.48 dB
     - 18.80 %
     - 8.48 dBm
     - 112 ns
     - 1.848 V (M3)
   * - ss_hot_plow
     - 22.6 dB
     - -9.1 dB
     - 34.7
     - 0.18 dB
     - 16.56 %
     - 7.82 dBm
     - 112 ns
     - 1.801 V (M1)
   * - ff_cold_phigh
     - 27.5 dB
     - -11.3 dB
     - 21.0
     - 0.36 dB
     - 12.29 %
     - 7.64 dBm
     - 136 ns
     - 1.747 V (VCAS clamp)
   * - ff_hot_phigh
     - 23.6 dB
     - -11.9 dB
     - 27.9
     - 0.46 dB
     - 11.91 %
     - 7.54 dBm
     - 136 ns
     - 1.752 V (VCAS clamp)
   * - ss_cold_19
     - 24.0 dB
     - -11.9 dB
     - 37.9
     - 0.01 dB
     - 13.35 %
     - 7.99 dBm
     - 136 ns
     - 1.744 V (VCAS clamp)
   * - ss_hot_19
     - 21.6 dB
     - -12.3 dB
     - 48.2
     - 0.46 dB
     - 12.13 %
     - 7.54 dBm
     - 139 ns
     - 1.748 V (VCAS clamp)
   * - ff_cold_17
     - 27.9 dB
     - -11.1 dB
     - 18.2
     - -0.36 dB
     - 17.85 %
     - 8.36 dBm
     - 109 ns
     - 1.755 V (M3)
   * - ff_hot_17
     - 24.4 dB
     - -10.2 dB
     - 23.0
     - -0.13 dB
     - 16.96 %
     - 8.13 dBm
     - 108 ns
     - 1.757 V (VCAS clamp)
   * - sf_cold_17
     - 25.0 dB
     - -19.1 dB
     - 29.7
     - -0.70 dB
     - 17.86 %
     - 8.70 dBm
     - 124 ns
     - 1.746 V (VCAS clamp)
   * - sf_hot_17
     - 22.7 dB
     - -19.4 dB
     - 36.0
     - -0.26 dB
     - 16.34 %
     - 8.26 dBm
     - 124 ns
     - 1.751 V (VCAS clamp)
   * - sf_cold_19
     - 27.2 dB
     - -17.7 dB
     - 23.7
     - -0.14 dB
     - 14.39 %
     - 8.14 dBm
     - 119 ns
     - 1.746 V (VCAS clamp)
   * - sf_hot_19
     - 24.5 dB
     - -19.9 dB
     - 30.1
     - 0.00 dB
     - 13.84 %
     - 8.00 dBm
     - 120 ns
     - 1.751 V (VCAS clamp)
   * - fs_cold_17
     - 24.6 dB
     - -19.8 dB
     - 29.1
     - -0.55 dB
     - 17.53 %
     - 8.55 dBm
     - 125 ns
     - 1.752 V (VCAS clamp)
   * - fs_hot_17
     - 22.2 dB
     - -19.0 dB
     - 35.5
     - -0.07 dB
     - 15.89 %
     - 8.07 dBm
     - 126 ns
     - 1.754 V (VCAS clamp)
   * - fs_cold_19
     - 26.5 dB
     - -18.6 dB
     - 24.2
     - -0.21 dB
     - 14.77 %
     - 8.21 dBm
     - 123 ns
     - 1.752 V (VCAS clamp)
   * - fs_hot_19
     - 23.7 dB
     - -19.5 dB
     - 30.4
     - -0.03 dB
     - 14.05 %
     - 8.03 dBm
     - 124 ns
     - 1.754 V (VCAS clamp)

On the extracted core, the run of ``make crossings`` on the design before this revision (the seven configuration corners first). It was not repeated on this revision as a whole. The output network of this revision was run at all 21 corners in scratch runs before the drawn core's repairs joined it, and gave PAE of at least 13.15 % and stress of at most 1.775 V:

.. list-table::
   :header-rows: 1

   * - corner
     - S21
     - S11 max
     - K min
     - compression
     - PAE
     - output power
     - settling
     - stress at 1.9 V
   * - tt
     - 24.4 dB
     - -19.0 dB
     - 25.4
     - -0.11 dB
     - 15.05 %
     - 8.11 dBm
     - 128 ns
     - 1.758 V (VCAS clamp)
   * - ss_cold
     - 21.8 dB
     - -11.0 dB
     - 39.4
     - -0.23 dB
     - 15.23 %
     - 8.23 dBm
     - 148 ns
     - 1.751 V (VCAS clamp)
   * - ss_hot
     - 19.6 dB
     - -11.2 dB
     - 47.3
     - 0.60 dB
     - 13.01 %
     - 7.40 dBm
     - 150 ns
     - 1.754 V (VCAS clamp)
   * - ff_cold
     - 30.0 dB
     - -13.7 dB
     - 12.8
     - 0.27 dB
     - 14.09 %
     - 7.73 dBm
     - 111 ns
     - 1.760 V (VCAS clamp)
   * - ff_hot
     - 26.2 dB
     - -12.3 dB
     - 17.0
     - 0.25 dB
     - 13.99 %
     - 7.75 dBm
     - 112 ns
     - 1.764 V (VCAS clamp)
   * - ss_cold_plow
     - 24.6 dB
     - -11.4 dB
     - 23.8
     - -0.48 dB
     - 18.74 %
     - 8.48 dBm
     - 117 ns
     - 1.778 V (M3)
   * - ss_hot_plow
     - 22.4 dB
     - -10.3 dB
     - 27.7
     - 0.19 dB
     - 16.43 %
     - 7.81 dBm
     - 118 ns
     - 1.762 V (M1)
   * - ff_cold_phigh
     - 27.2 dB
     - -10.6 dB
     - 19.6
     - 0.42 dB
     - 12.10 %
     - 7.58 dBm
     - 141 ns
     - 1.753 V (VCAS clamp)
   * - ff_hot_phigh
     - 23.3 dB
     - -11.0 dB
     - 26.6
     - 0.49 dB
     - 11.73 %
     - 7.51 dBm
     - 142 ns
     - 1.756 V (VCAS clamp)
   * - ss_cold_19
     - 23.8 dB
     - -10.9 dB
     - 33.2
     - -0.02 dB
     - 13.23 %
     - 8.02 dBm
     - 143 ns
     - 1.751 V (VCAS clamp)
   * - ss_hot_19
     - 21.2 dB
     - -11.2 dB
     - 41.3
     - 0.43 dB
     - 11.99 %
     - 7.57 dBm
     - 146 ns
     - 1.754 V (VCAS clamp)
   * - ff_cold_17
     - 27.8 dB
     - -13.4 dB
     - 15.8
     - -0.29 dB
     - 17.69 %
     - 8.29 dBm
     - 113 ns
     - 1.760 V (VCAS clamp)
   * - ff_hot_17
     - 24.3 dB
     - -11.8 dB
     - 20.5
     - -0.09 dB
     - 16.85 %
     - 8.09 dBm
     - 113 ns
     - 1.764 V (VCAS clamp)
   * - sf_cold_17
     - 24.7 dB
     - -18.1 dB
     - 25.5
     - -0.61 dB
     - 17.57 %
     - 8.61 dBm
     - 129 ns
     - 1.752 V (VCAS clamp)
   * - sf_hot_17
     - 22.3 dB
     - -20.3 dB
     - 31.1
     - -0.22 dB
     - 16.14 %
     - 8.22 dBm
     - 129 ns
     - 1.758 V (VCAS clamp)
   * - sf_cold_19
     - 27.0 dB
     - -17.1 dB
     - 20.6
     - -0.07 dB
     - 14.21 %
     - 8.07 dBm
     - 123 ns
     - 1.752 V (VCAS clamp)
   * - sf_hot_19
     - 24.2 dB
     - -19.5 dB
     - 26.2
     - 0.04 dB
     - 13.70 %
     - 7.96 dBm
     - 125 ns
     - 1.758 V (VCAS clamp)
   * - fs_cold_17
     - 24.5 dB
     - -18.1 dB
     - 25.1
     - -0.55 dB
     - 17.31 %
     - 8.55 dBm
     - 131 ns
     - 1.760 V (VCAS clamp)
   * - fs_hot_17
     - 21.9 dB
     - -20.3 dB
     - 31.0
     - -0.04 dB
     - 15.59 %
     - 8.04 dBm
     - 133 ns
     - 1.763 V (VCAS clamp)
   * - fs_cold_19
     - 26.3 dB
     - -17.4 dB
     - 21.2
     - -0.26 dB
     - 14.69 %
     - 8.26 dBm
     - 128 ns
     - 1.760 V (VCAS clamp)
   * - fs_hot_19
     - 23.5 dB
     - -19.7 dB
     - 27.1
     - -0.07 dB
     - 13.95 %
     - 8.07 dBm
     - 130 ns
     - 1.763 V (VCAS clamp)

The crossings of ss with low passives missed the stress aim on M1 at first (1.799 V and 1.791 V on the extracted core), because the low resistor corner shrinks the driver's drop. A drop of 87 ohm mended it, and both crossings are now corners of all three configurations, so every row holds there in CI. M3 sets 1.778 V at ss, -40 C with low passives, under the limit and above the aim.

Two crossings missed the PAE limit on the design before this revision, both at 1.9 V and 85 C with high passives: 11.73 % at ff and 11.99 % at ss, against 12 %. Both are now corners of all three configurations (``ff_hot_phigh`` and ``ss_hot_19``, in ``signoff/corners/hot_high_passives.toml``), so the locked pae row is judged there, and the project row ``pae_met_corners`` holds the same figure at the seven corners where it held before. The high MIM lowered the output load, so the stage drew more current for the same power, and 1.9 V costs 12 % more DC power than 1.7 V. The low MIM at ss, -40 C raised the load and with it M3's stress. The first four attempts changed the load line of the low-pass T:

.. list-table::
   :header-rows: 1

   * - attempt
     - PAE, ff, 85 C, passives high
     - stress, ss, -40 C, passives low
   * - first cut (schematic)
     - 10.9 %
     - not run
   * - bias path of the drawn core (schematic, then extracted)
     - 11.91 %, 11.77 %
     - 1.848 V, 1.799 V
   * - output T replaced by an L-section of minimum Q (schematic scratch runs, 1.5 to 1.9 nH, 1.25 to 1.46 pF)
     - 11.9 to 12.7 %
     - 1.807 to 1.855 V, and H2 up to -27 dBc
   * - output T's shunt MIM at 27, 28 and 29 um (extracted scratch runs, with the 87 ohm drop)
     - 12.89, 12.51, 12.13 %
     - 1.882, 1.845, 1.811 V

Every load line of the T that mended the PAE broke the stress limit at the opposite passive corner, because the T draws the load through its shunt MIM: about 27, 23 and 20 ohm at low, nominal and high MIM, from a hand model of the network with the trap and the choke. Three more attempts were made with both crossings as corners, on the extracted core (scratch signoff runs, drive at five corners and stress at three):

.. list-table::
   :header-rows: 1

   * - attempt
     - PAE, ff and ss, 1.9 V, 85 C, passives high
     - stress, ss, -40 C, passives low
   * - the design before this revision
     - 11.73 %, 11.99 %
     - 1.779 V (M3)
   * - less driver current: M1 at 52 fingers (3.02 mA at tt), the drop raised to hold D1
     - 11.50 %, 11.64 %
     - 1.760 V
   * - less output-stage current: the VB2 copy at 25 fingers (M2 at 5.17 mA at tt)
     - 12.11 %, 12.42 %
     - 1.814 V
   * - series L, shunt C and series C in place of the T, no output inductor
     - 13.11 %, 13.62 %
     - 1.774 V, with abs(delta) at 0.999
   * - the same with a 15 nH shunt inductor at RFOUT (taken)
     - 13.15 %, 13.68 %
     - 1.775 V (M1, M3 at 1.754 V)

Less driver current compresses the driver before it saves enough DC power, and less output-stage current lowers M3's source in the off phase, so both bias levers lose on one row. The copies draw about 0.46 mA in all, and removing them entirely would win at most 0.2 PAE points. The output network now is a series 2.5 nH, a 15.5 um shunt MIM and a 25 um series MIM that is also the DC block. The series MIM raises the load as the MIM corner rises while the shunt MIM lowers it, so the drain sees about 26 ohm at every MIM corner. The small block leaves RFOUT open below the band, where the first cut without an output inductor reached abs(delta) of 0.999 at 100 MHz, and a 15 nH inductor from RFOUT to VSS terminates the port there (0.845). The second harmonic passes with less filtering than through the T, so H2 at ss, -40 C with low passives is about -30.3 dBc where it was -32.9 dBc. H2 is a stretch row and the margin to watch.

Power-down from the running state
---------------------------------

A part enters power-down from the running state at the end of every burst. The ``pdstress`` bench (``benches/pdstress.sp`` with ``benches/pdstress_post.py``) runs at 1.9 V with every node kept, and starts with PD low and the amplifier running from its operating point. It asserts PD at 38 ns with the bench's 1 ns edge through 200 ohm, parks for 600 ns and releases at 638 ns. It runs twice. The first run carries the spot drive of the corner from 2 ns and stops the carrier at its first zero crossing after the edge (38.9 ns), where a second source of opposite sign cancels it exactly, and it runs to 90 ns at the drive bench's 4 ps step. The second run has no carrier and runs to 1000 ns at 0.2 ns. The post script reports each device's peak Vds, Vgd and Vgs in the assertion with the carrier (36 to 90 ns), the assertion without it (36 to 150 ns), the park (150 to 636 ns) and the release (636 to 1000 ns), and the project row ``powerdown_voltage`` judges the highest at every corner, at most 1.93 V. It also prints when G2 has fallen under 0.1 V after the edge and where VCAS stands then.

The previous bias generator clamped VCAS in about 3 ns while G2 drained through its 2.2 kohm feed for about 20 ns, so M3 was cut off first (failure 31). The assertion is now sequenced:

- The VCAS clamp xmc3 is a weak device, one finger of 2 um by 3 um, with its drain on rb1 below the divider's first strip. Once the header is off, VCAS drains through the divider's 15 kohm and the clamp over some 60 ns, and M3 stays on while M2's current dies. The clamp then holds VCAS at ground in the park.
- xmcm, a 1 um by 0.5 um NMOS from mid to VSS with its gate on PD, is a new port of output_stage. It gives mid a DC path in power-down and holds it within 10 mV of ground while VCAS's fall couples in. It is drawn outside the guard ring on the substrate, with its drain on a metal3 run from the mid plane.
- xrpark, 15 kohm of res_high_po from VDD to TOP across the header, gives TOP and HSRC a DC path with both switches off (failure 32).
- VB2 is clamped as before, so G2 drains through Rfeed while VCAS is still high.

At every corner of the whole run named in the README, G2 is under 0.1 V 14 to 24 ns after the edge, while VCAS still stands at 1.06 to 1.28 V. The nodes through an assertion, a park and a release at ff_cold without the carrier, before (commit 60b5c13, the bench as it is now) and after (the whole run), in volts:

Before:

.. list-table::
   :header-rows: 1

   * - ns
     - PD
     - hgate
     - VCAS
     - G2
     - mid
     - DRN
     - HSRC
   * - 37
     - 0.002
     - 0.239
     - 1.711
     - 0.758
     - 0.952
     - 1.877
     - 1.718
   * - 39
     - 1.856
     - 0.255
     - 1.390
     - 0.818
     - 0.620
     - 1.815
     - 1.432
   * - 40
     - 1.889
     - 0.672
     - 0.496
     - 0.723
     - -0.006
     - 1.920
     - 1.499
   * - 42
     - 1.896
     - 1.383
     - 0.003
     - 0.541
     - -0.025
     - 1.900
     - 1.768
   * - 46
     - 1.900
     - 1.849
     - 0.000
     - 0.281
     - -0.064
     - 1.900
     - 1.968
   * - 50
     - 1.900
     - 1.895
     - 0.000
     - 0.146
     - -0.082
     - 1.900
     - 1.987
   * - 60
     - 1.900
     - 1.900
     - 0.000
     - 0.029
     - -0.098
     - 1.900
     - 1.989
   * - 80
     - 1.900
     - 1.900
     - 0.000
     - 0.001
     - -0.101
     - 1.900
     - 1.987
   * - 150
     - 1.900
     - 1.900
     - 0.000
     - 0.000
     - -0.101
     - 1.900
     - 1.983
   * - 600
     - 1.900
     - 1.900
     - 0.000
     - 0.000
     - -0.101
     - 1.900
     - 1.960
   * - 639
     - 0.032
     - 1.485
     - -0.003
     - 0.004
     - -0.102
     - 1.900
     - 1.774
   * - 642
     - 0.005
     - 0.569
     - 0.085
     - 0.020
     - -0.070
     - 1.900
     - 1.378
   * - 650
     - 0.002
     - 0.272
     - 0.784
     - 0.035
     - 0.259
     - 1.900
     - 1.248
   * - 700
     - 0.002
     - 0.239
     - 1.708
     - 0.713
     - 0.990
     - 1.888
     - 1.715

After:

.. list-table::
   :header-rows: 1

   * - ns
     - PD
     - hgate
     - VCAS
     - G2
     - mid
     - DRN
     - HSRC
   * - 37
     - 0.002
     - 0.239
     - 1.735
     - 0.758
     - 1.009
     - 1.876
     - 1.742
   * - 39
     - 1.846
     - 0.428
     - 1.727
     - 0.828
     - 0.928
     - 1.758
     - 1.738
   * - 40
     - 1.891
     - 0.755
     - 1.715
     - 0.757
     - 0.988
     - 1.864
     - 1.754
   * - 42
     - 1.896
     - 1.428
     - 1.633
     - 0.567
     - 1.054
     - 1.898
     - 1.977
   * - 46
     - 1.899
     - 1.796
     - 1.431
     - 0.296
     - 0.880
     - 1.899
     - 1.947
   * - 50
     - 1.900
     - 1.864
     - 1.238
     - 0.150
     - 0.702
     - 1.899
     - 1.897
   * - 60
     - 1.900
     - 1.893
     - 0.837
     - 0.023
     - 0.343
     - 1.899
     - 1.879
   * - 80
     - 1.900
     - 1.898
     - 0.358
     - -0.002
     - 0.007
     - 1.900
     - 1.890
   * - 150
     - 1.900
     - 1.900
     - 0.016
     - 0.000
     - 0.000
     - 1.900
     - 1.900
   * - 600
     - 1.900
     - 1.900
     - 0.000
     - 0.000
     - 0.000
     - 1.900
     - 1.900
   * - 639
     - 0.036
     - 1.505
     - -0.007
     - 0.003
     - -0.005
     - 1.900
     - 1.745
   * - 642
     - 0.005
     - 0.587
     - 0.086
     - 0.019
     - 0.029
     - 1.900
     - 1.401
   * - 650
     - 0.002
     - 0.276
     - 0.873
     - 0.037
     - 0.421
     - 1.900
     - 1.274
   * - 700
     - 0.002
     - 0.239
     - 1.732
     - 0.713
     - 1.053
     - 1.888
     - 1.739

Before, mid fell to -0.10 V and stayed there through the park, so M3 held 2.00 V, and HSRC rose to 1.99 V with both switches off. After, mid follows VCAS down and sits at ground, HSRC and TOP return to VDD within about 100 ns, and the highest device voltage in any window is 1.908 V at ff_cold. The peaks of the whole run, every device:

.. list-table::
   :header-rows: 1

   * - corner
     - assertion with the carrier
     - assertion
     - park
     - release
   * - tt
     - 1.903 V
     - 1.903 V
     - 1.902 V
     - 1.907 V
   * - ss_cold
     - 1.903 V
     - 1.905 V
     - 1.901 V
     - 1.909 V
   * - ss_hot
     - 1.903 V
     - 1.903 V
     - 1.902 V
     - 1.908 V
   * - ff_cold
     - 1.904 V
     - 1.904 V
     - 1.901 V
     - 1.908 V
   * - ff_hot
     - 1.903 V
     - 1.903 V
     - 1.900 V
     - 1.906 V
   * - ss_cold_plow
     - 1.907 V
     - 1.907 V
     - 1.901 V
     - 1.908 V
   * - ss_hot_plow
     - 1.903 V
     - 1.904 V
     - 1.902 V
     - 1.908 V
   * - ff_hot_phigh
     - 1.902 V
     - 1.902 V
     - 1.900 V
     - 1.907 V
   * - ss_hot_19
     - 1.903 V
     - 1.903 V
     - 1.902 V
     - 1.908 V

In the assertion the highest device is M3 from drain to source as its drain rings while mid is still high, or xmp3, the driver copy switch, from drain to source. In the park it is M3, xmp3 and M1, each with the supply across it. At release it is M1 from drain to source as its drain rings through its inductor, or M3 from gate to drain.

With PD high the drains of M1 and M3 sit at VDD and their gates at ground, and the clamps and switches take PD on their gates, so these devices hold the whole supply across their gate oxide. The carrier run stops the carrier at the edge. A carrier held through the park is outside what the bench judges: in a scratch copy of the bench at tt and 1.9 V, M1 held 2.048 V from gate to drain with the spot drive (-17.4 dBm) held on, 1.947 V at -27.4 dBm, 1.926 V at -32.4 dBm and 1.915 V at -37.4 dBm. The datasheet therefore asks for the carrier to stop no later than PD's rising edge.

The repairs cost power-down current. xmh2 now holds the whole supply from HSRC to VCAS and leaks through xrpark, and M3 leaks through xmcm instead of through M2 in series, so the supply current with PD at VDD is 1.61 uA at ff_hot (``make curves``) where it was 0.036 uA. At the lowest PD high level, VDD - 0.2 V, the wakeup bench gives 6.06 uA from VDD and 7.01 uA from both pins by magnitude (see Power-down input).

Behavioural model
-----------------

``fairload/model.py`` describes each stage by its small-signal gain, an AM-AM curve that can expand before it compresses, an AM-PM curve and its supply current (the equations are in the datasheet). The ``model`` bench (``benches/model_bench.py``) fits them at each corner from three transients:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - deck
     - what it runs
   * - ``model_output.sp``
     - output stage and match into 50 ohm, fed through the interstage from 50 ohm so that G2 sees about the amplifier's network at the harmonics. Nine G2 levels from 20 dB below to 10 dB above the amplitude that gives 8 dBm at the stage's small-signal gain.
   * - ``model_driver.sp``
     - input match, driver and interstage from 50 ohm, loaded by the output stage, its match and 50 ohm. Eight levels from 20 dB below to 8 dB above the EMF that reaches the G2 reference at the small-signal gain.
   * - ``model_spot.sp``
     - the whole amplifier through ``circuits/fairload.sp`` at the spot drive, held 60 ns as in the drive bench, and with ``--at points=1`` four more levels for ``make p1db``.

The block decks wire the blocks themselves, with the top level's wire loads, and scale their staircases from their own AC runs. A wiring slip in the top level therefore moves the spot run and not the fit, which is what the planted fault ``output_stage_on_vb1`` relies on. Each level is held 25 ns (the first 35 ns) and fitted over its last ten cycles. After a step the G2 bias recovers with a time constant of about 10 ns, because the gate network rectifies and recharges through Rfeed, and at 15 ns the output was still 2 % low. The bench first held 30 ns with one more level a stage (-12 dB). Going to 25 ns and dropping that level moved the spot-drive gain error by at most 0.01 dB at any corner and cut the bench by a quarter.

Results of ``make p1db`` on this revision (the same fit as CI, with the transistor points added), with the gain error from the whole run named in the README:

.. list-table::
   :header-rows: 1

   * - corner
     - gain error at the spot drive (dB)
     - worst AM-AM fit (dB)
     - worst AM-PM fit (degrees)
     - worst of five transistor points (dB)
   * - tt
     - 0.056
     - 0.068
     - 0.22
     - 0.056
   * - ss_cold
     - 0.009
     - 0.086
     - 0.18
     - 0.093
   * - ss_hot
     - 0.019
     - 0.072
     - 0.22
     - 0.024
   * - ff_cold
     - 0.041
     - 0.095
     - 0.29
     - 0.078
   * - ff_hot
     - 0.086
     - 0.044
     - 0.22
     - 0.086
   * - ss_cold_plow
     - 0.048
     - 0.097
     - 0.80
     - 0.136
   * - ss_hot_plow
     - 0.032
     - 0.079
     - 0.80
     - 0.126
   * - ff_hot_phigh
     - 0.110
     - 0.043
     - 0.26
     - 0.128
   * - ss_hot_19
     - 0.069
     - 0.078
     - 0.21
     - 0.069

The model's small-signal gain equals the whole amplifier's S21 to 0.0001 dB at every corner (20.447 dB at ss_hot in both), as it must, because the ratio of RFOUT to G2 in a linear network does not depend on what drives G2. The output stage's expansion factor k reaches its bound of 1.4 at the four ss corners. The bound keeps the lowest level near the small-signal gain, so that a wrong g cannot be absorbed, and the fit still lies within 0.1 dB there. The driver stage compresses first at ss_hot (k of 0.90), and its own k reaches the bound at ff_cold. The bench took 39.4 CPU minutes over the nine corners in the clean-clone CI run recorded in the README, about 4.4 a corner, within the 8 minutes that the design review budgeted.

With the fault planted, the fault check of the whole run on commit 0712458 gave a gain error of 0.59 to 1.66 dB at all nine corners (the largest at ff_cold), so the row fails at every corner. The fault now reruns only ``model_agreement_ff_cold``, a twin of the row at that corner, and the whole run recorded in the README gave 1.69 dB there (1.66 dB in the previous revision's run; the one corner takes 4.2 CPU minutes, where the nine corners took 34.5). The output stage then idles from VB1 and its replica shares the driver replica's current. On the revision before the drawn core's repairs, the output stage idled at 1.27 mA and the driver at 0.58 mA at tt under the fault (wakeup bench on the patched copy, against 5.54 mA and 3.78 mA). The whole amplifier's S21 falls and its spot drive rises far beyond the fitted range.

Design failures
---------------

1. **S-parameter analysis crashed in plain ngspice.** A scratch deck of the whole amplifier with ``.sp`` and ports segfaulted (a null-pointer read seen with valgrind), while any four of the five blocks ran. The cause was not found. The same analysis runs under ``signoff sim``, whose decks carry their own ``.spiceinit`` (``ngbehavior=hsa``), so the sparam bench uses ``.sp`` there. Scratch tuning used two AC runs with 50 ohm terminations instead.

2. **Scratch runs read 10 to 13 % more bias current than the benches.** Plain ngspice without the bench's ``.spiceinit`` gave 6.9 mA where the signoff run gave 6.1 mA for the same deck. The knee run had the same fault and read 2 % low, so ``make knee`` now writes ``ngbehavior=hsa`` into its own ``.spiceinit``. Every figure in the README and here is from the signoff runs or ``make knee``.

3. **First cut unstable near 4 GHz.** S21 was 30.8 dB and the magnitude of S11 reached 1.09, with K negative. The driver's inductive drain load turns its gate-drain capacitance into a negative input resistance above f0. Fix: Rg1 raised from 20 to 50 ohm and a 200 ohm damping resistor across the drain inductor. K is now above 14 at every corner.

4. **Compression of 2.4 to 3.3 dB at 8 dBm.** With M2 idling at 11 mA on 2 um fingers and the driver at 4 mA, the large-signal gm of M2 fell below its small-signal value, and the driver compressed too. A DC sweep of M2 showed a flat large-signal gm near 7 mA for 400 um. A 1.2 pF swamping capacitor at the gate was tried and failed, because the driver then saturated at 1 dBm out. Fix: M2 and M3 as 100 fingers of 4 um with a one-finger replica (idle near 6 mA), the driver raised to about 5 mA at a higher current density, and L2 lengthened to 11 nH. Compression at tt is now 0.02 dB.

5. **Wake-up took 467 ns.** The G2 node is fed through 2.2 kohm, and behind it sat a 10 pF interstage DC block and a 10 pF VB1 bypass. The reference current had to charge all of it, and when the driver woke its drain step coupled through the 10 pF block and pulled G2 down again. Cutting the block to 1.5 pF and the bypass to 4 pF gave 240 ns. The VB1 copy still waited for VB2, because its mirror was driven from the M2 replica. Fix: a reference diode on IREF drives a PMOS mirror whose two 75 uA copies feed the M2 and M1 replicas at once. Settling is now 108 to 180 ns.

6. **bias_gen first cut.** Five failures were met and fixed in the block. The IREF pin and VB2 were separate ports, so the host current never reached the replica (now the reference diode sits on IREF). Clamps driven straight from PD see 1.9 V Vgs in power-down (then driven from 0.7 PD, and from PD again since the PD input became a gate load, see Power-down input, because the power-down voltage row allows 1.93 V). A single off switch sat across the whole supply (each such path now holds two devices). The IREF clamp let VB2 sit at 0.68 V at ss, -40 C (widened to 10 um). Fully compensated speed-up capacitors pulled GMID below ground on release and put 1.87 V on the header (now under-compensated).

7. **ss_hot and ff_cold missed after failure 5.** The first whole run gave 1.35 dB of compression and 11.6 % PAE at ss_hot, and 1.896 V of stress on M3 at ff_cold. Three attempts were made:

   a. M3's body tied to its source in a deep n-well. Stress 1.789 V at ff_cold, compression 1.14 dB and PAE 12.08 % at ss_hot.
   b. M2 and M3 widened to 500 um (125 fingers). Compression 1.26 dB and PAE 11.63 % at ss_hot, so this was reverted.
   c. The driver's drop cut from 101 to 67 ohm, so M1 keeps its headroom at 1.7 V, and VCAS raised from 0.88 to 0.90 VDD to win back the stress. Compression 0.92 dB, PAE 12.39 % at ss_hot, stress 1.755 V. Every binding row on transistors is now met at every corner.

8. **Input match centred for typical only.** S11 reached -9.2 dB at ff_hot, because the MIM and gate capacitance move over the corners. A scan of the series capacitor and shunt inductor set 7.8 nH, which gives -10.8 dB at the worst corner.

9. **Idle currents spread by 11 %.** One-finger replicas and a short 1:1 reference pair set both idle currents. Fix: the bias path was enlarged and the M2 replica moved into output_stage (see Bias matching).

10. **M1 at 1.79 V of stress after the driver's current fell.** With the longer M1 replica M1 draws 3.8 mA instead of 5 mA, so its drain sat higher behind the same 67 ohm drop. Fix: the drop went to 80 ohm.

11. **Rg2 could not be extracted.** Magic trims 0.08 um from each end of a res_high_po body read from GDS and wants 0.35 um left, so no 0.5 um strip passes both DRC and LVS. Fix: Rg2's strips are 0.51 um long in the schematic and the layout.

12. **Extracted output stage oscillated near 12 GHz.** The first whole run on the drawn output_stage gave wake-up settling of 499 ns, 165 % overshoot and 1.96 V of stress, with DRN swinging from 0.22 to 3.48 V and no RF applied. The drawn cascode has about 90 fF from drain to source (its interleaved drain and source strips and the metal bands over them), and a common-gate stage with drain-to-source capacitance has positive feedback. Above its 4.88 GHz resonance the 2f0 trap is inductive, and with the drain capacitance it made a tank near 12 GHz. On the schematic, 93 fF from DRN to mid alone reproduced it at ss_cold, and 40 fF did not. The locked stability row stops at 10 GHz, and a two-port K sweep above it turned negative only at ff_cold, so it cannot be trusted to see this mode. Fix: a snubber of 34 ohm (three 0.51 um strips) in series with a 0.2 pF MIM on DRN, drawn beside M3's drain. It is 175 ohm at 12 GHz and 3.6 kohm at f0. The drn and mid bands were also moved from 0.4 to 1.0 um apart (87 fF). They went back to 0.4 um when the bus budget took in the strip contacts (see Bus resistance), which puts 109 fF from DRN to mid, and the snubber still holds the mode: ``stability_k_wide`` stays above 3.6e6 at every corner run and the overshoot is 0 at ss_cold. The project row ``stability_k_wide`` holds K above 1 from 10 to 30 GHz, and the wakeup bench's settling and overshoot rows are what caught the mode.

13. **Sink's drain at 2.38 V when PD is released.** With PD high, xmn4 is off and nsink floats near VDD less a threshold. As IREF rises, the gate charge of the new 4 um by 2 um xmn3 lifted nsink to 2.38 V at ff_hot and 1.9 V (``make pdstress``, schematic). Fix: a 0.2 pF MIM from nsink to VSS. The release peak is now the 1.9 V of the power-down state.

14. **Extracted output stage had 2 dB less gain at ss_hot.** The spot-drive gain fell from 19.9 to 17.9 dB at ss_hot (S21 from 19.9 to 18.5 dB), so the spot drive rose and the driver, driven harder, drew 5.3 mA instead of 4.6 mA, which cost 0.45 PAE points. Retuning the choke (2.0 to 2.3 nH) changed nothing. The extracted G2 node carries more capacitance than the schematic estimate. Fix: interstage L2 from 11 to 10 nH, the sizing's value, which restored S21 to 19.75 dB and PAE to 13.06 % at ss_hot and cleared M1's stress, because the driver's swing at full drive fell too.

15. **Idle spread higher on the extracted core.** Six replica fingers gave 2.7 % on the schematic and 3.6 % extracted, because the extraction gives each finger its own mismatch with the kit's narrow-width factor. No fix that pays its PAE cost was found. The row holds at 4.5 % (see Replica finger budget).

16. **First planted fault no longer caught.** The IREF clamp fault patched only ``circuits/bias_gen.sp``, while the benches now simulate the extracted bias_gen, so the power-down current did not move. Fix: the patch now leaves the clamp out of the schematic and its drain strap out of the layout, and the fault's build step redraws the core.

17. **M1 at 1.799 V at ss with low passives.** On the extracted core, the low resistor corner shrank the 80 ohm drop, and M1's drain sat higher. Fix: the drop is 87 ohm, which costs 0.04 PAE points at ss_hot.

18. **S11 of -9.3 dB at the new corners.** Once ss with low passives became a corner, the input match centred for the five locked corners gave -9.3 dB at ss, 85 C with low passives. Fix: the series MIM from 14 to 14.5 um and the shunt inductor from 7.8 to 7.6 nH, chosen from a scan of both at the seven corners on the extracted core.

19. **Model fitted to gain instead of output amplitude.** The first bench divided the G2 phasor by the source phasor before the fit, so the AM-AM fit was handed the stage's gain as its output amplitude and left a 38 dB residual. The residual print showed it. Fix: the output phasor is referred to the source's phase, not divided by its amplitude.

20. **Block runs scaled from the whole amplifier.** The first bench set the block staircases from the spot EMF of the top-level run, so the planted wiring fault also moved the block runs (the driver's AM-PM residual rose to 4.9 degrees) and was caught by only 0.76 dB at tt. Fix: each block deck scales its staircase from its own AC run. The fault's error rose to 0.97 dB at tt and 2.29 dB at ss_hot.

21. **Supply current fitted against the input.** Fitted against the input amplitude, the output stage's current curve put its idle current at 7.0 mA for a 5.8 mA stage, with a worst error of 4.7 mA. The current follows the output swing, which saturates. Fit against the stage's output amplitude, the worst error fell to 0.87 mA.

22. **Stress of 1.803 V at ss, -40 C with low passives after the replica moved.** The first drawing with the replica inside M2's array put about 24 fF more on g2i: a metal2 strap joining M2's top bars under the mid plane, a VSS metal2 extension over the bottom bars, and the vb2 channel under the g2i metal1. S21 fell by 0.68 dB at that corner, the full drive rose with it, and M1 reached 1.803 V and M3 1.794 V. Fix: M2's top bars are joined in metal1 over the replica's bare poly, the extension is gone, the vb2 channel sits lower with the g2i metal necked over it, M3's straps sit on the outer edges of its bars, and the VCAS run over mid is in metal5. S21 came back within 0.3 dB and the stress to 1.787 V.

23. **Idle spread of 4.78 % on an intermediate drawing.** A drawing with the same replica placement gave 4.78 % over the 30 fixed-seed samples, over the 4.5 % row. The extracted netlist's device order had changed, and with it which draw lands on which finger. 100-sample runs gave 3.43 % for the drawing before this revision, 4.02 % for the intermediate one and 3.60 % for the final one, whose 30 samples give 3.20 %. Nothing in the design was changed for it. The 30-sample figure can move by about 0.8 points with the netlist order alone, which leaves the row less margin than its value suggests.

24. **Wide-metal and via DRC errors in the new drawing.** The solid g2i metal1 over the vb2 channel counted as wide metal (m1.3ab), via1 arrays overlapped where the jumpers land on the strapped M3 bars (via.1a_b, via.2), and the left VCAS stack sat 0.3 um from the mid plane (m3.3cd, m4.5ab). Fix: the g2i metal is combed into fingers under 3 um wide, the jumpers place no via1 on strapped bars, and the stack moved to 0.45 um from the plane.

25. **Header at 2.22 V after PD release.** With the switches on PD directly, xmh2's 80 um gate fell with PD while the header's gate, behind its divider, was still high. The fall coupled the floating HSRC and TOP nodes below ground, and the header saw 2.22 V at ss_cold and 1.9 V (pdstress bench). Fix: xmh2's gate moved to hgate, so both switches of the divider turn on together. The release peak is now 1.9095 V.

26. **VCAS at 0.877 VDD at ss, -40 C with low passives.** Once xmh2 shared the header's gate at 0.25 VDD, its on-resistance at the low corner took VCAS under the 0.88 limit of ``vcas_level``. Fix: the header divider went from 150 over 50 kohm to 175 over 25 kohm, so hgate sits at 0.125 VDD. VCAS is now 0.895 to 0.903 VDD, and the header holds 1.66 V at 1.9 V with PD low.

27. **LVS mismatch on the first drawing of the three-finger M1 replica.** The wider psrc band of the twelve-finger driver copy crossed xmp5's source drop. Fix: xmp2's finger pairs keep clear of the row's last two fingers, and the VB2 clamp and switch are placed from the cell's right edge.

28. **Driver spread of 7.1 % with the replica at M1's length.** See Driver replica budget. Not fixed: the 3 % row stands in ``signoff/pending`` with four recorded attempts, 4.60 % in the whole run named in the README.

29. **Licons left out of the bus budget.** The budget counted none of the diffusion contacts, on the belief that the model's ``rdsw`` held them, and it was written at typical resistances only. ``rdsw`` is the channel's own series resistance. The model holds the contacts through ``rsh`` times its default ``nrd``, 16.3 ohm a side of each 4 um finger, which is one strip's licons when the strip serves one finger. The drawn strips serve two. A scratch run of one finger with and without the default ``nrd`` showed the term. Fix: the budget now reads the kit's resistances at each corner and counts the licon share that the model does not hold, 0.837 ohm at tt and 1.894 ohm at ss_hot, against the 0.197 ohm it gave before. The drive bench with that budget in series still meets every locked row (see Bus resistance). The 0.2 ohm aim is not met and stands in ``signoff/pending``.

30. **Scratch drive copies ran without signoff's .spiceinit.** The first copies of the drive folders with the bus budget in series ran plain ngspice, without the ``ngbehavior=hsa`` that signoff gives its decks, and gave PAE of 12.38 % at ff_hot_phigh where the consistent figure is 12.64 %. With 1 uohm in place of the buses they already differed from CI. Fix: each copy takes its run's ``.spiceinit``, and with 1 uohm it reproduces the CI figures to the last digit. Every figure in Bus resistance is from the fixed copies.

31. **M3 at 1.98 to 2.00 V when PD was asserted from the running state.** The VCAS clamp discharged the 5 pF bypass in about 3 ns while G2 drained through its 2.2 kohm feed for about 20 ns, so M3 was cut off while M2 still drew current. M2 pulled the floating mid to ground and G2's fall coupled it to -0.10 V, where it stayed through the park. HSRC and TOP, with both divider switches off, were coupled to 1.99 V by the header's gate edge (pdstress bench from the running state, commit 60b5c13, ff_cold). Fix: see Power-down from the running state.

32. **Header at 2.24 V at release with the DC path on VCAS.** The first DC path for HSRC was a 50 kohm res_high_po from HSRC to VCAS, as the plan had it. HSRC and TOP then sat at ground in the park, and the release edge of hgate coupled them to -0.37 V, which put 2.24 V across the header (schematic, ff_cold). Fix: the path runs across the header instead (xrpark, 15 kohm from VDD to TOP), so both nodes sit at VDD in the park, as they did before the repair, and the release edge pulls them down from there.

33. **mid at -21 mV with the first mid clamp.** A 0.42 um by 1 um clamp let VCAS's fall couple mid below ground late in the assertion, which put 1.921 V on M3 at ss_cold_plow (schematic). Fix: 1 um by 0.5 um, which holds mid within 10 mV of ground.

34. **DRC errors on the first drawing of the power-down repairs.** The long xmc3 left an nsdm gap of 0.17 um to xmc2 (nsdm.1), and xrpark's strips sat 0.36 um from the vdd well's tap (poly.9, rpm.3). Fix: the gap is filled with nsdm, and xrpark starts 1.05 um above the well's edge.

35. **H2 of -25.4 dBc and 1.806 V with the plan's T.** A 3 nH second inductor with the trap at 2f0 and the drain target of the tapped network filtered H4 to -41 dBc, but the low MIM corner moved the trap to 5.2 GHz, where the T passes more 2f0 than the tapped network did, and the T's loss lowered S21 by 0.3 dB, so the stress bench drove 0.3 dB harder (ss_cold_plow, extracted core). Fix: the trap is tuned to 4.73 GHz and the drain target is 26.2 - j1.2 ohm, slightly capacitive, which took 17 mV off M3 for 0.09 PAE points.

36. **PAE of 12.29 % at ff_hot_phigh with the T.** The second inductor's loss cost 0.77 PAE points against the tapped network, and the worst of the 30 samples fell to 12.08 %. A shorter second inductor wins PAE back but breaks H2 (Output network). Not fixed beyond the stress change, which the T's loss leaves with PAE of 12.23 % and a worst sample of 12.02 % in the whole run named in the README.

37. **VCAS clamp near the stress limit with VCAS at 0.915 VDD.** With the clamp's drain on VCAS, the drain saw VCAS plus its RF ripple, 1.757 to 1.767 V at the nine corners at 0.90 VDD, and would have come within a few mV of 1.8 V at 0.915 VDD. Fix: the clamp's drain is on rb1.

38. **PAE of 11.84 % at ff_hot_phigh with the bus budget in series.** The scratch drive copy with the output stage's whole bus budget in series (0.441, 0.946 and 0.494 ohm for the VSS, mid and DRN buses at res high and 85 C), which gave 12.64 % with the tapped network, gives 11.84 %, 7.16 dBm and 0.84 dB with the T and the stress change. The C-only extraction does not hold the buses, so CI does not see it. Not fixed: ``bus_budget_ss_hot`` stands in ``signoff/pending`` with this figure.

39. **Low-Vt fingers too close to the regular gates.** A low-Vt block inside one row needs 0.36 um from the low-Vt gates to the next regular gate (lvtn.4b with lvtn.3a), but an S/D strip is 0.29 um. Fix: one slot beside the low-Vt fingers has no gate, and lvtn ends in its middle.

40. **VCAS feed too close to the vb2 riser.** Re-centring the longer M3 row moved it 0.44 um left, and M3's left VCAS feed in metal4 came within 0.3 um of the vb2 riser (m4.2). Fix: the row keeps its left end and grows to the right.

41. **Mismatch samples re-dealt.** The low-Vt instances and the mid clamp change the extracted device list, so each fixed-seed sample draws other values for every later device, the driver included. The samples are a new set of 30: idle spread read 4.41 % on one intermediate drawing and 3.22 % in the whole run named in the README, and the driver spread 5.00 % and 4.60 %. Not a circuit fault, and nothing was tuned to a draw.

42. **Resistor slots against licon.8 and licon.15.** In the upper head of every res_high_po the slots ended at the poly's end, so the poly did not enclose them (licon.8) and the NPC enclosed them by 0.095 um (licon.15), in 55 slots of bias_gen and 73 of output_stage. signoff's DRC holds neither rule for a GDS drawn outside Magic. Fix: in both heads the slots sit against the body, 0.08 um inside the poly's end and 0.175 um inside the NPC, and ``make test`` runs both rules of the kit's ``sky130A.lydrc`` on both cells. ``signoff extract`` gives the same netlists for both cells as before the fix.

Margins to watch
----------------

On the extracted core the thinnest margins are PAE at ff, 1.9 V, 85 C with high passives (12.23 % against 12 %, and 12.02 % on the worst of its 30 samples, which move by up to 0.3 points with the netlist order alone), H2 at ss, -40 C (-30.67 dBc against the stretch row's -30 dBc), S11 at ss, 85 C with low passives (-10.58 dB against the stretch row's -10 dB), VCAS at ff_hot_phigh (0.916 VDD against the 0.92 of ``vcas_level``) and the output stage's idle current at ff_hot in its block bench (7.67 mA against 8 mA). The worst stress sample at ss_cold_plow keeps 24 mV (1.776 V). The driver spread misses its row (4.60 % against 3 %, Driver replica budget). The bus resistance that the extraction does not hold takes PAE at ff_hot_phigh under 12 % (11.84 %, Bus resistance), so that corner is the one to watch once the core is drawn into a top level whose wiring is extracted with resistance. The power-down device voltages keep 21 mV to the 1.93 V of ``powerdown_voltage``, and the power-down pins 3 uA to the 10 uA limit at VDD - 0.2 V and ff_hot.

The bias generator draws up to 0.67 mA from VDD (``bias_current`` in ``signoff/bias_gen.toml``, worst at ff_cold), above the 0.25 mA of the plan, because the six-finger M2 replica takes a 337.5 uA copy and the three-finger M1 replica 150 uA. DC power stays at most 19.68 mW over the 30 mismatch samples at tt in the whole run named in the README.

Tests of the measurement and sizing code
----------------------------------------

Each of these was tried on a copy of ``fairload/`` and ``tests/`` outside the repository, and ``make test`` failed on every one:

.. list-table::
   :header-rows: 1

   * - change on the copy
     - tests that failed
   * - power as abs(A)^2/R instead of /2R
     - ``test_power_of_peak_phasor``
   * - compression sign swapped
     - ``test_gain_and_compression_sign``
   * - PAE doubled
     - ``test_pae``
   * - harmonic dBc sign swapped
     - ``test_fit_recovers_dc_and_harmonics``
   * - peak Vds taken as the minimum
     - seven ``peak_stress`` tests
   * - factor 2 dropped from Ropt
     - ``test_ropt_with_choke_drop``, ``test_ropt_without_choke_drop``, ``test_choke_drop_changes_ropt_by_expected_amount``
   * - sign of Rchoke*Idc flipped
     - ``test_ropt_with_choke_drop``, ``test_choke_drop_changes_ropt_by_expected_amount``, ``test_ropt_rejects_headroom_eaten_by_choke``

The same was done for the model, on a copy of ``fairload/model.py``, and ``tests/test_model.py`` with ``tests/test_p1db.py`` failed on every change:

.. list-table::
   :header-rows: 1

   * - change on the copy
     - tests that failed
   * - gain doubled in the AM-AM curve
     - seven tests, among them ``test_rapp_limit_keeps_small_signal_gain`` and ``test_output_power_by_hand``
   * - small-signal gain without the source's factor of 2
     - ``test_small_signal_gain_by_hand``
   * - phase sign swapped in a stage's output
     - ``test_stage_phases_add``
   * - AM-PM fit with the measured phase's sign swapped
     - ``test_phase_fit_keeps_its_sign``, ``test_phase_fit_across_the_wrap``
   * - expansion term inverted
     - ``test_expansion_rises_before_compression``
   * - positivity check of the parameter file dropped
     - ``test_bad_parameter``
   * - PAE without the input power
     - ``test_pae_by_hand``
