Design review
=============

The plan was reviewed before design work, a second set of cases was taken from a later reading of the plan and the specification, the first cut was reviewed again before the core was drawn (R10 to R19), the drawn core was reviewed from its netlists, waveforms and GDS (R21 to R28 and R35), and its repairs were reviewed by rerunning the landed decks with single changes (R41 to R51). R44, R45, R50 and R51 were mended in the previous revision and R41 to R43 and R46 to R49 in this one. The table keeps each finding with its failing case, its severity, the fix taken in the design and the bench figure or test that covers it now. Values are from the whole run of ``make signoff`` recorded in the README, with output_stage and bias_gen simulated from their extracted layouts.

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
     - sparam ``s11_max_db`` worst -10.58 dB (ss, 85 C with low passives) after the match was re-centred for the low-passive corners, ``s21_db`` worst 20.45 dB (ss_hot).
   * - R2
     - A weak driver with its drain near 1.3 V clips at the spot drive and reaches 2 V or more at full drive.
     - serious
     - Output stage and match carry most of the gain, the driver runs near 3.8 mA at a higher current density, and its drain sits near 1.3 V behind an 87 ohm drop.
     - stress: M1 at 1.737 V at ff_hot, 1.9 V, full drive, and 1.754 V at ss, 85 C with low passives. drive ``compression_db`` worst 0.63 dB (ff_hot_phigh).
   * - R3
     - A full-swing PD inverter and an on PMOS header each see 1.9 V at VDD 1.9 V.
     - serious
     - Clamps and copy switches take PD directly (Vgs 0 with PD low, 1.9 V across the gate oxide with PD high, inside the power-down row), and the header gate sits at 0.125 VDD. A 0.7 PD level on the clamps was used first and cost 4.8 uA from the PD pin (R22).
     - stress bench over all 309 MOS of the amplifier, extracted fingers included. The VCAS clamp's drain moved to rb1 (R41), and the worst bias_gen device is now the header, 1.701 V from gate to drain at ff_hot. ``powerdown_voltage`` judges the power-down sequence.
   * - R4
     - A cascoded replica waiting for VCAS overshoots the output current, and slow bias poles miss 5 % in 200 ns.
     - serious
     - Diode replicas with no cascode. A reference diode on IREF starts two PMOS copies at once, 337.5 uA into the M2 replica and 150 uA into the M1 replica.
     - wakeup ``settle_ns`` worst 113.3 ns (ss_hot), ``overshoot_pct`` at most 0.0002 %, ``vb2_peak_v`` equal to the settled VB2 at every corner.
   * - R5
     - Second-harmonic drain current with only a low-pass T gives H2 of -12 to -21 dBc and a deep drain trough.
     - serious
     - Series trap of 1 nH and 1.06 pF at 4.88 GHz on DRN, then a low-pass T near minimum Q. The T has since given way to a series L, shunt C and series C network (R28), which filters 2f0 less.
     - drive ``h2_dbc`` worst -30.67 dBc (ss_cold), 0.67 dB inside the stretch row, with the low-pass T (R42). stress: M3 at 1.735 V at ss, -40 C with low passives, and 1.693 V at ss_cold.
   * - R6
     - PAE at ff_hot falls below 12 % with 41 mW of DC power.
     - serious
     - Idle output current lowered to about 5.5 mA, where the class-AB gain holds, and the driver to about 3.8 mA.
     - drive ``pae_pct`` 13.35 % at ff_hot, worst 12.23 % at ff_hot_phigh (1.9 V, 85 C, high passives), a corner since R28, after the low-pass T's loss (R42).
   * - R7
     - With M2 cut off, M3's source rises only to VCAS - Vth3, so M3 sees 1.87 V at ff_cold.
     - moderate
     - VCAS at 0.90 VDD and M3's body tied to its source in a deep n-well, which removes the body effect from Vth3.
     - stress worst 1.754 V, on M1 at ss, 85 C with low passives, and 1.735 V on M3 at ss, -40 C with low passives. The stack's operating point at ss_cold and ff_cold is in the design notes. The deep n-well has been on VDD since R21.
   * - R8
     - Long bias settling and a six-level model fit push the whole run past 30 minutes.
     - moderate
     - Transients of 60 ns (drive) and 40 ns (stress) at 4 ps steps, drive applied on the settled bias.
     - clean-clone CI (``.ci/run`` on commit 3b15342) in 16 min 33 s of wall time and 98.7 CPU minutes on 8 cores, with nine corners, 30 mismatch samples of sparam, wakeup, drive and stress, the model bench and three faults, each fault at one corner.
   * - R9
     - With PD high the host's 50 uA still flows, so counting it as supply current would read 50 uA.
     - moderate
     - No change to the row. IREF is sunk to VSS in power-down and printed beside the VDD current.
     - wakeup ``iref_pd_ua`` 51.9 uA beside ``ipd_ua`` 0.036 uA (ff_hot). The datasheet tells the host to gate IREF (R22).
   * - C1
     - VB2 starts at 0 V, where the replica is off and only the reference current charges the G2 network. With the plan's 10 pF interstage DC block and 10 pF VB1 bypass the output current settled in 467 ns at tt.
     - serious
     - DC block cut to 1.5 pF and VB1 bypass to 4 pF, G2 fed by a 2.2 kohm resistor with no inductor return, and VB2 charged at 75 uA from the start of the release.
     - project row ``wakeup_vb2_charge`` (VB2 at 95 % after release), worst 47.6 ns at ss_hot against 120 ns. ``settle_ns`` worst 113.3 ns.
   * - C2
     - A Rapp AM-AM curve cannot show gain expansion. The transistors expand by 0.31 dB at ss_cold, so a Rapp fit either misses the agreement row or overstates the low-level gain.
     - moderate
     - Each stage's AM-AM curve is Rapp's limiter applied after a gain term that moves from the small-signal gain g, taken from the stage's own AC run, to k times g (``fairload/model.py``). k above 1 is expansion. The lowest fitted level lies 20 dB below the spot drive, and k is bounded so that a wrong g cannot be absorbed.
     - ``model_agreement`` (``model.gain_error_db``) at most 0.110 dB (ff_hot_phigh) over the nine corners in the last sign-off run. At ss_cold the transistors' spot-drive gain is 0.39 dB above S21 (23.479 against 23.088 dB) and the model gives 23.488 dB. ``make p1db``: five transistor points a corner, worst 0.136 dB. ``tests/test_model.py`` recovers curves with expansion and with compression within 0.03 dB.
   * - R10
     - One-finger replicas set both idle currents, so over 30 samples at tt the DC power spread by 9.5 % and the idle currents by about 11 %, more than the margins at ss_hot could take.
     - serious
     - Reference pair at 4 um by 2 um, PMOS mirror at L 1 um, M1 replica as three 2 um fingers at L 0.45 um, and M2's replica as six fingers of M2's own geometry in output_stage.
     - ``idle_spread`` 3.2 % (limit 4.5 %), ``driver_spread`` 4.6 % (limit 3 %, unmet since the replica returned to M1's length, R27) at tt. ``compression_mismatch`` worst 0.77 dB, ``pae_mismatch`` 12.02 %, ``function_mismatch`` 7.23 dBm at ff_hot_phigh (R44), ``wakeup_mismatch`` 115.3 ns at ss_cold, ``stress_mismatch`` 1.776 V at ss_cold_plow (R41).
   * - R11
     - With the M2 replica in bias_gen, the replica could not share M2's array, dummies and gradients once the two cells were drawn apart.
     - serious
     - The replica moved into output_stage, which already had VB2 and VSS. It was drawn at the edge of M2's row first and now sits inside it (R24).
     - LVS of output_stage (match). ``idle_spread`` 3.2 %.
   * - R12
     - Stress was never run at a crossing, while M3 and the VCAS clamp sat within 50 mV of 1.8 V.
     - serious
     - ``make crossings`` runs every bench, stress included, at the crossings. ss with low passives at both temperatures missed the stress aim, was mended and is a corner of every configuration. The PAE misses at 1.9 V, 85 C with high passives became corners too (R28, R35).
     - Crossing table in the design notes, on the schematic and on the extracted core.
   * - R13
     - The thinnest margins (compression 0.08 dB, output power 0.08 dB, PAE 0.39 points at ss_hot, stress 45 mV, wake-up 20 ns) were smaller than what the drawn core's wiring could take.
     - moderate
     - Design aims on the schematic before drawing. The driver's current was lowered, M2's idle set by the replica budget and interstage L2 retuned for the extracted gate.
     - Extracted: compression 0.63 dB, PAE 12.23 %, output power 7.37 dBm (all at ff_hot_phigh), wake-up 113.3 ns at the worst corner. PAE misses its 12.8 % aim since the low-pass T (design notes, Design aims). Stress 1.754 V (M1, ss with low passives) meets its 1.76 V aim.
   * - R14
     - With PD high at 1.9 V, M1 and M3 see 1.9 V from gate to drain because their gates are grounded and their drains stay at VDD.
     - moderate
     - Outside the full-drive stress row. The ``pdstress`` bench reports every device with PD high and after the release, and the datasheet states it.
     - project row ``powerdown_voltage``, now over the assertion from the running state, the park and the release (R46): at most 1.909 V at every corner, on the extracted core.
   * - R15
     - ``make test`` failed on a machine without pytest.
     - minor
     - ``make test`` installs ``requirements.txt`` first.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - R16
     - Growing only the M2 replica left the 1:1 reference pair, the PMOS mirror and the 2 um M1 replica, which move both idle currents together.
     - serious
     - Every zero-current device of the bias path was enlarged first, and the driver's idle spread is held by a project row too.
     - Scratch runs enlarging one device at a time (design notes). ``driver_spread`` was 2.7 % with the L 0.45 um replica and is 4.6 % at M1's length (R27).
   * - R17
     - Each replica finger at M2's density costs one more copy, and more fingers can cost more PAE than their matching wins.
     - serious
     - The finger count came from a written budget of nominal PAE less a two-sigma tail. The budget is flat from four fingers on, and six were taken.
     - Budget table in the design notes. Extracted, this revision: ss_hot 14.36 %, ff_hot 13.35 %, ff_hot_phigh 12.23 % and the worst of its 30 samples 12.02 %.
   * - R18
     - The extraction is capacitance only, so the VSS, mid and DRN buses' resistance at a 50 mA peak was absent from every bench.
     - serious
     - Buses of metal3 and metal4 planes with full via arrays, budgeted by hand from the drawn widths, and the knee rerun with them.
     - ``layout/draw_core.py`` prints 48.8, 95.9 and 51.7 mohm of drawn metal and cuts at tt (0.196 ohm, R26, and R50 for the licons and the corners). ``make knee``: Vknee 0.873 V at 85 C with the drawn buses against 0.849 V without.
   * - R19
     - Crossings run once on the schematic are not seen again after extraction, and one crossing's 30 wake-up samples had reached 196 ns.
     - moderate
     - Every crossing is run again on the extracted core with ``make crossings``.
     - Extracted crossing table in the design notes.
   * - R21
     - M3's deep n-well was tied to VCAS, which the clamp pulls to 0 V in power-down while mid floats at 0.5 to 0.95 V, so the isolated p-well was forward-biased into its deep n-well. The C-only extraction holds that junction as a capacitor and no bench could show the current.
     - serious
     - The deep n-well and its ring go to VDD through a new ``vdd`` port of output_stage, and the ring is contacted in metal1 on all four sides.
     - LVS of output_stage (match). With PD high, mid is now held at ground by xmcm (R46), so the junction is reverse-biased by the whole supply. Junction capacitances in the design notes.
   * - R22
     - With PD high the host still supplied 4.8 uA into the 400 kohm PD divider and 51.9 uA into IREF, while the power-down row read only the VDD pin.
     - serious
     - The clamps and the copy switches take PD directly, so the PD input is a gate load. The datasheet gives every pin's current in both states and says that the host must gate IREF to stay under 10 uA.
     - project row ``powerdown_pins`` (VDD and PD pins by magnitude, PD high at VDD - 0.2 V since R49), worst 7.01 uA at ff_hot. With PD at VDD, 1.61 uA into VDD and under 1 pA into PD (``make curves``). IREF with PD high is 51.9 uA at ff_hot.
   * - R23
     - Power-down and release voltages were judged only by a stretch row outside CI, so a node rising above VDD at release would have passed CI.
     - moderate
     - A CI bench (``pdstress``) at 1.9 V and every corner judges every device with PD high and through the 300 ns after release.
     - project row ``powerdown_voltage``, worst 1.909 V (M1 drain to source at release, ss_cold), against 1.93 V, over the assertion, the park and the release (R46).
   * - R24
     - The six-finger M2 replica sat 1.2 to 3.4 um from the end of the shared diffusion, inside the kit's stress zone, and 24 um from M2's centroid.
     - serious
     - Three groups of two fingers inside M2's array, one at the centre and two 11.7 um from the diffusion ends, each between M2 fingers. The replica's centroid and M2's are both at x = 27.495 um.
     - ``idle_spread`` 3.2 % (limit 4.5 %). Gate positions in the design notes.
   * - R25
     - Each of M3's 43 um metal1 gate bars was fed through one via1 at one end, about 10 ohm end to end, in series with the cascode bypass.
     - serious
     - A metal2 strap along each bar with 135 via1, fed from VCAS at both ends (6.3 ohm end to end for both metals in parallel).
     - ``stability_k_wide`` worst 3.7e6 (ss_hot_plow), ``stability_k`` worst 15.4 (ff_cold). DRC and LVS of output_stage.
   * - R26
     - The bus budget left out each finger's contacts and local metal1, about 0.08 ohm more, which took it over 0.2 ohm.
     - moderate
     - Each strip is counted from mcon to via1 and the drawn strips and planes changed until the total fell to 0.197 ohm at typical resistances. The licons were left out as held by the device model's rdsw, which R50 found wrong.
     - ``layout/draw_core.py`` prints 48.8, 95.9 and 51.7 mohm of drawn metal and cuts at tt. The budget at each corner and with the licons is under R50.
   * - R27
     - The M1 replica was L 0.45 um, in another model bin from M1, so it could not follow M1's length, DIBL or temperature.
     - moderate
     - Three fingers of M1's geometry (2 um by 0.15 um) at M1's density, with a 150 uA copy, the most that the bias current row allows.
     - M1 idles at 3.60 to 4.19 mA over ss_hot to ff_hot, against 3.21 to 4.34 mA before. ``driver_spread`` 4.6 % against 3 %, not met and listed in ``signoff/pending`` (budget in the design notes).
   * - R28
     - PAE missed at ff, 1.9 V, 85 C with high passives (11.73 %), but the crossing was no corner of any configuration, so every verdict was SIGNOFF PASS.
     - serious
     - The crossing is a corner of all three configurations (``ff_hot_phigh``). The output T, whose load followed the MIM corner, was replaced by a series L, shunt C and series C network that holds the drain near 26 ohm at every MIM corner, with a 15 nH inductor at RFOUT that terminates the port below the band. The three other attempts are in the design notes.
     - locked ``pae`` row met at all nine corners, worst 12.23 % at ff_hot_phigh. ``pae_met_corners`` at the seven earlier corners, worst 13.35 % (ff_hot). ``stress`` worst 1.754 V (M1, ss_hot_plow).
   * - R35
     - ss at 1.9 V, 85 C with high passives also missed PAE (11.99 %), so promoting only the ff crossing would have left a binding miss outside the configurations.
     - moderate
     - The crossing is a corner of all three configurations (``ss_hot_19``).
     - locked ``pae`` row at ss_hot_19: 12.72 %.
   * - R41
     - The stress row was judged on nominal devices only. At ss, -40 C with low passives, 1.9 V and full drive, mismatch samples with a low idle current put 1.810, 1.822 and 1.842 V on M3 (nominal 1.790 V).
     - serious
     - 28 of M3's fingers are low-Vt and VCAS is at 0.915 VDD, which lifts mid while M2 is cut off, and the VCAS clamp's drain moved to rb1. The lever scan is in the design notes (Stress under mismatch).
     - project row ``stress_mismatch``, 30 samples at ss_cold_plow and 1.9 V: worst 1.776 V (sample 7). ``stress`` on M3 at ss_cold_plow 1.735 V, 55 mV under the previous 1.790 V. ``pae`` at ff_hot_phigh 12.23 %, ``pae_mismatch`` worst 12.02 % (sample 19).
   * - R42
     - The tapped output network passed the harmonics above 2f0: H4 of -25.9 dBc at ss_hot_plow and above -30 dBc at six of nine corners, H3 of -42.0 dBc against -52.1 dBc through the low-pass T. The 2f0 trap moves from 5.2 to 4.6 GHz over the MIM corners.
     - serious
     - The low-pass T returned ahead of the series MIM, with a 3.1 nH second inductor and the trap tuned to 4.73 GHz. The drive post script fits five harmonics. The T costs about 0.8 PAE points at ff_hot_phigh, and shorter second inductors, which would win some of it back, break H2 (design notes, Output network).
     - project rows ``h4`` worst -41.13 dBc (ss_hot_plow) and ``h5`` worst -61.22 dBc (ff_cold). Stretch rows ``h2`` worst -30.67 dBc (ss_cold) and ``h3`` worst -49.98 dBc (ss_hot_plow).
   * - R43
     - ``make sizing`` gave 3.33 nH, 0.42 pF and 0.85 pF for a network drawn as 2.5 nH, 0.51 pF and 1.27 pF, and with Q = 10 inductors the script's own network presented 26.9 ohm, not its 22.3 ohm. No test read the netlist.
     - moderate
     - ``output_network`` carries every inductor's Q = 10 loss, the choke, the trap and the drain capacitance, and solves the T by Newton iteration. A test reads ``circuits/output_match.sp`` with the kit's MIM formula.
     - ``tests/test_sizing.py``: every element of the drawn network within 5 % of the script (within 0.3 % in the last run of the tests).
   * - R44
     - The 30 drive samples ran at ss_hot, but ff_hot_phigh had become the worst corner for compression (0.50 against 0.32 dB), PAE (13.06 against 15.17 %) and output power (7.50 against 7.68 dBm).
     - moderate
     - ``compression_mismatch``, ``pae_mismatch`` and ``function_mismatch`` run their 30 samples at ff_hot_phigh.
     - ``compression_mismatch`` worst 0.77 dB, ``pae_mismatch`` 12.02 % and ``function_mismatch`` 7.23 dBm, all at ff_hot_phigh (sample 19), against 1 dB, 12 % and 7 dBm.
   * - R45
     - The design notes gave figures that the run they cited did not hold (driver spread 7.1 % against 4.32 %, ss_hot samples 0.77 dB, 12.68 % and 7.23 dBm against 0.46 dB, 14.90 % and 7.54 dBm, DC power 18.7 against 19.18 mW), and a comment in ``circuits/driver.sp`` still gave a 75 uA replica.
     - moderate
     - The figures in the README, the design notes and the datasheet were regenerated from the whole run that the README names, each scratch figure says that it is one, and the driver comment gives the 150 uA replica.
     - The README's run, compared with the design notes' Design aims, Driver replica budget and Bus resistance and with the datasheet's characteristics table.
   * - R46
     - Asserting PD from the running state clamped VCAS in about 2 ns while G2 drained through 2.2 kohm: mid fell to -0.095 V and M3 held 1.97 to 2.00 V, and the drain rang to 2.06 V. The pdstress bench started parked from an operating point and read 1.900 V.
     - serious
     - pdstress starts running, with and without the carrier, asserts PD, parks for 600 ns and releases. The VCAS clamp is weak and sits on rb1, so VCAS falls over some 60 ns after G2, and a new PD-gated clamp holds mid at ground.
     - project row ``powerdown_voltage`` over the assertion, the park and the release at every corner: worst 1.909 V (M1 at release, ss_cold). G2 under 0.1 V 14 to 24 ns after the edge with VCAS still at 1.06 to 1.28 V.
   * - R47
     - The same assertion lifted HSRC and TOP to 1.99 V with both divider switches off (xmh2 at 1.99 V, ff_cold), still 1.98 V after 250 ns.
     - serious
     - xrpark, 15 kohm across the header, gives TOP and HSRC a DC path to VDD. A path to VCAS, as first planned, put 2.24 V on the header at release (design notes, failure 32).
     - ``powerdown_voltage`` as in R46. HSRC back to 1.90 V within about 100 ns of the edge at ff_cold.
   * - R48
     - A carrier held through power-down at the tt spot drive gave M1 2.06 V from gate to drain at 1.9 V, and the datasheet gave no input limit with PD high and no delay before the carrier.
     - serious
     - pdstress runs the assertion with the carrier at the spot drive, stopped at the edge. The datasheet asks for the carrier to stop no later than PD's rising edge and gives the held-carrier figures.
     - ``powerdown_voltage`` with the carrier: worst 1.907 V (M3, ss_cold_plow). Scratch copy of the bench at tt with the carrier held: 2.048 V at -17.4 dBm, 1.926 V at -32.4 dBm.
   * - R49
     - A PD high level under about 0.74 VDD broke the 10 uA limit (10.1 uA at 1.40 V, 217 uA at VDD/2, ff_hot). The datasheet's 0.5 uA per 0.1 V said 1.9 uA where 4.0 uA flowed, and ``ipins_ua`` subtracted the current leaving the PD pin.
     - moderate
     - PD high is specified as at least VDD - 0.2 V. The wakeup bench parks at that level and adds the pin currents by magnitude. ``make curves`` sweeps the supply current against the PD level.
     - project row ``powerdown_pins`` at VDD - 0.2 V: worst 7.01 uA (ff_hot), 6.06 uA of it into VDD. Datasheet table of the VDD pin's current against the PD level.
   * - R50
     - The bus budget, 0.198 ohm, held at typical resistances only. At res high and 85 C the kit's cut and metal values give 0.424 ohm, 88 % of it in the cuts, the knee rises 37 mV, and with the buses in the drive deck PAE falls from 13.06 to 12.96 % at ff_hot_phigh. The licons were also left out on the belief that the model's ``rdsw`` held them, but the model holds only one finger's own strip (16.3 ohm a side through its default ``nrd``), half of a shared strip at res typical and 30 % at res high.
     - serious
     - The budget reads the kit's resistances at each corner's passive corner with their temperature coefficients and counts the licon share that the model does not hold: 0.837 ohm at tt and 1.894 ohm at ss_hot. Two and three contact columns a strip were drawn (0.621 and 0.203 ohm at ss_hot) and both lowered gain and PAE at the worst corners, so one column stays and the 0.2 ohm aim stands in ``signoff/pending``.
     - ``make knee``: Vknee at ss_hot 0.849 V alone, 0.873 V with the drawn metal and cuts and 0.980 V with the licons left. Drive bench with the whole budget (1.882 ohm) in series, outside CI: PAE 11.84 %, under the 12 % of the ``pae`` row, compression 0.84 dB and 7.16 dBm at ff_hot_phigh (12.64 % with the tapped network of the previous revision). Design notes (Bus resistance, failure 38).
   * - R51
     - The model fault re-simulated byte-identical block runs at nine corners, 34.5 CPU minutes, although it fails at every corner.
     - moderate
     - Each circuit fault aims at a one-corner twin of its locked row: the wiring fault at ``model_agreement_ff_cold`` and the IREF clamp fault at ``powerdown_current_ff_hot``.
     - Clean-clone CI in the README: 98.7 CPU minutes and 16 min 33 s on 8 cores, with the wiring fault at 4.2 CPU minutes. Wiring fault caught at ff_cold with a gain error of 1.69 dB, IREF clamp fault with 64.5 uA at ff_hot, in the whole run.
   * - R52
     - The documents gave the 1.8 V stress, stability and a -16 dBm input without their conditions.
     - serious
     - They state the 3 dB limit above the spot drive and VSS joined to the RF grounds.
     - No bench covers it.
