// Self-checking bench of tobel_therm_ctrl against a cycle model of the conversion.
`timescale 1ns / 1ps

module tobel_therm_ctrl_tb;

  localparam int unsigned CYCLES = 800;
  localparam realtime PERIOD = 125000.0;  // 8 kHz
  localparam realtime LATCH_DELAY = 150.0;
  localparam realtime LATCH_WIDTH = 10.0;
  localparam realtime SETTLE = 500.0;
  localparam realtime SHORTLY = 3.0;

  logic clk = 1'b0, rst_n = 1'b1, bs = 1'b0, latch = 1'b0;
  logic [6:0] ptr;
  logic int_rst, bs_out, frame;

  int failures = 0;
  int unknown_outputs = 0;
  int conversions_checked = 0;
  int releases_checked = 0;
  int resets_checked = 0;

  tobel_therm_ctrl #(.CYCLES(CYCLES)) dut (.*);

  bit clock_on = 1'b0;

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  // latch pulse of the phase generator, in the gap after each rising edge
  always @(posedge clk) begin
    #(LATCH_DELAY) latch = 1'b1;
    #(LATCH_WIDTH) latch = 1'b0;
  end

  // What the analog side and the SoC see in each cycle: bs_out and frame at its rising edge,
  // ptr and int_rst once the latch pulse after that edge has passed.
  localparam int unsigned DEPTH = 4096;
  logic [6:0] seen_ptr[DEPTH];
  logic seen_int_rst[DEPTH], seen_bs_out[DEPTH], seen_frame[DEPTH], seen_bs[DEPTH];
  int seen = 0;
  bit recording = 1'b0;
  int latched_index;

  function automatic void count_unknowns(string moment);
    int earlier = unknown_outputs;
    if ($isunknown(ptr)) unknown_outputs++;
    if ($isunknown(int_rst)) unknown_outputs++;
    if ($isunknown(bs_out)) unknown_outputs++;
    if ($isunknown(frame)) unknown_outputs++;
    if (unknown_outputs != earlier)
      $display("unknown output %s at %0t: ptr=%b int_rst=%b bs_out=%b frame=%b", moment, $time, ptr, int_rst,
               bs_out, frame);
  endfunction

  always @(posedge clk) begin
    latched_index = seen;
    if (recording && seen < DEPTH) begin
      seen_bs_out[seen] = bs_out;
      seen_frame[seen] = frame;
      seen++;
    end
    if (rst_n) count_unknowns("after release");
    #(SETTLE);
    if (recording && latched_index < DEPTH) begin
      seen_ptr[latched_index] = ptr;
      seen_int_rst[latched_index] = int_rst;
    end
    if (rst_n) count_unknowns("after the latch pulse");
  end

  // comparator stand-in: a new decision shortly after each rising edge
  logic [15:0] lfsr = 16'hACE1;

  always @(posedge clk) begin
    #(1000.0);
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    bs = lfsr[0];
    if (recording && seen > 0) seen_bs[seen - 1] = bs;
  end

  function automatic void fail(string what);
    failures++;
    $display("FAIL at %0t: %s", $time, what);
  endfunction

  // Every output must hold its reset value while rst_n is low, at once and with no clock edge.
  function automatic void check_reset_state(string moment);
    count_unknowns(moment);
    if (ptr !== 7'b0000001 || int_rst !== 1'b1 || bs_out !== 1'b0 || frame !== 1'b0)
      fail($sformatf("%s: ptr=%b int_rst=%b bs_out=%b frame=%b", moment, ptr, int_rst, bs_out, frame));
    resets_checked++;
  endfunction

  always @(clk or posedge latch)
    if (!rst_n) begin
      #(SHORTLY);
      if (!rst_n) check_reset_state("during reset");
    end

  // Outside reset, ptr and int_rst may only move in the latch pulse, bs_out and frame only
  // after a falling edge.
  always @(ptr or int_rst)
    if (rst_n && latch !== 1'b1) fail($sformatf("ptr %b, int_rst %b changed outside the latch pulse", ptr, int_rst));

  always @(bs_out or frame)
    if (rst_n && clk !== 1'b0) fail($sformatf("bs_out %b, frame %b changed while the clock was high", bs_out, frame));

  function automatic logic [6:0] rotated(logic [6:0] p);
    return {p[5:0], p[6]};
  endfunction

  // Checks one conversion whose first counted cycle ends at seen[first + 1]. The bit of cycle k
  // is bs as driven during that cycle, seen at the rising edge that ends it.
  function automatic void check_conversion(int first, logic [6:0] start_ptr);
    logic [6:0] expected = start_ptr;
    if (seen_int_rst[first] !== 1'b0 || seen_int_rst[first - 1] !== 1'b1)
      fail("the first counted cycle is not preceded by a cleared cycle");
    for (int k = 0; k < CYCLES; k++) begin
      int now = first + k;
      if (seen_ptr[now] !== expected) fail($sformatf("cycle %0d: ptr %b, expected %b", k, seen_ptr[now], expected));
      if ($countones(seen_ptr[now]) != 1) fail($sformatf("cycle %0d: ptr %b is not one-hot", k, seen_ptr[now]));
      if (k > 0 && seen_int_rst[now] !== 1'b0) fail($sformatf("cycle %0d: int_rst inside a conversion", k));
      if (seen_frame[now + 1] !== (k == 0)) fail($sformatf("cycle %0d: frame %b", k, seen_frame[now + 1]));
      if (seen_bs_out[now + 1] !== seen_bs[now])
        fail($sformatf("cycle %0d: bs_out %b, expected %b", k, seen_bs_out[now + 1], seen_bs[now]));
      if (!seen_bs[now]) expected = rotated(expected);
    end
    if (seen_int_rst[first + CYCLES] !== 1'b1) fail("no cleared cycle after the last counted cycle");
    if (seen_int_rst[first + CYCLES + 1] !== 1'b0) fail("more than one cleared cycle between conversions");
    conversions_checked++;
  endfunction

  function automatic int first_counted(int from);
    for (int k = from; k + 1 < seen; k++)
      if (seen_int_rst[k] === 1'b1 && seen_int_rst[k + 1] === 1'b0) return k + 1;
    return -1;
  endfunction

  // reset released at many phases, near both edges too
  task automatic release_at(realtime offset);
    int first;
    rst_n = 1'b0;
    #(SHORTLY);
    check_reset_state("after rst_n fell");
    @(posedge clk);
    #(offset);
    seen = 0;
    recording = 1'b1;
    rst_n = 1'b1;
    repeat (6) @(posedge clk);
    #(SETTLE + 1.0);
    recording = 1'b0;
    first = first_counted(0);
    if (first < 1 || first > 3) fail($sformatf("release at +%0.1f ns: first counted cycle at edge %0d", offset, first));
    else if (seen_frame[first + 1] !== 1'b1 || seen_frame[first] !== 1'b0)
      fail($sformatf("release at +%0.1f ns: frame not on the first counted cycle", offset));
    else if (seen_ptr[first] !== 7'b0000001) fail($sformatf("release at +%0.1f ns: pointer did not start at 0", offset));
    releases_checked++;
  endtask

  int first_a, first_b;
  logic [6:0] second_start;
  realtime offsets[$];

  initial begin
    // reset with the clock held, before any edge has loaded a register
    #(10.0) rst_n = 1'b0;
    #(SHORTLY);
    check_reset_state("at power-up with the clock held");
    clock_on = 1'b1;

    offsets = '{0.0, 0.5, 1.0, 2.0, 10.0, 149.0, 150.0, 151.0, 160.0, 1000.0, 31250.0, 62499.0,
                62499.9, 62500.0, 62500.1, 62501.0, 63000.0, 93750.0, 124000.0, 124999.0, 124999.9};
    foreach (offsets[i]) release_at(offsets[i]);

    // two conversions back to back, with no reset between them
    rst_n = 1'b0;
    @(posedge clk);
    #(40000.0);
    seen = 0;
    recording = 1'b1;
    rst_n = 1'b1;
    repeat (2 * (CYCLES + 1) + 8) @(posedge clk);
    #(SETTLE + 1.0);
    recording = 1'b0;
    first_a = first_counted(0);
    if (first_a < 1) fail("no conversion started");
    else begin
      check_conversion(first_a, 7'b0000001);
      second_start = seen_ptr[first_a + CYCLES - 1];
      if (!seen_bs[first_a + CYCLES - 1]) second_start = rotated(second_start);
      first_b = first_counted(first_a + 1);
      if (first_b != first_a + CYCLES + 1) fail("the second conversion does not follow one cleared cycle");
      else check_conversion(first_b, second_start);
    end

    // reset in the middle of a conversion with the clock stopped low
    @(negedge clk);
    clock_on = 1'b0;
    #(PERIOD / 4);
    rst_n = 1'b0;
    #(SHORTLY);
    check_reset_state("with the clock stopped");

    if (conversions_checked != 2 || releases_checked != offsets.size() || resets_checked < 2 * offsets.size() + 2)
      fail("not every check ran");
    $display("conversions_checked = %0d", conversions_checked);
    $display("releases_checked = %0d", releases_checked);
    $display("resets_checked = %0d", resets_checked);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
