// ============================================================================
// spot_seq_cosim.sv: spot_seq wrapper for ngspice d_cosim
// ============================================================================
`timescale 1ns / 1ps

// d_cosim maps one input vector and one output vector, most significant bit
// first: [clk rst_n start ts_code3..0 gain] and [pd rst sel en irst smp acq
// shr shs rng valid].
module spot_seq_cosim (
    input  wire [7:0]  inputs,
    output wire [10:0] outputs
);

    spot_seq sequencer (
        .clk     (inputs[7]),
        .rst_n   (inputs[6]),
        .start   (inputs[5]),
        .ts_code (inputs[4:1]),
        .gain    (inputs[0]),
        .pd      (outputs[10]),
        .rst     (outputs[9]),
        .sel     (outputs[8]),
        .en      (outputs[7]),
        .irst    (outputs[6]),
        .smp     (outputs[5]),
        .acq     (outputs[4]),
        .shr     (outputs[3]),
        .shs     (outputs[2]),
        .rng     (outputs[1]),
        .valid   (outputs[0])
    );

endmodule
