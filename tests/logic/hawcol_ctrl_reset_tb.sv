`timescale 1ns / 1ps

module hawcol_ctrl_reset_tb;

  localparam real Period = 100.0;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic wake = 1'b0;
  logic rst_in = 1'bx;
  logic cmp = 1'bx;
  logic pd, amp_rst, search, cmp_clk, swap, ready, clip;
  logic [4:0] trim;

  // every port connects to the signal of its own name
  hawcol_ctrl dut (.*);

  int unknown_outputs = 0;
  int cycles = 0;
  int failures = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime, what);
  endtask

  function automatic int unknown_bits(input logic [11:0] outputs);
    int count = 0;
    foreach (outputs[i]) if ($isunknown(outputs[i])) count++;
    return count;
  endfunction

  task automatic count_unknown();
    unknown_outputs += unknown_bits({pd, amp_rst, search, cmp_clk, swap, trim, ready, clip});
    cycles++;
  endtask

  // reset holds the column powered down, in reset and out of the search, whatever it interrupted
  task automatic check_reset_levels();
    if (pd !== 1'b1 || amp_rst !== 1'b1 || search !== 1'b0 || cmp_clk !== 1'b0 || swap !== 1'b0 || ready !== 1'b0)
      fail("outputs in reset");
  endtask

  // the clock starts only after reset is asserted, as at power-on. cmp and rst_in stay unknown
  // until a wake-up needs them, as an unclocked comparator and an idle imager leave them.
  initial begin
    #(10) rst_n = 1'b0;
    #(1) count_unknown();
    check_reset_levels();
    #(200) rst_n = 1'b1;
    repeat (40) begin
      #(Period / 2) clk = 1'b1;
      #(Period / 2) clk = 1'b0;
      count_unknown();
    end

    // a wake-up, then reset in the middle of the search
    cmp = 1'b0;
    rst_in = 1'b0;
    wake = 1'b1;
    repeat (45) begin
      #(Period / 2) clk = 1'b1;
      #(Period / 2) clk = 1'b0;
    end
    if (search !== 1'b1) fail("no search under way when reset comes");
    #(13) rst_n = 1'b0;
    #(1) count_unknown();
    check_reset_levels();
    wake = 1'b0;
    cmp = 1'bx;
    rst_in = 1'bx;
    #(30) rst_n = 1'b1;
    repeat (40) begin
      #(Period / 2) clk = 1'b1;
      #(Period / 2) clk = 1'b0;
      count_unknown();
    end

    $display("cycles = %0d", cycles);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
