// DIPSHA model harness

`timescale 1ns/1fs

module dipsha_model_run;
  import dipsha_model_params::*;

  // ck edges are 100 ps long, and each toggle is placed at an edge's midpoint
  localparam real EDGE_MIDPOINT = 50.0e-12;

  logic ck = 1'b0;
  logic rst_n = 1'b0;
  logic trim_x = 1'b0;
  logic trim_y = 1'b0;
  logic chy;
  real vout, tsample;
  int sample;

  real tck, trelease;
  int first, count, written = -1;
  longint last_period;
  int out;

  dipsha_model model (.*);

  // Wait until an absolute instant in seconds. The delay is taken from
  // whole femtoseconds each time, so rounding does not build up.
  task automatic wait_until(real instant);
    real now;
    longint now_fs, instant_fs;
    now = $realtime;
    now_fs = longint'(now * 1.0e6);
    instant_fs = longint'(instant * 1.0e15);
    #(real'(instant_fs - now_fs) * 1.0e-6);
  endtask

  initial begin
    string parameter_path, out_path;

    // Read the plusargs and the parameters
    if (!$value$plusargs("dipsha_params=%s", parameter_path))
      $fatal(1, "dipsha_model_run: +dipsha_params=FILE is missing");
    if (!$value$plusargs("dipsha_out=%s", out_path))
      $fatal(1, "dipsha_model_run: +dipsha_out=FILE is missing");
    read_parameters(parameter_path);
    tck = real_value("tck");
    trelease = real_value("trelease");
    first = int'(integer_value("first"));
    count = int'(integer_value("count"));
    trim_x = integer_value("pin_trim_x") == 1;
    trim_y = integer_value("pin_trim_y") == 1;
    out = $fopen(out_path, "w");
    if (out == 0)
      $fatal(1, "dipsha_model_run: cannot write %s", out_path);

    // Stop a run whose last sample never comes
    last_period = longint'(trelease / tck) + longint'(first) + longint'(count) + 4;

    // Release at trelease
    fork
      begin
        wait_until(trelease);
        rst_n = 1'b1;
      end
    join_none

    // Drive ck, rising at n*tck and falling half a period later
    for (longint period = 0; period <= last_period; period++) begin
      wait_until(real'(period) * tck + EDGE_MIDPOINT);
      ck = 1'b1;
      wait_until((real'(period) + 0.5) * tck + EDGE_MIDPOINT);
      ck = 1'b0;
    end
    $fatal(1, "dipsha_model_run: sample %0d not held by period %0d", first + count - 1,
           last_period);
  end

  // Write each new sample of the record while it is held
  always @(posedge ck) begin
    if (sample > written && sample >= first && sample < first + count) begin
      $fwrite(out, "%0d %.17e %.17e\n", sample, tsample, vout);
      written = sample;
      if (written == first + count - 1) begin
        $fclose(out);
        $finish;
      end
    end
  end

endmodule
