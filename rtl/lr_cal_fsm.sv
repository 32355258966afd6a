// =============================================================================
//  lr_cal_fsm.sv                 replica timer calibration sequencer
// =============================================================================

module lr_cal_fsm (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       canary_q,
  output logic       cal,
  output logic       cal_ce,
  output logic       cal_we,
  output logic [3:0] rm,
  output logic       ready,
  output logic       cal_fail
);

  typedef enum logic [2:0] {
    IDLE   = 3'd0,
    SETTLE = 3'd1,
    WRITE  = 3'd2,
    WAIT   = 3'd3,
    READ1  = 3'd4,
    READ2  = 3'd5,
    CHECK  = 3'd6,
    DONE   = 3'd7
  } phase_t;

  phase_t phase;
  logic   first_ok;
  logic   pass;
  logic   last_code;

  // canary_q low means the stored 0 was read back
  assign pass      = first_ok & ~canary_q;
  assign last_code = &rm;

  // Every output is a flop, so nothing downstream sees a decode glitch.
  // RM moves only on the edges after WAIT and CHECK, when no access was captured.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase    <= IDLE;
      first_ok <= 1'b0;
      cal      <= 1'b1;
      cal_ce   <= 1'b0;
      cal_we   <= 1'b0;
      rm       <= 4'd15;
      ready    <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      case (phase)
        IDLE: begin
          phase <= SETTLE;
        end

        SETTLE: begin
          phase  <= WRITE;
          cal_ce <= 1'b1;
          cal_we <= 1'b1;
        end

        WRITE: begin
          phase  <= WAIT;
          cal_ce <= 1'b0;
          cal_we <= 1'b0;
        end

        WAIT: begin
          phase  <= READ1;
          cal_ce <= 1'b1;
          rm     <= 4'd0;
        end

        READ1: begin
          phase <= READ2;
        end

        READ2: begin
          phase    <= CHECK;
          cal_ce   <= 1'b0;
          first_ok <= ~canary_q;
        end

        CHECK: begin
          // a pass adds the guard code, and a fail steps on, both capped at 15
          if (!last_code)
            rm <= rm + 4'd1;
          if (pass || last_code) begin
            phase    <= DONE;
            cal      <= 1'b0;
            ready    <= 1'b1;
            cal_fail <= ~pass;
          end else begin
            phase  <= READ1;
            cal_ce <= 1'b1;
          end
        end

        DONE: begin
        end
      endcase
    end
  end

endmodule
