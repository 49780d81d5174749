// Pranull zero calibration
`timescale 1ns / 1ps

module pranull_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       mode,
    input  logic       hold,
    input  logic       idle,
    input  logic       comp,
    input  logic [5:0] code_in,
    output logic [5:0] code,
    output logic       done,
    output logic       fault,
    output logic       analog_en,
    output logic       shift_up,
    output logic       shift_down
);

  localparam logic [5:0] MID_CODE = 6'd32;
  localparam logic [5:0] LAST_CODE = 6'd63;
  localparam logic [5:0] LAST_EDGE = 6'd35;
  localparam logic [5:0] HOLD_EDGE = 6'd10;
  localparam logic [5:0] END_CHECK_EDGE = 6'd40;
  localparam logic [1:0] SETTLE_EDGES = 2'd2;

  typedef enum logic [1:0] {
    WAIT,
    DOWN,
    UP,
    APPLY
  } check_phase_t;

  typedef enum logic [1:0] {
    NONE,
    STEP_DOWN,
    STEP_UP
  } request_t;

  logic         en_meta;
  logic         ready;
  logic         calibrate;

  logic         hold_meta;
  logic         hold_sync;
  logic         idle_meta;
  logic         idle_sync;
  logic         held;
  logic         stopping;
  logic         active;

  logic   [5:0] edge_count;
  logic   [5:0] this_edge;
  logic         decision;
  logic   [2:0] trial_bit;
  logic   [5:0] trial;
  logic         zeroed;
  logic         end_check;

  check_phase_t phase;
  logic   [1:0] settle_count;
  logic         above_down;
  request_t     request;
  request_t     last_request;
  request_t     pending;
  logic         rezero;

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

  // Synchronise hold and idle to falling edges
  always_ff @(negedge clk or negedge ready) begin
    if (!ready) begin
      hold_meta <= 1'b0;
      hold_sync <= 1'b0;
      idle_meta <= 1'b0;
      idle_sync <= 1'b0;
    end else begin
      hold_meta <= hold;
      hold_sync <= hold_meta;
      idle_meta <= idle;
      idle_sync <= idle_meta;
    end
  end

  // Power the analog down on a falling edge that takes no decision
  // The comparator forces its output low while it is off, so the edge that
  // lowers the enable drops its decision and none is used until the
  // restarted schedule reaches its first decision edge.
  assign stopping  = hold_sync && !held;
  assign active    = !held && !stopping;
  assign analog_en = en && !held;

  always_ff @(negedge clk or negedge ready) begin
    if (!ready) held <= 1'b0;
    else held <= hold_sync;
  end

  // Count rising edges since en or since the analog restarted
  // A falling edge follows rising edge edge_count + 1.
  assign this_edge = edge_count + 6'd1;

  always_ff @(negedge clk or negedge ready) begin
    if (!ready) edge_count <= 6'd1;
    else if (held || stopping) edge_count <= 6'd0;
    else if (edge_count != END_CHECK_EDGE) edge_count <= this_edge;
  end

  // Map search edges to bits
  always_comb begin
    decision  = calibrate && !zeroed && active;
    trial_bit = 3'd0;
    case (this_edge)
      6'd10:   trial_bit = 3'd5;
      6'd15:   trial_bit = 3'd4;
      6'd20:   trial_bit = 3'd3;
      6'd25:   trial_bit = 3'd2;
      6'd30:   trial_bit = 3'd1;
      LAST_EDGE: trial_bit = 3'd0;
      default: decision = 1'b0;
    endcase
  end

  // Next trial code
  // comp high means the output, moved down by the half step, is above mid-rail.
  always_comb begin
    trial = code;
    if (comp) trial[trial_bit] = 1'b0;
    if (trial_bit != 3'd0) trial[trial_bit-3'd1] = 1'b1;
  end

  // Re-zero runs after done in mode 1 while idle is high
  assign rezero = calibrate && zeroed && done && !end_check && idle_sync && active;

  // Classify a finished check
  always_comb begin
    if (above_down && comp) request = STEP_DOWN;
    else if (!above_down && !comp) request = STEP_UP;
    else request = NONE;
  end

  // Search, end check and re-zero on falling edges
  // comp was latched by the comparator on the rising edge before, so it is
  // stable here.
  always_ff @(negedge clk or negedge ready) begin
    if (!ready) begin
      code         <= MID_CODE;
      done         <= 1'b0;
      fault        <= 1'b0;
      zeroed       <= 1'b0;
      end_check    <= 1'b0;
      shift_up     <= 1'b0;
      shift_down   <= 1'b0;
      phase        <= WAIT;
      settle_count <= 2'd0;
      above_down   <= 1'b0;
      last_request <= NONE;
      pending      <= NONE;
    end else begin
      if (!calibrate) code <= code_in;

      // Drop any check in progress unless the re-zero runs
      if (!rezero) begin
        phase        <= WAIT;
        settle_count <= 2'd0;
        last_request <= NONE;
        pending      <= NONE;
      end

      if (!active) begin
        // Drop any decision while the analog is off
        done       <= 1'b0;
        end_check  <= 1'b0;
        shift_up   <= 1'b0;
        shift_down <= 1'b0;
        if (calibrate && !zeroed) code <= MID_CODE;
      end else if (!calibrate) begin
        if (this_edge == HOLD_EDGE) done <= 1'b1;
      end else if (!zeroed) begin
        // Search with the output moved down by half a step
        shift_down <= 1'b1;
        if (decision) begin
          code <= trial;
          if (trial_bit == 3'd0) begin
            done       <= 1'b1;
            zeroed     <= 1'b1;
            end_check  <= (trial == 6'd0) || (trial == LAST_CODE);
            shift_down <= (trial == 6'd0);
            shift_up   <= (trial == LAST_CODE);
          end
        end
      end else if (end_check) begin
        // Decide once more at the end code with the shift away from the range
        if (this_edge == END_CHECK_EDGE) begin
          fault      <= (code == 6'd0) ? comp : !comp;
          end_check  <= 1'b0;
          shift_up   <= 1'b0;
          shift_down <= 1'b0;
        end
      end else if (!done) begin
        if (this_edge == HOLD_EDGE) done <= 1'b1;
      end else if (!rezero) begin
        shift_up   <= 1'b0;
        shift_down <= 1'b0;
      end else begin
        case (phase)
          WAIT: begin
            // Move the output down and let it settle
            shift_up   <= 1'b0;
            shift_down <= 1'b1;
            if (settle_count == 2'd0) phase <= DOWN;
            else settle_count <= settle_count - 2'd1;
          end
          DOWN: begin
            above_down <= comp;
            shift_down <= 1'b0;
            shift_up   <= 1'b1;
            phase      <= UP;
          end
          UP: begin
            // Step only when two checks in a row ask for the same step
            shift_up   <= 1'b0;
            shift_down <= 1'b1;
            if (request != NONE && request == last_request) begin
              pending      <= request;
              phase        <= APPLY;
              settle_count <= 2'd1;
            end else begin
              last_request <= request;
              phase        <= DOWN;
            end
          end
          default: begin
            // Apply the step two edges after its check ended
            // idle and hold reach this logic through two flops, so a check
            // that either of them interrupted is dropped here, before it
            // moves the code.
            if (settle_count != 2'd0) settle_count <= settle_count - 2'd1;
            else begin
              if (pending == STEP_DOWN) begin
                if (code == 6'd0) fault <= 1'b1;
                else code <= code - 6'd1;
              end else begin
                if (code == LAST_CODE) fault <= 1'b1;
                else code <= code + 6'd1;
              end
              pending      <= NONE;
              last_request <= NONE;
              phase        <= WAIT;
              settle_count <= SETTLE_EDGES - 2'd1;
            end
          end
        endcase
      end
    end
  end

endmodule
