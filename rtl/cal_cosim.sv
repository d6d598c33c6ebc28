// Single-vector wrapper of cal_logic for ngspice d_cosim.

`timescale 1ns/1ps

module cal_cosim (
    input  wire [2:0] din,  // {cmp, rst_n, clk}
    output wire [9:0] dout  // {done, cal, eq, lclk, trim[5:0]}
);

    cal_logic logic_core (
        .clk   (din[0]),
        .rst_n (din[1]),
        .cmp   (din[2]),
        .cal   (dout[8]),
        .eq    (dout[7]),
        .lclk  (dout[6]),
        .trim  (dout[5:0]),
        .done  (dout[9])
    );

endmodule
