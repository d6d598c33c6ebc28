// Behavioural model of the Pretrimo regulator: the calibration comparator and the two-stage loop.

`timescale 1ns/1ps

module pretrimo_model (
    input  wire       cal,
    input  wire       eq,
    input  wire       lclk,
    input  wire [5:0] trim,
    output reg        cmp
);

    parameter real DT = 1e-9;  // fixed step, s

    // PARAMETERS
    // Read from the file given by +params=FILE, one "name value" a line, in SI units.
    real vin, vref, beta, r_div;
    real gm1, r1, i_tail, c_o1, v_d1, v_sys, lsb;
    real i_lo, i_hi, vsg_lo, gm_lo, gm_hi, gds_lo, gds_hi, cgs_lo, cgs_hi, cgd, cdb;
    real rz, cc, c_out;

    // INPUTS SET BY THE TESTBENCH
    real vos = 0.0;      // untrimmed input offset in series with INP, V
    real i_step = 0.0;   // current sink at VOUT, A
    real g_load = 0.0;   // resistive load at VOUT, S

    // STATE
    real vout, vg, vcc;  // VOUT, pass gate G, voltage across Cc
    real i1, ip, ic, vd;

    // DERIVED
    real k_gm, k_gds, vsd_char;

    // PARAMETER FILE
    string file;
    string keys [0:63];
    real values [0:63];
    integer count;

    task automatic read_file;
        string name, line;
        integer fd, fields;
        real value;

        if (!$value$plusargs("params=%s", file))
            $fatal(1, "model: no +params=FILE");
        fd = $fopen(file, "r");
        if (fd == 0)
            $fatal(1, "model: cannot read %s", file);
        count = 0;
        while ($fgets(line, fd) != 0) begin
            fields = $sscanf(line, "%s %f", name, value);
            if (fields < 1 || name.substr(0, 0) == "#")
                continue;
            if (fields != 2 || count == 64)
                $fatal(1, "model: cannot read the line '%s' of %s", line, file);
            keys[count] = name;
            values[count] = value;
            count = count + 1;
        end
        $fclose(fd);
    endtask

    function automatic real param(input string name);
        for (int n = 0; n < count; n++)
            if (keys[n] == name)
                return values[n];
        $fatal(1, "model: no parameter %s in %s", name, file);
        return 0.0;
    endfunction

    task automatic read_params;
        read_file;
        vin    = param("vin");
        vref   = param("vref");
        beta   = param("beta");
        r_div  = param("r_div");
        gm1    = param("gm1");
        r1     = param("r1");
        i_tail = param("i_tail");
        c_o1   = param("c_o1");
        v_d1   = param("v_d1");
        v_sys  = param("v_sys");
        lsb    = param("lsb");
        i_lo   = param("i_lo");
        i_hi   = param("i_hi");
        vsg_lo = param("vsg_lo");
        gm_lo  = param("gm_lo");
        gm_hi  = param("gm_hi");
        gds_lo = param("gds_lo");
        gds_hi = param("gds_hi");
        cgs_lo = param("cgs_lo");
        cgs_hi = param("cgs_hi");
        cgd    = param("cgd");
        cdb    = param("cdb");
        rz     = param("rz");
        cc     = param("cc");
        c_out  = param("c_out");
    endtask

    // PASS DEVICE
    // gm follows I^k_gm and gds follows I^k_gds between the two characterised currents. Integrating
    // dI/dVsg = gm(I) from the low point gives the channel current in closed form.
    function automatic real channel_current(input real vsg);
        real base;
        base = i_lo ** (1.0 - k_gm) + (1.0 - k_gm) * gm_lo * i_lo ** (-k_gm) * (vsg - vsg_lo);
        return base > 0.0 ? base ** (1.0 / (1.0 - k_gm)) : 0.0;
    endfunction

    function automatic real pass_gds(input real current);
        return current > 0.0 ? gds_lo * (current / i_lo) ** k_gds : 0.0;
    endfunction

    function automatic real pass_cgs(input real current);
        real x;
        x = (current - i_lo) / (i_hi - i_lo);
        x = x < 0.0 ? 0.0 : (x > 1.0 ? 1.0 : x);
        return cgs_lo + x * (cgs_hi - cgs_lo);
    endfunction

    function automatic real pass_current(input real gate, input real drain);
        real channel;
        channel = channel_current(vin - gate);
        return channel + pass_gds(channel) * ((vin - drain) - vsd_char);
    endfunction

    // Inverse of channel_current, for the starting point.
    function automatic real gate_for(input real current);
        return vin - (vsg_lo + (current ** (1.0 - k_gm) - i_lo ** (1.0 - k_gm))
                              / ((1.0 - k_gm) * gm_lo * i_lo ** (-k_gm)));
    endfunction

    // CALIBRATION
    // Input-referred offset left at a code. Raising the code lowers O1.
    function automatic real residual(input [5:0] code);
        return vos + v_sys - (code - 32.0) * lsb;
    endfunction

    // The latch fires on the rise of LCLK. With EQ high, O1 and D1 are shorted and it decides nothing.
    always @(posedge lclk) begin
        if (eq === 1'b1 || cal !== 1'b1 || ^trim === 1'bx)
            cmp <= 1'bx;
        else
            cmp <= residual(trim) > 0.0;
    end

    // START
    // The loop starts in regulation at the initial load, as the transistor load step does.
    task automatic settle;
        vout = (vref - residual(trim)) / beta;
        ip = i_step + (g_load + 1.0 / r_div) * vout;
        vg = gate_for(ip);
        vcc = vg - vout;
    endtask

    initial begin
        cmp = 1'bx;
        read_params;
        k_gm = $ln(gm_hi / gm_lo) / $ln(i_hi / i_lo);
        k_gds = $ln(gds_hi / gds_lo) / $ln(i_hi / i_lo);
        // k_gm reaches 1 in weak inversion, where the closed form divides by zero.
        if (k_gm > 0.99)
            k_gm = 0.99;
        vsd_char = vin - vref / beta;
        vout = 0.0;
        vg = vin;
        vcc = vin;
    end

    // LOOP
    // One explicit step of the node equations at G and VOUT. Cgd couples the two nodes, so
    // the two derivatives come from a 2 x 2 solve.
    real c_g, c_l, det, ig, iout, dvg, dvout;

    always #(DT * 1e9) begin
        ip = pass_current(vg, vout);
        ic = (vg - vout - vcc) / rz;

        if (cal === 1'b1 || cal === 1'bx) begin
            // G held at VIN by the pull-up, first stage off the gate
            vg = vin;
            c_l = c_out + cdb + cgd;
            dvout = (ip + ic - i_step - (g_load + 1.0 / r_div) * vout) / c_l;
            vcc = vcc + DT * ic / cc;
            vout = vout + DT * dvout;
        end else begin
            vd = beta * vout - vref + residual(trim);
            i1 = i_tail * $tanh(gm1 * vd / i_tail) - (vg - v_d1) / r1;

            c_g = pass_cgs(ip) + c_o1;
            c_l = c_out + cdb;
            ig = i1 - ic;
            iout = ip + ic - i_step - (g_load + 1.0 / r_div) * vout;
            det = (c_g + cgd) * (c_l + cgd) - cgd * cgd;
            dvg = ((c_l + cgd) * ig + cgd * iout) / det;
            dvout = (cgd * ig + (c_g + cgd) * iout) / det;

            vg = vg + DT * dvg;
            vout = vout + DT * dvout;
            vcc = vcc + DT * ic / cc;
        end
    end

endmodule
