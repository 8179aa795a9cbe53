module sukcco_logic (
  input  logic               clk_frame,
  input  logic               rst_n,
  input  logic               en,
  input  logic               both,
  input  logic               clk1,
  input  logic               clk2,
  input  logic               clk3,
  input  logic               clk4,
  input  logic               clk5,
  output logic [7:0]         frame_count,
  output logic               frame_valid,
  output logic               pre,
  output logic signed [15:0] pcm,
  output logic               pcm_valid
);

  logic frame_both;

  // both instances keep their hierarchy, so power is reported for each
  (* keep_hierarchy *)
  sukcco_frame frame (
    .clk_frame   (clk_frame),
    .rst_n       (rst_n),
    .en          (en),
    .both        (both),
    .clk1        (clk1),
    .clk2        (clk2),
    .clk3        (clk3),
    .clk4        (clk4),
    .clk5        (clk5),
    .frame_count (frame_count),
    .frame_valid (frame_valid),
    .frame_both  (frame_both),
    .pre         (pre)
  );

  (* keep_hierarchy *)
  sukcco_decimator decimator (
    .clk_frame   (clk_frame),
    .rst_n       (rst_n),
    .en          (en),
    .frame_count (frame_count),
    .frame_valid (frame_valid),
    .frame_both  (frame_both),
    .pcm         (pcm),
    .pcm_valid   (pcm_valid)
  );

endmodule
