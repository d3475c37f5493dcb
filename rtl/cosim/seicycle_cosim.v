// d_cosim wrapper of the logic: one input vector, one output vector
module seicycle_cosim (
    input  [3:0]  in_vec,
    output [11:0] out_vec
);

    seicycle_logic logic_core (
        .clk    (in_vec[3]),
        .rst_n  (in_vec[2]),
        .cmp_hi (in_vec[1]),
        .cmp_lo (in_vec[0]),
        .sel_in (out_vec[11]),
        .valid  (out_vec[10]),
        .code   (out_vec[9:0])
    );

endmodule
