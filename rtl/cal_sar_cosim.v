// ----------------------------------------------------------------------------
// cal_sar_cosim.v    cal_sar with vector ports for d_cosim
// ----------------------------------------------------------------------------

// vlnggen sorts scalar ports by name, so the d_cosim pin order is fixed by
// packing them into one input and one output vector, MSB first.
module cal_sar_cosim (
    input  wire [2:0] inputs,    // clk rst dec
    output wire [7:0] outputs    // code[4:0] cal done at_limit
);

    cal_sar sar (
        .clk      (inputs[2]),
        .rst      (inputs[1]),
        .dec      (inputs[0]),
        .code     (outputs[7:3]),
        .cal      (outputs[2]),
        .done     (outputs[1]),
        .at_limit (outputs[0])
    );

endmodule
