// freqcnt: counts both fb edges in fb's own domain and measures windows of reference cycles.
//
// Two Gray-coded counters run on fb, one on its rising edge and one on its falling edge
// (P2: both edges a window, so a window half as long gives the same count; fb's 1/N and
// the one-way error stay, where a prescaler on the ring would drop both).  Each is
// captured on the falling refck edge, 1 ns away from the aligned rising edges of a locked
// loop (R7); fb's falling edge comes two ring cycles after its rising edge (the divider's
// pulse is one div2 period wide: 286-400 ps at N 14-10), so in a locked loop it lies
// 600-714 ps from that capture too.  `now` is the sum of the two captures in binary: the
// fb edges, rising and falling, seen up to the last falling refck edge.  A window is
// measured as the difference of two captures: `open` stores the base, `close` stores
// now - base in `count`.  A locked window of W reference cycles counts 2W, one rising and
// one falling edge a cycle (N5, P2).  The sequencer opens each calibration window in the
// divider's preset period (the preset's own falling edge, where fb was high, falls before
// the base is captured) and closes it W cycles after the release, so a window's count
// errs one way only (R2); the lock detector uses `now` directly.
module freqcnt #(
    parameter int CW = 12                 // counter width: a window counts below 2^CW
) (
    input  logic          refck,
    input  logic          rst_n,          // refck domain, released in step with refck
    input  logic          fb,
    input  logic          fb_rst_n,       // fb domain, released in step with fb's rising edge
    input  logic          open,           // store the base at this refck edge
    input  logic          close,          // store now - base at this refck edge
    output logic [CW-1:0] now,            // fb edges up to the last falling refck edge
    output logic [CW-1:0] count           // the last closed window's count
);
    logic [CW-1:0] bcnt_r, bcnt_f;        // binary counts of fb's rising and falling edges
    logic [CW-1:0] gcnt_r, gcnt_f;        // their Gray codes, flops: one bit moves an edge
    logic [CW-1:0] cap_r, cap_f;          // captured on the falling refck edge
    logic [CW-1:0] now_r, now_f;
    logic [CW-1:0] base;

    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            bcnt_r <= '0;
            gcnt_r <= '0;
        end else begin
            bcnt_r <= bcnt_r + 1'b1;
            gcnt_r <= (bcnt_r + 1'b1) ^ ((bcnt_r + 1'b1) >> 1);
        end
    end

    // the falling-edge counter; its reset, released after a rising fb edge, ends half an
    // fb period before its first edge
    always_ff @(negedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            bcnt_f <= '0;
            gcnt_f <= '0;
        end else begin
            bcnt_f <= bcnt_f + 1'b1;
            gcnt_f <= (bcnt_f + 1'b1) ^ ((bcnt_f + 1'b1) >> 1);
        end
    end

    // the crossing: a Gray word changes one bit an edge, so a capture during a change
    // reads the old or the new count, never another
    always_ff @(negedge refck or negedge rst_n) begin
        if (!rst_n) begin
            cap_r <= '0;
            cap_f <= '0;
        end else begin
            cap_r <= gcnt_r;
            cap_f <= gcnt_f;
        end
    end

    always_comb begin
        now_r[CW-1] = cap_r[CW-1];
        now_f[CW-1] = cap_f[CW-1];
        for (int i = CW - 2; i >= 0; i--) begin
            now_r[i] = now_r[i+1] ^ cap_r[i];
            now_f[i] = now_f[i+1] ^ cap_f[i];
        end
    end
    assign now = now_r + now_f;

    always_ff @(posedge refck or negedge rst_n) begin
        if (!rst_n) begin
            base  <= '0;
            count <= '0;
        end else begin
            if (open)  base  <= now;
            if (close) count <= now - base;
        end
    end
endmodule
