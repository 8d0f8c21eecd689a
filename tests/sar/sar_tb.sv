// sar_tb: trims the SAR against the model of the LDO and comparator and checks every code
`timescale 1ns / 1ps

module sar_tb #(
    parameter int SETTLE = 32,
    parameter int SEED   = 1
);
    localparam real TclkNs = 1.0e9 / 32768.0;
    localparam real Vtest  = 1.2;

    // Typical path: the transistor trim bench settles with about 50 us after a code step at
    // 5 uA, and the comparator's 20 nA stages take about 10 us to swing.
    localparam real TauTypicalNs   = 50.0e3;
    localparam real DelayTypicalNs = 10.0e3;

    // Slowest path the SAR must still get right: the comparator's answer arrives about half a
    // clock before the SAR samples it, SETTLE cycles after the code step. A SAR that samples a
    // cycle early sees the previous code's answer.
    localparam real TauLimitNs   = 1.0e3;
    localparam real DelayLimitNs = (real'(SETTLE) - 0.5) * TclkNs - 10.0 * TauLimitNs;

    localparam int  LatencyCycles = 3 + 5 * (SETTLE + 2);
    localparam int  IdleCycles    = SETTLE + 16;
    localparam int  HoldCycles    = 8;
    localparam real CmpOffsetMax  = 3.0e-3;

    // diagnostics go to stderr, so stdout holds only the figures
    localparam int Stderr = 32'h8000_0002;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       cmp;
    logic [4:0] trim;
    logic       done;

    real vout_offset  = 0.0;
    real cmp_offset   = 0.0;
    real tau_ns       = TauTypicalNs;
    real cmp_delay_ns = DelayTypicalNs;
    real vout;

    aloteg_trim_sar #(.SETTLE(SETTLE)) dut (
        .clk  (clk),
        .rst_n(rst_n),
        .start(start),
        .cmp  (cmp),
        .trim (trim),
        .done (done)
    );

    aloteg_trim_path #(.VTEST(Vtest)) path (
        .trim        (trim),
        .vout_offset (vout_offset),
        .cmp_offset  (cmp_offset),
        .tau_ns      (tau_ns),
        .cmp_delay_ns(cmp_delay_ns),
        .vout        (vout),
        .cmp         (cmp)
    );

    always #(TclkNs / 2.0) clk = ~clk;

    int   failures = 0;
    int   checks   = 0;
    logic finished = 1'b0;
    int   seed     = SEED;

    function automatic real uniform(input real low, input real high);
        int unsigned r;
        r = $random(seed);
        return low + (high - low) * real'(r) / 4294967296.0;
    endfunction

    function automatic logic [4:0] pins(input int n);
        logic [4:0] code;
        code = 5'(n);
        return {~code[4], code[3:0]};
    endfunction

    function automatic int index(input logic [4:0] code);
        return int'({~code[4], code[3:0]});
    endfunction

    // Reference: the SAR clears a bit while the comparator reads VOUT above its threshold, so it
    // must land on the highest code whose VOUT is not above it, or on 0. A linear scan of
    // the model's 32 static levels gives that code without a binary search.
    function automatic int reference_code(input real offset, input real threshold_offset);
        int code;
        code = 0;
        for (int n = 0; n < 32; n++) begin
            if (path.vout_ideal(n) + offset <= Vtest + threshold_offset) code = n;
        end
        return code;
    endfunction

    // The trial codes of a correct search ending at n: bits above the trial bit as decided,
    // the trial bit set, the bits below it clear.
    function automatic int trial_code(input int n, input int step);
        int upper_mask;
        upper_mask = 5'h1f & ~((1 << (5 - step)) - 1);
        return (n & upper_mask) | (1 << (4 - step));
    endfunction

    task automatic pulse_reset(output int bad);
        @(negedge clk);
        #(0.3 * TclkNs) rst_n = 1'b0;
        #(0.2 * TclkNs) rst_n = 1'b1;
        #1;
        bad = (trim !== 5'b00000 || done !== 1'b0);
        if (bad) $fdisplay(Stderr, "sar_tb: after reset trim=%b done=%b, want 00000 and 0", trim, done);
    endtask

    // One trim: set the path, wait for it to settle, raise start between clock edges, then
    // check the search step by step against the reference.
    task automatic run_trim(input string name, input int expected, input real offset,
                            input real threshold_offset, input bit limit, input bit reset_first);
        logic [4:0] seen [0:LatencyCycles + 1];
        int         edges;
        int         bad;
        int         reference;

        bad = 0;
        if (reset_first) pulse_reset(bad);

        vout_offset  = offset;
        cmp_offset   = threshold_offset;
        tau_ns       = limit ? TauLimitNs : TauTypicalNs;
        cmp_delay_ns = limit ? DelayLimitNs : DelayTypicalNs;

        reference = reference_code(offset, threshold_offset);
        if (reference != expected) begin
            $fdisplay(Stderr, "sar_tb: %s: bench error, the scan gives n=%0d for a case built for n=%0d",
                      name, reference, expected);
            bad = 1;
        end

        repeat (IdleCycles) @(posedge clk);
        #(uniform(0.05, 0.95) * TclkNs) start = 1'b1;

        // seen[e] is the code after the e-th clock edge since start rose; done from the
        // last trim stays up until the search begins on the third edge
        edges = 0;
        while (edges <= LatencyCycles) begin
            @(posedge clk);
            #1;
            edges++;
            seen[edges] = trim;
            if (edges >= 3 && done === 1'b1) break;
        end

        if (edges != LatencyCycles) begin
            $fdisplay(Stderr, "sar_tb: %s: done after %0d cycles, want %0d", name, edges, LatencyCycles);
            bad = 1;
        end else begin
            // each trial code held SETTLE + 2 cycles, from the third edge on
            for (int step = 0; step < 5; step++) begin
                for (int cycle = 0; cycle < SETTLE + 2; cycle++) begin
                    int e;
                    e = 3 + step * (SETTLE + 2) + cycle;
                    if (seen[e] !== pins(trial_code(expected, step))) begin
                        if (!bad) $fdisplay(Stderr, "sar_tb: %s: cycle %0d code %b, want trial %b",
                                            name, e, seen[e], pins(trial_code(expected, step)));
                        bad = 1;
                    end
                end
            end
        end

        if (trim !== pins(expected)) begin
            $fdisplay(Stderr, "sar_tb: %s: trim %b (n=%0d), want %b (n=%0d), VOUT offset %.2f mV",
                      name, trim, index(trim), pins(expected), expected, 1.0e3 * offset);
            bad = 1;
        end

        // the result holds, and start still high starts no new search
        repeat (HoldCycles) begin
            @(posedge clk);
            #1;
            if (trim !== pins(expected) || done !== 1'b1) begin
                if (!bad) $fdisplay(Stderr, "sar_tb: %s: trim or done moved after done", name);
                bad = 1;
            end
        end

        start = 1'b0;

        checks++;
        if (bad) failures++;
    endtask

    // A case built so that the comparator's threshold sits a fraction of a step above code k
    // (k = 0 to 31), or below code 0 (k = -1); the SAR must reach k, or 0.
    task automatic run_target(input int k, input bit limit, input bit reset_first);
        real threshold_offset;
        real threshold;
        real fraction;
        real offset;
        string name;

        threshold_offset = uniform(-CmpOffsetMax, CmpOffsetMax);
        threshold        = Vtest + threshold_offset;
        fraction         = uniform(0.1, 0.9);
        if (k < 0)
            offset = threshold - path.vout_ideal(0)
                     + fraction * (path.vout_ideal(1) - path.vout_ideal(0));
        else if (k == 31)
            offset = threshold - path.vout_ideal(31)
                     - fraction * (path.vout_ideal(31) - path.vout_ideal(30));
        else
            offset = threshold - path.vout_ideal(k)
                     - fraction * (path.vout_ideal(k + 1) - path.vout_ideal(k));
        name = $sformatf("%s n=%0d", limit ? "limit" : "typical", k);
        run_trim(name, k < 0 ? 0 : k, offset, threshold_offset, limit, reset_first);
    endtask

    initial begin
        real offset;
        real threshold_offset;
        int  trims;

        // rst_n starts high and pulses low after t = 0, as the tester does
        #(2.3 * TclkNs) rst_n = 1'b0;
        #(1.5 * TclkNs) rst_n = 1'b1;

        // every code from both sides of the span, on the typical and the slowest path
        trims = 0;
        for (int limit = 0; limit < 2; limit++) begin
            for (int k = -1; k < 32; k++) begin
                run_target(k, limit[0], trims % 8 == 0);
                trims++;
            end
        end

        // random untrimmed errors across the span and beyond it
        for (int i = 0; i < 16; i++) begin
            offset           = uniform(Vtest - path.vout_ideal(31) - 0.01,
                                       Vtest - path.vout_ideal(0) + 0.01);
            threshold_offset = uniform(-CmpOffsetMax, CmpOffsetMax);
            run_trim($sformatf("random %0d", i), reference_code(offset, threshold_offset),
                     offset, threshold_offset, i[0], i % 4 == 0);
        end

        $fdisplay(Stderr, "sar_tb: SETTLE %0d, %0d trims, %0d failed", SETTLE, checks, failures);
        finished = 1'b1;
    end
endmodule
