# Tobel-Therm

Tobel-Therm is a BJT temperature-sensor IP for a wearable patch SoC on IHP SG13G2. It is meant to read skin and die temperature to ±1.0 °C from 0 to 60 °C after a one-point trim, on a 3.0 to 3.6 V analog supply and a 1.2 V logic supply. Two diode-connected npn13G2 transistors carry one and six units of a PTAT current from seven cascoded PMOS unit sources. A second-order incremental delta-sigma modulator balances packets of αΔVBE against packets of VBE, so the mean of its bitstream is μ = αΔVBE / (VBE + αΔVBE), and the reading is T = A·μ + B. Dynamic element matching hands the unit role to each of the seven sources in turn, which leaves only a second-order residue of their mismatch in the averaged ΔVBE.

```
 clk 8 kHz ─► control logic (1.2 V) ─ptr[6:0], int_rst─► level shifters ─S, SB─► front end ─VL, VR, EL─┐
              ▲       ▲      │                                         ▲ VBP, VBPC  ▲ SWAP             │
        BS_LV │       │      └─► bs_out, frame           bias ─────────┘ IB1, IB2, VCM                  ▼
              │       └─ LATCH_LV ── phase generator (φ1, φ2, strobe, swap) from the shifted clock  input banks
              └─ comparator ◄── integrator 2 ◄── integrator 1 ◄───────────────────────────────────────┘
```

The analog blocks are hand-written SPICE subcircuits in sg13_hv MOS, one block a file in `circuits/`, with the reason for each size beside the device. The front end, whose matching makes the sensor, is also drawn: `layout/front_end.py` places and wires it from the kit's PCells with its unit sources in common centroid, and every bench simulates its extracted netlist. The control logic is SystemVerilog in `rtl/`. The design and each block are described in `doc/blocks/`, the review of the plan in `doc/design_review.rst`, and every design failure with its cause and fix in `doc/design_notes.md`.

## Status

The whole circuit runs its 128-cycle conversion at transistor level, with the logic co-simulated, at the three locked corners, and meets both conversion rows, the supply current and the project's rows on its timing margin, amplifier swing and cost. Every block also meets its rows at six crossed corners, and its budget line in 20-seed mismatch runs except OTA2's offset, which a recount of its charge puts just over its line (`doc/design_notes.md`). The front end is drawn, passes the kit's DRC and LVS, and meets the DEM row on its extracted netlist at every corner (`signoff/front_end.toml` ends SIGNOFF PASS). The model of errors and noise, fed by block simulations of each mismatch sample, meets the temperature row at every corner and agrees with the transistors, and the control logic routes through the kit's stock OpenROAD flow with positive slack. `doc/datasheet.md` is the IP's datasheet. `signoff/pending` lists every open item with its reason (none at present), and CI prints it.

The conversion is still too slow for CI's 120 minutes on a slow machine. It costs 1,300 to 1,430 time points and 43 to 49 CPU seconds a counted cycle, against the plan's 20 s, and in the last run of `.ci/run` (commit db53a0a) the tt and ss_cold conversions reached the bench's 110-minute time-out, so that run ended SIGNOFF FAIL for the whole circuit with every other row met. `doc/design_notes.md` (Cost of the long runs) records what was cut, what was tried and what is left.

## Results

The figures below come from runs of `.ci/run` on a clean clone (`signoff run` on each configuration in `signoff/`), in which every bench that includes the front end simulated its extracted layout and every other block its schematic, at the corners tt (3.3 V, 1.2 V, 27 °C), ss_cold (3.0 V, 1.08 V, 0 °C, slow MOS, worst-case passives) and ff_hot (3.6 V, 1.32 V, 60 °C, fast MOS, best-case passives). The worst value over the corners is given. The DEM rows, the model rows and the ff_hot conversion come from the run of commit db53a0a, whose front-end dummies hold no transistor. In that run the tt and ss_cold conversions did not finish, so their figures come from the run of commit 87a9120, whose dummies were kit transistors with every terminal on VDDA; the ff_hot conversion of both runs agrees within 1e-9 in μ. The run of 87a9120 exited 0 with SIGNOFF PASS for each of `signoff/tobel_therm.toml`, `signoff/front_end.toml` and `signoff/level_shifter.toml`. The run of db53a0a ended SIGNOFF PASS for the front end and the level shifter and SIGNOFF FAIL for the whole circuit on the two unfinished conversions, every planted fault caught. The level shifter's figures come from `signoff run signoff/level_shifter.toml` on commit d85a688, after its OUTB buffer was taken out.

| row | limit | worst | bench, where | status |
|---|---|---|---|---|
| 128-cycle ratio error, typical | ≤ 1.5e-3 | 6.40e-5 | conversion, tt | met |
| 128-cycle ratio error, every corner | ≤ 2.5e-3 | 1.62e-4 (ff_hot) | conversion | met |
| supply current at 27 °C | ≤ 160 µA | 79.3 µA | conversion, tt | met |
| DEM residue of ΔVBE, 20 seeds | ≤ 20 µV | 0.694 µV (ss_cold, 0 °C, seed 16) | dem on the extracted front end, 0 and 60 °C, `signoff/front_end.toml` | met (extracted layout) |
| fixed-source ΔVBE spread, 20 seeds (printed beside) | stretch | σ = 123.2 µV (0 °C) and 133.3 µV (60 °C) at tt | dem on the extracted front end, `signoff/front_end.toml` | printed |
| front end DRC (kit KLayout deck) | 0 errors | 0 | `signoff/front_end.toml` | met (layout) |
| front end LVS against `circuits/front_end.spice` | match | match | `signoff/front_end.toml`, with its planted layout fault caught | met (layout) |
| front end area (front_end_area) | recorded | 5,591.5 µm² (209.4 × 26.7 µm) | `signoff/front_end.toml` | recorded |
| bias loop phase margin | ≥ 55° | 78.1° (ff_hot) | bias_loop | met |
| bias start-up to 1 % of final current | ≤ 100 µs | 25.7 µs (ss_cold, from the zero-current state) | bias_startup, with its start-up fault caught | met |
| integrator 1, differential loop margin | ≥ 55° | 100.2° (ss_cold) | ota_loops | met |
| integrator 1, common-mode loop margin | ≥ 55° | 108.0° (ff_hot) | ota_loops | met |
| integrator 2, differential loop margin | ≥ 55° | 87.2° (ff_hot) | ota_loops | met |
| integrator 2, common-mode loop margin | ≥ 55° | 82.5° (ff_hot) | ota_loops | met |
| smallest margin of a control edge in its gap (project) | ≥ 50 ns | 130.1 ns (ff_hot) | conversion | met |
| OTA output distance from VCM (project) | ≤ 0.45 V | 0.235 V (ff_hot) | conversion | met |
| time points a counted cycle (project) | ≤ 1,600 | 1,429 (ss_cold, 87a9120); 1,302.6 at ff_hot in db53a0a | conversion | met |
| level shifter at sf, 3.6 V from 1.08 V, 0 °C: flips, delays (project) | flips, ≤ 20 ns | 2.57 ns | level_shifter_tran, `signoff/level_shifter.toml` | met |
| temperature error after trim at 37 °C, 20 seeds | ±1.0 °C (stretch ±0.3 °C) | 0.118 °C (tt, seed 6) | model | met, stretch met |
| conversion noise, 1σ, estimate | stretch 20 mK | 16.4 mK (ff_hot) | model | stretch met |
| model against transistors, 128-cycle ratio | ≤ 1e-3 | 0 | conversion's post, the model on the same run's VBE and ΔVBE | met |
| control logic bench failures | 0 | 0 | logic_bench (RTL in Icarus) | met |
| outputs unknown after reset | 0 | 0 | logic_bench (RTL in Icarus) | met |
| routing violations of the logic | 0 | 0 | logic_flow, stock flow | met |
| worst setup and hold slack, slow and fast, 5 % derate | ≥ 0 ns | 37,497.5 ns (slow), 0.226 ns (fast) | logic_flow | met |

The model's rows come from the `model` bench of the run of db53a0a, 20 samples at each corner, with the planted fault `vbe_cap_size` reading 7.74 to 7.82 °C. `doc/datasheet.md` gives every row with its least, typical and greatest value. The DEM rows' figures come from the extracted layout: `signoff run signoff/front_end.toml` in the run of db53a0a (SIGNOFF PASS), which simulates the netlist that `signoff` extracts from build/gds/front_end.gds with capacitance only. The conversion rows moved a little when the front end was drawn (1.3e-6 to 6.4e-5 at tt, 1.21e-4 to 1.62e-4 at ff_hot, 1.50e-4 to 6.6e-5 at ss_cold); doc/design_notes.md says why.

The conversion at each corner, before trim:

| corner | μ decoded | μ from DC VBE, ΔVBE | reading before trim | supply | time points a cycle | CPU s a cycle |
|---|---|---|---|---|---|---|
| tt, 27 °C | 0.437028 | 0.436964 | 27.02 °C | 79.3 µA | 1,423 | 44.5 |
| ss_cold, 0 °C | 0.395663 | 0.395596 | −1.10 °C | 65.3 µA | 1,429 | 46.0 |
| ff_hot, 60 °C | 0.487406 | 0.487244 | 61.27 °C | 97.9 µA | 1,395 (1,302.6 in db53a0a) | 43.2 (49.3 in db53a0a) |

The refit of α for npn13G2 (from `front_end_sweep` at tt) gives α = 10, realised as five unit capacitors a side sampled twice against one, with A = 679.91 K and B = −270.12 °C before trim (refitted on the drawn front end's halves, from A = 679.55 K and B = −270.25 °C). `doc/design_notes.md` records what moved from the reference design.

## Use

The project needs, on the machine: ngspice 45 with its XSPICE code models and the Icarus co-simulation library (`ivlng`), Icarus Verilog 13, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, the OpenROAD flow scripts in `$FLOW_HOME` with OpenROAD, Yosys and KLayout on the path, GNU time, Python 3.11 with the packages of `requirements.txt`, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

| command | what it does |
|---|---|
| `make convert` | the main job: one conversion of the whole circuit at tt, printing the decoded ratio (`mu_decoded`), the ratio from the same run's DC VBE and ΔVBE, the temperature it reads (`temperature_c`, before trim) and the run's cost |
| `make convert_short CYCLES=8 CORNER=tt` | a few cycles of the same, for time points and CPU seconds a cycle while designing |
| `make tolerance_check` | the conversion deck over 19 counted cycles at reltol 1e-4 and 2e-4, compared cycle by cycle |
| `make crossed_corners` | every block bench at the six corners of `benches/crossed_corners.toml`, outside CI |
| `make layout` | draws the front end: build/gds/front_end.gds from `layout/front_end.py` |
| `make extract` | the front end's extracted netlist, build/extracted/front_end.spice, from `signoff extract` |
| `make layout_png` | renders doc/plots/front_end_layout.png from the GDS (`layout/plot_layout.py`) |
| `make model CORNER=tt` | the model bench: block runs of 20 mismatch samples, then the model's conversions, trim and noise (`temp_error_c`, `noise_mk`) |
| `make logic_flow` | the control logic through the kit's stock OpenROAD flow, printing routing violations and the worst setup and hold slack |
| `make datasheet_plots` | renders doc/plots/temperature_error.png and dem_residue.png from the run folders of `make signoff` |
| `make test` | the tests of the Python measurement code and of the layout scripts' bad input |
| `make logic_bench` | the control logic's self-checking bench in Icarus |
| `make dem CORNER=ss_cold` | one bench at one corner (any bench of `signoff/tobel_therm.toml`) |
| `make signoff` | every configuration in `signoff/`, as CI runs them |

`.ci/run` installs what the project uses, builds the co-simulation model of the logic and the front end's GDS, runs `make test`, then `signoff run` on each configuration in `signoff/`, and prints the pending list and its own wall time.

## Bench times

The conversion's times come from the CI runs named above, where the three corners ran at once on an 8-core machine that runs the same deck about 1.7 to 2 times slower than the one of the earlier runs (doc/design_notes.md, Front end layout), and slower again in the run of db53a0a, when the host took 13 % of its CPU time; the others were timed with `signoff sim signoff/tobel_therm.toml BENCH --corner tt` on the earlier machine with three conversions running beside them. CPU seconds of ngspice follow the machine and its load, so the conversion's time points are its figure to compare. The whole `.ci/run` took 7,240 s for 87a9120, 40 s over CI's 120 minutes: 104 minutes for the three conversions and the benches beside them, then 13 minutes for the four planted faults. For db53a0a it took 7,297 s: the conversions at tt and ss_cold stopped at their 110-minute time-out, ff_hot finished in about 107 minutes, and the faults took 561 s.

| bench | time |
|---|---|
| conversion | 98 to 104 minutes a corner in the run of 87a9120 (43.2 to 46.0 CPU seconds and 1,395 to 1,429 time points a counted cycle; the bench's time-out is 110 minutes), and 107 minutes or more in the run of db53a0a (49.3 CPU seconds and 1,302.6 points a cycle at ff_hot). With the level shifter change of d85a688, hand runs of the CI deck over 20 cycles, the three corners side by side on the same machine, took 1,293.7 to 1,309.2 points and 45.1 to 47.0 CPU seconds a counted cycle (doc/design_notes.md, Cost of the long runs). With the schematic front end on the earlier machine it took 52 to 57 minutes in CI (22.8 to 23.8 s a cycle), and the first circuit needed 2,816 points and 70.4 s a cycle. |
| dem | about 7.5 s a run on the schematic; on the extracted front end with its starting guesses 120 runs took 108 s with eight at once (`signoff/front_end.toml` in the run of db53a0a) |
| front end DRC, LVS, extraction | 14 to 16 s, 2 s and 1 to 2 s |
| bias_loop, bias_startup | 2 s and 34 s |
| ota_loops, integrator_tran | 25 s and 10 s |
| comparator_tran, phase_gen_tran | 26 s and 10 s |
| model | about 15 s a sample alone with its starting guesses (17.6 to 26 s without them) |
| logic_flow | about 2.5 minutes |
| logic_bench | under 1 s |

## Ports

| port | direction | level | function |
|---|---|---|---|
| VDDA, VSSA | supply | 3.0 to 3.6 V | analog |
| VDDD, VSSD | supply | 1.08 to 1.32 V | logic and level-shifter inputs |
| clk | in | 1.2 V | 8 kHz modulator clock |
| rst_n | in | 1.2 V | asynchronous reset, starts a conversion when released |
| bs_out | out | 1.2 V | bitstream, one bit a cycle, changing at the falling edge |
| frame | out | 1.2 V | high with the first bit of each conversion |

## Folders

| folder | contents |
|---|---|
| `circuits/` | one subcircuit a file, and the wrappers `bias`, `integrator1`, `integrator2` and `tobel_therm` |
| `rtl/` | the control logic |
| `layout/` | the klayout.db script that draws the front end, and the script that renders its picture |
| `benches/` | ngspice decks, and the logic's bench and co-simulation shell in `benches/logic/` |
| `tobel/` | Python measurement code: the decoder, the readers of ngspice output, the DEM and conversion figures, the tolerance comparison, the refit of α, the model of errors and noise with its bench, and the datasheet's plots |
| `flow/` | the control logic's configuration and constraints for the stock OpenROAD flow, and the script that runs and times it |
| `tests/` | pytest tests, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the whole circuit, the front end, the level shifter), the copies of the locked limits and the pending list |
| `doc/` | the datasheet, block descriptions, design notes, the review of the plan, and in `doc/plots/` the datasheet's curves (`make datasheet_plots`) and the layout's picture (`make layout_png`) |
