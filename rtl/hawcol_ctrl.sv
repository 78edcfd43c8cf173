`timescale 1ns / 1ps

module hawcol_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       wake,
    input  logic       rst_in,
    input  logic       cmp,
    output logic       pd,
    output logic       amp_rst,
    output logic       search,
    output logic       cmp_clk,
    output logic       swap,
    output logic [4:0] trim,
    output logic       ready,
    output logic       clip
);

  localparam logic [4:0] SettleLast = 5'd29;
  localparam logic [4:0] AverageLast = 5'd4;
  localparam logic [2:0] StrobeSlot = 3'd3;
  localparam logic [2:0] DecideSlot = 3'd4;
  localparam logic [4:0] MidCode = 5'd16;

  typedef enum logic [2:0] {
    Off,
    Settle,
    Search,
    Average,
    Ready
  } state_e;

  state_e state;
  logic [1:0] wake_sync;
  logic [4:0] count;
  logic [2:0] slot;
  logic [4:0] trial;
  logic second_pass;
  logic [4:0] first_code;

  logic decision;
  logic [4:0] decided;
  logic [5:0] code_sum;

  // decision of the bit under trial, taken at the edge that ends cmp_clk
  assign decision = second_pass ? !cmp : cmp;
  assign decided = decision ? trim : (trim & ~trial);
  assign code_sum = {1'b0, first_code} + {1'b0, decided} + 6'd1;

  // the imager's reset request passes straight through while ready
  assign amp_rst = !ready || rst_in;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) wake_sync <= 2'b00;
    else wake_sync <= {wake_sync[0], wake};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= Off;
      count <= '0;
      slot <= '0;
      trial <= '0;
      second_pass <= 1'b0;
      first_code <= MidCode;
      pd <= 1'b1;
      search <= 1'b0;
      cmp_clk <= 1'b0;
      swap <= 1'b0;
      trim <= MidCode;
      ready <= 1'b0;
      clip <= 1'b0;
    end else if (!wake_sync[1]) begin
      // power-down or an aborted wake-up, trim held
      state <= Off;
      count <= '0;
      slot <= '0;
      pd <= 1'b1;
      search <= 1'b0;
      cmp_clk <= 1'b0;
      swap <= 1'b0;
      ready <= 1'b0;
    end else begin
      case (state)
        Off: begin
          state <= Settle;
          count <= '0;
          pd <= 1'b0;
          trim <= MidCode;
          clip <= 1'b0;
        end

        Settle: begin
          count <= count + 5'd1;
          if (count == SettleLast) begin
            // the dac's quarter-step cell raises out while a pass runs, so each pass stops a quarter
            // step lower and the residual of the averaged code centres on zero
            state <= Search;
            search <= 1'b1;
            slot <= '0;
            trial <= 5'b10000;
            second_pass <= 1'b0;
            trim <= MidCode;
          end
        end

        // each bit: trial code on slot 0, settling over slots 0 to 3,
        // cmp_clk high through slot 4, decision at the edge that ends it
        Search: begin
          slot <= slot + 3'd1;
          if (slot == StrobeSlot) cmp_clk <= 1'b1;
          if (slot == DecideSlot) begin
            cmp_clk <= 1'b0;
            slot <= '0;
            if (trial != 5'b00001) begin
              trial <= trial >> 1;
              trim <= decided | (trial >> 1);
            end else begin
              if (decided == 5'd0 || decided == 5'd31) clip <= 1'b1;
              if (!second_pass) begin
                first_code <= decided;
                second_pass <= 1'b1;
                swap <= 1'b1;
                trial <= 5'b10000;
                trim <= MidCode;
              end else begin
                state <= Average;
                count <= '0;
                search <= 1'b0;
                swap <= 1'b0;
                trim <= code_sum[5:1];
              end
            end
          end
        end

        Average: begin
          count <= count + 5'd1;
          if (count == AverageLast) begin
            state <= Ready;
            ready <= 1'b1;
          end
        end

        Ready: ;

        default: state <= Off;
      endcase
    end
  end

endmodule
