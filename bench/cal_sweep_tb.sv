// Power-up calibration of the model with the real SAR logic over seeded offsets.

`timescale 1ns/1ps

module cal_sweep_tb;

    reg        clk = 1'b0;
    reg        rst_n = 1'b0;
    wire       cal, eq, lclk, done, cmp;
    wire [5:0] trim;

    cal_logic logic_under_test (
        .clk(clk), .rst_n(rst_n), .cmp(cmp),
        .cal(cal), .eq(eq), .lclk(lclk), .trim(trim), .done(done)
    );

    pretrimo_model dut (.cal(cal), .eq(eq), .lclk(lclk), .trim(trim), .cmp(cmp));

    always #500 clk = ~clk;

    // DRAWS
    integer count, seed, sigma_uv, out, draw, cycles;
    real target, vos;
    string file;

    initial begin
        if (!$value$plusargs("count=%d", count) || !$value$plusargs("seed=%d", seed)
                || !$value$plusargs("sigma_uv=%d", sigma_uv) || !$value$plusargs("out=%s", file))
            $fatal(1, "cal_sweep: needs +count, +seed, +sigma_uv and +out");
        out = $fopen(file, "w");
        if (out == 0)
            $fatal(1, "cal_sweep: cannot write %s", file);
        $fdisplay(out, "# draw vos_mv untrimmed_mv code cycles vout_error_pct");

        // 1 mA as a resistor, as in the regulator bench
        #1;
        dut.g_load = 1e-3 / 1.2;
        target = dut.vref / dut.beta;

        for (draw = 1; draw <= count; draw = draw + 1) begin
            vos = $dist_normal(seed, 0, sigma_uv) * 1e-6;
            dut.vos = vos;

            // SEARCH
            @(negedge clk) rst_n = 1'b0;
            @(negedge clk) rst_n = 1'b1;
            cycles = 0;
            while (cal !== 1'b0 && cycles < 40) begin
                @(posedge clk);
                cycles = cycles + 1;
                #1;
            end

            // LOOP CLOSED
            // The loop starts from its own equilibrium and settles for 20 us more.
            dut.settle();
            #20000;
            $fdisplay(out, "%0d %.4f %.4f %0d %0d %.5f", draw, vos * 1e3, (vos + dut.v_sys) * 1e3,
                      trim, cycles, 100.0 * (dut.vout - target) / target);
        end
        $fclose(out);
        $finish;
    end

endmodule
