// lq_trim_sar_cosim: thin wrapper of lq_trim_sar for ngspice's d_cosim (Icarus,
// simulation="ivlng"). Not part of the product: it only gathers the ports into
// one input vector and one output vector, the form the d_cosim instance takes.
//
// In the d_cosim instance the bits of each vector are listed most significant
// first:  [clk rst_n start sq]  [code6 ... code0 srch done fail].

`timescale 1ns / 1ps

module lq_trim_sar_cosim (
    input  logic [3:0] din,   // {clk, rst_n, start, sq}
    output logic [9:0] dout   // {code[6:0], srch, done, fail}
);

    lq_trim_sar u_sar (
        .clk  (din[3]),
        .rst_n(din[2]),
        .start(din[1]),
        .sq   (din[0]),
        .code (dout[9:3]),
        .srch (dout[2]),
        .done (dout[1]),
        .fail (dout[0])
    );

endmodule
