Design review
=============

The plan was reviewed before design work, a second set of cases was taken from a later reading of the plan and the specification, and the first cut was reviewed again before the core was drawn (R10 to R19). The table keeps each finding with its failing case, its severity, the fix taken in the design and the bench figure or test that covers it now. Values are from the whole run of ``make signoff`` recorded in the README, with output_stage and bias_gen simulated from their extracted layouts.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix taken
     - covered by, with its value
   * - R1
     - A shunt inductor at RFIN cannot cancel the driver gate's reactance, so S11 stays near 0 dB and 10 dB or more of gain is lost. Moving the inductor to G1 grounds the gate bias.
     - serious
     - Series MIM at RFIN and a shunt inductor from G1 to the bypassed VB1 node, so the bias arrives through the inductor. The match was centred over the corners (7.6 nH, 0.43 pF).
     - sparam ``s11_max_db`` worst -10.28 dB (ss, 85 C with low passives) after the match was re-centred for the seven corners, ``s21_db`` worst 19.55 dB (ss_hot).
   * - R2
     - A weak driver with its drain near 1.3 V clips at the spot drive and reaches 2 V or more at full drive.
     - serious
     - Output stage and match carry most of the gain, the driver runs near 3.8 mA at a higher current density, and its drain sits near 1.3 V behind an 87 ohm drop.
     - stress: M1 under 1.73 V at ff_hot, 1.9 V, full drive, and 1.762 V at ss, 85 C with low passives. drive ``compression_db`` worst 0.60 dB (ss_hot).
   * - R3
     - A full-swing PD inverter and an on PMOS header each see 1.9 V at VDD 1.9 V.
     - serious
     - Clamps take a 0.7 PD level (Vgs 0 with PD low), the header gate sits at 0.25 VDD, and every path from VDD to a clamped node holds two off devices.
     - stress bench over all 304 MOS of the amplifier, extracted fingers included. The VCAS clamp (``xbias.x40``) is the worst bias_gen device, 1.764 V Vds at ff_hot.
   * - R4
     - A cascoded replica waiting for VCAS overshoots the output current, and slow bias poles miss 5 % in 200 ns.
     - serious
     - Diode replicas with no cascode. A reference diode on IREF starts two PMOS copies at once, 75 uA into the M2 replica and 75 uA into the M1 replica.
     - wakeup ``settle_ns`` worst 149.9 ns (ss_hot), ``overshoot_pct`` at most 0.001 %, ``vb2_peak_v`` equal to the settled VB2 at every corner.
   * - R5
     - Second-harmonic drain current with only a low-pass T gives H2 of -12 to -21 dBc and a deep drain trough.
     - serious
     - Series trap of 1 nH and 1.06 pF at 4.88 GHz on DRN, then a low-pass T near minimum Q.
     - drive ``h2_dbc`` worst -32.9 dBc (ss, -40 C, low passives). stress: M3 at 1.778 V at ss, -40 C with low passives, under 1.73 V at the locked corners.
   * - R6
     - PAE at ff_hot falls below 12 % with 41 mW of DC power.
     - serious
     - Idle output current lowered to about 5.5 mA, where the class-AB gain holds, and the driver to about 3.8 mA.
     - drive ``pae_pct`` 13.99 % at ff_hot, worst 13.01 % at ss_hot. At 1.9 V, 85 C with high passives, crossings outside CI, it is 11.73 % (ff) and 11.99 % (ss), listed in ``signoff/pending``.
   * - R7
     - With M2 cut off, M3's source rises only to VCAS - Vth3, so M3 sees 1.87 V at ff_cold.
     - moderate
     - VCAS at 0.90 VDD and M3's body tied to its source in a deep n-well, which removes the body effect from Vth3.
     - stress worst 1.778 V, on M3 at ss, -40 C with low passives. The stack's operating point at ss_cold and ff_cold is in the design notes.
   * - R8
     - Long bias settling and a six-level model fit push the whole run past 30 minutes.
     - moderate
     - Transients of 60 ns (drive) and 40 ns (stress) at 4 ps steps, drive applied on the settled bias.
     - ``make signoff`` on three configurations in 4 min 20 s of wall time and 32 CPU minutes on 8 cores, with 30 mismatch samples of sparam, wakeup and drive. The model bench is not built yet.
   * - R9
     - With PD high the host's 50 uA still flows, so counting it as supply current would read 50 uA.
     - moderate
     - No change to the row. IREF is sunk to VSS in power-down and printed beside the VDD current.
     - wakeup ``iref_pd_ua`` 51.9 uA beside ``ipd_ua`` 0.21 uA (ff_hot).
   * - C1
     - VB2 starts at 0 V, where the replica is off and only the reference current charges the G2 network. With the plan's 10 pF interstage DC block and 10 pF VB1 bypass the output current settled in 467 ns at tt.
     - serious
     - DC block cut to 1.5 pF and VB1 bypass to 4 pF, G2 fed by a 2.2 kohm resistor with no inductor return, and VB2 charged at 75 uA from the start of the release.
     - project row ``wakeup_vb2_charge`` (VB2 at 95 % after release), worst 46.9 ns at ss_hot against 120 ns. ``settle_ns`` worst 149.9 ns.
   * - C2
     - A Rapp AM-AM curve cannot show gain expansion. The transistors expand by 0.31 dB at ss_cold, so a Rapp fit either misses the agreement row or overstates the low-level gain.
     - moderate
     - Each stage's AM-AM curve is Rapp's limiter applied after a gain term that moves from the small-signal gain g, taken from the stage's own AC run, to k times g (``fairload/model.py``). k above 1 is expansion. The lowest fitted level lies 20 dB below the spot drive, and k is bounded so that a wrong g cannot be absorbed.
     - ``model_agreement`` (``model.gain_error_db``) at most 0.085 dB (ff_hot) over the seven corners in the last sign-off run. At ss_cold the transistors' spot-drive gain is 0.24 dB above S21 (21.999 against 21.764 dB) and the model gives 21.990 dB. ``make p1db``: five transistor points a corner, worst 0.16 dB. ``tests/test_model.py`` recovers curves with expansion and with compression within 0.03 dB.
   * - R10
     - One-finger replicas set both idle currents, so over 30 samples at tt the DC power spread by 9.5 % and the idle currents by about 11 %, more than the margins at ss_hot could take.
     - serious
     - Reference pair at 4 um by 2 um, PMOS mirror at L 1 um, M1 replica as three 2 um fingers at L 0.45 um, and M2's replica as six fingers of M2's own geometry in output_stage.
     - ``idle_spread`` 3.6 % (limit 4.5 %), ``driver_spread`` 2.7 % (limit 3 %) at tt. ``compression_mismatch`` worst 0.78 dB, ``pae_mismatch`` 12.73 %, ``function_mismatch`` 7.22 dBm at ss_hot, ``wakeup_mismatch`` 152.2 ns at ss_cold.
   * - R11
     - With the M2 replica in bias_gen, the replica could not share M2's array, dummies and gradients once the two cells were drawn apart.
     - serious
     - The replica moved into output_stage, which already had VB2 and VSS. It is drawn at the edge of M2's row with two dummies on each side.
     - LVS of output_stage (match, 16 devices after merging). ``idle_spread`` 3.6 %.
   * - R12
     - Stress was never run at a crossing, while M3 and the VCAS clamp sat within 50 mV of 1.8 V.
     - serious
     - ``make crossings`` runs every bench, stress included, at 14 crossings. ss with low passives at both temperatures missed the stress aim, was mended and is now a corner of every configuration. The PAE misses at 1.9 V, 85 C with high passives are listed as open.
     - Crossing table in the design notes, on the schematic and on the extracted core.
   * - R13
     - The thinnest margins (compression 0.08 dB, output power 0.08 dB, PAE 0.39 points at ss_hot, stress 45 mV, wake-up 20 ns) were smaller than what the drawn core's wiring could take.
     - moderate
     - Design aims on the schematic before drawing. The driver's current was lowered, M2's idle set by the replica budget and interstage L2 retuned for the extracted gate.
     - Extracted: compression 0.60 dB, PAE 13.01 %, output power 7.40 dBm, wake-up 149.9 ns at the worst corner. Stress 1.778 V (M3, ss with low passives) and the worst PAE sample 12.73 % miss their aims (design notes).
   * - R14
     - With PD high at 1.9 V, M1 and M3 see 1.9 V from gate to drain because their gates are grounded and their drains stay at VDD.
     - moderate
     - Outside the full-drive stress row. ``make pdstress`` reports every device with PD high and after the release, and the datasheet will state it.
     - ``make pdstress``: 1.9 V with PD high (M1 drain to gate and drain to source, M3 gate to drain) and at release, at every corner, on the extracted core.
   * - R15
     - ``make test`` failed on a machine without pytest.
     - minor
     - ``make test`` installs ``requirements.txt`` first.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - R16
     - Growing only the M2 replica left the 1:1 reference pair, the PMOS mirror and the 2 um M1 replica, which move both idle currents together.
     - serious
     - Every zero-current device of the bias path was enlarged first, and the driver's idle spread is held by a project row too.
     - Scratch runs enlarging one device at a time (design notes), ``driver_spread`` 2.7 %.
   * - R17
     - Each replica finger at M2's density costs one more copy, and more fingers can cost more PAE than their matching wins.
     - serious
     - The finger count came from a written budget of nominal PAE less a two-sigma tail. The budget is flat from four fingers on, and six were taken.
     - Budget table in the design notes. Extracted: nominal 13.01 % less 0.34 points of tail at ss_hot, worst sample 12.73 %. ff_hot 13.99 %.
   * - R18
     - The extraction is capacitance only, so the VSS, mid and DRN buses' resistance at a 50 mA peak was absent from every bench.
     - serious
     - Buses of metal3 and metal4 planes with full via arrays, budgeted by hand from the drawn widths, and the knee rerun with them.
     - ``layout/draw_core.py`` prints 27, 61 and 39 mohm (0.127 ohm against 0.2 ohm). ``make knee``: Vknee 0.940 V at 85 C against 0.929 V without the buses.
   * - R19
     - Crossings run once on the schematic are not seen again after extraction, and one crossing's 30 wake-up samples had reached 196 ns.
     - moderate
     - Every crossing is run again on the extracted core with ``make crossings``.
     - Extracted crossing table in the design notes.
