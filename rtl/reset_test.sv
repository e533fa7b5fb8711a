// -----------------------------------------------------------------------------
// reset_test.sv   Reset and power-up of the trim register in Icarus
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_test;

    // -------------------------------------------------------------------------
    // Cases and timing
    // -------------------------------------------------------------------------

    // Every stored code twice: serial inputs idle, or unknown until the reset
    // has been released.
    localparam int  CODES       = 32;
    localparam int  MODES       = 2;
    localparam int  CASES       = CODES * MODES;
    localparam int  IDLE        = 0;
    localparam int  UNKNOWN     = 1;

    localparam real SCLK_PERIOD = 100.0;    // ns
    localparam real RESET_WIDTH = 200.0;    // ns
    localparam real SETTLE_NS   = 100.0;    // after an edge of reset, before a check

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    // rst_n is left undriven until the reset after power-up, so it rises from x
    // like every flop of the registers.
    logic             rst_n;
    logic [CASES-1:0] sclk, sdi, le, sdo;
    logic [4:0]       code [CASES];

    for (genvar index = 0; index < CASES; index++) begin : registers
        trim_register register (
            .rst_n  (rst_n),
            .sclk   (sclk[index]),
            .sdi    (sdi[index]),
            .le     (le[index]),
            .sdo    (sdo[index]),
            .stored (5'(index / MODES)),
            .code   (code[index])
        );
    end

    function automatic int stored_of(input int index);
        return index / MODES;
    endfunction

    function automatic int mode_of(input int index);
        return index % MODES;
    endfunction

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    int checks          = 0;
    int unknown_outputs = 0;
    int wrong_codes     = 0;

    function automatic string case_name(input int index);
        string inputs;
        if (mode_of(index) == IDLE)
            inputs = "idle";
        else
            inputs = "unknown";
        return $sformatf("stored code %0d, serial inputs %s", stored_of(index), inputs);
    endfunction

    // Each output bit counts once a check, code[4:0] and sdo. The outputs are
    // copied into one vector and each bit is compared with 0 and 1, because
    // this Icarus reports $isunknown of a bit of an array word as 1 for 0.
    task automatic check_outputs(input int index, input int expected, input string moment);
        logic [5:0] outputs;
        int         unknown;
        checks++;
        outputs = {sdo[index], code[index]};
        unknown = 0;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown++;
        if (unknown > 0) begin
            unknown_outputs += unknown;
            $display("FAIL  %s, %s: %0d unknown outputs (code %b, sdo %b)", case_name(index), moment, unknown,
                     outputs[4:0], outputs[5]);
        end
        if (outputs[4:0] !== 5'(expected)) begin
            wrong_codes++;
            $display("FAIL  %s, %s: code is %b, not %0d", case_name(index), moment, outputs[4:0], expected);
        end
    endtask

    task automatic check_all(input string moment);
        for (int index = 0; index < CASES; index++)
            check_outputs(index, stored_of(index), moment);
    endtask

    // -------------------------------------------------------------------------
    // Serial port, every case at once
    // -------------------------------------------------------------------------

    task automatic drive_idle(input int mode);
        for (int index = 0; index < CASES; index++)
            if (mode_of(index) == mode) begin
                sclk[index] = 1'b0;
                sdi[index]  = 1'b0;
                le[index]   = 1'b0;
            end
    endtask

    task automatic clock_edge();
        #(SCLK_PERIOD / 2);
        sclk = '1;
        #(SCLK_PERIOD / 2);
        sclk = '0;
    endtask

    // Each case writes its stored code inverted, so that the reset has a
    // code other than the stored one to clear.
    task automatic write_inverted();
        logic [5:0] frame;
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            for (int index = 0; index < CASES; index++) begin
                frame = {1'b1, 5'(31 - stored_of(index))};
                sdi[index] = frame[bit_index];
            end
            clock_edge();
        end
        sdi = '0;
        le  = '1;
        clock_edge();
        le  = '0;
        #(SETTLE_NS);
        for (int index = 0; index < CASES; index++)
            check_outputs(index, 31 - stored_of(index), "after a serial write");
    endtask

    task automatic drive_unknown_cases(input logic sclk_value, input logic sdi_value, input logic le_value);
        for (int index = 0; index < CASES; index++)
            if (mode_of(index) == UNKNOWN) begin
                sclk[index] = sclk_value;
                sdi[index]  = sdi_value;
                le[index]   = le_value;
            end
    endtask

    // An unknown sdi shifted through the frame makes sdo unknown. sclk goes
    // unknown ahead of le, so that this edge shifts as well.
    task automatic fill_unknown();
        repeat (6) begin
            drive_unknown_cases(1'b0, 1'bx, 1'b0);
            #(SCLK_PERIOD / 2);
            drive_unknown_cases(1'b1, 1'bx, 1'b0);
            #(SCLK_PERIOD / 2);
        end
        drive_unknown_cases(1'b0, 1'bx, 1'b0);
        #(SCLK_PERIOD / 2);
        drive_unknown_cases(1'bx, 1'bx, 1'b0);
        #(SCLK_PERIOD / 2);
        drive_unknown_cases(1'bx, 1'bx, 1'bx);
        #(SETTLE_NS);
    endtask

    task automatic reset_and_check(input string name);
        rst_n = 1'b0;
        #(RESET_WIDTH);
        check_all({"during ", name});
        rst_n = 1'b1;
        #(SETTLE_NS);
        check_all({"after ", name});
        drive_idle(UNKNOWN);
        #(SETTLE_NS);
        check_all({"after ", name, " with the serial inputs idle"});
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        // power-up, every flop unknown
        drive_idle(IDLE);
        drive_unknown_cases(1'bx, 1'bx, 1'bx);
        #(SETTLE_NS);
        reset_and_check("the reset after power-up");

        // reset after a write
        write_inverted();
        fill_unknown();
        reset_and_check("a reset after a write");

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("wrong_codes = %0d", wrong_codes);
        $finish;
    end

endmodule
