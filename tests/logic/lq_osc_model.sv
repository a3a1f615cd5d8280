// lq_osc_model: TEST MODEL, not synthesisable, not part of the product.
//
// Behavioural stand-in for the trimmed oscillator and its squarer, with the
// product's trim law:
//
//     f(code, srch) = F_CAL * sqrt((K0 + code + 0.5 - srch/2) / (K0 + c_star + 0.5))
//
// K0 = 10 (lq_ota2). With srch = 0 (half-unit leg on, in use) the exact 1.000 MHz code is
// c_star, a real number the bench sets (hierarchically) before each case.
//
// SQ is made by integrating phase: each half period ends when the phase reaches
// one half cycle; a change of CODE or SRCH part-way changes the rate from that
// instant on (no jump in phase). While RUN is low, SQ holds 0.

`timescale 1ns / 1fs

module lq_osc_model #(
    parameter real F_CAL = 1.0e6,  // Hz, the frequency at code = c_star in use
    parameter real K0    = 10.0
) (
    input  logic       run,
    input  logic [6:0] code,
    input  logic       srch,
    output logic       sq
);

    real c_star = 64.0;  // set by the bench

    function automatic real freq(input logic [6:0] c, input logic s);
        freq = F_CAL * $sqrt((K0 + $itor(c) + 0.5 - 0.5 * $itor(s)) / (K0 + c_star + 0.5));
    endfunction

    real ph;   // fraction of the current half period already run
    real t0;   // ns, time of the last rate change
    real r;    // half periods per ns
    real dt;   // ns to the end of this half period at the present rate
    bit  hit;

    initial sq = 1'b0;

    always begin
        wait (run);
        ph = 0.0;
        while (run) begin
            t0  = $realtime;
            r   = 2.0 * freq(code, srch) * 1.0e-9;
            dt  = (1.0 - ph) / r;
            hit = 1'b0;
            fork : half
                begin #(dt) hit = 1'b1; end
                @(code or srch or run);
            join_any
            disable half;
            if (hit) begin
                sq = ~sq;
                ph = 0.0;
            end else begin
                ph = ph + ($realtime - t0) * r;
            end
        end
        sq = 1'b0;
    end

endmodule
