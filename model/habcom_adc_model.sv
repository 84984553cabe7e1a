// Real-number model of the Habcom converter, fitted from block runs on the extracted slice.
//
// VIN reaches the fifteen comparators through the source resistance and the slices' input
// capacitance, and each tap of the ladder is pulled off its level by the charge that its slice
// couples in from VIN. Each preamplifier is a single pole driven by a tanh limit. While the
// switches are closed the equalised latch follows it through their resistance, and it keeps its
// own difference when they open. The latch resolves in t0 + tau ln(1 mV / |x|), and a
// decision that misses the clock's high phase leaves the old bit. The thermometer lines feed the
// encoder's own RTL, which registers D one cycle later.

`timescale 1ps / 1ps

module habcom_adc_model (
  input  real         vsrc,
  input  logic        clk,
  input  logic        rst_n,
  output logic [3:0]  d
);

  localparam int  SLICES = 15;
  localparam real STEP = 10.0;       // ps
  localparam real PERIOD = 5000.0;   // ps

  // Fitted parameters, from plusargs
  real source_ohm, input_farad;
  real unit_ohm, tap_farad, coupling_farad;
  real trip_level [1:SLICES];
  real gain [1:SLICES], swing [1:SLICES];
  real tau_track [1:SLICES], tau_open [1:SLICES], share [1:SLICES], tau_latch [1:SLICES];
  real aperture, reconnect, chain;
  real resolve_t0, resolve_tau, resolve_window;

  // Exact steps of each pole for an input held over one step
  real input_alpha, track_alpha [1:SLICES], open_alpha [1:SLICES], latch_alpha [1:SLICES];

  // State
  real vin, vin_last;
  real tap_shift [0:SLICES+1];
  real preamp [1:SLICES], latch [1:SLICES], latch_last [1:SLICES];
  real decision_time [1:SLICES];
  logic decision [1:SLICES];
  real sample_time, close_time, slice_rise_time, slice_fall_time;
  logic closed;
  logic clk_slice;
  logic [15:1] t;

  function automatic real plusarg(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) begin
      $display("FATAL: model parameter %s is not set", name);
      $fatal(1);
    end
    return value;
  endfunction

  function automatic real tanh(input real x);
    real e;
    if (x > 20.0) return 1.0;
    if (x < -20.0) return -1.0;
    e = $exp(2.0 * x);
    return (e - 1.0) / (e + 1.0);
  endfunction

  initial begin
    source_ohm = plusarg("source_ohm");
    input_farad = plusarg("input_farad");
    unit_ohm = plusarg("unit_ohm");
    tap_farad = plusarg("tap_farad");
    coupling_farad = plusarg("coupling_farad");
    aperture = plusarg("aperture_ps");
    reconnect = plusarg("reconnect_ps");
    chain = plusarg("chain_ps");
    resolve_t0 = plusarg("resolve_t0_ps");
    resolve_tau = plusarg("resolve_tau_ps");
    for (int k = 1; k <= SLICES; k++) begin
      trip_level[k] = plusarg($sformatf("trip%0d", k));
      gain[k] = plusarg($sformatf("gain%0d", k));
      swing[k] = plusarg($sformatf("swing%0d", k));
      tau_track[k] = plusarg($sformatf("tau_track%0d_ps", k));
      tau_open[k] = plusarg($sformatf("tau_open%0d_ps", k));
      share[k] = plusarg($sformatf("share%0d", k));
      tau_latch[k] = plusarg($sformatf("tau_latch%0d_ps", k));
    end

    // The SR latch takes a decision only while clk is high, so an overdrive below this window
    // keeps the previous bit.
    resolve_window = 1e-3 * $exp(-(PERIOD / 2.0 - resolve_t0) / resolve_tau);

    input_alpha = 1.0 - $exp(-STEP / (source_ohm * input_farad * 1e12));
    for (int k = 1; k <= SLICES; k++) begin
      track_alpha[k] = 1.0 - $exp(-STEP / tau_track[k]);
      open_alpha[k] = 1.0 - $exp(-STEP / tau_open[k]);
      latch_alpha[k] = 1.0 - $exp(-STEP / tau_latch[k]);
    end

    vin = plusarg("vin_start");
    vin_last = vin;
    for (int k = 0; k <= SLICES + 1; k++)
      tap_shift[k] = 0.0;
    for (int k = 1; k <= SLICES; k++) begin
      preamp[k] = 0.0;
      latch[k] = 0.0;
      latch_last[k] = 0.0;
      decision_time[k] = -1.0;
      decision[k] = 1'b0;
    end
    t = '0;
    clk_slice = 1'b0;
    closed = 1'b1;
    sample_time = -1.0;
    close_time = -1.0;
    slice_rise_time = -1.0;
    slice_fall_time = -1.0;
  end

  // Switch and slice clock timing from the CLK pin
  always @(posedge clk) begin
    sample_time = $realtime + aperture;
    slice_rise_time = $realtime + chain;
  end

  always @(negedge clk) begin
    close_time = $realtime + reconnect;
    slice_fall_time = $realtime + chain;
  end

  // Latch and SR latch: the decision reaches the thermometer line after its delay
  task automatic decide(input int k, input real overdrive);
    real size, delay;
    size = overdrive < 0.0 ? -overdrive : overdrive;
    if (size > resolve_window) begin
      delay = resolve_t0 + resolve_tau * $ln(1e-3 / size);
      decision_time[k] = $realtime + chain + (delay > 0.0 ? delay : 0.0);
      decision[k] = overdrive > 0.0;
    end
  endtask

  // One step of STEP ps
  always #(STEP) begin : integrate
    real input_step, ladder_current, target, fraction, held, now;
    real shift_next [1:SLICES];

    now = $realtime;
    vin_last = vin;
    vin = vin + (vsrc - vin) * input_alpha;
    input_step = vin - vin_last;

    // Ladder: (C + Cc) dv/dt = (v[k-1] - 2 v[k] + v[k+1]) / R + Cc dvin/dt, both ends held
    for (int k = 1; k <= SLICES; k++) begin
      ladder_current = (tap_shift[k-1] - 2.0 * tap_shift[k] + tap_shift[k+1]) / unit_ohm;
      shift_next[k] = tap_shift[k]
        + (ladder_current * STEP * 1e-12 + coupling_farad * input_step) / (tap_farad + coupling_farad);
    end
    for (int k = 1; k <= SLICES; k++)
      tap_shift[k] = shift_next[k];

    // Preamplifiers: tau dy/dt = A tanh(g (vin - trip - shift) / A) - y. When the switches close,
    // the equalised latch takes its share of the output and then follows it.
    if (close_time >= 0.0 && now >= close_time) begin
      closed = 1'b1;
      close_time = -1.0;
      for (int k = 1; k <= SLICES; k++) begin
        preamp[k] = preamp[k] * share[k];
        latch[k] = 0.0;
      end
    end
    for (int k = 1; k <= SLICES; k++) begin
      target = swing[k] * tanh(gain[k] * (vin - trip_level[k] - tap_shift[k]) / swing[k]);
      preamp[k] = preamp[k] + (target - preamp[k]) * (closed ? track_alpha[k] : open_alpha[k]);
      latch_last[k] = latch[k];
      if (closed)
        latch[k] = latch[k] + (preamp[k] - latch[k]) * latch_alpha[k];
    end

    // Sampling: the latch holds its difference when the switches open, within the step
    if (sample_time >= 0.0 && now >= sample_time) begin
      fraction = 1.0 - (now - sample_time) / STEP;
      for (int k = 1; k <= SLICES; k++) begin
        held = latch_last[k] + (latch[k] - latch_last[k]) * fraction;
        decide(k, held / gain[k]);
      end
      sample_time = -1.0;
      closed = 1'b0;
    end

    // Thermometer lines, then the slice clock that the encoder registers on
    for (int k = 1; k <= SLICES; k++)
      if (decision_time[k] >= 0.0 && now >= decision_time[k]) begin
        t[k] = decision[k];
        decision_time[k] = -1.0;
      end
    if (slice_rise_time >= 0.0 && now >= slice_rise_time) begin
      clk_slice = 1'b1;
      slice_rise_time = -1.0;
    end
    if (slice_fall_time >= 0.0 && now >= slice_fall_time) begin
      clk_slice = 1'b0;
      slice_fall_time = -1.0;
    end
  end

  habcom_encoder encoder (
    .clk   (clk_slice),
    .rst_n (rst_n),
    .t     (t),
    .d     (d)
  );

endmodule
