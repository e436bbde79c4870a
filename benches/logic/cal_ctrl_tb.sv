// ------------------------------------------------------------------------------------------
// cal_ctrl_tb.sv  self-checking bench of cal_ctrl around the model
// ------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

// cal_ctrl drives the model's error amplifier (a comparator while CAL) at 20 MHz. Every case
// starts from EN low, so each one after the first is a re-enable that must repeat the whole
// sequence. Checked on every clock of a case, against a designer's expectations:
//   - EN through two flops, then 16 clocks wait: hold 1, cal 1, trim 16, ss_go 0, ready 0;
//   - from the MSB, one bit per 8 clocks: the trial bit set at the start of its bit, kept
//     when dec was high at the bit's last clock, the next bit tried on that clock;
//   - preset high for the first clock of each bit, low on every other clock;
//   - cal falls with the last decision; hold 0 and ss_go 1 together one clock later;
//     ready 64 clocks after that; nothing moves afterwards;
//   - EN low, the power-on reset (por_n low) and LOSS high each reset at once (no clock):
//     hold 1, cal 1, preset 0, trim 16, ss_go 0, ready 0.
// The final code must be the one that brings vos + trim_offset_v(code) nearest zero.
// Ties: an offset within RESOLUTION_V of the midpoint between two neighbouring codes'
// trimmed offsets may end on either of the two codes; anywhere else only the nearest passes.
// Reset test: EN is high from time zero and the power-on reset holds the logic until it
// releases; outputs are checked before and after the first clock, while EN is low between
// cases, right after EN or por_n drops mid-run, and through a stopped clock with LOSS high;
// each unknown port counts once in x_outputs at each check (trim counts once if any of its
// bits is x or z).
// Every missed check counts once in failures.
// Cases, seed fixed: 200 normal draws (sigma 2 mV); the centres of codes 0, 1, 15, 16, 30, 31
// and 0.4 LSB either side; the ends of the trim range and 13-200 mV beyond them; the 31
// midpoints and 2 resolutions either side of each; EN dropped in the wait, mid-bit, at each
// decision, after cal, in soft-start and after ready, and two 10 ns EN glitches; the power-on
// reset dropped mid-search and in soft-start; the clock stopped (LOSS high three periods
// later, low again a period after the clock returns) for a few periods and for 1.5 us in the
// wait, mid-search, in soft-start and after ready; each followed by a whole calibration.
// Power-up: por_n is unknown until the detector's output is up at 0.5 ns, then low: an RTL
// asynchronous reset acts on that edge (with no edge at all, cal_ctrl's outputs stay unknown
// until the first clock).
module cal_ctrl_tb;

  // ---- settings
  localparam real PERIOD_NS    = 50.0;      // 20 MHz
  localparam real LSB_V        = 0.78e-3;   // the model's default trim step
  localparam real SIGMA_V      = 2.0e-3;    // spread of the drawn offsets, near the schematic's
  // tie band: at 70 dB, 20 uV holds COMP 63 mV (a tenth of its half swing) off the threshold
  localparam real RESOLUTION_V = 20.0e-6;
  localparam int  SEED         = 20261223;
  localparam int  NORMAL_DRAWS = 200;
  localparam int  SHOWN        = 200;       // failure messages printed in full

  // the sequence as designed, counted in clock edges from EN's rise
  localparam int SYNC_CLOCKS  = 2;
  localparam int WAIT_CLOCKS  = 16;
  localparam int BIT_CLOCKS   = 8;
  localparam int READY_CLOCKS = 64;
  localparam int SEARCH_START = SYNC_CLOCKS + WAIT_CLOCKS;           // last clock of the wait
  localparam int LAST_DECISION = SEARCH_START + 5 * BIT_CLOCKS;      // cal falls
  localparam int RELEASE      = LAST_DECISION + 1;                   // hold 0, ss_go 1
  localparam int READY_EDGE   = RELEASE + READY_CLOCKS;              // ready 1
  localparam int CASE_EDGES   = READY_EDGE + 8;                      // a few clocks of rest

  // ---- bench signals
  logic       clk = 1'b0;
  logic       clock_runs = 1'b1;
  logic       en = 1'b1;
  logic       por_n;  // unknown until the detector's output is up, at 0.5 ns
  logic       loss = 1'b0;
  logic       dec, hold, cal, preset, ss_go, ready;
  logic [4:0] trim;
  real        vref = 0.8, vfb = 0.8, vin = 1.2, vos = 0.0, comp;

  int failures = 0, cases = 0, x_outputs = 0, shown = 0;
  int seed = SEED;
  string case_name = "power-up";
  real worst_normal = 0.0;
  real worst_miss = 0.0;  // farthest wrong code's offset from the midpoint it missed
  int  wrong_codes = 0;

  // first rising edge at 25 ns; a stopped clock stays low
  always #(PERIOD_NS / 2) clk = clock_runs ? ~clk : 1'b0;

  cal_ctrl dut (
      .clk   (clk),
      .en    (en),
      .por_n (por_n),
      .loss  (loss),
      .dec   (dec),
      .hold  (hold),
      .cal   (cal),
      .preset(preset),
      .trim  (trim),
      .ss_go (ss_go),
      .ready (ready)
  );

  // model steps 10 ps off the clock's edges: dec never moves in an edge's time slot;
  // 0.5 ns steps print the same figures as the default 50 ps, ten times faster
  error_amp_model #(
      .LSB_V  (LSB_V),
      .PHASE_S(10.0e-12),
      .STEP_S (0.5e-9)
  ) amp (
      .vref(vref),
      .vfb (vfb),
      .vin (vin),
      .vos   (vos),
      .cal   (cal),
      .preset(preset),
      .hold  (hold),
      .trim(trim),
      .comp(comp),
      .dec (dec)
  );

  // ---- failures and unknowns
  task automatic fail(input string what);
    failures++;
    if (shown < SHOWN)
      $display("FAIL %s, vos %0.4f mV, t %0.1f ns: %s", case_name, vos * 1e3, $realtime, what);
    else if (shown == SHOWN) $display("FAIL (further failure messages not shown)");
    shown++;
  endtask

  task automatic count_unknown(input string at);
    if ($isunknown(hold)) begin x_outputs++; $display("X %s: hold is %b", at, hold); end
    if ($isunknown(cal)) begin x_outputs++; $display("X %s: cal is %b", at, cal); end
    if ($isunknown(preset)) begin x_outputs++; $display("X %s: preset is %b", at, preset); end
    if ($isunknown(trim)) begin x_outputs++; $display("X %s: trim is %b", at, trim); end
    if ($isunknown(ss_go)) begin x_outputs++; $display("X %s: ss_go is %b", at, ss_go); end
    if ($isunknown(ready)) begin x_outputs++; $display("X %s: ready is %b", at, ready); end
  endtask

  task automatic expect_outputs(input string at, input logic e_hold, input logic e_cal,
                                input logic [4:0] e_trim, input logic e_ss_go,
                                input logic e_ready);
    if ({hold, cal, trim, ss_go, ready} !== {e_hold, e_cal, e_trim, e_ss_go, e_ready})
      fail($sformatf("%s: hold %b cal %b trim %b ss_go %b ready %b, expected %b %b %b %b %b",
                     at, hold, cal, trim, ss_go, ready, e_hold, e_cal, e_trim, e_ss_go,
                     e_ready));
  endtask

  task automatic expect_preset(input string at, input logic e_preset);
    if (preset !== e_preset) fail($sformatf("%s: preset %b, expected %b", at, preset, e_preset));
  endtask

  // reset levels, with the unknown count
  task automatic expect_reset(input string at);
    count_unknown(at);
    expect_outputs(at, 1'b1, 1'b1, 5'd16, 1'b0, 1'b0);
    expect_preset(at, 1'b0);
  endtask

  // the input that a case drops: EN, or the power-on reset
  task automatic set_dropped(input bit power_on, input logic level);
    if (power_on) por_n = level;
    else en = level;
  endtask

  // ---- the nearest code and the tie rule
  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic real trimmed(input real offset, input int code);
    return offset + error_amp_pkg::trim_offset_v(5'(code), LSB_V);
  endfunction

  function automatic int nearest_code(input real offset);
    int best = 0;
    for (int c = 1; c < 32; c++)
      if (magnitude(trimmed(offset, c)) < magnitude(trimmed(offset, best))) best = c;
    return best;
  endfunction

  // either neighbour passes within RESOLUTION_V of the midpoint between their trimmed offsets
  function automatic bit code_accepted(input real offset, input logic [4:0] code);
    int best = nearest_code(offset);
    real middle;
    if ($isunknown(code)) return 0;
    if (int'(code) == best) return 1;
    if (int'(code) != best - 1 && int'(code) != best + 1) return 0;
    middle = (trimmed(offset, best) + trimmed(offset, int'(code))) / 2.0;
    return magnitude(middle) <= RESOLUTION_V;
  endfunction

  // midpoint offset between codes k and k + 1: either code is as near there
  function automatic real tie_offset(input int k);
    return -(error_amp_pkg::trim_offset_v(5'(k), LSB_V) +
             error_amp_pkg::trim_offset_v(5'(k + 1), LSB_V)) / 2.0;
  endfunction

  // centre of a code: the offset that the code trims to zero
  function automatic real centre_offset(input int k);
    return -error_amp_pkg::trim_offset_v(5'(k), LSB_V);
  endfunction

  // ---- one calibration from EN low (or from a release just made: risen = 1); drop_at > 0
  // drops EN (or por_n, with power_on) half a clock after that edge, drop_ns > 0 raises it
  // again that many ns later, before the next edge; with loss_ns > 0 the clock stops low
  // after that edge instead, LOSS rises three periods later and falls a period after the
  // clock returns, loss_ns after LOSS rose
  task automatic calibrate(input string name, input real offset, input int drop_at,
                           input real drop_ns, input bit risen = 1'b0,
                           input bit power_on = 1'b0, input real loss_ns = 0.0);
    logic [4:0] expected;
    logic       dec_seen;
    int         bit_index;
    real        middle;
    bit         normal;

    case_name = name;
    normal    = (name == "normal");
    vos       = offset;
    if (!risen) begin
      @(negedge clk);
      #7 en = 1'b1;
    end
    expected = 5'd16;

    for (int n = 1; n <= CASE_EDGES; n++) begin
      @(posedge clk);
      dec_seen = dec;
      #1;
      if (n < SEARCH_START) begin
        expect_outputs($sformatf("clock %0d, synchroniser and wait", n), 1'b1, 1'b1, 5'd16,
                       1'b0, 1'b0);
      end else if (n <= LAST_DECISION) begin
        // the decision at the last clock of each bit
        if (n > SEARCH_START && (n - SEARCH_START) % BIT_CLOCKS == 0) begin
          bit_index = 4 - ((n - SEARCH_START) / BIT_CLOCKS - 1);
          expected[bit_index] = dec_seen;
          if (bit_index > 0) expected[bit_index-1] = 1'b1;
        end
        expect_outputs($sformatf("clock %0d, search", n), 1'b1, n < LAST_DECISION, expected,
                       1'b0, 1'b0);
      end else if (n < READY_EDGE) begin
        expect_outputs($sformatf("clock %0d, soft-start", n), 1'b1 && n < RELEASE, 1'b0,
                       expected, n >= RELEASE, 1'b0);
      end else begin
        expect_outputs($sformatf("clock %0d, ready", n), 1'b0, 1'b0, expected, 1'b1, 1'b1);
      end
      expect_preset($sformatf("clock %0d", n),
                    n >= SEARCH_START && n < LAST_DECISION && (n - SEARCH_START) % BIT_CLOCKS == 0);

      if (n == drop_at && loss_ns > 0.0) begin
        // the clock stops low, the monitor raises LOSS, the clock returns
        @(negedge clk);
        #1 clock_runs = 1'b0;
        #(3 * PERIOD_NS) loss = 1'b1;
        #1 expect_reset("1 ns after LOSS rose, clock stopped");
        #(loss_ns - 1) expect_reset($sformatf("%0.0f ns after LOSS rose, clock stopped", loss_ns));
        clock_runs = 1'b1;
        repeat (2) begin
          @(posedge clk);
          #1 expect_reset("clock back, LOSS still high");
        end
        @(negedge clk);
        #7 loss = 1'b0;
        return;
      end

      if (n == drop_at) begin
        #(PERIOD_NS / 2 - 1) set_dropped(power_on, 1'b0);
        #1 expect_reset($sformatf("1 ns after %s fell after clock %0d", power_on ? "por_n" : "EN", n));
        if (drop_ns > 0.0) begin
          #(drop_ns - 1) set_dropped(power_on, 1'b1);
          #1 expect_reset($sformatf("%s high again after a %0.0f ns drop",
                                    power_on ? "por_n" : "EN", drop_ns));
        end else begin
          @(posedge clk);
          #1 expect_reset($sformatf("first clock after %s fell", power_on ? "por_n" : "EN"));
        end
        return;
      end
    end

    // the final code
    cases++;
    if (!code_accepted(offset, trim)) begin
      fail($sformatf("final code %0d, nearest %0d (trimmed %0.4f mV against %0.4f mV)",
                     trim, nearest_code(offset), trimmed(offset, int'(trim)) * 1e3,
                     trimmed(offset, nearest_code(offset)) * 1e3));
      if (!$isunknown(trim)) begin
        middle = (trimmed(offset, int'(trim)) + trimmed(offset, nearest_code(offset))) / 2.0;
        if (magnitude(middle) > worst_miss) worst_miss = magnitude(middle);
        wrong_codes++;
      end
    end
    if (normal && !$isunknown(trim) && magnitude(trimmed(offset, int'(trim))) > worst_normal)
      worst_normal = magnitude(trimmed(offset, int'(trim)));

    // EN low: reset at once and on the clocks that follow
    @(negedge clk);
    #5 en = 1'b0;
    #1 expect_reset("1 ns after EN fell");
    repeat (3) begin
      @(posedge clk);
      #1 expect_reset("EN low between cases");
    end
  endtask

  // an EN (or por_n) drop at clock drop_at, then a whole calibration from the restart
  task automatic interrupted(input string name, input real offset, input int drop_at,
                             input real drop_ns, input bit power_on = 1'b0);
    calibrate({name, " (first run, dropped)"}, offset, drop_at, drop_ns, 1'b0, power_on);
    if (drop_ns > 0.0) begin
      // the input is high again: the restart counts from this rise
      calibrate({name, " (restarted)"}, offset, 0, 0.0, 1'b1);
    end else begin
      repeat (2) begin
        @(posedge clk);
        #1 expect_reset($sformatf("%s low after the drop", power_on ? "por_n" : "EN"));
      end
      if (power_on) begin
        @(negedge clk);
        #7 por_n = 1'b1;
        calibrate({name, " (restarted)"}, offset, 0, 0.0, 1'b1);
      end else begin
        calibrate({name, " (restarted)"}, offset, 0, 0.0);
      end
    end
  endtask

  // the clock stopped after clock stop_at, LOSS high for loss_ns, then a whole calibration
  // from LOSS's fall
  task automatic clock_lost(input string name, input real offset, input int stop_at,
                            input real loss_ns);
    calibrate({name, " (clock stopped)"}, offset, stop_at, 0.0, 1'b0, 1'b0, loss_ns);
    calibrate({name, " (restarted)"}, offset, 0, 0.0, 1'b1);
  endtask

  // ---- the cases
  initial begin : stimulus
    int  normal_nv;
    real offset;

    $display("note: cal_ctrl around error_amp_model, clock %0.0f MHz, LSB %0.3f mV, seed %0d",
             1e3 / PERIOD_NS, LSB_V * 1e3, SEED);

    // power-up: EN high from time zero, the power-on reset low from 0.5 ns, no clock yet;
    // then the reset releases and the logic runs a whole calibration
    #0.5 por_n = 1'b0;
    #0.5 expect_reset("power-up, before the first clock");
    @(posedge clk);
    #1 expect_reset("power-up, after the first clock");
    repeat (2) begin
      @(posedge clk);
      #1 expect_reset("power-up, power-on reset held");
    end
    @(negedge clk);
    #7 por_n = 1'b1;
    calibrate("power-up with EN high", -0.6e-3, 0, 0.0, 1'b1);

    // normal draws near the schematic's spread
    for (int i = 0; i < NORMAL_DRAWS; i++) begin
      normal_nv = $dist_normal(seed, 0, int'(SIGMA_V * 1e9));
      calibrate("normal", real'(normal_nv) * 1e-9, 0, 0.0);
    end

    // edges of the trim range: centres of the end codes and either side
    for (int k = 0; k < 32; k += 1) begin
      if (k == 0 || k == 1 || k == 15 || k == 16 || k == 30 || k == 31) begin
        calibrate("code centre", centre_offset(k), 0, 0.0);
        calibrate("code centre + 0.4 LSB", centre_offset(k) + 0.4 * LSB_V, 0, 0.0);
        calibrate("code centre - 0.4 LSB", centre_offset(k) - 0.4 * LSB_V, 0, 0.0);
      end
    end

    // beyond the trim range
    for (int s = -1; s <= 1; s += 2) begin
      calibrate("range end", s * (centre_offset(0) + 0.5 * LSB_V), 0, 0.0);
      calibrate("beyond the range", s * 13.0e-3, 0, 0.0);
      calibrate("beyond the range", s * 20.0e-3, 0, 0.0);
      calibrate("beyond the range", s * 50.0e-3, 0, 0.0);
      calibrate("beyond the range", s * 200.0e-3, 0, 0.0);
    end

    // decision thresholds: on the midpoint (a tie) and just outside the tie band
    for (int k = 0; k < 31; k++) begin
      calibrate("tie", tie_offset(k), 0, 0.0);
      calibrate("tie + 2 resolutions", tie_offset(k) + 2.0 * RESOLUTION_V, 0, 0.0);
      calibrate("tie - 2 resolutions", tie_offset(k) - 2.0 * RESOLUTION_V, 0, 0.0);
    end

    // EN dropping: in the wait, at each bit, after cal, in soft-start, after ready
    offset = -1.7e-3;
    interrupted("EN drop in the wait", offset, 9, 0.0);
    for (int b = 0; b < 5; b++) begin
      interrupted("EN drop mid-bit", offset + b * 0.5e-3, SEARCH_START + b * BIT_CLOCKS + 3,
                  0.0);
      interrupted("EN drop at a decision", offset - b * 0.5e-3,
                  SEARCH_START + (b + 1) * BIT_CLOCKS - 1, 0.0);
    end
    interrupted("EN drop after cal fell", offset, LAST_DECISION, 0.0);
    interrupted("EN drop in soft-start", offset, RELEASE + 20, 0.0);
    interrupted("EN drop after ready", 2.3e-3, READY_EDGE + 2, 0.0);
    interrupted("EN glitch of 10 ns mid-search", 0.9e-3, SEARCH_START + 13, 10.0);
    interrupted("EN glitch of 10 ns in soft-start", -0.9e-3, RELEASE + 5, 10.0);

    // power-on reset dropping
    interrupted("power-on reset mid-search", 1.1e-3, SEARCH_START + 11, 0.0, 1'b1);
    interrupted("power-on reset in soft-start", -1.3e-3, RELEASE + 9, 0.0, 1'b1);

    // clock loss: a few periods, and 1.5 us
    clock_lost("clock lost in the wait", 0.5e-3, 7, 100.0);
    clock_lost("clock lost mid-search", -0.5e-3, SEARCH_START + 10, 100.0);
    clock_lost("clock lost in soft-start", 1.9e-3, RELEASE + 12, 100.0);
    clock_lost("clock lost after ready", -2.1e-3, READY_EDGE + 3, 100.0);
    clock_lost("clock lost for 1.5 us mid-search", 0.7e-3, SEARCH_START + 21, 1500.0);
    clock_lost("clock lost for 1.5 us after ready", -0.2e-3, READY_EDGE + 1, 1500.0);

    $display("note: largest trimmed offset over the normal draws %0.4f mV (half an LSB %0.4f mV)",
             worst_normal * 1e3, LSB_V * 0.5e3);
    $display("note: %0d wrong final codes, the farthest %0.4f mV from the midpoint it missed",
             wrong_codes, worst_miss * 1e3);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $display("x_outputs = %0d", x_outputs);
    $finish;
  end

  // by count: no case lasts longer than this
  initial begin
    #(PERIOD_NS * 200_000);
    $display("error: the bench did not finish within 200000 clocks");
    $fatal(1);
  end

endmodule
