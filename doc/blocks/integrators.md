# Integrators

## OTAs

Both OTAs are the same fully differential folded cascode with a PMOS input pair, NMOS sinks and cascodes under the fold, and cascoded PMOS loads on top. Every bias comes from the 2 uA that the bias block pushes into IB, where an NMOS diode turns it into a gate voltage (`w=2u l=2u` in ota2, `w=8u l=1u` on 98 kOhm of rppd in ota1). That diode also sets the CMFB target. The sinks are drawn at the same current density as the diode, with the same degeneration in ota1, so they carry their share exactly when their gate sits at V(IB).

| | tail | loads | sinks | bias legs | VDDA current at tt |
|---|---|---|---|---|---|
| ota1 | 20 uA | 2 x 4 uA | 2 x 14 uA | 3 x 2 uA | 33.4 uA |
| ota2 | 8 uA | 2 x 3 uA | 2 x 7 uA | 3 x 1 uA | 18.4 uA |

The currents in the last column are from integrator_tran at tt and include nothing from IB, which the bias block supplies.

Integrator 2 does not cancel its offset, so ota2 is drawn for matching rather than for speed: the input pair is `w=80u l=2u`, the sinks `w=30u l=9.2u` and the loads `w=6u l=4u`. Referred to the input, each matched pair of devices adds its threshold mismatch times its gm over the input pair's gm. The sinks carry 7.4 uA against the pair's 4.4 uA, so their share is the largest. The wide pair runs near weak inversion (gm/I 16 /V), which shrinks its own share and divides the others by a larger gm. The sinks' L is trimmed so that they carry their current with the gate at V(IB), because the CMFB puts that gate at V(IB) plus the output common-mode error.

We got here in two steps. With the first sizes (`w=20u l=2u`, `w=7u l=2u`, `w=3u l=2u`) the offset was 4.7 mV (sigma over 16 seeds at tt, hand runs of the ota_ac deck with the kit's mismatch models). The second sizes (pair `w=40u l=2u`, sinks `w=21u l=6u`, same loads) gave 1.27 mV over 20 seeds at tt, a mean of -0.08 mV and a worst seed of 2.92 mV (seed 11), which is 2.3e-4 in mu for one sigma at about 0.18 of the offset at 128 cycles, over the 2e-4 line. A hand operating point of that circuit with a 1 mV source in series with each gate gave sensitivities of 1.00 for the pair, 1.10 for the sinks and 0.28 for the loads, so the sinks contributed 0.97 mV, the pair 0.71 mV and the loads 0.36 mV. With the present sizes ota_ac's ota2_offset_mv over the same 20 seeds has a sigma of 0.79 mV, a mean of -0.01 mV and a worst seed of 1.81 mV (seed 11), that is 1.4e-4 in mu for one sigma and 3.3e-4 for the worst seed. A hand run of the same operating point over seeds 1 to 100 gives 0.79 mV, against 1.23 mV before. The longer sinks also raised the gain from 86.7 to 91.5 dB at tt.

Integrator 1 cancels OTA1's offset with correlated double sampling, so ota1 is drawn for noise instead. In phi1 it sits in unity feedback on six units a side, so the noise it leaves on the summing nodes is about kT/C of that load times the pair's excess noise factor, times one plus the ratio of every other device's noise conductance to the pair's. Only those ratios are the OTA's to choose. With the first sizes (pair `w=10u l=1u` at 8 uA, sinks `w=14u l=2u` at 14 uA, loads `w=6u l=2u` at 6 uA) the model's .noise runs gave 100 uV in phi1 and 88 uV in phi2 at tt, and the sinks carried 53 % of it, the pair 30 % and the loads 15 %. The present ota1 differs in three ways.

- The pair is `w=240u l=1u` in weak inversion (gm/I about 20 /V against 8 /V before), so its own excess factor is lower and every other device's noise is divided by a gm three times larger.
- The sinks sit on 14 kOhm of rppd each, 0.2 V at 14 uA. A degenerated sink makes about the noise of its resistor, 4kT/R, against 4kT·0.8·gm for the bare MOS, and its flicker noise is divided by (1 + gm·R)^2. The sink MOS is wide (`w=56u l=1u`) so that it saturates at about 0.13 V, which keeps the fold nodes where they were. The reference diode and the two bias legs on IB get the same resistor scaled by their current.
- The loads carry 4 uA instead of 6 uA, so the sinks carry 14 uA for a 10 uA half tail. At 2 uA the model's DC operating point of the OTA-gain circuit stopped converging at ss_cold (singular matrix at the sink gates, then NaN in the transient operating point), so 4 uA is the smallest split we use.

Now the pair carries 58 % of the noise, the sink resistors 22 %, the loads 9 %, the CMFB switches 5 % and the sink MOS 5 %. The model's noise at the nominal sample is in the Results. A shorter pair (`w=160u l=0.5u`) was 2 % quieter, but its larger gm against its gate capacitance made OTA1 drift faster in the gaps (ota1_excursion_v 0.249 V at ff_hot against 0.165 V now), as described under Results.

The CMFB is the usual switched-capacitor one. Two sense caps (`12 x 12 um`) tie the outputs to vctl, which drives the sink gates through a small rppd. Two caps of the same size take VCM - V(IB) in phi2 and are laid across the sense caps in phi1, so vctl settles at V(IB) plus the output common-mode error. The switches are single hv NMOS devices, since every node they touch sits between 0.8 and 1.4 V. The rppd between vctl and the sink gates is there for the loop bench, which breaks the common-mode loop across it (about 0.6 kOhm against 0.23 pF of sink gates in ota1 and 1.6 pF in ota2, a pole at 170 MHz or more, far above the common-mode crossovers).

| port | meaning |
|---|---|
| VDDA, VSSA | supply |
| INP, INN | inputs, about VCM |
| OUTP, OUTN | outputs, OUTP rises with INP, common mode VCM |
| IB | 2 uA PTAT into the OTA's diode |
| VCM | common-mode reference, about 1.2 V |
| P1, P2 | CMFB phases, 3.3 V |

Every node inside the OTA carries an estimated wire load of 2 to 5 fF (10 fF on ota2's fold nodes, which run along its wide pair), IB and VCM 5 fF for their ends of the lines from the bias block, and each output 10 fF for its run to the integration caps. The routes between blocks (IB1, W1P, W2P and so on) are loaded in the macro, and the benches copy those loads.

The linear output range is where the open-loop gain stays above half its peak. ota_ac finds it from a DC sweep of an open-loop copy of each OTA, with the CMFB node held as in the AC run. The gain falls gently, so it is already 10 % down 0.35 V below VCM at tt.

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| ota1 output range (V) | 0.61 to 1.81 | 0.55 to 1.87 | 0.69 to 1.74 |
| ota1, largest distance from VCM (V) | 0.59 | 0.65 | 0.51 |
| ota2 output range (V) | 0.65 to 1.75 | 0.58 to 1.82 | 0.72 to 1.67 |
| ota2, largest distance from VCM (V) | 0.55 | 0.62 | 0.47 |

The low end is the limit at every corner. It rises at ff_hot because the NMOS cascode gate, set by a long diode, sits higher there. The two outputs move in opposite directions about their common mode, so the high end is the low end mirrored about it, and an output common mode 5 mV below VCM costs 10 mV on the high side. That is why the sinks' L of ota2 is trimmed. At W/L 3.5 with `l=8.5u` its output common mode sat 9.7 mV below VCM at tt, and now it is within 3 mV of VCM at the three corners.

The sweep's 2 uV step moves OTA2's output by about 70 mV at 91 dB, so the range figures are only good to a few tens of mV and can move that much between two versions with the same limit. A hand sweep in 0.02 uV steps gave ota2 ranges of 0.638 to 1.753 V before the resizing and 0.638 to 1.762 V after it at tt, the same low end.

## Integrator 1

Integrator 1 is built around OTA1 with correlated double sampling. Its summing nodes XP and XN are the OTA inputs, and every sampling cap has its top plate on a summing node all the time. In phi1 the OTA sits in unity feedback (XP to OUTN and XN to OUTP), so every sampling cap takes its input against the OTA's own offset, and the integration caps are cut off at their output side and hold w1. In phi2 the integration caps go back onto the outputs and the OTA integrates the charge that the inputs moved.

The unit is a 16 x 16 um cap_cmim (387 fF) and every cap is a set of separate units:

| cap | units a side | bottom plate |
|---|---|---|
| input bank, XP side | 5 | VL in phi1 and phi2 (P1 and P2 gates), open in the gaps |
| input bank, XN side | 5 | VR in phi1 and phi2, open in the gaps |
| ballast, each bank bottom | 1 | the other plate on VSSA |
| VBE cap, XN side | 1 | EL in phi1, VL in phi2 of a VBE cycle, EL otherwise |
| dummy, XP side | 1 | EL, through the same switches as the VBE cap |
| integration cap | 4 | to the opposite output in phi2 |

The steering moves VL and VR inside the non-overlap gaps, where OTA1 has no feedback. A bank wired straight to VL and VR turns each of those steps into a step on the open-loop OTA, which then runs its outputs to the rails (0.10 and 2.45 V in the first design). So each bank bottom reaches VL or VR through two transmission gates in parallel, one on P1/P1B and one on P2/P2B, and floats in both gaps. These are late-phase gates. They open a few ns after P1E or P2E has floated the summing nodes, so the bank still samples VL and VR as they stand when the early phase opens. They also close after the early switches, which only matters for the size of the kick at the start of a phase and not for the charge. VL and VR may step at any time inside a gap and must settle inside the phase.

With the banks open, every cap on XP and XN floats in the gaps, so the summing nodes see almost no capacitance to ground. At the end of a VBE cycle the VBE cap's bottom sits at VL and the dummy's at EL, and their P2 switches leave unequal charge behind. Without the ballast units that stepped XP - XN by 9.5 mV at tt, and OTA1 integrated the step open loop for the whole gap (0.90 V off VCM at ss_cold in a 1 us gap, against a linear range of 0.65 V). A ballast unit on each bank bottom brings the step to 2.2 mV. It costs nothing in the transfer, because the bank bottoms are driven in both phases.

In a dVBE cycle the two sides together deliver 10·C·dVBE, and Δw1 = 2.5·dVBE = k1·alpha·dVBE. In a VBE cycle only the XN side gets C·VBE, which gives Δw1 = -0.25·VBE. The VBE charge comes in on one side only, so it also carries a common-mode charge of C·VBE/2. It does not build up: every phi1 resets the summing nodes to the OTA's output common mode, and in integrator_tran the input common mode moved by about 25 mV in a VBE cycle. The dummy keeps both summing nodes equally loaded.

The unity-feedback switches open first (P1E), so the summing nodes float before the bank's and the VBE cap's bottom-plate switches open. The integration caps' output switches open on P2E, also before the bottom plates move. IRST closes a transmission gate across each integration cap, which clears w1 for the whole reset cycle.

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
| front-end bank | 10 | P2E | P1E | VL (XP side) or VR (XN side) in phi1 and phi2, open in the gaps |
| VBE caps, XN side | 2 | P2E | P1E | as in integrator 1 |
| dummies, XP side | 2 | P2E | P1E | EL, through the same switches as the VBE caps |

The bank bottoms get the same pair of late-phase gates as in integrator 1. OTA2 keeps its feedback through the gaps, so no ballast is needed here. The cap on W1P goes to the XN side, so a positive w1 raises w2. The ratios give k2 = 3/6, k2·b·alpha = 2·10/6 and k2·b = 2/6. W1 is sampled at the end of phi2, when P2E opens the top plates, and moves into integrator 2 in the next phi1. The one-sided VBE charge is bounded here too, because the sampling caps' tops return to VCM every cycle.

The wrapper integrator2 has the ports `VDDA VSSA VL VR EL VCM IB W1P W1N OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB BSQ BSQB IRST IRSTB`. W1P and W1N are integrator 1's outputs, and OUTP and OUTN go to the comparator's INP and INN. sc_int2 has `VDDA VSSA VL VR EL VCM W1P W1N XP XN OUTP OUTN` and then the same phase, BSQ and IRST lines.

## Results

Every figure is from the schematic with the bench's own 2 uA feed (an rppd from VDDA), so the currents at the extremes follow the supply rather than the PTAT core. The table is filled from the last runs of the final circuits, with integrator_tran at a 150 ns delay slot.

| bench | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ota_ac | a_dc_db_1 | 86.7 | 87.0 | 86.5 |
| ota_ac | a_dc_db_2 | 91.5 | 91.5 | 91.4 |
| ota_ac | ugf_mhz_1, 1.26 pF load | 17.5 | 14.0 | 21.7 |
| ota_ac | ugf_mhz_2, 0.73 pF load | 9.2 | 7.5 | 11.2 |
| ota_ac | pm_deg_1 | 76.7 | 78.4 | 74.8 |
| ota_ac | pm_deg_2 | 82.3 | 83.4 | 81.0 |
| integrator_tran | w1_step_error_dvbe | -6.4e-4 | -5.4e-4 | -6.8e-4 |
| integrator_tran | w1_step_error_vbe | -4.9e-4 | -3.9e-4 | -5.5e-4 |
| integrator_tran | w1_alpha_error | -1.6e-4 | -1.5e-4 | -1.2e-4 |
| integrator_tran | w2_step_error_dvbe | -0.4e-4 | -1.1e-4 | 1.3e-4 |
| integrator_tran | w2_step_error_vbe | -2.9e-4 | -2.3e-4 | -3.6e-4 |
| integrator_tran | ota1_excursion_v | 0.180 | 0.229 | 0.165 |
| integrator_tran | ota2_excursion_v | 0.172 | 0.202 | 0.170 |
| integrator_tran | ota1_current_ua | 33.4 | 26.2 | 42.2 |
| integrator_tran | ota2_current_ua | 18.4 | 14.6 | 22.9 |
| integrator_tran | w1_cm, w2_cm (V) | 1.234, 1.213 | 1.231, 1.216 | 1.238, 1.209 |
| ota_loops | pm_int1_dm_deg | 86.5 | 87.9 | 84.9 |
| ota_loops | pm_int1_cm_deg | 99.6 | 100.3 | 99.2 |
| ota_loops | pm_int2_dm_deg | 87.7 | 88.3 | 87.2 |
| model_nominal | noise_mk | 19.7 | 18.3 | 21.3 |
| model_nominal | noise_ota1_mk | 12.3 | 11.3 | 13.6 |
| ota_loops | pm_int2_cm_deg | 82.7 | 82.9 | 82.5 |

Integrator 1's differential loop has its smaller margin in phi1 and its common-mode loop in phi2, and integrator 2 has both in phi1, at every corner. The bench prints the margin of each phase too (pm_int1_dm_phi1_deg and so on). At tt integrator 1's differential loop crosses at 12.3 MHz in phi1 and 8.1 MHz in phi2, integrator 2's at 3.0 to 4.4 MHz, and the common-mode loops at 2.2 to 4.0 MHz.

The quieter ota1 moved integrator 1's figures. Its larger gm took the differential crossovers from about 4 MHz to 8 to 12 MHz and the margins from 100 to 85 to 88 deg, and the gain from 73.6 to 86.7 dB at tt. The pair's gate capacitance (0.49 pF a side) adds to the summing nodes, so the realised alpha moved by about 1.3e-4 at tt (w1_alpha_error -1.6e-4 against -1.4e-5), still about 4e-5 in mu. The model's noise estimate at the nominal sample fell from 25.5, 23.4 and 27.9 mK to 19.7, 18.3 and 21.3 mK at tt, ss_cold and ff_hot. OTA1's part fell from 20.3, 18.5 and 22.6 mK to 12.3, 11.3 and 13.6 mK, so the 20 mK stretch line is met at tt and ss_cold and missed by 1.3 mK at ff_hot.

ota1's reference diode now sits at about 0.90 V at tt, where the old one sat at 0.79 V. integrator_tran and ota_loops start vctl at 0.8 V, so integrator 1's outputs start up to 0.22 V (ss_cold) above VCM, and the CMFB halves that every cycle. That start is where integrator_tran finds ota1_excursion_v at tt and ss_cold (0.180 and 0.229 V at 92.8 us). From the third cycle on the largest distance is 0.127, 0.108 and 0.165 V at tt, ss_cold and ff_hot, against 0.122, 0.132 and 0.117 V with the first ota1. At ff_hot the larger gm drifts further in the gaps.

The resized ota2 moved integrator 2's figures a little. Its common-mode loop now crosses at 4.0 and 2.2 MHz at tt (6.9 and 4.1 MHz before), because the sense caps now drive more than twice the sink gate area. The common mode therefore recovers more slowly from the one-sided VBE charge, and ota2_excursion_v rose from 0.183 to 0.191 V at ss_cold and from 0.142 to 0.170 V at ff_hot, still far inside the linear range. The wider pair adds capacitance on the summing nodes (0.40 pF a side against 0.22 pF), which moved w2_step_error_vbe from -2.1e-4 to -2.7e-4 at tt. By hand, the pair alone gave -2.9e-4 and the sinks alone -1.7e-4. Integrator 2's step errors reach mu only through the b term, so this is negligible. The margins before were 89.2, 89.8 and 88.7 deg (int2_dm) and 83.9, 84.4 and 83.5 deg (int2_cm), and ota_ac's pm_deg_2 was 85.8, 86.5 and 85.1 deg.

The step errors are the measured change of w1 or w2 over one cycle against the loop equations, as a fraction of the ideal step, for cycles 3 (dVBE) and 4 (VBE) of a bs pattern 0 1 0 1 0 after reset. w1_alpha_error compares integrator 1's dVBE step with its VBE step, so it is how far the realised alpha is off. That is the part that reaches mu, at about mu·(1 - mu) times its value. The -6e-4 that both of integrator 1's steps share is finite gain, about 1/(A·beta) with beta = 4/11 in phi2, and it scales both packets alike. Integrator 2's step errors reach the decoded ratio only through the small b term of the incremental weights.

The outputs move most at the start of a phase, where the packet arrives before the OTA answers. In the gaps the summing nodes only carry the switch charge that the ballast units hold down, so OTA1 drifts slowly, and a longer gap lets it drift further. Hand runs of the same deck with a 500 ns slot (a 1 us gap) gave ota1_excursion_v of 0.131 V at ss_cold, 0.225 V at tt and 0.350 V at ff_hot, each inside that corner's range above, and step errors within 8e-5 of the 150 ns runs. Those runs were made with the first ota1. With the present one the 500 ns slot gives 0.471 V at ff_hot, because its gm is three times larger. That is inside its 0.51 V range there but above the 0.45 V of the conversion's ota_excursion row, so the conversion's gap must stay well short of 1 us.

The same deck at a 150 ns slot with the first circuits (banks wired to VL and VR, no wire loads in the OTAs) gave these figures, and with a 500 ns slot at ss_cold that design stopped with "timestep too small" at the start of a phi2:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ota1_excursion_v | 1.28 | 1.30 | 1.27 |
| w1_alpha_error | 3.3e-4 | 1.3e-4 | 5.2e-4 |
| w2_step_error_dvbe | 6.3e-4 | 1.8e-4 | 9.7e-4 |

The alpha error follows the summing nodes' capacitance in the gaps. With the bottom-plate gates but without the ballast units, w1_alpha_error was 2.3e-4, 1.2e-4 and 4.7e-4 at the three corners, and with two ballast units a side it was -5.3e-5 at tt and 3.1e-5 at ff_hot. We have not found the mechanism. One unit keeps it below 1.2e-4 at the locked corners and below 1.8e-4 at the crossed ones, which is under 5e-5 in mu.

The same benches at the six crossed corners of benches/crossed_corners.toml give the figures below. They were run with the second ota2 sizes (pair `w=40u l=2u`, sinks `w=21u l=6u`) and have not been run again with the present ones. Every block works there, and the smallest margin is still int2_cm at 83.5 deg. The largest alpha error is at ff_lv_cold, where integrator 1's two steps differ by 1.8e-4.

| bench | figure | sf_hv_cold | fs_lv_hot | ss_hv_hot | ff_lv_cold | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|
| ota_ac | a_dc_db_1 | 73.7 | 73.5 | 73.7 | 73.5 | 73.6 | 73.7 |
| ota_ac | a_dc_db_2 | 86.9 | 86.5 | 86.7 | 86.7 | 86.7 | 86.7 |
| ota_ac | ota1_linear_v | 0.58 | 0.59 | 0.54 | 0.62 | 0.61 | 0.55 |
| ota_ac | ota2_linear_v | 0.55 | 0.54 | 0.51 | 0.58 | 0.58 | 0.51 |
| integrator_tran | w1_step_error_dvbe | -5.1e-4 | -7.3e-4 | -4.8e-4 | -9.5e-4 | -6.6e-4 | -5.0e-4 |
| integrator_tran | w1_step_error_vbe | -5.9e-4 | -6.7e-4 | -5.6e-4 | -7.8e-4 | -6.1e-4 | -5.9e-4 |
| integrator_tran | w1_alpha_error | 7.3e-5 | -6.4e-5 | 7.4e-5 | -1.8e-4 | -4.8e-5 | 9.6e-5 |
| integrator_tran | w2_step_error_dvbe | 2.7e-4 | -1.2e-4 | 2.4e-4 | -3.0e-4 | -0.8e-4 | 2.1e-4 |
| integrator_tran | w2_step_error_vbe | -1.9e-4 | -2.1e-4 | -1.7e-4 | -3.0e-4 | -2.1e-4 | -2.2e-4 |
| integrator_tran | ota1_excursion_v | 0.142 | 0.140 | 0.129 | 0.131 | 0.128 | 0.140 |
| integrator_tran | ota2_excursion_v | 0.202 | 0.158 | 0.180 | 0.140 | 0.198 | 0.159 |
| ota_loops | pm_int1_dm_deg | 101.0 | 100.3 | 100.7 | 100.6 | 100.7 | 100.7 |
| ota_loops | pm_int1_cm_deg | 107.7 | 111.7 | 110.4 | 108.1 | 110.8 | 108.7 |
| ota_loops | pm_int2_dm_deg | 88.9 | 89.6 | 89.5 | 88.8 | 89.3 | 89.2 |
| ota_loops | pm_int2_cm_deg | 83.8 | 84.1 | 84.3 | 83.5 | 83.7 | 84.1 |

At reltol 1e-5 and a 0.2 us tmax, integrator_tran at tt moved every step error by less than 2e-5, so the bench's 1 us tmax resolves them. Step errors below about 2e-5 are not resolved.

## Benches

ota_ac breaks each OTA's loop with large inductors at DC and drives it through large capacitors. The CMFB node is held at DC by a behavioural source through an inductor at the level the switched-capacitor network settles to, because a switched-capacitor CMFB has no DC path. A DC sweep of open-loop copies then gives the output range. The inductors also hold each OTA in unity feedback at DC, so OTA2's differential output at the operating point, times 1 + 1/A, is its input-referred offset (ota2_offset_mv, positive when OUTP sits high). The sweep spans only 3 mV either side of zero, so in a mismatch run the open-loop copies' own offsets push the curve out of it and the range figures mean nothing there. Read the range from the corner runs.

integrator_tran runs both integrators in cascade for a reset cycle and five counted cycles. The phase lines come from pulse sources with 5 ns edges through 1 kOhm onto 100 fF, which stands for the rest of each line. Each gap is two delay slots (the parameter `slot`, 150 ns) and every late phase follows its early one by 5 ns. VL and VR come from sources through 10 kOhm and step one slot into a gap, like the swap and the pointer, and IRST and BSQ move there too. Each OTA2 output carries 0.3 pF of cap_cmim as the comparator, and the routes between blocks get the macro's loads (50 fF on VL and VR, 20 fF on each output line). The bench prints the largest distance of any OTA output from VCM over the whole run. With a 1 us tmax it takes about 450 time points a cycle.

ota_loops runs the same cascade for a reset cycle and three counted cycles, reads the charge on every integration cap and on the CMFB sense caps at the end of phi1 and of phi2, and then holds that state with bench-only branches (a DC source, an inductor and a resistor). In the transient the resistor is 1e15 Ohm and the inductor 1 H, and for the AC runs they become 1 Ohm and 1 GH. Its phase lines are those of integrator_tran. For each static phase it breaks the differential loop at the OTA inputs and the common-mode loop across the CMFB resistor, and injects a voltage and then a current at each break. The loop gain comes from a unilateral model of the break. At the OTA inputs it agrees with the voltage-only estimate within 2 % in crossover and 1.2 deg in margin. Across the CMFB resistor the source also drives the resistor, so the resistor's current (read at 1 kHz, where the gates draw nothing) is taken off.
