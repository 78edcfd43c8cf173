`timescale 1ns / 1ps

module hawcol_ctrl_tb;

  localparam real Period = 100.0;
  localparam real LsbMv = 2.0;
  localparam real CmpDelay = 80.0;
  localparam real MinSettle = 300.0;
  localparam int WakeClocks = 87;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic wake = 1'b0;
  logic rst_in = 1'b0;
  logic cmp = 1'b0;
  logic pd, amp_rst, search, cmp_clk, swap, ready, clip;
  logic [4:0] trim;

  // every port connects to the signal of its own name
  hawcol_ctrl dut (.*);

  always #(Period / 2) clk = !clk;

  int failures = 0;
  int wakeups = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime, what);
  endtask

  // stand-in amplifier in reset (a follower) and comparator, offsets in mV
  real amp_offset = 0.0;
  real cmp_offset = 0.0;

  function automatic real output_above_vref(input logic [4:0] code);
    return amp_offset - LsbMv * ($itor(code) - 16.0);
  endfunction

  // the comparator offset sits at its own inputs, so exchanging them flips its sign against the signal
  function automatic logic comparator(input logic [4:0] code, input logic exchanged);
    real difference;
    difference = output_above_vref(code);
    if (exchanged) difference = -difference;
    return (difference + cmp_offset) > 0.0;
  endfunction

  // the latch output is wrong until it resolves, and wrong again after the strobe, so a late or early sample fails
  logic result;
  always @(posedge cmp_clk) begin
    result = comparator(trim, swap);
    cmp <= !result;
    #(CmpDelay) cmp <= result;
  end
  always @(negedge cmp_clk) #(5) cmp <= !result;

  // reference search, written from the rules
  function automatic logic [4:0] reference_pass(input logic second);
    logic [4:0] code;
    logic decision;
    code = 5'd0;
    for (int position = 4; position >= 0; position--) begin
      decision = comparator(code | (5'd1 << position), second);
      if (second) decision = !decision;
      if (decision) code = code | (5'd1 << position);
    end
    return code;
  endfunction

  // settling and strobe checks on every comparison
  realtime trim_changed = 0;
  realtime swap_changed = 0;
  realtime search_changed = 0;
  realtime strobe_fell = 0;
  realtime search_fell = 0;
  int search_rises = 0;
  realtime pd_fell = 0;
  realtime strobe_rose = 0;
  int strobes = 0;
  int exchanged_strobes = 0;
  int ready_rises = 0;

  always @(trim) trim_changed = $realtime;
  always @(swap) swap_changed = $realtime;
  always @(search) search_changed = $realtime;
  int pd_falls = 0;
  always @(negedge pd) begin
    pd_fell = $realtime;
    if (rst_n) pd_falls++;
  end
  always @(posedge ready) ready_rises++;

  // search marks the passes alone: it rises once the amplifier has settled and falls with the last strobe
  always @(posedge search) begin
    search_rises++;
    if ($realtime - pd_fell < 30 * Period) fail("search high before the amplifier settled");
  end
  always @(negedge search) search_fell = $realtime;

  always @(posedge cmp_clk) begin
    strobe_rose = $realtime;
    strobes++;
    if (swap) exchanged_strobes++;
    if ($realtime - trim_changed < MinSettle) fail("trim settled under 300 ns before cmp_clk");
    if ($realtime - swap_changed < MinSettle) fail("swap settled under 300 ns before cmp_clk");
    if ($realtime - search_changed < MinSettle) fail("search settled under 300 ns before cmp_clk");
    if (search !== 1'b1) fail("cmp_clk with search low");
    if ($realtime - pd_fell < 30 * Period + MinSettle) fail("cmp_clk too soon after pd fell");
    if (pd || ready || !amp_rst) fail("cmp_clk outside calibration");
  end

  always @(negedge cmp_clk) begin
    strobe_fell = $realtime;
    if (rst_n && $realtime - strobe_rose != Period)
      fail($sformatf("cmp_clk high %0.1f ns", $realtime - strobe_rose));
  end

  // output rules at every falling clock edge, away from the logic's own edges
  logic [4:0] trim_before = 5'd16;
  logic pd_before = 1'b1;

  always @(negedge clk) begin
    if (rst_n) begin
      if (pd && (!amp_rst || search || cmp_clk || swap || ready)) fail("power-down outputs");
      if (pd && pd_before && trim != trim_before) fail("trim moved in power-down");
      if (!ready && !amp_rst) fail("amp_rst low while not ready");
      if (ready && amp_rst !== rst_in) fail("amp_rst does not follow rst_in while ready");
      if (ready && (pd || search || swap || cmp_clk)) fail("ready outputs");
    end
    trim_before = trim;
    pd_before = pd;
  end

  // amp_rst follows rst_in without waiting for a clock
  always @(rst_in) begin
    #1;
    if (ready && amp_rst !== rst_in) fail("amp_rst lags rst_in");
  end

  // wake at a random phase of the clock
  int seed = 7;

  task automatic raise_wake(output realtime raised);
    #(($unsigned($random(seed)) % 100) * 1.0 + 0.5);
    wake = 1'b1;
    raised = $realtime;
  endtask

  // wake stays high after a good wake-up
  task automatic full_wakeup(input real amplifier_mv, input real comparator_mv);
    realtime raised;
    logic [4:0] first, second, expected;
    logic expected_clip;
    real ideal;
    int strobes_before, exchanged_before, search_rises_before;

    amp_offset = amplifier_mv;
    cmp_offset = comparator_mv;
    first = reference_pass(1'b0);
    second = reference_pass(1'b1);
    expected = 5'((6'(first) + 6'(second) + 6'd1) >> 1);
    expected_clip = first == 0 || first == 31 || second == 0 || second == 31;
    ideal = 16.0 + amplifier_mv / LsbMv;
    strobes_before = strobes;
    exchanged_before = exchanged_strobes;
    search_rises_before = search_rises;
    wakeups++;

    raise_wake(raised);
    @(negedge pd);
    #1;
    if (clip) fail("clip not cleared at the start of the wake-up");
    fork : wait_ready
      @(posedge ready);
      #(100 * Period) fail("no ready");
    join_any
    disable wait_ready;
    if (!ready) return;

    if ($realtime - raised <= WakeClocks * Period || $realtime - raised > (WakeClocks + 1) * Period + 1)
      fail($sformatf("wake to ready took %0.1f ns", $realtime - raised));
    if (strobes - strobes_before != 10 || exchanged_strobes - exchanged_before != 5)
      fail("not five comparisons in each pass");
    if (search_rises - search_rises_before != 1) fail("search not high once through both passes");
    if (search !== 1'b0 || search_fell != strobe_fell) fail("search did not fall with the last strobe");
    #1;
    if (trim !== expected)
      fail($sformatf("amplifier %0.1f mV comparator %0.1f mV: code %0d, expected %0d (passes %0d %0d)",
                     amplifier_mv, comparator_mv, trim, expected, first, second));
    if (clip !== expected_clip) fail($sformatf("clip %b, expected %b", clip, expected_clip));
    if (!expected_clip && (ideal - $itor(trim) > 1.0 || $itor(trim) - ideal > 1.0))
      fail($sformatf("code %0d more than one from %0.2f", trim, ideal));
  endtask

  task automatic sleep(input int clocks);
    logic clip_held;
    wake = 1'b0;
    clip_held = clip;
    repeat (4) @(posedge clk);
    #1;
    if (!pd || !amp_rst || search || cmp_clk || swap || ready) fail("no power-down 4 clocks after wake fell");
    repeat (clocks) @(posedge clk);
    if (clip !== clip_held) fail("clip changed in power-down");
  endtask

  // wake falls after a given number of clocks; ready must never rise,
  // and the comparisons made before the abort show which phase it hit
  task automatic aborted_wakeup(input real high_clocks, input int fewest, input int most, input string phase);
    realtime raised;
    int rises, strobes_before, falls_before;
    logic [4:0] trim_at_abort;
    rises = ready_rises;
    falls_before = pd_falls;
    strobes_before = strobes;
    raise_wake(raised);
    #(high_clocks * Period);
    wake = 1'b0;
    repeat (4) @(posedge clk);
    #1;
    if (!pd || !amp_rst || search || cmp_clk || swap || ready) fail({"no power-down after an abort in ", phase});
    trim_at_abort = trim;
    repeat (20) @(posedge clk);
    if (trim !== trim_at_abort) fail({"trim moved after an abort in ", phase});
    if (ready_rises != rises) fail({"ready rose in an abort in ", phase});
    if (high_clocks >= 1.0 && pd_falls == falls_before) fail({"pd not released in ", phase});
    if (strobes - strobes_before < fewest || strobes - strobes_before > most)
      fail($sformatf("abort in %s after %0d comparisons", phase, strobes - strobes_before));
  endtask

  real amplifier_cases[] = '{0.3, 5.1, -5.1, 13.7, -13.7, 25.3, -25.3, 29.1, -31.1, 31.5, -32.9, 45.0, -45.0};
  real comparator_cases[] = '{0.0, 7.3, -7.3, 11.1, -11.1};

  initial begin
    #(3.3 * Period) rst_n = 1'b1;
    repeat (5) @(posedge clk);

    // offsets of both signs, in range and beyond both end codes
    foreach (amplifier_cases[i]) begin
      foreach (comparator_cases[j]) begin
        full_wakeup(amplifier_cases[i], comparator_cases[j]);
        sleep(10);
      end
    end

    // wake lowered in every phase, then woken again
    aborted_wakeup(1.0, 0, 0, "sync");
    full_wakeup(9.7, 4.1);
    sleep(5);
    aborted_wakeup(10.0, 0, 0, "settle");
    full_wakeup(-9.7, -4.1);
    sleep(5);
    aborted_wakeup(40.0, 1, 4, "pass 1");
    full_wakeup(21.3, -6.2);
    sleep(5);
    aborted_wakeup(65.0, 6, 9, "pass 2");
    full_wakeup(-21.3, 6.2);
    sleep(5);
    aborted_wakeup(82.0, 10, 10, "average");
    full_wakeup(3.3, 9.9);
    sleep(5);

    // clip survives power-down and an abort, and clears at the next wake-up
    full_wakeup(50.0, 0.0);
    if (!clip) fail("clip not set");
    sleep(5);
    aborted_wakeup(40.0, 1, 4, "pass 1 after clip");
    full_wakeup(1.1, 0.0);
    if (clip) fail("clip not cleared");

    // rst_in passes to amp_rst while ready, at any phase of the clock
    for (int k = 0; k < 8; k++) begin
      #(($unsigned($random(seed)) % 360 + 20) * 1.0 + 0.3);
      rst_in = !rst_in;
    end
    rst_in = 1'b0;

    // wake lowered after ready
    #(2 * Period);
    sleep(5);
    #(3 * Period);
    rst_in = 1'b1;
    #(1 * Period);
    rst_in = 1'b0;
    full_wakeup(-17.7, 2.5);
    sleep(5);

    // short wake pulses give short aborted wake-ups
    aborted_wakeup(0.3, 0, 0, "a 30 ns pulse");
    aborted_wakeup(1.0, 0, 0, "a 100 ns pulse");
    aborted_wakeup(2.5, 0, 0, "a 250 ns pulse");
    full_wakeup(-3.3, -9.9);
    sleep(5);

    $display("wakeups = %0d", wakeups);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(2_000_000);
    $display("FAIL: bench timed out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
