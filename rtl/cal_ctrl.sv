// ------------------------------------------------------------------------------------------
// cal_ctrl.sv  start-up offset calibration and soft-start sequencer
// ------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module cal_ctrl #(
    parameter int WAIT_CYCLES  = 16,
    parameter int BIT_CYCLES   = 8,
    parameter int READY_CYCLES = 64
) (
    input  logic       clk,
    input  logic       en,
    input  logic       por_n,
    input  logic       loss,
    input  logic       dec,
    output logic       hold,
    output logic       cal,
    output logic       preset,
    output logic [4:0] trim,
    output logic       ss_go,
    output logic       ready
);

  typedef enum logic [2:0] {
    WAIT,
    SEARCH,
    RELEASE,
    SOFT_START,
    DONE
  } state_t;

  // Enable synchroniser: asserts reset at once, releases it on the clock. EN low, the
  // power-on reset and a lost clock each restart the whole sequence: after a clock loss
  // VBOOT and the flying capacitors are in no known state, and only the wait, calibration
  // and soft-start are shown safe from there.
  logic [1:0] en_sync;
  logic       run_n;
  logic       enable;

  assign enable = en & por_n & ~loss;

  always_ff @(posedge clk or negedge enable) begin
    if (!enable) en_sync <= 2'b00;
    else en_sync <= {en_sync[0], 1'b1};
  end

  assign run_n = en_sync[1];

  // Sequencer
  state_t       state;
  logic   [6:0] count;
  logic   [2:0] bit_index;

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      state     <= WAIT;
      count     <= '0;
      bit_index <= 3'd4;
      trim      <= 5'b10000;
      hold      <= 1'b1;
      cal       <= 1'b1;
      preset    <= 1'b0;
      ss_go     <= 1'b0;
      ready     <= 1'b0;
    end else begin
      count  <= count + 7'd1;
      preset <= 1'b0;

      case (state)
        WAIT:
          if (count == 7'(WAIT_CYCLES - 1)) begin
            state  <= SEARCH;
            count  <= '0;
            preset <= 1'b1;
          end

        // The trial bit is already set; the comparator output is read on the last clock
        // of each bit. dec high means the trimmed offset is still negative: keep the bit.
        // preset marks the first clock of each bit, when COMP is parked at the decision
        // inverter's threshold, so no bit starts from the rail of the last decision.
        SEARCH:
          if (count == 7'(BIT_CYCLES - 1)) begin
            count <= '0;
            if (!dec) trim[bit_index] <= 1'b0;
            if (bit_index == 3'd0) begin
              state <= RELEASE;
              cal   <= 1'b0;
            end else begin
              trim[bit_index-3'd1] <= 1'b1;
              bit_index            <= bit_index - 3'd1;
              preset               <= 1'b1;
            end
          end

        RELEASE: begin
          state <= SOFT_START;
          count <= '0;
          hold  <= 1'b0;
          ss_go <= 1'b1;
        end

        SOFT_START:
          if (count == 7'(READY_CYCLES - 1)) begin
            state <= DONE;
            ready <= 1'b1;
          end

        DONE: count <= count;

        // unused codes: back to the start, outputs as in reset
        default: begin
          state     <= WAIT;
          count     <= '0;
          bit_index <= 3'd4;
          trim      <= 5'b10000;
          hold      <= 1'b1;
          cal       <= 1'b1;
          ss_go     <= 1'b0;
          ready     <= 1'b0;
        end
      endcase
    end
  end

endmodule
