`timescale 1ns / 1ps

module hawcol_ctrl_cosim_tb;

  localparam real Period = 100.0;
  localparam int WakeClocks = 87;

  // din is clk, rst_n, wake, rst_in, cmp; dout is pd, amp_rst, search, cmp_clk, swap, trim[4:0], ready, clip
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic wake = 1'b0;
  logic [11:0] dout;

  hawcol_ctrl_cosim dut (.din({clk, rst_n, wake, 1'b0, 1'b1}), .dout(dout));

  // every clock edge passes through x for 1 ns, as an adc bridge gives it between its thresholds
  initial begin
    forever begin
      #(Period / 2 - 1) clk = 1'bx;
      #1 clk = 1'b1;
      #(Period / 2 - 1) clk = 1'bx;
      #1 clk = 1'b0;
    end
  end

  int failures = 0;
  realtime raised;

  initial begin
    #(3.3 * Period) rst_n = 1'b1;
    #(5 * Period + 17) wake = 1'b1;
    raised = $realtime;
    fork : wait_ready
      @(posedge dout[1]);
      #(200 * Period);
    join_any
    disable wait_ready;
    if (dout[1] !== 1'b1) begin
      failures++;
      $display("FAIL: no ready");
    end else if ($realtime - raised <= WakeClocks * Period || $realtime - raised > (WakeClocks + 1) * Period + 1) begin
      failures++;
      $display("FAIL: wake to ready took %0.1f ns", $realtime - raised);
    end
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
