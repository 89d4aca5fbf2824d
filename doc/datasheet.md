# Tobel-Therm datasheet

Tobel-Therm is a temperature-sensor macro for IHP SG13G2. It reads die temperature from 0 to 60 °C to within ±1.0 °C after a one-point trim at 37 °C, from a 3.0 to 3.6 V analog supply and a 1.2 V logic supply, and delivers a bitstream that the SoC decodes. Two diode-connected npn13G2 transistors carry one and six units of a PTAT current from seven cascoded PMOS unit sources, and a second-order incremental delta-sigma modulator digitises μ = αΔVBE / (VBE + αΔVBE) with α = 10. Dynamic element matching hands the unit role to each of the seven sources in turn, so their mismatch leaves only a second-order residue in ΔVBE. A conversion takes 801 cycles of the 8 kHz clock, about 100 ms.

```
 clk 8 kHz ─► control logic (1.2 V) ─ptr[6:0], int_rst─► level shifters ─S, SB─► front end ─VL, VR, EL─┐
              ▲       ▲      │                                         ▲ VBP, VBPC  ▲ SWAP             │
        BS_LV │       │      └─► bs_out, frame           bias ─────────┘ IB1, IB2, VCM                  ▼
              │       └─ LATCH_LV ── phase generator (φ1, φ2, strobe, swap) from the shifted clock  input banks
              └─ comparator ◄── integrator 2 ◄── integrator 1 ◄───────────────────────────────────────┘
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDDA, VSSA | supply | 3.0 to 3.6 V | analog supply, 79 µA typical |
| VDDD, VSSD | supply | 1.08 to 1.32 V | logic and level-shifter inputs |
| clk | in | 1.2 V | 8 kHz modulator clock, 50 % duty cycle |
| rst_n | in | 1.2 V | asynchronous reset; a conversion starts when it is released |
| bs_out | out | 1.2 V | bitstream, one bit a cycle, changing at the falling edge of clk |
| frame | out | 1.2 V | high with the first bit of each conversion |

## Operating conditions

| quantity | min | typ | max |
|---|---|---|---|
| VDDA | 3.0 V | 3.3 V | 3.6 V |
| VDDD | 1.08 V | 1.2 V | 1.32 V |
| die temperature, specified | 0 °C | | 60 °C |
| clk frequency | | 8 kHz | |

The figures below hold at the three corners tt (3.3 V, 1.2 V, 27 °C, typical devices), ss_cold (3.0 V, 1.08 V, 0 °C, slow MOS, worst-case resistors, capacitors and bipolars) and ff_hot (3.6 V, 1.32 V, 60 °C, fast MOS, best-case passives).

## Reading the temperature

The SoC weights the 800 bits of a conversion, first bit first, with w_n = 0.25·(799 − n) + 2/3 and takes μ = Σ w_n·bit_n / Σ w_n. Before trim the reading is T = 679.91·μ − 270.12 °C. The one-point trim at 37 °C corrects VBE, not the reading: with μ37 read at 37 °C, the constant c = 1/μ_target − 1/μ37, where μ_target = (37 + 270.12) / 679.91, is stored, and every later conversion is read as T = 679.91 / (1/μ + c) − 270.12 °C. A plain offset on T would leave up to 0.17 °C more, because the spread of VBE between parts is proportional to absolute temperature.

## Performance

Each figure names where it comes from: the model of errors and noise (`tobel/model.py`, fed by block simulations of the same mismatch sample and corner), the schematic at transistor level, or the extracted layout of the front end. In every transistor-level run of the whole circuit the front end is its extracted netlist and the other blocks are schematics. Min and max are over the three corners and, where a row has samples, over 20 mismatch seeds (seeds 1 to 20) at each corner.

| row | limit | min | typ (tt) | max | source |
|---|---|---|---|---|---|
| temperature error after trim at 37 °C, 0 to 60 °C | ±1.0 °C (stretch ±0.3 °C) | 0.075 °C | 0.077 to 0.117 °C | 0.119 °C (ss_cold, seed 6) | model |
| temperature error after trim, nominal sample | ±1.0 °C | 0.080 °C | 0.080 °C | 0.081 °C (ss_cold) | model |
| temperature error before trim, 0 to 60 °C | none | 0.062 °C | 0.19 to 1.82 °C | 3.48 °C (ss_cold) | model |
| conversion noise, 1σ, 800 cycles (an estimate from .noise and kT/C) | stretch 20 mK | 17.8 mK | 19.1 to 19.4 mK | 20.95 mK (ff_hot, seed 3) | model |
| 128-cycle ratio error against μ from the same run's DC VBE and ΔVBE | 1.5e-3 at tt, 2.5e-3 at every corner | 6.40e-5 | 6.40e-5 | 1.62e-4 (ff_hot) | schematic with extracted front end |
| model against transistors, 128-cycle ratio | 1e-3 | 0 | 0 | 0 | model block runs and transistors of the same corner |
| average VDDA current | 160 µA at tt | 64.6 µA (ss_cold) | 78.4 µA | 96.7 µA (ff_hot) | schematic with extracted front end |
| DEM-averaged ΔVBE against its mismatch-free value, 0 and 60 °C | 20 µV | 0.158 µV | 0.179 to 0.661 µV | 0.694 µV (ss_cold, 0 °C, seed 16) | extracted layout |
| ΔVBE error with the unit source fixed, σ over seeds (printed beside) | none | | 123.2 µV (0 °C), 133.3 µV (60 °C) | | extracted layout |
| bias loop phase margin | ≥ 55° | 78.1° (ff_hot) | 82.0° | 85.6° | schematic with extracted front end |
| bias start-up to 1 % of final current | ≤ 100 µs | 12.5 µs | 17.4 µs | 25.7 µs (ss_cold) | schematic with extracted front end |
| integrator 1 loop margins, differential and common mode | ≥ 55° | 84.8°, 99.3° (ff_hot) | 86.5°, 99.6° | 87.8°, 100.5° | schematic |
| integrator 2 loop margins, differential and common mode | ≥ 55° | 87.2°, 82.5° (ff_hot) | 87.7°, 82.7° | 88.4°, 82.9° | schematic |
| control logic bench failures, outputs unknown after reset | 0 | 0 | 0 | 0 | RTL in Icarus |
| logic routing violations, stock flow | 0 | | 0 | | routed layout of the logic |
| logic worst setup and hold slack, slow and fast, 5 % derate | ≥ 0 ns | | setup 98.44 ns, hold 0.189 ns | | routed layout of the logic |
| front end area | reported | | 5,591.5 µm² (209.4 × 26.7 µm) | | layout |

Every figure above comes from the run of `.ci/run` on a clean clone of commit 1644b37, where the front end and the level shifter ended SIGNOFF PASS and the whole circuit SIGNOFF OPEN, its one open row being the simulation-cost budget, which no user of the IP sees. The model's noise estimate is a stretch row and gates nothing.

The ratio error of the whole circuit at 128 cycles is about ten times smaller than its limits, so the model's 800-cycle figures carry the accuracy. Before trim the reading is off by up to 3.5 °C, almost all of it the spread of VBE between npn13G2 instances (about 2.4 mV σ at 0 °C), which the trim takes out. After trim the error is 0.08 to 0.12 °C over every sample and corner, mostly the curvature of VBE left by the straight line at α = 10.

![Temperature error after the trim at 37 °C, 20 samples at each corner](plots/temperature_error.png)

The DEM residue stays below 0.7 µV where a fixed unit source would leave about 120 to 135 µV (1σ), which alone would be worth about 0.4 °C.

![DEM residue against the fixed-source error of the same run, 120 runs of the extracted front end](plots/dem_residue.png)

## Layout

The front end is drawn (`layout/front_end.py`): the unit sources in a common-centroid array with dummies (gate poly and diffusion without a transistor) and an n-tap ring, the bus switches and the crossbar beside it, and the npn13G2 pair at the bottom. It passes the kit's DRC and LVS. The other analog blocks are schematics, and the control logic goes through the kit's stock OpenROAD flow on its own.

![Front end layout, 209.4 × 26.7 µm](plots/front_end_layout.png)

## Known limits

- The noise figure is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the front end's and both OTAs' noise comes from `.noise` (the OTAs in both phase configurations with their loads, 1 kHz to 1 GHz) and the switches' from kT/C of both integrators' capacitors.
- The routed control logic has no metal fill. The flow's own DRC reports only density and fill rules on it, and no row of this IP judges them.
- The figures cover 0 to 60 °C only.
