# Tobel-Therm

Tobel-Therm is a BJT temperature-sensor IP for a wearable patch SoC on IHP SG13G2. It is meant to read skin and die temperature to ±1.0 °C from 0 to 60 °C after a one-point trim, on a 3.0 to 3.6 V analog supply and a 1.2 V logic supply. Two diode-connected npn13G2 transistors carry one and six units of a PTAT current from seven cascoded PMOS unit sources. A second-order incremental delta-sigma modulator balances packets of αΔVBE against packets of VBE, so the mean of its bitstream is μ = αΔVBE / (VBE + αΔVBE), and the reading is T = A·μ + B. Dynamic element matching hands the unit role to each of the seven sources in turn, which leaves only a second-order residue of their mismatch in the averaged ΔVBE.

```
 clk 8 kHz ─► control logic (1.2 V) ─ptr[6:0], int_rst─► level shifters ─S, SB─► front end ─VL, VR, EL─┐
              ▲       ▲      │                                         ▲ VBP, VBPC  ▲ SWAP             │
        BS_LV │       │      └─► bs_out, frame           bias ─────────┘ IB1, IB2, VCM                  ▼
              │       └─ LATCH_LV ── phase generator (φ1, φ2, strobe, swap) from the shifted clock  input banks
              └─ comparator ◄── integrator 2 ◄── integrator 1 ◄───────────────────────────────────────┘
```

The analog blocks are hand-written SPICE subcircuits in sg13_hv MOS, one block a file in `circuits/`, with the reason for each size beside the device. The front end, whose matching makes the sensor, is also drawn: `layout/front_end.py` places and wires it from the kit's PCells with its unit sources in common centroid, and every bench simulates its extracted netlist. The control logic is SystemVerilog in `rtl/`. It takes the pointer and int_rst on LATCH_LV, the phase generator's latch edge brought down to 1.2 V, and the level shifters drive the front end's switch lines and the integrators' reset themselves. The design and each block are described in `doc/blocks/`, the reviews of the plan and of the circuit in `doc/design_review.rst`, and every design failure with its cause and fix in `doc/design_notes.md`.

## Status

The whole circuit runs its 128-cycle conversion at transistor level, with the logic co-simulated, at the three locked corners, and meets both conversion rows, the supply current, the model's agreement and the project's rows on timing margin, amplifier swing and device count. The model of errors and noise, fed by block simulations of each mismatch sample, meets the temperature row at every corner, and `model_delta` now compares the transistors with the model's own block runs of the same corner. The front end is drawn, passes the kit's DRC and LVS and meets the DEM row on its extracted netlist. The control logic routes through the kit's stock OpenROAD flow with positive slack. Every block meets its rows at six crossed corners (`make crossed_corners`, 66 of 66 runs). `doc/datasheet.md` is the IP's datasheet.

Open, and listed in `signoff/pending`, which CI prints:

- The conversion costs 1,121 to 1,168 time points a counted cycle against the budget of 650, after three recorded attempts on the control (from 1,310 on the circuit before, `doc/design_notes.md`, Control at a lower cost). So the conversion's time-out is 95 minutes rather than 50, `.ci/run` took 62.6 minutes here rather than 60 and would need at least 114 minutes on two cores rather than 110, and the device evaluations a cycle are 66 % of the circuit before rather than 40 %.
- The stretch row on conversion noise reads up to 20.95 mK at ff_hot against 20 mK, now that both OTAs' noise is counted, after OTA1 was made quieter.

## Results

The figures below come from the run of `.ci/run` on a clean clone of commit 1644b37 (`signoff run` on each configuration in `signoff/`), in which every bench that includes the front end simulated its extracted layout and every other block its schematic, at the corners tt (3.3 V, 1.2 V, 27 °C), ss_cold (3.0 V, 1.08 V, 0 °C, slow MOS, worst-case passives) and ff_hot (3.6 V, 1.32 V, 60 °C, fast MOS, best-case passives). The worst value over the corners is given. Commits after 1644b37 change documentation and tidy the conversion's figure code, which reads the same figures from that run's tt waveforms.

| row | limit | worst | bench, where | status |
|---|---|---|---|---|
| 128-cycle ratio error, typical | ≤ 1.5e-3 | 6.40e-5 | conversion, tt | met |
| 128-cycle ratio error, every corner | ≤ 2.5e-3 | 1.62e-4 (ff_hot) | conversion | met |
| model against transistors, 128-cycle ratio | ≤ 1e-3 | 0 | conversion, against the model's block runs of the same corner at the nominal sample | met |
| supply current at 27 °C | ≤ 160 µA | 78.4 µA | conversion, tt | met |
| DEM residue of ΔVBE, 20 seeds | ≤ 20 µV | 0.694 µV (ss_cold, 0 °C, seed 16) | dem on the extracted front end, 0 and 60 °C, `signoff/front_end.toml` | met (extracted layout) |
| fixed-source ΔVBE spread, 20 seeds (printed beside) | none | σ = 123.2 µV (0 °C) and 133.3 µV (60 °C) at tt | dem on the extracted front end | printed |
| front end DRC (kit KLayout deck) | 0 errors | 0 | `signoff/front_end.toml` | met (layout) |
| front end LVS against `circuits/front_end.spice` | match | match | `signoff/front_end.toml`, with its planted layout fault caught | met (layout) |
| front end area | recorded | 5,591.5 µm² (209.4 × 26.7 µm) | `signoff/front_end.toml` | recorded |
| bias loop phase margin | ≥ 55° | 78.1° (ff_hot) | bias_loop | met |
| bias start-up to 1 % of final current | ≤ 100 µs | 25.7 µs (ss_cold) | bias_startup, with its two start-up faults caught | met |
| integrator 1, differential and common-mode loop margins | ≥ 55° | 84.8° and 99.3° (ff_hot) | ota_loops | met |
| integrator 2, differential and common-mode loop margins | ≥ 55° | 87.2° and 82.5° (ff_hot) | ota_loops | met |
| temperature error after trim at 37 °C, 20 seeds | ±1.0 °C (stretch ±0.3 °C) | 0.119 °C (ss_cold, seed 6) | model | met, stretch met |
| conversion noise, 1σ, estimate | stretch 20 mK | 20.95 mK (ff_hot, seed 3); 19.4 mK at tt | model | stretch missed at ff_hot, pending |
| temperature error after trim, nominal sample (project) | ±1.0 °C | 0.081 °C (ss_cold) | model_nominal, with the unit-capacitor fault caught | met |
| control logic bench failures, outputs unknown after reset | 0 | 0 and 0 | logic_bench (RTL in Icarus), with both logic faults caught | met |
| routing violations of the logic | 0 | 0 | logic_flow, stock flow | met |
| worst setup and hold slack, slow and fast, 5 % derate | ≥ 0 ns | 98.44 ns (setup), 0.189 ns (hold) | logic_flow | met |
| smallest margin of a control edge in its gap (project) | ≥ 50 ns | 134.9 ns (ff_hot) | conversion | met |
| OTA output distance from VCM (project) | ≤ 0.45 V | 0.206 V (ff_hot) | conversion | met |
| MOS of the macro (project) | ≤ 400 | 379 | conversion | met |
| time points a counted cycle (project) | ≤ 1,200 | 1,168.3 (ss_cold) | conversion | met |
| time points a counted cycle, budget (project) | ≤ 650 | 1,168.3 (ss_cold) | conversion | missed, pending |

The conversion at each corner, before trim:

| corner | μ decoded | μ from DC VBE, ΔVBE | reading before trim | supply | time points a cycle | Newton iterations a cycle | CPU s a cycle |
|---|---|---|---|---|---|---|---|
| tt, 27 °C | 0.437028 | 0.436964 | 27.02 °C | 78.4 µA | 1,148.2 | 3,661 | 22.5 |
| ss_cold, 0 °C | 0.395663 | 0.395596 | −1.10 °C | 64.6 µA | 1,168.3 | 3,699 | 22.9 |
| ff_hot, 60 °C | 0.487406 | 0.487244 | 61.27 °C | 96.7 µA | 1,121.0 | 3,569 | 21.8 |

The refit of α for npn13G2 (from `front_end_sweep` at tt) gives α = 10, realised as five unit capacitors a side sampled twice against one, with A = 679.91 K and B = −270.12 °C before trim (refitted on the drawn front end's halves, from A = 679.55 K and B = −270.25 °C). `doc/design_notes.md` records what moved from the reference design.

## Use

The project needs, on the machine: ngspice 45 with its XSPICE code models and the Icarus co-simulation library (`ivlng`), Icarus Verilog 13, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, the OpenROAD flow scripts in `$FLOW_HOME` with OpenROAD, Yosys and KLayout on the path, GNU time, Python 3.11 with the packages of `requirements.txt`, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

| command | what it does |
|---|---|
| `make convert` | the main job: one conversion of the whole circuit at tt, printing the decoded ratio (`mu_decoded`), the ratio from the same run's DC VBE and ΔVBE, the temperature it reads (`temperature_c`, before trim) and the run's cost |
| `make convert_short CYCLES=8 CORNER=tt` | a few cycles of the same, for time points, Newton iterations and CPU seconds a counted cycle and the points of each burst at the clock edges while designing |
| `make tolerance_check` | the conversion deck over 17 counted cycles at reltol 1e-4 and 2e-4, compared cycle by cycle (not run on the present control) |
| `make crossed_corners` | every block bench at the six corners of `benches/crossed_corners.toml` against the block rows, outside CI; a pass or fail line a run in build/crossed_corners/summary.log, and a failing target when one run fails |
| `make layout` | draws the front end: build/gds/front_end.gds from `layout/front_end.py` |
| `make extract` | the front end's extracted netlist, build/extracted/front_end.spice, from `signoff extract` |
| `make layout_png` | renders doc/plots/front_end_layout.png from the GDS (`layout/plot_layout.py`) |
| `make model CORNER=tt` | the model bench: block runs of 20 mismatch samples, then the model's conversions, trim and noise (`temp_error_c`, `noise_mk`) |
| `make model_nominal CORNER=tt` | the same model at the nominal sample alone, with the noise of each source |
| `make logic_flow` | the control logic through the kit's stock OpenROAD flow, printing routing violations and the worst setup and hold slack |
| `make datasheet_plots` | renders doc/plots/temperature_error.png and dem_residue.png from the run folders of `make signoff` |
| `make test` | the tests of the Python measurement code and of the layout scripts' bad input |
| `make logic_bench` | the control logic's self-checking bench in Icarus |
| `make dem CORNER=ss_cold` | one bench at one corner (any bench of `signoff/tobel_therm.toml`) |
| `make signoff` | every configuration in `signoff/`, as CI runs them |

`.ci/run` installs what the project uses, builds the co-simulation model of the logic and the front end's GDS, runs `make test`, then `signoff run` on each configuration in `signoff/`, and prints the pending list and its own wall time.

## Bench times

The times come from the run of `.ci/run` named above, on this 8-core machine, where signoff ran the configurations one after the other and the benches of each at once. CPU seconds of ngspice follow the machine and its load, so the conversion's time points are its figure to compare. The whole `.ci/run` of 1644b37 took 3,756 s (62.6 minutes): about 3 minutes for the tests and the front end's and level shifter's configurations, 51 minutes for the whole circuit's benches with the three conversions side by side, and 9 minutes for its six planted faults. It used 13,658 CPU seconds, so a two-core machine would need at least 114 minutes (an estimate from that count, not a run).

| bench | time |
|---|---|
| conversion | 48.7 to 51.2 minutes a corner with the three side by side (21.8 to 22.9 CPU s and 1,121 to 1,168 time points a counted cycle; the time-out is 95 minutes). The circuit before took 1,310 points and 29 to 32 CPU s a counted cycle in 8-cycle runs beside the new decks, and 98 to 107 minutes a corner in the CI runs of 87a9120 and db53a0a on slower machines. |
| dem | 120 runs of the extracted front end in about 105 s with eight at once (`signoff/front_end.toml`) |
| front end DRC, LVS, extraction | 15 s, 1 s and 1 s |
| bias_loop, bias_startup | seconds, and 2 to 8 minutes a corner beside the conversions (ss_cold the slowest; 400 s alone at ss_cold) |
| model, model_nominal | about 17.5 CPU s a sample alone |
| planted faults | 542 s for the six, almost all of it the two start-up faults, which rerun bias_startup at every corner (7 to 9 minutes each, ss_cold the slowest) |
| logic_flow | about 3 to 5 minutes |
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
| `tobel/` | Python measurement code: the decoder, the readers of ngspice output, the DEM and conversion figures with the conversion's command bench, the macro's MOS count, the tolerance comparison, the refit of α, the model of errors and noise with its bench, and the datasheet's plots |
| `flow/` | the control logic's configuration and constraints for the stock OpenROAD flow, and the script that runs and times it |
| `tests/` | pytest tests, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the whole circuit, the front end, the level shifter), the copies of the locked limits and the pending list |
| `doc/` | the datasheet, block descriptions, design notes, the reviews of the plan and of the circuit, and in `doc/plots/` the datasheet's curves (`make datasheet_plots`) and the layout's picture (`make layout_png`) |
