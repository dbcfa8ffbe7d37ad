module trim_decoder (
  input  logic [4:0] trim,
  output logic [4:0] en_p,
  output logic [4:0] en_n
);

  logic       negative;
  logic [3:0] magnitude;
  logic [4:0] segments;

  // sign and magnitude, -16 saturates to -15
  assign negative  = trim[4];
  assign magnitude = !negative ? trim[3:0]
                   : trim[3:0] == 4'd0 ? 4'd15
                   : 4'd0 - trim[3:0];

  // binary and thermometer segments
  assign segments[0] = magnitude[0];
  assign segments[1] = magnitude[1];
  assign segments[2] = magnitude >= 4'd4;
  assign segments[3] = magnitude >= 4'd8;
  assign segments[4] = magnitude >= 4'd12;

  assign en_p = negative ? 5'b0 : segments;
  assign en_n = negative ? segments : 5'b0;

endmodule
