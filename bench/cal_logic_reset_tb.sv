`timescale 1ns/1ps

module cal_logic_reset_tb;

    localparam real PERIOD = 1000.0;  // 1 MHz

    // Assigned at time 0 rather than in the declaration, so the flops see the fall of rst_n
    // from X as an asynchronous reset before the first clock edge.
    reg clk, rst_n;
    wire cal, eq, lclk, done;
    wire [5:0] trim;

    initial begin
        clk = 1'b0;
        rst_n = 1'b0;
    end

    always #(PERIOD / 2) clk = ~clk;

    // The comparator has not decided anything at power-up.
    cal_logic sar (
        .clk(clk), .rst_n(rst_n), .cmp(1'bx),
        .cal(cal), .eq(eq), .lclk(lclk), .trim(trim), .done(done)
    );

    // UNKNOWN OUTPUTS
    // Counted in output bits (cal, eq, lclk, done and the six trim bits), each bit once however
    // often it is seen unknown, so the figure runs from 0 to 10.
    localparam integer BITS = 10;
    reg [BITS - 1:0] unknown = '0;
    string names [BITS] = '{"trim[0]", "trim[1]", "trim[2]", "trim[3]", "trim[4]", "trim[5]",
                            "done", "lclk", "eq", "cal"};

    task automatic sample(input string when);
        reg [BITS - 1:0] bits;
        bits = {cal, eq, lclk, done, trim};
        for (int n = 0; n < BITS; n++)
            if (bits[n] !== 1'b0 && bits[n] !== 1'b1 && !unknown[n]) begin
                unknown[n] = 1'b1;
                $display("UNKNOWN %.0f ns %s: %s = %b", $realtime, when, names[n], bits[n]);
            end
    endtask

    // Sampled 1 ns after each clock edge, in reset and then through a whole search with an
    // unknown cmp and past its end
    initial begin
        #1 sample("reset asserted");
        repeat (6) begin
            @(clk) #1;
            sample("in reset");
        end
        @(posedge clk) #10 rst_n = 1'b1;
        repeat (40) begin
            @(clk) #1;
            sample("after release");
        end
        $display("CAL_LOGIC_RESET unknown_outputs=%0d", $countones(unknown));
        $finish;
    end

endmodule
