// Simulation shell of seq for ngspice's d_cosim (Icarus): one input vector and one
// output vector, so that the port order seen by ngspice is fixed.
// in  = {rstn, tclk}; out = {done, run, code[2:0]}.
`timescale 1ns / 1ps
module seq_cosim (
    input  logic [1:0] in,
    output logic [4:0] out
);
    seq u_seq (.tclk(in[0]), .rstn(in[1]), .code(out[2:0]), .run(out[3]), .done(out[4]));
endmodule
