// one_register.v ---------------------------------------------------------
// One sg13g2_dfrbpq_1 for the clock energy of its tables
// ------------------------------------------------------------------------

module one_register (clk, rst_n, d, q);
    input  clk;
    input  rst_n;
    input  d;
    output q;

    sg13g2_dfrbpq_1 register (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q));
endmodule
