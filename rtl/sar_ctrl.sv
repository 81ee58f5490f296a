// =============================================================================
// sar_ctrl.sv  SAR sequencer, trim search and output registers
// =============================================================================
`timescale 1ns/1ps

module sar_ctrl (
  input  logic       clk, rst_n, cmp,
  output logic       sample, cal, cmp_clk,
  output logic [8:0] dac_p_hi, dac_p_lo, dac_n_hi, dac_n_lo,
  output logic [9:0] data,
  output logic       done, cal_done,
  output logic [5:0] trim);

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------
  localparam logic [3:0] LAST_VOTE   = 4'd4;    // fifth comparison of a trim bit
  localparam logic [3:0] FIRST_CMP   = 4'd3;    // MSB decision cycle
  localparam logic [3:0] FIRST_STORE = 4'd4;    // first cycle that stores a decision
  localparam logic [3:0] LAST_CMP    = 4'd12;   // LSB decision cycle
  localparam logic [3:0] OUTPUT      = 4'd13;   // data load and done
  localparam logic [2:0] TRIM_MSB    = 3'd5;

  // ---------------------------------------------------------------------------
  // Reset synchroniser
  // ---------------------------------------------------------------------------
  logic [1:0] reset_sync;
  logic       core_rst_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign core_rst_n = reset_sync[1];

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------
  // The count register holds the vote number while calibrating and the
  // conversion cycle afterwards. SAR bit 0 is never stored, because the last
  // decision goes from cmp straight into data.
  logic [3:0] count;
  logic [2:0] position;
  logic [1:0] ones;
  logic [9:1] sar;
  logic [5:0] trim_word;
  logic [8:0] switched_n;
  logic       converting;
  logic       cmp_en;

  logic [3:0] next_cycle;
  logic       keep;

  assign next_cycle = (count == OUTPUT) ? 4'd0 : count + 4'd1;

  // majority of five, with ones saturating at 3
  assign keep = ones[1] & (ones[0] | cmp);

  always_ff @(posedge clk or negedge core_rst_n)
    if (!core_rst_n) begin
      count      <= 4'd0;
      position   <= TRIM_MSB;
      ones       <= 2'd0;
      sar        <= 9'b1_0000_0000;
      trim_word  <= 6'd32;
      switched_n <= 9'd0;
      converting <= 1'b0;
      cmp_en     <= 1'b0;
      sample     <= 1'b0;
      cal_done   <= 1'b0;
      done       <= 1'b0;
      data       <= 10'd0;
    end else if (!cal_done) begin

      // trim search, one comparison a cycle
      cmp_en <= 1'b1;
      if (cmp_en) begin
        if (count == LAST_VOTE) begin
          count <= 4'd0;
          ones  <= 2'd0;
          for (int i = 0; i <= 5; i++)
            if (position == i) begin
              sar[4 + i] <= keep;
              if (i > 0) sar[3 + i] <= 1'b1;
            end
          if (position != 3'd0) begin
            position <= position - 3'd1;
          end else begin
            trim_word <= {sar[9:5], keep};
            sar       <= 9'd0;
            cal_done  <= 1'b1;
            cmp_en    <= 1'b0;
            sample    <= 1'b1;
          end
        end else begin
          count <= count + 4'd1;
          if (cmp && ones != 2'd3) ones <= ones + 2'd1;
        end
      end

    end else begin

      // conversion, 14 cycles
      converting <= 1'b1;
      count      <= next_cycle;
      sample     <= next_cycle < FIRST_CMP;
      cmp_en     <= next_cycle >= FIRST_CMP && next_cycle <= LAST_CMP;
      done       <= next_cycle == OUTPUT;

      for (int i = 1; i <= 9; i++)
        if (next_cycle == FIRST_STORE + 4'(9 - i)) begin
          sar[i]            <= cmp;
          switched_n[i - 1] <= !cmp;
        end

      if (next_cycle == OUTPUT) begin
        data       <= {sar, cmp};
        sar        <= 9'd0;
        switched_n <= 9'd0;
      end

    end

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------
  // cmp_en moves only while clk is high, so the gate cannot glitch
  assign cmp_clk = !clk && cmp_en;

  assign cal = !cal_done;

  // SAR bits stay 0 until decided, so they drive the P side directly. The
  // gate opens one cycle after cal_done, once the search word has been
  // cleared, and only one of its inputs moves at any edge.
  assign dac_p_hi = sar & {9{converting}};
  assign dac_n_lo = ~dac_p_hi;
  assign dac_n_hi = switched_n;
  assign dac_p_lo = ~switched_n;

  // The mux can glitch at the edge that ends calibration, when the
  // comparator is idle for the three track cycles.
  assign trim = cal_done ? trim_word : sar[9:4];

endmodule
