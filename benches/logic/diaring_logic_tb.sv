`timescale 1ns / 1ps

// Icarus binds the model's string parameter only to a literal, so the tables come in as macros
`ifndef TYPICAL_COEFFICIENTS
`define TYPICAL_COEFFICIENTS "model/diaring_vco_tt.coef"
`endif
`ifndef LINEAR_COEFFICIENTS
`define LINEAR_COEFFICIENTS "tests/cases/logic_linear_band.coef"
`endif
`ifndef LISTED_MISSES
`define LISTED_MISSES "tests/cases/logic_listed_misses.txt"
`endif

module diaring_logic_tb;

  localparam realtime RefPeriod = 40.0;
  localparam real WindowNs = 80.0;
  localparam int Repeats = 16;
  localparam int LinearBand = 4;
  localparam int SaturatingBand = 7;
  localparam real Rounding = 1.0e-6;

  // tester pins
  logic       refclk = 1'b0;
  logic       refclk_run = 1'b1;
  logic       test_en;
  logic [2:0] band = 3'd4;
  real        vtune = 0.7;
  real        vtest = 0.9;
  real        vdd = 1.8;
  real        vss = 0.0;
  real        ibias = 20.0e-6;
  logic       use_linear = 1'b0;
  logic       typical_en = 1'b1;
  logic       linear_en = 1'b0;

  always #(RefPeriod / 2) refclk = refclk_run ? ~refclk : 1'b0;

  // two models, one test logic
  // The bench switches between the models only while test_en is low, when both hold ckt low.
  logic typical_ck0, typical_ck90, typical_ck180, typical_ck270, typical_ckt;
  logic linear_ck0, linear_ck90, linear_ck180, linear_ck270, linear_ckt;
  logic ckt;
  logic [7:0] count;
  logic done;

  diaring_vco #(.Coefficients(`TYPICAL_COEFFICIENTS)) typical_vco (
      .VTUNE(vtune), .VTEST(vtest), .TEST_EN(test_en), .EN(typical_en), .IBIAS(ibias),
      .BAND0(band[0]), .BAND1(band[1]), .BAND2(band[2]),
      .CK0(typical_ck0), .CK90(typical_ck90), .CK180(typical_ck180), .CK270(typical_ck270),
      .CKT(typical_ckt), .VDD(vdd), .VSS(vss)
  );

  diaring_vco #(.Coefficients(`LINEAR_COEFFICIENTS)) linear_vco (
      .VTUNE(vtune), .VTEST(vtest), .TEST_EN(test_en), .EN(linear_en), .IBIAS(ibias),
      .BAND0(band[0]), .BAND1(band[1]), .BAND2(band[2]),
      .CK0(linear_ck0), .CK90(linear_ck90), .CK180(linear_ck180), .CK270(linear_ck270),
      .CKT(linear_ckt), .VDD(vdd), .VSS(vss)
  );

  assign ckt = use_linear ? linear_ckt : typical_ckt;

  diaring_test dut (.ckt, .refclk, .test_en, .count, .done);

  // copy whose test_en is low from time zero with no edge
  logic       cold_test_en = 1'b0;
  logic       cold_ck0, cold_ck90, cold_ck180, cold_ck270, cold_ckt;
  logic [7:0] cold_count;
  logic       cold_done;

  diaring_vco #(.Coefficients(`TYPICAL_COEFFICIENTS)) cold_vco (
      .VTUNE(0.9), .VTEST(0.9), .TEST_EN(cold_test_en), .EN(1'b1), .IBIAS(20.0e-6),
      .BAND0(1'b0), .BAND1(1'b0), .BAND2(1'b1),
      .CK0(cold_ck0), .CK90(cold_ck90), .CK180(cold_ck180), .CK270(cold_ck270),
      .CKT(cold_ckt), .VDD(1.8), .VSS(0.0)
  );

  diaring_test cold_dut (.ckt(cold_ckt), .refclk, .test_en(cold_test_en), .count(cold_count), .done(cold_done));

  // bookkeeping
  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;
  real worst_average_error = 0.0;
  real fractions[12] = '{0.0, 0.05, 0.15, 0.25, 0.35, 0.45, 0.5, 0.55, 0.65, 0.75, 0.85, 0.95};
  real linear_kvco_ratio = 0.0;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("miss: %s (at %0.3f ns)", what, $realtime);
    end
  endtask

  // listed misses
  // A case named in the list is a known miss. It is printed and counted apart, and a listed case that
  // passes counts as a failure, so that the list is kept true.
  string listed[$];
  int listed_misses = 0;

  initial begin : read_listed
    int file;
    string line, name;
    file = $fopen(`LISTED_MISSES, "r");
    if (file == 0) $fatal(1, "cannot open the list of misses %s", `LISTED_MISSES);
    while ($fgets(line, file) > 0)
      if (line.len() > 1 && line.substr(0, 0) != "#" && $sscanf(line, "%s", name) == 1) listed.push_back(name);
    $fclose(file);
  end

  function automatic bit is_listed(input string name);
    foreach (listed[index]) if (listed[index] == name) return 1'b1;
    return 1'b0;
  endfunction

  task automatic check_case(input bit condition, input string name, input string what);
    if (!is_listed(name)) begin
      check(condition, {name, ": ", what});
      return;
    end
    checks++;
    if (condition) begin
      failures++;
      $display("miss: listed case %s passes, so the list is out of date: %s", name, what);
    end else begin
      listed_misses++;
      $display("listed miss: %s: %s", name, what);
    end
  endtask

  // reset test
  // Reset counts as applied 1 ps after the first fall of test_en, or after the first refclk edge
  // seen with test_en low. From then on the outputs are sampled every nanosecond and 1 ps after
  // every change.
  logic reset_applied = 1'b0;
  logic cold_reset_applied = 1'b0;

  always @(negedge test_en) #0.001 reset_applied = 1'b1;
  always @(posedge refclk) begin
    #0.001;
    if (test_en === 1'b0) reset_applied = 1'b1;
    if (cold_test_en === 1'b0) cold_reset_applied = 1'b1;
  end

  task automatic sample_outputs();
    if (reset_applied && (^{count, done}) === 1'bx) begin
      if (unknown_outputs < 5) $display("unknown: count %b done %b at %0.3f ns", count, done, $realtime);
      unknown_outputs++;
    end
    if (cold_reset_applied && (^{cold_count, cold_done}) === 1'bx) begin
      if (unknown_outputs < 5) $display("unknown: copy from time zero, count %b done %b at %0.3f ns", cold_count, cold_done, $realtime);
      unknown_outputs++;
    end
  endtask

  always #1 sample_outputs();
  always @(count, done, cold_count, cold_done) #0.001 sample_outputs();

  // window and done timing in the refclk domain
  realtime window_rose, window_fell, done_rose, test_en_rose;
  always @(posedge dut.window) window_rose = $realtime;
  always @(negedge dut.window) window_fell = $realtime;
  always @(posedge done) done_rose = $realtime;
  always @(posedge test_en) test_en_rose = $realtime;

  // model frequency
  function automatic real model_mhz(input bit linear, input int code, input real v);
    if (linear)
      return linear_vco.a0[code] + linear_vco.a1[code] * v + linear_vco.a2[code] * v * v
             + linear_vco.a3[code] * (vdd - vss - linear_vco.vdd0);
    return typical_vco.a0[code] + typical_vco.a1[code] * v + typical_vco.a2[code] * v * v
           + typical_vco.a3[code] * (vdd - vss - typical_vco.vdd0);
  endfunction

  function automatic real expected_count(input real mhz);
    real value = mhz * WindowNs / 1000.0;
    return value > 255.0 ? 255.0 : value;
  endfunction

  // one window as the tester runs it
  // test_en rises delay_ns after a refclk edge; the result is -1 when done never rises
  task automatic run_window(input real delay_ns, input bit check_timing, output int value);
    realtime limit;
    realtime first_edge;
    test_en = 1'b0;
    repeat (3) @(posedge refclk);
    #(delay_ns);
    test_en = 1'b1;
    limit = 30 * RefPeriod;
    fork
      wait (done === 1'b1);
      #(limit);
    join_any
    disable fork;
    if (done !== 1'b1) begin
      value = -1;
      return;
    end
    value = count;
    if (check_timing) begin
      // the window opens 4 refclk cycles after release, 2 edges after test_en
      first_edge = test_en_rose + (RefPeriod - delay_ns);
      check(window_rose - first_edge == 5 * RefPeriod,
            $sformatf("window opened %0.3f ns after the first refclk edge", window_rose - first_edge));
      check(window_fell - window_rose == 16 * RefPeriod,
            $sformatf("window %0.3f ns long", window_fell - window_rose));
      check(done_rose - window_fell == 3 * RefPeriod,
            $sformatf("done %0.3f ns after the window", done_rose - window_fell));
      repeat (4) @(posedge refclk);
      check(count == value && done === 1'b1, "count or done moved after done");
    end
  endtask

  task automatic single_count(input bit linear, input real delay_ns, input string label);
    int value;
    real expected;
    run_window(delay_ns, 1'b1, value);
    expected = expected_count(model_mhz(linear, band, vtest));
    check(value >= 0, {label, ": done never rose"});
    check(value >= 0 && value >= expected - 1.0 && value <= expected + 1.0,
          $sformatf("%s: count %0d, expected %0.3f", label, value, expected));
  endtask

  // the tester's averaged count, test_en stepped evenly across one refclk period
  task automatic averaged_count(input int repeats, output real average);
    int value;
    int total = 0;
    for (int k = 0; k < repeats; k++) begin
      run_window((k + 0.5) * RefPeriod / repeats, 1'b0, value);
      check(value >= 0, "averaging: done never rose");
      total += value;
    end
    average = real'(total) / repeats;
  endtask

  // with refclk stopped, done stays low for 3 us (and with hold_count the count stays 0), then
  // test_en low clears the outputs and refclk runs again
  task automatic expect_stalled(input bit hold_count, input string label);
    bit moved;
    moved = 1'b0;
    fork
      begin
        if (hold_count) @(posedge done or count);
        else @(posedge done);
        moved = 1'b1;
      end
      #(3000.0);
    join_any
    disable fork;
    check(!moved && done === 1'b0 && (!hold_count || count === 8'd0),
          {label, hold_count ? ": done rose or count moved" : ": done rose"});
    test_en = 1'b0;
    #0.5;
    check(count === 8'd0 && done === 1'b0, {label, ": clear"});
    refclk_run = 1'b1;
  endtask

  task automatic select_model(input bit linear);
    test_en = 1'b0;
    #(RefPeriod);
    use_linear = linear;
    typical_en = !linear;
    linear_en = linear;
    #(2 * RefPeriod);
  endtask

  // vtest for a frequency in a band, by bisection
  function automatic real vtest_for(input bit linear, input int code, input real mhz);
    real low = 0.7, high = 1.1, middle;
    for (int step = 0; step < 50; step++) begin
      middle = 0.5 * (low + high);
      if (model_mhz(linear, code, middle) < mhz) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  initial begin
    int value;
    real average, expected;
    real linear_mhz[5];
    real kvco, kvco_low, kvco_high;
    real target;
    int code;
    int cycles;
    logic [7:0] held;

    test_en = 1'b0;
    #(5 * RefPeriod);
    check(count === 8'd0 && done === 1'b0, "outputs after the first reset");
    check(cold_count === 8'd0 && cold_done === 1'b0, "outputs with test_en low from time zero");

    // count against the model in every band across vtest
    for (int code = 0; code < 8; code++)
      for (int point = 0; point < 5; point++) begin
        band = code;
        vtest = 0.7 + 0.1 * point;
        single_count(1'b0, 1.0 + 7.3 * (code * 5 + point) - RefPeriod * $floor((1.0 + 7.3 * (code * 5 + point)) / RefPeriod),
                     $sformatf("band %0d, vtest %0.1f V", code, vtest));
      end

    // the copy from time zero counts once released
    cold_test_en = 1'b1;
    #(30 * RefPeriod);
    expected = expected_count(model_mhz(1'b0, 4, 0.9));
    check(cold_done === 1'b1 && cold_count >= expected - 1.0 && cold_count <= expected + 1.0,
          $sformatf("copy from time zero: count %0d, done %b, expected %0.3f", cold_count, cold_done, expected));
    cold_test_en = 1'b0;
    #1;
    check(cold_count === 8'd0 && cold_done === 1'b0, "copy from time zero cleared");

    // test_en falling in each phase of a window
    band = 4;
    vtest = 0.9;
    foreach (fractions[index]) begin
      cycles = 1 + index * 2;
      test_en = 1'b0;
      repeat (3) @(posedge refclk);
      #(3.7 * index);
      test_en = 1'b1;
      repeat (cycles) @(posedge refclk);
      #(11.0);
      test_en = 1'b0;
      #0.5;
      check(count === 8'd0 && done === 1'b0, $sformatf("clear %0d refclk cycles after test_en", cycles));
      #(3 * RefPeriod);
      check(count === 8'd0 && done === 1'b0, $sformatf("held clear %0d refclk cycles after test_en", cycles));
    end
    single_count(1'b0, 17.0, "count after a window cut short");

    // refclk absent when test_en rises
    test_en = 1'b0;
    #(RefPeriod);
    refclk_run = 1'b0;
    #(2 * RefPeriod);
    test_en = 1'b1;
    expect_stalled(1'b1, "refclk absent");

    // refclk stopping mid-window
    repeat (3) @(posedge refclk);
    #5.0;
    test_en = 1'b1;
    repeat (12) @(posedge refclk);
    refclk_run = 1'b0;
    expect_stalled(1'b0, "refclk stopped mid-window");
    single_count(1'b0, 23.0, "count after refclk restarts");

    // refclk stopping after done
    refclk_run = 1'b0;
    begin
      held = count;
      #(1000.0);
      check(count === held && done === 1'b1, "refclk stopped after done: outputs moved");
    end
    refclk_run = 1'b1;

    // ckt stopped
    typical_en = 1'b0;
    run_window(9.0, 1'b1, value);
    check(value == 0, $sformatf("ckt stopped: count %0d", value));
    typical_en = 1'b1;

    // saturation
    select_model(1'b1);
    band = SaturatingBand;
    single_count(1'b1, 31.0, "saturating band");
    check(count == 8'd255, $sformatf("saturation: count %0d", count));

    // averaged tester procedure across fractional counts
    select_model(1'b0);
    foreach (fractions[index]) begin
      target = (48.0 + (index % 4) + fractions[index]) / (WindowNs / 1000.0);
      code = -1;
      for (int candidate = 7; candidate >= 0; candidate--)
        if (model_mhz(1'b0, candidate, 0.7) <= target && model_mhz(1'b0, candidate, 1.1) >= target) code = candidate;
      check(code >= 0, $sformatf("no band reaches %0.3f MHz", target));
      if (code < 0) continue;
      band = code;
      vtest = vtest_for(1'b0, code, target);
      expected = expected_count(model_mhz(1'b0, code, vtest));
      averaged_count(Repeats, average);
      $display("average  band %0d  vtest %0.4f V  %8.3f MHz  expected %7.3f  average %7.4f  error %+0.4f",
               code, vtest, model_mhz(1'b0, code, vtest), expected, average, average - expected);
      if ($abs(average - expected) > worst_average_error) worst_average_error = $abs(average - expected);
      check_case($abs(average - expected) <= 0.1 + Rounding, $sformatf("averaging_%0d", index),
                 $sformatf("average %0.4f against %0.4f at %0.3f MHz", average, expected, model_mhz(1'b0, code, vtest)));
    end

    // kvco of a linear band from averaged counts
    select_model(1'b1);
    band = LinearBand;
    for (int point = 0; point < 5; point++) begin
      vtest = 0.7 + 0.1 * point;
      averaged_count(Repeats, average);
      linear_mhz[point] = average / (WindowNs / 1000.0);
      $display("linear   band %0d  vtest %0.1f V  model %8.3f MHz  averaged %8.3f MHz",
               LinearBand, vtest, model_mhz(1'b1, LinearBand, vtest), linear_mhz[point]);
    end
    kvco_low = 1.0e9;
    kvco_high = 0.0;
    for (int point = 0; point < 4; point++) begin
      kvco = (linear_mhz[point + 1] - linear_mhz[point]) / 0.1;
      if (kvco < kvco_low) kvco_low = kvco;
      if (kvco > kvco_high) kvco_high = kvco;
    end
    linear_kvco_ratio = kvco_low > 0.0 ? kvco_high / kvco_low : 1.0e9;
    check(linear_kvco_ratio <= 1.05 + Rounding, $sformatf("kvco max/min %0.4f of a linear band", linear_kvco_ratio));

    test_en = 1'b0;
    #(4 * RefPeriod);
    $display("checks = %0d", checks);
    $display("average_error_max = %0.4f", worst_average_error);
    $display("linear_kvco_ratio = %0.4f", linear_kvco_ratio);
    $display("listed_misses = %0d", listed_misses);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
