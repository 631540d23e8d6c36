// Conversion control of the LIMOS single-slope converter.
`timescale 1ns / 1ps

module limos_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       range,     // 1 fast 8 bit, 0 fine 10 bit
  input  logic       cmp,       // asynchronous, rises when the ramp passes the sensor
  output logic       rst_ramp,
  output logic       range_q,
  output logic [9:0] code,
  output logic       done,      // level, set at the end of a conversion, cleared at the next start
  output logic       ovf,
  output logic       udf
);

  localparam int unsigned SETTLE = 32;  // reset clocks before a start is taken, and after a range change

  typedef enum logic [1:0] {IDLE, HOLD, ARM, RUN} state_t;

  state_t     state;
  logic [9:0] count;  // reset clocks while idle or holding, ramp clocks while running
  logic [9:0] full_scale;
  logic       settled;
  logic       powered;  // the power-on count has settled once; cleared by rst_n alone
  logic       moved;    // RANGE moved range_q after the first power-on clock: the first START holds
  logic       cmp_meta;
  logic       cmp_sync;

  assign full_scale = range_q ? 10'd255 : 10'd1023;
  assign settled    = count == 10'(SETTLE - 1);

  // SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cmp_meta <= 1'b0;
      cmp_sync <= 1'b0;
    end else begin
      cmp_meta <= cmp;
      cmp_sync <= cmp_meta;
    end
  end

  // CONTROL
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= IDLE;
      count    <= '0;
      rst_ramp <= 1'b1;
      range_q  <= 1'b0;
      powered  <= 1'b0;
      moved    <= 1'b0;
      code     <= '0;
      done     <= 1'b0;
      ovf      <= 1'b0;
      udf      <= 1'b0;
    end else begin
      case (state)
        // The power-on count after rst_n is the only one before which range_q follows RANGE: the
        // steering switches and the pedestal then settle with the reset, and a first START that keeps
        // the RANGE held at power-up is released after one clock. A move in the first clock leaves
        // SETTLE clocks before the earliest release; a later one leaves fewer, so it marks the first
        // START for the hold. The counts after a conversion keep range_q, or a range change between
        // conversions would escape the hold.
        IDLE: begin
          if (settled) powered <= 1'b1;
          if (start && settled) begin
            if (range == range_q && !moved) state <= ARM;
            else state <= HOLD;
            count   <= '0;
            range_q <= range;
            moved   <= 1'b0;
            code    <= '0;
            done    <= 1'b0;
            ovf     <= 1'b0;
            udf     <= 1'b0;
          end else if (!settled) begin
            count <= count + 10'd1;
            if (!powered) begin
              range_q <= range;
              if (range != range_q && count != '0) moved <= 1'b1;
            end
          end
        end

        // A new range steers the ramp mirror, which moves the pedestal: the reset holds
        // SETTLE more clocks, so that the ramp starts from a settled pedestal. So does a first
        // START after a late move in the power-on count.
        HOLD: begin
          if (settled) state <= ARM;
          else count <= count + 10'd1;
        end

        // Last reset clock: the comparator is checked before the ramp is released,
        // because a level that is already high would never give a crossing.
        ARM: begin
          count <= '0;
          if (cmp_sync) begin
            state <= IDLE;
            done  <= 1'b1;
            udf   <= 1'b1;
          end else begin
            state    <= RUN;
            rst_ramp <= 1'b0;
          end
        end

        RUN: begin
          if (cmp_sync || count == full_scale) begin
            state    <= IDLE;
            count    <= '0;
            rst_ramp <= 1'b1;
            code     <= count;
            ovf      <= !cmp_sync;
            done     <= 1'b1;
          end else begin
            count <= count + 10'd1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
