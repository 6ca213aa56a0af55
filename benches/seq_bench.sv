// seq_bench: self-checking logic bench of the macro's model (model/cupram.sv around the sequencer's
// RTL, rtl/cupram_seq.sv), Icarus Verilog.
//
// It drives the pins through every mode change of the cupram architecture's section 1 and checks
// Q and READY at every cycle against a reference of its own: a cycle-level model of what that
// section promises, written here from the plan's words and reading nothing of the model:
//   - the PD and RST_N synchronisers are two edges: at edge k the sequencer sees PD as it was at
//     edge k-2, and sees RST_N released once it has been high at two edges;
//   - ACTIVE: READY = 1. Edge N, the first at which PD = 1 is seen: READY falls, and an access at
//     edge N (READY was 1 before it) completes; N+1: WLOFF and ISO; N+2: headers off (RETENTION);
//   - RETENTION: READY = 0, Q holds, no access; at the first edge at which PD = 0 is seen the
//     macro is ACTIVE again and READY rises (HP turned on at the edge before);
//   - RST_N low: READY and Q are 0 at once; the next edge admits nothing; entry is abandoned and
//     retention woken (headers on); the data are kept; READY rises at the first edge at which the
//     release is seen;
//   - an edge with READY = 1 and CEN = 0 is an access: WEN = 0 writes D to word A, WEN = 1 reads
//     word A into Q (valid before CLK falls); Q holds until the next read.
// Phases: entry with a write and with a read at every edge (edge N among them), retention with CLK
// running and with CLK stopped, the shortest wake-up (PD falling 0.2 ns before an edge), PD pulses
// under a cycle, of one cycle and of two, RST_N low in ACTIVE, ENTRY1, ENTRY2, RETENTION (also
// 0.2 ns before an edge, so the headers turn on just before the edge that leaves retention) and
// during wake-up, RST_N 0.5 ns after a write edge and after a read edge; each followed by reads
// of every word.
// Checks: Q and READY just before each rising edge, just before each falling edge (after the
// access time), 0.2 ns after every asynchronous change of RST_N, and every cycle while CLK is
// stopped. A mismatch is printed with its phase and counted. The model's own rule checks (its
// "rule broken" lines: WLOFF or ISO_N released before VDDP is up, an access admitted in retention, SAE
// early) count as failures too. The last phase checks the model's setup and hold at the pins
// (its convention, not the plan's): an input changing inside the window leaves what it feeds X.
//
// Prints `failures = N` and `checks = M`. Ends with $fatal (non-zero exit) only if it cannot run
// (too few checks, or its watchdog); the failure count is the figure.
//   mkdir -p build/seq && iverilog -g2012 -o build/seq/seq_bench.vvp rtl/cupram_seq.sv \
//     model/cupram.sv benches/seq_bench.sv && vvp -n build/seq/seq_bench.vvp
`timescale 1ns / 1ps

module seq_bench;
  logic CLK = 1'b0, RST_N, CEN = 1'b1, WEN = 1'b1, PD = 1'b0;
  logic [3:0] A = 4'h0;
  logic [15:0] D = 16'h0000;
  wire [15:0] Q;
  wire READY;

  cupram dut (.CLK(CLK), .RST_N(RST_N), .CEN(CEN), .WEN(WEN), .A(A), .D(D), .PD(PD),
              .Q(Q), .READY(READY));

  // ---- the reference ----------------------------------------------------------------------
  typedef enum int {M_ACTIVE, M_ENTRY1, M_ENTRY2, M_RET} mode_t;
  mode_t m_mode = M_ACTIVE;
  int rst_high_edges = 0;        // edges at which RST_N was high since it last rose
  logic pd_at1 = 1'b0, pd_at2 = 1'b0;  // PD at the last edge and at the one before
  logic m_ready = 1'b0;          // accesses allowed (before RST_N low masks READY)
  logic [15:0] m_mem[16];        // the words as written (X: never written, or written unknown)
  logic [15:0] m_q = 16'h0000;   // Q as the last read left it

  function automatic logic ref_ready();
    return (RST_N === 1'b1) ? m_ready : 1'b0;
  endfunction
  function automatic logic [15:0] ref_q();
    return (RST_N === 1'b1) ? m_q : 16'h0000;
  endfunction

  // one rising edge, from the values just before it
  task automatic ref_edge();
    logic rst_seen, pd_seen;
    rst_seen = (rst_high_edges >= 2);
    pd_seen  = pd_at2;
    if (ref_ready() === 1'b1 && CEN === 1'b0) begin
      if (WEN === 1'b0) m_mem[A] = D;
      else m_q = m_mem[A];
    end
    case (m_mode)
      M_ACTIVE: if (pd_seen && rst_seen) m_mode = M_ENTRY1;     // edge N
      M_ENTRY1: if (rst_seen) m_mode = M_ENTRY2;                // N+1: WLOFF, ISO
                else m_mode = M_ACTIVE;                         //   (a reset abandons entry)
      M_ENTRY2: if (rst_seen) m_mode = M_RET;                   // N+2: headers off
                else m_mode = M_ACTIVE;
      M_RET:    if (!(pd_seen && rst_seen)) m_mode = M_ACTIVE;  // wake
    endcase
    m_ready = (m_mode == M_ACTIVE) && rst_seen;
    pd_at2 = pd_at1;
    pd_at1 = PD;
    rst_high_edges = (RST_N === 1'b1) ? rst_high_edges + 1 : 0;
  endtask

  // RST_N is asynchronous: low clears READY, Q and the synchroniser at once
  task automatic set_rst(input logic v);
    RST_N = v;
    if (v !== 1'b1) begin
      rst_high_edges = 0;
      m_ready = 1'b0;
      m_q = 16'h0000;
    end
    fork
      #0.2 check("0.2 ns after RST_N changed");
    join_none
  endtask

  // ---- checks -----------------------------------------------------------------------------
  string phase = "power-up";
  int failures = 0, checks = 0, printed = 0;

  task automatic begin_phase(input string name);
    phase = name;
    $display("phase at %.1f ns: %s", $realtime, name);
  endtask

  task automatic check(input string where);
    checks += 2;
    if (READY !== ref_ready()) begin
      failures++;
      if (printed++ < 60)
        $display("FAIL %s, %s, t = %.2f ns: READY %b, expected %b", phase, where, $realtime,
                 READY, ref_ready());
    end
    if (Q !== ref_q()) begin
      failures++;
      if (printed++ < 60)
        $display("FAIL %s, %s, t = %.2f ns: Q %h, expected %h", phase, where, $realtime, Q,
                 ref_q());
    end
  endtask

  // ---- stimulus: one cycle starts 1 ns after CLK fell, CLK rises 9 ns later (50 MHz) -------
  // rst_mid: RST_N takes this value 0.5 ns after the rising edge (z: no change);
  // pd_pulse_ns: PD high for this long from the start of the cycle (a pulse no edge sees)
  task automatic tick(input logic cen, input logic wen, input logic [3:0] a, input logic [15:0] d,
                      input logic rst_mid = 1'bz, input real pd_pulse_ns = 0.0);
    CEN = cen; WEN = wen; A = a; D = d;
    if (pd_pulse_ns > 0.0) begin
      PD = 1'b1;
      #(pd_pulse_ns) PD = 1'b0;
      #(8.5 - pd_pulse_ns);
    end else #8.5;
    check("before the rising edge");
    #0.5 CLK = 1'b1;
    ref_edge();
    if (rst_mid !== 1'bz) begin
      #0.5 set_rst(rst_mid);
      #8.5;
    end else #9.0;
    check("before the falling edge");
    #1.0 CLK = 1'b0;
    #1.0;
  endtask

  task automatic idle(input int n);
    repeat (n) tick(1'b1, 1'b1, 4'h0, 16'h0000);
  endtask
  task automatic wr(input logic [3:0] a, input logic [15:0] d);
    tick(1'b0, 1'b0, a, d);
  endtask
  task automatic rd(input logic [3:0] a);
    tick(1'b0, 1'b1, a, 16'h0000);
  endtask

  function automatic logic [15:0] pattern(input int seed, input int i);
    return 16'(((seed * 16'h3b1d) ^ (i * 16'h1111) ^ (i << 9)) + seed);
  endfunction
  task automatic wr_all(input int seed);
    for (int i = 0; i < 16; i++) wr(4'(i), pattern(seed, i));
  endtask
  task automatic rd_all();
    for (int i = 0; i < 16; i++) rd(4'(i));
  endtask

  // idle cycles until the reference is ACTIVE and READY, with at most n of them
  task automatic until_ready(input int n);
    int k = 0;
    while (!(m_mode == M_ACTIVE && ref_ready() === 1'b1) && k < n) begin
      idle(1);
      k++;
    end
    if (k == n) $display("NOTE %s: the reference not ready after %0d cycles", phase, n);
  endtask

  // CLK held low for n cycles' time, inputs static: checked every cycle
  task automatic stopped(input int n);
    CEN = 1'b0; WEN = 1'b0; A = 4'h5; D = 16'hdead;  // a write asked for: no edge, no access
    repeat (n) begin
      #20.0;
      check("CLK stopped");
    end
    CEN = 1'b1; WEN = 1'b1;
  endtask

  // entry from ACTIVE: PD high, then idle until the reference is in retention
  task automatic enter(input int extra);
    PD = 1'b1;
    while (m_mode != M_RET) idle(1);
    idle(extra);
  endtask

  // ---- the sequence -----------------------------------------------------------------------
  initial begin
    for (int i = 0; i < 16; i++) m_mem[i] = 16'hxxxx;
    #0.5 set_rst(1'b0);  // power-up: RST_N low from the start
    #0.5;
    idle(3);
    begin_phase("reset release");
    set_rst(1'b1);
    idle(4);
    begin_phase("first pattern");
    wr_all(1);
    rd_all();

    // entry whose edge N carries a write: a write asked for at every edge of the entry
    begin_phase("entry, writes at every edge");
    PD = 1'b1;
    for (int i = 1; i <= 6; i++) wr(4'(i), 16'hc000 + 16'(i));
    idle(3);
    rd(4'h1);  // in retention: no read, Q holds
    PD = 1'b0;
    for (int i = 0; i < 5; i++) rd(4'h2);  // asked for through the wake-up
    until_ready(4);
    rd_all();

    // entry whose edge N carries a read
    begin_phase("entry, reads at every edge");
    PD = 1'b1;
    for (int i = 7; i <= 12; i++) rd(4'(i));
    idle(2);
    PD = 1'b0;
    until_ready(6);
    rd(4'hf);
    wr_all(2);
    rd_all();

    // retention with CLK running, then CLK stopped (held low) and restarted
    begin_phase("retention, CLK stopped");
    enter(3);
    stopped(25);
    idle(4);
    PD = 1'b0;
    until_ready(6);
    rd_all();

    // the shortest wake-up: PD falls 0.2 ns before an edge, which the synchroniser takes
    begin_phase("wake-up, PD falling 0.2 ns before an edge");
    enter(2);
    CEN = 1'b1; WEN = 1'b1;
    #8.5 check("before the rising edge");
    #0.3 PD = 1'b0;
    #0.2 CLK = 1'b1;
    ref_edge();
    #9.0 check("before the falling edge");
    #1.0 CLK = 1'b0;
    #1.0;
    until_ready(4);
    rd_all();

    // PD pulses: one shorter than a cycle (no edge sees it), one of one cycle, one of two
    begin_phase("PD pulse under a cycle");
    tick(1'b0, 1'b1, 4'h3, 16'h0000, 1'bz, 4.0);
    for (int i = 0; i < 6; i++) rd(4'(i));
    begin_phase("PD pulse of one cycle");
    PD = 1'b1;
    wr(4'h4, 16'h4444);
    PD = 1'b0;
    for (int i = 0; i < 8; i++) rd(4'(i + 4));
    until_ready(4);
    rd_all();
    begin_phase("PD pulse of two cycles");
    PD = 1'b1;
    wr(4'h5, 16'h5555);
    wr(4'h6, 16'h6666);
    PD = 1'b0;
    for (int i = 0; i < 8; i++) wr(4'(i + 7), 16'h7000 + 16'(i));
    until_ready(4);
    rd_all();

    // RST_N low in each state
    begin_phase("RST_N low in ACTIVE");
    rd(4'h9);
    set_rst(1'b0);
    wr(4'h0, 16'hbad0);  // asked for under reset: not admitted
    wr(4'h1, 16'hbad1);
    set_rst(1'b1);
    for (int i = 0; i < 4; i++) wr(4'h2, 16'hbad2 + 16'(i));  // admitted only once READY is back
    rd_all();

    begin_phase("RST_N low in ENTRY1");
    PD = 1'b1;
    while (m_mode != M_ENTRY1) idle(1);
    set_rst(1'b0);
    PD = 1'b0;
    idle(3);
    set_rst(1'b1);
    until_ready(5);
    rd_all();

    begin_phase("RST_N low in ENTRY2, released with PD high");
    PD = 1'b1;
    while (m_mode != M_ENTRY2) idle(1);
    set_rst(1'b0);
    idle(3);
    set_rst(1'b1);  // PD still high: entry again
    for (int i = 0; i < 6; i++) rd(4'hc);
    PD = 1'b0;
    until_ready(6);
    rd_all();

    begin_phase("RST_N low in RETENTION");
    enter(2);
    set_rst(1'b0);
    idle(3);
    PD = 1'b0;
    idle(1);
    set_rst(1'b1);
    until_ready(5);
    rd_all();

    begin_phase("RST_N low in RETENTION, released with PD high");
    enter(2);
    set_rst(1'b0);
    idle(4);
    set_rst(1'b1);
    idle(8);
    PD = 1'b0;
    until_ready(6);
    rd_all();

    // the worst case of the last two: RST_N falls 0.2 ns before an edge in retention, so that
    // the headers turn on just before the edge at which the sequencer leaves retention
    begin_phase("RST_N low in RETENTION 0.2 ns before an edge");
    enter(2);
    CEN = 1'b0; WEN = 1'b0; A = 4'h3; D = 16'hbad3;  // a write asked for: not admitted
    #8.5 check("before the rising edge");
    #0.2 set_rst(1'b0);
    #0.3 CLK = 1'b1;
    ref_edge();
    #9.0 check("before the falling edge");
    #1.0 CLK = 1'b0;
    #1.0;
    idle(2);
    PD = 1'b0;
    set_rst(1'b1);
    until_ready(5);
    rd_all();

    begin_phase("RST_N low during wake-up");
    enter(2);
    PD = 1'b0;
    idle(1);
    set_rst(1'b0);
    idle(3);
    set_rst(1'b1);
    until_ready(5);
    rd_all();

    // RST_N 0.5 ns after a write edge: the write completes; after a read edge: Q stays 0
    begin_phase("RST_N during a write");
    tick(1'b0, 1'b0, 4'h8, 16'h8a8a, 1'b0);
    idle(2);
    set_rst(1'b1);
    until_ready(4);
    rd(4'h8);
    begin_phase("RST_N during a read");
    tick(1'b0, 1'b1, 4'h9, 16'h0000, 1'b0);
    idle(2);
    set_rst(1'b1);
    until_ready(4);
    wr(4'h9, 16'h9999);  // Q stays 0 over a write
    rd_all();

    // the model's setup and hold at the pins (its convention): an input that changes inside
    // [edge - t_setup, edge + t_hold] is unknown at that edge
    begin_phase("model: D inside the hold window of a write");
    CEN = 1'b0; WEN = 1'b0; A = 4'h3; D = 16'h3333;
    #8.5 check("before the rising edge");
    #0.5 CLK = 1'b1;
    ref_edge();
    #(dut.t_hold / 2.0) D = 16'hcccc;
    m_mem[3] = 16'hxxxx;  // the word written unknown
    #(9.0 - dut.t_hold / 2.0) check("before the falling edge");
    #1.0 CLK = 1'b0;
    #1.0;
    rd(4'h3);             // reads X
    begin_phase("model: A inside the setup window of a read");
    CEN = 1'b0; WEN = 1'b1; A = 4'h4;
    #8.5 check("before the rising edge");
    #(0.5 - dut.t_setup / 2.0) A = 4'h5;
    #(dut.t_setup / 2.0) CLK = 1'b1;
    ref_edge();
    m_q = 16'hxxxx;       // an unknown address reads an unknown word
    #9.0 check("before the falling edge");
    #1.0 CLK = 1'b0;
    #1.0;
    begin_phase("model: CEN inside the hold window of a write");
    CEN = 1'b0; WEN = 1'b0; A = 4'h6; D = 16'h6006;
    #8.5 check("before the rising edge");
    #0.5 CLK = 1'b1;
    ref_edge();
    #(dut.t_hold / 2.0) CEN = 1'b1;
    m_mem[6] = 16'hxxxx;  // written or not: unknown
    #(9.0 - dut.t_hold / 2.0) check("before the falling edge");
    #1.0 CLK = 1'b0;
    #1.0;
    begin_phase("model: A inside the setup window of a write");
    CEN = 1'b0; WEN = 1'b0; A = 4'h7; D = 16'h7007;
    #8.5 check("before the rising edge");
    #(0.5 - dut.t_setup / 2.0) A = 4'h8;
    #(dut.t_setup / 2.0) CLK = 1'b1;
    ref_edge();
    for (int i = 0; i < 16; i++) m_mem[i] = 16'hxxxx;  // any word may have been written
    #9.0 check("before the falling edge");
    #1.0 CLK = 1'b0;
    #1.0;
    rd(4'h0);
    begin_phase("after the setup and hold phase");
    wr_all(3);
    rd_all();
    idle(2);

    if (checks < 1000) $fatal(1, "seq_bench made only %0d checks: it did not run through", checks);
    if (dut.errors > 0)
      $display("FAIL the model's own rule checks: %0d rule-broken lines above", dut.errors);
    $display("model_errors = %0d", dut.errors);
    $display("failures = %0d", failures + dut.errors);
    $display("checks = %0d", checks);
    $finish;
  end

  initial begin
    #200000.0;
    $fatal(1, "seq_bench: watchdog at 200 us");
  end
endmodule
