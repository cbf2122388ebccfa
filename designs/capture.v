// Capture stage for an asynchronous input, built from all six storage functions of the library.
// d passes a two-flop synchroniser into a scan flop, which takes scan_in instead while scan_enable is
// high. A transparent-high latch hands the captured bit to the gate domain, and a transparent-low
// lock-up latch with reset retimes it to the falling clock for the next scan chain.
module capture (
    input  wire clk,
    input  wire rst_n,
    input  wire d,
    input  wire scan_enable,
    input  wire scan_in,
    input  wire gate,
    output wire q,
    output reg  held,
    output reg  scan_out
);

    reg first;
    reg second;
    reg captured;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first  <= 1'b0;
            second <= 1'b0;
        end else begin
            first  <= d;
            second <= first;
        end
    end

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            captured <= 1'b0;
        else
            captured <= scan_enable ? scan_in : second;
    end

    always @(*) begin
        if (gate)
            held = captured;
    end

    always @(*) begin
        if (!rst_n)
            scan_out = 1'b0;
        else if (!clk)
            scan_out = captured;
    end

    assign q = captured;

endmodule
