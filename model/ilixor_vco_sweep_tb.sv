// Sweep harness of the VCO model: clk_out frequency at each (vctrl, vdd, temp) line of POINTS.
`timescale 1ps / 1fs

module ilixor_vco_sweep_tb #(
    parameter string  POINTS = "points.txt",
    parameter integer CYCLES = 20,
    parameter real    K_MHZ = 2000.0, VT_V = 0.45, ALPHA = 1.5, VDD0_V = 1.8, T0_C = 27.0,
    parameter real    KV_PER_V = 0.0, KK_PER_C = 0.0, KT_V_C = 0.0, T_START_NS = 500.0
);

  real  vctrl, vdd, temp;
  logic en;
  wire  clk_out;

  ilixor_vco #(
      .K_MHZ(K_MHZ), .VT_V(VT_V), .ALPHA(ALPHA), .VDD0_V(VDD0_V), .T0_C(T0_C),
      .KV_PER_V(KV_PER_V), .KK_PER_C(KK_PER_C), .KT_V_C(KT_V_C), .T_START_NS(T_START_NS)
  ) dut (
      .vctrl(vctrl), .vdd(vdd), .temp(temp), .en(en), .clk_out(clk_out)
  );

  integer fd, n, k;
  real    t0, t1, vc_in, vdd_in, temp_in;
  logic   stopped;

  initial begin
    fd = $fopen(POINTS, "r");
    if (fd == 0) $fatal(1, "ilixor_vco_sweep_tb: cannot open %s", POINTS);
    en = 1'b0;
    vctrl = 0.0;
    vdd = 0.0;
    temp = T0_C;
    k = 0;
    n = $fscanf(fd, "%f %f %f", vc_in, vdd_in, temp_in);
    if (n != 3) $fatal(1, "ilixor_vco_sweep_tb: no point read from %s", POINTS);
    vctrl = vc_in;
    vdd = vdd_in;
    temp = temp_in;
    #1000.0 en = 1'b1;
    #(T_START_NS * 1.0e3);

    // POINTS
    // a point whose ring stops is printed as stopped after 2 us without an edge
    while (n == 3) begin
      vctrl = vc_in;
      vdd = vdd_in;
      temp = temp_in;
      stopped = 1'b0;
      fork
        begin
          repeat (2) @(posedge clk_out);
          t0 = $realtime;
          repeat (CYCLES) @(posedge clk_out);
          t1 = $realtime;
        end
        begin
          #((2.0 + CYCLES) * 2.0e6);
          stopped = 1'b1;
        end
      join_any
      disable fork;
      if (stopped)
        $display("point %0d vctrl %0.6f vdd %0.4f temp %0.2f stopped", k, vctrl, vdd, temp);
      else
        $display("point %0d vctrl %0.6f vdd %0.4f temp %0.2f f_clk_mhz %0.6f", k, vctrl, vdd,
                 temp, CYCLES / ((t1 - t0) * 1.0e-12) / 1.0e6);
      k = k + 1;
      n = $fscanf(fd, "%f %f %f", vc_in, vdd_in, temp_in);
    end
    $fclose(fd);
    $finish;
  end

endmodule
