`timescale 1ns / 1ps

module print_rom_tb;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] gain = 4'd0;
  logic [4:0] trim;
  logic [5:0] code;
  logic       cal_done;
  logic       cal_error;

  arrow_taper_logic dut (
      .clk       (clk),
      .rst_n     (rst_n),
      .gain      (gain),
      .comp      (1'b1),
      .bias_ready(1'b1),
      .trim      (trim),
      .code      (code),
      .cal_done  (cal_done),
      .cal_error (cal_error)
  );

  always #50 clk = ~clk;

  // the code follows the word only after calibration, which comp = 1 ends at trim 0
  // each word then passes the gain register and the code register
  initial begin
    #120 rst_n = 1'b1;
    for (int clocks = 0; clocks < 200 && !cal_done; clocks++) @(posedge clk);
    repeat (3) @(posedge clk);
    for (int word = 0; word < 16; word++) begin
      @(negedge clk) gain = word[3:0];
      repeat (3) @(posedge clk);
      #1 $display("rom %0d %0d", word, code);
    end
    $display("rom end");
    $finish;
  end
endmodule
