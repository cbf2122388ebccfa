// Two-flop synchroniser that brings the asynchronous input d into the clk domain.
// The first flop may go metastable when d changes near a clock edge, and the second
// gives it a full clock period to resolve before q is used.
// rst_n clears both flops at once, without waiting for the clock.
module sync2 (
    input  wire clk,
    input  wire rst_n,
    input  wire d,
    output wire q
);

    reg first;
    reg second;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first  <= 1'b0;
            second <= 1'b0;
        end else begin
            first  <= d;
            second <= first;
        end
    end

    assign q = second;

endmodule
