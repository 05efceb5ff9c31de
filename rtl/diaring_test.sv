`timescale 1ns / 1ps

module diaring_test (
    input  logic       ckt,
    input  logic       refclk,
    input  logic       test_en,
    output logic [7:0] count,
    output logic       done
);

  localparam int unsigned SettleCycles = 4;
  localparam int unsigned WindowCycles = 16;
  localparam int unsigned DoneCycles = 3;
  localparam logic [4:0] WindowOpen = 5'(SettleCycles - 1);
  localparam logic [4:0] WindowClose = 5'(SettleCycles + WindowCycles - 1);
  localparam logic [4:0] DoneAt = 5'(SettleCycles + WindowCycles + DoneCycles - 1);

  // reset release in the refclk domain
  logic [1:0] ref_reset_sync;
  logic       ref_reset_n;

  always_ff @(posedge refclk or negedge test_en)
    if (!test_en) ref_reset_sync <= 2'b00;
    else ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  assign ref_reset_n = ref_reset_sync[1];

  // reset release in the ckt domain
  // The divider's phase must follow the prescaler's first edge, so its reset is released by test_en
  // itself and not by the refclk domain. ref_reset_n is low whenever test_en is, so the or changes
  // nothing in silicon. It gives simulation a clear when test_en is low from time zero and ckt
  // never runs.
  logic       ckt_clear_n;
  logic [1:0] ckt_reset_sync;
  logic       ckt_reset_n;

  assign ckt_clear_n = test_en | ref_reset_n;

  always_ff @(posedge ckt or negedge ckt_clear_n)
    if (!ckt_clear_n) ckt_reset_sync <= 2'b00;
    else ckt_reset_sync <= {ckt_reset_sync[0], 1'b1};

  assign ckt_reset_n = ckt_reset_sync[1];

  // divide by four
  logic [1:0] divider;
  logic       slow_clock;

  always_ff @(posedge ckt or negedge ckt_reset_n)
    if (!ckt_reset_n) divider <= 2'b00;
    else divider <= divider + 2'b01;

  // The and changes nothing, since divider[1] is low whenever test_en is. It gives the flow a gate
  // to carry the divided clock's definition, because clock tree synthesis crashes on a generated
  // clock defined at a register's own output.
  assign slow_clock = divider[1] & test_en;

  // settle, window and done sequence
  logic [4:0] cycle;
  logic       window;

  always_ff @(posedge refclk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      cycle  <= '0;
      window <= 1'b0;
      done   <= 1'b0;
    end else begin
      if (cycle != DoneAt) cycle <= cycle + 5'd1;
      window <= (cycle >= WindowOpen) && (cycle < WindowClose);
      done   <= (cycle == DoneAt) || done;
    end

  // reset release in the divided domain
  logic [1:0] slow_reset_sync;
  logic       slow_reset_n;

  always_ff @(posedge slow_clock or negedge ref_reset_n)
    if (!ref_reset_n) slow_reset_sync <= 2'b00;
    else slow_reset_sync <= {slow_reset_sync[0], 1'b1};

  assign slow_reset_n = slow_reset_sync[1];

  // window synchroniser and saturating counter
  // both window edges pass the same two flops, so the latency cancels in the count
  logic [1:0] window_sync;

  always_ff @(posedge slow_clock or negedge slow_reset_n)
    if (!slow_reset_n) begin
      window_sync <= 2'b00;
      count       <= '0;
    end else begin
      window_sync <= {window_sync[0], window};
      if (window_sync[1] && count != 8'hff) count <= count + 8'd1;
    end

endmodule
