// Pranull zero calibration
`timescale 1ns / 1ps

module pranull_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       mode,
    input  logic       comp,
    input  logic [5:0] code_in,
    output logic [5:0] code,
    output logic       done
);

  localparam logic [5:0] MID_CODE = 6'd32;
  localparam logic [5:0] LAST_EDGE = 6'd35;
  localparam logic [5:0] HOLD_EDGE = 6'd10;

  logic       en_meta;
  logic       ready;
  logic       calibrate;
  logic [5:0] edge_count;
  logic [5:0] this_edge;
  logic       decision;
  logic [2:0] trial_bit;

  // Synchronise the release of en to rising edges
  // en clears these flops at once. ready rises on the second rising edge
  // after en and is the reset of the falling-edge logic, so that logic
  // leaves reset half a clock before it first acts.
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      en_meta   <= 1'b0;
      ready     <= 1'b0;
      calibrate <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      ready   <= en_meta;
      if (!en_meta) calibrate <= mode;
    end
  end

  // Count rising edges since en
  // A falling edge follows rising edge edge_count + 1.
  assign this_edge = edge_count + 6'd1;

  always_ff @(negedge clk or negedge ready) begin
    if (!ready) edge_count <= 6'd1;
    else if (edge_count != LAST_EDGE) edge_count <= this_edge;
  end

  // Map decision edges to bits
  always_comb begin
    decision  = calibrate;
    trial_bit = 3'd0;
    case (this_edge)
      6'd10:   trial_bit = 3'd5;
      6'd15:   trial_bit = 3'd4;
      6'd20:   trial_bit = 3'd3;
      6'd25:   trial_bit = 3'd2;
      6'd30:   trial_bit = 3'd1;
      6'd35:   trial_bit = 3'd0;
      default: decision = 1'b0;
    endcase
  end

  // Search on falling edges
  // comp was latched by the comparator on the rising edge before, so it is
  // stable here. comp high means the output is above mid-rail and the trial
  // code is too high.
  always_ff @(negedge clk or negedge ready) begin
    if (!ready) begin
      code <= MID_CODE;
      done <= 1'b0;
    end else if (!calibrate) begin
      code <= code_in;
      if (this_edge == HOLD_EDGE) done <= 1'b1;
    end else if (decision && !done) begin
      if (comp) code[trial_bit] <= 1'b0;
      if (trial_bit != 3'd0) code[trial_bit-3'd1] <= 1'b1;
      else done <= 1'b1;
    end
  end

endmodule
