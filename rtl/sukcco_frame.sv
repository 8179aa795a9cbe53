module sukcco_frame (
  input  logic       clk_frame,
  input  logic       rst_n,
  input  logic       en,
  input  logic       clk1,
  input  logic       clk2,
  input  logic       clk3,
  input  logic       clk4,
  input  logic       clk5,
  output logic [7:0] frame_count,
  output logic       frame_valid,
  output logic       pre
);

  localparam int PHASES = 5;
  localparam int WIDTH = 5;

  // frame_valid rises on the 32nd frame clock edge after wake. that count
  // then covers the frame from edge 29 to edge 30, and edge 29 comes at least
  // 28 periods (10.2 us at 2.75 MHz) after en and rst_n are both high
  localparam logic [4:0] SETTLE_EDGES = 5'd29;

  function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] gray);
    for (int i = 0; i < WIDTH; i++)
      gray_to_binary[i] = ^(gray >> i);
  endfunction

  // phase counters
  logic [PHASES-1:0]            phase_clocks;
  logic [PHASES-1:0][WIDTH-1:0] gray;

  assign phase_clocks = {clk5, clk4, clk3, clk2, clk1};

  for (genvar phase = 0; phase < PHASES; phase++) begin : counters
    sukcco_gray_counter #(.WIDTH(WIDTH)) counter (
      .clk   (phase_clocks[phase]),
      .rst_n (rst_n),
      .count (gray[phase])
    );
  end

  // gray count synchronisers
  logic [PHASES-1:0][WIDTH-1:0] gray_meta;
  logic [PHASES-1:0][WIDTH-1:0] gray_sync;

  always_ff @(posedge clk_frame or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end

  // differences and sum
  logic [PHASES-1:0][WIDTH-1:0] sample;
  logic [PHASES-1:0][WIDTH-1:0] previous;
  logic [PHASES-1:0][WIDTH-1:0] difference;
  logic [7:0]                   total;

  always_comb begin
    total = '0;
    for (int i = 0; i < PHASES; i++) begin
      sample[i]     = gray_to_binary(gray_sync[i]);
      difference[i] = sample[i] - previous[i];
      total         = total + {3'b000, difference[i]};
    end
  end

  always_ff @(posedge clk_frame or negedge rst_n)
    if (!rst_n) begin
      previous    <= '0;
      frame_count <= '0;
    end else begin
      previous    <= sample;
      frame_count <= total;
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
    end else if (settle == SETTLE_EDGES) begin
      frame_valid <= 1'b1;
    end else begin
      settle <= settle + 1'b1;
    end

endmodule
