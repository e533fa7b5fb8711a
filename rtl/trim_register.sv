// -----------------------------------------------------------------------------
// trim_register.sv   Trim code register with serial port and stored code
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_register (
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       sdi,
    input  logic       le,
    output logic       sdo,
    input  logic [4:0] stored,
    output logic [4:0] code
);

    // A frame is six bits, most significant first: a write flag and the code.
    logic [5:0] frame;
    logic [4:0] written_code;
    logic       written;

    // Until the tester writes a code, and for as long as rst_n is low, the
    // stored code drives the strings directly. No clock is needed after a
    // reset. The flops have no power-on state, so rst_n must be asserted
    // after every power-up.
    assign code = (rst_n && written) ? written_code : stored;
    assign sdo  = rst_n && frame[5];

    // Shift while le is low. An edge with le high takes a flagged frame as the
    // new code, then loads the frame with the code in force for readback.
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            frame        <= '0;
            written_code <= '0;
            written      <= 1'b0;
        end else if (!le) begin
            frame <= {frame[4:0], sdi};
        end else if (frame[5]) begin
            written_code <= frame[4:0];
            written      <= 1'b1;
            frame        <= {1'b1, frame[4:0]};
        end else begin
            frame <= {written, code};
        end
    end

endmodule
