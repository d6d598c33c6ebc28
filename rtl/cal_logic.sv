// Successive-approximation search of the error amplifier trim at power-up.

module cal_logic (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       cmp,   // O1 above D1
    output reg        cal,
    output wire       eq,
    output wire       lclk,
    output reg  [5:0] trim,
    output reg        done
);

    reg       settled;
    reg       compare;  // second cycle of a bit
    reg [5:0] mask;     // bit under test
    reg       fire;
    reg       equalize;

    // SEARCH
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            settled  <= 1'b0;
            compare  <= 1'b0;
            mask     <= 6'b100000;
            trim     <= 6'd32;
            cal      <= 1'b1;
            equalize <= 1'b1;
            done     <= 1'b0;
        end else if (!done) begin
            if (!settled) begin
                settled  <= 1'b1;
            end else if (!compare) begin
                compare  <= 1'b1;
                equalize <= 1'b0;
            end else begin
                compare  <= 1'b0;
                mask     <= mask >> 1;
                // An unknown cmp clears the bit, as a low one would.
                if (cmp)
                    trim     <= trim | (mask >> 1);
                else
                    trim     <= (trim & ~mask) | (mask >> 1);
                if (mask[0]) begin
                    cal      <= 1'b0;
                    equalize <= 1'b0;
                    done     <= 1'b1;
                end else begin
                    equalize <= 1'b1;
                end
            end
        end
    end

    // LATCH CLOCK
    // fire changes only on falling edges and compare only on rising ones, so
    // their AND cannot glitch. lclk rises mid-cycle and falls at the sampling edge.
    always @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            fire <= 1'b0;
        else
            fire <= compare;
    end

    assign lclk = fire & compare;

    // EQUALIZER
    // EQ rises at the edge where LCLK falls. Gating it with LCLK makes it wait for LCLK to
    // be low, so the two never overlap whatever the delays of the two paths.
    assign eq = equalize & ~lclk;

endmodule
