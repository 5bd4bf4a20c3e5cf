// Self-checking testbench of the real-number VCO model.
`timescale 1ps / 1fs

module ilixor_vco_tb;

  // the typical corner's parameters from the model bench (CI run of e7630dc, doc/datasheet.md),
  // except KV: the fitted 0.0046 /V moves the frequency 0.08% over the 0.18 V step below, under
  // the checks' 0.1% tolerance, so the supply term is checked with ten times that
  localparam real K = 1343.3, VT = 0.414, ALPHA = 2.019, VDD0 = 1.8, T0 = 27.0;
  localparam real KV = 0.046, KK = -0.00313, KT = -0.00105, TSTART_NS = 191.0;

  real  vctrl, vdd, temp;
  logic en;
  wire  clk_out;
  integer errors = 0;
  logic   watch_unknown = 1'b0;

  ilixor_vco #(
      .K_MHZ(K), .VT_V(VT), .ALPHA(ALPHA), .VDD0_V(VDD0), .T0_C(T0),
      .KV_PER_V(KV), .KK_PER_C(KK), .KT_V_C(KT), .T_START_NS(TSTART_NS)
  ) dut (
      .vctrl(vctrl), .vdd(vdd), .temp(temp), .en(en), .clk_out(clk_out)
  );

  // the equation, typed in again
  function automatic real expected_mhz(input real vc, input real vd, input real tc);
    return K * (1.0 + KK * (tc - T0)) * (vc - VT - KT * (tc - T0)) ** ALPHA / vc
           * (1.0 + KV * (vd - VDD0));
  endfunction

  always @(clk_out)
    if (watch_unknown && $isunknown(clk_out)) begin
      $display("FAIL clk_out is %b at %0t", clk_out, $time);
      errors = errors + 1;
    end

  // clk_out must hold low for the whole interval
  task automatic hold_low(input real ns, input string what);
    real t_end;
    t_end = $realtime + ns * 1.0e3;
    while ($realtime < t_end) begin
      if (clk_out !== 1'b0) begin
        $display("FAIL %s: clk_out is %b at %0t", what, clk_out, $time);
        errors = errors + 1;
        return;
      end
      #1000.0;
    end
    $display("ok   %s: clk_out low for %0.0f ns", what, ns);
  endtask

  // clk_out's mean period over n cycles against the equation's (clk_out = ring / 2)
  task automatic check_frequency(input real vc, input integer n);
    real t0, t1, f_meas, f_want;
    vctrl = vc;
    @(posedge clk_out);
    @(posedge clk_out);
    t0 = $realtime;
    repeat (n) @(posedge clk_out);
    t1 = $realtime;
    f_meas = 2.0 * n / ((t1 - t0) * 1.0e-12) / 1.0e6;
    f_want = expected_mhz(vc, vdd, temp);
    if (f_meas < f_want * 0.999 || f_meas > f_want * 1.001) begin
      $display("FAIL vctrl %0.3f V: ring %0.3f MHz, equation %0.3f MHz", vc, f_meas, f_want);
      errors = errors + 1;
    end else
      $display("ok   vctrl %0.3f V: ring %0.3f MHz, equation %0.3f MHz", vc, f_meas, f_want);
  endtask

  // first rising edge after a start, against the start-up delay
  task automatic check_start(input string what, input real t_from);
    real t_edge, late;
    @(posedge clk_out);
    t_edge = $realtime;
    late   = (t_edge - t_from) * 1.0e-3;
    if (late < TSTART_NS || late > TSTART_NS + 2.0e6 / expected_mhz(vctrl, vdd, temp) * 1.0e-3)
    begin
      $display("FAIL %s: first edge %0.1f ns after the start, delay %0.1f ns", what, late,
               TSTART_NS);
      errors = errors + 1;
    end else $display("ok   %s: first edge %0.1f ns after the start", what, late);
  endtask

  real t_mark;

  initial begin
    // POWER-DOWN
    vctrl = 0.9;
    vdd   = 1.8;
    temp  = 27.0;
    en    = 1'b0;
    hold_low(2000.0, "en low");

    // ENABLE AND TWO CONTROL POINTS
    watch_unknown = 1'b1;
    en = 1'b1;
    t_mark = $realtime;
    hold_low(TSTART_NS - 1.0, "start-up delay");
    check_start("en rise", t_mark);
    check_frequency(0.7, 50);
    check_frequency(1.05, 50);

    // SUPPLY AND TEMPERATURE TERMS
    vdd  = 1.62;
    temp = 70.0;
    check_frequency(0.85, 50);

    // POWER-DOWN AGAIN, THEN A SUPPLY RAMP WITH en HIGH
    en = 1'b0;
    #1.0;
    hold_low(500.0, "en low again");
    vdd = 0.0;
    en  = 1'b1;
    hold_low(1000.0, "supply down, en high");
    vdd = 1.8;
    temp = 27.0;
    t_mark = $realtime;
    check_start("supply up", t_mark);
    check_frequency(0.9, 50);

    if (errors == 0) $display("PASS ilixor_vco_tb");
    else $fatal(1, "ilixor_vco_tb: %0d failures", errors);
    $finish;
  end

endmodule
