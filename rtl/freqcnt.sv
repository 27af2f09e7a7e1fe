// freqcnt: counts fb edges in fb's own domain and measures windows of reference cycles.
//
// A Gray-coded counter runs on fb.  Its value is captured on the falling refck edge, 1 ns
// away from the aligned edges of a locked loop (R7), and read in the refck domain half a
// cycle later.  `now` is that capture in binary: the fb edges seen up to the last falling
// edge.  A window is measured as the difference of two captures: `open` stores the base,
// `close` stores now - base in `count`.  A locked window of W reference cycles counts W
// (fb runs at the reference rate), not W x N (N5).  The sequencer opens each calibration
// window in the divider's preset period and closes it W cycles after the release, so a
// window's count errs one way only (R2); the lock detector uses `now` directly.
module freqcnt #(
    parameter int CW = 12                 // counter width: a window counts below 2^CW
) (
    input  logic          refck,
    input  logic          rst_n,          // refck domain, released in step with refck
    input  logic          fb,
    input  logic          fb_rst_n,       // fb domain, released in step with fb
    input  logic          open,           // store the base at this refck edge
    input  logic          close,          // store now - base at this refck edge
    output logic [CW-1:0] now,            // fb edges up to the last falling refck edge
    output logic [CW-1:0] count           // the last closed window's count
);
    logic [CW-1:0] bcnt;                  // binary count of fb edges
    logic [CW-1:0] gcnt;                  // its Gray code, a flop: one bit moves an fb edge
    logic [CW-1:0] cap;                   // gcnt captured on the falling refck edge
    logic [CW-1:0] base;

    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            bcnt <= '0;
            gcnt <= '0;
        end else begin
            bcnt <= bcnt + 1'b1;
            gcnt <= (bcnt + 1'b1) ^ ((bcnt + 1'b1) >> 1);
        end
    end

    // the crossing: a Gray word changes one bit an edge, so a capture during a change
    // reads the old or the new count, never another
    always_ff @(negedge refck or negedge rst_n) begin
        if (!rst_n) cap <= '0;
        else        cap <= gcnt;
    end

    always_comb begin
        now[CW-1] = cap[CW-1];
        for (int i = CW - 2; i >= 0; i--) now[i] = now[i+1] ^ cap[i];
    end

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
