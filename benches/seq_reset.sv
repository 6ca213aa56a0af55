// seq_reset: reset test of the macro's model (model/cupram.sv around the sequencer's RTL,
// rtl/cupram_seq.sv), Icarus Verilog.
//
// Every register starts unknown (Icarus starts every variable at X; nothing here initialises one
// of the model or the RTL). RST_N is low from time 0 for 3 cycles with CLK running (50 MHz, CLK
// high 10 ns, inputs changing 1 ns after CLK falls), then released. From the release on, the
// macro's outputs (Q[15:0], READY) and the sequencer's (SLEEP_P, SLEEP_T, SLEEP_A, WLOFF, ISO_N,
// ACT) are watched for X or Z through: idle cycles, writes and reads of every word, an entry into
// retention (PD high, reads asked for at every edge), retention with CLK running and then held
// low, wake-up, reads and writes; then RST_N low again in retention and during a read, each
// released, and reads and writes after them.
//
// How it watches: at every change of any of those outputs, and every 0.25 ns, every bit is looked
// at. Q alone may be unknown inside a read's access window, from t_qhold to t_acc after the edge
// that admitted the read (the model's figures: the circuit's Q leaves the last word there and is
// not yet the word read); the window is the bench's own, opened at every rising edge at which
// READY = 1, CEN = 0 and WEN = 1 before the edge. Everywhere else an unknown bit counts, READY and
// the sequencer's outputs always. It reads only words that it has written: the model reads a word
// never written as X (a cell's state at power-up is not known), and no reset writes the array.
//
// Prints `unknown_outputs = N` (unknown bits found, summed over looks) and `looks = M`. Ends with
// $fatal (non-zero exit) only if it cannot run (too few looks, or its watchdog).
//   mkdir -p build/seq && iverilog -g2012 -o build/seq/seq_reset.vvp rtl/cupram_seq.sv \
//     model/cupram.sv benches/seq_reset.sv && vvp -n build/seq/seq_reset.vvp
`timescale 1ns / 1ps

module seq_reset;
  logic CLK = 1'b0, RST_N = 1'b0, CEN = 1'b1, WEN = 1'b1, PD = 1'b0;
  logic [3:0] A = 4'h0;
  logic [15:0] D = 16'h0000;
  wire [15:0] Q;
  wire READY;

  cupram dut (.CLK(CLK), .RST_N(RST_N), .CEN(CEN), .WEN(WEN), .A(A), .D(D), .PD(PD),
              .Q(Q), .READY(READY));

  // the sequencer's outputs, as the model instantiates it
  wire [5:0] seq_out = {dut.u_seq.SLEEP_P, dut.u_seq.SLEEP_T, dut.u_seq.SLEEP_A, dut.u_seq.WLOFF,
                        dut.u_seq.ISO_N, dut.u_seq.ACT};
  function automatic string seq_name(input int i);
    case (i)
      0: return "ACT";
      1: return "ISO_N";
      2: return "WLOFF";
      3: return "SLEEP_A";
      4: return "SLEEP_T";
      default: return "SLEEP_P";
    endcase
  endfunction

  int unknown_outputs = 0, looks = 0, cycles = 0, printed = 0;
  logic checking = 1'b0;  // from the first release of RST_N on
  string where = "reset";

  // the read window: opened at an edge that admits a read
  real win_open = -1.0, win_close = -1.0;
  always @(posedge CLK)
    if (READY === 1'b1 && CEN === 1'b0 && WEN === 1'b1) begin
      win_open = $realtime + dut.t_qhold;
      win_close = $realtime + dut.t_acc;
    end
  function automatic logic in_window();
    return $realtime >= win_open && $realtime <= win_close;
  endfunction

  task automatic look(input string at);
    int n;
    string names;
    if (!checking) return;
    n = 0;
    names = "";
    if (!in_window())
      for (int i = 0; i < 16; i++)
        if ($isunknown(Q[i])) begin n++; names = {names, $sformatf(" Q[%0d]", i)}; end
    if ($isunknown(READY)) begin n++; names = {names, " READY"}; end
    for (int i = 0; i < 6; i++)
      if ($isunknown(seq_out[i])) begin n++; names = {names, " ", seq_name(i)}; end
    looks++;
    unknown_outputs += n;
    if (n > 0 && printed++ < 40)
      $display("UNKNOWN %s, %s, cycle %0d, t = %.2f ns:%s (Q %b READY %b)", where, at, cycles,
               $realtime, names, Q, READY);
  endtask

  always @(Q or READY or seq_out) look("at a change");
  always begin
    #0.25 look("every 0.25 ns");
  end

  // one cycle from 1 ns after CLK fell: rising edge 9 ns later, falling edge 10 ns after it
  task automatic tick(input logic cen, input logic wen, input logic [3:0] a, input logic [15:0] d);
    CEN = cen; WEN = wen; A = a; D = d;
    #9.0 CLK = 1'b1;
    #10.0 CLK = 1'b0;
    #1.0;
    if (checking) cycles++;
  endtask
  task automatic idle(input int n);
    repeat (n) tick(1'b1, 1'b1, 4'h0, 16'h0000);
  endtask
  task automatic until_ready(input int n);
    int k = 0;
    while (READY !== 1'b1) begin
      idle(1);
      if (++k > n) $fatal(1, "seq_reset: READY not back %0d cycles after %s", n, where);
    end
  endtask

  initial begin
    #1.0;
    idle(3);  // RST_N low from time 0, CLK running
    RST_N = 1'b1;
    checking = 1'b1;
    look("release");
    where = "after release";
    until_ready(4);
    where = "writes";
    for (int i = 0; i < 16; i++) tick(1'b0, 1'b0, 4'(i), 16'h1234 ^ 16'(i * 16'h0f0f));
    where = "reads";
    for (int i = 0; i < 16; i++) tick(1'b0, 1'b1, 4'(i), 16'h0000);
    where = "entry";
    PD = 1'b1;
    for (int i = 0; i < 4; i++) tick(1'b0, 1'b1, 4'(i), 16'h0000);  // reads asked for as READY falls
    where = "retention, CLK running";
    idle(6);
    where = "retention, CLK held low";
    #200.0;
    where = "retention, CLK restarted";
    idle(3);
    where = "wake-up";
    PD = 1'b0;
    for (int i = 0; i < 6; i++) tick(1'b0, 1'b1, 4'(i + 4), 16'h0000);
    where = "reads and writes after wake-up";
    for (int i = 0; i < 16; i++) tick(1'b0, 1'b1, 4'(i), 16'h0000);
    for (int i = 0; i < 16; i++) tick(1'b0, 1'b0, 4'(i), 16'hfedc ^ 16'(i));
    for (int i = 0; i < 16; i++) tick(1'b0, 1'b1, 4'(15 - i), 16'h0000);

    where = "RST_N low in retention";
    PD = 1'b1;
    idle(6);
    RST_N = 1'b0;
    idle(3);
    PD = 1'b0;
    RST_N = 1'b1;
    where = "after the release in retention";
    until_ready(4);
    for (int i = 0; i < 4; i++) tick(1'b0, 1'b1, 4'(i), 16'h0000);

    where = "RST_N low during a read";
    CEN = 1'b0; WEN = 1'b1; A = 4'h7;
    #9.0 CLK = 1'b1;
    #0.5 RST_N = 1'b0;
    #9.5 CLK = 1'b0;
    #1.0;
    idle(2);
    RST_N = 1'b1;
    where = "after the release after a read";
    until_ready(4);
    for (int i = 0; i < 16; i++) tick(1'b0, 1'b1, 4'(i), 16'h0000);
    idle(4);

    if (looks < 5000) $fatal(1, "seq_reset looked only %0d times: it did not run through", looks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("looks = %0d", looks);
    $finish;
  end

  initial begin
    #100000.0;
    $fatal(1, "seq_reset: watchdog at 100 us");
  end
endmodule
