// Transparent-high latch that passes d to q while gate is high.
// When gate falls, q keeps the value d had at that moment until gate rises again.
module latch (
    input  wire gate,
    input  wire d,
    output reg  q
);

    always @(*) begin
        if (gate)
            q = d;
    end

endmodule
