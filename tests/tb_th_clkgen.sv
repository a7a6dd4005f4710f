`timescale 1ns/1ps
// tb_th_clkgen: self-checking bench of rtl/th_clkgen.sv (Icarus Verilog, iverilog -g2012).
// Run by benches/logic.sh on the RTL, and by benches/gatelevel.sh on the flow's netlists
// (synthesised and final) with the kit's cell models. Prints one figure line "failures = N"
// and one line of what was checked; each failed check prints a line starting with FAIL (no
// '=' in it).
//
// Parameters (iverilog -P): the RTL run keeps the defaults, where every output changes in the
// same instant as its clk edge or rst_n fall. A gate-level run with the kit's functional
// models (flip-flops with a unit delay, gates without) gives the outputs a delay and sets:
//   TSAMPLE  sample instant after each clk rising edge (ns)
//   TOUT     latest output change after a clk rising edge (ns); 0 = in the edge's instant
//   TASYNC   time from rst_n's fall to the check of the reset state (ns)
// with TOUT < TSAMPLE < period and TASYNC < half a period.
//
// Checks, each counted once per occurrence:
//   - reset state p1 = p1e = p2 = 0, rst = 1 at every clk step while rst_n is low, from
//     power-up and after rst_n falls mid-frame (in the track phase and in the hold phase),
//     and right after the asynchronous fall of rst_n (between clk edges);
//   - the first phase edge after release is p1 and p1e rising together (not p2), with rst
//     already low;
//   - in every frame (counted from p1's rise = tick 1): p1e falls at tick 16, p1 at tick 17
//     (p1e one tick before p1), p2 rises at tick 18, falls at tick 0 of the next frame
//     (hold 14 ticks), p1 and p1e rise at tick 1 of the next frame (32-tick frame), one
//     rise and one fall of each phase a frame, edge order p2 fall < p1/p1e rise < p1e fall
//     < p1 fall < p2 rise;
//   - non-overlap: p2 never high together with p1 or p1e, checked on every change of any
//     phase and at every clk step;
//   - outputs change only at clk rising edges (within TOUT after one) while rst_n is high, and
//     each output at most once a clk period (no output glitch);
//   - no X or Z on any output (p1 p1e p2 rst) from the first reset state on: at every change
//     of an output, at every clk step and at every check of the reset state.
module tb_th_clkgen #(
    parameter real TSAMPLE = 1.0,
    parameter real TOUT    = 0.0,
    parameter real TASYNC  = 0.01
);

  localparam real TCLK = 6.25;  // 160 MHz
  localparam int  NFRAME_MAIN = 24;

  logic clk = 1'b0;
  logic rst_n;            // x until 1 ps: the fall to 0 is the power-up reset edge
  wire  p1, p1e, p2, rst;

  th_clkgen dut (.clk(clk), .rst_n(rst_n), .p1(p1), .p1e(p1e), .p2(p2), .rst(rst));

  always #(TCLK / 2.0) clk = ~clk;

  int failures = 0;
  int nchecks  = 0;
  int nframes_checked = 0;

  task automatic check(input bit ok, input string what);
    nchecks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // ---- no X or Z on an output once the first reset state is reached -----------------------
  // The reduction XOR is x when any bit is x or z.
  bit xz_armed = 1'b0;
  function automatic bit outputs_known();
    return (^{p1, p1e, p2, rst}) !== 1'bx;
  endfunction
  task automatic check_known(input string where);
    check(outputs_known(), $sformatf("X or Z on an output (p1 p1e p2 rst = %b%b%b%b) %s",
                                     p1, p1e, p2, rst, where));
  endtask
  always @(p1 or p1e or p2 or rst) begin
    #0;
    if (xz_armed) check_known("at an output change");
  end

  // ---- clk edge index and the sample of every clk step ------------------------------------
  realtime t_rstn_fall = 0.0;
  always @(negedge rst_n) t_rstn_fall = $realtime;
  // Sampled 1 ns after each clk rising edge: n counts rising edges from time 0.
  int n = 0;
  logic [3:0] smp [0:4095];   // {p1, p1e, p2, rst} after edge n
  logic       smp_rstn [0:4095];

  always @(posedge clk) begin
    n++;
    #(TSAMPLE);
    smp[n]      = {p1, p1e, p2, rst};
    smp_rstn[n] = rst_n;
    if (xz_armed) check_known("at a clk step");
    check(!(p2 && (p1 || p1e)), "overlap of p2 with p1/p1e at a clk step");
    // rst_n low for at least TASYNC (the reset's own way through a netlist)
    if (!rst_n && $realtime - t_rstn_fall >= TASYNC)
      check(!p1 && !p1e && !p2 && rst, "reset state at a clk step while rst_n is low");
  end

  // ---- non-overlap on every change ----------------------------------------------------------
  always @(p1 or p1e or p2) begin
    #0;
    check(!(p2 && (p1 || p1e)), "overlap of p2 with p1/p1e at a phase change");
  end

  // ---- outputs change only at clk rising edges while rst_n is high --------------------------
  // within TOUT after the edge, and each output at most once a clk period
  realtime t_lastpos = 0.0;
  int nch_p1 = 0, nch_p1e = 0, nch_p2 = 0, nch_rst = 0;
  always @(posedge clk) begin
    t_lastpos = $realtime;
    nch_p1 = 0; nch_p1e = 0; nch_p2 = 0; nch_rst = 0;
  end
  always @(p1 or p1e or p2 or rst)
    if (rst_n) check($realtime - t_lastpos <= TOUT, "output change away from a clk rising edge");
  always @(p1)  if (rst_n) begin nch_p1++;  check(nch_p1  <= 1, "p1 changes twice in a clk period");  end
  always @(p1e) if (rst_n) begin nch_p1e++; check(nch_p1e <= 1, "p1e changes twice in a clk period"); end
  always @(p2)  if (rst_n) begin nch_p2++;  check(nch_p2  <= 1, "p2 changes twice in a clk period");  end
  always @(rst) if (rst_n) begin nch_rst++; check(nch_rst <= 1, "rst changes twice in a clk period"); end

  // ---- frame checks over samples [from, to) -------------------------------------------------
  // From release (sample index `from`, first clk edge with rst_n high) up to index `to`:
  // finds the first edge, checks it is p1/p1e rising with rst low, then checks every whole
  // frame against the tick table.
  function automatic bit b(input int i, input int k);  // bit k of sample i: 3 p1, 2 p1e, 1 p2, 0 rst
    return smp[i][k];
  endfunction

  task automatic check_run(input int from, input int to, input int min_frames, input string tag);
    int first = -1;
    int f, i, k, nf;
    // first phase edge after release
    for (i = from; i < to && first < 0; i++)
      if (b(i, 3) || b(i, 2) || b(i, 1)) first = i;
    check(first >= 0, {tag, ": no phase edge after release"});
    if (first >= 0) begin
      check(b(first, 3) && b(first, 2) && !b(first, 1),
            {tag, ": first phase after release is not p1 and p1e rising together"});
      check(!b(first, 0), {tag, ": rst still high at the first p1"});
      for (i = from; i < first; i++)
        check(!b(i, 1), {tag, ": p2 high before the first p1"});
      // whole frames: f = index of tick 1 (p1 rise); frame spans f .. f+31, next tick 1 at f+32
      nf = 0;
      for (f = first; f + 32 < to; f += 32) begin
        // per-tick expected levels; tick t of this frame is sample f + t - 1
        for (k = 0; k < 32; k++) begin : ticks
          int t;
          bit e1, e1e, e2;
          t   = (k + 1) % 32;  // k = 0 -> tick 1 ... k = 31 -> tick 0 of next frame
          e1  = (t >= 1 && t <= 16);
          e1e = (t >= 1 && t <= 15);
          e2  = (t >= 18);
          if (b(f + k, 3) !== e1)
            check(0, $sformatf("%s: frame %0d tick %0d p1 %b, table %b", tag, nf, t, b(f + k, 3), e1));
          if (b(f + k, 2) !== e1e)
            check(0, $sformatf("%s: frame %0d tick %0d p1e %b, table %b", tag, nf, t, b(f + k, 2), e1e));
          if (b(f + k, 1) !== e2)
            check(0, $sformatf("%s: frame %0d tick %0d p2 %b, table %b", tag, nf, t, b(f + k, 1), e2));
          if (b(f + k, 0) !== 1'b0)
            check(0, $sformatf("%s: frame %0d tick %0d rst high", tag, nf, t));
        end
        // edge positions found from the samples themselves (independent of the table above)
        begin : edges
          int r1, f1, r1e, f1e, r2, f2, c1r, c1f, c1er, c1ef, c2r, c2f, rn;
          r1 = -1; f1 = -1; r1e = -1; f1e = -1; r2 = -1; f2 = -1; rn = -1;
          c1r = 0; c1f = 0; c1er = 0; c1ef = 0; c2r = 0; c2f = 0;
          // edges between samples i-1 and i for i in f .. f+31, tick of edge i is (i-f+1)%32
          for (i = f; i < f + 32; i++) begin
            if (!b(i-1, 3) &&  b(i, 3)) begin c1r++;  r1  = i - f + 1; end
            if ( b(i-1, 3) && !b(i, 3)) begin c1f++;  f1  = i - f + 1; end
            if (!b(i-1, 2) &&  b(i, 2)) begin c1er++; r1e = i - f + 1; end
            if ( b(i-1, 2) && !b(i, 2)) begin c1ef++; f1e = i - f + 1; end
            if (!b(i-1, 1) &&  b(i, 1)) begin c2r++;  r2  = i - f + 1; end
            if ( b(i-1, 1) && !b(i, 1)) begin c2f++;  f2  = i - f + 1; end
          end
          if (!b(f + 31, 3) && b(f + 32, 3)) rn = 33;  // next p1 rise at tick 1 of the next frame
          check(c1r == 1 && c1f == 1 && c1er == 1 && c1ef == 1 && c2r == 1 && c2f == 1,
                $sformatf("%s: frame %0d edge counts p1 %0d/%0d p1e %0d/%0d p2 %0d/%0d",
                          tag, nf, c1r, c1f, c1er, c1ef, c2r, c2f));
          // p2 falls at tick 0 of this frame (edge f-1 -> the sample before f) except the first
          // frame after release, where p2 was never high
          if (f == first)
            check(!b(f - 1, 1), $sformatf("%s: p2 high before the first frame", tag));
          else
            check(b(f - 2, 1) && !b(f - 1, 1), $sformatf("%s: frame %0d p2 does not fall at tick 0", tag, nf));
          check(r1 == 1 && r1e == 1, $sformatf("%s: frame %0d p1/p1e rise at tick %0d/%0d, not 1", tag, nf, r1, r1e));
          check(f1e == 16, $sformatf("%s: frame %0d p1e falls at tick %0d, not 16", tag, nf, f1e));
          check(f1 == 17,  $sformatf("%s: frame %0d p1 falls at tick %0d, not 17", tag, nf, f1));
          check(f1 - f1e == 1, $sformatf("%s: frame %0d p1e falls %0d ticks before p1, not 1", tag, nf, f1 - f1e));
          check(r2 == 18,  $sformatf("%s: frame %0d p2 rises at tick %0d, not 18", tag, nf, r2));
          // hold: p2 high from tick 18 to the fall at tick 0 (= 32) of the next frame
          check(b(f + 31 - 1, 1) && !b(f + 31, 1),
                $sformatf("%s: frame %0d p2 does not fall at the next tick 0", tag, nf));
          begin : hold
            int h;
            h = 0;
            for (i = f; i < f + 32; i++) if (b(i, 1)) h++;
            check(h == 14, $sformatf("%s: frame %0d hold %0d ticks, not 14", tag, nf, h));
          end
          check(rn == 33, $sformatf("%s: frame %0d is not 32 ticks long", tag, nf));
          // order inside the frame: p2 fall (tick 0) < p1 rise = p1e rise (1) < p1e fall < p1 fall < p2 rise
          check(r1 == r1e && r1e < f1e && f1e < f1 && f1 < r2,
                $sformatf("%s: frame %0d edge order wrong", tag, nf));
        end
        nf++;
      end
      check(nf >= min_frames, $sformatf("%s: only %0d whole frames checked", tag, nf));
      nframes_checked += nf;
    end
  endtask

  // ---- asynchronous assertion: reset state right after rst_n falls -------------------------
  task automatic assert_reset_async(input string tag);
    rst_n = 1'b0;
    #(TASYNC);
    check_known({tag, ": after rst_n falls"});
    check(!p1 && !p1e && !p2 && rst, {tag, ": reset state not immediate when rst_n falls"});
  endtask

  // ---- stimulus ------------------------------------------------------------------------------
  int rel1, end1, rel2, end2, rel3, end3;
  initial begin
    check(TOUT >= 0.0 && TOUT < TSAMPLE && TSAMPLE < TCLK && TASYNC > 0.0 && TASYNC < TCLK / 2.0,
          $sformatf("bench parameters out of range: TSAMPLE %0.3f TOUT %0.3f TASYNC %0.3f",
                    TSAMPLE, TOUT, TASYNC));
    // power-up under reset: rst_n goes from x to 0 at 1 ps, before any clk edge
    #0.001;
    rst_n = 1'b0;
    #(TASYNC);
    check_known("at power-up with rst_n low");
    xz_armed = 1'b1;
    check(!p1 && !p1e && !p2 && rst, "power-up: reset state at time 0 with rst_n low");
    // release at 20 ns, away from a clk edge
    #(20.0 - 0.001 - TASYNC);
    rst_n = 1'b1;
    rel1 = n + 1;
    repeat (NFRAME_MAIN * 32 + 40) @(posedge clk);
    #2.0;
    end1 = n;
    // mid-frame assertion in the track phase: wait for p1 high, then 3 ticks, off-edge
    @(posedge p1);
    repeat (3) @(posedge clk);
    #2.2;
    assert_reset_async("reset in track");
    repeat (5) @(posedge clk);
    #1.7;
    rst_n = 1'b1;
    rel2 = n + 1;
    repeat (3 * 32 + 40) @(posedge clk);
    #2.0;
    end2 = n;
    // mid-frame assertion in the hold phase
    @(posedge p2);
    repeat (5) @(posedge clk);
    #3.9;
    assert_reset_async("reset in hold");
    repeat (4) @(posedge clk);
    #0.8;
    rst_n = 1'b1;
    rel3 = n + 1;
    repeat (3 * 32 + 40) @(posedge clk);
    #2.0;
    end3 = n;

    check_run(rel1, end1, 20, "run 1 (power-up)");
    check_run(rel2, end2, 3, "run 2 (after reset in track)");
    check_run(rel3, end3, 3, "run 3 (after reset in hold)");

    $display("checked: %0d checks; reset state at power-up and after rst_n falls in track and in hold (within %0.3f ns and at every clk step), first phase after each release is p1, tick table, edge order, 14-tick hold and p1e one tick before p1 in %0d frames, non-overlap of p2 with p1/p1e at every change and clk step, no output change away from clk edges (within %0.3f ns) nor twice a period, no X or Z on an output after the first reset state",
             nchecks, TASYNC, nframes_checked, TOUT);
    $display("failures = %0d", failures);
    $finish;
  end

  // safety stop, by count of clk edges
  initial begin
    repeat (4000) @(posedge clk);
    $display("FAIL: bench did not finish within 4000 clk edges");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
