// Synthesis case testbench: the mapped netlist against the RTL over every input
`timescale 1ns / 1ps
module select_logic_tb;
    reg  [7:0] inputs;
    wire [11:0] want, got;
    integer k, errors;

    select_logic     rtl    (.addr(inputs[2:0]), .en(inputs[3]), .data(inputs[7:4]), .sel(want[7:0]),
                             .parity(want[8]), .any_high(want[9]), .tie_high(want[10]), .tie_low(want[11]));
    select_logic_map mapped (.addr(inputs[2:0]), .en(inputs[3]), .data(inputs[7:4]), .sel(got[7:0]),
                             .parity(got[8]), .any_high(got[9]), .tie_high(got[10]), .tie_low(got[11]));

    initial begin
        errors = 0;
        for (k = 0; k < 256; k = k + 1) begin
            inputs = k;
            #10;
            if (got !== want) begin
                errors = errors + 1;
                $display("MISMATCH inputs %b: rtl %b mapped %b", inputs, want, got);
            end
        end
        $display("RESULT vectors 256 errors %0d", errors);
        $finish;
    end
endmodule
