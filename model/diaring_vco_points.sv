`timescale 1ns / 1fs

module diaring_vco_points;

  real vtune;
  real vdd;
  real first;
  real last;
  int points;
  logic en;
  logic [2:0] band;
  logic ck0, ck90, ck180, ck270, ckt;
  realtime enabled;

  diaring_vco dut (
      .VTUNE(vtune),
      .VTEST(0.9),
      .TEST_EN(1'b0),
      .EN(en),
      .IBIAS(20e-6),
      .BAND0(band[0]),
      .BAND1(band[1]),
      .BAND2(band[2]),
      .CK0(ck0),
      .CK90(ck90),
      .CK180(ck180),
      .CK270(ck270),
      .CKT(ckt),
      .VDD(vdd),
      .VSS(0.0)
  );

  always @(posedge ck0) if (en) $display("rise %.6f", $realtime);

  // each point from EN low, through the 30 ns wait and 18 rising edges of CK0
  initial begin
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "diaring_vco_points: no +vdd=");
    if (!$value$plusargs("first=%f", first)) $fatal(1, "diaring_vco_points: no +first=");
    if (!$value$plusargs("last=%f", last)) $fatal(1, "diaring_vco_points: no +last=");
    if (!$value$plusargs("points=%d", points) || points < 2) $fatal(1, "diaring_vco_points: no +points= of 2 or more");
    en = 1'b0;
    band = 3'd0;
    vtune = first;

    for (int code = 0; code < 8; code++) begin
      for (int index = 0; index < points; index++) begin
        en = 1'b0;
        band = code[2:0];
        vtune = first + (last - first) * index / (points - 1);
        #5;
        en = 1'b1;
        enabled = $realtime;
        $display("point %0d %.6f %.6f", code, vtune, enabled);
        #(dut.startup_ns + 30.0);
        repeat (18) @(posedge ck0);
        #1;
      end
    end
    $display("done");
    $finish;
  end

endmodule
