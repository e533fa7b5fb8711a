// -----------------------------------------------------------------------------
// garlowpass_model.sv   Real-number model of the trimmed ladder filter
// -----------------------------------------------------------------------------

module garlowpass_model #(
    parameter real STEP = 0.5e-9
) (
    input  logic       clk,
    input  real        iin,
    input  logic [4:0] code,
    output real        iout
);

    // -------------------------------------------------------------------------
    // Unknowns
    // -------------------------------------------------------------------------

    // Node voltages are taken against vmid. Each DDCC- has its X-terminal
    // current (into x), three gain states whose sum drives x through Rx, and
    // its zn current state. The current follower has its input current, the
    // node and inductor current of its input impedance, and its output
    // current state, and the load node closes the output.
    localparam int N1      = 0;
    localparam int N2      = 1;
    localparam int N3      = 2;
    localparam int X1      = 3;
    localparam int M1      = 4;
    localparam int X2      = 5;
    localparam int M2      = 6;
    localparam int IX1     = 7;
    localparam int B1_1    = 8;
    localparam int B2_1    = 9;
    localparam int B3_1    = 10;
    localparam int G_1     = 11;
    localparam int IX2     = 12;
    localparam int B1_2    = 13;
    localparam int B2_2    = 14;
    localparam int B3_2    = 15;
    localparam int G_2     = 16;
    localparam int ICF     = 17;
    localparam int ZCF     = 18;
    localparam int OUT     = 19;
    localparam int QCF     = 20;
    localparam int LCF     = 21;
    localparam int SIZE    = 22;
    localparam int GROUND  = -1;
    localparam int CODES   = 32;
    localparam real PI     = 3.14159265358979323846;

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------

    // Without plusargs the model is the ideal-element ladder synthesised for
    // 4.0 MHz at code 13: ideal blocks (unity gains, no pole, no Rx and no
    // parasitic), strings on the law R = R_nom*(0.63 + 0.0275*code), and the
    // synthesis capacitors. The model bench gives every value as built.
    // A pole frequency of 0 stands for no pole, and a negative one for a zero
    // at that frequency, for a gain that leads in the band.
    real beta1         = 1.0;
    real beta1_pole_hz = 0.0;
    real beta2         = 1.0;
    real beta2_pole_hz = 0.0;
    real beta3         = 1.0;
    real beta3_pole_hz = 0.0;
    real gamma         = 1.0;
    real gamma_pole_hz = 0.0;
    real rx            = 0.0;      // ohm, X-terminal resistance
    real lx            = 0.0;      // H, X-terminal inductance
    real gx            = 0.0;      // S, DDCC's own conductance at x
    real cx            = 0.0;      // F, DDCC's own capacitance at x
    real cy1           = 0.0;      // F, at y1
    real cy2           = 0.0;      // F, at y2
    real cy3           = 0.0;      // F, at y3
    real czn           = 0.0;      // F, at zn
    real rzn           = 1e30;     // ohm, zn output resistance

    real cf_gain       = 1.0;
    real cf_pole_hz    = 0.0;
    real cf_rin        = 0.0;      // ohm, input resistance in series with
    real cf_lin        = 0.0;      // H, an inductance
    real cf_rpar       = 1e30;     // ohm, across the inductance
    real cf_rout       = 1e30;     // ohm, z output resistance

    real rsource       = 20e3;
    real csource       = 1e-12;
    real rload         = 1e3;
    real cload         = 2e-12;

    real ca            = 6.24e-12;
    real cb            = 17.43e-12;
    real c1            = 34.07e-12;
    real c2            = 13.15e-12;
    real cn3           = 0.0;
    real cw_n1         = 0.0;
    real cw_n2         = 0.0;
    real cw_n3         = 0.0;
    real cw_m1         = 0.0;
    real cw_m2         = 0.0;
    real cw_x1         = 0.0;
    real cw_x2         = 0.0;

    // Couplings between two ladder nodes, from the drawn capacitor array
    real cc_n1_m1      = 0.0;
    real cc_n1_n2      = 0.0;
    real cc_n1_m2      = 0.0;
    real cc_n1_n3      = 0.0;
    real cc_m1_m2      = 0.0;
    real cc_m1_n3      = 0.0;
    real cc_n2_m2      = 0.0;
    real cc_n2_n3      = 0.0;

    // Capacitance matrix of each SFI's strings on its nodes n, x and m, at
    // the nominal code; an off-diagonal entry is the current into one node
    // per volt of the other, over s.
    real sa_nn         = 0.0;
    real sa_nx         = 0.0;
    real sa_nm         = 0.0;
    real sa_xx         = 0.0;
    real sa_xm         = 0.0;
    real sa_mm         = 0.0;
    real sb_nn         = 0.0;
    real sb_nx         = 0.0;
    real sb_nm         = 0.0;
    real sb_xx         = 0.0;
    real sb_xm         = 0.0;
    real sb_mm         = 0.0;

    real r1a [CODES];
    real r2a [CODES];
    real r1b [CODES];
    real r2b [CODES];

    // -------------------------------------------------------------------------
    // Plusargs
    // -------------------------------------------------------------------------

    function automatic void read_real(string name, inout real value);
        string text;
        if ($value$plusargs({name, "=%s"}, text)) value = text.atoreal();
    endfunction

    // One entry a code, comma-separated, code 0 first
    function automatic void read_list(string name, inout real values [CODES]);
        string text;
        int    start;
        int    count;
        if (!$value$plusargs({name, "=%s"}, text)) return;
        start = 0;
        count = 0;
        for (int i = 0; i <= text.len(); i++) begin
            if (i == text.len() || text.getc(i) == ",") begin
                if (count < CODES) values[count] = text.substr(start, i - 1).atoreal();
                count++;
                start = i + 1;
            end
        end
        if (count != CODES) $fatal(1, "garlowpass_model: +%s holds %0d values, not %0d", name, count, CODES);
    endfunction

    function automatic real law(real r_code13, int index);
        return r_code13 / (0.63 + 0.0275 * 13) * (0.63 + 0.0275 * index);
    endfunction

    initial begin
        for (int i = 0; i < CODES; i++) begin
            r1a[i] = law(1513.0, i);
            r2a[i] = law(7706.0, i);
            r1b[i] = law(1688.0, i);
            r2b[i] = law(2974.0, i);
        end

        read_real("beta1", beta1);       read_real("beta1_pole_hz", beta1_pole_hz);
        read_real("beta2", beta2);       read_real("beta2_pole_hz", beta2_pole_hz);
        read_real("beta3", beta3);       read_real("beta3_pole_hz", beta3_pole_hz);
        read_real("gamma", gamma);       read_real("gamma_pole_hz", gamma_pole_hz);
        read_real("rx", rx);             read_real("lx", lx);
        read_real("gx", gx);             read_real("cx", cx);
        read_real("cy1", cy1);           read_real("cy2", cy2);
        read_real("cy3", cy3);           read_real("czn", czn);
        read_real("rzn", rzn);
        read_real("cf_gain", cf_gain);   read_real("cf_pole_hz", cf_pole_hz);
        read_real("cf_rin", cf_rin);     read_real("cf_lin", cf_lin);
        read_real("cf_rpar", cf_rpar);
        read_real("cf_rout", cf_rout);
        read_real("rsource", rsource);   read_real("csource", csource);
        read_real("rload", rload);       read_real("cload", cload);
        read_real("ca", ca);             read_real("cb", cb);
        read_real("c1", c1);             read_real("c2", c2);
        read_real("cn3", cn3);
        read_real("cw_n1", cw_n1);       read_real("cw_n2", cw_n2);
        read_real("cw_n3", cw_n3);       read_real("cw_m1", cw_m1);
        read_real("cw_m2", cw_m2);       read_real("cw_x1", cw_x1);
        read_real("cw_x2", cw_x2);
        read_real("cc_n1_m1", cc_n1_m1); read_real("cc_n1_n2", cc_n1_n2);
        read_real("cc_n1_m2", cc_n1_m2); read_real("cc_n1_n3", cc_n1_n3);
        read_real("cc_m1_m2", cc_m1_m2); read_real("cc_m1_n3", cc_m1_n3);
        read_real("cc_n2_m2", cc_n2_m2); read_real("cc_n2_n3", cc_n2_n3);
        read_real("sa_nn", sa_nn);       read_real("sa_nx", sa_nx);
        read_real("sa_nm", sa_nm);       read_real("sa_xx", sa_xx);
        read_real("sa_xm", sa_xm);       read_real("sa_mm", sa_mm);
        read_real("sb_nn", sb_nn);       read_real("sb_nx", sb_nx);
        read_real("sb_nm", sb_nm);       read_real("sb_xx", sb_xx);
        read_real("sb_xm", sb_xm);       read_real("sb_mm", sb_mm);
        read_list("r1a", r1a);           read_list("r2a", r2a);
        read_list("r1b", r1b);           read_list("r2b", r2b);
    end

    // -------------------------------------------------------------------------
    // Equations, M dx/dt + G x = B iin
    // -------------------------------------------------------------------------

    real m_matrix [SIZE][SIZE];
    real g_matrix [SIZE][SIZE];

    function automatic real time_constant(real pole_hz);
        return pole_hz > 0.0 ? 1.0 / (2.0 * PI * pole_hz) : 0.0;
    endfunction

    // state = gain/(1 + s/w) from source, or gain*(1 + s/w) for a zero
    function automatic void gain_row(int row, int source, real gain, real pole_hz);
        g_matrix[row][row]    += 1.0;
        g_matrix[row][source] -= gain;
        if (pole_hz > 0.0) m_matrix[row][row]    += time_constant(pole_hz);
        if (pole_hz < 0.0) m_matrix[row][source] -= gain * time_constant(-pole_hz);
    endfunction

    function automatic void conductance(int a, int b, real g);
        if (a != GROUND) g_matrix[a][a] += g;
        if (b != GROUND) g_matrix[b][b] += g;
        if (a != GROUND && b != GROUND) begin
            g_matrix[a][b] -= g;
            g_matrix[b][a] -= g;
        end
    endfunction

    function automatic void capacitance(int a, int b, real c);
        if (a != GROUND) m_matrix[a][a] += c;
        if (b != GROUND) m_matrix[b][b] += c;
        if (a != GROUND && b != GROUND) begin
            m_matrix[a][b] -= c;
            m_matrix[b][a] -= c;
        end
    endfunction

    function automatic void string_matrix(int n, int x, int m, real nn, real nx, real nm, real xx, real xm, real mm);
        m_matrix[n][n] += nn;
        m_matrix[x][x] += xx;
        m_matrix[m][m] += mm;
        m_matrix[n][x] += nx;
        m_matrix[x][n] += nx;
        m_matrix[n][m] += nm;
        m_matrix[m][n] += nm;
        m_matrix[x][m] += xm;
        m_matrix[m][x] += xm;
    endfunction

    // One SFI: y1 at node n, y2 at m, y3 and zn at the far node p, the X
    // follower drives x through rx, and I(zn) out of the cell is gamma*I(x).
    function automatic void sfi(int n, int x, int m, int p, int ix, int b1, int b2, int b3, int g,
                                real r1, real r2, real c);
        conductance(n, x, 1.0 / r1);
        conductance(x, m, 1.0 / r2);
        capacitance(m, p, c);
        conductance(x, GROUND, gx);
        capacitance(x, GROUND, cx);
        capacitance(n, GROUND, cy1);
        capacitance(m, GROUND, cy2);
        capacitance(p, GROUND, cy3 + czn);
        conductance(p, GROUND, 1.0 / rzn);

        // I(x) leaves node x into the cell, V(x) = b1 - b2 + b3 + (rx + s lx) I(x)
        g_matrix[x][ix]  += 1.0;
        g_matrix[ix][x]  += 1.0;
        g_matrix[ix][ix] -= rx;
        m_matrix[ix][ix] -= lx;
        g_matrix[ix][b1] -= 1.0;
        g_matrix[ix][b2] += 1.0;
        g_matrix[ix][b3] -= 1.0;

        // voltage gains
        gain_row(b1, n, beta1, beta1_pole_hz);
        gain_row(b2, m, beta2, beta2_pole_hz);
        gain_row(b3, p, beta3, beta3_pole_hz);

        // zn copy, driven into node p
        gain_row(g, ix, gamma, gamma_pole_hz);
        g_matrix[p][g] -= 1.0;
    endfunction

    function automatic void build(int index);
        for (int i = 0; i < SIZE; i++)
            for (int j = 0; j < SIZE; j++) begin
                m_matrix[i][j] = 0.0;
                g_matrix[i][j] = 0.0;
            end

        // Norton source and ladder shunts
        conductance(N1, GROUND, 1.0 / rsource);
        capacitance(N1, GROUND, csource + ca + cw_n1);
        capacitance(N2, GROUND, cb + cw_n2);
        capacitance(N3, GROUND, cn3 + cw_n3);
        capacitance(M1, GROUND, cw_m1);
        capacitance(M2, GROUND, cw_m2);
        capacitance(X1, GROUND, cw_x1);
        capacitance(X2, GROUND, cw_x2);

        // couplings of the capacitor array
        capacitance(N1, M1, cc_n1_m1);
        capacitance(N1, N2, cc_n1_n2);
        capacitance(N1, M2, cc_n1_m2);
        capacitance(N1, N3, cc_n1_n3);
        capacitance(M1, M2, cc_m1_m2);
        capacitance(M1, N3, cc_m1_n3);
        capacitance(N2, M2, cc_n2_m2);
        capacitance(N2, N3, cc_n2_n3);

        // simulated floating inductors
        sfi(N1, X1, M1, N2, IX1, B1_1, B2_1, B3_1, G_1, r1a[index], r2a[index], c1);
        sfi(N2, X2, M2, N3, IX2, B1_2, B2_2, B3_2, G_2, r1b[index], r2b[index], c2);
        string_matrix(N1, X1, M1, sa_nn, sa_nx, sa_nm, sa_xx, sa_xm, sa_mm);
        string_matrix(N2, X2, M2, sb_nn, sb_nx, sb_nm, sb_xx, sb_xm, sb_mm);

        // Current follower input, V(n3) = cf_rin*I + V(q), where q carries
        // cf_lin and cf_rpar in parallel
        g_matrix[N3][ICF]  += 1.0;
        g_matrix[ICF][N3]  += 1.0;
        g_matrix[ICF][ICF] -= cf_rin;
        g_matrix[ICF][QCF] -= 1.0;
        g_matrix[QCF][ICF] -= 1.0;
        g_matrix[QCF][LCF] += 1.0;
        conductance(QCF, GROUND, 1.0 / cf_rpar);
        m_matrix[LCF][LCF] += cf_lin;
        g_matrix[LCF][QCF] -= 1.0;

        // follower copy, into the load
        gain_row(ZCF, ICF, cf_gain, cf_pole_hz);
        g_matrix[OUT][ZCF] -= 1.0;
        conductance(OUT, GROUND, 1.0 / rload + 1.0 / cf_rout);
        capacitance(OUT, GROUND, cload);
    endfunction

    // -------------------------------------------------------------------------
    // Second-order backward difference step
    // -------------------------------------------------------------------------

    // BDF2 is stable on the stiff gain poles and on the rows without a time
    // derivative, where the trapezoidal rule would ring from step to step:
    // (1.5/h M + G) x[n+1] = M (2 x[n] - 0.5 x[n-1])/h + B iin[n+1].
    real step_matrix [SIZE][SIZE];
    int  pivot       [SIZE];
    real state       [SIZE];
    real previous    [SIZE];
    int  built_code;

    function automatic void factor();
        for (int i = 0; i < SIZE; i++) begin
            pivot[i] = i;
            for (int j = 0; j < SIZE; j++) step_matrix[i][j] = 1.5 / STEP * m_matrix[i][j] + g_matrix[i][j];
        end

        // LU with partial pivoting, rows swapped in place
        for (int k = 0; k < SIZE; k++) begin
            int  best;
            real swap;
            best = k;
            for (int i = k + 1; i < SIZE; i++)
                if ((step_matrix[i][k] < 0 ? -step_matrix[i][k] : step_matrix[i][k]) >
                    (step_matrix[best][k] < 0 ? -step_matrix[best][k] : step_matrix[best][k])) best = i;
            if (step_matrix[best][k] == 0.0) $fatal(1, "garlowpass_model: singular equations at code %0d", built_code);
            if (best != k) begin
                int held;
                held = pivot[k]; pivot[k] = pivot[best]; pivot[best] = held;
                for (int j = 0; j < SIZE; j++) begin
                    swap = step_matrix[k][j]; step_matrix[k][j] = step_matrix[best][j]; step_matrix[best][j] = swap;
                end
            end
            for (int i = k + 1; i < SIZE; i++) begin
                step_matrix[i][k] /= step_matrix[k][k];
                for (int j = k + 1; j < SIZE; j++) step_matrix[i][j] -= step_matrix[i][k] * step_matrix[k][j];
            end
        end
    endfunction

    function automatic void advance(real current);
        real right [SIZE];
        real solved [SIZE];

        for (int i = 0; i < SIZE; i++) begin
            right[i] = 0.0;
            for (int j = 0; j < SIZE; j++) right[i] += m_matrix[i][j] * (2.0 * state[j] - 0.5 * previous[j]) / STEP;
        end
        right[N1] += current;

        // forward and back substitution
        for (int i = 0; i < SIZE; i++) begin
            solved[i] = right[pivot[i]];
            for (int j = 0; j < i; j++) solved[i] -= step_matrix[i][j] * solved[j];
        end
        for (int i = SIZE - 1; i >= 0; i--) begin
            for (int j = i + 1; j < SIZE; j++) solved[i] -= step_matrix[i][j] * solved[j];
            solved[i] /= step_matrix[i][i];
        end

        for (int i = 0; i < SIZE; i++) begin
            previous[i] = state[i];
            state[i]    = solved[i];
        end
    endfunction

    // -------------------------------------------------------------------------
    // Time steps
    // -------------------------------------------------------------------------

    // The ladder starts at rest, which is its operating point at zero input.
    initial begin
        for (int i = 0; i < SIZE; i++) begin
            state[i]    = 0.0;
            previous[i] = 0.0;
        end
        built_code = -1;
        iout       = 0.0;
    end

    always @(posedge clk) begin
        if (int'(code) != built_code) begin
            built_code = int'(code);
            build(built_code);
            factor();
        end
        advance(iin);
        iout <= state[OUT] / rload;
    end

endmodule
