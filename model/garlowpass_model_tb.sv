// -----------------------------------------------------------------------------
// garlowpass_model_tb.sv   Tone and impulse runs of the model
// -----------------------------------------------------------------------------

module garlowpass_model_tb;

    localparam real STEP = 0.5e-9;
    localparam real PI   = 3.14159265358979323846;

    logic       clk = 1'b0;
    real        iin = 0.0;
    logic [4:0] code;
    real        iout;

    garlowpass_model #(.STEP(STEP)) dut (
        .clk  (clk),
        .iin  (iin),
        .code (code),
        .iout (iout)
    );

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    // +mode=tones drives two sines of +amplitude at +tone1_hz and +tone2_hz,
    // each from zero phase at time zero like the tester's sources. +mode=impulse
    // puts +amplitude into the first step only.
    string  mode      = "tones";
    string  out_path  = "model_out.txt";
    real    amplitude = 10e-6;
    real    tone1_hz  = 4.0e6;
    real    tone2_hz  = 200e3;
    real    stop      = 8e-6;
    int     code_value = 13;
    int     steps;
    int     out_file;
    real    now;

    initial begin
        string text;
        if ($value$plusargs("mode=%s", text))      mode       = text;
        if ($value$plusargs("out=%s", text))       out_path   = text;
        if ($value$plusargs("amplitude=%s", text)) amplitude  = text.atoreal();
        if ($value$plusargs("tone1_hz=%s", text))  tone1_hz   = text.atoreal();
        if ($value$plusargs("tone2_hz=%s", text))  tone2_hz   = text.atoreal();
        if ($value$plusargs("stop=%s", text))      stop       = text.atoreal();
        if ($value$plusargs("code=%s", text))      code_value = text.atoi();
        if (mode != "tones" && mode != "impulse") $fatal(1, "garlowpass_model_tb: unknown +mode=%s", mode);
        if (code_value < 0 || code_value > 31) $fatal(1, "garlowpass_model_tb: +code=%0d is not a 5-bit code", code_value);
        code  = 5'(code_value);
        steps = $rtoi(stop / STEP + 0.5);

        out_file = $fopen(out_path, "w");
        if (out_file == 0) $fatal(1, "garlowpass_model_tb: cannot write %s", out_path);
        $fwrite(out_file, "time iout\n");
        $fwrite(out_file, "%.12e %.12e\n", 0.0, 0.0);

        for (int n = 1; n <= steps; n++) begin
            now = n * STEP;
            if (mode == "tones")
                iin = amplitude * ($sin(2.0 * PI * tone1_hz * now) + $sin(2.0 * PI * tone2_hz * now));
            else
                iin = n == 1 ? amplitude : 0.0;
            #1 clk = 1'b1;
            #1 clk = 1'b0;
            $fwrite(out_file, "%.12e %.12e\n", now, iout);
        end

        $fclose(out_file);
        $display("garlowpass_model_tb: %0d steps of %g s written to %s", steps, STEP, out_path);
        $finish;
    end

endmodule
