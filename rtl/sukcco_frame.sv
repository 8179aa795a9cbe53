module sukcco_frame (
  input  logic       clk_frame,
  input  logic       rst_n,
  input  logic       en,
  input  logic       both,
  input  logic       clk1,
  input  logic       clk2,
  input  logic       clk3,
  input  logic       clk4,
  input  logic       clk5,
  output logic [7:0] frame_count,
  output logic       frame_valid,
  output logic       frame_both,
  output logic       pre
);

  localparam int PHASES = 5;
  localparam int WIDTH = 5;

  // frame_valid rises on the 16th frame clock edge after wake. that count
  // then covers the frame from edge 13 to edge 14, and edge 13 comes at least
  // 12 periods (4.4 us at 2.75 MHz) after en and rst_n are both high
  localparam logic [4:0] SETTLE_EDGES = 5'd13;

  function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] gray);
    for (int i = 0; i < WIDTH; i++)
      gray_to_binary[i] = ^(gray >> i);
  endfunction

  // mode synchroniser. both_sync holds or runs the falling-edge counters, and
  // the sum takes the mode two frame edges later, with the first frame that
  // was counted in it. reset holds the falling-edge counters until both has
  // passed the synchroniser
  logic both_meta;
  logic both_sync;
  logic both_sampled;
  logic both_summed;
  logic mode_change;

  always_ff @(posedge clk_frame or negedge rst_n)
    if (!rst_n) begin
      both_meta    <= 1'b0;
      both_sync    <= 1'b0;
      both_sampled <= 1'b0;
      both_summed  <= 1'b0;
    end else begin
      both_meta    <= both;
      both_sync    <= both_meta;
      both_sampled <= both_sync;
      both_summed  <= both_sampled;
    end

  assign mode_change = both_sync ^ both_sampled;

  // phase counters, rising edges then falling edges
  logic [PHASES-1:0]              phase_clocks;
  logic [PHASES-1:0]              phase_falls;
  logic [2*PHASES-1:0][WIDTH-1:0] gray;

  assign phase_clocks = {clk5, clk4, clk3, clk2, clk1};
  assign phase_falls  = ~phase_clocks;

  for (genvar phase = 0; phase < PHASES; phase++) begin : counters
    sukcco_gray_counter #(.WIDTH(WIDTH)) rising (
      .clk    (phase_clocks[phase]),
      .rst_n  (rst_n),
      .enable (1'b1),
      .count  (gray[phase])
    );

    sukcco_gray_counter #(.WIDTH(WIDTH)) falling (
      .clk    (phase_falls[phase]),
      .rst_n  (rst_n),
      .enable (both_sync),
      .count  (gray[PHASES + phase])
    );
  end

  // gray count synchronisers
  logic [2*PHASES-1:0][WIDTH-1:0] gray_meta;
  logic [2*PHASES-1:0][WIDTH-1:0] gray_sync;

  always_ff @(posedge clk_frame or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end

  // differences and sum. frame_both is the mode in which frame_count was
  // summed, so it takes both_summed at the edge that loads frame_count
  logic [2*PHASES-1:0][WIDTH-1:0] sample;
  logic [2*PHASES-1:0][WIDTH-1:0] previous;
  logic [2*PHASES-1:0][WIDTH-1:0] difference;
  logic [7:0]                     total;

  always_comb begin
    total = '0;
    for (int i = 0; i < 2 * PHASES; i++) begin
      sample[i]     = gray_to_binary(gray_sync[i]);
      difference[i] = sample[i] - previous[i];
      if (i < PHASES || both_summed)
        total = total + {3'b000, difference[i]};
    end
  end

  always_ff @(posedge clk_frame or negedge rst_n)
    if (!rst_n) begin
      previous    <= '0;
      frame_count <= '0;
      frame_both  <= 1'b0;
    end else begin
      previous    <= sample;
      frame_count <= total;
      frame_both  <= both_summed;
    end

  // wake synchroniser and pre-charge pulse
  logic awake;
  logic wake_meta;
  logic running;

  assign awake = en & rst_n;

  always_ff @(posedge clk_frame or negedge awake)
    if (!awake) begin
      wake_meta <= 1'b0;
      running   <= 1'b0;
    end else begin
      wake_meta <= 1'b1;
      running   <= wake_meta;
    end

  assign pre = awake & ~running;

  // settling wait
  logic [4:0] settle;

  always_ff @(posedge clk_frame or negedge running)
    if (!running) begin
      settle      <= '0;
      frame_valid <= 1'b0;
    end else if (mode_change) begin
      // the hold moved one edge earlier, so the wait restarts as if a wake
      // had come then, and frame_valid rises on the 16th frame clock edge
      // after both changes, as after a wake
      settle      <= 5'd1;
      frame_valid <= 1'b0;
    end else if (settle == SETTLE_EDGES) begin
      frame_valid <= 1'b1;
    end else begin
      settle <= settle + 1'b1;
    end

endmodule
