// DIPSHA model reset and release testbench

`timescale 1ns/1fs

module release_tb;
  logic ck = 1'b0;
  logic rst_n = 1'b0;
  logic trim_x = 1'b0;
  logic trim_y = 1'b0;
  logic chy;
  real vout, tsample;
  int sample;

  dipsha_model model (.*);

  // Print the held sample
  task automatic show();
    real now;
    now = $realtime;
    $display("at %0d ns: %0d %0d %0d %.17e", $rtoi(now), rst_n, chy, sample, tsample);
  endtask

  // Run ck at 16 ns, rising at 8 ns and falling at 16 ns
  always #8 ck = ~ck;
  always @(posedge ck) show();

  // Release with X tracking, reset, then release with Y tracking
  initial begin
    #28 rst_n = 1'b1;
    #48 rst_n = 1'b0;
    #1 show();
    #15 rst_n = 1'b1;
    #48 $finish;
  end
endmodule
