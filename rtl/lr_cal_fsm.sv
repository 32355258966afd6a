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
    GAP    = 3'd3,
    START  = 3'd4,
    SEARCH = 3'd5,
    FINISH = 3'd6,
    DONE   = 3'd7
  } phase_t;

  phase_t phase;
  logic   first_ok;
  logic   good;
  logic   last_code;

  // canary_q low means the stored 0 was read back
  assign good      = ~canary_q;
  assign last_code = &rm;

  // Every output is a flop, so nothing downstream sees a decode glitch.
  // RM moves on the edge that captures the next read. The bank's enables
  // settle long before the replica wordline rises, so that read already
  // runs at the new code. RM stays at 15 through the canary write, and the
  // edge after the write asks for no access: at the slow corners a write at
  // RM 15 ends after that edge, and the control starts no access on it.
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
          phase  <= GAP;
          cal_ce <= 1'b0;
          cal_we <= 1'b0;
        end

        GAP: begin
          phase  <= START;
          cal_ce <= 1'b1;
        end

        START: begin
          phase <= SEARCH;
          rm    <= 4'd0;
        end

        // One read per code. A good read is repeated once at the same code,
        // so a code passes on two good reads in a row.
        SEARCH: begin
          if (good && first_ok) begin
            phase  <= FINISH;
            cal_ce <= 1'b0;
            if (!last_code)
              rm <= rm + 4'd1;
          end else if (good) begin
            first_ok <= 1'b1;
          end else if (last_code) begin
            phase    <= FINISH;
            cal_ce   <= 1'b0;
            cal_fail <= 1'b1;
          end else begin
            first_ok <= 1'b0;
            rm       <= rm + 4'd1;
          end
        end

        // The held code is final one edge before READY closes the trim latches.
        FINISH: begin
          phase <= DONE;
          cal   <= 1'b0;
          ready <= 1'b1;
        end

        DONE: begin
        end

        default: begin
          phase <= IDLE;
        end
      endcase
    end
  end

endmodule
