// trim_ctrl for d_cosim

// The d_cosim shim built by vlnggen reorders separate ports, so the block sees one
// input vector and one output vector, most significant bit first in the instance.
// A comment must not begin with that simulator's name, which it reads as a pragma.
// The stored code is tied off as not valid, so the block powers up at code 32 as an
// untrimmed die on the tester does.
module trim_ctrl_cosim (
    input  logic [3:0] inputs,
    output logic [6:0] outputs
);

    trim_ctrl logic_under_test (
        .clk(inputs[3]),
        .rst_n(inputs[2]),
        .trim_mode(inputs[1]),
        .above(inputs[0]),
        .fuse_code(6'd0),
        .fuse_valid(1'b0),
        .trim(outputs[6:1]),
        .done(outputs[0])
    );

endmodule
