`timescale 1ns / 1ps

module trim_decoder_tb;

  logic [4:0] trim;
  wire  [4:0] en_p;
  wire  [4:0] en_n;
  int failures = 0;

  trim_decoder dut (.trim(trim), .en_p(en_p), .en_n(en_n));

  // reference: segment weights 1 2 4 4 4, binary low bits, thermometer above
  function automatic logic [9:0] reference(input int code);
    int units;
    logic [4:0] segments;
    units = code < 0 ? -code : code;
    if (units > 15)
      units = 15;
    segments[0] = units % 2;
    segments[1] = (units / 2) % 2;
    for (int index = 2; index < 5; index++)
      segments[index] = units >= 4 * (index - 1);
    if (code > 0)
      return {segments, 5'b0};
    else if (code < 0)
      return {5'b0, segments};
    else
      return 10'b0;
  endfunction

  function automatic int weight(input logic [4:0] segments);
    return segments[0] + 2 * segments[1] + 4 * (segments[2] + segments[3] + segments[4]);
  endfunction

  task automatic check(input int code, input string what);
    logic [9:0] expected;
    logic [9:0] outputs;
    int units;
    expected = reference(code);
    // Icarus 13 reports $isunknown true for this concatenation of nets when used directly here, so copy it first.
    outputs = {en_p, en_n};
    units = code < -15 ? 15 : (code < 0 ? -code : code);
    if ($isunknown(outputs)) begin
      $display("FAIL %s code %0d: unknown output en_p=%b en_n=%b", what, code, en_p, en_n);
      failures++;
    end else if (outputs !== expected) begin
      $display("FAIL %s code %0d: en_p=%b en_n=%b, expected %b %b", what, code, en_p, en_n,
               expected[9:5], expected[4:0]);
      failures++;
    end else if ((en_p & en_n) != 0 || weight(en_p | en_n) != units) begin
      $display("FAIL %s code %0d: en_p=%b en_n=%b steer %0d units", what, code, en_p, en_n,
               weight(en_p | en_n));
      failures++;
    end
  endtask

  initial begin
    // power-up: pins tied low from time zero, no reset
    trim = 5'b00000;
    #5 check(0, "power-up");

    for (int code = -16; code < 16; code++) begin
      trim = code[4:0];
      #5 check(code, "sweep");
    end

    // descending order, so every output also falls
    for (int code = 15; code >= -16; code--) begin
      trim = code[4:0];
      #5 check(code, "reverse");
    end

    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "%0d checks failed", failures);
    $finish;
  end

endmodule
