// Cold starts of the aloteg model from rest, a load step, and the harvest at the held point the fit left out.
`timescale 1ns/1ps

module aloteg_coldstart_tb;
  // written by model/characterize.py from this corner's transistor runs
  `include "aloteg_model_params.svh"

  localparam real DT = 0.5e-6;
  localparam real V_STORE_GOAL = 2.0;
  localparam real V_RAIL_PASS = 1.14;
  localparam real I_STEP = 10e-6;

  real  emf, vstore, vout, i_load;
  real  i_harvest, i_bias, i_clamp, i_pass;
  real  emf_held, i_held;
  logic bias_on, en, refok, pgood;
  logic selfref = 0;
  logic step = 0;

  aloteg_harvest #(
    .I_SC0(HARVEST_I_SC0), .I_SC1(HARVEST_I_SC1), .G0(HARVEST_G0), .G1(HARVEST_G1),
    .T_BUILD(HARVEST_T_BUILD)
  ) harvest (.emf(emf), .vstore(vstore), .i_store(i_harvest));

  aloteg_bias #(
    .V_BIAS_ON(BIAS_V_ON), .V_EN_RISE(EN_V_RISE), .V_EN_FALL(EN_V_FALL),
    .V_OFF_LO(BIAS_V_OFF_LO), .I_OFF_LO(BIAS_I_OFF_LO), .V_OFF_HI(BIAS_V_OFF_HI), .I_OFF_HI(BIAS_I_OFF_HI),
    .V_ON_LO(BIAS_V_ON_LO), .I_ON_LO(BIAS_I_ON_LO), .V_ON_HI(BIAS_V_ON_HI), .I_ON_HI(BIAS_I_ON_HI)
  ) bias (.vstore(vstore), .bias_on(bias_on), .en(en), .i_store(i_bias));

  aloteg_clamp #(
    .G_LEAK(CLAMP_G_LEAK), .V_KNEE(CLAMP_V_KNEE), .G_SHUNT(CLAMP_G_SHUNT)
  ) clamp (.vstore(vstore), .i_store(i_clamp));

  aloteg_ldo #(
    .V_REG(LDO_V_REG), .R_OUT(LDO_R_OUT), .V_DROP(LDO_V_DROP), .G_LIM(LDO_G_LIM),
    .V_LIM0(LDO_V_LIM0), .F_UGF(LDO_F_UGF), .C_OUT(BOARD_C_OUT), .DT(DT)
  ) ldo (.vstore(vstore), .vout(vout), .i_load(i_load), .en(en && (!selfref || refok)), .step(step),
         .i_pass(i_pass));

  // self-referenced mode: the LDO's enable also waits for REFOK
  aloteg_ref #(.V_ON(REF_V_ON), .T_OK(REF_T_OK)) ref0 (.vstore(vstore), .refok(refok));

  aloteg_pgood #(.V_RISE(PGOOD_RISE * LDO_V_REG)) pg (.vout(vout), .en(en && (!selfref || refok)),
                                                      .pgood(pgood));

  // the left-out grid point, held
  aloteg_harvest #(
    .I_SC0(HARVEST_I_SC0), .I_SC1(HARVEST_I_SC1), .G0(HARVEST_G0), .G1(HARVEST_G1),
    .T_BUILD(HARVEST_T_BUILD)
  ) harvest_held (.emf(emf_held), .vstore(CHECK_VSTORE), .i_store(i_held));

  real t_rail, t_store, vout_peak, v_before, v_min, t_pass, t_good, t_start;
  integer trace = 0;

  // One time step of the board: the store and the output capacitor integrate their
  // currents; the rail also carries its own load (string and what else hangs on VOUT).
  task automatic advance;
    vstore = vstore + DT / BOARD_C_STORE * (i_harvest - i_bias - i_clamp - i_pass);
    vout = vout + DT / BOARD_C_OUT * (i_pass - i_load - vout / RAIL_R_LOAD);
    if (vstore < 0.0) vstore = 0.0;
    if (vout < 0.0) vout = 0.0;
    step = !step;
    #(DT * 1e9);
    if (trace != 0 && $realtime % 10000 < DT * 1e9)
      $fdisplay(trace, "%.6e,%.6f,%.6f,%0d,%.6e", $realtime * 1e-9, vstore, vout, en, i_harvest);
  endtask

  // From rest: everything at 0 V, then the EMF steps to emf_set. Runs until the store
  // passes V_STORE_GOAL (stop_at_store) or the rail passes V_RAIL_PASS with the bias
  // running, or until t_max.
  task automatic coldstart(input real emf_set, input real t_max, input bit stop_at_store);
    real t0, t;
    emf = 0.0;
    vstore = 0.0;
    vout = 0.0;
    i_load = 0.0;
    #1000;
    emf = emf_set;
    t0 = $realtime;
    t_start = t0;
    t = 0.0;
    t_rail = -1.0;
    t_store = -1.0;
    t_pass = -1.0;
    t_good = -1.0;
    vout_peak = 0.0;
    while (t < t_max && !(stop_at_store ? t_store >= 0.0 : t_rail >= 0.0)) begin
      advance();
      t = ($realtime - t0) * 1e-9;
      if (t_store < 0.0 && vstore >= V_STORE_GOAL) t_store = t;
      if (t_rail < 0.0 && bias_on && vout >= V_RAIL_PASS) t_rail = t;
      if (t_pass < 0.0 && vout >= V_RAIL_PASS) t_pass = t;
      if (t_good < 0.0 && pgood) t_good = t;
    end
  endtask

  task automatic report(input string name, input real value, input real t_max);
    if (value >= 0.0) $display("%s = %.5f", name, value * 1e3);
    else $display("%s = never, store %.4f V and VOUT %.4f V after %.1f ms", name, vstore, vout, t_max * 1e3);
  endtask

  initial begin
    emf_held = 0.0;

    // 50 mV: the rail, then 3 ms to settle and a load step, traced every 10 us
    trace = $fopen("coldstart_50mv.csv", "w");
    $fdisplay(trace, "time,vstore,vout,en,i_harvest");
    coldstart(0.05, 40e-3, 0);
    report("t_rail_ms", t_rail, 40e-3);
    report("t_store_50mv_ms", t_store, 40e-3);
    if (t_rail >= 0.0) begin
      repeat (int'(3e-3 / DT)) begin
        advance();
        if (vout > vout_peak) vout_peak = vout;
        if (t_good < 0.0 && pgood) t_good = ($realtime - t_start) * 1e-9;
      end
      // PGOOD's rise after VOUT first passed 1.14 V (times from the EMF's step)
      if (t_good >= 0.0) $display("pgood_delay_ms = %.5f", (t_good - t_pass) * 1e3);
      else $display("pgood_delay_ms = never, PGOOD low 3 ms after VOUT passed 1.14 V");
      $display("vout_peak_v = %.5f", vout_peak);
      $display("vout_settled_v = %.5f", vout);
      v_before = vout;
      v_min = vout;
      i_load = I_STEP;
      repeat (int'(1e-3 / DT)) begin
        advance();
        if (vout < v_min) v_min = vout;
      end
      $display("droop_mv = %.4f", (v_before - v_min) * 1e3);
    end
    if (t_rail < 0.0) $display("pgood_delay_ms = never, the rail never came up");
    $fclose(trace);
    trace = 0;

    // 50 mV in the self-referenced mode: the LDO waits for REFOK as well as EN
    selfref = 1;
    coldstart(0.05, 40e-3, 0);
    report("t_rail_selfref_ms", t_rail, 40e-3);
    selfref = 0;

    // 40 mV and 25 mV: the store
    coldstart(0.04, 40e-3, 1);
    report("t_store_ms", t_store, 40e-3);
    coldstart(0.025, 100e-3, 1);
    report("t_store_25mv_ms", t_store, 100e-3);

    // the held point, once the tank has built up
    emf_held = CHECK_EMF;
    #((HARVEST_T_BUILD + 1e-6) * 1e9);
    $display("i_store_model_ua = %.5f", i_held * 1e6);
    $finish;
  end
endmodule
