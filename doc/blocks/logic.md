# Control logic

`tobel_therm_ctrl` runs the conversion at 1.2 V on the kit's standard cells. A conversion is one uncounted cycle with int_rst asserted, which clears both integrators, followed by 800 counted cycles. The pointer hands the unit role to the next source after every counted dVBE cycle (bs = 0), so each of the seven sources is the unit equally often. The logic makes its decisions at the falling clock edge, half a cycle ahead of the analog side, and takes ptr and int_rst out on the latch pulse of the rising gap.

## Timing

The phase generator returns a 1.2 V copy of its latch pulse (LATCH_LV) whose rising edge falls 100 to 250 ns after each rising clock edge, inside the non-overlap gap. ptr and int_rst are registered on that edge from values that have been stable since the falling edge before it. Their level shifters then drive S_k, SB_k, IRST and IRSTB directly, so the front end's buses and the integrators' reset move within the gap, a few nanoseconds after the pulse, while every phase switch is open. This is the behaviour that the 3.3 V pointer latches gave before, with 58 MOS fewer in the macro.

bs_out and frame stay on the falling edge. The release of rst_n is synchronised to a rising edge by two flip-flops, and every register has the asynchronous reset.

| port | dir | meaning |
|---|---|---|
| clk | in | 8 kHz modulator clock |
| rst_n | in | asynchronous reset, a conversion starts when it is released |
| bs | in | comparator decision, valid from shortly after the rising edge |
| latch | in | LATCH_LV from `phase_gen`, rising 100 to 250 ns after each rising edge of clk |
| ptr[6:0] | out | one-hot pointer, the unit source |
| int_rst | out | integrator reset, high for the cycle before each conversion |
| bs_out | out | bitstream, bs of the cycle that just ended |
| frame | out | high during the first counted cycle of each conversion |

| register | clock | reset value | next value |
|---|---|---|---|
| sync[1:0] | clk rising | 0 | shifts in 1 |
| next_index | clk falling | 0 | counts 0 to 800, then 0 |
| next_ptr | clk falling | 0000001 | rotated after a counted cycle with bs = 0 |
| bs_out, frame | clk falling | 0 | bs, next_index = 1 |
| ptr, int_rst | latch rising | 0000001, 1 | next_ptr, next_index = 0 |

In co-simulation `benches/logic/tobel_therm_cosim.sv` wraps the module with one input vector, in[3:0] = {latch, bs, rst_n, clk}, and one output vector, out[9:0] = {frame, bs_out, int_rst, ptr[6:0]}.

## Testbench

`make logic_bench` runs `benches/logic/tobel_therm_ctrl_tb.sv` in Icarus. The bench drives latch as a 10 ns pulse 150 ns after each rising clock edge and a pseudo-random bs 1 µs after it. It records bs_out and frame at each rising edge and ptr and int_rst 500 ns after it, once the latch pulse has passed, and compares them with a cycle model of the conversion:

- rst_n released at 21 phases of the cycle, near both clock edges and around the latch pulse, after which the first counted cycle must follow one cleared cycle with the pointer at source 0 and frame in that cycle,
- two whole conversions back to back, checking the pointer rotation, int_rst, frame and bs_out in every cycle,
- ptr and int_rst may change only while latch is high, and bs_out and frame only while clk is low,
- every output 3 ns after rst_n falls with the clock held (at power-up and in the middle of a conversion, with the clock stopped), 3 ns after rst_n falls while the clock runs, and 3 ns after every clock edge and latch pulse while rst_n is low, where each must hold its reset value.

It prints failures and unknown_outputs, which `signoff/tobel_therm.toml` holds to zero. Each output that is unknown at one of these checks, or at a rising edge or latch pulse after the release, adds one to unknown_outputs, so a register without a reset is caught at power-up before any clock edge has loaded it. Two planted faults must fail: `logic_no_clear_between_conversions.patch` (the counter skips the cleared cycle between conversions) fails logic_failures, and `logic_frame_without_reset.patch` (frame loses its reset) fails logic_reset_unknowns.

| run | failures | unknown_outputs | checks |
|---|---|---|---|
| design | 0 | 0 | 2 conversions, 21 releases, 81 reset checks |
| frame without reset | 2 | 3 | 2 conversions, 21 releases, 81 reset checks |
| no clear between conversions | 3 | 0 | 1 conversion, 21 releases, 81 reset checks |

## Flow

`make logic_flow` takes the RTL through the kit's stock OpenROAD flow (`flow/config.mk`, `flow/constraint.sdc`) and times the routed design in OpenSTA with the slow and fast Liberty, each with a 0.95 and 1.05 derate. The SDC declares latch as a second clock of the same period, drawn at 100 ns after clk with a late source latency of 150 ns, so that setup from the falling clk edge and the recovery of the synchronised reset are timed against the earliest pulse. The offset belongs in the waveform. With the pulse drawn at 0 ns and all of the window as latency, the hold side of the recovery check counts the rising clk edge against the pulse of the same cycle, and the flow tried to repair a 250 ns removal miss with hold buffers until it stopped at its buffer limit (RSZ-0060).

The block has 155 cells and 29 flip-flops (2,825 µm², of which 639 µm² is repair buffering) in a 6,096 µm² core. It routes with no violation.

| corner | setup slack (ns) | hold slack (ns) |
|---|---|---|
| slow | 98.44 | 0.611 |
| fast | 99.28 | 0.189 |

The worst setup path is the recovery of rst_sync_n, released at a rising clk edge, into the latch-clocked registers 100 ns later. Every other setup path has half a cycle or more.
