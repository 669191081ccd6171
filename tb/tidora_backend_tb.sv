// tidora back-end benches (Icarus Verilog, -g2012). Two top modules, each compiled on its own with -s:
//
//   tidora_backend_tb        self-checking bench: a behavioural front end turns a sampled input voltage and
//                            a flash offset into th and kreg; each registered code is compared with the ideal
//                            code of the input one clock later, and valid with its 128-clock delay.
//                            Prints every failed check and, at the end, `failures = N`.
//   tidora_backend_reset_tb  reset test: th and kreg are X and Z before and during reset; code and valid
//                            are sampled for X or Z from the assertion of rst_n on, during reset and for
//                            140 clocks after release with known inputs. Prints `unknown_outputs = N`.
//
// The front end here is a behavioural stand-in written from the signal path's equations; the real-number
// model of the front end (model/tidora_model.sv) is not built yet and will replace it. Voltages are
// integers in microvolts, so that code edges (0.6 V + n x 3125 uV) are exact and no rounding of a real
// moves an expected code.
`timescale 1ns / 1ps

package tidora_backend_tb_pkg;
    localparam int VREFN_UV  = 600_000;   // bottom of the span
    localparam int LSB_UV    = 3_125;     // 0.4 V / 128
    localparam int SHIFT_UV  = 100_000;   // one coarse unit: 32 LSB
    localparam int KTH1_UV   = 750_000;   // flash thresholds at 3/8 and 5/8 of the span
    localparam int KTH2_UV   = 850_000;
    localparam int FLASH_ERR_UV = 50_000; // flash error that the 200 mV fine window absorbs

    // Coarse shift k the flash decides: its thresholds moved by the flash's own error off_uv.
    function automatic int flash_k(input int vin_uv, input int off_uv);
        if (vin_uv + off_uv < KTH1_UV) return 0;
        if (vin_uv + off_uv < KTH2_UV) return 1;
        return 2;
    endfunction

    // Taps before the pulse fell: clip(floor((vin - 0.6 V - k x 0.1 V) / LSB), 0, 64).
    function automatic int fine_of(input int vin_uv, input int k);
        int d;
        d = vin_uv - VREFN_UV - k * SHIFT_UV;
        if (d < 0) return 0;
        d = d / LSB_UV;
        return (d > 64) ? 64 : d;
    endfunction

    // Clean thermometer word: ones from th[1] up to th[fine], zeros above.
    function automatic logic [64:1] thermo(input int fine);
        logic [64:1] w;
        for (int i = 1; i <= 64; i++)
            w[i] = (i <= fine);
        return w;
    endfunction

    // The flash's thermometer pair: k = kreg[0] + kreg[1].
    function automatic logic [1:0] kreg_of(input int k);
        return (k == 0) ? 2'b00 : (k == 1) ? 2'b01 : 2'b11;
    endfunction

    // Ideal code of an input: clip(floor((vin - 0.6 V) / LSB), 0, 127).
    function automatic int ideal_code(input int vin_uv);
        int d;
        d = vin_uv - VREFN_UV;
        if (d < 0) return 0;
        d = d / LSB_UV;
        return (d > 127) ? 127 : d;
    endfunction
endpackage

module tidora_backend_tb;
    import tidora_backend_tb_pkg::*;

    localparam real PERIOD_NS   = 62.5;   // 16 MS/s
    localparam int  VALID_DELAY = 128;    // the RTL's default: conversions with valid low after reset

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [64:1] th = '0;
    logic [1:0]  kreg = 2'b00;
    logic [6:0]  code;
    logic        valid;

    tidora_backend dut (.clk, .rst_n, .th, .kreg, .code, .valid);

    always #(PERIOD_NS / 2) clk = ~clk;

    int failures = 0;
    int checks = 0;
    int edges = 0;          // rising edges since reset was released
    always @(posedge clk or negedge rst_n)
        if (!rst_n) edges <= 0;
        else        edges <= edges + 1;

    // One conversion, called at a falling edge: th and kreg stand for the sampled input; the code is
    // registered on the next rising edge and checked, with valid, at the falling edge after it.
    task automatic convert(input logic [64:1] w, input logic [1:0] kr, input int expected, input string what);
        logic exp_valid;
        th = w;
        kreg = kr;
        @(posedge clk);
        @(negedge clk);
        exp_valid = (edges > VALID_DELAY);
        checks += 2;
        if (code !== 7'(expected)) begin
            failures++;
            $display("FAIL code: %s th=%h kreg=%b: code %0d, expected %0d", what, w, kr, code, expected);
        end
        if (valid !== exp_valid) begin
            failures++;
            $display("FAIL valid: %s, %0d clocks after reset: valid %b, expected %b", what, edges, valid, exp_valid);
        end
    endtask

    // One sampled input vin through the front end with a flash error off; expected: the ideal code.
    task automatic convert_v(input int vin_uv, input int off_uv);
        int k;
        k = flash_k(vin_uv, off_uv);
        convert(thermo(fine_of(vin_uv, k)), kreg_of(k), ideal_code(vin_uv),
                $sformatf("vin=%0d uV flash_off=%+0d uV (k=%0d)", vin_uv, off_uv, k));
    endtask

    // A word of given fine and k driven directly; expected min(127, fine + 32 k).
    task automatic convert_w(input logic [64:1] w, input int fine, input int k, input string what);
        int e;
        e = fine + 32 * k;
        convert(w, kreg_of(k), (e > 127) ? 127 : e, $sformatf("%s fine=%0d k=%0d", what, fine, k));
    endtask

    // flash errors of the sweeps: -50, -25, 0, +25, +50 mV
    function automatic int off_of(input int j);
        return (j - 2) * FLASH_ERR_UV / 2;
    endfunction
    logic [64:1] w;

    initial begin
        // reset: asynchronous assertion, released between rising edges
        #(PERIOD_NS * 2.25);
        @(negedge clk) rst_n = 1'b1;

        // inputs below, at and above the span, with every flash error
        for (int j = 0; j < 5; j++) begin
            convert_v(550_000, off_of(j));
            convert_v(600_000, off_of(j));
            convert_v(1_000_000, off_of(j));
            convert_v(1_050_000, off_of(j));
        end

        // fine sweep over the whole span: bottom edge, centre and top of every code, every flash error
        for (int n = 0; n < 128; n++)
            for (int j = 0; j < 5; j++) begin
                convert_v(VREFN_UV + n * LSB_UV, off_of(j));
                convert_v(VREFN_UV + n * LSB_UV + LSB_UV / 2, off_of(j));
                convert_v(VREFN_UV + (n + 1) * LSB_UV - 1, off_of(j));
            end

        // both sides of each coarse boundary: codes 44..51 around 0.75 V and 76..83 around 0.85 V, the flash
        // error stepped by 5 mV over +-50 mV, so each side meets every k that the error allows there
        // (k = 0 and 1 at 0.75 V, k = 1 and 2 at 0.85 V)
        for (int b = 0; b < 2; b++)
            for (int n = -4; n < 4; n++)
                for (int off = -FLASH_ERR_UV; off <= FLASH_ERR_UV; off += 5_000) begin
                    convert_v(((b == 0) ? KTH1_UV : KTH2_UV) + n * LSB_UV + LSB_UV / 2, off);
                    convert_v(((b == 0) ? KTH1_UV : KTH2_UV) + n * LSB_UV, off);
                end

        // fine = 64 at each k: codes 64, 96 and 127 (128 clipped); kreg 00, 01, 11
        for (int k = 0; k <= 2; k++)
            convert_w(thermo(64), 64, k, "full word");

        // single bubbles that must not move the code, at every fine count and k: a zero inside the ones,
        // a one inside the zeros, th1 low, th64 high, and a bubble next to the edge. A 3-input majority
        // corrects a bubble with two bits of its own run between it and the edge, so "next to the edge" is
        // th[fine-2] low or th[fine+3] high; a bubble closer than that is part of the edge, not tested here.
        for (int k = 0; k <= 2; k++)
            for (int fine = 0; fine <= 64; fine++) begin
                if (fine >= 3) begin
                    w = thermo(fine); w[(fine - 1) / 2] = 1'b0;
                    convert_w(w, fine, k, $sformatf("zero inside the ones at th%0d", (fine - 1) / 2));
                    w = thermo(fine); w[1] = 1'b0;
                    convert_w(w, fine, k, "th1 low");
                    w = thermo(fine); w[fine - 2] = 1'b0;
                    convert_w(w, fine, k, $sformatf("zero next to the edge at th%0d", fine - 2));
                end
                if (fine <= 61) begin
                    w = thermo(fine); w[(fine + 67) / 2] = 1'b1;
                    convert_w(w, fine, k, $sformatf("one inside the zeros at th%0d", (fine + 67) / 2));
                    w = thermo(fine); w[64] = 1'b1;
                    convert_w(w, fine, k, "th64 high");
                    w = thermo(fine); w[fine + 3] = 1'b1;
                    convert_w(w, fine, k, $sformatf("one next to the edge at th%0d", fine + 3));
                end
            end

        // reset in the middle of a run: code and valid clear at once, without a clock, and valid again
        // waits 128 clocks; a sweep from the bottom of the span checks both through the wait
        @(posedge clk);
        #(PERIOD_NS / 8) rst_n = 1'b0;
        #1;
        checks += 1;
        if (code !== 7'd0 || valid !== 1'b0) begin
            failures++;
            $display("FAIL reset: asserted between edges: code %0d valid %b, expected 0 and 0", code, valid);
        end
        repeat (3) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        for (int n = 0; n < 140; n++)
            convert_v(VREFN_UV + (n % 128) * LSB_UV + LSB_UV / 2, 0);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #1ms;
        $display("ERROR: bench timed out");
        $fatal(1);
    end
endmodule

module tidora_backend_reset_tb;
    import tidora_backend_tb_pkg::*;

    localparam real PERIOD_NS = 62.5;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [64:1] th = 'x;
    logic [1:0]  kreg = 2'bxx;
    logic [6:0]  code;
    logic        valid;

    tidora_backend dut (.clk, .rst_n, .th, .kreg, .code, .valid);

    always #(PERIOD_NS / 2) clk = ~clk;

    int unknown = 0;        // X or Z bits of code and valid, summed over the samples
    int samples = 0;
    bit armed = 1'b0;       // set when rst_n is first asserted

    task automatic sample(input string when);
        int n;
        n = 0;
        for (int i = 0; i < 7; i++)
            if ($isunknown(code[i])) n++;
        if ($isunknown(valid)) n++;
        samples++;
        if (n > 0)
            $display("UNKNOWN %s at %0t ps: code %b valid %b", when, $time, code, valid);
        unknown += n;
    endtask

    // sampled 1 ns after each rising edge and at each falling edge from the assertion of reset on
    always @(posedge clk) if (armed) begin #1; sample(rst_n ? "after release" : "in reset"); end
    always @(negedge clk) if (armed) sample(rst_n ? "after release" : "in reset");

    initial begin
        // before reset: inputs X, the registers still unknown from power-up (not counted)
        repeat (3) @(posedge clk);
        #(PERIOD_NS / 8) rst_n = 1'b0;     // asserted between edges: the clear must not wait for a clock
        armed = 1'b1;
        #1 sample("at assertion, before a clock");
        // during reset: X, then Z, then a mix, on th and kreg
        repeat (2) @(posedge clk);
        th = 'z; kreg = 2'bzz;
        repeat (2) @(posedge clk);
        th = {32{2'bxz}}; kreg = 2'bzx;
        repeat (2) @(posedge clk);
        // known inputs a clock before release; released at a falling edge
        @(negedge clk) begin th = thermo(20); kreg = kreg_of(1); end
        @(negedge clk) rst_n = 1'b1;
        for (int n = 0; n < 140; n++) begin
            @(negedge clk);
            th = thermo(n % 65);
            kreg = kreg_of(n % 3);
        end
        @(posedge clk);
        #2;
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

    initial begin
        #1ms;
        $display("ERROR: reset test timed out");
        $fatal(1);
    end
endmodule
