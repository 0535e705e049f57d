// Self-checking bench of the sequencer (rtl/seq.sv) around the real-number model
// (model/azodrainpa_model.sv), in Icarus.
// Test mode as a tester runs it: TCLK at 12.5 MHz (80 ns a step), TEST high, carrier on,
// ENV at 0 V. Reset is asserted at 1 ns and released asynchronously at 150 ns, 30 ns after
// a TCLK rise and 10 ns before a fall. Checked:
//  - reset: code 0, run and done low while rstn is low;
//  - the two-flop release: the first and second TCLK rises after the release leave run
//    low with code 0; the third raises run with code 0; each later rise adds exactly one,
//    up to code 7, which is then held for five more rises; done is low before code 7 and
//    high with it; run stays high. Checked 1 ns after each rise and 5 ns before the next;
//  - code, run and done change only within 1 ns after a TCLK rise, the code by +1 only;
//  - the model's drain 5 ns before each rise: below VREF/16 in idle (run low), within
//    20 mV of (code + 1) VREF/8 once running;
//  - the model's detector output 5 ns before each rise rises at every step: idle (the step
//    before run rises) to code 0, and each code to the next: eight rises.
// Prints a line per failed check, then
//   failures = N
`timescale 1ns / 1ps
module seq_tb;
    localparam real TCLK_NS   = 80.0;    // 12.5 MHz, the fastest tester clock
    localparam real T0_NS     = 40.0;    // first TCLK rise
    localparam real REL_NS    = 150.0;   // reset release: between edges
    localparam real READ_NS   = 5.0;     // reading before the next rise
    localparam real VREF      = 1.3;     // the DAC string's reference, V
    localparam real DRAIN_TOL = 0.02;    // V, the whole-circuit function rows' window
    localparam int  HOLD      = 5;       // rises checked with code 7 held
    localparam int  LAST      = 3 + 7 + HOLD;

    logic       tclk, rstn;
    logic [2:0] code;
    logic       run, done;
    real        env = 0.0;
    real        vdrain, pout_dbm, phase_deg, det;

    seq u_seq (.tclk(tclk), .rstn(rstn), .code(code), .run(run), .done(done));

    azodrainpa_model u_model (
        .carrier(1'b1), .test(1'b1), .code(code), .run(run), .env(env),
        .vdrain(vdrain), .pout_dbm(pout_dbm), .phase_deg(phase_deg), .det(det));

    int failures = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    // TCLK: low, rising at T0_NS + k TCLK_NS.
    initial begin
        tclk = 1'b0;
        #(T0_NS);
        forever begin
            tclk = 1'b1;
            #(TCLK_NS / 2);
            tclk = 1'b0;
            #(TCLK_NS / 2);
        end
    end

    initial begin
        rstn = 1'b1;
        #1 rstn = 1'b0;
        #(REL_NS - 1.0) rstn = 1'b1;
    end

    // Expected outputs once rise n after the release has passed (n = 0: before the first).
    task automatic check_outputs(input int n, input string when);
        int k;
        logic [2:0] c;
        logic r, d;
        if (n < 3) begin
            c = 3'd0; r = 1'b0; d = 1'b0;
        end else begin
            k = (n - 3 > 7) ? 7 : n - 3;
            c = 3'(k); r = 1'b1; d = (k == 7);
        end
        if (code !== c) fail($sformatf("%s: code %b, expected %0d", when, code, c));
        if (run !== r) fail($sformatf("%s: run %b, expected %b", when, run, r));
        if (done !== d) fail($sformatf("%s: done %b, expected %b", when, done, d));
    endtask

    // ------------------------------------------------------------------ change monitor
    bit   watching = 1'b0;               // from the release on
    real  last_rise = -1.0e9;
    logic [2:0] prev_code;
    logic prev_run, prev_done;

    always @(posedge tclk) last_rise = $realtime;

    always @(code or run or done) if (watching) begin
        if ($realtime - last_rise > 1.0)
            fail($sformatf("outputs changed %0.3f ns after the last TCLK rise: code %b run %b done %b",
                           $realtime - last_rise, code, run, done));
        if (code !== prev_code) begin
            if ((^code === 1'bx) || (^prev_code === 1'bx) || int'(code) != int'(prev_code) + 1)
                fail($sformatf("code went from %b to %b", prev_code, code));
            if (prev_run !== 1'b1)
                fail($sformatf("code went from %b to %b with run low", prev_code, code));
        end
        if (prev_run === 1'b1 && run !== 1'b1) fail($sformatf("run fell to %b", run));
        if (prev_done === 1'b1 && done !== 1'b1) fail($sformatf("done fell to %b", done));
        if (done === 1'b1 && code !== 3'd7) fail($sformatf("done high with code %b", code));
        prev_code = code;
        prev_run  = run;
        prev_done = done;
    end

    // ------------------------------------------------------------------ the sequence
    real det_rd [0:LAST];                // detector output 5 ns before rise n+1
    real target;
    int  k;
    string from;

    initial begin
        #(T0_NS + 1.0);
        check_outputs(0, "in reset, 1 ns after the first TCLK rise");
        #(REL_NS - T0_NS - 2.0);
        check_outputs(0, "in reset, 1 ns before the release");
        @(posedge rstn);
        prev_code = code;
        prev_run  = run;
        prev_done = done;
        watching  = 1'b1;
        for (int n = 1; n <= LAST; n++) begin
            @(posedge tclk);
            #1.0;
            check_outputs(n, $sformatf("1 ns after rise %0d", n));
            #(TCLK_NS - 1.0 - READ_NS);
            check_outputs(n, $sformatf("%0.0f ns before rise %0d", READ_NS, n + 1));
            det_rd[n] = det;
            if (!(det == det) || det > 10.0 || det < -10.0)
                fail($sformatf("step %0d: detector output %g is not a reading", n, det));
            if (n == 2) begin
                if (!(vdrain < VREF / 16.0))
                    fail($sformatf("idle: drain %0.4f V, expected below %0.4f V", vdrain, VREF / 16.0));
            end else if (n > 2) begin
                k = (n - 3 > 7) ? 7 : n - 3;
                target = (k + 1) * VREF / 8.0;
                if (!(vdrain > target - DRAIN_TOL && vdrain < target + DRAIN_TOL))
                    fail($sformatf("code %0d: drain %0.4f V, expected %0.4f V within %0.0f mV",
                                   k, vdrain, target, DRAIN_TOL * 1e3));
            end
        end
        // Eight rises of the detector: idle (n = 2) to code 0 (n = 3), ..., code 6 to 7.
        for (int n = 3; n <= 10; n++) begin
            if (n == 3) from = "idle";
            else from = $sformatf("code %0d", n - 4);
            $display("det: %s %0.4f V to code %0d %0.4f V (%0.1f mV)",
                     from, det_rd[n - 1], n - 3, det_rd[n], (det_rd[n] - det_rd[n - 1]) * 1e3);
            if (!(det_rd[n] > det_rd[n - 1]))
                fail($sformatf("detector does not rise into code %0d: %0.4f V after %0.4f V",
                               n - 3, det_rd[n], det_rd[n - 1]));
        end
        $display("failures = %0d", failures);
        $display("seq_tb: end");
        $finish;
    end
endmodule
