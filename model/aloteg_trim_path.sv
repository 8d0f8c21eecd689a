// aloteg_trim_path: the LDO's VOUT against the trim code, and the trim comparator, in real
// numbers. VOUT is VREF times the string's ratio at the selected tap plus an offset that
// stands for the part's untrimmed error, and it follows a code step with one time constant.
// The comparator goes high while VOUT is above VTEST plus its own offset, once that has held
// for its delay. VTEST reaches only a gate through its 1 kohm, so it carries no drop.
`timescale 1ns / 1ps

module aloteg_trim_path #(
    parameter real VREF    = 1.0,
    parameter real VTEST   = 1.2,
    parameter real STEP_NS = 500.0
) (
    input  logic [4:0] trim,
    input  real        vout_offset,
    input  real        cmp_offset,
    input  real        tau_ns,
    input  real        cmp_delay_ns,
    output real        vout,
    output logic       cmp
);
    // tap string (cells/aloteg_ldo.spice), in unit segments
    localparam real RTop   = 18.0;
    localparam real RTrim  = 31.0;
    localparam real RBot   = 152.0;
    localparam real RTotal = RTop + RTrim + RBot;

    // Tap n sits n units below Rtop, so VOUT rises with n: 1.2036 V at n = 16, 8.74 % lower
    // at n = 0 and 9.87 % higher at n = 31, in steps of 0.55 to 0.66 %.
    function automatic real vout_ideal(input int n);
        return VREF * RTotal / (RBot + RTrim - real'(n));
    endfunction

    // pin format to tap index
    function automatic int tap_index(input logic [4:0] pins);
        return int'({~pins[4], pins[3:0]});
    endfunction

    function automatic real vout_target(input int n);
        return vout_ideal(n) + vout_offset;
    endfunction

    logic decision;
    real  decided_at;

    initial begin
        vout       = vout_ideal(16);
        decision   = 1'bx;
        decided_at = 0.0;
        cmp        = 1'bx;
    end

    // LDO settling, exact for one pole at any step. The comparator follows its input only once
    // that has held for the delay, so an answer still pending when the delay changes is dropped.
    always #(STEP_NS) begin
        logic next;

        if ($isunknown(trim)) begin
            next = 1'bx;
        end else begin
            vout = vout + (vout_target(tap_index(trim)) - vout) * (1.0 - $exp(-STEP_NS / tau_ns));
            next = vout > VTEST + cmp_offset;
        end
        if (next !== decision) begin
            decision   = next;
            decided_at = $realtime;
        end
        if ($realtime - decided_at >= cmp_delay_ns) cmp = decision;
    end
endmodule
