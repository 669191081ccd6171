// tidora back-end as a d_cosim instance (Icarus through ngspice's ivlng), for the adc bench's levels runs.
//
// ivlng passes each port in one 32-bit VPI word, so a port wider than 32 bits loses its upper bits without
// a message (with all 68 pins in one port, rst_n and clk sat above bit 31 and the code never left 0):
// th comes in two 32-bit halves. The deck lists the d_cosim pins port by port, each port MSB first, in
// the order declared here:
//   rst_n clk kreg1 kreg0 th64 .. th33 th32 .. th1     and the outputs valid code6 .. code0.
// Without a `timescale Icarus counts in seconds, and events nanoseconds apart never move an output.
`timescale 1ns / 1ps
module tidora_backend_cosim (
    input  logic [3:0]  ctl,        // {rst_n, clk, kreg[1:0]}
    input  logic [31:0] th_hi,      // th[64:33]
    input  logic [31:0] th_lo,      // th[32:1]
    output logic [7:0]  q           // {valid, code[6:0]}
);
    tidora_backend backend (
        .clk(ctl[2]), .rst_n(ctl[3]), .th({th_hi, th_lo}), .kreg(ctl[1:0]), .code(q[6:0]), .valid(q[7])
    );
endmodule
