`timescale 1ns / 100ps

module arrow_taper_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] gain,
    input  logic       comp,
    input  logic       bias_ready,
    output logic [4:0] trim,
    output logic [5:0] code,
    output logic       cal_done,
    output logic       cal_error
);
  logic       rst_sync_n;
  logic [3:0] gain_word;
  logic [5:0] rom_code;
  logic       cal_finished;

  reset_sync u_reset (
      .clk       (clk),
      .rst_n     (rst_n),
      .rst_sync_n(rst_sync_n)
  );

  // gain word and code registers
  // code 0 is held until the calibration is finished, because a code change kicks
  // vbn for about 50 ns and the comparator decides on the same edge; this includes
  // the expired top-code hold, where a kicked read would start a false search
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      gain_word <= 4'd0;
      code      <= 6'd0;
    end else begin
      gain_word <= gain;
      code      <= cal_finished ? rom_code : 6'd0;
    end

  gain_rom u_rom (
      .word(gain_word),
      .code(rom_code)
  );

  cal_sar u_cal (
      .clk       (clk),
      .rst_n     (rst_sync_n),
      .comp      (comp),
      .bias_ready(bias_ready),
      .trim      (trim),
      .cal_done  (cal_done),
      .cal_error (cal_error),
      .finished  (cal_finished)
  );
endmodule
