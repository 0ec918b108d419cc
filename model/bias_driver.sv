// Bias-line driver: real-number model
//
// The states are those of the circuit: the reference filter (vref), the OTA's output
// behind its output resistance (vo), the charge on the summing node (q_fb, the RF-CF state)
// and the line (v_sec, the Riso-CL state). Each step of DT holds the other states still and
// moves each state exactly along its own exponential; the line's four sections move
// together, by the matrix exponential of their RC ladder. Real ports carry no current, so
// the line (CLOAD and RLINE, in four equal sections as the delay line's four groups of cells)
// is a parameter of the model, and the cells' kickback enters as a current into each
// section. Parameters are in SI units; benches/model.py measures them on the blocks at a
// corner.

`timescale 1ns / 1ps

module bias_driver #(
    parameter real DT = 0.25e-9,         // time step
    parameter real VDD_NOM = 1.8,        // supply the parameters were taken at
    // master
    parameter real IREF_NOM = 20e-6,     // the specification's reference current
    parameter real VG_NOM = 0.767,       // gate voltage at IREF_NOM
    parameter real VG_VT = 0.45,         // square-law threshold of vg
    parameter real R_IREF = 13e3,        // iref pin above vg
    parameter real ITIME_RATIO = 0.1,    // itime / iref
    parameter real TAU_REF = 52e-6,      // reference filter
    parameter real TAU_REF_FAST = 50e-9, // filter resistor shorted by fast
    // ota
    parameter real A0 = 1e4,             // DC gain
    parameter real UGF = 13e6,           // unity-gain frequency, Hz
    parameter real RO = 1.5e3,           // output resistance above the dominant pole
    parameter real SR_UP = 20e6,         // slew rates, V/s
    parameter real SR_DOWN = 20e6,
    parameter real SR_UP_WAKE = SR_UP,   // while bypassed and CF shorted
    parameter real SR_DOWN_WAKE = SR_DOWN,
    parameter real VOS = 0.0,            // DC error as a follower, out minus inp
    parameter real VO_DROP = 0.07,       // output swing below vdd
    parameter real T_OTA_ON = 100e-9,    // en to the output's first move
    // fbnet
    parameter real RISO = 20e3,
    parameter real RF = 2.1e6,
    parameter real CF = 8e-12,
    parameter real CFB = 0.7e-12,        // fb to ground
    // pdctl
    parameter real RB = 1.2e3,           // Riso bypass
    parameter real RSHORT = 5e3,         // CF short, at VG_NOM
    parameter real RSHORT_HALF = RSHORT, // and at half of it
    parameter real RCLAMP = 1e3,         // out clamp
    parameter real T_EN = 1e-9,          // pd fall to en
    parameter real T_ONESHOT = 2.5e-6,
    parameter real VDD_GOOD_RISE = 1.45,
    parameter real VDD_GOOD_FALL = 1.40,
    parameter real ITIME_GOOD = 1e-6,    // itime the hold waits for
    parameter real Q_OPEN_OUT = 0.0,     // charge into each node as bypass and short open
    parameter real Q_OPEN_LINE = 0.0,
    parameter real Q_OPEN_FB = 0.0,
    // line load, in four equal sections
    parameter real CLOAD = 10e-12,
    parameter real RLINE = 500.0
) (
    input real vdd,
    input real iref,      // into the macro
    input logic pd,       // high: power-down
    input real ikick [4], // into each section, [3] the far end
    output real viref,    // iref pin, for the reference source
    output real vline,    // near end
    output real vsense,   // far end
    output logic en,
    output logic fast
);

    localparam real PI = 3.14159265358979;
    localparam real WP = 2.0 * PI * UGF / A0;  // OTA dominant pole, rad/s

    localparam int NS = 4;           // line sections
    localparam int NU = NS + 2;      // inputs of the line: out, fb, a current a section
    localparam int NM = NS + NU;

    real vg, vref, vo, q_fb, v_fb, v_out, v_far;
    real g_ro, g_path, g_clamp, g_short, r_path, target, tau, i_path;
    real v_sec [NS], v_next [NS];
    logic good, ota_on, fast_was;
    real t_en_left, t_shot_left, t_on_left;

    function automatic real relax(input real x, input real x_inf, input real tau_x);
        relax = x_inf + (x - x_inf) * $exp(-DT / tau_x);
    endfunction

    function automatic real clip(input real x, input real lo, input real hi);
        clip = x < lo ? lo : (x > hi ? hi : x);
    endfunction

    // Line: out through the path resistance r_path and the first quarter of RLINE into
    // section 0, sections joined by RLINE/4, RF from the far end to fb. Over one step with
    // its inputs held, v_sec moves to PHI * v_sec + GAM * u exactly, where [PHI GAM] is the
    // top of exp(DT * [A B; 0 0]); one pair for Riso alone, one for Riso bypassed by RB.
    real phi [2][NS][NS], gam [2][NS][NU];
    real m [NM][NM], term [NM][NM], acc [NM][NM], prod [NM][NM];

    task automatic line_step_matrices(input int set, input real path);
        real c, g, g_in, norm, row;
        int squarings;
        c = CLOAD / NS;
        g = NS / RLINE;
        g_in = 1.0 / (path + RLINE / NS);
        for (int i = 0; i < NM; i++)
            for (int j = 0; j < NM; j++) m[i][j] = 0.0;
        for (int k = 0; k < NS; k++) begin
            if (k > 0) begin
                m[k][k - 1] = g / c;
                m[k][k] = m[k][k] - g / c;
            end
            if (k < NS - 1) begin
                m[k][k + 1] = g / c;
                m[k][k] = m[k][k] - g / c;
            end
            m[k][NS + 2 + k] = 1.0 / c;
        end
        m[0][0] = m[0][0] - g_in / c;
        m[0][NS] = g_in / c;
        m[NS - 1][NS - 1] = m[NS - 1][NS - 1] - 1.0 / (RF * c);
        m[NS - 1][NS + 1] = 1.0 / (RF * c);
        // scaling and squaring, Taylor series to the 16th power
        norm = 0.0;
        for (int i = 0; i < NM; i++) begin
            row = 0.0;
            for (int j = 0; j < NM; j++) row = row + (m[i][j] < 0.0 ? -m[i][j] : m[i][j]) * DT;
            if (row > norm) norm = row;
        end
        squarings = 0;
        while (norm > 0.25) begin
            norm = norm / 2.0;
            squarings = squarings + 1;
        end
        for (int i = 0; i < NM; i++)
            for (int j = 0; j < NM; j++) begin
                m[i][j] = m[i][j] * DT / (2.0 ** squarings);
                term[i][j] = i == j ? 1.0 : 0.0;
                acc[i][j] = term[i][j];
            end
        for (int n = 1; n <= 16; n++) begin
            for (int i = 0; i < NM; i++)
                for (int j = 0; j < NM; j++) begin
                    prod[i][j] = 0.0;
                    for (int k = 0; k < NM; k++) prod[i][j] = prod[i][j] + term[i][k] * m[k][j];
                end
            for (int i = 0; i < NM; i++)
                for (int j = 0; j < NM; j++) begin
                    term[i][j] = prod[i][j] / n;
                    acc[i][j] = acc[i][j] + term[i][j];
                end
        end
        repeat (squarings) begin
            for (int i = 0; i < NM; i++)
                for (int j = 0; j < NM; j++) begin
                    prod[i][j] = 0.0;
                    for (int k = 0; k < NM; k++) prod[i][j] = prod[i][j] + acc[i][k] * acc[k][j];
                end
            for (int i = 0; i < NM; i++)
                for (int j = 0; j < NM; j++) acc[i][j] = prod[i][j];
        end
        for (int i = 0; i < NS; i++) begin
            for (int j = 0; j < NS; j++) phi[set][i][j] = acc[i][j];
            for (int j = 0; j < NU; j++) gam[set][i][j] = acc[i][NS + j];
        end
    endtask

    // one section's next voltage, written out for speed
    function automatic real line_row(input int s, input int i);
        line_row = phi[s][i][0] * v_sec[0] + phi[s][i][1] * v_sec[1] + phi[s][i][2] * v_sec[2]
                 + phi[s][i][3] * v_sec[3] + gam[s][i][0] * v_out + gam[s][i][1] * v_fb
                 + gam[s][i][2] * ikick[0] + gam[s][i][3] * ikick[1] + gam[s][i][4] * ikick[2]
                 + gam[s][i][5] * ikick[3];
    endfunction

    initial begin
        line_step_matrices(0, RISO);
        line_step_matrices(1, RISO * RB / (RISO + RB));
    end

    // master: square law through VG_NOM and VG_VT
    function automatic real gate(input real i);
        gate = i > 0.0 ? VG_VT + (VG_NOM - VG_VT) * $sqrt(i / IREF_NOM) : 0.0;
    endfunction

    // operating point from the inputs, as ngspice's .op: awake with no current in RF, Riso
    // or the load, or powered down with every node at 0 V. It is taken again for the first
    // OP_STEPS steps, so that a testbench's reference source can settle with the iref pin.
    localparam int OP_STEPS = 20;
    int op_steps = OP_STEPS;

    task automatic operating_point;
        vg = gate(iref);
        vref = vg;
        good = vdd > VDD_GOOD_RISE && iref * ITIME_RATIO >= ITIME_GOOD;
        en = good && !pd;
        fast = !en;
        v_far = en ? vref + VOS : 0.0;
        for (int k = 0; k < NS; k++) v_sec[k] = v_far;
        v_out = v_far;
        vo = v_far;
        v_fb = v_far;
        q_fb = CFB * v_fb;
        ota_on = en;
        t_en_left = 0.0;
        t_shot_left = 0.0;
        t_on_left = 0.0;
        viref = vg + iref * R_IREF;
        vline = v_far;
        vsense = v_far;
    endtask

    always #(DT * 1e9) begin
        if (op_steps > 0) begin
            operating_point();
            op_steps = op_steps - 1;
        end else begin
            // supply-good hold, with hysteresis; it also waits for the itime current
            if (vdd < VDD_GOOD_FALL || iref * ITIME_RATIO < ITIME_GOOD) good = 1'b0;
            else if (vdd > VDD_GOOD_RISE) good = 1'b1;

            // en after T_EN, the one-shot from the release; a new release restarts both
            if (!good || pd) begin
                en = 1'b0;
                t_en_left = T_EN;
                t_shot_left = T_ONESHOT;
                t_on_left = T_OTA_ON;
            end else begin
                if (t_shot_left > 0.0) t_shot_left = t_shot_left - DT;
                if (!en) begin
                    t_en_left = t_en_left - DT;
                    if (t_en_left <= 0.0) en = 1'b1;
                end else if (t_on_left > 0.0) t_on_left = t_on_left - DT;
            end
            fast_was = fast;
            fast = !en || t_shot_left > 0.0;
            ota_on = en && t_on_left <= 0.0;

            // reference filter
            vg = gate(iref);
            viref = vg + iref * R_IREF;
            vref = relax(vref, vg, fast ? TAU_REF_FAST : TAU_REF);

            // out node: OTA behind RO once on, Riso (bypassed by RB while fast) into the load, clamp
            g_ro = ota_on ? 1.0 / RO : 0.0;
            g_clamp = en ? 0.0 : 1.0 / RCLAMP;
            r_path = fast ? RISO * RB / (RISO + RB) : RISO;
            g_path = 1.0 / (r_path + RLINE / NS);
            v_out = (g_ro * vo + g_path * v_sec[0]) / (g_ro + g_path + g_clamp);
            v_fb = (q_fb + CF * v_out) / (CF + CFB);

            // OTA: one pole about its follower level, slew-limited, inside its output swing;
            // it slews faster in wake-up, rising from 0 V
            if (ota_on) begin
                target = relax(vo, vref + VOS + A0 * (vref + VOS - v_fb), 1.0 / WP);
                if (fast) target = clip(target, vo - SR_DOWN_WAKE * DT, vo + SR_UP_WAKE * DT);
                else target = clip(target, vo - SR_DOWN * DT, vo + SR_UP * DT);
                vo = clip(target, 0.0, vdd - VO_DROP);
            end else begin
                vo = 0.0;
            end
            v_out = (g_ro * vo + g_path * v_sec[0]) / (g_ro + g_path + g_clamp);

            // line: Riso (or the bypass) from out, RF to fb, the cells' currents
            for (int i = 0; i < NS; i++) v_next[i] = line_row(fast, i);
            for (int k = 0; k < NS; k++) v_sec[k] = v_next[k];
            v_far = v_sec[NS - 1];

            // summing node: RF current charges CF and CFB; CF shorted while fast, the short's
            // conductance linear in out through its values at VG_NOM and half of it
            if (fast) begin
                g_short = 1.0 / RSHORT + (1.0 / RSHORT_HALF - 1.0 / RSHORT) * clip(2.0 - 2.0 * v_out / VG_NOM, 0.0, 2.0);
                target = (CF + CFB) * (v_far / RF + v_out * g_short) / (1.0 / RF + g_short) - CF * v_out;
                tau = (CF + CFB) / (1.0 / RF + g_short);
            end else begin
                target = (CF + CFB) * v_far - CF * v_out;
                tau = (CF + CFB) * RF;
            end
            q_fb = relax(q_fb, target, tau);

            // bypass and short open at the one-shot's end: their charge into fb stays on q_fb;
            // out holds none, so its charge divides between the OTA's RO and the line's path
            if (fast_was && !fast) begin
                q_fb = q_fb + Q_OPEN_FB;
                v_sec[0] = v_sec[0] + (Q_OPEN_LINE + Q_OPEN_OUT * g_path / (g_ro + g_path + g_clamp)) * NS / CLOAD;
                v_far = v_sec[NS - 1];
            end
            v_fb = (q_fb + CF * v_out) / (CF + CFB);

            i_path = g_path * (v_out - v_sec[0]);
            vline = v_sec[0] + i_path * RLINE / NS;
            vsense = v_far;
        end
    end

endmodule
