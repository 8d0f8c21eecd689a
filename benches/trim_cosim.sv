// trim_cosim: the trim SAR for d_cosim, and the tester's sweep of the 32 codes after it
// ngspice can't start a second analysis once d_cosim's Icarus run is over, so the DC sweep
// is done in the same transient: HOLD cycles after done the tester takes the SAR pins and
// steps n from 0 to 31, FIRST cycles on code 0 and HOLD cycles on each one after it.
// The deck lists each vector MSB first: din = {cmp, start, rst_n, clk} and
// dout = {done, sweep, trim[4:0]}. Without a timescale the SAR saw no clock under d_cosim.
`timescale 1ns / 1ps

module trim_cosim #(
    parameter int SETTLE = 32,
    parameter int HOLD   = 8,
    parameter int FIRST  = 64
) (
    input  logic [3:0] din,
    output logic [6:0] dout
);
    logic       clk;
    logic       rst_n;
    logic       done;
    logic [4:0] sar_trim;
    logic       sweep;
    logic       finished;
    logic [4:0] n;
    logic [6:0] count;

    assign clk   = din[0];
    assign rst_n = din[1];

    aloteg_trim_sar #(.SETTLE(SETTLE)) sar (
        .clk  (clk),
        .rst_n(rst_n),
        .start(din[2]),
        .cmp  (din[3]),
        .trim (sar_trim),
        .done (done)
    );

    // tester sweep
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sweep    <= 1'b0;
            finished <= 1'b0;
            n        <= 5'd0;
            count    <= '0;
        end else if (done && !finished) begin
            count <= count + 1'b1;
            if (!sweep && count == 7'(HOLD - 1)) begin
                sweep <= 1'b1;
                n     <= 5'd0;
                count <= '0;
            end else if (sweep && count == 7'((n == 5'd0 ? FIRST : HOLD) - 1)) begin
                count <= '0;
                if (n == 5'd31) begin
                    finished <= 1'b1;
                end else begin
                    n <= n + 1'b1;
                end
            end
        end
    end

    assign dout = {done, sweep, sweep ? {~n[4], n[3:0]} : sar_trim};
endmodule
