// -----------------------------------------------------------------------------
// trim_register_cosim.sv   Trim register with one input and one output vector
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// ngspice's Verilator shim takes the ports in its own order, so the
// co-simulation sees the register through one vector each way.
module trim_register_cosim (
    input  logic [8:0] inputs,      // rst_n sclk sdi le stored[4:0]
    output logic [5:0] outputs      // sdo code[4:0]
);

    trim_register register (
        .rst_n  (inputs[8]),
        .sclk   (inputs[7]),
        .sdi    (inputs[6]),
        .le     (inputs[5]),
        .stored (inputs[4:0]),
        .sdo    (outputs[5]),
        .code   (outputs[4:0])
    );

endmodule
