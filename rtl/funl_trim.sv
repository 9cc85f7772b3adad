// funl_trim: the Funl tank-trim search (Funl architecture, "Trim search"; Funl design review, R6, R8, R11).
//
// A -30 dBm tone is at RFIN. More power at RFOUT gives a LOWER detector level DETI. The sample SMP holds DETI of
// the best code so far. SWAP = 0 puts DETI on the comparator's + input and SMP on its - input; SWAP = 1 the
// reverse; CMP = 1 when + > -. With CMP0 read at SWAP = 0 and CMP1 at SWAP = 1:
//   CMP0 = 0, CMP1 = 1 : DETI < SMP, decided better
//   CMP0 = 1, CMP1 = 0 : DETI > SMP, decided worse
//   CMP0 = CMP1        : tie (the comparator offset outweighs the difference)
// Code 0 is the first best and is sampled. Each code k = 1..7 is compared against the held best: better makes
// k the best and samples it; a tie keeps the best and its sample (R8: the reference never walks down a slope);
// worse ends the search. The search ends on the best after a decided worse or after code 7: CODE shows the
// best and DONE rises.
//
// Reset and ENCAL (R11):
//   RST_N low clears, asynchronously, DONE and the flag `act` (search active or done) with its copy `sel`.
//   While sel = 0, CODE = TC (the stored production code, static pins), so TC reaches the tank with TCLK
//   stopped. With ENCAL high (after release of RST_N, or ENCAL rising with DONE low) the search starts from
//   code 0 after SETTLE cycles; CODE then comes from the search register k. ENCAL low before DONE aborts to
//   idle: SAMPLE, SWAP and STROBE fall on the first edge that sees it (SWAP one later if a strobe is high),
//   act clears, and CODE returns to TC on the next edge (sel is act one cycle late), so the rules below hold
//   on an abort too. After DONE, ENCAL changes nothing: CODE (the best) and DONE hold until RST_N.
//   RST_N's release and ENCAL pass two flops each; RST_N's assertion acts at once.
//
// One code takes 16 TCLK cycles (320 ns at 50 MHz). Cycle c of a slot is the value of cnt during it; every
// output is a flop, so it changes on the edge that starts the cycle shown:
//   c      CODE  SWAP  STROBE  SAMPLE (code 0)  SAMPLE (k >= 1)  action on the edge that starts cycle c
//   0      k     0     0       0                0                CODE steps to k (code 0: at cycle 1)
//   1      k     0     0       0                0                detector filter settles (tau 10-20 ns)
//   2-7    k     0     0       1                0
//   8      k     0     1       1                0                first strobe, 8 cycles after CODE changed
//   9      k     0     0       1                0
//   10     k     1     0       1                0                CMP0 <- CMP; SWAP rises one cycle ahead
//   11     k     1     1       1                0                second strobe
//   12     k     1     0       1                better           CMP1 = CMP; decide: better: best <- k;
//                                                                worse: stop <- 1. SWAP held a cycle more
//   13-14  k     0     0       1                better
//   15     k     0     0       0                0                SAMPLE low one cycle before CODE changes
// In the code-0 slot there are no strobes; SAMPLE tracks 13 cycles (>= 7 tau_track from an empty C_H, R6).
// A better code is tracked 3 cycles (60 ns, >= 5 tau_track). CMP0 is read two cycles after its strobe rose,
// CMP1 one cycle after (the comparator decides in <= 2 ns and its SR latch holds while STROBE is low).
// The search ends at the end of the slot (the edge that would start the next code) after a decided worse or
// after code 7: CODE <- best and DONE rises, with SAMPLE, SWAP and STROBE already low.
// Counted in TCLK rising edges after RST_N rises with ENCAL high: act rises on edge SETTLE + 4 (2 + 2
// synchroniser edges, SETTLE settling), CODE leaves TC for 0 on edge SETTLE + 5, and DONE rises on edge
// SETTLE + 4 + 16 (last + 1), last being the code decided worse, or 7: at most 148 edges, 2.96 us at 50 MHz.

module funl_trim #(
    parameter int SETTLE = 16  // TCLK cycles of settling wait after the synchronisers, before code 0's slot:
                               // bias and detector settle after ENCAL enables them (>= 1)
) (
    input  logic       TCLK,    // 50 MHz test clock
    input  logic       RST_N,   // asynchronous reset, active low
    input  logic       ENCAL,   // enable the search
    input  logic [2:0] TC,      // stored production code: CODE while idle or in reset
    input  logic       CMP,     // comparator: 1 when its + input > its - input
    output logic [2:0] CODE,    // tank code, B[2:0] of funl_bank
    output logic       DONE,    // search finished: CODE is the best
    output logic       SAMPLE,  // funl_sh tracks DETI while high
    output logic       SWAP,    // funl_cmp crossbar: 0 = DETI on +, 1 = SMP on +
    output logic       STROBE   // funl_cmp evaluates while high
);

  // cnt spans one 16-cycle code slot and the settling wait.
  localparam int CW = (SETTLE > 16) ? $clog2(SETTLE) : 4;
  localparam logic [CW-1:0] SETTLE_END = CW'(SETTLE - 1);
  localparam logic [CW-1:0] SLOT_END = CW'(15);

  // ---- synchronisers: two flops each ----
  logic [1:0] rst_q;  // reset: asynchronous assertion, release synchronised to TCLK
  logic       rst_s;
  always_ff @(posedge TCLK or negedge RST_N)
    if (!RST_N) rst_q <= 2'b00;
    else rst_q <= {rst_q[0], 1'b1};
  assign rst_s = rst_q[1];

  logic [1:0] enc_q;  // ENCAL, synchronised
  logic       enc;
  always_ff @(posedge TCLK or negedge rst_s)
    if (!rst_s) enc_q <= 2'b00;
    else enc_q <= {enc_q[0], ENCAL};
  assign enc = enc_q[1];

  // ---- search state ----
  logic          act;     // search active or done
  logic          sel;     // act one cycle late: CODE comes from k
  logic          done_q;  // search done: ENCAL is ignored until RST_N
  logic [CW-1:0] cnt;     // cycle within the settling wait or the code slot
  logic [   2:0] k;       // code under test; the best once done
  logic [   2:0] best;    // best code so far, whose DETI the sample holds
  logic          cmp0;    // comparator decision with SWAP = 0
  logic          stop;    // this code was decided worse: end at the slot's end
  logic          sample_q, swap_q, strobe_q;

  logic run, first, better, worse;
  assign run    = act & ~done_q & enc;  // searching, and not told to stop
  assign first  = (k == 3'd0);          // code-0 slot: sample only
  assign better = ~cmp0 & CMP;          // CMP0 = 0, CMP1 = 1: DETI < SMP
  assign worse  = cmp0 & ~CMP;          // CMP0 = 1, CMP1 = 0: DETI > SMP

  always_ff @(posedge TCLK or negedge rst_s)
    if (!rst_s) begin
      act      <= 1'b0;
      sel      <= 1'b0;
      done_q   <= 1'b0;
      cnt      <= '0;
      k        <= 3'd0;
      best     <= 3'd0;
      cmp0     <= 1'b0;
      stop     <= 1'b0;
      sample_q <= 1'b0;
      swap_q   <= 1'b0;
      strobe_q <= 1'b0;
    end else if (!done_q) begin
      sel <= act;
      // Outputs for the next cycle: low unless searching; SWAP held while a strobe is high.
      strobe_q <= run & ~first & (cnt == CW'(7) || cnt == CW'(10));
      swap_q   <= (run & ~first & (cnt >= CW'(9) && cnt <= CW'(11))) | (swap_q & strobe_q);
      if (!run) sample_q <= 1'b0;
      else if (first) sample_q <= (cnt >= CW'(1) && cnt <= CW'(13));
      else if (cnt == CW'(11)) sample_q <= better;
      else if (cnt == CW'(14)) sample_q <= 1'b0;

      if (!enc) begin  // idle, or abort before DONE
        act <= 1'b0;
        cnt <= '0;
      end else if (!act) begin  // settling wait, then code 0 as the first best
        if (cnt == SETTLE_END) begin
          act  <= 1'b1;
          cnt  <= '0;
          k    <= 3'd0;
          best <= 3'd0;
          stop <= 1'b0;
        end else begin
          cnt <= cnt + 1'b1;
        end
      end else begin  // searching
        cnt <= (cnt == SLOT_END) ? '0 : cnt + 1'b1;
        if (cnt == CW'(9)) cmp0 <= CMP;
        if (!first && cnt == CW'(11)) begin
          if (better) best <= k;
          stop <= worse;
        end
        if (cnt == SLOT_END) begin
          if (stop || k == 3'd7) begin
            k      <= best;
            done_q <= 1'b1;
          end else begin
            k <= k + 3'd1;
          end
        end
      end
    end else begin  // done: CODE and DONE frozen, analog controls low
      sample_q <= 1'b0;
      swap_q   <= 1'b0;
      strobe_q <= 1'b0;
    end

  assign CODE   = sel ? k : TC;
  assign DONE   = done_q;
  assign SAMPLE = sample_q;
  assign SWAP   = swap_q;
  assign STROBE = strobe_q;

endmodule
