// ============================================================================
// spot_seq_cosim.sv: spot_seq wrapper for ngspice d_cosim
// ============================================================================
`timescale 1ns / 1ps

// d_cosim maps one input vector and one output vector, most significant bit
// first: [clk rst_n start ts_code3..0] and [pd rst sel en irst smp shr shs valid].
module spot_seq_cosim (
    input  wire [6:0] inputs,
    output wire [8:0] outputs
);

    spot_seq sequencer (
        .clk     (inputs[6]),
        .rst_n   (inputs[5]),
        .start   (inputs[4]),
        .ts_code (inputs[3:0]),
        .pd      (outputs[8]),
        .rst     (outputs[7]),
        .sel     (outputs[6]),
        .en      (outputs[5]),
        .irst    (outputs[4]),
        .smp     (outputs[3]),
        .shr     (outputs[2]),
        .shs     (outputs[1]),
        .valid   (outputs[0])
    );

endmodule
