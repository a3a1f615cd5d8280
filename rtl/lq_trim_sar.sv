// lq_trim_sar: production trim search of lavender-quad (plan of record, section 5
// 'Trim logic'; design review finding R3).
//
// Algorithm, in the specification's terms:
//   * A rising edge of START (synchronised by two flops; START must stay high for at
//     least one CLK period) begins a search; START is ignored during a search. SRCH
//     rises and stays high for the whole search: it turns the oscillator's half-unit
//     trim leg off.
//   * For bit 6 down to bit 0 of the 7-bit code:
//       - the trial code is the bits kept so far with this bit set;
//       - SQ (the squared oscillator output, asynchronous to CLK) passes through a
//         two-flop synchroniser; its rising edges are detected on CLK;
//       - 2 rising edges of SQ are let pass (not counted) while the oscillator
//         settles at the trial code; the 3rd opens the count;
//       - CLK cycles are counted from that edge to the 16th rising edge after it
//         (16 periods of SQ: 320 counts of the 20 MHz CLK at exactly 1.000 MHz);
//       - the bit is kept if the count is above 320 (period too long, frequency
//         too low: more trim is needed), else it is cleared.
//   * After bit 0, SRCH falls, DONE rises and CODE holds the code to fuse, until the
//     next rising edge of START or a reset.
//   * R3: the half-unit leg is off during the search and on in use, so each bit is
//     judged half a step low and the code found rounds to the nearest code rather
//     than truncating.
//   * The count is quantised to one CLK cycle (0.31 % of 16 periods). Where the
//     16-period time at a trial code is within one cycle of 320, the decision depends
//     on SQ's phase against CLK, and the code found may be one below the nearest
//     (with the trim law of tests/logic, K0 = 10: c_star = x.8 from x = 64 on, and
//     x.2 from x = 98 on).
//
// Counter: 10 bits, saturating at 1023, so it does not wrap for 16 periods of any
// SQ down to 20 MHz * 16 / 1023 = 0.31 MHz (0.5 MHz gives 640 counts).
//
// Stuck oscillator: a watchdog counts CLK cycles since the last rising edge of SQ
// (or since the trial code was set). If it reaches 1023 cycles (51 us, SQ slower
// than about 20 kHz or not toggling) the trial ends at once as 'frequency too
// low': the bit is kept and FAIL is set. FAIL stays set until the next search, so a
// stuck SQ ends the search in about 7 * 51 us with CODE = 127, DONE = 1, FAIL = 1;
// a code found with FAIL = 1 is not to be fused.
//
// Out of a reset, and until the first search, CODE is 64 (mid-scale, the untrimmed
// code), SRCH, DONE and FAIL are 0.

`timescale 1ns / 1ps

module lq_trim_sar (
    input  logic       clk,    // 20 MHz bench clock
    input  logic       rst_n,  // asynchronous reset, active low
    input  logic       start,  // rising edge begins a search (pulse or level)
    input  logic       sq,     // squared oscillator output, asynchronous to clk
    output logic [6:0] code,   // trim code to the oscillator; the code to fuse at DONE
    output logic       srch,   // high during the search: half-unit trim leg off
    output logic       done,   // high when the search has ended and CODE is held
    output logic       fail    // high with DONE if a trial saw no SQ edges (stuck SQ)
);

    localparam int          CW       = 10;    // count and watchdog width
    localparam logic [3:0]  N_SETTLE = 4'd2;  // SQ edges let pass at each trial code
    localparam logic [3:0]  N_LAST   = 4'd15; // 16 periods: edges 1..16 after the opening one
    localparam logic [CW-1:0] N_REF  = 10'd320; // 16 periods of 1.000 MHz in 20 MHz cycles
    localparam logic [CW-1:0] C_MAX  = '1;    // saturation of the count, watchdog time-out

    typedef enum logic [1:0] {IDLE, SETTLE, MEAS, DONE} state_t;

    state_t          state;
    logic [2:0]      sq_sync;     // [0], [1]: synchroniser; [2]: previous value, for the edge
    logic [2:0]      st_sync;     // the same for START
    logic [2:0]      bitn;        // bit under trial, 6 down to 0
    logic [3:0]      nedge;       // SQ edges seen in this phase
    logic [CW-1:0]   cnt;         // CLK cycles since the opening edge (saturating)
    logic [CW-1:0]   wd;          // CLK cycles since the last SQ edge (watchdog)

    wire sq_rise = sq_sync[1] & ~sq_sync[2];
    wire go      = st_sync[1] & ~st_sync[2];
    wire timeout = (wd == C_MAX);
    wire keep    = (cnt > N_REF);  // period too long: frequency too low, keep the bit

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sq_sync <= '0;
            st_sync <= '0;
        end else begin
            sq_sync <= {sq_sync[1:0], sq};
            st_sync <= {st_sync[1:0], start};
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            code  <= 7'd64;
            srch  <= 1'b0;
            done  <= 1'b0;
            fail  <= 1'b0;
            bitn  <= 3'd6;
            nedge <= '0;
            cnt   <= '0;
            wd    <= '0;
        end else begin
            case (state)
                IDLE, DONE: begin
                    if (go) begin
                        // First trial: bit 6 alone.
                        state <= SETTLE;
                        code  <= 7'd64;
                        srch  <= 1'b1;
                        done  <= 1'b0;
                        fail  <= 1'b0;
                        bitn  <= 3'd6;
                        nedge <= '0;
                        wd    <= '0;
                    end
                end

                SETTLE, MEAS: begin
                    // Count: CLK cycles from the opening edge (saturating).
                    if (cnt != C_MAX) cnt <= cnt + 1'b1;
                    // Watchdog: cleared by each SQ edge.
                    if (sq_rise)          wd <= '0;
                    else if (!timeout)    wd <= wd + 1'b1;

                    if (timeout || (state == MEAS && sq_rise && nedge == N_LAST)) begin
                        // End of this trial: keep the bit if the count is above 320
                        // or if SQ stopped (treated as frequency too low).
                        code[bitn] <= timeout ? 1'b1 : keep;
                        if (timeout) fail <= 1'b1;
                        nedge <= '0;
                        wd    <= '0;
                        if (bitn == 3'd0) begin
                            state <= DONE;
                            srch  <= 1'b0;
                            done  <= 1'b1;
                        end else begin
                            state            <= SETTLE;
                            bitn             <= bitn - 1'b1;
                            code[bitn - 1'b1] <= 1'b1;  // next trial bit
                        end
                    end else if (sq_rise) begin
                        if (state == SETTLE && nedge == N_SETTLE) begin
                            // The 3rd edge at this trial code opens the count: with
                            // cnt = 1 here, at the closing edge cnt holds the number
                            // of CLK cycles between the two detected edges.
                            state <= MEAS;
                            nedge <= '0;
                            cnt   <= 10'd1;
                        end else begin
                            nedge <= nedge + 1'b1;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
