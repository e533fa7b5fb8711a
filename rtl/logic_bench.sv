// -----------------------------------------------------------------------------
// logic_bench.sv   Self-checking bench of the trim register and model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_bench;

    // -------------------------------------------------------------------------
    // Timing, tones and trim
    // -------------------------------------------------------------------------

    localparam real STEP           = 0.5e-9;    // model time step, s
    localparam real SCLK_PERIOD    = 100.0;     // ns
    localparam real RESET_WIDTH    = 200.0;     // ns
    localparam real SETTLE_NS      = 100.0;     // after reset or a frame, before a check
    localparam real WATCHDOG_NS    = 2.0e6;     // simulated time limit

    localparam real TONE_AMPLITUDE = 10e-6;     // A
    localparam real HIGH_TONE_HZ   = 4.0e6;
    localparam real LOW_TONE_HZ    = 200e3;
    localparam real SETTLE         = 3e-6;      // s
    localparam real STOP           = 8e-6;      // s
    localparam real FLOOR_RATIO    = 0.1;       // lowest 200 kHz output over input that counts as a tone

    localparam real TARGET_DB      = -3.01;
    localparam real PASSBAND_DB    = -0.5;
    localparam real WIGGLE_DB      = 0.1;
    localparam real MARGIN_DB      = 1.0;
    localparam int  LOWEST_CODE    = 0;
    localparam int  HIGHEST_CODE   = 31;
    localparam int  NOMINAL_CODE   = 13;
    localparam int  NOMINAL_SPREAD = 1;         // codes either side of nominal that the default model may trim to
    localparam real MATCH_DB       = 0.01;      // reset and serial write of one code, same tone ratio

    localparam real PI             = 3.14159265358979323846;
    localparam int  RESET_CODES    = 5;
    localparam int  STORED_CODES [RESET_CODES] = '{0, 6, 13, 25, 31};
    localparam int  RELOAD_CODE    = 6;         // stored code of the reset after the trim's write

    // -------------------------------------------------------------------------
    // Register and model
    // -------------------------------------------------------------------------

    logic       clk    = 1'b0;
    logic       rst_n  = 1'b1;
    logic       sclk   = 1'b0;
    logic       sdi    = 1'b0;
    logic       le     = 1'b0;
    logic [4:0] stored = 5'd0;
    logic       sdo;
    logic [4:0] code;
    real        iin    = 0.0;
    real        iout;

    trim_register register (
        .rst_n  (rst_n),
        .sclk   (sclk),
        .sdi    (sdi),
        .le     (le),
        .sdo    (sdo),
        .stored (stored),
        .code   (code)
    );

    garlowpass_model #(.STEP(STEP)) model (
        .clk  (clk),
        .iin  (iin),
        .code (code),
        .iout (iout)
    );

    // The model advances one step a rising edge, so its clock runs throughout,
    // frames and resets included, and model time stays simulation time.
    always #(STEP * 1e9 / 2) clk = ~clk;

    int failures = 0;

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic void fail(input string message);
        failures++;
        $display("FAIL  %s", message);
    endfunction

    // -------------------------------------------------------------------------
    // Serial port of the tester
    // -------------------------------------------------------------------------

    // Data change on the falling sclk edge, half a period either side of the
    // rising edge, and sdo is sampled just ahead of the rising edge.
    task automatic shift_bit(input logic bit_in, output logic bit_out);
        sdi = bit_in;
        #(SCLK_PERIOD / 2);
        bit_out = sdo;
        sclk = 1'b1;
        #(SCLK_PERIOD / 2);
        sclk = 1'b0;
    endtask

    task automatic shift_frame(input logic [5:0] frame_in, output logic [5:0] frame_out);
        for (int i = 5; i >= 0; i--)
            shift_bit(frame_in[i], frame_out[i]);
        sdi = 1'b0;
    endtask

    task automatic load_edge();
        le = 1'b1;
        #(SCLK_PERIOD / 2);
        sclk = 1'b1;
        #(SCLK_PERIOD / 2);
        sclk = 1'b0;
        le = 1'b0;
    endtask

    task automatic write_code(input int value);
        logic [5:0] ignored;
        shift_frame({1'b1, 5'(value)}, ignored);
        load_edge();
        #(SETTLE_NS);
    endtask

    // A frame without the write flag, then a load edge, then six shifts out
    task automatic read_register(output logic written, output logic [4:0] value);
        logic [5:0] ignored, frame;
        shift_frame(6'b0, ignored);
        load_edge();
        shift_frame(6'b0, frame);
        {written, value} = frame;
        #(SETTLE_NS);
    endtask

    task automatic reset_pulse();
        rst_n = 1'b0;
        #(RESET_WIDTH);
        rst_n = 1'b1;
        #(SETTLE_NS);
    endtask

    // -------------------------------------------------------------------------
    // Checks of the code in force
    // -------------------------------------------------------------------------

    task automatic check_code(input int expected, input string after);
        if (code !== 5'(expected))
            fail($sformatf("%s: code is %0d, not %0d", after, code, expected));
    endtask

    task automatic check_readback(input logic written_expected, input int expected, input string after);
        logic       written;
        logic [4:0] value;
        read_register(written, value);
        if (written !== written_expected || value !== 5'(expected))
            fail($sformatf("%s: readback gives written %b and code %0d, not written %b and code %0d",
                           after, written, value, written_expected, expected));
        check_code(expected, {after, " and a readback"});
    endtask

    task automatic write_and_check(input int value);
        write_code(value);
        check_code(value, $sformatf("write of code %0d", value));
        check_readback(1'b1, value, $sformatf("write of code %0d", value));
    endtask

    // -------------------------------------------------------------------------
    // Tone ratio of the code in force
    // -------------------------------------------------------------------------

    // Joint least squares on the sine and cosine of both tones and an offset,
    // by the normal equations, over the whole periods from SETTLE to STOP.
    task automatic tone_ratio(output real ratio, output bit valid);
        localparam int TERMS = 5;
        int  samples, first;
        real normal [TERMS][TERMS];
        real right [TERMS];
        real basis [TERMS];
        real moment, pivot, factor, high, low, swap;
        int  best;

        samples = int'(STOP / STEP);
        first   = int'(SETTLE / STEP);
        for (int row = 0; row < TERMS; row++) begin
            right[row] = 0.0;
            for (int column = 0; column < TERMS; column++)
                normal[row][column] = 0.0;
        end

        // tones and samples
        for (int n = 0; n < samples; n++) begin
            moment = n * STEP;
            @(negedge clk);
            iin = TONE_AMPLITUDE * ($sin(2 * PI * HIGH_TONE_HZ * moment) + $sin(2 * PI * LOW_TONE_HZ * moment));
            if (n >= first) begin
                basis = '{$sin(2 * PI * HIGH_TONE_HZ * moment), $cos(2 * PI * HIGH_TONE_HZ * moment),
                          $sin(2 * PI * LOW_TONE_HZ * moment),  $cos(2 * PI * LOW_TONE_HZ * moment), 1.0};
                for (int row = 0; row < TERMS; row++) begin
                    right[row] += basis[row] * iout;
                    for (int column = 0; column < TERMS; column++)
                        normal[row][column] += basis[row] * basis[column];
                end
            end
        end
        @(negedge clk);
        iin = 0.0;

        // elimination with partial pivoting
        for (int pivot_row = 0; pivot_row < TERMS; pivot_row++) begin
            best = pivot_row;
            for (int row = pivot_row + 1; row < TERMS; row++)
                if (magnitude(normal[row][pivot_row]) > magnitude(normal[best][pivot_row]))
                    best = row;
            for (int column = 0; column < TERMS; column++) begin
                swap = normal[pivot_row][column];
                normal[pivot_row][column] = normal[best][column];
                normal[best][column] = swap;
            end
            swap = right[pivot_row];
            right[pivot_row] = right[best];
            right[best] = swap;
            pivot = normal[pivot_row][pivot_row];
            for (int row = pivot_row + 1; row < TERMS; row++) begin
                factor = normal[row][pivot_row] / pivot;
                for (int column = pivot_row; column < TERMS; column++)
                    normal[row][column] -= factor * normal[pivot_row][column];
                right[row] -= factor * right[pivot_row];
            end
        end
        for (int row = TERMS - 1; row >= 0; row--) begin
            for (int column = row + 1; column < TERMS; column++)
                right[row] -= normal[row][column] * right[column];
            right[row] /= normal[row][row];
        end

        // amplitudes and ratio
        high  = $sqrt(right[0] * right[0] + right[1] * right[1]);
        low   = $sqrt(right[2] * right[2] + right[3] * right[3]);
        valid = 1'b0;
        ratio = 0.0;
        if (!(high > 0.0 && low >= FLOOR_RATIO * TONE_AMPLITUDE && high < 1e3 && low < 1e3))
            fail($sformatf("code %0d: the model passes %g uA at 4 MHz and %g uA at 200 kHz of the %g uA tones",
                           code, high * 1e6, low * 1e6, TONE_AMPLITUDE * 1e6));
        else begin
            ratio = 20.0 * $log10(high / low);
            valid = 1'b1;
            $display("tone  code %2d   4 MHz %7.3f uA   200 kHz %7.3f uA   ratio %.3f dB",
                     code, high * 1e6, low * 1e6, ratio);
        end
    endtask

    // -------------------------------------------------------------------------
    // Tester trim
    // -------------------------------------------------------------------------

    // One code of the search: the tester writes it, reads it back, then waits
    // SETTLE for the switches' charge to leave the ladder as it measures.
    task automatic trim_step(input int value, output real ratio, output bit valid);
        write_and_check(value);
        tone_ratio(ratio, valid);
    endtask

    // Bisection and nearer bracketing code, as the tester's Python search
    task automatic trim_search(output int chosen, output real chosen_ratio, output bit valid);
        int  low, high, middle;
        real ratio_low, ratio_high, ratio;
        bit  valid_low, valid_high, in_passband, wiggle;

        chosen = -1;
        chosen_ratio = 0.0;
        valid = 1'b0;

        // ends of the range
        low = LOWEST_CODE;
        high = HIGHEST_CODE;
        trim_step(low, ratio_low, valid_low);
        trim_step(high, ratio_high, valid_high);
        if (!(valid_low && valid_high))
            return;
        if (!(ratio_low > TARGET_DB && TARGET_DB >= ratio_high)) begin
            fail($sformatf("trim: the target %.2f dB is not bracketed, code %0d gives %.3f dB and code %0d gives %.3f dB",
                           TARGET_DB, low, ratio_low, high, ratio_high));
            return;
        end

        // bisection
        while (high - low > 1) begin
            middle = (low + high) / 2;
            trim_step(middle, ratio, valid_low);
            if (!valid_low)
                return;
            in_passband = ratio > PASSBAND_DB && ratio_low > PASSBAND_DB;
            wiggle = ratio - ratio_low <= WIGGLE_DB && ratio_low > TARGET_DB + MARGIN_DB;
            if ((ratio > ratio_low && !(in_passband || wiggle)) || !(ratio >= ratio_high)) begin
                fail($sformatf("trim: the ratio moves the wrong way, code %0d gives %.3f dB, code %0d gives %.3f dB and code %0d gives %.3f dB",
                               low, ratio_low, middle, ratio, high, ratio_high));
                return;
            end
            if (ratio > TARGET_DB) begin
                low = middle;
                ratio_low = ratio;
            end else begin
                high = middle;
                ratio_high = ratio;
            end
        end

        // nearer of the bracketing codes
        if (magnitude(ratio_high - TARGET_DB) < magnitude(ratio_low - TARGET_DB)) begin
            chosen = high;
            chosen_ratio = ratio_high;
        end else begin
            chosen = low;
            chosen_ratio = ratio_low;
        end
        valid = 1'b1;
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        #(WATCHDOG_NS);
        $fatal(1, "the bench ran past its %0.0f us limit", WATCHDOG_NS / 1e3);
    end

    initial begin
        real reset_ratio [RESET_CODES];
        bit  reset_valid [RESET_CODES];
        real written_ratio, trim_ratio, reload_ratio;
        bit  written_valid, trim_valid, reload_valid;
        int  trim_code, reload_index, reload_written;

        // reset with each stored code, then the same code written
        reload_index = -1;
        for (int i = 0; i < RESET_CODES; i++) begin
            stored = 5'(STORED_CODES[i]);
            reset_pulse();
            check_code(STORED_CODES[i], $sformatf("reset with stored code %0d", STORED_CODES[i]));
            tone_ratio(reset_ratio[i], reset_valid[i]);
            check_readback(1'b0, STORED_CODES[i], $sformatf("reset with stored code %0d", STORED_CODES[i]));

            write_and_check(STORED_CODES[i]);
            tone_ratio(written_ratio, written_valid);
            if (reset_valid[i] && written_valid && magnitude(written_ratio - reset_ratio[i]) > MATCH_DB)
                fail($sformatf("code %0d gives %.4f dB from reset and %.4f dB written", STORED_CODES[i],
                               reset_ratio[i], written_ratio));
            if (STORED_CODES[i] == RELOAD_CODE)
                reload_index = i;
        end

        // corner against code
        // A higher code lowers the corner, so the 4 MHz tone falls against the 200 kHz one.
        for (int i = 1; i < RESET_CODES; i++)
            if (reset_valid[i - 1] && reset_valid[i] && !(reset_ratio[i] < reset_ratio[i - 1]))
                fail($sformatf("reset with stored code %0d gives %.3f dB, not below the %.3f dB of code %0d",
                               STORED_CODES[i], reset_ratio[i], reset_ratio[i - 1], STORED_CODES[i - 1]));

        // readback of every code
        stored = 5'(NOMINAL_CODE);
        reset_pulse();
        for (int value = LOWEST_CODE; value <= HIGHEST_CODE; value++)
            write_and_check(value);

        // trim on the default model
        trim_search(trim_code, trim_ratio, trim_valid);
        if (trim_valid) begin
            $display("trim  chose code %0d at %.3f dB against %.2f dB", trim_code, trim_ratio, TARGET_DB);
            if (trim_code < NOMINAL_CODE - NOMINAL_SPREAD || trim_code > NOMINAL_CODE + NOMINAL_SPREAD)
                fail($sformatf("trim chose code %0d on the default model, not %0d to %0d", trim_code,
                               NOMINAL_CODE - NOMINAL_SPREAD, NOMINAL_CODE + NOMINAL_SPREAD));
        end else
            fail("trim ended without a code");

        // reset after the trim's write
        // The write must differ from the stored code, or the reset has nothing to undo.
        reload_written = trim_valid && trim_code != RELOAD_CODE ? trim_code : HIGHEST_CODE;
        stored = 5'(RELOAD_CODE);
        write_and_check(reload_written);
        reset_pulse();
        check_code(RELOAD_CODE, $sformatf("reset after a write of code %0d", reload_written));
        tone_ratio(reload_ratio, reload_valid);
        if (reload_index >= 0 && reload_valid && reset_valid[reload_index] &&
            magnitude(reload_ratio - reset_ratio[reload_index]) > MATCH_DB)
            fail($sformatf("reset after a write gives %.4f dB, the first reset with stored code %0d gave %.4f dB",
                           reload_ratio, RELOAD_CODE, reset_ratio[reload_index]));
        check_readback(1'b0, RELOAD_CODE, $sformatf("reset after a write of code %0d", reload_written));

        // figures
        if (trim_valid)
            $display("trim_code = %0d", trim_code);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
