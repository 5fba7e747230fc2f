`timescale 1ns / 100ps

module gain_rom (
    input  logic [3:0] word,
    output logic [5:0] code
);
  // Gain follows the tail difference of 10 + 2*code units. Words sit 16/15 dB apart
  // below 136 units at word 15, each at the nearest code, except word 0, which is
  // rounded down (20 units, not 22) to keep 16 dB of range.
  always_comb
    case (word)
      4'd0:    code = 6'd5;
      4'd1:    code = 6'd7;
      4'd2:    code = 6'd9;
      4'd3:    code = 6'd11;
      4'd4:    code = 6'd13;
      4'd5:    code = 6'd15;
      4'd6:    code = 6'd18;
      4'd7:    code = 6'd20;
      4'd8:    code = 6'd24;
      4'd9:    code = 6'd28;
      4'd10:   code = 6'd32;
      4'd11:   code = 6'd37;
      4'd12:   code = 6'd42;
      4'd13:   code = 6'd48;
      4'd14:   code = 6'd55;
      4'd15:   code = 6'd63;
      default: code = 6'bx;
    endcase
endmodule
