// tb_access: the model's access time, a read of 1 after an idle cycle.
//
// Reset; a write of 0xFFFF to word 0; an idle cycle (CEN = 1); a read of word 0. Then retention
// (PD high until the headers are off), wake-up and a second read of word 0 (data kept).
// 50 MHz: CLK rises at 20k + 10 ns and is high 10 ns; every input changes 1 ns after CLK falls.
// Prints, one a line:
//   t_access_ns      CLK rising at the pin to the last bit of Q reaching the word read
//   split_at_sae_mv  the model's bitline split at SAE
//   split_need_mv    the split the sense amplifier needs
//   i_ret_na         the model's supply current while in retention
//   t_wake_ns        PD falling to READY rising, PD falling 0.1 ns after a rising edge (the
//                    synchroniser misses that edge: the longest wake-up of the sequencer)
//   model_rule_errors the model's "rule broken" lines (an early SAE, WLOFF or ISO_N released
//                    before VDDP is up, an access in retention)
// Ends with $fatal (non-zero exit) if a word read is wrong, Q never settles within the cycle, or
// the model never reaches READY or retention.
//
// Run from the project's root (every figure of the model may be set, see model/cupram.sv):
//   mkdir -p build/model && iverilog -g2012 -o build/model/tb_access.vvp rtl/cupram_seq.sv \
//     model/cupram.sv model/tb_access.sv && vvp -n build/model/tb_access.vvp +T_CLK_SAE_NS=1.9 \
//     +T_SA_NS=0.2 +T_STROBE_Q_NS=0.4 +T_QHOLD_NS=1.0 +T_CLK_WL_NS=1.4 +I_READ_UA=20 +C_BL_FF=20 \
//     +SPLIT_NEED_MV=90 +T_VDDP_UP_NS=20 +I_RET_NA=18 +T_SETUP_NS=0.2 +T_HOLD_NS=0.1
`timescale 1ns / 1ps

module tb_access;
  logic CLK = 1'b0, RST_N = 1'b0, CEN = 1'b1, WEN = 1'b1, PD = 1'b0;
  logic [3:0] A = 4'h0;
  logic [15:0] D = 16'h0000;
  wire [15:0] Q;
  wire READY;

  cupram dut (.CLK(CLK), .RST_N(RST_N), .CEN(CEN), .WEN(WEN), .A(A), .D(D), .PD(PD),
              .Q(Q), .READY(READY));

  localparam real T_HIGH = 10.0, T_LOW = 10.0;  // 50 MHz
  localparam logic [15:0] WORD = 16'hFFFF;

  // one cycle: inputs 1 ns after CLK fell, CLK rises 9 ns later, falls 10 ns after that
  task automatic cycle();
    #(T_LOW - 1.0) CLK = 1'b1;
    #(T_HIGH) CLK = 1'b0;
    #1.0;
  endtask

  // the read at the next edge: time from CLK rising to the last change of Q onto the word
  real t_rise, t_settle;
  logic measuring = 1'b0;
  logic [15:0] expect_q;
  always @(Q)
    if (measuring) t_settle = (Q === expect_q) ? $realtime : -1.0;

  task automatic read_word0(output real t_access);
    CEN = 1'b0; WEN = 1'b1; A = 4'h0;
    expect_q = WORD;
    #(T_LOW - 1.0) CLK = 1'b1;
    t_rise = $realtime;
    t_settle = (Q === expect_q) ? t_rise : -1.0;
    measuring = 1'b1;
    #(T_HIGH) CLK = 1'b0;
    measuring = 1'b0;
    if ($isunknown(Q)) $fatal(1, "Q never settled: still %h when CLK fell", Q);
    if (Q !== expect_q) $fatal(1, "word 0 read as %h, written %h", Q, expect_q);
    if (t_settle < 0.0) $fatal(1, "Q never settled on the word read");
    t_access = t_settle - t_rise;
    #1.0;
    CEN = 1'b1;
  endtask

  real t_acc1, t_acc2, i_ret, t_pd_fall, t_ready;
  always @(posedge READY) t_ready = $realtime;
  int n;
  initial begin
    #1.0;
    repeat (3) cycle();  // RST_N low with CLK running
    RST_N = 1'b1;
    n = 0;
    while (READY !== 1'b1) begin
      cycle();
      n++;
      if (n > 10) $fatal(1, "READY never rose after reset");
    end
    CEN = 1'b0; WEN = 1'b0; A = 4'h0; D = WORD;  // write 0xFFFF to word 0
    cycle();
    CEN = 1'b1; WEN = 1'b1; D = 16'h0000;        // an idle cycle
    cycle();
    read_word0(t_acc1);                          // a read of 1 after an idle cycle

    PD = 1'b1;                                   // retention
    n = 0;
    while (dut.retention !== 1'b1) begin
      cycle();
      n++;
      if (n > 10) $fatal(1, "the model never reached retention");
    end
    repeat (2) cycle();
    i_ret = dut.i_ret_now_na;
    #(T_LOW - 1.0) CLK = 1'b1;                   // wake-up: PD falls 0.1 ns after a rising
    #0.1 PD = 1'b0;                              // edge, which the synchroniser just missed
    t_pd_fall = $realtime;
    t_ready = -1.0;
    #(T_HIGH - 0.1) CLK = 1'b0;
    #1.0;
    n = 0;
    while (READY !== 1'b1) begin
      cycle();
      n++;
      if (n > 10) $fatal(1, "READY never rose after wake-up");
    end
    if (t_ready < t_pd_fall) $fatal(1, "READY's rise after wake-up not seen");
    read_word0(t_acc2);                          // the word kept through retention
    cycle();

    $display("t_access_ns = %.4f", t_acc1);
    $display("split_at_sae_mv = %.4f", dut.split_at_sae_mv);
    $display("split_need_mv = %.4f", dut.split_need_mv);
    $display("i_ret_na = %.4f", i_ret);
    $display("t_wake_ns = %.4f", t_ready - t_pd_fall);
    $display("model_rule_errors = %0d", dut.errors);
    $display("cupram model: rule errors %0d, reads %0d, writes %0d; read after wake-up %.4f ns",
             dut.errors, dut.reads, dut.writes, t_acc2);
    $finish;
  end
endmodule
