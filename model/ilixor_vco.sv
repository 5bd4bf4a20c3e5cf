// Real-number model of the Ilixor VCO: clk_out at half the ring frequency f(vctrl, vdd, temp).
`timescale 1ps / 1fs

module ilixor_vco #(
    // RING FREQUENCY AT THE FIT POINT (vdd0, t0)
    parameter real K_MHZ    = 2000.0,  // scale of the alpha-power law, MHz at 1 V
    parameter real VT_V     = 0.45,    // effective threshold of the stage, V
    parameter real ALPHA    = 1.5,     // alpha-power exponent of the stage current
    parameter real VDD0_V   = 1.8,
    parameter real T0_C     = 27.0,

    // SUPPLY AND TEMPERATURE TERMS
    parameter real KV_PER_V = 0.0,     // fractional frequency change per volt of vdd
    parameter real KK_PER_C = 0.0,     // fractional change of K_MHZ per degree
    parameter real KT_V_C   = 0.0,     // threshold shift per degree, V

    // START-UP
    parameter real T_START_NS = 500.0, // en rise or supply up to the first full-swing clk_out edge
    parameter real VDD_ON_V   = 1.2    // supply below this holds the macro in reset
) (
    input  real  vctrl,
    input  real  vdd,
    input  real  temp,
    input  logic en,
    output logic clk_out
);

  // f = K (1 + kk dT) (vctrl - vt - kt dT)^alpha / vctrl * (1 + kv (vdd - vdd0))
  function automatic real f_ring_mhz(input real vc, input real vd, input real tc);
    real dt, vt, k, od;
    dt = tc - T0_C;
    vt = VT_V + KT_V_C * dt;
    k  = K_MHZ * (1.0 + KK_PER_C * dt);
    od = vc - vt;
    if (od <= 0.0 || vc <= 0.0) return 0.0;
    return k * $pow(od, ALPHA) / vc * (1.0 + KV_PER_V * (vd - VDD0_V));
  endfunction

  // POWER AND START-UP
  logic   powered;
  logic   running;
  integer wake;

  assign powered = (en === 1'b1) && (vdd >= VDD_ON_V);

  initial begin
    running = 1'b0;
    wake    = 0;
  end

  // a fall during the start-up delay cancels that start
  task automatic start_after_delay(input integer mine);
    #(T_START_NS * 1.0e3);
    if (powered && mine == wake) running = 1'b1;
  endtask

  always @(powered) begin
    wake = wake + 1;
    if (!powered) running = 1'b0;
    else
      fork
        start_after_delay(wake);
      join_none
  end

  // OUTPUT
  // clk_out toggles once a ring period; a stopped ring holds its level
  real f_mhz;

  initial clk_out = 1'b0;

  always @(negedge running) clk_out = 1'b0;

  always begin
    wait (running);
    f_mhz = f_ring_mhz(vctrl, vdd, temp);
    if (f_mhz > 1.0) begin
      #(1.0e6 / f_mhz);
      if (running) clk_out = ~clk_out;
    end else begin
      #1000.0;
    end
  end

endmodule
