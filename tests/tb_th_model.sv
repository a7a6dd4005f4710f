// tb_th_model: bench of the real-number model rtl/th_model.sv, with the stimulus of the
// transistor benches (benches/settle_src.inc): frame 200 ns (5 MS/s), tick 6.25 ns; rst high to
// 150 ns; in frame k (from 200 ns) p1 and p1e rise at 206.35 ns + 200k (50 % points of the
// 200 ps edges), p1e falls at 300.1 ns + 200k (the sample), p1 at 306.35 ns + 200k, p2 rises at
// 312.6 ns + 200k and falls at 400.1 ns + 200k (hold, 14 ticks). The phases toggle at the 50 %
// points of the transistor decks' edges; vp2 in the record is the deck's 200 ps ramp.
//
// +mode=settle: frames 0..nw-1 are warm-up with the input sign alternating (+ in even frames),
//   amplitude +amp=<V> a side; frame nw (+) is measured: its p2 rises at 312.6 ns + 200 nw and
//   stays high for +hold=<ns> (default 500; the settle bench's 200 from python/model_bench.py). Writes +out=<file>: time, vod, voc, vp2, vdd every 0.1 ns (the
//   settle benches' record, read by python/settle_post.py's functions).
// +mode=tone: +cycles=M of +n=N samples (coherent), 0.3 V a side (1.2 Vpp differential), after
//   +nw=<warm-up frames>; writes +out=<file>: one line a frame, its index and vod at p2's fall.
`timescale 1ns / 1fs

module tb_th_model;
  real vdd, vss, inp, inn, outp, outn, vcm, iref;
  logic p1, p1e, p2, rst;
  integer nw, n, cycles, fd, k, mode_tone;
  real amp, sgn, t0, tend, hold;
  string mode, out;

  th_model dut (.vdd(vdd), .vss(vss), .inp(inp), .inn(inn), .outp(outp), .outn(outn),
                .vcm(vcm), .iref(iref), .p1(p1), .p1e(p1e), .p2(p2), .rst(rst));

  localparam real FRAME = 200.0, FS = 5.0e6;

  // p2 at the deck's pin: pulse(0 1 312.5n 0.2n 0.2n 87.3n 200n), held from the measured frame
  function automatic real vp2_deck(input real t);
    real tf, r;
    if (mode_tone == 0 && t >= 312.5 + nw * FRAME)
      return vdd * ((t - (312.5 + nw * FRAME)) >= 0.2 ? 1.0 : (t - (312.5 + nw * FRAME)) / 0.2);
    if (t < 312.5) return 0.0;
    tf = t - 312.5 - FRAME * $floor((t - 312.5) / FRAME);
    if (tf < 0.2) r = tf / 0.2;
    else if (tf < 87.5) r = 1.0;
    else if (tf < 87.7) r = 1.0 - (tf - 87.5) / 0.2;
    else r = 0.0;
    return vdd * r;
  endfunction

  // the input: settle, sign + in even frames (changed 1 ns after tick 0); tone, a sine
  task automatic drive_input(input real t);
    real s, x;
    if (mode_tone != 0) begin
      x = 0.3 * $sin(2.0 * 3.14159265358979 * FS * cycles / n * (t * 1.0e-9));
      inp = 0.9 + x;
      inn = 0.9 - x;
    end else begin
      if (t < 401.1 || t >= 312.5 + nw * FRAME - 100.0) s = 1.0;
      else s = ($rtoi($floor((t - 401.1) / FRAME)) % 2 == 0) ? -1.0 : 1.0;
      inp = 0.9 + amp * s;
      inn = 0.9 - amp * s;
    end
  endtask

  initial begin
    vdd = 1.8; vss = 0.0; vcm = 0.9; iref = 10.0e-6;
    p1 = 0; p1e = 0; p2 = 0; rst = 1;
    if (!$value$plusargs("mode=%s", mode)) mode = "settle";
    if (!$value$plusargs("out=%s", out)) out = "model.dat";
    if (!$value$plusargs("nw=%d", nw)) nw = 20;
    if (!$value$plusargs("amp=%f", amp)) amp = 0.4;
    if (!$value$plusargs("hold=%f", hold)) hold = 500.0;
    if (!$value$plusargs("n=%d", n)) n = 4096;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 1;
    mode_tone = (mode == "tone") ? 1 : 0;
    if (mode != "tone" && mode != "settle") begin
      $display("tb_th_model: unknown mode %s", mode);
      $fatal(1);
    end
    fd = $fopen(out, "w");
    if (fd == 0) begin
      $display("tb_th_model: cannot write %s", out);
      $fatal(1);
    end
    drive_input(0.0);
    #150.1 rst = 0;
  end

  // the input follows its formula at 1 ns (the tone) or at its edges (settle)
  always begin
    #1.0;
    drive_input($realtime);
  end

  // phases, frame by frame
  initial begin : phases
    integer f, last;
    last = (mode_tone != 0) ? nw + n - 1 : nw;
    #206.35;
    for (f = 0; f <= last; f = f + 1) begin
      if (mode_tone == 0 && f == nw) begin
        // measured frame: sample, then the measured hold
        p1 = 1; p1e = 1;
        #93.75 p1e = 0;
        #6.25 p1 = 0;
        #6.25 p2 = 1;
        #(hold);
        disable phases;
      end
      p1 = 1; p1e = 1;
      #93.75;
      drive_input($realtime);      // the input at the sampling instant itself
      p1e = 0;
      #6.25 p1 = 0;
      #6.25 p2 = 1;
      #87.5 p2 = 0;
      if (mode_tone != 0 && f >= nw) $fdisplay(fd, "%0d %.12e", f - nw, outp - outn);
      #6.25;
    end
  end

  // settle record: every 0.1 ns
  initial begin
    if (mode_tone == 0) begin
      $fdisplay(fd, "time vod voc vp2 vdd");
      tend = 312.5 + nw * FRAME + hold;
      while ($realtime < tend - 0.05) begin
        #0.1;
        $fdisplay(fd, "%.12e %.12e %.12e %.12e %.12e", $realtime * 1.0e-9, outp - outn,
                  0.5 * (outp + outn) - vcm, vp2_deck($realtime), vdd);
      end
      $fclose(fd);
      $finish;
    end else begin
      #(206.35 + (nw + n + 1) * FRAME + 10.0);
      $fclose(fd);
      $finish;
    end
  end
endmodule
