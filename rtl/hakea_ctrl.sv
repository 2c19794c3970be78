// Input registers, access request and power sequencer of the hakea-retain macro.
`timescale 1ns / 1ps

module hakea_ctrl #(
    parameter int WAKE_CYCLES  = 3,  // after reset, once the reset synchronizer has released
    parameter int REARM_CYCLES = 5   // generator re-enabled without a reset (abort paths)
) (
    input  logic       clk,
    input  logic       porb,         // vddp good, low = reset
    input  logic       cen,
    input  logic       wen,
    input  logic [4:0] addr,
    input  logic [7:0] din,
    input  logic       sleep,
    output logic [4:0] addr_q,
    output logic       rd,
    output logic       wr,
    output logic [7:0] din_q,
    output logic       gen_en,
    output logic       clamp,
    output logic       gate,
    output logic       ready_core
);

  typedef enum logic [2:0] {
    WAKE   = 3'd0,
    ACTIVE = 3'd1,
    DRAIN  = 3'd2,
    PARK   = 3'd3,
    GATED  = 3'd4,
    REARM  = 3'd5
  } state_t;

  // RESET SYNCHRONIZER
  logic [1:0] reset_sync;
  logic       rst_n;

  always_ff @(posedge clk or negedge porb) begin
    if (!porb) reset_sync <= 2'b00;
    else       reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_n = reset_sync[1];

  // SLEEP SYNCHRONIZER
  logic [1:0] sleep_sync;
  logic       sleep_s;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sleep_sync <= 2'b00;
    else        sleep_sync <= {sleep_sync[0], sleep};
  end

  assign sleep_s = sleep_sync[1];

  // SEQUENCER
  state_t     state, state_next;
  logic [2:0] count, count_next;

  always_comb begin
    state_next = state;
    count_next = count;
    case (state)
      WAKE, REARM: begin
        if (count == 3'd0) state_next = ACTIVE;
        else               count_next = count - 3'd1;
      end
      ACTIVE: if (sleep_s) state_next = DRAIN;
      DRAIN: begin
        if (sleep_s) begin
          state_next = PARK;
        end else begin
          state_next = ACTIVE;
        end
      end
      PARK: begin
        if (sleep_s) begin
          state_next = GATED;
        end else begin
          state_next = REARM;
          count_next = 3'(REARM_CYCLES - 1);
        end
      end
      GATED: begin
        // SLEEP withdrawn as GATE rose, too soon for RET to set: no reset will come, so wake from here.
        // Once RET has set, PORB resets the logic whatever this path has done.
        if (!sleep_s) begin
          state_next = REARM;
          count_next = 3'(REARM_CYCLES - 1);
        end
      end
      default: begin
        state_next = WAKE;
        count_next = 3'(WAKE_CYCLES - 1);
      end
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= WAKE;
      count <= 3'(WAKE_CYCLES - 1);
    end else begin
      state <= state_next;
      count <= count_next;
    end
  end

  // OUTPUTS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gen_en     <= 1'b1;
      clamp      <= 1'b1;
      gate       <= 1'b0;
      ready_core <= 1'b0;
    end else begin
      gen_en     <= state_next != PARK && state_next != GATED;
      clamp      <= !(state_next == ACTIVE || state_next == DRAIN);
      gate       <= state_next == GATED;
      ready_core <= state_next == ACTIVE;
    end
  end

  // INPUT REGISTERS
  logic accept;

  assign accept = cen && ready_core;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rd <= 1'b0;
      wr <= 1'b0;
    end else begin
      rd <= accept && !wen;
      wr <= accept && wen;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      addr_q <= '0;
      din_q  <= '0;
    end else if (accept) begin
      addr_q <= addr;
      din_q  <= din;
    end
  end

endmodule
