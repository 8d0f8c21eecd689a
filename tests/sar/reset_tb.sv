// reset_tb: every output bit of the SAR must be 0 or 1 once reset has been seen
`timescale 1ns / 1ps

module reset_tb;
    localparam real TclkNs = 1.0e9 / 32768.0;

    logic       clk;
    logic       clock_on = 1'b0;
    logic       rst_n;
    logic       start;
    logic       cmp;
    logic [4:0] trim;
    logic       done;

    aloteg_trim_sar dut (
        .clk  (clk),
        .rst_n(rst_n),
        .start(start),
        .cmp  (cmp),
        .trim (trim),
        .done (done)
    );

    always #(TclkNs / 2.0) if (clock_on) clk = (clk === 1'b1) ? 1'b0 : 1'b1;

    // diagnostics go to stderr, so stdout holds only the figure
    localparam int Stderr = 32'h8000_0002;

    int unknowns = 0;
    int samples  = 0;

    task automatic check(input string when);
        logic [5:0] outputs;
        outputs = {done, trim};
        samples++;
        foreach (outputs[i]) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknowns++;
                $fdisplay(Stderr, "reset_tb: %s: output bit %0d is %b (trim=%b done=%b)", when, i,
                          outputs[i], trim, done);
            end
        end
    endtask

    initial begin
        // power-up: every input unknown, no clock yet
        clk   = 1'bx;
        rst_n = 1'bx;
        start = 1'bx;
        cmp   = 1'bx;
        #1000;

        // reset asserted from unknown, clock still stopped
        rst_n = 1'b0;
        #1000;
        check("in reset, clock stopped, inputs unknown");

        // clock starts inside reset, start and cmp still unknown
        clock_on = 1'b1;
        repeat (4) @(posedge clk);
        #1 check("in reset, clock running, inputs unknown");

        // Release between edges with start low. cmp stays unknown (VTEST not yet applied), and
        // it must not reach the outputs while the SAR is idle.
        start = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (40) begin
            @(posedge clk);
            #1 check("idle after reset, cmp unknown");
        end

        // a search on an unknown comparator spoils the code, and reset must clear it at once
        #(0.3 * TclkNs) start = 1'b1;
        repeat (60) @(posedge clk);
        #1 $fdisplay(Stderr, "reset_tb: code before reset on an unknown cmp: trim=%b done=%b", trim, done);
        #(0.4 * TclkNs) rst_n = 1'b0;
        #1 check("reset asserted during a search on an unknown cmp");
        repeat (2) @(posedge clk);
        #1 check("held in reset after that search");

        // release with start still high and the comparator now driven
        @(negedge clk);
        rst_n = 1'b1;
        cmp   = 1'b0;
        repeat (8) begin
            @(posedge clk);
            #1 check("after release, start high, cmp driven");
        end

        $fdisplay(Stderr, "reset_tb: %0d samples of 6 bits", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end
endmodule
