// cosim_tb: the cosimulation harness's testbench around elaqon_ctrl (not part of the design).
//
// benches/lib/cosim.py steps the plant once a reference period.  At 1 ps after each
// period's start it reads `pinvec`, steps the plant, writes this period's events here and
// toggles `kick`; this module then schedules them inside the simulator, relative to the
// period's start t0:
//     near, vtok      at t0 + TREF/4 (captured by the logic on the falling edge, R7)
//     refck falls     at t0 + TREF/2, when this period has a reference edge
//     refck rises     at t0 + TREF, when the next period has one
//     fb              rises at t0 + fb_t[i] and falls at t0 + fb_f[i] (up to four of each
//                     a period; a pulse may rise in one period and fall in the next)
// In `free` mode (the R9 sweep) refck runs by itself and fb runs at fb_per ps, high for
// fb_hi ps, which the harness sets from the corner's band curves whenever band, fsel,
// ratio or the ring move.
`timescale 1ps/1ps
module cosim_tb #(
    parameter int TREF = 2000             // reference period, ps
) ();
    // ---- written by the harness -------------------------------------------------------
    logic       rst_n;
    logic       we;
    logic [1:0] addr;
    logic [7:0] wdata;
    logic       kick;                     // toggled once a period, after the fields below
    logic       ref_on;                   // this period has its falling reference edge
    logic       ref_next;                 // the next period has a rising reference edge
    logic       near_v, vtok_v;
    int         fb_t [4];                 // fb rising edges of this period, ps after t0; < 0 none
    int         fb_f [4];                 // fb falling edges of this period, ps after t0; < 0 none
    logic       free;                     // free-running mode
    int         fb_per;                   // free mode: fb period, ps (0: no fb)
    int         fb_hi;                    // free mode: fb's high time, ps

    // ---- the logic's inputs -----------------------------------------------------------
    logic       refck, fb, near, vtok;

    // ---- the logic ----------------------------------------------------------------------
    logic [7:0] rdata;
    logic       en, ring_en, cal, div_arm, pump_en, pfd_rst, hold, force_vt, out_en;
    logic [4:0] band;
    logic [5:0] gain;
    logic [1:0] ratio, fsel;
    logic       lock, lol, fail;

    elaqon_ctrl u_ctrl (
        .rst_n(rst_n), .refck(refck), .fb(fb), .near(near), .vtok(vtok),
        .we(we), .addr(addr), .wdata(wdata), .rdata(rdata),
        .en(en), .band(band), .gain(gain), .ratio(ratio), .div_arm(div_arm),
        .ring_en(ring_en), .cal(cal), .pump_en(pump_en), .pfd_rst(pfd_rst), .hold(hold),
        .force_vt(force_vt), .fsel(fsel), .out_en(out_en),
        .lock(lock), .lol(lol), .fail(fail));

    // every pin and flag in one word, read once a period (all 32 bits taken)
    logic [31:0] pinvec;
    assign pinvec = {cal, u_ctrl.lost, u_ctrl.codes_valid, u_ctrl.state, fail, lol, lock,
                     out_en, fsel, force_vt, hold, pfd_rst, pump_en, ring_en, div_arm,
                     ratio, gain, band, en};

    // what the falling refck edge will launch on pump_en, pfd_rst and hold (their flops'
    // inputs), and refmon's gate on them: the harness hands these to the plant for the
    // half period after the falling edge
    logic [3:0] pinvec_n;
    assign pinvec_n = {u_ctrl.held, u_ctrl.s_hold, u_ctrl.s_pfd_rst, u_ctrl.s_pump_en};

    initial begin
        refck = 1'b0;
        fb    = 1'b0;
        near  = 1'b0;
        vtok  = 1'b0;
    end

    // ---- one period's events, scheduled when kicked -------------------------------------
    always @(kick) begin
        if (!free) begin
            near <= #(TREF / 4 - 1) near_v;
            vtok <= #(TREF / 4 - 1) vtok_v;
            if (ref_on)   refck <= #(TREF / 2 - 1) 1'b0;
            if (ref_next) refck <= #(TREF - 1) 1'b1;
            for (int i = 0; i < 4; i++) begin
                if (fb_t[i] >= 0) fb <= #(fb_t[i] - 1) 1'b1;
                if (fb_f[i] >= 0) fb <= #(fb_f[i] - 1) 1'b0;
            end
        end
    end

    // ---- free-running mode ----------------------------------------------------------------
    always begin : free_ref
        wait (free);
        refck = 1'b1;
        #(TREF / 2);
        refck = 1'b0;
        #(TREF / 2);
    end

    always begin : free_fb
        wait (free && fb_per > 0);
        fb = 1'b1;
        #(fb_hi);
        fb = 1'b0;
        #((fb_per > fb_hi) ? fb_per - fb_hi : 0);   // fb_per 0: the ring stopped
    end
endmodule
