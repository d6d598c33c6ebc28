.include pretrimo_core.spice

.subckt pretrimo VIN VSS VREF CLK RST_N FFEN VOUT

* ANALOG CORE
Xcore VIN VSS VREF FB FB FFEN VOUT cal eq lclk trim5 trim4 trim3 trim2 trim1 trim0 cmp pretrimo_core

* CALIBRATION LOGIC
* d_cosim maps the first node of a list to the MSB: din = {cmp, rst_n, clk}, dout = {done, cal, eq, lclk, trim[5:0]}.
Ain [cmp RST_N CLK] [cmp_d rst_n_d clk_d] logic_in
Alogic [cmp_d rst_n_d clk_d] [done_d cal_d eq_d lclk_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] cal_logic
Aout [done_d cal_d eq_d lclk_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [done cal eq lclk trim5 trim4 trim3 trim2 trim1 trim0] logic_out

.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_cosim.vvp"]
* One threshold, as a CMOS input buffer has. With a band between two thresholds the bridge gives X
* whenever a time point falls inside a clock edge, and 0 to X to 1 is two rising edges to the logic.
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
* Edges of 5 ns instead of the bridge default of 1 ns. Every output drives a CMOS input buffer in the core.
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n

.ends pretrimo
