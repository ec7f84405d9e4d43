# fairload

fairload is a 2.44 GHz two-stage class-AB power amplifier driver on SKY130. It is a hard macro for the transmit path of a Bluetooth LE or IEEE 802.15.4 radio, with 50 ohm ports, one 1.7 to 1.9 V supply, a power-down pin and a 50 uA reference-current input. It delivers 8 dBm into 50 ohm at the spot drive, an available input power of 8 dBm less the part's own small-signal S21, with under 1 dB of gain compression.

The output load follows Cripps' load line as used in "A 2GHz Power Amplifier Realized in IBM SiGe BiCMOS Technology 5PAe" (section 3, equation 4), Ropt = (VDD - Vknee - Rchoke*Idc)^2 / (2*Popt). `make sizing` gives 27.7 ohm at ss, 1.7 V and 85 C. The output network, a 2f0 trap and a low-pass T (series L, shunt MIM, series L and the series MIM that is also the DC block) ahead of a 15 nH output inductor, presents 26.2 - j1.2 ohm to the drain, just under Ropt, and holds its resistance to second order over the MIM corner. It keeps H2 to H5 under -30 dBc at every corner. The load is low, so the output power comes from current rather than swing and every device stays under 1.8 V at 1.9 V up to 3 dB above the spot drive. Both stages carry a series gate resistor for stability, as in the same paper (section 3).

The output stage and the bias generator form the drawn core. `layout/draw_core.py` draws them with klayout.db, and `signoff` checks them with Magic DRC, the kit's KLayout deck `sky130A_mr.drc` and netgen LVS. Neither DRC holds licon.8 (poly enclosure of a licon) or licon.15 (NPC enclosure of a poly licon) for a GDS drawn outside Magic, so `make test` runs those two rules of the kit's `sky130A.lydrc` on both cells. Every whole-amplifier bench simulates their extracted netlists. The other blocks (the matching networks, the driver and the lumped Q=10 inductors) stay schematic.

## Block diagram

```
         +-------------+   +----------+   +------------+   +--------------+   +--------------+
RFIN --->| input_match |-->|  driver  |-->| interstage |-->| output_stage |-->| output_match |---> RFOUT
         | series C,   | G1| Rg1, M1, |D1 | 1.5 pF,    | G2| Rg2, M2, M3, |DRN| choke, trap, |
         | shunt L     |   | Ld, Rd   |   | low-pass T |   | replica,     |   | low-pass T,  |
         |             |   |          |   |            |   | snubber      |   | shunt L      |
         +-------------+   +----------+   +------------+   +--------------+   +--------------+
                ^ VB1                                          ^ VB2  ^ VCAS
         +------+----------------------------------------------+------+------+
IREF --->|                          bias_gen                                 |
PD ----->|   reference pair, PMOS copies, M1 replica, VCAS divider, clamps   |
         +-------------------------------------------------------------------+
```

| port | direction | function |
|---|---|---|
| RFIN | input | 50 ohm RF input, DC-blocked |
| RFOUT | output | 50 ohm RF output, DC-blocked from the drain, at VSS through 15 nH |
| VDD | supply | 1.7 to 1.9 V |
| VSS | ground | substrate and signal ground, joined to the grounds of the RF source and load at the macro with no inductance between them (datasheet, S-parameters) |
| PD | input | power-down, CMOS level on VDD, high (at least VDD - 0.2 V) parks the amplifier |
| IREF | input | 50 uA reference current sourced into the pin by the host |

## Results

The tables give the worst value of every row and its corner from the last whole run, `make signoff` (signoff 1.6c, ngspice 45) on commit 8517954, whose circuits, benches and configurations are those of this revision. It ran every check of `signoff/fairload.toml`, `signoff/output_stage.toml` and `signoff/bias_gen.toml`. Its layout differs from this revision's only in the licon layer, where the resistor slots of the upper heads sit, and `signoff extract` gives the same netlists from both. Every whole-amplifier figure comes from the extracted core: output_stage and bias_gen from their drawn layouts, the other blocks from their schematics. signoff's own table marks these rows "met on the schematic", and its note names the four blocks that stay schematic (input_match, driver, interstage, output_match). The corners are the five locked ones, ss with low passives at -40 C and 85 C (`ss_cold_plow`, `ss_hot_plow`), and ff and ss at 1.9 V and 85 C with high passives (`ff_hot_phigh`, `ss_hot_19`). bias_gen and output_stage end SIGNOFF PASS. fairload ends SIGNOFF OPEN, because `driver_spread` is missed and stands in `signoff/pending` with four recorded attempts. Every planted fault is caught, each by a row of one corner: the IREF clamp left out (by powerdown_current_ff_hot, 64.5 uA at ff_hot), the VCAS clamp's via left out of the layout (by the LVS of bias_gen), and the output stage wired to VB1 in the top level (by model_agreement_ff_cold, 1.69 dB at ff_cold).

| row | limit | worst | corner | from |
|---|---|---|---|---|
| function_typical (output power at the spot drive, tt) | at least 7 dBm | 8.09 dBm | tt | extracted |
| function | at least 7 dBm | 7.37 dBm | ff_hot_phigh | extracted |
| s21 | at least 12 dB | 20.45 dB | ss_hot | extracted |
| s21_mismatch (30 samples) | at least 12 dB | 24.13 dB | tt sample 8 | extracted |
| compression | at most 1 dB | 0.63 dB | ff_hot_phigh | extracted |
| pae | at least 12 % | 12.23 % | ff_hot_phigh | extracted |
| stability_k | above 1 | 15.4 | ff_cold | extracted |
| stability_delta | below 1 | 0.786 | ss_hot_plow | extracted |
| wakeup_settling | at most 200 ns | 113.3 ns | ss_hot | extracted |
| wakeup_overshoot | at most 10 % | 0.0001 % | ss_cold_plow | extracted |
| powerdown_current (PD at VDD - 0.2 V) | at most 10 uA | 6.06 uA | ff_hot | extracted |
| dc_power (30 samples) | at most 40 mW | 19.68 mW | tt sample 14 | extracted |
| stress (1.9 V, 3 dB above the spot drive) | at most 1.8 V | 1.754 V | ss_hot_plow (M1) | extracted |
| model_agreement | at most 0.5 dB | 0.110 dB | ff_hot_phigh | model against extracted |
| s11 (stretch) | at most -10 dB | -10.58 dB | ss_hot_plow | extracted |
| h2 (stretch) | at most -30 dBc | -30.67 dBc | ss_cold | extracted |
| h3 (stretch) | at most -30 dBc | -50.0 dBc | ss_hot_plow | extracted |

Project rows of `signoff/fairload.toml`:

| row | limit | worst | corner | from |
|---|---|---|---|---|
| pae_met_corners (the seven corners before the last two) | at least 12 % | 13.35 % | ff_hot | extracted |
| h4 | at most -30 dBc | -41.1 dBc | ss_hot_plow | extracted |
| h5 | at most -30 dBc | -61.2 dBc | ff_cold | extracted |
| powerdown_pins (VDD and PD pins by magnitude, PD at VDD - 0.2 V) | at most 10 uA | 7.01 uA | ff_hot | extracted |
| powerdown_voltage (1.9 V, PD asserted from the running state, parked and released) | at most 1.93 V | 1.909 V | ss_cold | extracted |
| wakeup_vb2_charge | at most 120 ns | 47.6 ns | ss_hot | extracted |
| stability_k_wide (10 to 30 GHz) | above 1 | 3.7e+06 | ss_hot_plow | extracted |
| idle_spread (30 samples at tt) | at most 4.5 % | 3.22 % | tt | extracted |
| driver_spread (30 samples at tt) | at most 3 % | **4.60 %, missed** | tt | extracted |
| compression_mismatch (30 samples at ff_hot_phigh) | at most 1 dB | 0.77 dB | ff_hot_phigh sample 19 | extracted |
| pae_mismatch (30 samples at ff_hot_phigh) | at least 12 % | 12.02 % | ff_hot_phigh sample 19 | extracted |
| function_mismatch (30 samples at ff_hot_phigh) | at least 7 dBm | 7.23 dBm | ff_hot_phigh sample 19 | extracted |
| stress_mismatch (30 samples at ss_cold_plow, 1.9 V, 3 dB above the spot drive) | at most 1.8 V | 1.776 V | ss_cold_plow sample 7 | extracted |
| wakeup_mismatch (30 samples at ss_cold) | at most 200 ns | 115.3 ns | ss_cold sample 14 | extracted |
| powerdown_current_ff_hot (target of the IREF clamp fault) | at most 10 uA | 6.06 uA | ff_hot | extracted |
| model_agreement_ff_cold (target of the wiring fault) | at most 0.5 dB | 0.041 dB | ff_cold | model against extracted |

The drawn cells, from the same run:

| cell | area_um2 | wiring_fF | DRC | LVS | verdict |
|---|---|---|---|---|---|
| output_stage | 5407 | 842 | 0 errors | match | SIGNOFF PASS |
| bias_gen | 2687 | 336 | 0 errors | match | SIGNOFF PASS |

The power-down rows are judged with PD at VDD - 0.2 V, the lowest PD high level, and the pdstress bench asserts PD from the running state, with and without the carrier, parks for 600 ns and releases. The low-pass T of the output network holds H2 to H5 at least 30 dB under the carrier but costs about 0.8 PAE points at ff_hot_phigh against the tapped network it replaced, so the PAE rows there keep 0.23 points of margin on nominal devices and 0.02 points on the worst of their 30 samples. The PAE samples move by up to 0.3 points with the extracted device order alone (design notes, Stress under mismatch), so that margin is thinner than the sampling noise. 28 of M3's fingers are low-Vt and VCAS sits at 0.915 VDD, which took M3's peak at ss_cold_plow from 1.790 to 1.735 V and the worst of its 30 samples from 1.842 to 1.776 V.

`driver_spread` is missed because the M1 replica now has M1's own length. Three fingers of 2 um by 0.15 um at M1's density take 150 uA of copy, the most that the 700 uA `bias_current` row of bias_gen allows, and the spread falls only with the copy current, so 3 % would need about 550 uA. The scan of finger counts is in the design notes (Driver replica budget), and its four points are the row's `out_of_reach` records in `doc/records/`.

The output stage's bus resistance is not held by the C-only extraction, so `layout/draw_core.py` budgets it at each corner's own kit resistances. It also counts the licons that the device model does not hold, because the model's default `nrd` and `nrs` carry one finger's own contact strip while the drawn strips each serve two fingers. The budget is 0.830 ohm at tt and 1.882 ohm at ss_hot and the other res high corners, against a 0.2 ohm aim, and `bus_budget_ss_hot` stands in `signoff/pending`. A drive run outside CI with the whole budget in series gives PAE of 11.84 % at ff_hot_phigh, under the 12 % of the `pae` row, where the same run gave 12.64 % with the tapped output network of the previous revision. CI's 12.23 % does not show it, because the extraction holds no resistance (design notes, Bus resistance). Two and three contact columns a strip were drawn on the previous revision and lowered the drive figures at the worst corners, so one column stays.

The model's sweep and burst run outside CI. `make p1db` (run on commit 6c18bb8, whose circuits are those of the whole run) gives P1dB of 11.85 dBm out at tt, 8.94 dBm at ss_hot and 13.11 dBm at ff_cold, and every one of its 45 whole-amplifier transistor points lies within 0.136 dB of the model, so it records no miss. `make burst` passes an LE 1 Mb/s burst through the model at the spot drive of every corner, and the in-band emission limits (-20 dBm at 2 MHz, -30 dBm at 3 MHz and beyond) hold with at least 19.3 dB to spare. `make curves` was run on the same commit. The datasheet (`doc/datasheet.rst`) has the curves, the pin currents and the characteristics over the corners.

The whole run above shared the machine with scratch runs, so its time is not recorded. Clean-clone CI with an empty HOME (`.ci/run` on commit 3b15342, which also installs the Python packages, runs the tests and draws the core) exited 0 after 16 minutes 33 seconds of wall time and 98.7 CPU minutes (user and system time) on 8 cores, with nothing else running, and its reports give the same verdicts and the same figure for every row as the whole run. The same CI on commit 9d742a8, whose layout differs only in the resistor slots and whose tests add the two licon rules, exited 0 after 16 minutes 56 seconds and 100.5 CPU minutes on 8 cores, with the same verdicts and figures. The CPU time of each bench and fault below was read from /proc every half second by a scratch script beside that CI run. It saw 100.3 CPU minutes, a little more than the total, because it also counts processes that `time` does not wait for, and it misses processes shorter than half a second. On 2 cores the 98.7 CPU minutes come to about 50 minutes, inside CI's 120 and under the 150 CPU minutes of the budget.

| item | runs | CPU minutes |
|---|---|---|
| model bench (fairload) | nine corners, three transients each | 39.4 |
| drive bench (fairload) | nine corners and 30 samples at ff_hot_phigh | 23.4 |
| stress bench (fairload) | nine corners and 30 samples at ss_cold_plow, at 1.9 V | 15.4 |
| pdstress bench (fairload) | nine corners at 1.9 V, two transients each | 8.5 |
| wakeup bench (fairload) | nine corners, 30 samples at tt and 30 at ss_cold | 4.2 |
| sparam bench (fairload) | nine corners and 30 samples at tt | 0.6 |
| block benches of output_stage and bias_gen | nine corners each | 0.3 |
| fault output_stage_on_vb1 | model bench at ff_cold | 4.2 |
| fault iref_clamp_left_out | `make layout` and the wakeup bench at ff_hot | 0.1 |
| fault vcas_clamp_via_left_out | extraction and LVS of bias_gen | under 0.1 |
| DRC, extraction, LVS, tests and signoff's own Python | | 4.4 |

Against the previous revision's accounting (stress 3.7 and pdstress 0.6 CPU minutes), the 30 stress samples at ss_cold_plow and the longer pdstress bench add about 20 CPU minutes. The previous revision's CI run took 110 CPU minutes for less work, because the machine's speed varies by about a quarter from run to run. Most of the CPU time goes to the model bench, which runs three transients a corner of about 4.4 CPU minutes together. What is not built or not met yet is listed in `signoff/pending`, which CI prints. The design notes (`doc/design_notes.rst`) keep the crossing runs, the replica budgets and the design aims, and `doc/design_review.rst` the findings of the reviews with the figures that cover them.

## Release

No release is cut from this revision, because `signoff/pending` holds `driver_spread` and `bus_budget_ss_hot`. `signoff run --release` was not run on it. The last release run was on commit db39f4d, before the drawn core's repairs and the last two corners.

## Set-up

You need ngspice 45, Magic and netgen, the SKY130 PDK under `$PDK_ROOT` (sky130A), Python 3 with numpy, scipy and matplotlib (`requirements.txt`), the `signoff` command, and a Python with the klayout module (`$PYTHON_EXE` where it has one, otherwise `pip install klayout`). `signoff` is the project's sign-off tool. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up:

- `make signoff` draws the core (`make layout`) and runs the main job, `signoff run` on every configuration in `signoff/`.
- `make test` installs `requirements.txt` and passes the tests.

While designing, `make sim BENCH=drive CORNER=ss_hot` runs one bench at one corner. Other targets:

| target | what it does |
|---|---|
| `make sizing` | prints the load line and the matching networks |
| `make knee` | knee of the M2-M3 stack at ss and 1.7 V, alone, with the drawn bus metal and cuts, and with the licons that the model does not hold, at the ss_cold and ss_hot budgets |
| `make layout` | draws output_stage and bias_gen into `build/gds` |
| `make layout-plots` | draws `doc/output_stage.png` and `doc/bias_gen.png` from the GDS |
| `make crossings` | every bench at the 14 crossings of `benches/crossings.toml`, outside CI |
| `make pdstress` | peak device voltages as PD is asserted from the running state, parked and released, at 1.9 V and every corner (the `pdstress` bench alone) |
| `make p1db` | the model bench at every corner with five transistor points each, then the model's P1dB sweep into `doc/p1db.png`, `doc/p1db.csv` and `doc/p1db_points.csv` |
| `make burst` | an LE 1 Mb/s burst through the model of every corner, into `doc/burst.png` and `doc/burst.csv` |
| `make curves` | S-parameters from 0.1 to 10 GHz, the wake-up currents and the supply current against the PD level into `doc/sparams.png`, `doc/wakeup.png` and `doc/pdlevel.png`, and the pin currents |
| `make datasheet-tables` | the characteristics table of the datasheet (`doc/characteristics.rst`) from the last `make signoff` |
| `make datasheet` | every curve and table of the datasheet, after `make signoff` |

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one block a file and the top level `fairload.sp` |
| `benches/` | the ngspice testbenches, their post scripts and the crossing corners |
| `fairload/` | the sizing script, the measurement code, the netlist flattening, the behavioural model, and the P1dB, burst, curve and datasheet scripts |
| `layout/` | the drawing script of the core and its picture script |
| `tests/` | unit tests, their inputs in `cases/`, planted faults in `faults/` |
| `signoff/` | the configurations, the locked limits and the pending list |
| `doc/` | the datasheet, design notes, design review, and the datasheet's plots and tables |

## Logic

The specification asks for no synthesised logic. Power-down is made by the bias generator's transistors (the PD clamps and the IREF sink), which the whole-amplifier benches simulate, so the project has no RTL, no RTL bench or reset test, no flow script and no logic fault.
