// funl_trim: the Funl tank-trim search, which compares each tank code's detector level with a held sample of
// the best so far (its rules, reset behaviour and cycle timing: the design notes, "Trim logic").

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
    output logic       DONE,    // search finished: CODE is the stored code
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
  logic          done_q;  // search over (DONE, or a failed search): ENCAL is ignored until RST_N
  logic          dec;     // some comparison of this search was decided (better or worse)
  logic [CW-1:0] cnt;     // cycle within the settling wait or the code slot
  logic [   2:0] k;       // code under test; the stored code once done
  logic [   2:0] best;    // last code decided better (code 0 at first), whose DETI the sample holds
  logic          cmp0;    // comparator decision with SWAP = 0
  logic          stop;    // this code was decided worse: end at the slot's end
  logic          last;    // the slot's end ends the search
  logic          sample_q, swap_q, strobe_q;

  logic run, first, better, worse;
  logic [3:0] span;  // best + the run's last code: k - 1 after a decided worse at k, else k (code 7)
  logic [2:0] mid;   // the stored code: the middle of the run of ties best .. the run's last code, rounded
                     // down (toward the code decided better)
  assign run    = act & ~done_q & enc;  // searching, and not told to stop
  assign first  = (k == 3'd0);          // code-0 slot: sample only
  assign better = ~cmp0 & CMP;          // CMP0 = 0, CMP1 = 1: DETI < SMP
  assign worse  = cmp0 & ~CMP;          // CMP0 = 1, CMP1 = 0: DETI > SMP
  assign last   = stop | (k == 3'd7);
  assign span   = {1'b0, best} + {1'b0, k} - {3'b000, stop};  // stop only at k >= 1: no underflow
  assign mid    = 3'(span >> 1);

  always_ff @(posedge TCLK or negedge rst_s)
    if (!rst_s) begin
      act      <= 1'b0;
      sel      <= 1'b0;
      done_q   <= 1'b0;
      dec      <= 1'b0;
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
          dec  <= 1'b0;
        end else begin
          cnt <= cnt + 1'b1;
        end
      end else begin  // searching
        cnt <= (cnt == SLOT_END) ? '0 : cnt + 1'b1;
        if (cnt == CW'(9)) cmp0 <= CMP;
        if (!first && cnt == CW'(11)) begin
          if (better) best <= k;
          stop <= worse;
          if (better | worse) dec <= 1'b1;
        end
        if (cnt == SLOT_END) begin
          if (last) begin
            k      <= mid;
            done_q <= 1'b1;
            // S7: no decided comparison in the whole search: CODE goes back to TC on this edge (the select
            // drops), DONE stays low, and the state is frozen as after DONE until RST_N.
            if (!dec) sel <= 1'b0;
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
  assign DONE   = done_q & dec;
  assign SAMPLE = sample_q;
  assign SWAP   = swap_q;
  assign STROBE = strobe_q;

endmodule
