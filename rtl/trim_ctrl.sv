// Trim control of IREF100N. While TRIM_EN and RST_N are high the comparator is
// powered, the trim output is steered to it and, after four settling clocks, a
// successive-approximation search decides one code bit per clock, MSB first.
// Each bit is auto-zeroed in the first half of its clock and the comparator is
// sampled by the SAR register at the rising edge that ends it. Otherwise the
// code in use is the fuse word with its MSB inverted, so blank fuses give 32.

`timescale 1ns / 1ps

module trim_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_en,
    input  logic [5:0] fuse,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       cmp_en,
    output logic       az,
    output logic       rnd,
    output logic       done
);

  localparam logic [5:0] CENTRE = 6'b100000;
  localparam int WAIT_CLOCKS = 4;

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    SEARCH,
    FINISHED
  } state_t;

  state_t     state;
  logic [1:0] trim_sync;
  logic [1:0] wait_count;
  logic [2:0] bit_index;
  logic [5:0] sar;
  logic       phase_rise;
  logic       phase_fall;

  // trim enable synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) trim_sync <= 2'b00;
    else trim_sync <= {trim_sync[0], trim_en};
  end

  // search sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      wait_count <= '0;
      bit_index  <= 3'd5;
      sar        <= CENTRE;
    end else if (!trim_sync[1]) begin
      state      <= IDLE;
      wait_count <= '0;
      bit_index  <= 3'd5;
      sar        <= CENTRE;
    end else begin
      case (state)
        IDLE: begin
          state      <= SETTLE;
          wait_count <= '0;
          bit_index  <= 3'd5;
          sar        <= CENTRE;
        end

        SETTLE: begin
          wait_count <= wait_count + 2'd1;
          if (wait_count == 2'(WAIT_CLOCKS - 1)) state <= SEARCH;
        end

        // The comparator says the trim current is above the forced one: clear the trial bit.
        SEARCH: begin
          if (cmp) sar[bit_index] <= 1'b0;
          if (bit_index == 3'd0) begin
            state <= FINISHED;
          end else begin
            sar[bit_index-3'd1] <= 1'b1;
            bit_index <= bit_index - 3'd1;
          end
        end

        default: state <= FINISHED;
      endcase
    end
  end

  // half-clock phase for auto-zero
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) phase_rise <= 1'b0;
    else phase_rise <= ~phase_rise;
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) phase_fall <= 1'b0;
    else phase_fall <= phase_rise;
  end

  // outputs
  // TRIM_EN gates the comparator controls as it arrives, not through the synchroniser: in use the
  // clock is stopped and the state register powers up in any state, which must not turn the
  // comparator on or steer the trim output away from IOUT.
  assign cmp_en = trim_en && ((state == SETTLE) || (state == SEARCH));
  assign rnd    = cmp_en;
  assign az     = cmp_en && (state == SEARCH) && (phase_rise != phase_fall);
  assign done   = trim_en && (state == FINISHED);
  // fuse code in use also while the clock is stopped
  assign code   = (state == IDLE || !trim_en) ? (fuse ^ CENTRE) : sar;

endmodule
