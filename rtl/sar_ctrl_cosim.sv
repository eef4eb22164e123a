// sar_ctrl_cosim.sv ------------------------------------------------------
// sar_ctrl packed into vectors for ngspice d_cosim
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_ctrl_cosim (
    input  wire [5:0]  pins_in,
    output wire [21:0] drive_out,
    output wire [28:0] result_out,
    output wire [8:0]  trim_out
);

    logic       clk;
    logic       rst_n;
    logic       start;
    logic       lownoise;
    logic       decision;
    logic       cal;
    logic       sample;
    logic       park;
    logic       comp_en;
    logic       lownoise_reg;
    logic [8:0] up_p;
    logic [8:0] dn_p;
    logic [8:0] up_n;
    logic [8:0] dn_n;
    logic [9:0] data;
    logic       valid;
    logic       cal_busy;
    logic [7:0] trim;

    // d_cosim hands the first element of its list to the leftmost bit.
    // The Icarus shim keeps one 32-bit word per port and hangs on a wider
    // output, so the outputs are split over three ports in list order.
    assign {clk, rst_n, start, lownoise, decision, cal} = pins_in;

    assign drive_out  = {sample, park, comp_en, lownoise_reg, up_p, dn_p};
    assign result_out = {up_n, dn_n, data, valid};
    assign trim_out   = {trim, cal_busy};

    sar_ctrl logic_core (
        .clk          (clk),
        .rst_n        (rst_n),
        .start        (start),
        .lownoise     (lownoise),
        .decision     (decision),
        .cal          (cal),
        .sample       (sample),
        .park         (park),
        .comp_en      (comp_en),
        .lownoise_reg (lownoise_reg),
        .up_p         (up_p),
        .dn_p         (dn_p),
        .up_n         (up_n),
        .dn_n         (dn_n),
        .data         (data),
        .valid        (valid),
        .cal_busy     (cal_busy),
        .trim         (trim)
    );

endmodule
