# Integrators

## OTAs

Both OTAs are the same fully differential folded cascode with a PMOS input pair, NMOS sinks and cascodes under the fold, and cascoded PMOS loads on top. Every bias comes from the 2 uA that the bias block pushes into IB, where a `w=2u l=2u` NMOS diode turns it into a gate voltage. That diode also sets the CMFB target. The sinks are drawn at the same current density as the diode, so they carry their share exactly when their gate sits at V(IB).

| | tail | loads | sinks | bias legs | VDDA current at tt |
|---|---|---|---|---|---|
| ota1 | 16 uA | 2 x 6 uA | 2 x 14 uA | 3 x 2 uA | 35.5 uA |
| ota2 | 8 uA | 2 x 3 uA | 2 x 7 uA | 3 x 1 uA | 18.4 uA |

The currents in the last column are from integrator_tran at tt and include nothing from IB, which the bias block supplies.

Integrator 2 does not cancel its offset, so ota2 is drawn for matching rather than for speed: the input pair is `w=40u l=2u`, the sinks `w=21u l=6u` and the loads `w=6u l=4u`. The sinks set most of the offset, because they carry more current than the input devices. With the first sizes (`w=20u l=2u`, `w=7u l=2u`, `w=3u l=2u`) the offset was 4.7 mV (sigma over 16 seeds at tt, hand runs of the ota_ac deck with the kit's mismatch models), and now it is 1.3 mV, which costs about 2.3e-4 in mu at 128 cycles. ota1 keeps a small pair (`w=10u l=1u`, 3.6 mV sigma), because correlated double sampling removes its offset.

The CMFB is the usual switched-capacitor one. Two sense caps (`12 x 12 um`) tie the outputs to vctl, which drives the sink gates through a small rppd. Two caps of the same size take VCM - V(IB) in phi2 and are laid across the sense caps in phi1, so vctl settles at V(IB) plus the output common-mode error. The switches are single hv NMOS devices, since every node they touch sits between 0.8 and 1.4 V. The rppd between vctl and the sink gates is there for the loop bench, which breaks the common-mode loop across it (about 0.6 kOhm against 0.2 pF of gate, so it adds nothing below a GHz).

| port | meaning |
|---|---|
| VDDA, VSSA | supply |
| INP, INN | inputs, about VCM |
| OUTP, OUTN | outputs, OUTP rises with INP, common mode VCM |
| IB | 2 uA PTAT into the OTA's diode |
| VCM | common-mode reference, about 1.2 V |
| P1, P2 | CMFB phases, 3.3 V |

## Integrator 1

Integrator 1 is built around OTA1 with correlated double sampling. Its summing nodes XP and XN are the OTA inputs, and every sampling cap has its top plate on a summing node all the time. In phi1 the OTA sits in unity feedback (XP to OUTN and XN to OUTP), so every sampling cap takes its input against the OTA's own offset, and the integration caps are cut off at their output side and hold w1. In phi2 the integration caps go back onto the outputs and the OTA integrates the charge that the inputs moved.

The unit is a 16 x 16 um cap_cmim (387 fF) and every cap is a set of separate units:

| cap | units a side | bottom plate |
|---|---|---|
| input bank, XP side | 5 | VL, always |
| input bank, XN side | 5 | VR, always |
| VBE cap, XN side | 1 | EL in phi1, VL in phi2 of a VBE cycle, EL otherwise |
| dummy, XP side | 1 | EL, through the same switches as the VBE cap |
| integration cap | 4 | to the opposite output in phi2 |

The bank needs no switches. The summing nodes float in every gap, so what the bank delivers is set by VL and VR as they stand when P1E opens and when P2E opens, and VL and VR may settle at any time inside a phase. In a dVBE cycle the two sides together deliver 10·C·dVBE, and Δw1 = 2.5·dVBE = k1·alpha·dVBE. In a VBE cycle only the XN side gets C·VBE, which gives Δw1 = -0.25·VBE. The VBE charge comes in on one side only, so it also carries a common-mode charge of C·VBE/2. It does not build up: every phi1 resets the summing nodes to the OTA's output common mode, and in integrator_tran the input common mode moved by about 25 mV in a VBE cycle. The dummy keeps both summing nodes equally loaded.

The unity-feedback switches open first (P1E), so the summing nodes float before the VBE cap's bottom-plate switch opens. The integration caps' output switches open on P2E, also before the bottom plates move. IRST closes a transmission gate across each integration cap, which clears w1 for the whole reset cycle.

| port (sc_int1) | meaning |
|---|---|
| VDDA, VSSA | supply |
| VL, VR, EL | front-end nodes |
| XP, XN | OTA1 inputs |
| OUTP, OUTN | OTA1 outputs, w1 = OUTP - OUTN |
| P1 P1B P1E P1EB P2 P2B P2E P2EB | phase lines |
| BSQ BSQB | VBE selection, held through phi2 |
| IRST IRSTB | reset |

The wrapper integrator1 has the ports `VDDA VSSA VL VR EL VCM IB OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB BSQ BSQB IRST IRSTB`. VCM and IB only reach the OTA.

## Integrator 2

Integrator 2 is a plain parasitic-insensitive integrator on OTA2 with an 8 x 8 um unit (97 fF). Its integration caps (6 units a side) stay across the OTA.

| cap | units a side | phase on the summing node | phase on VCM (top) | bottom plate |
|---|---|---|---|---|
| w1 caps | 3 | P1E | P2E | W1P or W1N in P2, VCM in P1 |
| front-end bank | 10 | P2E | P1E | VL (XP side) or VR (XN side), always |
| VBE caps, XN side | 2 | P2E | P1E | as in integrator 1 |
| dummies, XP side | 2 | P2E | P1E | EL, through the same switches as the VBE caps |

The cap on W1P goes to the XN side, so a positive w1 raises w2. The ratios give k2 = 3/6, k2·b·alpha = 2·10/6 and k2·b = 2/6. W1 is sampled at the end of phi2, when P2E opens the top plates, and moves into integrator 2 in the next phi1. The one-sided VBE charge is bounded here too, because the sampling caps' tops return to VCM every cycle.

The wrapper integrator2 has the ports `VDDA VSSA VL VR EL VCM IB W1P W1N OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB BSQ BSQB IRST IRSTB`. W1P and W1N are integrator 1's outputs, and OUTP and OUTN go to the comparator's INP and INN. sc_int2 has `VDDA VSSA VL VR EL VCM W1P W1N XP XN OUTP OUTN` and then the same phase, BSQ and IRST lines.

## Results

Every figure is from the schematic with the bench's own 2 uA feed (an rppd from VDDA), so the currents at the extremes follow the supply rather than the PTAT core. The table is filled from the last runs of the final circuits.

| bench | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ota_ac | a_dc_db_1 | 73.6 | 73.7 | 73.5 |
| ota_ac | a_dc_db_2 | 86.7 | 86.8 | 86.5 |
| ota_ac | ugf_mhz_1, 1.26 pF load | 5.9 | 4.8 | 7.2 |
| ota_ac | ugf_mhz_2, 0.73 pF load | 7.5 | 6.1 | 9.0 |
| ota_ac | pm_deg_1 | 89.5 | 89.6 | 89.3 |
| ota_ac | pm_deg_2 | 86.0 | 86.7 | 85.3 |
| integrator_tran | w1_step_error_dvbe | -1.5e-4 | -3.4e-4 | 1.1e-4 |
| integrator_tran | w1_step_error_vbe | -5.9e-4 | -5.5e-4 | -5.9e-4 |
| integrator_tran | w2_step_error_dvbe | 7.8e-4 | 4.4e-4 | 1.2e-3 |
| integrator_tran | w2_step_error_vbe | -2.0e-4 | -2.0e-4 | -2.6e-4 |
| integrator_tran | ota1_current_ua | 35.5 | 27.8 | 45.0 |
| integrator_tran | ota2_current_ua | 18.4 | 14.6 | 22.9 |
| integrator_tran | w1_cm, w2_cm (V) | 1.221, 1.208 | 1.220, 1.210 | 1.223, 1.206 |
| ota_loops | pm_int1_dm_deg | 97.6 | 96.9 | 98.0 |
| ota_loops | pm_int1_cm_deg | 114.5 | 116.1 | 113.7 |
| ota_loops | pm_int2_dm_deg | 89.3 | 89.9 | 88.8 |
| ota_loops | pm_int2_cm_deg | 83.9 | 84.4 | 83.5 |

Integrator 1 has its smaller margins in phi2 and integrator 2 in phi1, at every corner. The bench prints the margin of each phase too (pm_int1_dm_phi1_deg and so on). The crossovers at tt are 2.9 to 4.5 MHz for the differential loops and 4.2 to 15 MHz for the common-mode loops.

The step errors are the measured change of w1 or w2 over one cycle against the loop equations, as a fraction of the ideal step, for cycles 3 (dVBE) and 4 (VBE) of a bs pattern 0 1 0 1 0 after reset. Most of it is finite gain, about 1/(A·beta) plus a leak in proportion to the new output. With no input at all (VL and VR fixed, bs = 0, a hand run at tt) w1 drifts by 7e-6 V a cycle. Relative to the dVBE step, the VBE step of integrator 1 comes out 2e-4 to 7e-4 smaller, which acts like a gain error of alpha of that size, 0.5e-4 to 1.7e-4 in mu. We have not traced that part yet. Integrator 2's step errors are larger at ff_hot (1.2e-3), but they reach the decoded ratio only through the small b term of the incremental weights, which makes them worth about 1e-5 in mu.

## Benches

ota_ac breaks each OTA's loop with large inductors at DC and drives it through large capacitors. The CMFB node is held at DC by a behavioural source through an inductor at the level the switched-capacitor network settles to, because a switched-capacitor CMFB has no DC path.

integrator_tran runs both integrators in cascade for a reset cycle and five counted cycles, with the phase lines from pulse sources through 1 kOhm, 10 ns edges and 200 ns gaps, VL and VR from sources through 10 kOhm, and 0.3 pF of cap_cmim on each OTA2 output as the comparator.

ota_loops runs the same cascade for a reset cycle and three counted cycles, reads the charge on every integration cap and on the CMFB sense caps at the end of phi1 and of phi2, and then holds that state with bench-only branches (a DC source, a 1 GH inductor and a resistor that is 1e15 Ohm in the transient and 1 Ohm in the AC runs). For each static phase it breaks the differential loop at the OTA inputs and the common-mode loop across the CMFB resistor, and injects a voltage and then a current at each break. The loop gain comes from a unilateral model of the break. At the OTA inputs it agrees with the voltage-only estimate within 2 % in crossover and 1.2 deg in margin. Across the CMFB resistor the source also drives the resistor, so the resistor's current (read at 1 kHz, where the gates draw nothing) is taken off.
