// aloteg_trim_sar: five-bit successive-approximation search of the LDO's tap index n
// (0 to 31, VOUT rises with n, 16 = mid). A rising start runs one search, MSB
// first: each trial code is held SETTLE clock cycles, then cmp (high while VOUT is above
// VTEST) clears the trial bit or keeps it. trim is n in the pin format, trim[4] = ~n[4], so
// reset gives trim = 5'b00000, the same mid code as unblown fuses.
`timescale 1ns / 1ps

module aloteg_trim_sar #(
    parameter int SETTLE = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic [4:0] trim,
    output logic       done
);
    // The count runs from 0 to SETTLE + 1, so it needs room for SETTLE + 2 values.
    localparam int CountWidth = $clog2(SETTLE + 2);

    typedef enum logic [1:0] {
        Idle   = 2'd0,
        Search = 2'd1,
        Done   = 2'd2
    } state_t;

    state_t                state;
    logic [4:0]            n;
    logic [4:0]            trial;
    logic [CountWidth-1:0] count;
    logic [1:0]            cmp_sync;
    logic [2:0]            start_sync;
    logic                  start_rise;

    // cmp and start come from the tester's side, not from this clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmp_sync   <= 2'b00;
            start_sync <= 3'b000;
        end else begin
            cmp_sync   <= {cmp_sync[0], cmp};
            start_sync <= {start_sync[1:0], start};
        end
    end

    assign start_rise = start_sync[1] & ~start_sync[2];

    // The synchroniser is two cycles behind, so the count runs two cycles past SETTLE and
    // the decision uses cmp as it stood SETTLE cycles after the trial code was set.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= Idle;
            n     <= 5'd16;
            trial <= 5'b10000;
            count <= '0;
        end else begin
            case (state)
                Idle, Done: begin
                    if (start_rise) begin
                        state <= Search;
                        n     <= 5'b10000;
                        trial <= 5'b10000;
                        count <= '0;
                    end
                end

                Search: begin
                    if (count == CountWidth'(SETTLE + 1)) begin
                        count <= '0;
                        n     <= (cmp_sync[1] ? (n & ~trial) : n) | (trial >> 1);
                        trial <= trial >> 1;
                        if (trial[0]) begin
                            state <= Done;
                        end
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                default: state <= Idle;
            endcase
        end
    end

    assign trim = {~n[4], n[3:0]};
    assign done = (state == Done);
endmodule
