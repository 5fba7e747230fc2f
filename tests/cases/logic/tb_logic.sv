`timescale 1ns / 1ps

module tb_logic;
  localparam realtime PERIOD = 100.0;
  localparam realtime EVALUATE = 5.0;
  localparam realtime HOLD = 2.0;
  localparam realtime SETTLE = 280.0;
  localparam int RESET_CLOCKS = 2;
  localparam int SYNC_CLOCKS = 2;
  localparam int WAIT_CLOCKS = 8;
  localparam int STEP_CLOCKS = 4;
  localparam int SAR_CLOCKS = 5 * STEP_CLOCKS;
  localparam int ARM_CLOCKS = 64;
  localparam realtime KICK = 60.0;
  localparam int NORMAL_CLOCKS = RESET_CLOCKS + SYNC_CLOCKS + WAIT_CLOCKS + STEP_CLOCKS + SAR_CLOCKS;
  localparam int EXPIRY_CLOCKS = RESET_CLOCKS + SYNC_CLOCKS + WAIT_CLOCKS + ARM_CLOCKS;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [3:0] gain = 4'd0;
  logic       comp = 1'bx;
  logic       bias_ready = 1'b1;
  wire  [4:0] trim;
  wire  [5:0] code;
  wire        cal_done;
  wire        cal_error;

  arrow_taper_logic dut (
      .clk       (clk),
      .rst_n     (rst_n),
      .gain      (gain),
      .comp      (comp),
      .bias_ready(bias_ready),
      .trim      (trim),
      .code      (code),
      .cal_done  (cal_done),
      .cal_error (cal_error)
  );

  always #(PERIOD / 2) clk = ~clk;

  // comparator model
  // It decides on the rising edge from the trim of that moment, which must have been
  // steady for 180 ns (vbn settling), and drives X from just after the falling
  // edge until its next decision, so a read on the wrong edge or too early shows up.
  // A dac code change kicks vbn for about 50 ns, so a decision with a code change
  // from 60 ns before its edge until the latch output is driven is X as well.
  // The replica current scales as (63.6 + trim), the trim mirror's offset, and rises
  // linearly over ramp_time from alive_at when the supply is still coming up. While
  // bias_ready is low the supply sags and the current is 20% short.
  int      threshold = 13;
  realtime alive_at = 0.0;
  realtime ramp_time = 0.0;
  realtime trim_changed = 0.0;
  realtime code_changed = -1.0e9;

  always @(trim) trim_changed = $realtime;
  always @(code) code_changed = $realtime;

  function automatic real supply_scale();
    real sag;
    sag = bias_ready ? 1.0 : 0.8;
    if ($realtime < alive_at) return 0.0;
    if ($realtime >= alive_at + ramp_time) return sag;
    return sag * ($realtime - alive_at) / ramp_time;
  endfunction

  always @(posedge clk) begin : evaluate
    logic decision;
    if ($isunknown(trim) || $realtime - trim_changed < SETTLE) decision = 1'bx;
    else decision = supply_scale() * (63.6 + int'(trim)) > 64.1 + threshold;
    #(EVALUATE) comp = $realtime - code_changed < KICK + EVALUATE ? 1'bx : decision;
  end

  always @(negedge clk) #(HOLD) comp = 1'bx;

  // bookkeeping
  int  checks = 0;
  int  failures = 0;
  int  unknowns = 0;
  bit  watch = 1'b0;
  int  rom[16];
  int  late_targets[3] = '{13, 22, 2};
  realtime ramp_times[2] = '{500.0, 1000.0};
  int  seed = 7;
  int  result_clocks;
  realtime released_at;
  realtime ready_at;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.0f ns: %s", $realtime, what);
    end
  endtask

  task automatic check_known(input string when);
    if ((^{trim, code, cal_done, cal_error}) === 1'bx) begin
      unknowns++;
      if (unknowns <= 10)
        $display("UNKNOWN at %0.0f ns (%s): trim %b code %b cal_done %b cal_error %b",
                 $realtime, when, trim, code, cal_done, cal_error);
    end
  endtask

  // every output is checked just after each clock edge once reset has been asserted
  always @(posedge clk or negedge clk)
    if (watch) #1 check_known("clock edge");

  task automatic assert_reset();
    #(PERIOD * 0.3) rst_n = 1'b0;
    #1 check_known("reset asserted");
    watch = 1'b1;
    check(trim == 5'd16 && code == 6'd0 && !cal_done && !cal_error,
          $sformatf("reset values trim %0d code %0d cal_done %b cal_error %b",
                    trim, code, cal_done, cal_error));
  endtask

  task automatic release_reset();
    repeat (2) @(posedge clk);
    #(PERIOD * 0.37) rst_n = 1'b1;
    released_at = $realtime;
  endtask

  task automatic restart();
    assert_reset();
    release_reset();
  endtask

  // wait for cal_done within a number of clocks; returns the clocks taken, or -1
  task automatic wait_done(input int limit, output int clocks);
    clocks = -1;
    for (int count = 0; count < limit; count++) begin
      @(posedge clk);
      #1;
      if (cal_done) begin
        clocks = count + 1;
        return;
      end
    end
  endtask

  task automatic wait_trim(input logic [4:0] value, input int limit, input string name);
    for (int count = 0; count < limit; count++) begin
      @(posedge clk);
      #1;
      if (trim === value) return;
    end
    check(1'b0, $sformatf("%s: trim never reached %0d", name, value));
  endtask

  task automatic expect_result(input string name, input int expect_trim, input bit expect_error,
                               input int min_clocks, input int limit);
    int clocks;
    logic [4:0] final_trim;
    wait_done(limit, clocks);
    result_clocks = clocks;
    check(clocks > 0, $sformatf("%s: cal_done did not rise in %0d clocks", name, limit));
    if (clocks <= 0) return;
    check(clocks >= min_clocks,
          $sformatf("%s: cal_done after %0d clocks, expected at least %0d", name, clocks, min_clocks));
    check(trim == expect_trim, $sformatf("%s: trim %0d, expected %0d", name, trim, expect_trim));
    check(cal_error == expect_error,
          $sformatf("%s: cal_error %b, expected %b", name, cal_error, expect_error));
    final_trim = trim;
    repeat (20) @(posedge clk);
    #1;
    check(cal_done && trim == final_trim && cal_error == expect_error,
          $sformatf("%s: result not held after cal_done", name));
  endtask

  // the top-code hold ran out: code 31 with cal_done and cal_error, still armed
  task automatic expect_expiry(input string name, input int expect_clocks);
    int clocks;
    wait_done(expect_clocks + 20, clocks);
    check(clocks == expect_clocks,
          $sformatf("%s: cal_done after %0d clocks, expected %0d", name, clocks, expect_clocks));
    check(trim == 5'd31 && cal_error && code == 6'd0,
          $sformatf("%s: trim %0d cal_error %b code %0d, expected 31, 1 and 0", name, trim, cal_error, code));
  endtask

  task automatic wait_done_low(input int limit, input string name);
    for (int count = 0; count < limit; count++) begin
      @(posedge clk);
      #1;
      if (!cal_done) return;
    end
    check(1'b0, $sformatf("%s: cal_done still high after %0d clocks", name, limit));
  endtask

  // the top code is set after the wait, never before
  realtime top_code_at;
  realtime done_at;
  always @(trim)
    if (trim === 5'd31 && rst_n) top_code_at = $realtime;
  always @(posedge cal_done) done_at = $realtime;

  // the wait starts again from a rise of bias_ready
  task automatic check_wait_from_ready(input string name);
    realtime waited;
    waited = top_code_at - ready_at;
    check(waited >= WAIT_CLOCKS * PERIOD && waited <= (WAIT_CLOCKS + SYNC_CLOCKS) * PERIOD,
          $sformatf("%s: top code set %0.0f ns after bias_ready rose", name, waited));
  endtask

  // scenarios
  initial begin
    int clocks;
    int normal_clocks;

    // reset from power-up, asynchronous to the clock
    #30 assert_reset();
    @(posedge clk);
    #1 check_known("first clock in reset");
    check(trim == 5'd16 && code == 6'd0 && !cal_done, "outputs left their reset values on a clock in reset");
    release_reset();

    // the code stays 0 until the calibration is finished, whatever the word
    threshold = 13;
    gain = 4'd15;
    clocks = 0;
    fork
      begin : code_watch
        forever begin
          @(posedge clk);
          #1 if (!cal_done && code !== 6'd0) clocks++;
        end
      end
      begin
        expect_result("first calibration", 13, 1'b0, NORMAL_CLOCKS, 200);
        disable code_watch;
      end
    join
    check(clocks == 0, $sformatf("code left 0 on %0d clocks before cal_done", clocks));
    check(code == 6'd63, $sformatf("code %0d after cal_done with word 15, expected 63", code));

    // gain rom through the registers: two clocks of latency, rising codes
    gain = 4'd0;
    repeat (3) @(posedge clk);
    for (int word = 0; word < 16; word++) begin
      @(negedge clk) gain = word[3:0];
      @(posedge clk);
      #1 check(word == 0 || code == rom[word - 1], $sformatf("code moved one clock after word %0d", word));
      @(posedge clk);
      #1 rom[word] = code;
    end
    for (int word = 1; word < 16; word++)
      check(rom[word] > rom[word - 1], $sformatf("code of word %0d not above word %0d", word, word - 1));
    check(rom[15] == 63, $sformatf("word 15 gives code %0d, expected 63", rom[15]));

    // search over the trim range
    for (int target = 0; target <= 30; target++) begin
      threshold = target;
      restart();
      expect_result($sformatf("threshold %0d", target), target, target == 0,
                    NORMAL_CLOCKS + (target == 0 ? SAR_CLOCKS : 0), 200);
      check(result_clocks == NORMAL_CLOCKS + (target == 0 ? SAR_CLOCKS : 0),
            $sformatf("threshold %0d: cal_done after %0d clocks", target, result_clocks));
      check(top_code_at - released_at >= WAIT_CLOCKS * PERIOD,
            $sformatf("threshold %0d: top code set %0.0f ns after release", target, top_code_at - released_at));
    end

    // reference never reached, or dead supply: the hold runs out at code 31
    threshold = 31;
    restart();
    expect_expiry("threshold 31", EXPIRY_CLOCKS);
    repeat (300) @(posedge clk);
    #1 check(cal_done && cal_error && trim == 5'd31,
             $sformatf("threshold 31: trim %0d cal_done %b cal_error %b 300 clocks on", trim, cal_done, cal_error));
    threshold = 13;
    alive_at = 1.0e12;
    restart();
    expect_expiry("dead supply", EXPIRY_CLOCKS);

    // supply or reference late past the limit: a normal search, without cal_error
    // gain words change in the expired hold and must not reach the dac
    repeat (100) @(posedge clk);
    clocks = 0;
    repeat (40) begin
      @(negedge clk) gain = 4'($unsigned($random(seed)) % 16);
      @(posedge clk);
      #1 if (code !== 6'd0) clocks++;
    end
    check(clocks == 0, $sformatf("expired hold: code left 0 on %0d clocks", clocks));
    alive_at = $realtime + 130.0;
    wait_done_low(10, "late supply after the limit");
    expect_result("late supply after the limit", 13, 1'b0, 0, 100);
    alive_at = 0.0;

    threshold = 31;
    restart();
    expect_expiry("late reference", EXPIRY_CLOCKS);
    repeat (200) @(posedge clk);
    #(PERIOD * 0.4) threshold = 24;
    wait_done_low(10, "late reference");
    expect_result("late reference", 24, 1'b0, SAR_CLOCKS, 100);
    check(result_clocks == SAR_CLOCKS,
          $sformatf("late reference: cal_done %0d clocks after it fell, expected %0d", result_clocks, SAR_CLOCKS));

    // iref open: comp always 1
    threshold = -1;
    restart();
    expect_result("iref open", 0, 1'b1, NORMAL_CLOCKS + SAR_CLOCKS, 200);

    // supply up 5 us after reset release
    foreach (late_targets[index]) begin
      threshold = late_targets[index];
      restart();
      alive_at = released_at + 5000.0;
      expect_result($sformatf("late supply, threshold %0d", threshold), threshold, 1'b0,
                    50 + SAR_CLOCKS, 500);
      alive_at = 0.0;
    end

    // replica current still rising when the wait ends
    // A rise slower than the search itself (1.5 us) can end at a wrong code without
    // cal_error, so the sequence relies on the bias settling within about 1 us.
    foreach (ramp_times[index]) begin
      threshold = 6;
      restart();
      alive_at = released_at + 3500.0;
      ramp_time = ramp_times[index];
      expect_result($sformatf("current rising over %0.0f ns", ramp_time), 6, 1'b0, 0, 400);
      ramp_time = 0.0;
      alive_at = 0.0;
    end

    // an end result that is not repeated is accepted
    threshold = -1;
    restart();
    wait_trim(5'd1, 200, "end result once");
    wait_trim(5'd16, 20, "end result once");
    threshold = 13;
    expect_result("end result once", 13, 1'b0, 0, 100);

    // an end result that recurs after a one-off comparator upset at the top code
    threshold = 30;
    restart();
    wait_trim(5'd31, 200, "upset at the top code");
    wait_trim(5'd16, 20, "upset at the top code");
    threshold = 31;
    expect_result("upset at the top code", 31, 1'b1, 0, 100);

    // gain word changes during calibration leave it alone
    threshold = 19;
    restart();
    wait_done(200, normal_clocks);
    restart();
    fork
      begin : stir
        forever begin
          #(PERIOD * 1.3) gain = 4'($unsigned($random(seed)) % 16);
          repeat (3) @(posedge clk);
          #1 check(cal_done ? code == rom[gain] : code == 6'd0,
                   $sformatf("code %0d for word %0d, cal_done %b", code, gain, cal_done));
        end
      end
      begin
        wait_done(200, clocks);
        disable stir;
      end
    join
    check(clocks == normal_clocks && trim == 5'd19 && !cal_error,
          $sformatf("gain changes: trim %0d after %0d clocks, expected 19 after %0d",
                    trim, clocks, normal_clocks));

    // reset in the middle of a search
    threshold = 9;
    restart();
    wait_trim(5'd31, 200, "reset during search");
    wait_trim(5'd16, 20, "reset during search");
    repeat (4) @(posedge clk);
    assert_reset();
    release_reset();
    expect_result("reset during search", 9, 1'b0, NORMAL_CLOCKS, 200);

    // bias never ready: no search, trim held at 16
    threshold = 13;
    bias_ready = 1'b0;
    restart();
    clocks = 0;
    repeat (300) begin
      @(posedge clk);
      #1 if (trim !== 5'd16 || cal_done !== 1'b0) clocks++;
    end
    check(clocks == 0, $sformatf("bias never ready: trim or cal_done moved on %0d clocks", clocks));

    // bias ready 2 us after reset release
    threshold = 22;
    restart();
    #2041 bias_ready = 1'b1;
    ready_at = $realtime;
    expect_result("late bias ready", 22, 1'b0, 0, 300);
    check_wait_from_ready("late bias ready");

    // bias lost in the middle of a search, back 3 us later
    threshold = 21;
    restart();
    wait_trim(5'd31, 200, "bias lost during search");
    wait_trim(5'd16, 20, "bias lost during search");
    repeat (7) @(posedge clk);
    #(PERIOD * 0.21) bias_ready = 1'b0;
    repeat (SYNC_CLOCKS + 1) @(posedge clk);
    #1 check(trim == 5'd16 && !cal_done,
             $sformatf("bias lost during search: trim %0d cal_done %b after the fall", trim, cal_done));
    clocks = 0;
    repeat (30) begin
      @(posedge clk);
      #1 if (trim !== 5'd16 || cal_done !== 1'b0) clocks++;
    end
    check(clocks == 0, $sformatf("bias lost during search: trim or cal_done moved on %0d clocks", clocks));
    #(PERIOD * 0.45) bias_ready = 1'b1;
    ready_at = $realtime;
    expect_result("bias lost during search", 21, 1'b0, 0, 300);
    check_wait_from_ready("bias lost during search");

    // bias lost after cal_done: the result holds
    #(PERIOD * 0.3) bias_ready = 1'b0;
    clocks = 0;
    repeat (50) begin
      @(posedge clk);
      #1 if (trim !== 5'd21 || cal_done !== 1'b1 || cal_error !== 1'b0) clocks++;
    end
    bias_ready = 1'b1;
    repeat (50) begin
      @(posedge clk);
      #1 if (trim !== 5'd21 || cal_done !== 1'b1 || cal_error !== 1'b0) clocks++;
    end
    check(clocks == 0, $sformatf("bias lost after cal_done: result moved on %0d clocks", clocks));

    // bias lost during the repeated search: the next run repeats again
    threshold = -1;
    restart();
    wait_trim(5'd1, 200, "bias lost during the repeat");
    wait_trim(5'd16, 20, "bias lost during the repeat");
    repeat (4) @(posedge clk);
    #(PERIOD * 0.33) bias_ready = 1'b0;
    repeat (5) @(posedge clk);
    #(PERIOD * 0.2) bias_ready = 1'b1;
    ready_at = $realtime;
    expect_result("bias lost during the repeat", 0, 1'b1, 0, 300);
    check(done_at - ready_at >= (NORMAL_CLOCKS - RESET_CLOCKS + SAR_CLOCKS - 1) * PERIOD,
          $sformatf("bias lost during the repeat: cal_done %0.0f ns after bias_ready rose", done_at - ready_at));

    // bias lost in the expired hold: flags cleared, a new wait and a new expiry
    threshold = 31;
    restart();
    expect_expiry("bias lost in the expired hold", EXPIRY_CLOCKS);
    repeat (10) @(posedge clk);
    #(PERIOD * 0.3) bias_ready = 1'b0;
    repeat (SYNC_CLOCKS + 1) @(posedge clk);
    #1 check(trim == 5'd16 && !cal_done && !cal_error,
             $sformatf("bias lost in the expired hold: trim %0d cal_done %b cal_error %b",
                       trim, cal_done, cal_error));
    #(PERIOD * 0.45) bias_ready = 1'b1;
    expect_expiry("bias back after the expired hold", SYNC_CLOCKS + WAIT_CLOCKS + ARM_CLOCKS);

    // bias_ready low for one clock in the wait
    threshold = 13;
    restart();
    repeat (20) @(posedge clk);
    #(PERIOD * 0.6) bias_ready = 1'b0;
    #(PERIOD) bias_ready = 1'b1;
    ready_at = $realtime;
    expect_result("bias glitch in the wait", 13, 1'b0, 0, 200);
    check_wait_from_ready("bias glitch in the wait");

    $display("logic bench: %0d checks, %0d failed, %0d unknown outputs", checks, failures, unknowns);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  initial begin
    #10ms;
    $display("FAIL: bench timed out");
    $display("logic bench: timed out after %0d checks, %0d failed", checks, failures);
    $display("failures = %0d", failures + 1);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end
endmodule
