`timescale 1ns/1ps

module cal_logic_tb;

    localparam real PERIOD = 1000.0;  // 1 MHz
    localparam integer LAST_EDGE = 13;  // CAL falls here, counted from the release of rst_n
    localparam integer TIMEOUT = 40;  // cycles to wait for the fall of CAL

    reg clk = 1'b0;
    reg rst_n = 1'b0;
    wire cal, eq, lclk, done, cmp;
    wire [5:0] trim;

    cal_logic sar (
        .clk(clk), .rst_n(rst_n), .cmp(cmp),
        .cal(cal), .eq(eq), .lclk(lclk), .trim(trim), .done(done)
    );

    pretrimo_model dut (.cal(cal), .eq(eq), .lclk(lclk), .trim(trim), .cmp(cmp));

    always #(PERIOD / 2) clk = ~clk;

    // CHECKS
    integer failures = 0;
    integer checks = 0;
    string label;

    task automatic check(input bit ok, input string what);
        checks = checks + 1;
        if (!ok) begin
            failures = failures + 1;
            $display("FAIL %.0f ns %s: %s", $realtime, label, what);
        end
    endtask

    function automatic bit known(input [9:0] bits);
        return ^bits !== 1'bx;
    endfunction

    // EXPECTED CODES
    // One count for every code from 1 to 63 with a positive residual
    function automatic integer expected_code;
        integer count = 0;
        for (int code = 1; code < 64; code++)
            if (dut.residual(code) > 0.0)
                count = count + 1;
        return count;
    endfunction

    // A bit given an unknown decision is cleared, as the logic does with a low cmp.
    function automatic integer expected_with_unknown(input [5:0] unknown);
        reg [5:0] code, mask;
        bit keep;
        code = 6'd32;
        mask = 6'b100000;
        for (int b = 5; b >= 0; b--) begin
            keep = !unknown[b] && dut.residual(code) > 0.0;
            code = keep ? code | (mask >> 1) : (code & ~mask) | (mask >> 1);
            mask = mask >> 1;
        end
        return code;
    endfunction

    // Offset whose zero of the residual falls in the middle of the interval of a code
    function automatic real offset_for(input real code);
        return (code + 0.5 - 32.0) * dut.lsb - dut.v_sys;
    endfunction

    // TIMING
    // Cycle n runs from rising edge n to edge n + 1, counted from the release of rst_n. Cycle 0
    // settles, each bit then takes an odd cycle with EQ high and an even one (2 to 12) with LCLK.
    bit active = 0;
    integer edges = 0;
    integer pulses [0:5];
    reg [5:0] unknown_bits = 6'b0;  // decisions given an unknown cmp
    reg [5:0] seen_high = 6'b0, seen_low = 6'b0;
    bit record = 0;

    function automatic bit second_cycle(input integer cycle);
        return cycle >= 2 && cycle <= 12 && cycle % 2 == 0;
    endfunction

    always @(posedge clk)
        if (active)
            edges = edges + 1;

    // Outputs move only at clock edges, so one look 1 ns after every edge sees every state.
    always @(clk) begin
        #1;
        if (active) begin
            check(known({cal, eq, lclk, trim, done}),
                  $sformatf("outputs unknown: cal=%b eq=%b lclk=%b trim=%b done=%b", cal, eq, lclk, trim, done));
            check(!(eq === 1'b1 && lclk === 1'b1), "EQ and LCLK high together");
            check(lclk === (clk === 1'b0 && second_cycle(edges)),
                  $sformatf("LCLK %b in cycle %0d, clock %b", lclk, edges, clk));
            check(eq === (edges < 2 || (edges % 2 == 1 && edges < LAST_EDGE)),
                  $sformatf("EQ %b in cycle %0d", eq, edges));
            check(cal === (edges < LAST_EDGE) && done === (edges >= LAST_EDGE),
                  $sformatf("CAL %b DONE %b in cycle %0d", cal, done, edges));
        end
    end

    // EQ and LCLK are also watched at every change, delta cycles included.
    always @(eq or lclk)
        if (active && eq === 1'b1 && lclk === 1'b1)
            check(1'b0, $sformatf("EQ and LCLK high together at %0t", $time));

    always @(posedge lclk)
        if (active) begin
            check(second_cycle(edges), $sformatf("LCLK rises in cycle %0d", edges));
            if (second_cycle(edges))
                pulses[edges / 2 - 1] = pulses[edges / 2 - 1] + 1;
        end

    // UNKNOWN DECISIONS
    // The input is forced for the whole second cycle of a chosen bit, from just after the edge
    // that starts it to just after the edge that takes the decision.
    always @(posedge clk) begin
        #1;
        if (active && second_cycle(edges) && unknown_bits[6 - edges / 2])
            force sar.cmp = 1'bx;
        else if (unknown_bits != 6'b111111)
            release sar.cmp;
    end

    // Each decision is read from the code just after its edge.
    integer decided;

    always @(posedge clk) begin
        #1;
        decided = 6 - (edges - 1) / 2;
        if (active && edges >= 3 && edges <= LAST_EDGE && edges % 2 == 1) begin
            if (unknown_bits[decided])
                check(trim[decided] === 1'b0, $sformatf("bit %0d kept on an unknown decision", decided));
            else if (record && trim[decided])
                seen_high[decided] = 1'b1;
            else if (record)
                seen_low[decided] = 1'b1;
        end
    end

    // ONE SEARCH
    task automatic search(input integer expected, input [5:0] unknown);
        reg [5:0] code;
        integer fall_edge;

        unknown_bits = unknown;
        record = unknown == 6'b0;
        if (unknown == 6'b111111)
            force sar.cmp = 1'bx;

        @(posedge clk);
        #10 rst_n = 1'b0;
        active = 0;
        edges = 0;
        for (int n = 0; n < 6; n++)
            pulses[n] = 0;
        repeat (2) @(posedge clk);
        #10 rst_n = 1'b1;
        active = 1;

        fall_edge = -1;
        for (int n = 0; n < TIMEOUT && fall_edge < 0; n++) begin
            @(posedge clk);
            #10;
            if (cal !== 1'b1)
                fall_edge = edges;
        end
        code = trim;
        if (fall_edge < 0)
            check(0, $sformatf("CAL still high after %0d cycles", TIMEOUT));
        else
            check(fall_edge == LAST_EDGE, $sformatf("CAL fell after %0d rising edges", fall_edge));
        check(trim === expected[5:0], $sformatf("code %0d, expected %0d", trim, expected));
        check(done === 1'b1, "DONE low after the fall of CAL");
        for (int n = 0; n < 6; n++)
            check(pulses[n] == 1, $sformatf("%0d LCLK pulses for bit %0d", pulses[n], 5 - n));

        // Nothing moves once the loop is closed.
        repeat (4) @(posedge clk);
        #10;
        check(trim === code && cal === 1'b0 && done === 1'b1, "outputs moved after the search");

        active = 0;
        unknown_bits = 6'b0;
        release sar.cmp;
    endtask

    // SEARCHES
    integer expected;

    initial begin
        #(PERIOD / 4);

        // Every code from end stop to end stop, and beyond both
        for (int target = -40; target <= 103; target++) begin
            if (target > -4 && target < 68 || target % 20 == 0) begin
                dut.vos = offset_for(target);
                expected = expected_code();
                label = $sformatf("target %0d", target);
                check(expected == (target < 0 ? 0 : target > 63 ? 63 : target),
                      $sformatf("offset %.3g V gives code %0d", dut.vos, expected));
                search(expected, 6'b0);
            end
        end
        label = "every code";
        for (int b = 0; b < 6; b++) begin
            check(seen_high[b], $sformatf("bit %0d never kept", b));
            check(seen_low[b], $sformatf("bit %0d never cleared", b));
        end

        // Unknown cmp for one decision, at codes where the model keeps and clears each bit
        for (int b = 0; b < 6; b++)
            for (int target = 21; target <= 63; target += 21) begin
                dut.vos = offset_for(target);
                label = $sformatf("target %0d, bit %0d unknown", target, b);
                search(expected_with_unknown(6'b1 << b), 6'b1 << b);
            end

        // Unknown cmp for a whole search, which clears every bit
        for (int target = 0; target <= 63; target += 63) begin
            dut.vos = offset_for(target);
            label = $sformatf("target %0d, cmp unknown", target);
            search(0, 6'b111111);
        end

        $display("CAL_LOGIC_TB failures=%0d checks=%0d", failures, checks);
        $finish;
    end

    // A hung search is a crash, so the summary line is left out.
    initial begin
        #(PERIOD * 20000);
        $fatal(1, "cal_logic_tb: time-out");
    end

endmodule
