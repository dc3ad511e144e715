// Synthesis case: a select decoder with parity and constant outputs
module select_logic (
    input  wire [2:0] addr,
    input  wire       en,
    input  wire [3:0] data,
    output wire [7:0] sel,
    output wire       parity,
    output wire       any_high,
    output wire       tie_high,
    output wire       tie_low
);
    assign sel      = en ? (8'b1 << addr) : 8'b0;
    assign parity   = ^data;
    assign any_high = |data & en;
    assign tie_high = 1'b1;
    assign tie_low  = 1'b0;
endmodule
