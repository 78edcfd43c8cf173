`timescale 1ns / 1ps

// one input and one output vector for ngspice d_cosim, which lists a bus most significant bit first
module hawcol_ctrl_cosim (
    input  logic [4:0]  din,
    output logic [11:0] dout
);

  logic pd, amp_rst, search, cmp_clk, swap, ready, clip;
  logic [4:0] trim;
  logic [4:0] held;

  // the adc bridge gives x while an input lies between its thresholds, and 0 to x and x to 1 are both
  // rising edges in Verilog, so one clock edge sampled inside that band would clock the logic twice.
  // each input keeps its last known level instead, as a Schmitt trigger would
  always @(din) begin
    for (int i = 0; i < 5; i++)
      if (!$isunknown(din[i])) held[i] = din[i];
  end

  hawcol_ctrl ctrl (
      .clk(held[4]),
      .rst_n(held[3]),
      .wake(held[2]),
      .rst_in(held[1]),
      .cmp(held[0]),
      .pd(pd),
      .amp_rst(amp_rst),
      .search(search),
      .cmp_clk(cmp_clk),
      .swap(swap),
      .trim(trim),
      .ready(ready),
      .clip(clip)
  );

  assign dout = {pd, amp_rst, search, cmp_clk, swap, trim, ready, clip};

endmodule
