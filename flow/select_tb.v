// Select decoder testbench
//
// Applies every value of EN and A[2:0] to the select block that the macro BLOCK names, central_select or
// sensor_select, and compares the SEL inputs of its eight frontends with the table in the block's
// netlist, which both blocks share. It prints one line a vector and ends with $fatal on any mismatch.
// Without BLOCK it does not compile.
//
// With the macro RINGS, for sensor_select, it also drives RING_EN and checks the ring pair. F_CTAT and
// F_PTAT must hold still while RING_EN is low through the decoder sweep, must both toggle with F_CTAT the
// faster while it is high, and must both be low as soon as it falls again.
//
//   iverilog -g2012 -DBLOCK=sensor_select -DRINGS flow/select_tb.v flow/sensor_select/sensor_select.v CELLS...

`timescale 1ns / 1ps

module select_tb;
  reg  [2:0] a;
  reg        en;
  wire       v_sensor;
  reg  [7:0] expected;
  wire [7:0] sel;
  integer    vector;
  integer    errors;

`ifdef RINGS
  // The window holds about 24 periods of the slower ring model, so both counts stand far from zero.
  localparam real WINDOW_NS = 500.0;
  reg        ring_en;
  wire       f_ctat, f_ptat;
  integer    ctat_edges, ptat_edges;
  integer    ring_errors;

  `BLOCK dut (.A(a), .EN(en), .V_SENSOR(v_sensor), .RING_EN(ring_en), .F_CTAT(f_ctat), .F_PTAT(f_ptat));

  // count the rising edges of each ring
  always @(posedge f_ctat) ctat_edges = ctat_edges + 1;
  always @(posedge f_ptat) ptat_edges = ptat_edges + 1;
`else
  `BLOCK dut (.A(a), .EN(en), .V_SENSOR(v_sensor));
`endif

  // read each frontend's own SEL pin
  assign sel = {dut.frontend7.SEL, dut.frontend6.SEL, dut.frontend5.SEL, dut.frontend4.SEL,
                dut.frontend3.SEL, dut.frontend2.SEL, dut.frontend1.SEL, dut.frontend0.SEL};

  initial begin
    errors = 0;
`ifdef RINGS
    ring_errors = 0;
    ring_en = 1'b0;
    ctat_edges = 0;
    ptat_edges = 0;
`endif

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

`ifdef RINGS
    // check the rings stayed off through the sweep
    if (ctat_edges != 0 || ptat_edges != 0 || f_ctat !== 1'b0 || f_ptat !== 1'b0) begin
      ring_errors = ring_errors + 1;
      $display("FAIL RING_EN=0 F_CTAT=%b F_PTAT=%b, %0d and %0d rising edges, expected both low", f_ctat,
               f_ptat, ctat_edges, ptat_edges);
    end else begin
      $display("ok   RING_EN=0 F_CTAT=0 F_PTAT=0 through the sweep");
    end

    // run the rings for one window
    ctat_edges = 0;
    ptat_edges = 0;
    ring_en = 1'b1;
    #(WINDOW_NS);
    if (ptat_edges == 0 || ctat_edges <= ptat_edges) begin
      ring_errors = ring_errors + 1;
      $display("FAIL RING_EN=1 F_CTAT %0d and F_PTAT %0d rising edges in %0.0f ns, expected both and F_CTAT more",
               ctat_edges, ptat_edges, WINDOW_NS);
    end else begin
      $display("ok   RING_EN=1 F_CTAT %0d and F_PTAT %0d rising edges in %0.0f ns", ctat_edges, ptat_edges,
               WINDOW_NS);
    end

    // stop the rings
    ring_en = 1'b0;
    #1;
    if (f_ctat !== 1'b0 || f_ptat !== 1'b0) begin
      ring_errors = ring_errors + 1;
      $display("FAIL RING_EN=0 F_CTAT=%b F_PTAT=%b 1 ns after the fall, expected both low", f_ctat, f_ptat);
    end else begin
      $display("ok   RING_EN=0 F_CTAT=0 F_PTAT=0 1 ns after the fall");
    end
`endif

    // report the verdict
    if (errors != 0)
      $fatal(1, "select decoder: %0d of 16 vectors failed", errors);
    $display("select decoder: 16 vectors, 0 failed");
`ifdef RINGS
    if (ring_errors != 0)
      $fatal(1, "ring pair: %0d of 3 checks failed", ring_errors);
    $display("ring pair: 3 checks, 0 failed");
`endif
    $finish;
  end
endmodule
