// lockdet: the lock flag, from near, exact fb counts and vtok (R8, N5).
//
// near is captured on the falling refck edge (R7); vtok, from an asynchronous comparator,
// passes two flops on that edge.  Lock is qualified by
// NEAR_PRE reference cycles of near and vtok, followed at once by a window of W_LOCK
// cycles, with near and vtok still high in each, that counts exactly 2 W_LOCK fb edges
// (freqcnt counts both edges: one rising and one falling a cycle, P2).
// The unbroken run of NEAR_PRE + W_LOCK cycles of near is what rejects a slipping clock:
// a slip of x moves the edge by x Tref a cycle, so it stays inside a near window of total
// width w for at most w / (x Tref) cycles, fewer than 384 for any x > w / (384 Tref).
// That is the detector's floor (doc/logic.md, Lock): 5.9e-5 at tt_0p70v_25c (w = 45 ps),
// 8.5e-5 at ss_0p665v_125c (65 ps), 4.0e-5 at ff_0p735v_m40c (31 ps).  A slower slip,
// such as a stalled pump with vt held can make, crosses the window in more than one
// qualification: lock can rise on it and drops two cycles after the edge leaves the
// window.  Neither the count (it sees a slip once the edge has moved to the capture
// edge, half a period away) nor vtok (a held vt stays inside its trips) lowers the floor.
// Once locked, windows of W_LOCK cycles follow back to back; lock drops after two cycles
// in a row without near, on a window that does not count 2 W_LOCK, or on vtok low, and
// `drop` pulses (an unplanned loss).  `en` low clears lock without a drop: an orderly
// standby, a disable or a new calibration is not a loss of lock (R9).
module lockdet #(
    parameter int CW       = 12,
    parameter int W_LOCK   = 256,         // window, reference cycles; a locked one counts 2 W_LOCK
    parameter int NEAR_PRE = 128,         // cycles of near before the qualifying window
    parameter int OUT_RUN  = 32           // cycles of near and vtok before `run` (D6)
) (
    input  logic          refck,
    input  logic          rst_n,
    input  logic          en,             // the loop is closed (ACQUIRE, LOCKED)
    input  logic          near,
    input  logic          vtok,
    input  logic [CW-1:0] now,            // freqcnt: fb edges up to the last falling edge
    output logic          lock,
    output logic          drop,           // one cycle: lock lost without an orderly cause
    output logic          run             // unlocked, the last OUT_RUN cycles had near and vtok
);
    localparam int QW = $clog2(NEAR_PRE + W_LOCK + 1);
    localparam int WW = $clog2(W_LOCK);

    logic          near_n, vtok_n;        // captured on the falling edge (vtok: two flops)
    logic          vtok_m;                // vtok's first flop: the comparator is asynchronous
    logic [QW-1:0] q;                     // cycles of near and vtok in a row, unlocked
    logic [WW-1:0] wc;                    // cycle in the window, locked
    logic          miss;                  // the last cycle had no near, locked
    logic [CW-1:0] base;
    logic [CW-1:0] win;

    assign win = now - base;
    // the lane's clock after an exit (D6): the run so far, not a qualification; it falls
    // with the run (or with a qualifying window that fails) and says nothing about lock
    assign run = !lock && (q >= QW'(OUT_RUN));

    always_ff @(negedge refck or negedge rst_n) begin
        if (!rst_n) begin
            near_n <= 1'b0;
            vtok_m <= 1'b0;
            vtok_n <= 1'b0;
        end else begin
            near_n <= near;
            vtok_m <= vtok;
            vtok_n <= vtok_m;
        end
    end

    always_ff @(posedge refck or negedge rst_n) begin
        if (!rst_n) begin
            lock <= 1'b0;
            drop <= 1'b0;
            q    <= '0;
            wc   <= '0;
            miss <= 1'b0;
            base <= '0;
        end else if (!en) begin
            lock <= 1'b0;
            drop <= 1'b0;
            q    <= '0;
            wc   <= '0;
            miss <= 1'b0;
        end else if (!lock) begin
            drop <= 1'b0;
            if (!(near_n && vtok_n)) begin
                q <= '0;
            end else if (q == QW'(NEAR_PRE - 1)) begin
                q    <= q + 1'b1;
                base <= now;                          // the qualifying window opens
            end else if (q == QW'(NEAR_PRE + W_LOCK - 1)) begin
                if (win == CW'(2 * W_LOCK)) begin
                    lock <= 1'b1;
                    base <= now;
                    wc   <= '0;
                    miss <= 1'b0;
                end
                q <= '0;
            end else begin
                q <= q + 1'b1;
            end
        end else begin
            miss <= !near_n;
            if (wc == WW'(W_LOCK - 1)) begin
                wc   <= '0;
                base <= now;
            end else begin
                wc   <= wc + 1'b1;
            end
            if ((!near_n && miss) || !vtok_n ||
                (wc == WW'(W_LOCK - 1) && win != CW'(2 * W_LOCK))) begin
                lock <= 1'b0;
                drop <= 1'b1;
                q    <= '0;
            end else begin
                drop <= 1'b0;
            end
        end
    end
endmodule
