// trim_ctrl for d_cosim

// The d_cosim shim built by vlnggen reorders separate ports, so the block sees one
// input vector and one output vector, most significant bit first in the instance.
// A comment must not begin with that simulator's name, which it reads as a pragma.
module trim_ctrl_cosim (
    input  logic [3:0] inputs,
    output logic [6:0] outputs
);

    trim_ctrl logic_under_test (
        .clk(inputs[3]),
        .rst_n(inputs[2]),
        .trim_mode(inputs[1]),
        .above(inputs[0]),
        .trim(outputs[6:1]),
        .done(outputs[0])
    );

endmodule
