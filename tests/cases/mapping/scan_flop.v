// The scan flop's function as Yosys leaves it after synth: a mux whose select takes SCD over D,
// feeding a flop with an active-low clear. extract replaces each match by the cell.
module sg13g2_sdfrbp_1 (
    input  wire CLK,
    input  wire D,
    input  wire SCD,
    input  wire SCE,
    input  wire RESET_B,
    output wire Q
);

    wire next;

    \$_MUX_ select (.A(D), .B(SCD), .S(SCE), .Y(next));
    \$_DFF_PN0_ flop (.C(CLK), .D(next), .R(RESET_B), .Q(Q));

endmodule
