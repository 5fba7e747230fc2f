`timescale 1ns / 100ps

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    input  logic       bias_ready,
    output logic [4:0] trim,
    output logic       cal_done,
    output logic       cal_error,
    output logic       finished
);
  typedef enum logic [1:0] {
    WAIT,
    ARM,
    SEARCH,
    DONE
  } state_t;

  // clocks in ARM before a replica that never reads above iref is reported
  localparam logic [5:0] ARM_LIMIT = 6'd63;

  state_t     state;
  logic [5:0] count;
  logic [4:0] mask;
  logic [1:0] settle;
  logic       settled;
  logic       retried;
  logic       bias_meta;
  logic       bias_ok;
  logic       comp_sample;
  logic [4:0] decided;
  logic       at_end;

  // bias_ready synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {bias_ok, bias_meta} <= 2'b00;
    else        {bias_ok, bias_meta} <= {bias_meta, bias_ready};

  // the comparator evaluates on the rising edge and its latch holds through the
  // high phase, so comp is only read on the falling edge
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) comp_sample <= 1'b0;
    else        comp_sample <= comp;

  assign finished = state == DONE;

  // replica above reference: the bit under test is too large
  assign decided = comp_sample ? trim & ~mask : trim;
  assign at_end  = decided == 5'd0 || decided == 5'd31;

  // vbn needs about 250 ns after a trim step at slow_hot, so the comparator decides
  // three clocks after the change and comp_sample is used on the fourth
  assign settled = settle == 2'd3;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state     <= WAIT;
      count     <= 6'd0;
      trim      <= 5'd16;
      mask      <= 5'b10000;
      settle    <= 2'd0;
      retried   <= 1'b0;
      cal_done  <= 1'b0;
      cal_error <= 1'b0;
    end else if (state != DONE && !bias_ok) begin
      // supply below the regulation level: start over with a full wait
      state     <= WAIT;
      count     <= 6'd0;
      trim      <= 5'd16;
      mask      <= 5'b10000;
      settle    <= 2'd0;
      retried   <= 1'b0;
      cal_done  <= 1'b0;
      cal_error <= 1'b0;
    end else begin
      case (state)
        WAIT: begin
          count <= count + 6'd1;
          if (count == 6'd7) begin
            state  <= ARM;
            count  <= 6'd0;
            trim   <= 5'd31;
            settle <= 2'd0;
          end
        end

        // hold the top code until the replica is seen above the reference
        // past the limit the range end is reported, but the hold goes on, so a
        // late supply or reference still gets a normal search
        ARM: begin
          if (count != ARM_LIMIT) count <= count + 6'd1;
          if (!settled) settle <= settle + 2'd1;
          else if (comp_sample) begin
            state     <= SEARCH;
            trim      <= 5'b10000;
            mask      <= 5'b10000;
            settle    <= 2'd0;
            cal_done  <= 1'b0;
            cal_error <= 1'b0;
          end else if (count == ARM_LIMIT) begin
            cal_done  <= 1'b1;
            cal_error <= 1'b1;
          end
        end

        SEARCH:
          if (!settled) settle <= settle + 2'd1;
          else begin
            settle <= 2'd0;
            if (!mask[0]) begin
              trim <= decided | (mask >> 1);
              mask <= mask >> 1;
            end else if (at_end && !retried) begin
              retried <= 1'b1;
              trim    <= 5'b10000;
              mask    <= 5'b10000;
            end else begin
              state     <= DONE;
              trim      <= decided;
              cal_done  <= 1'b1;
              cal_error <= at_end;
            end
          end

        default: ;
      endcase
    end
endmodule
