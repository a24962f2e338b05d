// Sequencer with vector ports for d_cosim

// The vlnggen build reorders scalar ports, so the co-simulation sees one
// input vector and one output vector, highest bit first on the instance line.
module railsc_seq_cosim (
    input  logic [2:0] inputs,
    output logic [4:0] outputs
);

    railsc_seq sequencer (
        .clk       (inputs[0]),
        .en        (inputs[1]),
        .above     (inputs[2]),
        .run       (outputs[0]),
        .ss_release(outputs[1]),
        .ss_bypass (outputs[2]),
        .check     (outputs[3]),
        .pgood     (outputs[4])
    );

endmodule
