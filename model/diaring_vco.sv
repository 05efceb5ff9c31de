`timescale 1ns / 1fs

module diaring_vco #(
    parameter string Coefficients = "diaring_vco.coef"
) (
    input  real  VTUNE,
    input  real  VTEST,
    input  logic TEST_EN,
    input  logic EN,
    input  real  IBIAS,
    input  logic BAND0,
    input  logic BAND1,
    input  logic BAND2,
    output logic CK0,
    output logic CK90,
    output logic CK180,
    output logic CK270,
    output logic CKT,
    input  real  VDD,
    input  real  VSS
);

  // coefficient table, one row per band: f = a0 + a1 v + a2 v^2 + a3 (VDD - VDD0), in MHz
  real vdd0;
  real startup_ns;
  real a0[8];
  real a1[8];
  real a2[8];
  real a3[8];
  bit loaded = 1'b0;

  // A +diaring_coefficients=FILE plusarg overrides the parameter, so a bench picks the corner's table
  // at run time. A table with a missing or unreadable row stops the simulation.
  initial begin : load
    string path;
    string line;
    int file;
    int band;
    int fields;
    bit [7:0] seen;
    bit have_vdd0;
    bit have_startup;
    real c0, c1, c2, c3, value;

    if (!$value$plusargs("diaring_coefficients=%s", path)) path = Coefficients;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "diaring_vco: cannot open coefficient table %s", path);

    seen = '0;
    have_vdd0 = 0;
    have_startup = 0;
    while ($fgets(line, file) > 0) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      if ($sscanf(line, "vdd0 %f", value) == 1) begin
        vdd0 = value;
        have_vdd0 = 1;
      end else if ($sscanf(line, "startup_ns %f", value) == 1) begin
        startup_ns = value;
        have_startup = 1;
      end else begin
        fields = $sscanf(line, "band %d %f %f %f %f", band, c0, c1, c2, c3);
        if (fields != 5 || band < 0 || band > 7) $fatal(1, "diaring_vco: unreadable line in %s: %s", path, line);
        a0[band] = c0;
        a1[band] = c1;
        a2[band] = c2;
        a3[band] = c3;
        seen[band] = 1'b1;
      end
    end
    $fclose(file);
    if (seen != 8'hff || !have_vdd0 || !have_startup) $fatal(1, "diaring_vco: %s lacks a band, vdd0 or startup_ns", path);
    loaded = 1'b1;
  end

  // tuning law
  function automatic real frequency_mhz();
    int band;
    real v;

    band = {BAND2, BAND1, BAND0};
    v = TEST_EN ? VTEST : VTUNE;
    return a0[band] + a1[band] * v + a2[band] * v * v + a3[band] * (VDD - VSS - vdd0);
  endfunction

  // quadrature ring
  // Each quarter period moves one output pair, with the period taken afresh from the tuning law, so
  // VTUNE, the band and the supply act within a quarter period. EN low stops the ring at once, in the
  // transistors' reset state (P1 and P3 low, so CK0 and CK90 high), and a start goes on from there.
  // EN low also powers the bias chain down, so the start-up time of the table includes its start.
  int quarter;
  real f_mhz;

  always begin : ring
    CK0 = 1'b1;
    CK90 = 1'b1;
    CK180 = 1'b0;
    CK270 = 1'b0;
    quarter = 2;
    wait (loaded && EN === 1'b1);

    fork
      #(startup_ns);
      @(negedge EN);
    join_any
    disable fork;

    while (EN === 1'b1) begin
      case (quarter)
        0: begin CK0 = 1'b1; CK180 = 1'b0; end
        1: begin CK90 = 1'b1; CK270 = 1'b0; end
        2: begin CK0 = 1'b0; CK180 = 1'b1; end
        3: begin CK90 = 1'b0; CK270 = 1'b1; end
      endcase
      quarter = (quarter + 1) % 4;

      f_mhz = frequency_mhz();
      if (f_mhz <= 0.0) $fatal(1, "diaring_vco: frequency %f MHz at band %0d", f_mhz, {BAND2, BAND1, BAND0});
      fork
        #(250.0 / f_mhz);
        @(negedge EN);
      join_any
      disable fork;
    end
  end

  // test prescaler: CK0 divided by two from the first CK0 rise after TEST_EN rises, stopped by EN low too
  always @(posedge CK0 or negedge TEST_EN or negedge EN)
    if (!TEST_EN || !EN) CKT <= 1'b0;
    else CKT <= ~CKT;

  initial CKT = 1'b0;

endmodule
