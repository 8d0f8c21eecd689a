// Real-number model of the aloteg macro, one module per block.
// Each block turns the node voltages it sees into the currents it draws or delivers; the
// testbench holds the board's store and output capacitors and integrates those currents.
// Every parameter comes from transistor runs at one corner (model/characterize.py), so
// the defaults below are placeholders that no run uses.
`timescale 1ns/1ps

// Oscillator and doubler as a Norton source into the store. Its short-circuit current and
// conductance are straight lines in the EMF, fitted on a grid of held stores. Nothing is
// delivered until the tank has built up, T_BUILD after the EMF steps up.
module aloteg_harvest #(
  parameter real I_SC0 = 0.0,
  parameter real I_SC1 = 0.0,
  parameter real G0 = 0.0,
  parameter real G1 = 0.0,
  parameter real T_BUILD = 0.0
) (
  input  real emf,
  input  real vstore,
  output real i_store
);
  real i_short, g_out;
  bit  running = 0;

  always @(emf) begin
    running = 0;
    if (emf > 0.0) #(T_BUILD * 1e9) running = 1;
  end

  assign i_short = I_SC0 + I_SC1 * emf;
  assign g_out = G0 + G1 * emf;
  assign i_store = (running && i_short > g_out * vstore) ? i_short - g_out * vstore : 0.0;
endmodule

// Beta multiplier, its start-up and the EN detector. The bias runs above V_BIAS_ON; EN
// rises at V_EN_RISE and falls at V_EN_FALL. The store current of the bias and the LDO's
// core (OTA and pass hold, not the rail's load) is a straight line through two held
// stores, one pair with EN low and one with EN high.
module aloteg_bias #(
  parameter real V_BIAS_ON = 0.0,
  parameter real V_EN_RISE = 0.0,
  parameter real V_EN_FALL = 0.0,
  parameter real V_OFF_LO = 0.0,
  parameter real I_OFF_LO = 0.0,
  parameter real V_OFF_HI = 0.0,
  parameter real I_OFF_HI = 0.0,
  parameter real V_ON_LO = 0.0,
  parameter real I_ON_LO = 0.0,
  parameter real V_ON_HI = 0.0,
  parameter real I_ON_HI = 0.0
) (
  input  real  vstore,
  output logic bias_on,
  output logic en,
  output real  i_store
);
  real i_off, i_on;

  initial begin
    bias_on = 0;
    en = 0;
  end

  always @(vstore) begin
    bias_on = vstore >= V_BIAS_ON;
    if (!bias_on || vstore <= V_EN_FALL) en = 0;
    else if (vstore >= V_EN_RISE) en = 1;
  end

  assign i_off = I_OFF_LO + (I_OFF_HI - I_OFF_LO) * (vstore - V_OFF_LO) / (V_OFF_HI - V_OFF_LO);
  assign i_on = I_ON_LO + (I_ON_HI - I_ON_LO) * (vstore - V_ON_LO) / (V_ON_HI - V_ON_LO);
  assign i_store = !bias_on ? 0.0 : en ? (i_on > 0.0 ? i_on : 0.0) : (i_off > 0.0 ? i_off : 0.0);
endmodule

// Store clamp: a leak conductance, and above the knee a shunt conductance.
module aloteg_clamp #(
  parameter real G_LEAK = 0.0,
  parameter real V_KNEE = 0.0,
  parameter real G_SHUNT = 0.0
) (
  input  real vstore,
  output real i_store
);
  assign i_store = G_LEAK * vstore + (vstore > V_KNEE ? G_SHUNT * (vstore - V_KNEE) : 0.0);
endmodule

// LDO. While EN is high the pass sources what the loop asks for, a PI controller whose
// proportional gain puts the crossover at the measured bandwidth and whose zero sits a
// quarter of it lower. The pass current is capped by the start-up limit, G_LIM times the
// store's excess over V_LIM0, and the target by the dropout below the store. The target
// falls by R_OUT per ampere of load. While EN is low the pass is off.
module aloteg_ldo #(
  parameter real V_REG = 0.0,
  parameter real R_OUT = 0.0,
  parameter real V_DROP = 0.0,
  parameter real G_LIM = 0.0,
  parameter real V_LIM0 = 0.0,
  parameter real F_UGF = 0.0,
  parameter real C_OUT = 0.0,
  parameter real DT = 0.0
) (
  input  real  vstore,
  input  real  vout,
  input  real  i_load,
  input  logic en,
  input  logic step,
  output real  i_pass
);
  localparam real PI = 3.141592653589793;
  real g_loop, w_zero, target, limit, error, integral, demand;

  initial integral = 0.0;

  assign g_loop = 2.0 * PI * F_UGF * C_OUT;
  assign w_zero = 2.0 * PI * F_UGF / 4.0;

  always @(vstore or vout or i_load) begin
    target = V_REG - R_OUT * i_load;
    if (target > vstore - V_DROP) target = vstore - V_DROP;
    limit = G_LIM * (vstore - V_LIM0);
    if (limit < 0.0) limit = 0.0;
  end

  // the integrator advances once a time step and holds still, clamped, while the pass
  // is off or at its limit, so it does not wind up during a burst
  always @(step) begin
    error = target - vout;
    demand = integral + g_loop * error;
    if (en && demand > 0.0 && demand < limit) integral = integral + g_loop * w_zero * error * DT;
    if (!en) integral = 0.0;
  end

  assign i_pass = !en ? 0.0 : (integral + g_loop * (target - vout) < 0.0) ? 0.0 :
                  (integral + g_loop * (target - vout) > limit) ? limit : integral + g_loop * (target - vout);
endmodule

// On-macro reference, in the self-referenced mode (REFSEL at VSTORE). Its core runs once
// the store is above V_ON and REFOK rises T_OK after the core has started; a store below
// V_ON stops the core and drops REFOK, and the next rise starts the timer again.
module aloteg_ref #(
  parameter real V_ON = 0.0,
  parameter real T_OK = 0.0
) (
  input  real  vstore,
  output logic refok
);
  logic core;
  real  t_on;

  initial begin
    core = 0;
    refok = 0;
  end

  always @(vstore) begin
    if (vstore < V_ON) begin
      core = 0;
      refok = 0;
    end else if (!core) begin
      core = 1;
      t_on = $realtime;
    end else if (!refok && ($realtime - t_on) * 1e-9 >= T_OK) refok = 1;
  end
endmodule

// Power good: high once VOUT has passed V_RISE with the LDO's enable high, low as the
// enable falls. Its falling trip on a drooping VOUT is left to the transistor bench.
module aloteg_pgood #(
  parameter real V_RISE = 0.0
) (
  input  real  vout,
  input  logic en,
  output logic pgood
);
  initial pgood = 0;

  always @(vout or en) begin
    if (!en) pgood = 0;
    else if (vout >= V_RISE) pgood = 1;
  end
endmodule
