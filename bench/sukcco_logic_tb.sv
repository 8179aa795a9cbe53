`timescale 1ns / 1ps

module sukcco_logic_tb;

  localparam realtime FRAME_HALF = 181.818;
  localparam realtime FRAME_PERIOD = 2 * FRAME_HALF;
  localparam realtime VALID_LIMIT = 2.0e6;
  localparam realtime WINDOW = 0.5e6;
  localparam int MAX_EDGES = 50000;
  localparam int SHOWN = 20;

  logic               clk_frame = 1'b0;
  logic               rst_n = 1'b0;
  logic               en = 1'b0;
  logic               both = 1'b1;
  logic [4:0]         phase;
  logic [7:0]         frame_count;
  logic               frame_valid;
  logic               pre;
  logic signed [15:0] pcm;
  logic               pcm_valid;

  sukcco_logic dut (
    .clk_frame   (clk_frame),
    .rst_n       (rst_n),
    .en          (en),
    .both        (both),
    .clk1        (phase[0]),
    .clk2        (phase[1]),
    .clk3        (phase[2]),
    .clk4        (phase[3]),
    .clk5        (phase[4]),
    .frame_count (frame_count),
    .frame_valid (frame_valid),
    .pre         (pre),
    .pcm         (pcm),
    .pcm_valid   (pcm_valid)
  );

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= SHOWN) $display("error at %0.3f ns: %s", $realtime, message);
  endtask

  always #FRAME_HALF clk_frame = ~clk_frame;

  // ring edges of one stream, in ps from its first ring edge
  longint     edge_time[MAX_EDGES];
  int         edge_phase[MAX_EDGES];
  logic       edge_level[MAX_EDGES];
  int         edge_count = 0;
  logic [4:0] start_levels;

  function automatic string canonical(input string kind, input int fields, input int first, input int second,
                                     input int third, input int fourth);
    case (fields)
      2: return $sformatf("%s %0d", kind, first);
      3: return $sformatf("%s %0d %0d", kind, first, second);
      4: return $sformatf("%s %0d %0d %0d", kind, first, second, third);
      default: return $sformatf("%s %0d %0d %0d %0d", kind, first, second, third, fourth);
    endcase
  endfunction

  // any line that is not exactly as the generator writes it fails the run
  task automatic read_stream(input string path, output string trouble);
    string  line;
    string  kind;
    int     file;
    int     fields;
    int     value[4];
    int     index;
    longint now = 0;
    longint first = -1;
    logic   levels_set = 1'b0;
    logic [4:0] levels;

    trouble = "";
    file = $fopen(path, "r");
    if (file == 0) begin
      trouble = "cannot be read";
      return;
    end

    while (trouble == "" && $fgets(line, file) != 0) begin
      if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
      if (line.len() > 0 && line[0] == "#") continue;
      kind = "";
      foreach (value[i]) value[i] = -1;
      fields = $sscanf(line, "%s %d %d %d %d", kind, value[0], value[1], value[2], value[3]);
      if (fields < 2 || value[0] < 0 || line != canonical(kind, fields, value[0], value[1], value[2], value[3]))
        trouble = {"garbled line '", line, "'"};
      else if (kind == "end") break;
      else begin
        now += value[0];
        if (kind == "l" && fields == 3 && !levels_set && value[1] >= 0 && value[1] <= 31) begin
          levels = value[1][4:0];
          start_levels = levels;
          levels_set = 1'b1;
        end else if (kind.len() <= 2 && kind[0] >= "1" && kind[0] <= "5" && fields == 2
                     && (kind.len() == 1 || kind[1] == "-")) begin
          index = kind[0] - "1";
          if (!levels_set) trouble = "a ring edge before the phase levels";
          else if (levels[index] != (kind.len() == 2))
            trouble = {"clk", kind.substr(0, 0), kind.len() == 1 ? " rises while high" : " falls while low"};
          else if (edge_count == MAX_EDGES) trouble = "too many ring edges";
          else begin
            if (first < 0) first = now;
            levels[index] = kind.len() == 1;
            edge_time[edge_count] = now - first;
            edge_phase[edge_count] = index;
            edge_level[edge_count] = levels[index];
            edge_count++;
          end
        end else if (!((kind == "f" && fields == 5) || ((kind == "r" || kind == "e") && fields == 3)))
          trouble = {"garbled line '", line, "'"};
      end
    end
    $fclose(file);

    // the stream repeats, so every phase must end at its starting level
    if (trouble == "" && edge_count < 100) trouble = "fewer than 100 ring edges";
    else if (trouble == "" && levels != start_levels) trouble = "the phases end away from their starting levels";
  endtask

  // the stream's ring edges, repeated with one mean edge spacing between repeats
  longint  repeat_time;
  logic    ring_ready = 1'b0;
  int      ring_edges = 0;

  initial begin
    realtime origin;

    origin = 0.0;
    wait (ring_ready);
    phase = start_levels;
    forever begin
      for (int i = 0; i < edge_count; i++) begin
        #(origin + edge_time[i] / 1000.0 - $realtime);
        phase[edge_phase[i]] = edge_level[i];
        ring_edges++;
      end
      origin += repeat_time / 1000.0;
    end
  end

  // activity window, from the first pcm sample
  logic window_open = 1'b0;
  int   window_frames = 0;
  int   window_samples = 0;
  int   window_rises[5];

  always @(posedge clk_frame)
    if (window_open) begin
      window_frames++;
      if (frame_valid !== 1'b1) fail("frame_valid low in the window");
      if ($isunknown(frame_count) || $isunknown(pcm)) fail("unknown output in the window");
    end

  always @(posedge pcm_valid)
    if (window_open) window_samples++;

  for (genvar i = 0; i < 5; i++) begin : rises
    always @(posedge phase[i])
      if (window_open) window_rises[i]++;
  end

  initial begin
    string   stream;
    string   dump;
    string   summary;
    string   trouble;
    int      file;
    realtime window_start;

    if (!$value$plusargs("stream=%s", stream)) stream = "tests/cases/stream_tone.txt";
    read_stream(stream, trouble);
    if (trouble != "") begin
      fail($sformatf("%s: %s", stream, trouble));
      $display("failures = %0d", failures);
      $finish;
    end
    repeat_time = edge_time[edge_count - 1] + edge_time[edge_count - 1] / (edge_count - 1);
    ring_ready = 1'b1;

    // reset, wake and the decimator's fill
    #(4 * FRAME_PERIOD + 50.0) rst_n = 1'b1;
    #(3 * FRAME_PERIOD) en = 1'b1;
    fork
      wait (pcm_valid === 1'b1);
      #VALID_LIMIT;
    join_any
    disable fork;

    if (pcm_valid !== 1'b1) fail($sformatf("no pcm sample within %0.1f ms of wake", VALID_LIMIT / 1.0e6));
    else begin
      if ($value$plusargs("vcd=%s", dump)) begin
        $dumpfile(dump);
        $dumpvars(0, dut);
      end
      window_start = $realtime;
      window_open = 1'b1;
      // the dump ends with the run, exactly one window after it began
      #WINDOW;
      window_open = 1'b0;
      $display("window from %0.4f ms for %0.4f ms: %0d frames, %0d pcm samples, ring at %0.2f MHz",
               window_start / 1.0e6, WINDOW / 1.0e6, window_frames, window_samples,
               (window_rises[0] + window_rises[1] + window_rises[2] + window_rises[3] + window_rises[4]) / 5.0
               / WINDOW * 1.0e3);
      if (window_samples < WINDOW / FRAME_PERIOD / 172 - 1) fail($sformatf("only %0d pcm samples", window_samples));
      foreach (window_rises[i])
        if (window_rises[i] == 0) fail($sformatf("clk%0d stopped in the window", i + 1));

      // clock periods over the window, for the power analysis
      if ($value$plusargs("summary=%s", summary)) begin
        file = $fopen(summary, "w");
        if (file == 0) fail($sformatf("%s cannot be written", summary));
        else begin
          $fdisplay(file, "window_ns %0.3f", WINDOW);
          $fdisplay(file, "frames %0d", window_frames);
          $fdisplay(file, "samples %0d", window_samples);
          $fdisplay(file, "clock clk_frame %0.6f", WINDOW / window_frames);
          foreach (window_rises[i])
            if (window_rises[i] > 0) $fdisplay(file, "clock clk%0d %0.6f", i + 1, WINDOW / window_rises[i]);
          $fclose(file);
        end
      end
    end
    if (failures > SHOWN) $display("%0d further errors not shown", failures - SHOWN);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
