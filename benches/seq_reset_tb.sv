// Reset test of the sequencer (rtl/seq.sv) in Icarus.
// Reset is asserted at power-up (rstn and TCLK unknown until the tester drives them) and
// then again and again mid-sequence; it is released far from a TCLK rise and close to it
// on both sides (setup- and hold-like windows of 1 ns down to 10 ps, and on the rise
// itself), and asserted close to a rise as well. From reset's first assertion on, every
// output bit (code[2:0], run, done) is sampled every 0.1 ns; each stretch of samples in
// which one bit is not 0 or 1 counts once in x_outputs. Bits are tested one at a time:
// Icarus 13's $isunknown returns 1 on a concatenation of known values.
// Two more checks keep the test honest, each failure counted in reset_failures (the
// runner then fails the bench): no output is high 0.9 ns after an assertion (an unknown
// one counts in x_outputs), and each release is followed by the whole sequence up to
// code 7 with done.
// Prints: a line per unknown stretch and per other failed check, then
//   x_outputs = N
//   reset_failures = N
`timescale 1ns / 1ps
module seq_reset_tb;
    localparam real TCLK_NS = 80.0;      // 12.5 MHz, the fastest tester clock
    localparam real T0_NS   = 40.0;      // first TCLK rise

    logic       tclk;                    // x at power-up
    logic       rstn;                    // x at power-up
    logic [2:0] code;
    logic       run, done;

    seq dut (.tclk(tclk), .rstn(rstn), .code(code), .run(run), .done(done));

    // TCLK: unknown until 10 ns, then low; rises at T0_NS + k TCLK_NS.
    initial begin
        tclk = 1'bx;
        #10 tclk = 1'b0;
        #(T0_NS - 10.0) tclk = 1'b1;
        forever begin
            #(TCLK_NS / 2) tclk = 1'b0;
            #(TCLK_NS / 2) tclk = 1'b1;
        end
    end

    // ------------------------------------------------------------------ unknown outputs
    int  x_outputs = 0;
    int  reset_failures = 0;
    bit  armed = 1'b0;                   // set at reset's first assertion
    logic [4:0] outs;
    bit   [4:0] was_x = 5'b0;
    string names [5] = '{"code[0]", "code[1]", "code[2]", "run", "done"};
    assign outs = {done, run, code};

    initial begin
        #0.037;                          // the grid never falls on an edge or a reset event
        forever begin
            if (armed)
                for (int i = 0; i < 5; i++) begin
                    if (outs[i] !== 1'b0 && outs[i] !== 1'b1) begin
                        if (!was_x[i]) begin
                            x_outputs++;
                            $display("x_output: %s is %b at %0.3f ns", names[i], outs[i], $realtime);
                        end
                        was_x[i] = 1'b1;
                    end else
                        was_x[i] = 1'b0;
                end
            #0.1;
        end
    end

    // ------------------------------------------------------------------ helpers
    // Time of the next TCLK rise strictly after now.
    function automatic real next_rise();
        real k;
        k = $floor(($realtime - T0_NS) / TCLK_NS) + 1.0;
        if (k < 0.0) k = 0.0;
        return T0_NS + k * TCLK_NS;
    endfunction

    // Wait until offset_ns from the next TCLK rise (negative: before it).
    task automatic to_rise(input real offset_ns);
        real t;
        t = next_rise() + offset_ns;
        if (t <= $realtime) t = t + TCLK_NS;
        #(t - $realtime);
    endtask

    task automatic assert_reset(input real offset_ns, input string what);
        to_rise(offset_ns);
        rstn = 1'b0;
        armed = 1'b1;
        #0.9;
        if (|{code[0] === 1'b1, code[1] === 1'b1, code[2] === 1'b1,
              run === 1'b1, done === 1'b1}) begin
            reset_failures++;
            $display("reset: an output high 0.9 ns after reset asserted (%s): code %b run %b done %b",
                     what, code, run, done);
        end
    endtask

    task automatic release_reset(input real offset_ns, input string what);
        to_rise(offset_ns);
        rstn = 1'b1;
        $display("reset released %0.3f ns from a TCLK rise (%s) at %0.3f ns", offset_ns, what, $realtime);
    endtask

    // Wait for the sequence to reach code 7 with done (at most 12 rises after release).
    task automatic expect_done(input string what);
        int n;
        n = 0;
        while (!(code === 3'd7 && run === 1'b1 && done === 1'b1) && n < 12) begin
            @(posedge tclk);
            #1;
            n++;
        end
        if (!(code === 3'd7 && run === 1'b1 && done === 1'b1)) begin
            reset_failures++;
            $display("reset: no code 7 with done within 12 rises after release (%s)", what);
        end
    endtask

    // Wait, after a release, until the code reaches a given value.
    task automatic wait_code(input logic [2:0] c, input string what);
        int n;
        n = 0;
        while (!(code === c && run === 1'b1) && n < 12) begin
            @(posedge tclk);
            #1;
            n++;
        end
        if (!(code === c && run === 1'b1)) begin
            reset_failures++;
            $display("reset: code %0d not reached within 12 rises (%s)", c, what);
        end
    endtask

    // ------------------------------------------------------------------ the sequence
    // Release offsets from a TCLK rise, ns: far, then closing in from both sides.
    real rel_off [10] = '{-30.0, -1.0, -0.2, -0.05, -0.01, 0.0, 0.01, 0.05, 0.2, 1.0};
    // Assertion offsets from a TCLK rise, ns.
    real ast_off [5]  = '{-0.05, -0.01, 0.0, 0.01, 17.0};

    initial begin
        rstn = 1'bx;
        // Power-up: the tester drives rstn low at 2 ns, before TCLK is known.
        #2 rstn = 1'b0;
        armed = 1'b1;
        #0.9;
        if (|{code[0] === 1'b1, code[1] === 1'b1, code[2] === 1'b1, run === 1'b1, done === 1'b1}) begin
            reset_failures++;
            $display("reset: an output high 0.9 ns after power-up reset: code %b run %b done %b",
                     code, run, done);
        end
        // Held over two TCLK rises, released between edges.
        #150;
        release_reset(-30.0, "power-up");
        expect_done("power-up");

        // Mid-sequence: assert while stepping (at a code that moves with the case), hold
        // over a TCLK rise, release at each offset.
        for (int i = 0; i < 10; i++) begin
            assert_reset(ast_off[i % 5], $sformatf("mid-sequence, case %0d", i));
            #(TCLK_NS);
            release_reset(rel_off[i], $sformatf("case %0d", i));
            wait_code(3'(i % 7), $sformatf("case %0d", i));
        end
        // And once while code 7 is held.
        expect_done("before the last assertion");
        assert_reset(-0.01, "code 7 held");
        #(2 * TCLK_NS);
        release_reset(0.01, "after code 7 held");
        expect_done("last release");

        $display("x_outputs = %0d", x_outputs);
        $display("reset_failures = %0d", reset_failures);
        $display("seq_reset_tb: end");
        $finish;
    end
endmodule
