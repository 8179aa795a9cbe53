`timescale 1ns / 100fs

module sukcco_frame_tb;

  // stimulus changes on whole picoseconds, phase edges on half picoseconds and
  // checks 0.2 ps after an event, so no phase edge ever meets a frame edge and
  // no check races the logic it looks at. replayed cases have every event on a
  // whole picosecond and at least 2 ps from a frame edge
  localparam realtime FRAME_HALF = 181.818;
  localparam realtime FRAME_PERIOD = 2 * FRAME_HALF;
  localparam realtime SETTLE_TIME = 4300.0;
  localparam realtime SETTLE_STEP = 0.0002;
  localparam int VALID_EDGES = 16;
  localparam int MODE_CLEAR_EDGES = 3;
  localparam int MIN_COMPARED = 300;
  localparam int MIN_COMPARED_RISING = 40;
  localparam int SHOWN = 20;

  logic       clk_frame;
  logic       rst_n;
  logic       en;
  logic       both;
  logic [4:0] phase;
  logic [7:0] frame_count;
  logic       frame_valid;
  logic       frame_both;
  logic       pre;

  sukcco_frame dut (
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
    .frame_both  (frame_both),
    .pre         (pre)
  );

  int failures = 0;
  int unknown_outputs = 0;
  int compared = 0;
  int compared_rising = 0;
  int pulses = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= SHOWN) $display("error at %0.4f ns: %s", $realtime, message);
  endtask

  // frame clock, free running or replayed from a case
  logic frame_run = 1'b1;
  logic replaying = 1'b0;

  initial begin
    clk_frame = 1'b0;
    forever begin
      wait (frame_run && !replaying);
      #FRAME_HALF clk_frame = 1'b1;
      #FRAME_HALF clk_frame = 1'b0;
    end
  end

  // phase clocks, stopped with en like the ring
  logic    ring_alive = 1'b1;
  realtime phase_high[5];
  realtime phase_low[5];
  realtime phase_offset[5];
  int      edges[5];
  int      falls[5];

  wire ring_on = en & ring_alive;

  task automatic set_phase(input int index, input realtime high, input realtime low,
                           input realtime offset);
    phase_high[index] = high;
    phase_low[index] = low;
    phase_offset[index] = offset + 0.0005;
  endtask

  for (genvar i = 0; i < 5; i++) begin : phases
    initial begin
      phase[i] = 1'b0;
      edges[i] = 0;
      falls[i] = 0;
      forever begin
        wait (ring_on === 1'b1);
        #(phase_offset[i]);
        while (ring_on === 1'b1) begin
          phase[i] = 1'b1;
          edges[i]++;
          #(phase_high[i]) phase[i] = 1'b0;
          falls[i]++;
          #(phase_low[i]);
        end
      end
    end
  end

  // unequal rates and duty cycles, clk2 and clk3 edges together, clk1 near 40 MHz
  task automatic ring_unequal;
    set_phase(0, 12.3, 12.8, 3.0);
    set_phase(1, 33.3, 33.4, 7.1);
    set_phase(2, 33.3, 33.4, 7.1);
    set_phase(3, 14.1, 27.7, 11.0);
    set_phase(4, 59.0, 59.3, 11.0);
  endtask

  // one rate as in the ring, rising edges in pairs
  task automatic ring_typical;
    set_phase(0, 32.8, 33.2, 2.0);
    set_phase(1, 32.8, 33.2, 2.0);
    set_phase(2, 32.8, 33.2, 28.4);
    set_phase(3, 32.8, 33.2, 28.4);
    set_phase(4, 32.8, 33.2, 54.8);
  endtask

  // all at 40 MHz, the largest frame count
  task automatic ring_fastest;
    set_phase(0, 12.4, 12.6, 1.0);
    set_phase(1, 12.4, 12.6, 1.0);
    set_phase(2, 12.4, 12.6, 6.0);
    set_phase(3, 12.4, 12.6, 6.0);
    set_phase(4, 12.4, 12.6, 11.0);
  endtask

  // wake tracking
  logic    awake = 1'b0;
  realtime wake_time = 0.0;
  int      wake_edges = 0;

  always @(en or rst_n) begin
    if (en === 1'b1 && rst_n === 1'b1 && !awake) begin
      awake = 1'b1;
      wake_time = $realtime;
      wake_edges = 0;
      fork
        #SETTLE_STEP if (pre !== 1'b1) fail("pre not raised on wake");
      join_none
    end else if (!(en === 1'b1 && rst_n === 1'b1) && awake) begin
      awake = 1'b0;
      fork
        #SETTLE_STEP check_asleep();
      join_none
    end
  end

  task automatic check_known;
    if ($isunknown(frame_count)) unknown_outputs++;
    if ($isunknown(frame_valid)) unknown_outputs++;
    if ($isunknown(frame_both)) unknown_outputs++;
    if ($isunknown(pre)) unknown_outputs++;
  endtask

  task automatic check_asleep;
    if (!(en === 1'b1 && rst_n === 1'b1)) begin
      if (frame_valid !== 1'b0) fail("frame_valid high while asleep");
      if (pre !== 1'b0) fail("pre high while asleep");
    end
  endtask

  // mode tracking. the logic counts the falling edges of the frame that
  // follows the frame edge after the one that sampled both high, and rst_n
  // clears its mode to rising edges alone
  int   mode_edges = 0;
  logic mode_sampled[5];

  always @(both) mode_edges = 0;

  initial foreach (mode_sampled[k]) mode_sampled[k] = 1'b0;

  always @(negedge rst_n) begin
    mode_edges = 0;
    foreach (mode_sampled[k]) mode_sampled[k] = 1'b0;
  end

  // reference samples at the frame edges
  int      sample[4][5];
  int      fall_sample[4][5];
  realtime edge_time[4];

  function automatic string counted_edges(input logic mode);
    return mode ? "both edges" : "rising edges";
  endfunction

  function automatic int expected_count;
    int sum = 0;
    for (int i = 0; i < 5; i++) begin
      sum += sample[2][i] - sample[3][i];
      if (mode_sampled[4]) sum += fall_sample[2][i] - fall_sample[3][i];
    end
    return sum;
  endfunction

  always @(posedge clk_frame) begin
    for (int k = 3; k > 0; k--) begin
      for (int i = 0; i < 5; i++) begin
        sample[k][i] = sample[k-1][i];
        fall_sample[k][i] = fall_sample[k-1][i];
      end
      edge_time[k] = edge_time[k-1];
    end
    for (int i = 0; i < 5; i++) begin
      sample[0][i] = edges[i];
      fall_sample[0][i] = falls[i];
    end
    edge_time[0] = $realtime;
    for (int k = 4; k > 0; k--)
      mode_sampled[k] = mode_sampled[k-1];
    mode_sampled[0] = rst_n === 1'b1 && both === 1'b1;
    if (awake) wake_edges++;
    if (rst_n === 1'b1 && mode_edges < VALID_EDGES) mode_edges++;
    #SETTLE_STEP check_frame();
  end

  task automatic check_frame;
    check_known();
    check_asleep();
    if (awake) begin
      if (wake_edges < 2 && pre !== 1'b1) fail("pre dropped early");
      if (wake_edges >= 2 && pre !== 1'b0) fail("pre held late");
      if (wake_edges >= VALID_EDGES && mode_edges >= VALID_EDGES && frame_valid !== 1'b1)
        fail("frame_valid late");
      if (frame_valid === 1'b1) begin
        if (edge_time[3] < wake_time + SETTLE_TIME)
          fail("frame_valid before the ring settled");
        if (mode_edges >= MODE_CLEAR_EDGES && mode_edges < VALID_EDGES)
          fail($sformatf("frame_valid high %0d frame edges after both changed", mode_edges));
        if (frame_count !== expected_count())
          fail($sformatf("frame_count %0d, expected %0d with %s", frame_count, expected_count(),
                         counted_edges(mode_sampled[4])));
        if (frame_both !== mode_sampled[4])
          fail($sformatf("frame_both %b with frame_count summed with %s", frame_both,
                         counted_edges(mode_sampled[4])));
        compared++;
        if (!mode_sampled[4]) compared_rising++;
      end
    end
  endtask

  // pre pulse length
  realtime pre_rise;
  logic    pre_timed = 1'b0;

  always @(posedge pre) begin
    pre_rise = $realtime;
    pre_timed = frame_run;
    pulses++;
  end

  always @(negedge frame_run) pre_timed = 1'b0;

  always @(negedge pre)
    if (en === 1'b1 && rst_n === 1'b1 && pre_timed) begin
      if ($realtime - pre_rise < FRAME_PERIOD - 0.001 || $realtime - pre_rise > 2 * FRAME_PERIOD + 0.001)
        fail($sformatf("pre lasted %0.3f ns", $realtime - pre_rise));
    end

  // slow poll, for stopped clocks
  initial begin
    #SETTLE_STEP;
    forever begin
      check_known();
      check_asleep();
      #50;
    end
  end

  // case streams from model/streams.py, replayed with their own times in each mode
  localparam realtime CASE_GAP = 200.0;

  string case_dir;
  string case_names[6] = '{"rest", "step", "tone", "wake", "en_short", "fast"};

  // the logic uses the frame clock's rising edge only, so every replayed frame
  // pulse has one width
  always @(posedge clk_frame)
    if (replaying) clk_frame <= #FRAME_HALF 1'b0;

  function automatic string canonical(input string kind, input int fields, input int first, input int second,
                                     input int third, input int fourth);
    case (fields)
      2: return $sformatf("%s %0d", kind, first);
      3: return $sformatf("%s %0d %0d", kind, first, second);
      4: return $sformatf("%s %0d %0d %0d", kind, first, second, third);
      default: return $sformatf("%s %0d %0d %0d %0d", kind, first, second, third, fourth);
    endcase
  endfunction

  // any line that is not exactly as the generator writes it ends the case as a failure
  task automatic replay(input string name, input logic mode);
    string   path;
    string   mode_name;
    string   digit;
    string   line;
    string   kind;
    string   trouble = "";
    int      file;
    int      fields;
    int      value[4];
    int      line_number = 0;
    int      frames = 0;
    int      ring_edges = 0;
    int      mismatches = 0;
    int      failures_before;
    int      pulses_before;
    int      index;
    longint  now = 0;
    realtime origin;
    logic    levels_set = 1'b0;
    logic    ended = 1'b0;

    mode_name = counted_edges(mode);
    path = {case_dir, "/stream_", name, ".txt"};
    file = $fopen(path, "r");
    if (file == 0) begin
      fail($sformatf("case %s, %s: %s cannot be read", name, mode_name, path));
      return;
    end

    // start on a whole nanosecond, clear of the checks that follow the last frame edge
    #($ceil($realtime + CASE_GAP) - $realtime);
    en = 1'b0;
    rst_n = 1'b0;
    both = mode;
    #CASE_GAP;
    origin = $realtime;
    failures_before = failures;
    pulses_before = pulses;

    while (trouble == "" && $fgets(line, file) != 0) begin
      line_number++;
      if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
      if (line.len() > 0 && line[0] == "#") continue;
      kind = "";
      foreach (value[i]) value[i] = -1;
      fields = $sscanf(line, "%s %d %d %d %d", kind, value[0], value[1], value[2], value[3]);

      if (ended)
        trouble = "a line after the last";
      else if (line != canonical(kind, fields, value[0], value[1], value[2], value[3]) || value[0] < 0)
        trouble = "garbled";
      else if ((kind == "l") == levels_set)
        trouble = levels_set ? "a second line of phase levels" : "no phase levels before the first event";
      else if (kind == "end" && fields == 5) begin
        if (value[0] != frames || value[1] != ring_edges || value[2] != pulses - pulses_before || value[3] != now)
          trouble = $sformatf("the last line does not match %0d frames, %0d edges, %0d pre pulses in %0d ps",
                              frames, ring_edges, pulses - pulses_before, now);
        ended = 1'b1;
      end else begin
        now += value[0];
        if (origin + now / 1000.0 < $realtime)
          trouble = "an event too close to a frame edge";
        else begin
          #(origin + now / 1000.0 - $realtime);
          digit = kind.substr(0, 0);
          index = digit.atoi() - 1;
          if (kind == "l" && fields == 3 && value[1] <= 31 && rst_n === 1'b0) begin
            phase = value[1][4:0];
            levels_set = 1'b1;
          end else if ((kind == "r" || kind == "e") && fields == 3 && value[1] <= 1) begin
            if (kind == "r") rst_n = value[1][0];
            else en = value[1][0];
          end else if (kind.len() == 1 && kind >= "1" && kind <= "5" && fields == 2) begin
            if (phase[index] !== 1'b0) trouble = "a phase rises while it is still high";
            phase[index] = 1'b1;
            edges[index]++;
            ring_edges++;
          end else if (kind.len() == 2 && kind[1] == "-" && kind[0] >= "1" && kind[0] <= "5" && fields == 2) begin
            if (phase[index] !== 1'b1) trouble = "a phase falls while it is still low";
            phase[index] = 1'b0;
            falls[index]++;
            ring_edges++;
          end else if (kind == "f" && fields == 5 && value[1] <= 255 && value[2] <= 255 && value[3] <= 1) begin
            if (clk_frame !== 1'b0) trouble = "a frame edge while the frame clock is high";
            clk_frame = 1'b1;
            frames++;
            #SETTLE_STEP;
            if (frame_count !== value[mode ? 1 : 2] || frame_valid !== value[3][0]
                || (frame_valid === 1'b1 && frame_both !== mode)) begin
              mismatches++;
              fail($sformatf({"case %s, %s, frame %0d: frame_count %0d, frame_valid %b and frame_both %b, ",
                              "expected %0d, %0d and %b"}, name, mode_name, frames, frame_count, frame_valid,
                             frame_both, value[mode ? 1 : 2], value[3], mode));
            end
          end else
            trouble = "garbled";
        end
      end
    end
    $fclose(file);

    if (trouble != "") fail($sformatf("case %s, line %0d, %s: %s", name, line_number, mode_name, trouble));
    else if (!ended) fail($sformatf("case %s, %s: the file ends before its last line", name, mode_name));
    $display("case %s: %s, %0d frames and %0d ring edges replayed, %0d mismatches, %0d failures", name, mode_name,
             frames, ring_edges, mismatches, failures - failures_before);
  endtask

  task automatic after_edges(input int count, input realtime delay);
    repeat (count) @(posedge clk_frame);
    #delay;
  endtask

  initial begin
    rst_n = 1'b0;
    en = 1'b0;
    both = 1'b1;
    ring_unequal();

    // reset, enable and a long run
    after_edges(4, 50.0);
    rst_n = 1'b1;
    after_edges(3, 77.0);
    en = 1'b1;
    after_edges(300, 120.0);

    // en low for less than a frame
    en = 1'b0;
    #150 en = 1'b1;
    after_edges(50, 30.0);

    // en raised 1 ps before and 1 ps after a frame edge
    en = 1'b0;
    after_edges(3, FRAME_PERIOD - 0.001);
    en = 1'b1;
    after_edges(45, 60.0);
    en = 1'b0;
    after_edges(3, 0.001);
    en = 1'b1;
    after_edges(45, 90.0);

    // frame clock stopped through power-down, en raised before it restarts
    frame_run = 1'b0;
    #1000 en = 1'b0;
    #5000 ring_typical();
    #3000 en = 1'b1;
    #2000 frame_run = 1'b1;
    after_edges(50, 10.0);

    // rst_n held low with the ring running
    en = 1'b0;
    after_edges(2, 40.0);
    ring_fastest();
    en = 1'b1;
    after_edges(40, 25.0);
    rst_n = 1'b0;
    after_edges(10, 33.0);
    rst_n = 1'b1;
    after_edges(60, 45.0);

    // en high with a stalled ring
    en = 1'b0;
    ring_alive = 1'b0;
    after_edges(2, 70.0);
    en = 1'b1;
    after_edges(45, 20.0);

    // wake again and run
    en = 1'b0;
    ring_alive = 1'b1;
    ring_unequal();
    after_edges(2, 15.0);
    en = 1'b1;
    after_edges(60, 25.0);

    // both changed 1 ps before a frame edge, 1 ps after one and halfway
    // between two, each time for long enough that frame_valid returns
    after_edges(10, FRAME_PERIOD - 0.001);
    both = 1'b0;
    after_edges(45, 0.001);
    both = 1'b1;
    after_edges(45, FRAME_HALF);
    both = 1'b0;
    after_edges(45, 110.0);

    // both high for a single frame
    both = 1'b1;
    after_edges(1, 110.0);
    both = 1'b0;
    after_edges(50, 60.0);

    // both changed while en is low, with the frame clock running and stopped
    en = 1'b0;
    after_edges(3, 40.0);
    both = 1'b1;
    after_edges(3, 40.0);
    en = 1'b1;
    after_edges(45, 20.0);
    frame_run = 1'b0;
    #500 en = 1'b0;
    #2000 both = 1'b0;
    #2000 en = 1'b1;
    #1000 frame_run = 1'b1;
    after_edges(50, 35.0);

    // both and en raised 50 ps apart
    en = 1'b0;
    after_edges(3, 100.0);
    both = 1'b1;
    #0.05 en = 1'b1;
    after_edges(45, 20.0);

    if (compared < MIN_COMPARED) fail($sformatf("only %0d frames compared", compared));
    if (compared_rising < MIN_COMPARED_RISING)
      fail($sformatf("only %0d frames compared with rising edges alone", compared_rising));
    if (pulses != 12) fail($sformatf("%0d pre pulses, expected 12", pulses));

    // cases from the model, each from reset, after the free clocks finish their last cycle
    en = 1'b0;
    ring_alive = 1'b0;
    replaying = 1'b1;
    #(FRAME_PERIOD + 1.0);
    if (!$value$plusargs("cases=%s", case_dir)) case_dir = "tests/cases";
    foreach (case_names[i]) begin
      replay(case_names[i], 1'b1);
      replay(case_names[i], 1'b0);
    end

    if (failures > SHOWN) $display("%0d further errors not shown", failures - SHOWN);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
