// tidora back-end: thermometer and coarse register to the output code.
//
// th[i] is the sampler on tap i (1..64): 1 when tap i's clock came before the input converter's
// pulse fell. A clean word is a run of ones from th[1] up to th[fine] and zeros above it.
//   1. Bubble correction: a 3-input majority on each bit with virtual ends th0 = 1 and th65 = 0, so
//      one flipped bit inside the run of ones or of zeros does not move the count.
//   2. Thermometer to fine: the number of ones after correction, 0..64 (7 bits: 64 is a code of its own).
//   3. Coarse correction (1.5 bit): k = kreg[0] + kreg[1] (a thermometer pair), code = min(127, fine + 32 k).
//   4. Output register on clk's rising edge, the same edge that samples the next input; code and valid
//      are reset to 0 by rst_n (active low, asynchronous assert).
// valid stays low for VALID_DELAY conversions after reset, longer than the delay-locked loop's lock
// limit of 120 conversions (the specification's row dll_lock), so no code from an unlocked line is
// marked valid.
`timescale 1ns / 1ps
module tidora_backend #(
    parameter int VALID_DELAY = 128
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [64:1] th,
    input  logic [1:0]  kreg,
    output logic [6:0]  code,
    output logic        valid
);
    logic [65:0] ext;
    logic [64:1] thc;
    logic [6:0]  fine;
    logic [1:0]  k;
    logic [7:0]  sum;
    logic [6:0]  code_next;

    assign ext = {1'b0, th, 1'b1};          // ext[0] = th0 = 1, ext[65] = th65 = 0

    always_comb begin
        for (int i = 1; i <= 64; i++)
            thc[i] = (ext[i-1] & ext[i]) | (ext[i] & ext[i+1]) | (ext[i-1] & ext[i+1]);
    end

    always_comb begin
        fine = '0;
        for (int i = 1; i <= 64; i++)
            fine = fine + 7'(thc[i]);
    end

    assign k = {1'b0, kreg[0]} + {1'b0, kreg[1]};
    assign sum = {1'b0, fine} + {1'b0, k, 5'b0};
    assign code_next = (sum > 8'd127) ? 7'd127 : sum[6:0];

    localparam int CW = $clog2(VALID_DELAY + 1);
    logic [CW-1:0] count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code  <= '0;
            valid <= 1'b0;
            count <= '0;
        end else begin
            code <= code_next;
            if (count != CW'(VALID_DELAY))
                count <= count + 1'b1;
            valid <= (count == CW'(VALID_DELAY));
        end
    end
endmodule
