`timescale 1ns / 1ps

module diaring_test_tb;

  localparam real RefPeriod = 40.0;

  logic       ckt = 1'b0;
  logic       refclk = 1'b0;
  logic       test_en;
  logic [7:0] count;
  logic       done;

  real ckt_half_period = 0.0;
  int  passed = 0;
  int  failed = 0;
  int  unknown_outputs = 0;

  diaring_test dut (.ckt, .refclk, .test_en, .count, .done);

  // a second copy whose test_en is low from time zero, with no falling edge
  logic       cold_test_en = 1'b0;
  logic [7:0] cold_count;
  logic       cold_done;

  diaring_test cold_dut (
      .ckt,
      .refclk,
      .test_en(cold_test_en),
      .count  (cold_count),
      .done   (cold_done)
  );

  always #(RefPeriod / 2) refclk = ~refclk;

  // ckt stops while its half period is zero
  initial forever begin
    if (ckt_half_period > 0.0) begin
      #(ckt_half_period) ckt = ~ckt;
    end else begin
      ckt = 1'b0;
      #1;
    end
  end

  // no unknown output once reset has been applied, sampled every 250 ps
  // the copy without a reset edge is cleared at the first refclk edge
  logic reset_seen = 1'b0;
  logic cold_reset_seen = 1'b0;
  always @(negedge test_en) reset_seen <= 1'b1;
  always @(posedge refclk) cold_reset_seen <= 1'b1;
  always #0.25
    if ((reset_seen && (^{count, done}) === 1'bx) || (cold_reset_seen && (^{cold_count, cold_done}) === 1'bx)) begin
      if (unknown_outputs == 0) $display("FAIL: unknown output at %0t", $realtime);
      unknown_outputs++;
    end

  // window length seen in the refclk domain
  realtime window_rose, window_fell, done_rose;
  always @(posedge dut.window) window_rose = $realtime;
  always @(negedge dut.window) window_fell = $realtime;
  always @(posedge done) done_rose = $realtime;

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL: %s", what);
    end
  endtask

  // one measurement at a VCO frequency in MHz, ckt being half of it
  task automatic measure(input real vco_mhz, input real phase_ns);
    real expected;
    logic [7:0] held;
    test_en = 1'b0;
    ckt_half_period = 0.0;
    #(3 * RefPeriod + phase_ns);
    check(count == 8'd0 && done == 1'b0, $sformatf("%0.1f MHz: outputs not cleared by test_en low", vco_mhz));
    ckt_half_period = (vco_mhz > 0.0) ? 1000.0 / vco_mhz : 0.0;
    #(RefPeriod / 3);
    test_en = 1'b1;
    wait (done === 1'b1);
    held = count;
    expected = vco_mhz * 0.080;
    if (expected > 255.0) expected = 255.0;
    check(window_fell - window_rose == 16 * RefPeriod,
          $sformatf("%0.1f MHz: window %0.1f ns", vco_mhz, window_fell - window_rose));
    check(done_rose - window_fell == 3 * RefPeriod,
          $sformatf("%0.1f MHz: done %0.1f ns after the window", vco_mhz, done_rose - window_fell));
    check(count >= expected - 1.0 && count <= expected + 1.0,
          $sformatf("%0.1f MHz: count %0d, expected %0.2f", vco_mhz, count, expected));
    #(10 * RefPeriod);
    check(count == held && done == 1'b1, $sformatf("%0.1f MHz: count or done moved after done", vco_mhz));
    $display("vco %7.1f MHz  count %3d  expected %6.2f  done at %0.1f ns", vco_mhz, count, expected, done_rose);
  endtask

  initial begin
    #5 test_en = 1'b0;
    #1;
    check(count == 8'd0 && done == 1'b0, "outputs after the first reset");

    #(2 * RefPeriod);
    check(cold_count == 8'd0 && cold_done == 1'b0, "outputs with test_en low from time zero");
    cold_test_en = 1'b1;

    measure(625.0, 0.0);
    check(cold_done == 1'b1 && cold_count >= 8'd49 && cold_count <= 8'd51,
          $sformatf("copy started from time zero: count %0d, done %b", cold_count, cold_done));
    measure(625.0, 7.3);
    measure(626.0, 13.1);
    measure(250.0, 3.0);
    measure(320.0, 21.7);
    measure(1160.0, 5.5);
    measure(1600.0, 1.1);
    measure(3500.0, 2.2);
    measure(0.0, 0.0);

    // spread of frequencies and phases across the tuning range
    for (int step = 0; step < 24; step++)
      measure(250.0 + 57.3 * step, (step * 7.7) - 40.0 * $floor(step * 7.7 / 40.0));

    // test_en falling mid-window clears everything at once
    test_en = 1'b0;
    ckt_half_period = 1000.0 / 625.0;
    #(2 * RefPeriod);
    test_en = 1'b1;
    #(12 * RefPeriod);
    check(count != 8'd0, "count running mid-window");
    test_en = 1'b0;
    #0.1;
    check(count == 8'd0 && done == 1'b0, "asynchronous clear mid-window");

    check(unknown_outputs == 0, $sformatf("%0d unknown outputs", unknown_outputs));
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "FAIL");
    $display("PASS");
    $finish;
  end

endmodule
