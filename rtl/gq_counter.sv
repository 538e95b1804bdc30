// =============================================================================
// gq_counter.sv    Trim counter over five quench-clock periods
// =============================================================================

`timescale 1ns / 1ps

module gq_counter (
    input  logic        DIVOUT,
    input  logic        QCLK,
    input  logic        RST_N,
    input  logic        START,
    output logic [10:0] COUNT,
    output logic        DONE
);

  // ---------------------------------------------------------------------------
  // Gate in the QCLK domain
  // ---------------------------------------------------------------------------

  logic       gate;
  logic       busy;
  logic [2:0] periods;

  always_ff @(posedge QCLK or negedge RST_N) begin
    if (!RST_N) begin
      gate    <= 1'b0;
      busy    <= 1'b0;
      periods <= 3'd0;
      DONE    <= 1'b0;
    end else if (!busy) begin
      if (START) begin
        gate    <= 1'b1;
        busy    <= 1'b1;
        periods <= 3'd0;
        DONE    <= 1'b0;
      end
    end else if (gate) begin
      periods <= periods + 3'd1;
      if (periods == 3'd4) gate <= 1'b0;
    end else begin
      // one more period lets the DIVOUT side see the gate fall and settle
      periods <= periods + 3'd1;
      if (periods == 3'd5) begin
        busy <= 1'b0;
        DONE <= 1'b1;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Count in the DIVOUT domain
  // ---------------------------------------------------------------------------

  logic gate_meta;
  logic gate_sync;
  logic gate_seen;

  always_ff @(posedge DIVOUT or negedge RST_N) begin
    if (!RST_N) begin
      gate_meta <= 1'b0;
      gate_sync <= 1'b0;
      gate_seen <= 1'b0;
      COUNT     <= 11'd0;
    end else begin
      gate_meta <= gate;
      gate_sync <= gate_meta;
      gate_seen <= gate_sync;
      if (gate_sync) COUNT <= gate_seen ? COUNT + 11'd1 : 11'd1;
    end
  end

endmodule
