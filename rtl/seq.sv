// azodrainpa test sequencer.
// After reset is released, steps the test DAC code 0..7, one code per rising edge of the
// tester clock TCLK, then holds code 7 and raises done. run is high while the sequence
// is stepping or holding; with run low the DAC mux idles the modulator (test mode only).
//
// Reset: rstn asserts asynchronously and is released through two flops on tclk, so a
// release close to a clock edge cannot leave part of the state metastable.
// Timing of the first steps: rstn rises; after the two-flop release the first tclk rise
// raises run with code 0; each later rise adds one to the code.
`timescale 1ns / 1ps
module seq (
    input  logic       tclk,   // tester clock, up to 12.5 MHz
    input  logic       rstn,   // active-low reset, asynchronous assert
    output logic [2:0] code,   // DAC code, 0 = 0.1625 V drain, 7 = 1.3 V drain
    output logic       run,    // high once stepping has started
    output logic       done    // high while code 7 is held
);
    logic [1:0] sync;          // reset release synchroniser
    logic       rst_ok;

    always_ff @(posedge tclk or negedge rstn) begin
        if (!rstn) sync <= 2'b00;
        else       sync <= {sync[0], 1'b1};
    end
    assign rst_ok = sync[1];

    always_ff @(posedge tclk or negedge rstn) begin
        if (!rstn) begin
            code <= 3'd0;
            run  <= 1'b0;
            done <= 1'b0;
        end else if (rst_ok) begin
            if (!run) begin
                run <= 1'b1;             // first step: code 0
            end else if (code != 3'd7) begin
                code <= code + 3'd1;
                done <= (code == 3'd6);  // reaches 7 on this edge
            end
        end
    end
endmodule
