// ============================================================================
// spot_seq_cosim.sv: spot_seq wrapper for ngspice d_cosim
// ============================================================================
`timescale 1ns / 1ps

// d_cosim maps one input vector and one output vector, most significant bit
// first: [clk rst_n start ts_code3..0] and [pd rst sel en irst smp acq shr shs
// valid].
module spot_seq_cosim (
    input  wire [6:0] inputs,
    output wire [9:0] outputs
);

    spot_seq sequencer (
        .clk     (inputs[6]),
        .rst_n   (inputs[5]),
        .start   (inputs[4]),
        .ts_code (inputs[3:0]),
        .pd      (outputs[9]),
        .rst     (outputs[8]),
        .sel     (outputs[7]),
        .en      (outputs[6]),
        .irst    (outputs[5]),
        .smp     (outputs[4]),
        .acq     (outputs[3]),
        .shr     (outputs[2]),
        .shs     (outputs[1]),
        .valid   (outputs[0])
    );

endmodule
