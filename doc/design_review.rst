Design review of the plan
=========================

The plan was read by reviewers who had no part in it, with only the specification
and the plan in hand. They worked concrete cases through it and reported faults
that they could show. A second reading of the plan added case S1. Each finding is
listed with the fix that went into the design and the test or run that covers it.
Where the covering run is not built yet, the row says so, and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The logic moved the front-end steering on the clock edges that end the
       phases. Its path through flop, buffer and level shifter can beat the phase
       generator, and a lead of 0.3 ns loses about 0.6 % of the dVBE packet, so
       mu reads 1.6e-3 to 2e-2 low.
     - high
     - Every analog control edge lies inside a non-overlap gap. The steering is
       latched pointer XOR swap at 3.3 V, the pointer latch is open only in the
       rising-edge gap, and the logic presents the next pointer half a cycle
       early.
     - ``conversion`` prints ``min_gap_ns``, the smallest margin between a control
       edge and the phase switches, held by the project's row ``min_gap``. At block level,
       ``phase_gen_tran`` prints the smallest gap between any two ordered events
       of the phase generator.
   * - R2
     - bs gated the phi2 selection directly, so a fast 0 to 1 decision could put
       part of a -VBE packet into a dVBE cycle (about 2e-3 in mu).
     - high
     - The comparator is strobed after phi2 has opened, and phi2's selection uses
       a copy of bs latched in the falling-edge gap (BSQ).
     - ``min_gap_ns`` of ``conversion``, and the conversion rows.
   * - R3
     - The CI time left out the planted faults, which rerun their rows at every
       corner.
     - medium
     - Circuit faults aim at short benches. The conversion at tt is timed first and
       its bench gets ``minutes`` from that.
     - ``.ci/run`` prints its wall time, and the README records each bench's time.
   * - R4
     - The noise budget used the wrong noise gain and the kT/C of one capacitor, so
       the stretch noise row would read about 30 mK.
     - medium
     - Integrator 1's unit capacitor is about 400 fF (16 x 16 um).
     - The stretch row ``conversion_noise`` of the model: 14.3 to 16.4 mK at the
       three corners, 20 samples each.
   * - R5
     - No locked corner holds the level shifters' worst case (sf, 3.6 V from a
       1.08 V input, 0 C), where a stuck shifter freezes a pointer, clock or reset
       line.
     - medium
     - The shifters are sized for that case.
     - ``signoff/level_shifter.toml``, at sf, 3.6 V, a 1.08 V input and 0 C: the
       shifter must flip both ways, each within 20 ns.
   * - R6
     - rst_n was released asynchronously, so the integrators and the cycle counter
       could leave reset one cycle apart (6e-3 to 9e-3 in mu).
     - medium
     - The logic synchronises the release of rst_n to a rising edge and holds
       int_rst until the first counted cycle.
     - ``logic_bench`` releases rst_n at 17 phases of the clock, within a
       nanosecond of both edges too, and checks the first frame.
   * - R7
     - The stability rows named no phase. In phi1 OTA1 is in unity feedback with a
       light load, so a design with 60 deg in phi2 can have 10 to 30 deg in phi1.
       A switched-capacitor CMFB node has no DC path.
     - medium
     - ``ota_loops`` measures each loop in both phase configurations with the real
       loads, from a CMFB operating point taken from a settled transient.
     - The rows ``int1_dm_phase_margin`` to ``int2_cm_phase_margin``.
   * - R8
     - Integrator 2's offset is suppressed only about eightfold at 128 cycles
       (0.18 Vos in mu), and the budget had no line for it.
     - low
     - The budget carries it, and integrator 2 gets correlated double sampling if a
       sample misses.
     - The conversion rows, and ``model``, which measures OTA2's offset in each
       sample and carries it through the full conversions. Counted on the
       circuit's capacitors, the offset costs 0.27 Vos at 128 cycles rather than
       0.18 Vos (doc/design_notes.md, Model of errors and noise).
   * - R9
     - The quantisation figures were slightly optimistic (2.15e-4 at 128 cycles).
     - low
     - The plan carries 2.2e-4 and a swing of 0.24 of VREF.
     - ``tests/test_decode.py``, on synthetic bitstreams of known mean.
   * - S1
     - int_rst was asserted only after rst_n, so every conversion after the first
       started from the integrators' leftover state (up to 1.9e-3 in mu, about
       1.4 C, varying from one conversion to the next).
     - high
     - One uncounted cycle with int_rst asserted precedes every conversion, and
       frame marks the first counted cycle.
     - ``logic_bench`` checks two conversions back to back without rst_n, and the
       planted fault ``logic_no_clear_between_conversions`` must fail it.

Review of the first whole circuit
---------------------------------

The first transistor-level circuit was read as a whole (netlists, benches, pending
list, design notes), one block bench was run again with its waveforms, and the
whole-circuit transient was taken apart for its cost and its stalls with reduced
decks. Each case below was shown by such a run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The input banks were wired straight to VL and VR, and the swap and pointer
       moved inside the gaps, where neither OTA has feedback. ``integrator_tran``
       at tt drove OTA1's outputs to 0.100 and 2.45 V in every gap with a step.
     - high
     - Each bank reaches VL or VR through a P1 and a P2 transmission gate in
       parallel, so it is open in both gaps, and a ballast cap_cmim on each bank
       bottom of integrator 1 keeps the summing nodes still in the gaps.
     - ``conversion`` prints ``ota_excursion_v``, the largest distance of any OTA
       output from VCM over the counted cycles, held by the project row
       ``ota_excursion`` to 0.45 V, below the smallest linear range of the OTAs
       at the locked corners (0.46 V, OTA2 at ff_hot, from ``ota_ac``).
       ``integrator_tran`` prints the step errors and the excursions.
   * - R11
     - ``bias_startup`` passed with the start-up branch disabled, because the
       10 us ramp pulls the core out of its zero state by itself.
     - high
     - The bench also ramps in 1 ms and starts from the zero-current state at
       full supply, and prints the worst settling time.
     - The planted fault ``startup_gates_on_vssa`` must fail ``bias_startup``.
   * - R12
     - ``conversion`` started every corner from tt's initial conditions, and the
       initial condition on VCM did not hold behind its cap_cmim.
     - medium
     - Every node starts at 0 V with the supplies at their corner values, so
       the bias and the common-mode loops start inside the run at each corner.
     - The conversion rows at every corner.
   * - R13
     - The whole-circuit conversion cost 112 s a cycle at tt, about 4 h a
       corner, and stalled at any looser tolerance.
     - high
     - Six event clusters a cycle instead of 14 (a two-slot phase generator, a
       crossbar swap and static pointer latches), 109 fewer MOS (456 against 565, with the nine level shifters), wire loads
       between and inside the blocks, a tmax and KLU. A looser tolerance counts
       only after ``make tolerance_check`` shows it equal to reltol 1e-4.
     - ``conversion`` prints ``points_per_cycle`` and ``cpu_s_per_cycle``; the
       project row ``conversion_points`` holds the first, and the bench's
       ``minutes`` bounds the run at every corner.
   * - R14
     - ``integrator_tran`` and ``ota_loops`` had no tmax and stepped at 20 ns,
       6,450 points a cycle.
     - low
     - Every long transient has a tmax.
     - Bench times in the README.


Review of the whole circuit with its model
------------------------------------------

The landed design with its model, flow and datasheet was read as a whole, with hand
calculations, a run of ``.ci/run`` on a clean clone and a run of ``make
crossed_corners``. Each case below was shown by such a reading or run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - ``model_delta`` compared the transistors with the ideal loop on the run's
       own VBE and dVBE, so a model with alpha 0.2 % off or OTA2's offset term
       2.8 times too large would still have read 0.
     - high
     - The conversion is a command bench that runs the model's block runs of
       the same corner at the nominal sample and compares the transistors'
       128-cycle ratio with the model's, every non-ideality included. The ideal
       loop stays as ``ideal_delta``.
     - ``tests/test_model_agreement.py``: bits of a loop with a known alpha error
       or OTA2 offset give 0 with the right model and more than 1e-3 with a
       wrong one. The row ``model_agreement`` at every corner.
   * - R16
     - The conversion cost 1,286 to 1,430 time points and 33 to 49 CPU s a
       counted cycle on 488 MOS, and ``.ci/run`` took 87 to 122 minutes.
     - high
     - The steering latches and the logic-side buffers went, the logic takes the
       pointer on a 1.2 V latch edge and the shifters drive the switch lines,
       the phase generator is written by hand with fewer stages, and the
       comparator holds its bit as charge: 379 MOS and about 1,110 to 1,150
       points a cycle. The 650-point budget is missed after three recorded
       attempts and stands in ``signoff/pending``. The model fault runs the
       nominal sample only.
     - ``conversion_points`` (held at 1,200), ``conversion_points_target`` (650,
       pending), ``macro_mos`` (400), the conversion's 70-minute time-out and the
       wall time that ``.ci/run`` prints.
   * - R17
     - The noise estimate left out OTA1, OTA2 and integrator 2's kT/C. With them
       it read 25.5 mK at tt and 27.9 mK at ff_hot.
     - medium
     - Each OTA's noise comes from ``.noise`` in both phase configurations with
       its loads, each OTA on its own bias source. OTA1's pair runs in weak
       inversion and its sinks are degenerated, within its current: 17.8 to
       20.95 mK over the 60 samples of CI. The 0.95 mK still missing at ff_hot
       stands in ``signoff/pending``.
     - The stretch row ``conversion_noise``, and ``model_nominal``'s noise terms.
   * - R18
     - ``bias_startup`` compared each copy with copy a's final current, so a
       start-up branch that never lets go passed (9.9 us with 14.4 uA instead
       of 1.04 uA at tt).
     - low
     - A copy whose start-up detector output is above 0.3 V at the end has not
       started.
     - The planted fault ``startup_pullup_never_released`` must fail
       ``bias_startup`` (1,200 us).
   * - R19
     - The logic bench counted unknown outputs only after the release, so a flop
       without a reset had been loaded before it was counted.
     - low
     - Every output is checked 3 ns after rst_n falls and through the reset.
     - The planted fault ``logic_frame_without_reset`` must fail
       ``logic_reset_unknowns``.
   * - R20
     - OTA2's offset is worth 0.27 Vos in mu at 128 cycles, 4.7e-4 at the worst
       of 20 seeds, over its 2e-4 budget line.
     - low
     - The line is raised to 5e-4 with its reason (``doc/design_notes.md``,
       Model agreement and noise), no correlated double sampling.
     - The model loop against the charge count and a separate loop at seed 11,
       and the conversion rows.
   * - R21
     - ``bias_startup`` stopped at fs_lv_hot in its held copy's operating point,
       and ``make crossed_corners`` exited 0 whatever failed.
     - medium
     - The held copy ramps up held. The target runs each bench in a worker of
       its own, prints a pass or fail line a run, fails when one does, and the
       crossed configuration holds the block rows with their limits.
     - ``make crossed_corners``: 66 of 66 runs passed on the final circuits.
