// Control logic testbench around the real-number model
`timescale 1ns/1fs

module dipsha_ctl_tb;

  logic ck = 1'b0;
  logic rst_n;
  logic trim_x;
  logic trim_y;
  wire  rst_sync_n, trim_x_q, trim_y_q, ready;
  logic chy;
  real  vout, tsample;
  int   sample;

  dipsha_ctl ctl (.ck, .rst_n, .trim_x, .trim_y, .rst_sync_n, .trim_x_q, .trim_y_q, .ready);

  dipsha_model model (.ck, .rst_n(rst_sync_n), .trim_x(trim_x_q), .trim_y(trim_y_q), .chy, .vout,
                      .tsample, .sample);

  // model parameters that the checks use, in s
  real tck, trelease, skew_x, skew_y, step_x, step_y;
  real period;

  int  failures = 0;
  int  rises = 0;
  real rise_time = 0.0;
  int  release_rise = -1;
  int  sync_rise = -1;
  int  ready_rise = -1;
  int  falls_after_sync = 0;
  bit  taken_x, taken_y;
  bit  toggling = 1'b0;
  real first_offset [$];

  task automatic fail(string message);
    failures++;
    $display("ctl_tb: FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  // Read the keys that the checks need from the model's parameter file
  task automatic read_parameters();
    string path, line, name;
    int file, found;
    real value;
    bit [5:0] seen = '0;
    if (!$value$plusargs("dipsha_params=%s", path))
      $fatal(1, "ctl_tb: +dipsha_params=FILE is missing");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "ctl_tb: cannot read %s", path);
    while ($fgets(line, file) > 0) begin
      found = $sscanf(line, "%s %f", name, value);
      if (found != 2)
        continue;
      if (name == "tck") begin
        tck = value;
        seen[0] = 1'b1;
      end else if (name == "trelease") begin
        trelease = value;
        seen[1] = 1'b1;
      end else if (name == "skew_x") begin
        skew_x = value;
        seen[2] = 1'b1;
      end else if (name == "skew_y") begin
        skew_y = value;
        seen[3] = 1'b1;
      end else if (name == "trim_step_x") begin
        step_x = value;
        seen[4] = 1'b1;
      end else if (name == "trim_step_y") begin
        step_y = value;
        seen[5] = 1'b1;
      end
    end
    $fclose(file);
    if (seen != '1)
      $fatal(1, "ctl_tb: %s lacks tck, trelease, skew_x, skew_y, trim_step_x or trim_step_y", path);
    period = tck * 1.0e9;
  endtask

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Drive ck with edges at their 50 ps midpoints
  initial begin
    read_parameters();
    for (int n = 0; ; n++) begin
      #(n * period + 0.05 - $realtime) ck = 1'b1;
      #((n + 0.5) * period + 0.05 - $realtime) ck = 1'b0;
    end
  end

  // Record the ck rise at which each event happens
  always @(posedge ck) begin
    rises++;
    rise_time = $realtime;
  end

  always @(posedge rst_n) release_rise = rises;

  always @(posedge rst_sync_n) begin
    sync_rise = rises;
    falls_after_sync = 0;
    if (ck !== 1'b1 || $realtime + 2.0 > rise_time + period / 2.0)
      fail("rst_sync_n rose less than 2 ns before a ck fall");
  end

  always @(posedge ready) ready_rise = rises;

  // Nothing but rst_n may take rst_sync_n or ready low
  always @(negedge rst_sync_n)
    if (rst_n !== 1'b0)
      fail("rst_sync_n fell while rst_n is high");

  always @(negedge ready)
    if (rst_n !== 1'b0)
      fail("ready fell while rst_n is high");

  // Check every held sample against the release and the trim taken in reset
  always @(negedge ck) begin : samples
    real fall, expected;
    int channel;
    fall = $realtime;
    falls_after_sync++;
    #1.0;
    if (rst_sync_n !== 1'b1) begin
      if (sample !== -1)
        fail($sformatf("sample %0d is held while rst_sync_n is low", sample));
    end else if (falls_after_sync == 1) begin
      if (sample !== -1)
        fail($sformatf("sample %0d is held at the ck fall that loads the divider", sample));
    end else if (sample !== falls_after_sync - 2) begin
      fail($sformatf("sample %0d at ck fall %0d after release, expected %0d", sample,
                     falls_after_sync, falls_after_sync - 2));
    end else begin
      channel = sample % 2;
      if (chy !== (channel == 1))
        fail($sformatf("sample %0d held with chy=%b", sample, chy));
      if (trim_x_q !== taken_x || trim_y_q !== taken_y)
        fail($sformatf("trim latch moved during conversion to %b%b", trim_x_q, trim_y_q));
      expected = fall * 1.0e-9 + (channel == 0 ? skew_x + (taken_x ? step_x : 0.0)
                                               : skew_y + (taken_y ? step_y : 0.0));
      if (magnitude(tsample - expected) > 1.0e-14)
        fail($sformatf("sample %0d taken at %0.6f ps after its ck fall, expected %0.6f ps", sample,
                       (tsample - fall * 1.0e-9) * 1.0e12, (expected - fall * 1.0e-9) * 1.0e12));
      if (sample == 0)
        first_offset.push_back(tsample - fall * 1.0e-9);
    end
  end

  // Move the trim pins at and near ck edges while toggling is on
  always @(posedge ck)
    if (toggling)
      trim_x = ~trim_x;

  always @(negedge ck) begin
    #(period / 2.0 - 0.01);
    if (toggling)
      trim_y = ~trim_y;
  end

  always @(negedge ck) begin
    #0.01;
    if (toggling)
      trim_x = ~trim_x;
  end

  // Set the trim pins in reset, check that the latch follows them after the next ck rise
  task automatic set_trims(bit x, bit y);
    trim_x = x;
    trim_y = y;
    taken_x = x;
    taken_y = y;
    @(posedge ck);
    #1.0;
    if (trim_x_q !== x || trim_y_q !== y)
      fail($sformatf("trim latch holds %b%b in reset, pins at %b%b", trim_x_q, trim_y_q, x, y));
  endtask

  // Raise rst_n while ck is high, 4 ns after a rise
  task automatic release_reset();
    @(posedge ck);
    #4.0;
    rst_n = 1'b1;
  endtask

  // Follow one release until ready has been high for 80 ck rises
  task automatic check_release(string name);
    sync_rise = -1;
    ready_rise = -1;
    if (rst_n !== 1'b1)
      fail($sformatf("%s: rst_n is not high", name));
    repeat (3) @(posedge ck);
    toggling = 1'b1;
    repeat (64 + 80) @(posedge ck);
    toggling = 1'b0;
    if (sync_rise - release_rise != 2)
      fail($sformatf("%s: rst_sync_n rose at ck rise %0d after release, expected 2", name,
                     sync_rise - release_rise));
    if (ready_rise < 0)
      fail($sformatf("%s: ready never rose", name));
    else if (ready_rise - sync_rise != 64)
      fail($sformatf("%s: ready rose at ck rise %0d after rst_sync_n, expected 64", name,
                     ready_rise - sync_rise));
    if (ready !== 1'b1)
      fail($sformatf("%s: ready is not high 80 ck rises after it rose", name));
    $display("ctl_tb: %s checked, %0d failures so far", name, failures);
  endtask

  // Take rst_n low and check that rst_sync_n and ready follow at once
  task automatic assert_reset(string name);
    rst_n = 1'b0;
    #0.1;
    if (rst_sync_n !== 1'b0 || ready !== 1'b0)
      fail($sformatf("%s: rst_sync_n=%b ready=%b 0.1 ns after rst_n fell", name, rst_sync_n, ready));
  endtask

  initial begin
    #0;
    rst_n = 1'b0;
    wait (period > 0.0);
    if (trelease * 1.0e9 - 0.05 - $floor((trelease * 1.0e9 - 0.05) / period) * period >
        period / 2.0 - 2.0)
      $fatal(1, "ctl_tb: trelease must fall while ck is high, at least 2 ns before a ck fall");

    // first release, trims followed in reset and left low
    set_trims(1'b1, 1'b0);
    set_trims(1'b0, 1'b1);
    set_trims(1'b0, 1'b0);
    if (trelease * 1.0e9 <= $realtime)
      $fatal(1, "ctl_tb: trelease must leave three ck rises in reset");
    #(trelease * 1.0e9 - $realtime);
    rst_n = 1'b1;
    check_release("release with trims low");

    // reset with ready high, X trimmed in reset
    @(negedge ck);
    #3.0;
    assert_reset("reset after ready");
    set_trims(1'b0, 1'b1);
    set_trims(1'b1, 1'b0);
    repeat (2) @(posedge ck);
    release_reset();
    check_release("release with trim_x high");
    if (first_offset.size() != 2)
      fail($sformatf("%0d first samples seen, expected 2", first_offset.size()));
    else if (magnitude(first_offset[1] - first_offset[0] - step_x) > 1.0e-14)
      fail($sformatf("trim_x moved sample 0 by %0.6f ps, expected %0.6f ps",
                     (first_offset[1] - first_offset[0]) * 1.0e12, step_x * 1.0e12));

    // 3 ns reset pulse while ready counts, Y trimmed in it
    assert_reset("reset after ready");
    set_trims(1'b0, 1'b1);
    release_reset();
    repeat (30) @(posedge ck);
    #2.0;
    assert_reset("reset pulse during the count");
    trim_x = 1'b1;
    trim_y = 1'b1;
    taken_x = 1'b1;
    taken_y = 1'b1;
    #3.0;
    rst_n = 1'b1;
    check_release("release after a 3 ns pulse");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
