`timescale 1ns / 1ps

// one input and one output vector for ngspice d_cosim, which lists a bus most significant bit first
module hawcol_ctrl_cosim (
    input  logic [4:0]  din,
    output logic [10:0] dout
);

  logic pd, amp_rst, cmp_clk, swap, ready, clip;
  logic [4:0] trim;

  hawcol_ctrl ctrl (
      .clk(din[4]),
      .rst_n(din[3]),
      .wake(din[2]),
      .rst_in(din[1]),
      .cmp(din[0]),
      .pd(pd),
      .amp_rst(amp_rst),
      .cmp_clk(cmp_clk),
      .swap(swap),
      .trim(trim),
      .ready(ready),
      .clip(clip)
  );

  assign dout = {pd, amp_rst, cmp_clk, swap, trim, ready, clip};

endmodule
