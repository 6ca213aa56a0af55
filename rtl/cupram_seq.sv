// cupram power-mode sequencer (always-on VDD domain, clocked by CLK).
//
// Modes, as in the architecture's section 1:
//   ACTIVE     headers on, ACT = READY = 1.
//   ENTRY      edge N (the synchroniser shows PD = 1): READY and ACT fall (an access admitted
//              at edge N completes: the control block registers ACT at that edge).
//              Edge N+1: WLOFF and ISO assert.  Edge N+2: HP, HPT and HA turn off.
//   RETENTION  headers off; WLOFF = 1, ISO_N = 0.
//   WAKE       PD falling turns HA and HPT on at once (PD gated by the retention state bit).
//              At the edge where the synchroniser shows PD = 0, HP turns on; at the next edge
//              WLOFF and ISO release and READY and ACT rise.
//   A PD pulse shorter than the synchroniser is missed, or completes entry and wakes.
//   RST_N low: READY and ACT go to 0 at once (ACT as seen by the control block, so that an
//              edge after RST_N fell admits no access); headers stay on. In retention RST_N
//              low turns HA, HPT and HP on at once (rst_s2 clears sleep_req); the next edge
//              goes to ENTRY2, which keeps WLOFF and ISO asserted, and only the edge after it
//              releases them, so VDDP has at least one whole cycle on HP before a word line
//              can fire (design review DR-4; a reset that fell just before an edge released
//              them within that edge's clock-to-Q of HP turning on). RST_N release is
//              synchronised by two flops.
//
// Access admission (control block): EN = ACT_R & CE_R, where ACT_R is ACT registered at the
// launching edge and CE_R is not CEN registered at the same edge. EN is never registered
// from CE_R (that fires the access one cycle late), and CE_R is never gated by the live ACT
// (that cuts the access admitted at edge N and admits one at the wake edge).
//
// Every output but SLEEP_A, SLEEP_T (which follow PD and RST_N at once in retention),
// ACT and READY (which follow RST_N at once) is a flop output.
module cupram_seq (
    input  logic CLK,
    input  logic RST_N,
    input  logic PD,
    output logic SLEEP_P,
    output logic SLEEP_T,
    output logic SLEEP_A,
    output logic WLOFF,
    output logic ISO_N,
    output logic ACT,
    output logic READY
);
  // Reset synchroniser: asynchronous assert, release after two edges.
  logic rst_s1, rst_s2;
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      rst_s1 <= 1'b0;
      rst_s2 <= 1'b0;
    end else begin
      rst_s1 <= 1'b1;
      rst_s2 <= rst_s1;
    end

  // PD synchroniser: two flops, no reset (PD is a level; both flops are known after two edges).
  logic pd_s1, pd_s2;
  always_ff @(posedge CLK) begin
    pd_s1 <= PD;
    pd_s2 <= pd_s1;
  end

  localparam logic [1:0] S_ACTIVE = 2'd0;  // headers on, accesses allowed
  localparam logic [1:0] S_ENTRY1 = 2'd1;  // after edge N: READY, ACT low
  localparam logic [1:0] S_ENTRY2 = 2'd2;  // after edge N+1: WLOFF, ISO asserted
  localparam logic [1:0] S_RET    = 2'd3;  // after edge N+2: headers off until PD = 0 is seen

  logic [1:0] state, state_nx;
  logic   sleep_req;  // the synchroniser shows PD = 1 and no reset is in force
  assign sleep_req = pd_s2 & rst_s2;

  always_comb begin
    case (state)
      S_ACTIVE: state_nx = sleep_req ? S_ENTRY1 : S_ACTIVE;
      S_ENTRY1: state_nx = rst_s2 ? S_ENTRY2 : S_ACTIVE;
      S_ENTRY2: state_nx = rst_s2 ? S_RET : S_ACTIVE;
      // woken by PD: HP is on from this edge, WLOFF releases at the next; woken by RST_N:
      // hold WLOFF and ISO one more edge (ENTRY2), HP being on from RST_N falling
      S_RET:    state_nx = sleep_req ? S_RET : (rst_s2 ? S_ACTIVE : S_ENTRY2);
      default:  state_nx = S_ACTIVE;
    endcase
  end

  // State and registered outputs. No asynchronous reset: a reset acts through rst_s2 at the
  // next edge, so WLOFF and ISO never release while VDDP may still be low. The registered
  // outputs are cleared by the synchronous reset so that they are known after reset.
  logic act_q, wloff_q, iso_n_q, ret_q;
  always_ff @(posedge CLK) begin
    state   <= state_nx;
    act_q   <= (state_nx == S_ACTIVE) & rst_s2;
    wloff_q <= (state_nx == S_ENTRY2) | (state_nx == S_RET);
    iso_n_q <= ~((state_nx == S_ENTRY2) | (state_nx == S_RET));
    ret_q   <= (state_nx == S_RET);
  end

  assign ACT     = act_q & rst_s2;
  assign READY   = act_q & rst_s2;
  assign WLOFF   = wloff_q;
  assign ISO_N   = iso_n_q;
  // HP: off in retention while the synchroniser shows PD = 1 (on at the synchroniser edge).
  assign SLEEP_P = ret_q & sleep_req;
  // HA and HPT: off in retention while PD (live) is high and RST_N is high.
  assign SLEEP_A = ret_q & PD & RST_N;
  assign SLEEP_T = ret_q & PD & RST_N;
endmodule
