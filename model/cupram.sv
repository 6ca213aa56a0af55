// cupram: real-number model of the macro (16 words x 16 bits, single port, retention mode).
//
// Ports as the top level's, without the supply pins. The power modes are the sequencer's own RTL,
// rtl/cupram_seq.sv, instantiated unchanged (ACT, READY, WLOFF, ISO_N, SLEEP_P, SLEEP_T, SLEEP_A);
// around it this file writes the access path and the rails as the equations of the cupram
// architecture (sections 1, 2, 3 and 7). Times in ns, currents in uA (read) and nA (retention),
// capacitance in fF, voltages in mV.
//
// Input registers, at CLK rising (edge k at time t_k), from the values just before the edge:
//   CE_R = not CEN,  WR_R = not WEN,  A_R = A,  D_R = D,  ACT_R = ACT
//   an input bit is known at edge k only if it did not change in [t_k - t_setup, t_k + t_hold];
//   otherwise its register bit is X (A and D bit by bit, CEN and WEN as one bit each)
// Admission:   EN = ACT_R & CE_R   (an access once admitted runs to its end, whatever PD, RST_N
//              or ISO_N do afterwards)
// Write:       EN & WR_R = 1:  MEM[A_R] = D_R;  A_R unknown: every word X (an unknown address may
//              raise any word line, or two at once)
//              EN & WR_R = X:  MEM[A_R] = X (the addressed word may or may not be written)
// Read:        EN & !WR_R != 0:  Q = X from t_k + t_qhold (STROBE has opened: Q leaves the last
//              word and may pass through 0), then Q = MEM[A_R] from t_k + t_acc, where
//              t_acc = t_clk_sae + t_sa + t_strobe_q   (one figure, the worst, for a read of 0 and of 1)
//              EN & !WR_R = X, or A_R unknown: Q = X from t_k + t_qhold on
// Output latch: Q = 0 at once while RST_N is low; otherwise held until the next read.
// Sense check (enters no delay):  split = i_read * (t_clk_sae - t_clk_wl) / c_bl  >=  split_need
//              (uA * ns / fF = V; printed in mV)
// VDDP:        down while HP and HPT are both off (SLEEP_P = SLEEP_T = 1); up t_vddp_up after the
//              first of them turns on again (the trickle ramp; HP turning on as well only speeds
//              it up, which the model leaves out)
// Wake check:  WLOFF must not fall, nor ISO_N rise, before VDDP is up (design review DR-4: the word
//              lines are released only once the periphery is up). Wake-up, PD falling to READY:
//              PD falling turns HPT on, so VDDP is up t_vddp_up later; READY rises with WLOFF's
//              release at the sequencer's edge, which this check holds to t_vddp_up at least.
// Figures:     +NAME=value (NAME as the parameters below); a value that is not a number, or one out
//              of range, stops the run with $fatal.
// Retention:   HA, HP and HPT off (SLEEP_A = SLEEP_P = SLEEP_T = 1): MEM is kept, EN must be 0,
//              and the model's supply current is i_ret (i_ret_now_na; 0 outside retention, where
//              the model gives no current).
// A broken rule is printed as a "rule broken" line and counted in `errors`, which a bench reads.
//
// A word never written reads as X: the model does not know a cell's state at power-up (the
// circuit's Q is then some word, but no particular one).
`timescale 1ns / 1ps

module cupram #(
    // Defaults: typical figures, only for benches run alone (the logic bench and the reset test).
    // The model's command bench sets every figure but setup and hold at run time, from block
    // simulations at its corner (plusargs, see "Figures" above); setup and hold stay at the
    // bounds the datasheet gives a host, so a host that meets them never sees an unknown word.
    parameter real T_CLK_SAE_NS  = 1.63,   // CLK to SAE; tt, -40 C (cupram sense timing document, schematic)
    parameter real T_SA_NS       = 0.20,   // SA resolve (architecture's budget, section 3)
    parameter real T_STROBE_Q_NS = 0.64,   // STROBE to Q into 10 fF: the rest of the README's 2.468 ns access at tt, -40 C
    parameter real T_QHOLD_NS    = 1.00,   // earliest time Q leaves the last word (estimate: CLK to WLEN, which opens STROBE, plus the latch)
    parameter real T_CLK_WL_NS   = 1.25,   // CLK to the word line at 50 % (estimate; the plan measured 1.41 ns at ss_cold)
    parameter real I_READ_UA     = 25.0,   // cell read current (sense timing document: 20.4 to 29.1 uA at ss_cold, -40 C)
    parameter real C_BL_FF       = 20.0,   // bitline capacitance (architecture's estimate; README: 12.7 fF of it wiring)
    parameter real SPLIT_NEED_MV = 90.0,   // 30 mV + 4 sigma of SA offset (architecture, section 3)
    parameter real T_VDDP_UP_NS  = 20.0,   // VDDP's ramp on HPT (architecture: settles within 20 ns)
    parameter real I_RET_NA      = 18.01,  // retention current at tt (README, extracted, CI 06:30)
    parameter real T_SETUP_NS    = 0.50,   // input setup at the pins: the datasheet's bound (row input_setup; the setup/hold bench's worst 0.146 ns, ss_cold)
    parameter real T_HOLD_NS     = 0.50    // input hold at the pins: the datasheet's bound (row input_hold; the bench's worst 0.398 ns, ss_cold)
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CEN,
    input  logic        WEN,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic        PD,
    output logic [15:0] Q,
    output logic        READY
);
  // ---- the figures, set at run time ----------------------------------------------------------
  real t_clk_sae, t_sa, t_strobe_q, t_qhold, t_clk_wl, i_read, c_bl, split_need_mv;
  real t_vddp_up, i_ret_na, t_setup, t_hold;
  real t_acc;            // CLK rising to Q valid
  real split_at_sae_mv;  // bitline split when SAE fires
  real i_ret_now_na;     // the model's supply current: i_ret_na in retention, 0 (not modelled) outside
  integer errors = 0;    // broken rules ("rule broken" lines)
  integer reads = 0, writes = 0;  // admitted accesses

  // +NAME=value sets a figure; a value that is not one whole finite number stops the run (Icarus's
  // own %f reading would take "abc" as 0 and "2.5x" as 2.5 with only a warning)
  task automatic figure(input string name, inout real v);
    string s, rest;
    real x;
    int n;
    if (!$value$plusargs({name, "=%s"}, s)) return;
    rest = "";
    n = $sscanf(s, "%f%s", x, rest);
    if (n != 1 || !(x == x) || x > 1.0e30 || x < -1.0e30)
      $fatal(1, "cupram model: +%s=%s is not a number", name, s);
    v = x;
  endtask

  initial begin
    t_clk_sae = T_CLK_SAE_NS;   t_sa = T_SA_NS;          t_strobe_q = T_STROBE_Q_NS;
    t_qhold = T_QHOLD_NS;       t_clk_wl = T_CLK_WL_NS;  i_read = I_READ_UA;
    c_bl = C_BL_FF;             split_need_mv = SPLIT_NEED_MV;
    t_vddp_up = T_VDDP_UP_NS;   i_ret_na = I_RET_NA;
    t_setup = T_SETUP_NS;       t_hold = T_HOLD_NS;
    figure("T_CLK_SAE_NS", t_clk_sae);  figure("T_SA_NS", t_sa);
    figure("T_STROBE_Q_NS", t_strobe_q); figure("T_QHOLD_NS", t_qhold);
    figure("T_CLK_WL_NS", t_clk_wl);    figure("I_READ_UA", i_read);
    figure("C_BL_FF", c_bl);            figure("SPLIT_NEED_MV", split_need_mv);
    figure("T_VDDP_UP_NS", t_vddp_up);  figure("I_RET_NA", i_ret_na);
    figure("T_SETUP_NS", t_setup);      figure("T_HOLD_NS", t_hold);
    if (c_bl <= 0.0 || i_read <= 0.0 || t_clk_sae <= 0.0 || t_sa < 0.0 || t_strobe_q < 0.0 ||
        t_qhold < 0.0 || t_clk_wl < 0.0 || split_need_mv <= 0.0 || t_vddp_up < 0.0 ||
        t_setup < 0.0 || t_hold < 0.0 || i_ret_na < 0.0)
      $fatal(1, "cupram model: a figure out of range (c_bl %f fF, i_read %f uA, t_clk_sae %f ns, t_sa %f ns, t_strobe_q %f ns, t_qhold %f ns, t_clk_wl %f ns, split_need %f mV, t_vddp_up %f ns, t_setup %f ns, t_hold %f ns, i_ret %f nA)",
             c_bl, i_read, t_clk_sae, t_sa, t_strobe_q, t_qhold, t_clk_wl, split_need_mv, t_vddp_up,
             t_setup, t_hold, i_ret_na);

    t_acc = t_clk_sae + t_sa + t_strobe_q;
    split_at_sae_mv = 1000.0 * i_read * (t_clk_sae - t_clk_wl) / c_bl;
    $display("cupram model: t_acc %.4f ns = %.4f + %.4f + %.4f; Q unknown from %.4f ns",
             t_acc, t_clk_sae, t_sa, t_strobe_q, t_qhold);
    $display("cupram model: split at SAE %.2f mV = %.3f uA x (%.4f - %.4f) ns / %.3f fF, need %.2f mV",
             split_at_sae_mv, i_read, t_clk_sae, t_clk_wl, c_bl, split_need_mv);
  end

  task automatic rule(input string fmt, input real x, input real y);
    errors = errors + 1;
    $display("cupram model, rule broken at %.3f ns: %s", $realtime, $sformatf(fmt, x, y));
  endtask

  // ---- the sequencer (its RTL, unchanged) -----------------------------------------------------
  logic SLEEP_P, SLEEP_T, SLEEP_A, WLOFF, ISO_N, ACT;
  cupram_seq u_seq (
      .CLK(CLK), .RST_N(RST_N), .PD(PD),
      .SLEEP_P(SLEEP_P), .SLEEP_T(SLEEP_T), .SLEEP_A(SLEEP_A),
      .WLOFF(WLOFF), .ISO_N(ISO_N), .ACT(ACT), .READY(READY)
  );

  // ---- rails ----------------------------------------------------------------------------------
  localparam real NEVER = 1.0e30;
  real t_vddp_ok = 0.0;  // VDDP is up from this time on (up at time 0, headers on)
  always @(SLEEP_P or SLEEP_T) begin
    if (SLEEP_P === 1'b1 && SLEEP_T === 1'b1) t_vddp_ok = NEVER;     // both headers off: VDDP floats
    else if (t_vddp_ok == NEVER) t_vddp_ok = $realtime + t_vddp_up;  // one on again: the ramp starts
  end
  function automatic logic vddp_up();
    return $realtime >= t_vddp_ok;
  endfunction

  logic retention;  // HA, HP and HPT all off: the array sits on the diode DR, data kept
  assign retention = SLEEP_A & SLEEP_P & SLEEP_T;
  always @* i_ret_now_na = (retention === 1'b1) ? i_ret_na : 0.0;

  always @(negedge WLOFF)
    if (!vddp_up()) rule("WLOFF released %.3f ns before VDDP is up (t_vddp_up %.3f ns)",
                         t_vddp_ok - $realtime, t_vddp_up);
  always @(posedge ISO_N)
    if (!vddp_up()) rule("ISO_N released %.3f ns before VDDP is up (t_vddp_up %.3f ns)",
                         t_vddp_ok - $realtime, t_vddp_up);

  // ---- input registers, with setup and hold at the pins ---------------------------------------
  real t_edge = -NEVER;                      // the last CLK rising edge
  real t_chg_cen = -NEVER, t_chg_wen = -NEVER;
  real t_chg_a[4], t_chg_d[16];              // the last change of each input bit
  logic ce_r, wr_r, act_r;
  logic wloff_r, off_r;  // WLOFF, and headers off or VDDP down, before the edge
  logic [3:0] a_r;
  logic [15:0] d_r;
  initial begin
    for (int i = 0; i < 4; i++) t_chg_a[i] = -NEVER;
    for (int i = 0; i < 16; i++) t_chg_d[i] = -NEVER;
  end

  // setup: a change less than t_setup before the edge leaves the bit unknown at that edge
  function automatic logic setup_ok(input real t_chg);
    return (t_edge - t_chg) > t_setup;
  endfunction
  // hold: a change up to t_hold after the edge makes the captured bit unknown
  function automatic logic in_hold();
    return ($realtime - t_edge) <= t_hold;
  endfunction

  always @(CEN) begin t_chg_cen = $realtime; if (in_hold()) ce_r = 1'bx; end
  always @(WEN) begin t_chg_wen = $realtime; if (in_hold()) wr_r = 1'bx; end
  for (genvar i = 0; i < 4; i++) begin : g_a
    always @(A[i]) begin t_chg_a[i] = $realtime; if (in_hold()) a_r[i] = 1'bx; end
  end
  for (genvar i = 0; i < 16; i++) begin : g_d
    always @(D[i]) begin t_chg_d[i] = $realtime; if (in_hold()) d_r[i] = 1'bx; end
  end

  // ---- the array and the output latch --------------------------------------------------------
  logic [15:0] mem[16];
  logic [15:0] q_lat;
  assign Q = (RST_N === 1'b0) ? 16'h0000 : (RST_N === 1'b1) ? q_lat : 16'hxxxx;
  // the latch is held in reset while RST_N is low (a level, so also when RST_N is low from time 0:
  // always_comb runs once at time 0)
  logic rst_low;
  always_comb rst_low = (RST_N === 1'b0);
  always @(rst_low) if (rst_low) q_lat = 16'h0000;

  function automatic logic addr_known(input logic [3:0] a);
    return ^a !== 1'bx;
  endfunction

  task automatic write_word(input logic [3:0] a, input logic [15:0] d);
    if (addr_known(a)) mem[a] = d;
    else for (int i = 0; i < 16; i++) mem[i] = 16'hxxxx;
  endtask

  // Q changes only while the latch is out of reset
  task automatic drive_q(input logic [15:0] v);
    if (RST_N === 1'b1) q_lat = v;
  endtask

  // ---- one access: registers at the edge, the array once the hold window has closed ----------
  always @(posedge CLK) begin
    if (RST_N === 1'b0) q_lat = 16'h0000;
    t_edge = $realtime;
    act_r  = ACT;  // ACT as it was before this edge (the sequencer's flops update after it)
    wloff_r = WLOFF;
    off_r   = (retention === 1'b1) || !vddp_up();
    ce_r   = setup_ok(t_chg_cen) ? ~CEN : 1'bx;
    wr_r   = setup_ok(t_chg_wen) ? ~WEN : 1'bx;
    for (int i = 0; i < 4; i++) a_r[i] = setup_ok(t_chg_a[i]) ? A[i] : 1'bx;
    for (int i = 0; i < 16; i++) d_r[i] = setup_ok(t_chg_d[i]) ? D[i] : 1'bx;
    fork
      access();
    join_none
  end

  task automatic access();
    logic en, we, re;
    logic [3:0] a;
    logic [15:0] word;
    real t_k;
    t_k = $realtime;
    #(t_hold);  // the registers are final once the hold window has closed
    en = act_r & ce_r;
    we = en & wr_r;
    re = en & ~wr_r;
    a  = a_r;
    if (en !== 1'b0) begin
      if (en === 1'b1 && wloff_r !== 1'b0)
        rule("access admitted while WLOFF is %0.0f (1: asserted, 0.5: unknown)",
             (wloff_r === 1'b1) ? 1.0 : 0.5, 0.0);
      if (en === 1'b1 && off_r)
        rule("access admitted with the headers off or VDDP down (%0.0f ns to go)",
             t_vddp_ok - t_k, 0.0);
      if (we === 1'b1) begin write_word(a, d_r); writes = writes + 1; end
      else if (we === 1'bx) write_word(a, 16'hxxxx);
      if (re !== 1'b0) begin
        word = (re === 1'b1 && addr_known(a)) ? mem[a] : 16'hxxxx;
        if (re === 1'b1) reads = reads + 1;
        if (split_at_sae_mv < split_need_mv)
          rule("SAE fires at a split of %.2f mV, under the need %.2f mV", split_at_sae_mv, split_need_mv);
        // Q leaves the last word at t_qhold (not before the hold window has closed, where the
        // model first knows that the edge is a read), and holds the word read from t_acc on
        if (t_qhold < t_acc) begin
          if (t_k + t_qhold > $realtime) #(t_k + t_qhold - $realtime);
          drive_q(16'hxxxx);
        end
        if (t_k + t_acc > $realtime) #(t_k + t_acc - $realtime);
        drive_q(word);
      end
    end
  endtask
endmodule
