# Tobel-Therm

Tobel-Therm is a BJT temperature-sensor IP for a wearable patch SoC on IHP SG13G2. It is meant to read skin and die temperature to ±1.0 °C from 0 to 60 °C after a one-point trim, on a 3.0 to 3.6 V analog supply and a 1.2 V logic supply. Two diode-connected npn13G2 transistors carry one and six units of a PTAT current from seven cascoded PMOS unit sources. A second-order incremental delta-sigma modulator balances packets of αΔVBE against packets of VBE, so the mean of its bitstream is μ = αΔVBE / (VBE + αΔVBE), and the reading is T = A·μ + B. Dynamic element matching hands the unit role to each of the seven sources in turn, which leaves only a second-order residue of their mismatch in the averaged ΔVBE.

```
 clk 8 kHz ─► tobel_therm_ctrl (1.2 V) ─ptr[6:0], int_rst─► buffers, level shifters ─► steering ─S, SB─► front_end ─VL, VR, EL─┐
              ▲  │ bs_out, frame                                                        ▲ VBP, VBPC                     │
              │  ▼                                                       bias ──────────┘ IB1, IB2, VCM                   ▼
              └────────── comparator ◄── integrator2 ◄── integrator1 ◄─────────────────────────────── input banks ◄─────┘
                  (BS_LV)     ▲ phase_gen (P1, P2, early phases, STROBE, LATCH, SWAP, BSQ, IRST) from the shifted clock
```

The analog blocks are hand-written SPICE subcircuits in sg13_hv MOS, one block a file in `circuits/`, with the reason for each size beside the device. The control logic is SystemVerilog in `rtl/`. The design and each block are described in `doc/blocks/`, the review of the plan in `doc/design_review.rst`, and every design failure with its cause and fix in `doc/design_notes.md`.

## Status

The whole circuit exists at transistor level and every block has run on its own bench at the three locked corners. The whole-circuit conversion has not yet run to the end of its 128 cycles, so the main rows of the specification are still open. The drawn front end, the model of errors and noise, the logic's flow and the datasheet are not built yet. `signoff/pending` lists every open item with its reason, and CI prints it.

## Results

Every figure below comes from the schematic (no layout has been extracted yet and no model exists yet), from the bench named in the row, run by `signoff run signoff/tobel_therm.toml` at the corners tt (3.3 V, 1.2 V, 27 °C), ss_cold (3.0 V, 1.08 V, 0 °C, slow MOS, worst-case passives) and ff_hot (3.6 V, 1.32 V, 60 °C, fast MOS, best-case passives). The worst value over the corners is given.

| row | limit | worst | bench, where | status |
|---|---|---|---|---|
| 128-cycle ratio error, typical | ≤ 1.5e-3 | not measured | conversion, tt | open |
| 128-cycle ratio error, every corner | ≤ 2.5e-3 | not measured | conversion | open |
| supply current at 27 °C | ≤ 160 µA | not measured | conversion, tt | open |
| DEM residue of ΔVBE, 20 seeds | ≤ 20 µV | 0.32 µV (tt, 0 °C, sample 11) | dem, tt, 0 and 60 °C | met (schematic) |
| fixed-source ΔVBE spread, 20 seeds (printed beside) | stretch | σ = 100.8 µV at 0 °C, 104.5 µV at 60 °C | dem, tt, 0 and 60 °C | printed |
| bias loop phase margin | ≥ 55° | 100.3° (ff_hot) | bias_loop | met |
| bias start-up to 1 % of final current | ≤ 100 µs | 14.6 µs (ss_cold) | bias_startup | met |
| integrator 1, differential loop margin | ≥ 55° | 96.9° (ss_cold) | ota_loops | met |
| integrator 1, common-mode loop margin | ≥ 55° | 113.7° (ff_hot) | ota_loops | met |
| integrator 2, differential loop margin | ≥ 55° | 88.8° (ff_hot) | ota_loops | met |
| integrator 2, common-mode loop margin | ≥ 55° | 83.5° (ff_hot) | ota_loops | met |
| temperature error after trim at 37 °C | ±1.0 °C | not built | model | open |
| model against transistors, 128-cycle ratio | ≤ 1e-3 | not built | conversion and model | open |
| control logic bench failures | 0 | 0 | logic_bench (RTL in Icarus) | met |
| outputs unknown after reset | 0 | 0 | logic_bench (RTL in Icarus) | met |
| routing violations, setup and hold slack of the logic | 0, ≥ 0 ns | not built | stock flow | open |

The DEM row binds on the extracted front end. It is met here on the schematic, and it stays to be run on the drawn front end, which is not built yet.

The refit of α for npn13G2 (from `front_end_sweep` at tt) gives α = 10, realised as five unit capacitors a side sampled twice against one, with A = 679.55 K and B = −270.25 °C before trim. `doc/design_notes.md` records what moved from the reference design.

## Use

The project needs, on the machine: ngspice 45 with its XSPICE code models and the Icarus co-simulation library (`ivlng`), Icarus Verilog 13, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3.11 with the packages of `requirements.txt`, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

| command | what it does |
|---|---|
| `make convert` | the main job: one conversion of the whole circuit at tt, printing the decoded ratio (`mu_decoded`), the ratio from the same run's VBE and ΔVBE, and the temperature it reads (`temperature_c`, before trim). At present it stops at the bench's 20-minute limit before the 128th cycle, see Status |
| `make test` | the tests of the Python measurement code |
| `make logic_bench` | the control logic's self-checking bench in Icarus |
| `make dem CORNER=ss_cold` | one bench at one corner (any bench of `signoff/tobel_therm.toml`) |
| `make signoff` | every check, as CI runs it |

`.ci/run` installs what the project uses, builds the co-simulation model of the logic, runs `make test`, then `signoff run` on each configuration in `signoff/`, and prints the pending list and its own wall time.

## Bench times

Each bench was timed with `signoff sim signoff/tobel_therm.toml BENCH --corner tt` on one core of the development machine.

| bench | time |
|---|---|
| conversion | not finished: 2.4 cycles took 6 minutes, so 128 cycles would take about 5 hours |
| dem | about 7.5 s a run, 40 runs for the row (20 seeds at 0 and 60 °C) |
| bias_loop, bias_startup | 3 s and 12 s |
| ota_loops | 110 s |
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
| `benches/` | ngspice decks, and the logic's bench and co-simulation shell in `benches/logic/` |
| `tobel/` | Python measurement code: the decoder, the readers of ngspice output, the DEM and conversion figures, the refit of α |
| `tests/` | pytest tests, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `doc/` | block descriptions, design notes and the review of the plan |
