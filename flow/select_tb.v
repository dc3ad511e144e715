// Select decoder testbench
//
// Applies every value of EN and A[2:0] to the select block that the macro BLOCK names, central_select or
// sensor_select, and compares the SEL inputs of its eight frontends with the table in the block's
// netlist, which both blocks share. It prints one line a vector and ends with $fatal on any mismatch.
// Without BLOCK it does not compile.
//
//   iverilog -g2012 -DBLOCK=sensor_select flow/select_tb.v flow/sensor_select/sensor_select.v CELLS...

`timescale 1ns / 1ps

module select_tb;
  reg  [2:0] a;
  reg        en;
  wire       v_sensor;
  reg  [7:0] expected;
  wire [7:0] sel;
  integer    vector;
  integer    errors;

  `BLOCK dut (.A(a), .EN(en), .V_SENSOR(v_sensor));

  // read each frontend's own SEL pin
  assign sel = {dut.frontend7.SEL, dut.frontend6.SEL, dut.frontend5.SEL, dut.frontend4.SEL,
                dut.frontend3.SEL, dut.frontend2.SEL, dut.frontend1.SEL, dut.frontend0.SEL};

  initial begin
    errors = 0;

    // sweep every input
    for (vector = 0; vector < 16; vector = vector + 1) begin
      {en, a} = vector[3:0];
      #10;
      expected = en ? (8'b1 << a) : 8'b0;
      if (sel !== expected) begin
        errors = errors + 1;
        $display("FAIL EN=%b A=%b SEL=%b expected %b", en, a, sel, expected);
      end else begin
        $display("ok   EN=%b A=%b SEL=%b", en, a, sel);
      end
    end

    // report the verdict
    if (errors != 0)
      $fatal(1, "select decoder: %0d of 16 vectors failed", errors);
    $display("select decoder: 16 vectors, 0 failed");
    $finish;
  end
endmodule
