// Test-mode logic for d_cosim

// vlnggen reorders separate ports, so the logic is reached through one input
// vector and one output vector.
module laoring_testmode_cosim (
    input  logic [10:0] inputs,
    output logic [11:0] outputs
);

    logic signed [7:0] code;

    laoring_testmode logic_core (
        .clk(inputs[0]),
        .rst_n(inputs[1]),
        .start(inputs[2]),
        .q(inputs[10:3]),
        .test_en(outputs[0]),
        .int_rst(outputs[1]),
        .kick(outputs[2]),
        .valid(outputs[3]),
        .code(code)
    );

    assign outputs[11:4] = code;

endmodule
