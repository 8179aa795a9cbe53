`timescale 1ns / 1ps

module sukcco_decimator_tb;

  // a frame line sets frame_count with the clock low, raises the clock a
  // quarter period later and lowers it at three quarters. control, valid and
  // mode lines act at once and take SETTLE. outputs are checked before each
  // line that is not an expectation, so every check follows its edge or
  // event by SETTLE or more
  localparam realtime FRAME_PERIOD = 363.636;
  localparam realtime SETTLE = 1.0;
  localparam int SHOWN = 20;

  logic               clk_frame = 1'b0;
  logic               rst_n;
  logic               en;
  logic [7:0]         frame_count = '0;
  logic               frame_valid = 1'b0;
  logic               frame_both = 1'b0;
  logic signed [15:0] pcm;
  logic               pcm_valid;

  sukcco_decimator dut (
    .clk_frame   (clk_frame),
    .rst_n       (rst_n),
    .en          (en),
    .frame_count (frame_count),
    .frame_valid (frame_valid),
    .frame_both  (frame_both),
    .pcm         (pcm),
    .pcm_valid   (pcm_valid)
  );

  int failures = 0;
  int unknown_outputs = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= SHOWN) $display("error at %0.3f ns: %s", $realtime, message);
  endtask

  string case_dir;
  string case_names[9] = '{"tone_tt", "tone_slow", "tone_fast", "silence", "step", "both_change", "en_stopped",
                           "reset_middle", "largest"};

  // any line that is not exactly as the generator writes it ends the case as a failure
  task automatic replay(input string name);
    string path;
    string line;
    string kind;
    string trouble = "";
    int    file;
    int    fields;
    int    value[2];
    int    line_number = 0;
    int    frames = 0;
    int    samples = 0;
    int    mismatches = 0;
    int    failures_before;
    int    expected_pcm = 0;
    int    expected_valid = 0;
    logic  pending = 1'b0;
    logic  after_edge = 1'b0;
    logic  ended = 1'b0;

    path = {case_dir, "/frames_", name, ".txt"};
    file = $fopen(path, "r");
    if (file == 0) begin
      fail($sformatf("case %s: %s cannot be read", name, path));
      return;
    end

    // every case starts from reset with the frame clock low. rst_n has no
    // initial value, so the first case's reset is a real edge
    rst_n = 1'b0;
    en = 1'b0;
    frame_valid = 1'b0;
    frame_both = 1'b0;
    frame_count = '0;
    #(FRAME_PERIOD);
    pending = 1'b1;
    failures_before = failures;

    while (trouble == "" && $fgets(line, file) != 0) begin
      line_number++;
      if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
      if (line.len() > 0 && line[0] == "#") continue;
      kind = "";
      value[0] = -1;
      value[1] = -1;
      if (line.len() > 0 && line[0] >= "0" && line[0] <= "9") begin
        kind = "f";
        fields = $sscanf(line, "%d", value[0]) + 1;
        if (line != $sformatf("%0d", value[0])) trouble = "garbled";
      end else begin
        fields = $sscanf(line, "%s %d %d", kind, value[0], value[1]);
        if (!(fields == 2 && line == $sformatf("%s %0d", kind, value[0]))
            && !(fields == 3 && line == $sformatf("%s %0d %0d", kind, value[0], value[1])))
          trouble = "garbled";
      end

      if (trouble != "") break;
      if (ended) begin
        trouble = "a line after the last";
        break;
      end

      if (kind == "=" && fields == 3 && pending && value[0] >= -32768 && value[0] <= 32767
          && value[1] >= 0 && value[1] <= 1) begin
        expected_pcm = value[0];
        expected_valid = value[1];
        continue;
      end else if (kind == "=") begin
        trouble = pending ? "garbled" : "an expectation that follows no edge or event";
        break;
      end

      // check the outputs of the edge or event before
      if (pending) begin
        if ($isunknown(pcm) || $isunknown(pcm_valid)) unknown_outputs++;
        if (pcm !== 16'(expected_pcm) || pcm_valid !== expected_valid[0]) begin
          mismatches++;
          fail($sformatf("case %s, line %0d, frame %0d: pcm %0d and pcm_valid %b, expected %0d and %0d", name,
                         line_number, frames, pcm, pcm_valid, expected_pcm, expected_valid));
        end
        if (after_edge && pcm_valid === 1'b1 && expected_valid == 1) samples++;
        pending = 1'b0;
        after_edge = 1'b0;
      end

      if (kind == "f" && fields == 2 && value[0] >= 0 && value[0] <= 255) begin
        frame_count = value[0][7:0];
        #(FRAME_PERIOD / 4) clk_frame = 1'b1;
        #(FRAME_PERIOD / 2) clk_frame = 1'b0;
        #(FRAME_PERIOD / 4);
        frames++;
        pending = 1'b1;
        after_edge = 1'b1;
      end else if (kind == "c" && fields == 3 && value[0] >= 0 && value[0] <= 1 && value[1] >= 0
                   && value[1] <= 1) begin
        rst_n = value[0][0];
        en = value[1][0];
        #SETTLE pending = 1'b1;
      end else if ((kind == "v" || kind == "b") && fields == 2 && value[0] >= 0 && value[0] <= 1) begin
        if (kind == "v") frame_valid = value[0][0];
        else frame_both = value[0][0];
        #SETTLE pending = 1'b1;
      end else if (kind == "s" && fields == 2 && value[0] >= 1 && value[0] <= 100000) begin
        #(value[0] * FRAME_PERIOD) pending = 1'b1;
      end else if (kind == "end" && fields == 3) begin
        if (value[0] != frames || value[1] != samples)
          trouble = $sformatf("the last line does not match %0d frames and %0d samples", frames, samples);
        ended = 1'b1;
      end else
        trouble = "garbled";
    end
    $fclose(file);

    if (trouble != "") fail($sformatf("case %s, line %0d: %s", name, line_number, trouble));
    else if (!ended) fail($sformatf("case %s: the file ends before its last line", name));
    $display("case %s: %0d frames and %0d samples replayed, %0d mismatches, %0d failures", name, frames, samples,
             mismatches, failures - failures_before);
  endtask

  initial begin
    if (!$value$plusargs("cases=%s", case_dir)) case_dir = "tests/cases";
    foreach (case_names[i]) replay(case_names[i]);
    if (failures > SHOWN) $display("%0d further errors not shown", failures - SHOWN);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
