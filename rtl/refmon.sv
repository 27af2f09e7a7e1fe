// refmon: sees the reference stop, clocked by fb, so that it acts while refck is still (R10).
//
// A 3-bit Gray counter steps on every falling refck edge.  In the fb domain it is taken
// through two flops and compared with its previous value; fb cycles that see no change
// are counted.  While the loop runs (`mon_en`, synchronised into the fb domain) two such
// cycles in a row set `lost`: with fb aligned to refck that is the fourth fb edge after
// the first missing reference edge.  During calibration fb may run at two or three times
// the reference, so the threshold is MISS_CAL there.  `lost` is a flop of the fb domain;
// the top gates lock, out_en, hold, the pump and lol with it directly, without waiting
// for a refck edge.  It stays set until the sequencer, with the ring stopped, clears it
// through this block's reset (`fb_rst_n` of the top includes `mon_clr`).
module refmon #(
    parameter int MISS_LOOP = 2,          // fb cycles without a reference edge, loop closed
    parameter int MISS_CAL  = 8           // the same during calibration (fb up to ~3x fref)
) (
    input  logic refck,
    input  logic rst_n,                   // refck domain
    input  logic fb,
    input  logic fb_rst_n,                // fb domain: reset, or the sequencer's clear
    input  logic mon_en,                  // refck domain: the loop is closed
    output logic lost
);
    logic [2:0] rg;                       // Gray count of falling refck edges
    logic [2:0] s1, s2, s3;               // its synchroniser into fb, and the previous value
    logic       e1, e2;                   // mon_en synchronised into fb
    logic [3:0] miss;                     // fb cycles in a row without a change

    always_ff @(negedge refck or negedge rst_n) begin
        if (!rst_n) rg <= '0;
        else case (rg)                    // 000 001 011 010 110 111 101 100
            3'b000:  rg <= 3'b001;
            3'b001:  rg <= 3'b011;
            3'b011:  rg <= 3'b010;
            3'b010:  rg <= 3'b110;
            3'b110:  rg <= 3'b111;
            3'b111:  rg <= 3'b101;
            3'b101:  rg <= 3'b100;
            default: rg <= 3'b000;
        endcase
    end

    logic changed;
    logic [3:0] limit;
    assign changed = (s2 != s3);
    assign limit   = e2 ? 4'(MISS_LOOP) : 4'(MISS_CAL);

    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            s1   <= '0;
            s2   <= '0;
            s3   <= '0;
            e1   <= 1'b0;
            e2   <= 1'b0;
            miss <= '0;
            lost <= 1'b0;
        end else begin
            s1 <= rg;
            s2 <= s1;
            s3 <= s2;
            e1 <= mon_en;
            e2 <= e1;
            if (changed)              miss <= '0;
            else if (miss != 4'hf)    miss <= miss + 1'b1;
            if (!changed && (miss + 1'b1 >= limit)) lost <= 1'b1;
        end
    end
endmodule
