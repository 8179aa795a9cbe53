module sukcco_decimator (
  input  logic               clk_frame,
  input  logic               rst_n,
  input  logic               en,
  input  logic [7:0]         frame_count,
  input  logic               frame_valid,
  input  logic               frame_both,
  output logic signed [15:0] pcm,
  output logic               pcm_valid
);

  `include "sukcco_decimator_coefficients.svh"

  localparam int RATIO = PERIOD / 4;
  localparam int DC_SHIFT = 7;
  localparam int FRACTION_BITS = 8;
  localparam int HALF_STEP_BITS = $clog2(HALF_STEPS);
  localparam int COMPENSATOR_STEP_BITS = $clog2(COMPENSATOR_STEPS);

  // sample phase, valid frames since the restart
  logic [7:0] phase;  // 0 to PERIOD - 1

  always_ff @(posedge clk_frame or negedge rst_n)
    if (!rst_n)
      phase <= '0;
    else if (!frame_valid || phase == PERIOD - 1)
      phase <= '0;
    else
      phase <= phase + 1'b1;

  // cic integrators, each adding the stage before as it was one edge earlier
  logic [24:0] integrator1;  // wraps, 25 bits hold the comb output of 0 to 255 x 43^3
  logic [24:0] integrator2;  // wraps, as integrator1
  logic [24:0] integrator3;  // wraps, as integrator1

  always_ff @(posedge clk_frame or negedge rst_n)
    if (!rst_n) begin
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
    end else if (!frame_valid) begin
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
    end else begin
      integrator1 <= integrator1 + {17'd0, frame_count};
      integrator2 <= integrator2 + integrator1;
      integrator3 <= integrator3 + integrator2;
    end

  // schedule
  logic                             comb_edge;
  logic                             half_early;
  logic                             half_late;
  logic                             compensator_run;
  logic                             multiply;
  logic                             first_step;
  logic                             half_write;
  logic                             output_edge;
  logic [HALF_STEP_BITS-1:0]        half_step;
  logic [COMPENSATOR_STEP_BITS-1:0] compensator_step;
  logic [4:0]                       fill;  // output edges since the restart, 0 to FIRST_OUTPUT + 1

  assign comb_edge = frame_valid && (phase == COMB_PHASE || phase == COMB_PHASE + RATIO
                                     || phase == COMB_PHASE + 2 * RATIO || phase == COMB_PHASE + 3 * RATIO);
  assign half_early = phase >= HALF_EARLY && phase < HALF_EARLY + HALF_STEPS;
  assign half_late = phase >= HALF_LATE && phase < HALF_LATE + HALF_STEPS;
  assign compensator_run = phase >= COMPENSATOR_FIRST && phase < COMPENSATOR_FIRST + COMPENSATOR_STEPS;
  assign multiply = frame_valid && (half_early || half_late || compensator_run);
  assign first_step = phase == HALF_EARLY || phase == HALF_LATE || phase == COMPENSATOR_FIRST;
  assign half_write = frame_valid && (phase == HALF_EARLY + HALF_STEPS || phase == HALF_LATE + HALF_STEPS);
  assign output_edge = frame_valid && phase == OUTPUT_PHASE;
  // the read selects hold still between multiplier steps, so the history
  // muxes and the multiplier switch only while they are used
  assign half_step = !(half_early || half_late) ? '0
                     : HALF_STEP_BITS'(half_early ? phase - HALF_EARLY : phase - HALF_LATE);
  assign compensator_step = !compensator_run ? '0 : COMPENSATOR_STEP_BITS'(phase - COMPENSATOR_FIRST);

  // clocks of the registers that change once a sample or less. the output
  // clock also runs on the first edge of a restart, to clear fill
  logic comb_clock;
  logic multiplier_clock;
  logic half_clock;
  logic output_clock;

  sukcco_clock_gate comb_gate (
    .clk    (clk_frame),
    .enable (comb_edge),
    .gated  (comb_clock)
  );

  sukcco_clock_gate multiplier_gate (
    .clk    (clk_frame),
    .enable (multiply),
    .gated  (multiplier_clock)
  );

  sukcco_clock_gate half_gate (
    .clk    (clk_frame),
    .enable (half_write),
    .gated  (half_clock)
  );

  sukcco_clock_gate output_gate (
    .clk    (clk_frame),
    .enable (output_edge || (!frame_valid && fill != '0)),
    .gated  (output_clock)
  );

  // combs and half-band history. they are not cleared on a restart, which
  // keeps their clock stopped while frame_valid is low, and fill holds
  // pcm_valid low until every older sample has left them
  logic [24:0] delay1;  // wraps, as integrator1
  logic [24:0] delay2;  // wraps, as integrator1
  logic [24:0] delay3;  // wraps, as integrator1
  logic [24:0] comb1;
  logic [24:0] comb2;
  logic [24:0] comb3;
  logic [22:0] half_history [HALF_TAPS];  // 0 to 255 x 43^3 / 4

  // the comb adders see the integrator only in the frame before a comb edge
  logic [24:0] comb_input;

  assign comb_input = comb_edge ? integrator3 : delay1;
  assign comb1 = comb_input - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  always_ff @(posedge comb_clock or negedge rst_n)
    if (!rst_n) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      for (int tap = 0; tap < HALF_TAPS; tap++)
        half_history[tap] <= '0;
    end else begin
      delay1 <= integrator3;
      delay2 <= comb1;
      delay3 <= comb2;
      half_history[0] <= comb3[24:2];
      for (int tap = 1; tap < HALF_TAPS; tap++)
        half_history[tap] <= half_history[tap - 1];
    end

  // multiplier, one symmetric pair of taps an edge
  logic signed [23:0] compensator_history [COMPENSATOR_TAPS];  // -602326 to 5670896
  logic signed [24:0] pair;         // -1204652 to 11341792
  logic signed [15:0] coefficient;
  logic signed [40:0] product;      // pair x coefficient
  logic signed [39:0] accumulator;  // -191979330100 to 458616523520

  always_comb begin
    if (compensator_run) begin
      pair = 25'(compensator_history[compensator_step])
             + 25'(compensator_history[COMPENSATOR_TAPS - 1 - compensator_step]);
      coefficient = compensator_coefficient(compensator_step);
    end else if (half_step == HALF_STEPS - 1) begin
      pair = {2'b00, half_history[(HALF_TAPS - 1) / 2]};
      coefficient = half_coefficient(half_step);
    end else begin
      pair = {2'b00, half_history[2 * half_step]} + {2'b00, half_history[HALF_TAPS - 1 - 2 * half_step]};
      coefficient = half_coefficient(half_step);
    end
    product = multiply ? pair * coefficient : 41'sd0;
  end

  always_ff @(posedge multiplier_clock or negedge rst_n)
    if (!rst_n)
      accumulator <= '0;
    else if (first_step)
      accumulator <= 40'(product);
    else
      accumulator <= accumulator + 40'(product);

  // compensator history, written with each half-band output
  always_ff @(posedge half_clock or negedge rst_n)
    if (!rst_n) begin
      for (int tap = 0; tap < COMPENSATOR_TAPS; tap++)
        compensator_history[tap] <= '0;
    end else begin
      compensator_history[0] <= 24'(accumulator >>> HALF_SHIFT);
      for (int tap = 1; tap < COMPENSATOR_TAPS; tap++)
        compensator_history[tap] <= compensator_history[tap - 1];
    end

  // dc blocker, pcm LSB / 2^FRACTION_BITS. the rising-edge mode takes one
  // bit less off the sum, which doubles it
  logic signed [32:0] sample;   // -1499838517 to 3582941590 in either mode
  logic signed [32:0] mean;     // sample range and one below
  logic signed [33:0] error;    // -5082780107 to 5082780108
  logic signed [25:0] rounded;  // error / 2^FRACTION_BITS
  logic signed [15:0] limited;

  assign sample = frame_both ? 33'(accumulator >>> COMPENSATOR_SHIFT) : 33'(accumulator >>> (COMPENSATOR_SHIFT - 1));
  assign error = 34'(sample) - 34'(mean);
  assign rounded = 26'((error + 34'sd128) >>> FRACTION_BITS);
  assign limited = rounded > 26'sd32767 ? 16'sd32767 : rounded < -26'sd32768 ? -16'sd32768 : 16'(rounded);

  always_ff @(posedge output_clock or negedge rst_n)
    if (!rst_n) begin
      fill <= '0;
      mean <= '0;
      pcm  <= '0;
    end else if (!frame_valid) begin
      fill <= '0;
    end else if (fill < FIRST_OUTPUT) begin
      fill <= fill + 1'b1;
    end else if (fill == FIRST_OUTPUT) begin
      // the first sample starts the blocker at its own level
      fill <= fill + 1'b1;
      mean <= sample;
      pcm  <= '0;
    end else begin
      mean <= 33'(mean + (error >>> DC_SHIFT));
      pcm  <= limited;
    end

  // pcm_valid, cleared at once by a low en because the frame clock may stop.
  // en rises while frame_valid is still low, so the clear is released with a
  // low d input
  logic clear_n;

  assign clear_n = rst_n & en;

  always_ff @(posedge clk_frame or negedge clear_n)
    if (!clear_n)
      pcm_valid <= 1'b0;
    else
      pcm_valid <= output_edge && fill >= FIRST_OUTPUT;

endmodule
