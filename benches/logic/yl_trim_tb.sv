`timescale 1ns / 1ps

module yl_trim_tb;

  localparam int SETTLE_NS = 5;
  localparam int STEP_NS = 10;
  localparam int GAP_NS = 200;
  localparam int RANDOM_STEPS = 20000;
  localparam int CODES = 32;
  localparam int DRIFTS = 8;
  localparam int FRAMES = CODES * DRIFTS;
  localparam int MAX_EVENTS = 64;

  logic sclk, sdi, sload, rst_n;
  logic sdo;
  logic [2:0] drift;
  logic [4:0] trim;

  yl_trim dut (
    .SCLK(sclk),
    .SDI(sdi),
    .SLOAD(sload),
    .RST_N(rst_n),
    .SDO(sdo),
    .DRIFT(drift),
    .TRIM(trim)
  );

  int failures = 0;

  // reference model: the bits written since reset, newest last
  bit written[$];
  logic [7:0] model_frame;

  function automatic logic [7:0] last_eight();
    logic [7:0] word;
    word = 8'b00000000;
    for (int age = 0; age < 8; age++)
      if (age < written.size()) word[age] = written[written.size() - 1 - age];
    return word;
  endfunction

  function automatic logic model_sdo();
    logic [7:0] word;
    word = last_eight();
    return word[7];
  endfunction

  // the levels before a change are the ones sampled at its edge, so an edge must not move
  // SDI or the other edge with it
  task automatic drive(input logic next_sclk, input logic next_sdi, input logic next_sload,
                       input logic next_rst_n);
    logic sclk_rises, sload_rises;
    sclk_rises = sclk === 1'b0 && next_sclk === 1'b1;
    sload_rises = sload === 1'b0 && next_sload === 1'b1;
    if ((sclk_rises || sload_rises) && (next_sdi !== sdi || next_rst_n !== rst_n))
      $fatal(1, "bench drives an edge together with SDI or RST_N at %0t", $time);
    if (sclk_rises && sload_rises)
      $fatal(1, "bench drives SCLK and SLOAD up together at %0t", $time);
    if (next_rst_n !== 1'b1) begin
      written.delete();
      model_frame = 8'b00000000;
    end else if (rst_n === 1'b1) begin
      if (sclk_rises) begin
        written.push_back(sdi);
        if (written.size() > 8) void'(written.pop_front());
      end
      if (sload_rises) model_frame = last_eight();
    end
    sclk = next_sclk;
    sdi = next_sdi;
    sload = next_sload;
    rst_n = next_rst_n;
  endtask

  task automatic fail(input string where, input string what);
    failures++;
    $display("FAIL %s at %0t: %s", where, $time, what);
  endtask

  task automatic compare(input string where);
    if ({drift, trim} !== model_frame)
      fail(where, $sformatf("DRIFT TRIM %b %b, model %b %b", drift, trim, model_frame[7:5], model_frame[4:0]));
    if (sdo !== model_sdo())
      fail(where, $sformatf("SDO %b, model %b", sdo, model_sdo()));
  endtask

  // trim procedure's pin sequence
  int event_count[FRAMES];
  int event_time[FRAMES][MAX_EVENTS];
  logic [2:0] event_pins[FRAMES][MAX_EVENTS];

  function automatic bit is_level(input int value);
    return value == 0 || value == 1;
  endfunction

  task automatic read_sequences(input string path);
    int file, fields, drift_code, code, time_ns, level_sclk, level_sdi, level_sload, index, line_number;
    // icarus 12 reads a line only into a vector
    logic [8*256:1] text;
    string line, rest;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    line_number = 0;
    while ($fgets(text, file) != 0) begin
      line_number++;
      line = string'(text);
      if (line.len() > 1 && line[0] != "#") begin
        // %d takes x and z as digits, so unknown fields and levels other than 0 and 1 are refused here
        fields = $sscanf(line, "%d %d %d %d %d %d %s", drift_code, code, time_ns, level_sclk, level_sdi,
                         level_sload, rest);
        if (fields != 6 || $isunknown({drift_code, code, time_ns, level_sclk, level_sdi, level_sload}) || time_ns < 0
            || !is_level(level_sclk) || !is_level(level_sdi) || !is_level(level_sload))
          $fatal(1, "%s:%0d: unreadable line", path, line_number);
        if (code < -16 || code > 15) $fatal(1, "%s:%0d: code %0d out of range", path, line_number, code);
        if (drift_code < 0 || drift_code >= DRIFTS)
          $fatal(1, "%s:%0d: drift code %0d out of range", path, line_number, drift_code);
        index = drift_code * CODES + code + 16;
        if (event_count[index] == MAX_EVENTS) $fatal(1, "%s:%0d: too many events", path, line_number);
        if (event_count[index] > 0 && time_ns < event_time[index][event_count[index] - 1] + STEP_NS)
          $fatal(1, "%s:%0d: events closer than %0d ns", path, line_number, STEP_NS);
        event_time[index][event_count[index]] = time_ns;
        event_pins[index][event_count[index]] = {level_sclk[0], level_sdi[0], level_sload[0]};
        event_count[index]++;
      end
    end
    $fclose(file);
    for (index = 0; index < FRAMES; index++)
      if (event_count[index] == 0)
        $fatal(1, "%s: no frame of drift code %0d and code %0d", path, index / CODES, index % CODES - 16);
  endtask

  task automatic replay(input int drift_code, input int code);
    int index = drift_code * CODES + code + 16;
    int start;
    logic [7:0] word = {drift_code[2:0], code[4:0]};
    string where = $sformatf("frame of drift code %0d and code %0d", drift_code, code);
    start = $time;
    for (int step = 0; step < event_count[index]; step++) begin
      #(start + event_time[index][step] - $time);
      drive(event_pins[index][step][2], event_pins[index][step][1], event_pins[index][step][0], 1'b1);
      #SETTLE_NS compare(where);
    end
    #GAP_NS;
    if ({drift, trim} !== word)
      fail(where, $sformatf("DRIFT TRIM %b %b after SLOAD, frame %b", drift, trim, word));

    // read back through SDO, DRIFT[2] first
    where = $sformatf("readback of drift code %0d and code %0d", drift_code, code);
    for (int bit_index = 7; bit_index >= 0; bit_index--) begin
      drive(1'b0, 1'b0, 1'b0, 1'b1);
      #50 compare(where);
      if (sdo !== word[bit_index])
        fail(where, $sformatf("SDO %b for frame bit %0d, frame %b", sdo, bit_index, word));
      drive(1'b1, 1'b0, 1'b0, 1'b1);
      #50 compare(where);
    end
    drive(1'b0, 1'b0, 1'b0, 1'b1);
    #50 compare(where);
    if ({drift, trim} !== word)
      fail(where, $sformatf("DRIFT TRIM %b %b after readback, frame %b", drift, trim, word));
    #GAP_NS;
  endtask

  // random pins, one change a step, with resets in between
  task automatic random_run(input int steps);
    int seed = 20261;
    int roll, cycles = 0, resets = 0;
    logic next_sclk, next_sdi, next_sload, next_rst_n;
    for (int step = 0; step < steps; step++) begin
      {next_sclk, next_sdi, next_sload, next_rst_n} = {sclk, sdi, sload, rst_n};
      roll = $unsigned($random(seed)) % 1000;
      if (rst_n && roll < 15) begin
        next_rst_n = 1'b0;
        resets++;
      end else if (!rst_n && roll < 300) next_rst_n = 1'b1;
      else if (roll < 450) next_sclk = !sclk;
      else if (roll < 700) next_sdi = !sdi;
      else if (roll < 900) next_sload = !sload;
      if (next_sclk && !sclk && next_rst_n && rst_n) cycles++;
      drive(next_sclk, next_sdi, next_sload, next_rst_n);
      #SETTLE_NS compare($sformatf("random step %0d", step));
      #(STEP_NS - SETTLE_NS);
    end
    $display("random run: %0d steps, %0d SCLK cycles out of reset, %0d resets", steps, cycles, resets);
  endtask

  initial begin
    string path;
    $timeformat(-9, 0, " ns", 0);
    if (!$value$plusargs("sequences=%s", path)) $fatal(1, "no +sequences=FILE");
    read_sequences(path);

    sclk = 1'b0;
    sdi = 1'b0;
    sload = 1'b0;
    rst_n = 1'b1;
    #STEP_NS drive(1'b0, 1'b0, 1'b0, 1'b0);
    #STEP_NS compare("reset");
    drive(1'b0, 1'b0, 1'b0, 1'b1);
    #STEP_NS compare("reset release");

    for (int drift_code = 0; drift_code < DRIFTS; drift_code++)
      for (int code = -16; code <= 15; code++) replay(drift_code, code);
    $display("replay: %0d frames written and read back", FRAMES);

    // a drift frame, then a trim frame without a reset between them: the second frame replaces
    // the first whole, its DRIFT = 000 included, and reads back
    replay(5, 0);
    replay(0, -7);
    replay(6, 0);
    replay(6, 9);
    $display("frame pairs: 2 written and read back");

    random_run(RANDOM_STEPS);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
