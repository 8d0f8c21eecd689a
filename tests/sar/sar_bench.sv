// sar_bench: the trim bench at the SAR's SETTLE of 32, and at 31, where the count fills its width
`timescale 1ns / 1ps

module sar_bench;
    sar_tb #(.SETTLE(32), .SEED(1)) product ();
    sar_tb #(.SETTLE(31), .SEED(2)) short_settle ();

    initial begin
        wait (product.finished && short_settle.finished);
        $display("checks = %0d", product.checks + short_settle.checks);
        $display("failures = %0d", product.failures + short_settle.failures);
        $finish(0);
    end

    // both runs take about 0.6 s of simulated time
    initial begin
        #(2.0e9);
        $fatal(1, "sar_bench: timed out");
    end
endmodule
