// Load step of the model in run state at code 32, 0.1 to 1 mA with 5 us edges.

`timescale 1ns/1ps

module load_step_tb;

    pretrimo_model dut (.cal(1'b0), .eq(1'b0), .lclk(1'b0), .trim(6'd32), .cmp());

    // LOAD
    // The same breakpoints as the transistor bench.
    function automatic real load(input real t);
        if (t < 20e-6) return 0.1e-3;
        if (t < 25e-6) return 0.1e-3 + 0.9e-3 * (t - 20e-6) / 5e-6;
        if (t < 55e-6) return 1e-3;
        if (t < 60e-6) return 1e-3 - 0.9e-3 * (t - 55e-6) / 5e-6;
        return 0.1e-3;
    endfunction

    real now, v_start, v_low, v_high;
    integer wave;
    string file;

    initial begin
        wave = 0;
        if ($value$plusargs("wave=%s", file))
            wave = $fopen(file, "w");
        #0.5;
        dut.i_step = load(0.0);
        dut.settle();
        v_low = 1e9;
        v_high = -1e9;
        while ($realtime < 90000.0) begin
            #10;
            now = $realtime * 1e-9;
            dut.i_step = load(now);
            if (now <= 20e-6)
                v_start = dut.vout;
            if (now > 20e-6 && now <= 55e-6 && dut.vout < v_low)
                v_low = dut.vout;
            if (now > 55e-6 && dut.vout > v_high)
                v_high = dut.vout;
            if (wave != 0)
                $fdisplay(wave, "%g %g %g %g", now, dut.vout, dut.vg, dut.i_step);
        end
        $display("vout_before_v = %.6f", v_start);
        $display("undershoot_mv = %.4f", (v_start - v_low) * 1e3);
        $display("overshoot_mv = %.4f", (v_high - v_start) * 1e3);
        $finish;
    end

endmodule
